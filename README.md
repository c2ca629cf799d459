# nil-settle

nil-settle sizes the driver amplifier of a SAR ADC from the converter's own numbers, such as its resolution, conversion rate, full scale and DAC load. It follows the settling and mismatch equations of the paper "Power-adaptive bio-impedance read-out front end with a dual-DAC hybrid SAR ADC" where they hold.

We prove the tool on one block, `fdda`. It is a fully differential difference amplifier with common-mode feedback, built on SKY130 from the kit's 5 V transistors, MIM capacitors and poly resistors. It runs at 3.3 V in unity gain and drives 2 pF per side, the capacitive DAC of a 12-bit, 6.5 MS/s converter.

One file of sizes, `designs/fdda_sizes.json`, feeds both the schematic and the layout.

## What is built and what is planned

Built now:

- The equation engine, which gives the driver's bandwidth, slew rate and tail current and the DAC's unit capacitor, with a behavioural DNL Monte Carlo. Its figures are held against hand calculations in the tests.
- gm/ID and mismatch tables of both transistors, each checked against a direct ngspice run, and a single-pair simulation that settles how the paper's It,GBW reads the load.
- The `fdda` block, sized by hand from the plan's budgets, with its schematic, layout, benches and sign-off. The layout script reads the netlisted schematic and holds only the floorplan. The note "The first stage on its way to its final areas" in doc/ gives that check, the degeneration resistors' common-centroid array and their figures.

Planned, and open in `signoff/pending`:

- A large-signal settling model that sizes the block's devices from the tables (nil-settle:tool:sizing).
- Each figure that the tool predicts, such as GBW, It and the settling error, held against ngspice on the extracted layout (nil-settle:tool:predictions).

## Running it

On a fresh machine, from the repository's root, one command installs what the project needs, builds every netlist, the layout and the device tables from source, runs the single-pair simulation and then the sign-off:

```
bash .ci/run
```

The tests run with:

```
make test
```

`make all` builds the views alone, with the extraction that the benches run on, and `make test` runs `python3 -m pytest -q`. Only the targets that run the PDK's tools need `PDK_ROOT`. `make test` runs without it, but the tests that read the PDK's models then fail and name it.

The project needs Python 3.11 or later. The sizing commands alone need no PDK, and the package installs with:

```
python3 -m pip install .
```

`python3 -m pip install -e '.[test]'` installs it in place with pytest, as the CI run does.

## Sizing

The equation engine reads a converter's inputs from a TOML file, such as `designs/fdda.toml` for the proof block:

```
nil-settle size designs/fdda.toml
nil-settle dnl designs/fdda.toml
```

`size` prints the driver's bandwidth, slew rate and tail current for both DAC schemes and the DAC's unit capacitor, and writes the report as JSON to `build/size`. `dnl` runs the behavioural DNL Monte Carlo of both schemes and writes `build/dnl`. `nil-settle size --help` lists the input keys and their ranges.

The proof block's own example stops. Its table ends with:

```
dual over conventional unit: 2.0000 by the area law, 1.4142 by the paper's constant sigma_c
dual DAC per side with bottom plate: 2.08 nF
report: build/size/fdda.json
nil-settle: stop: the dual DAC sized for 0.5 LSB of DNL is 2.08 nF per side (128 units of 16.1 pF and bottom-plate parasitics), larger than the load of 2.00 pF that the driver is sized for
```

With the kit's MIM mismatch, a 3 sigma DNL of half a converter LSB needs a unit of 16.1 pF, so the DAC is a thousand times the 2 pF load that the driver is sized for. The driver's figures stand for the 2 pF load, and the command exits with status 3. The note "The equation engine" in doc/ explains the stop and describes both commands.

Every command exits with one of these statuses, which `nil-settle --help` also lists:

| Status | Meaning |
|---|---|
| 0 | done |
| 1 | the tool crashed, with a Python traceback |
| 2 | an input, option or output folder is wrong, and nothing is printed or written |
| 3 | stopped on a design limit, with the report written |
| 4 | a simulation or a check of the device tables failed |

## Device tables

```
make tables
make pair
make plots
```

`make tables` runs `nil-settle tables`, which builds gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at every corner of the specification and a mismatch table of both at tt, all from ngspice runs of the kit's models, into `build/tables`. Each table is checked against a direct ngspice run, and the command fails when a check misses. The corners come from the proof block's specification, `signoff/fdda.limits.toml`, when the package runs from this project. Run from another folder, or for another converter, `--specification FILE` names a TOML file whose `[[corner]]` entries give the corners, and `nil-settle pair` takes the same option. `make pair` runs the single-pair simulation that settles how the paper's It,GBW reads the load. `make plots` draws the gm/ID curves into doc/. The note "Device tables" in doc/ gives the grids, the lookups, the checks and their figures.

## Second-cut study

```
make study
```

`make study` runs the long forms of the project's benches on the schematic netlist of every candidate in `study/second_cut`, each at its own VCM and at every corner, through `signoff sim`. It writes a table of the common-mode and differential margins, the inner common-mode loop, the supply current, the settling errors and the power-up error to `build/study/table.rst`, and the chosen cut's current by branch and its node-1 hold's share of the offset to `build/study/study.json`. It takes several minutes and is not part of CI. The note "The fdda block, second cut" in doc/ gives its figures.

## Extraction and benches

The benches run on Magic's extraction of the layout with wire resistance, which `make wiring` takes from `signoff extract` and writes to `build/pex/fdda.spice` with the pieces of VSS joined. Magic meshes the substrate under VSS into about 93,000 resistors, on which the block's operating point is neither quick nor right, so the row nil-settle:extraction:rc in `signoff/pending` stays open with a 'tool:' reason.

```
make wiring-places
make wiring-cost
make benches-check
```

`make wiring-places` prints Magic's resistors by net class and by place in the layout. `make wiring-cost` runs the benches at tt on the extraction with resistance and on one with capacitance only. The sign-off's settle, loop, cmfb and power-up benches are short forms of the long ones in `xschem/tb_*_long.sch`, and `make benches-check` runs both forms on the extraction at every corner and compares their figures. It takes about 40 minutes on three cores and is not part of CI. It exits 1 while the settle bench's long form of ten windows disagrees, which the note explains. The note "The fdda block with wire resistance" in doc/ gives the counts, the agreement and the times.

## Corner crossings

```
make crossings
```

`make crossings` runs the benches with Monte Carlo off at the specification's corners and at four crossings of them, which `signoff/crossings.toml` adds, on the schematic and on the extraction. It took under four minutes on this machine's eight cores and is not part of CI. The note "The fdda block at the corner crossings" in doc/ gives its figures and the node-1 hold's ranges.

## Tools

The project needs `signoff`, together with xschem, Magic, Netgen, ngspice and KLayout, and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/fdda.toml` judges the built block with DRC, LVS, extraction and the benches at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met or built yet are listed in `signoff/pending`, which the CI run prints at its end.

## What is built

| File | Made from | By |
|---|---|---|
| `build/fdda/fdda.sch` | `xschem/fdda.sch` and the sizes | netlist writer |
| `build/fdda/fdda.spice` | `build/fdda/fdda.sch` | xschem |
| `build/benches/NAME.spice` | `xschem/tb_NAME.sch` and the sizes | netlist writer with `--subset`, then xschem |
| `build/fdda/fdda.gds` | `layout/fdda.tcl` (floorplan), `layout/netlist.tcl` and the netlisted schematic `build/fdda/fdda.spice` | Magic |
| `build/extracted/fdda.spice` | `build/fdda/fdda.gds` and `build/fdda/fdda.spice` | `signoff extract`, with resistance |
| `build/pex/fdda.spice` | `build/extracted/fdda.spice` | `nil_settle.extraction join` |
| `build/tables/DEVICE/CORNER/l_L/table.csv` | `nil_settle/tables.py` and the kit's models | ngspice, `nil-settle tables` |
| `build/tables/mismatch.csv`, `mismatch_fit.csv` | `nil_settle/mismatch.py` and the kit's models | ngspice, `nil-settle tables` |
| `build/pair/report.json` | `designs/fdda.toml` and the tt tables | ngspice, `nil-settle pair` |
| `doc/gmid_*.png` (committed) | `build/tables` | `make plots` |
| `build/study/table.rst`, `study.json` | `study/second_cut` and the bench netlists | signoff sim, `make study` |

The netlist writer sets W, L, nf and the multiplier of each kit device in a schematic from the sizes file:

```
python3 -m nil_settle.writer SCHEMATIC SIZES OUTPUT [--subset]
```

It stops without writing anything when a kit device has no entry, an entry has no instance, the sizes file is missing or garbled, or a size is not a positive number or has an unknown key. With `--subset`, used for testbenches that hold replicas of some block devices, entries with no instance are allowed.

The block's netlist is `.subckt fdda` with the ports in the order of its symbol, `VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS`. Devices are written in the kit's LVS form, which gives their sizes and m but no junction areas.
