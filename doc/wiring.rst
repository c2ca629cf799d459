The fdda block with wire resistance
===================================

This note describes how the sign-off simulates the second cut of the fdda block on its layout with wire resistance, and what that costs in figures and in time. The block and its layout are those of the second cut (note "The fdda block, second cut"). Only the extraction, the simulator options and the benches have changed.

Design
------

``signoff extract`` runs Magic's resistance extraction of the layout (``parasitics = "rc"`` in the block's ``[[cell]]``). ``make wiring`` then writes the netlist that the benches run on:

- ``build/extracted/fdda.spice`` is signoff's own extraction, with 101,854 wire resistors and 1,769 wire capacitors.
- ``build/pex/fdda.spice`` is the same netlist with every piece of VSS joined into VSS (``nil_settle.extraction join``). It keeps 8,886 resistors, on VDD and on every signal net. The configuration names it as the block's ``extracted`` netlist, and signoff checks that it matches the schematic.

We join VSS because of what we saw on signoff's own netlist. At tt, with the offset bench's nodesets, its operating point at zero input took 84 s with KLU, and the bench's three operating points took 447 s with Sparse 1.3. Both fell through gmin stepping onto a latched state that draws 6.36 mA from VDD. A gmin of 1e-10 S with a nodeset on every piece of the steered nets did not mend it. With VSS joined, the same operating point took 3 s and found the normal state. The item stays open as nil-settle:extraction:rc, with a 'tool:' reason, since the resistance of VSS's straps and taps is not simulated.

The joined netlist still needs a larger gmin than ngspice's default of 1e-12 S, and the configuration sets 1e-10 S beside KLU:

- In the first CI run on it (commit 7578558), 19 of the 40 offset samples at tt needed gmin stepping, and 8 of them landed on a latched state, with offsets from 77 mV to 4.1 V. The capacitance-only block had none.
- A nodeset on every piece of the steered nets brought one of them (sample 4) to 6.39 mV, against 5.17 mV with capacitance only. In the CI run of e058b69, with those nodesets, 10 samples still stepped and 4 of them landed on a wrong state.
- With gmin at 1e-10 S, none of the 40 samples stepped, with or without the nodesets on the pieces, and the samples' offsets came out the same both ways. The nominal offset moved by 1.3 uV and the supply current by 0.3 uA. We kept the larger gmin and dropped the nodesets on the pieces.

Where the resistors come from
-----------------------------

``make wiring-places`` places each resistor of signoff's netlist at the mean of its ends' coordinates in Magic's resistance file, and counts it in the smallest device or ring cell of the layout that holds it. The band of a ring is the 2 um inside its box. The counts below are from that command on commit 7578558, whose layout is the second cut's.

==============================  ===========  ===  ==========  ======  ===============  ===========  ========
Net class                       Transistors  MIM  Poly        Guard   Between devices  Outside the  In all
                                                  resistors   rings   inside a ring    rings
==============================  ===========  ===  ==========  ======  ===============  ===========  ========
VSS                             54,116       192  906         6,233   31,368           153          92,968
VDD                             3,967        302  9           970     2,614            13           7,875
bias                            223          0    2           9       33               4            271
pair sources and tails          136          0    3           0       64               0            203
node 1                          133          2    3           1       52               0            191
inputs and feedback gates       126          0    0           0       0                0            126
common-mode feedback            55           1    2           6       25               13           102
outputs                         19           5    3           2       14               6            49
node-1 hold and servo           2            1    1           4       21               9            38
other (links between strips)    1            0    25          0       0                0            26
start-up                        0            0    0           1       4                0            5
==============================  ===========  ===  ==========  ======  ===============  ===========  ========

- The supplies hold 99 percent of the resistors, and almost none lie on the straps outside the rings (153 on VSS, 13 on VDD). Magic's extraction style for sky130A gives p-well a sheet resistance of 4.4 kOhm/sq and n-well 0.95 kOhm/sq. The VSS resistors fill the transistor cells and the space between them inside the NMOS rings, and run up to 2.4 MOhm each, far above any metal path. We read them as the p-well and substrate under and between the NMOS devices, tied through every tap. VDD's resistors follow the n-wells in the same way, and after signoff's reduction they range from 0.5 Ohm to 9.4 TOhm.
- On the signal nets, 695 of the 1,011 resistors lie inside transistor cells. They are the devices' own terminals, the source and drain strips and the gate fingers joined on local interconnect and metal1. The routing channels inside the rings add 236 and the wires between the rings 32.
- The MIM plates add 9 resistors and the poly resistors' heads 39.

The short benches
-----------------

The sign-off runs each bench at three corners, and the settle and offset benches 40 times more for the Monte Carlo rows, so each bench keeps only what its figures need. The long forms stay in ``xschem/tb_*_long.sch``.

=======  ===================================================  ===================================================
Bench    Long form                                            Short form
=======  ===================================================  ===================================================
settle   from zero input to -1 V, ten windows before each     each step from the operating point at one full
         step, final value ten windows after it, 0.1 ns       scale, final value from the operating point at the
         maximum step                                         other, two windows of transient, 1 ns maximum step
loop     50 points a decade, 1 Hz to 1 GHz                    20 points a decade
cmfb     50 points a decade, 1 Hz to 1 GHz                    20 points a decade
powerup  10 us with a 1 ns maximum step                       10 us with a 10 ns maximum step
offset   three operating points                               unchanged
=======  ===================================================  ===================================================

The short settle bench reads its settling time up to the end of the second window after the edge. A step still outside the 244 uV band then reads as 307.6 ns.

``make benches-check`` runs every short bench and its long form on ``build/pex/fdda.spice`` at the three corners (``nil_settle.benches``). The settle error must agree within 5 percent or 5 uV, whichever is larger, the margins within 0.5 degree, and the power-up error within 5 percent or 1 mV. The table comes from that command on commit 0f90973, whose short benches still carried the nodesets on the pieces. On commit 7e9a53b, without them, the settle error at tt is the same 884.2 uV (``make wiring-cost`` below).

=======  ============  =======  ===============  ==========  ==========  =======  ========
Bench    Long form     Corner   Figure           Short       Long        Allowed  Verdict
=======  ============  =======  ===============  ==========  ==========  =======  ========
settle   settle_long   tt       error_uv         884.2       957.5       47.9     differs
settle   settle_long   ss_hot   error_uv         678.8       792.8       39.6     differs
settle   settle_long   ff_cold  error_uv         8,168       8,205       410      agrees
settle   settle_forty  tt       error_uv         884.2       882.6       44.1     agrees
settle   settle_forty  ss_hot   error_uv         678.8       677.9       33.9     agrees
settle   settle_forty  ff_cold  error_uv         8,168       8,168       408      agrees
loop     loop_long     tt       pm_deg           64.37       64.39       0.5      agrees
loop     loop_long     ss_hot   pm_deg           66.98       67.00       0.5      agrees
loop     loop_long     ff_cold  pm_deg           58.67       58.70       0.5      agrees
cmfb     cmfb_long     tt       pm_deg           75.25       75.25       0.5      agrees
cmfb     cmfb_long     ss_hot   pm_deg           80.41       80.41       0.5      agrees
cmfb     cmfb_long     ff_cold  pm_deg           68.33       68.33       0.5      agrees
powerup  powerup_long  tt       cm_err_mv        -4.609      -4.602      1        agrees
powerup  powerup_long  ss_hot   cm_err_mv        4.461       4.461       1        agrees
powerup  powerup_long  ff_cold  cm_err_mv        -4.422      -4.431      1        agrees
=======  ============  =======  ===============  ==========  ==========  =======  ========

- At ff_cold both settle forms read the final value's distance from the input, 8.17 mV, since it is past the 8 mV that the bench allows.
- Against the long form with forty windows, the settling times agree within 1.5 percent and the slew rates within 0.1 percent at tt and ff_cold. At ss_hot the short form's step is still outside the band after two windows and reads 307.6 ns, against 326.5 ns, and its slew rate is 27.4 V/us against 26.2 V/us.
- The loop gains at 1 Hz and the inner loops agree within 0.01 dB.

Shortening the settle bench is not what moves its error. In runs of commit 7578558 at tt, the long form with a 1 ns maximum step gave 955.9 uV against 954.9 uV with 0.1 ns, and its final values ten windows after each step were within 37 uV of the operating points that the short form uses. The difference lies in the state from which each step starts. Ten windows after the inputs reach full scale, the CMFB integrator and the output-current servo are still moving, so the long form's step starts from a state that has not settled. A long form with forty windows before each step (``xschem/tb_settle_forty.sch``) agrees with the short form within 0.2 percent at every corner. The long form of ten windows is kept as it was run for the earlier sign-offs, and its disagreement at tt and ss_hot stays in the check as a listed miss, so ``make benches-check`` exits 1.

What the wire resistance costs
------------------------------

``make wiring-cost`` runs the benches at tt on ``build/pex/fdda.spice`` and on a copy of the configuration without ``parasitics`` and ``extracted``, which simulates Magic's capacitance-only extraction. Both use the short benches, KLU and the larger gmin. The figures are from that command on commit 7e9a53b. The offset bench's fullscale_error_mv is the larger of its two errors at plus and minus 1 V.

==========================  ================  ===============
Figure at tt                Capacitance only  With resistance
==========================  ================  ===============
loop.pm_deg                 63.60             64.37
loop.ugf_mhz                8.39              8.40
loop.gain_db                53.06             52.95
cmfb.pm_deg                 73.39             75.25
cmfb.ugf_mhz                3.88              3.85
cmfb.inner_db               -12.86            -12.69
settle.error_uv             1,037             884
settle.t_settle_ns          307.6             285.9
settle.sr_fall_vus          35.5              35.5
offset.vos_mv               0.00              1.50
offset.vos_mv, sample 1     1.79              3.24
offset.idd_ua               338.1             351.0
offset.gain_err_mv          5.97              6.33
offset.fullscale_error_mv   5.97              7.87
==========================  ================  ===============

- The margins and the inner loop barely move. Both margins gain a little, 0.8 and 1.9 degrees.
- The wires add a systematic offset of 1.5 mV and 13 uA of supply current, with about the same offset shift on the first sample. In exploratory operating points at tt, which the project does not keep, joining VDD as well took the nominal offset to -0.79 mV, so most of the shift comes from the resistance of VDD's straps and wells. It is large against the 6 mV row and belongs to the offset work.
- The full-scale error grows with the offset. At ff_cold it reaches 8.17 mV, past the settle bench's 8 mV, so the settling row now fails there on the final value. On the capacitance-only block it missed there by 624 uV (sign-off run of 7ac9e53).
- The settle error at the window's end falls by 15 percent. We have not traced why.

Times
-----

The machine has eight cores. In every timing below but the CI run of 7e9a53b, the other six were busy with other runs of ours, so those times are somewhat longer than on an idle machine. A run alone is ngspice on one core with the deck that signoff wrote.

========================================  ==================================  ==========================================
Run                                       Before (8567a83, capacitance only,  After (with resistance, short benches,
                                          long benches, Sparse 1.3)           KLU)
========================================  ==================================  ==========================================
settle at tt, in the sign-off             179 s                               35 s (0f90973), 33 s (7e9a53b)
settle at tt, alone                                                           18.3 s (7578558)
settle at tt, in the bench check                                              24 s short, 938 s long (0f90973)
offset sample at tt, in the sign-off      1 to 2 s                            5 to 7 s (0f90973), 3 to 5 s (7e9a53b)
offset sample at tt, alone                1.7 s (7578558, KLU)                4.2 s (e058b69)
settle sample at ss_hot, in the sign-off  169 to 225 s                        16 to 23 s (0f90973), 16 to 22 s (7e9a53b)
whole sign-off, 2 cores                   3,555 s                             838 s (0f90973), 739 s (7e9a53b)
whole CI, 2 cores, clean clone                                                1,299 s (0f90973), 1,129 s (7e9a53b)
========================================  ==================================  ==========================================

- Before is ``signoff run signoff/fdda.toml`` on a clone of 8567a83 pinned to two cores (``taskset -c 0,1``). The review's clean-clone CI of the same commit took 3,317 s, 3,146 s of them in the spec check.
- After is ``taskset -c 6,7 bash .ci/run`` on a clean clone of 0f90973 with the shared folder beside it and an empty HOME. It passed, and .ci/run printed the sign-off's time. The CI run of 7e9a53b, which drops the nodesets on the pieces, took 1,129 s with the other cores mostly idle (below).
- In the bench check the long settle form took 39 times as long as the short one. On the extraction with resistance, its 43 runs of a sign-off would take about 5.6 hours on two cores.

Sign-off on the extraction with resistance
------------------------------------------

The CI run of 7e9a53b is ``taskset -c 6,7 bash .ci/run`` on a clean clone with the shared folder beside it and an empty HOME, while the machine's other cores were mostly idle. It passed in 1,129 s, of which the sign-off took 739 s. DRC, LVS with device sizes, the extraction, the lock and the planted fault passed, and no run of any bench needed gmin stepping. The verdict, with the pending rows, is SIGNOFF OPEN. Its nominal figures are those of the CI run of 0f90973 to the last digit printed.

============================  ==========  ==========  ==========
Figure                        tt          ss_hot      ff_cold
============================  ==========  ==========  ==========
settle.error_uv               884         679         8,168
settle.settled                0           0           0
settle.t_settle_ns            285.9       307.6       202.6
settle.sr_fall_vus            35.5        27.4        46.5
offset.vos_mv                 1.50        1.61        1.40
offset.vocm_err_mv            1.44        4.82        0.08
offset.idd_ua                 351.0       365.7       338.9
offset.isink_ua               71.0        77.8        65.1
offset.sat_margin_mv          52.9        8.6         89.4
offset.gain_err_mv            6.33        4.99        6.68
loop.pm_deg                   64.4        67.0        58.7
loop.ugf_mhz                  8.4         6.5         10.9
cmfb.pm_deg                   75.3        80.4        68.3
cmfb.ugf_mhz                  3.9         2.8         5.2
cmfb.inner_db                 -12.7       -12.9       -11.7
powerup.cm_err_mv             -4.6        4.5         -4.4
============================  ==========  ==========  ==========

- Met at every corner: both margins, the supply current (351.0 uA at tt), the output common-mode error, power-up and the own stretch rows headroom and inner_loop. These are the rows that the capacitance-only sign-off met, and all of them still hold.
- The offset row: all 40 samples gave values, with a mean of 1.30 mV and a sigma of 3.38 mV, so mean plus three sigma is 11.4 mV against 6 mV.
- The yield row: none of the 40 samples at ss_hot settled. 23 ended more than 8 mV off the input and the other 17 missed 244 uV, with errors from 515 uV.
- The settling row misses at every corner, at ff_cold now on the final value (above).
