The equation engine
===================

The first level of nil-settle turns a converter's own numbers into the driver's bandwidth and tail current and into the DAC's unit capacitor. It follows Sections II-B and II-D of "Power-adaptive bio-impedance read-out front end with a dual-DAC hybrid SAR ADC" and says where the paper slips. The block is not sized by this level. Its figures are a report, and the second level (the large-signal settling model) will size the block.

Two commands use it:

- ``nil-settle size FILE`` prints the report and writes it as JSON to ``build/size``.
- ``nil-settle dnl FILE`` runs the behavioural DNL Monte Carlo of both DAC schemes at the sized unit, or at ``--unit``, and writes ``build/dnl``.

Inputs
------

Every input is required. A missing, garbled or out-of-range input stops the tool with a message that names the file and the input, and nothing is printed or written. There is no default, so a file without the mismatch input fails rather than sizing with an assumed one. ``nil-settle size --help`` lists the same keys and ranges.

======================================  ==========  ==============================  ===========
Input                                   Symbol      Range                           fdda.toml
======================================  ==========  ==============================  ===========
``converter.resolution``                N           whole, 2 to 20                  12
``converter.capacitive_bits``           Nc          whole, 1 to N                   7
``converter.conversion_rate`` (S/s)     fs          above 0, at most 10e9           6.5e6
``converter.full_scale`` (Vpp)          VFS         above 0, at most 10             2.0
``converter.load`` (F per side)         Ct          above 0, at most 100e-9         2e-12
``converter.scheme``                                conventional or dual            dual
``driver.effective_voltage`` (V)        Veff        above 0, at most 1              0.2
``driver.slew_budget``                  ks          above 0, below 1                0.25
``capacitor.mismatch``                  sigma/C     above 0, below 1                2.807e-3
``capacitor.reference_unit`` (F)        Cref        above 0, at most 100e-9         206.6e-15
``capacitor.bottom_plate``                          at least 0, below 1             0.0062
======================================  ==========  ==============================  ===========

The capacitor inputs of the proof block come from the kit. Its MIM model draws a mismatch of 2.8 percent um over the square root of the drawn area, so a 10 um square unit (9.975 um after the etch bias) has 0.2807 percent at 206.6 fF. The bottom plate's parasitic is the metal 3 area capacitance to substrate in Magic's extraction rules (12.37 aF/um2) over the MIM's 2.0 fF/um2. ``tests/test_size.py`` reads these constants back from the kit's model files.

The upper bounds come from the physics of a SAR converter on this kit:

- No SAR converter has run above 10 GS/s in one channel.
- Each side of the differential full scale swings within the 5 V of the kit's thick-oxide devices, so VFS is at most 10 V.
- 100 nF of the kit's MIM would cover 50 mm2 of die. The same bound holds the sized unit, and a unit above it stops the tool with the inputs it follows from.

Within these ranges an extreme value can still drive a figure out of the range of a float, for example a slew budget of 1e-310. Any such figure stops the tool with a message that names the figure and the inputs it follows from, the one farthest from 1 first, and nothing is printed or written.

Veff and ks are design choices. The first cut's pair devices run at a gm/ID of about 11, close to the 0.2 V we give. That figure comes from the first cut's operating points at tt, plain ngspice runs that the project does not keep (note "The fdda block, first cut", section "Sizing from the budgets").

Equations
---------

- Sampling window. ts is Tc/(N+1) for the conventional hybrid and Tc for the dual DAC.
- Loop bandwidth. The requirement's bound is omega = ln(2^(N+1))/ts, and GBW = omega/2 pi. The paper's It,SR spends a share ks of the same window slewing, so the report also gives the bound with the slew share, omega/(1 - ks).
- Slew rate. SR crosses one side's full-scale step, VFS/2, within ks ts.
- Tail current. It,GBW = Veff (2 Ct) omega/2, which is Eq. (3) of Section II-D with Ct read as the load of both sides. The tool takes it at the bound with the slew share. It,SR = SR Ct, and It is the larger of the two. The report prints It,GBW at both bounds and says which one It uses.
- Unit capacitor. The worst-case DNL sigma is 2^(N-Nc) sqrt(2^Nc) sigma_u for one DAC and 2^(N-Nc) sqrt(2^(Nc+1)) sigma_u for the dual DAC, in converter LSBs. With Nc = N these are Eqs. (1) and (2) of Section II-B.

The paper prints It,SR as SR/Ct (Eq. (4) of Section II-D). That has the units of A/F2, not of a current. ``tests/test_equations.py`` carries the units through sympy and shows both this and that SR Ct is a current. The plan gives the printed form's units as A/(s F2), which has one second too many.

The paper's Ct in Eq. (3) could be read per side or for both sides. We read it as the load of both sides, 2 Ct, because with Ct per side Veff Ct omega/2 gives half the current a pair needs for omega. The report states this reading. The single-pair simulation in the note "Device tables" settles it: a pair at the tool's It,GBW measures 0.992 times omega, and one at the per-side current measures 0.486 times omega.

The unit capacitor
------------------

We size the unit by the area law that the kit's MIM follows, sigma_u = (sigma/C) sqrt(Cref/Co), and report the paper's constant sigma_c (sigma_u = (sigma/C) Cref/Co) beside it as a comparison. Under the paper's model the dual DAC needs exactly sqrt(2) times the conventional unit, and under the area law exactly 2 times.

The boundary unit gives 3 sigma DNL of exactly 0.5 LSB. We size five standard errors of a 20,000-sample sigma estimate (2.5 percent) below the limit and round the square MIM's side up to the 5 nm grid, at least the 1 um of rule capm.1. The Monte Carlo's upper 95 percent bound lies 1.645 standard errors above its estimate, so the sized unit passes unless the estimate falls 3.3 standard errors high. The report gives the margin that remains, and the unit that sizing in capacitive-DAC LSBs would give (design review R5).

After sizing, the tool compares the DAC of the chosen scheme, 2^Nc Co with its bottom plate, with Ct. A DAC larger than the load stops the tool with an error that names both values. The JSON report is still written, with the reason under ``stop``, and the exit status is 3. The report marks the chosen scheme's columns.

Exit statuses
-------------

Every command gives one of these, and ``nil-settle --help`` lists them:

======  ==============================================================
Status  Meaning
======  ==============================================================
0       done
1       the tool crashed, with a Python traceback
2       an input, option or output folder is wrong, and nothing is printed or written
3       stopped on a design limit, with the report written
4       a simulation or a check of the device tables failed
======  ==============================================================

Python gives 1 for an uncaught exception, so a stop on a design limit has a status of its own. ``dnl`` stops with 3 when a scheme's upper bound is not below the DNL limit. The output folder is tried before anything is printed. A path that is a file, lies under a file or sits where no file can be made stops the tool with 2.

The proof block
---------------

The figures below come from ``nil-settle size designs/fdda.toml`` at commit 84ebc53.

=====================================  ============  ============
Figure                                 conventional  dual
=====================================  ============  ============
ts                                     11.8 ns       154 ns
GBW, requirement's bound               121 MHz       9.32 MHz
GBW, with the slew share               162 MHz       12.4 MHz
SR                                     338 V/us      26.0 V/us
It,GBW with the slew share             406 uA        31.2 uA
It,SR                                  676 uA        52.0 uA
It                                     676 uA        52.0 uA
unit, area law                         8.07 pF       16.1 pF
unit, paper's constant sigma_c         1.29 pF       1.83 pF
unit sized in capacitive-DAC LSBs      7.50 fF       15.0 fF
=====================================  ============  ============

For the proof block the tool stops. With the kit's MIM mismatch a 3 sigma DNL of 0.5 converter LSB needs a 16.1 pF unit, so the dual DAC is 2.08 nF per side, a thousand times the 2 pF load of the specification. The 2 pF matches 128 units of 15.0 fF, which is the unit sized in capacitive-DAC LSBs, the slip of design review R5. At that unit the 3 sigma DNL is about 16 converter LSBs. The paper measured 10 bits of linearity and says that trimming would be needed for more, which agrees. The driver figures above stand for the 2 pF load. A converter that uses this driver needs trimming or calibration of its capacitive DAC, and the second level has to take the DAC as an input rather than size it from the DNL.

DNL Monte Carlo
---------------

``nil-settle dnl`` draws every unit of each capacitive DAC (2^Nc units, bit k owning 2^k of them and one terminating unit driven by an ideal resistive DAC), computes every code transition in converter LSBs, and takes the transition whose DNL has the largest sigma. For the dual DAC it also takes the transitions across the two DACs, in both orders. A cross step inside a resistive segment is linear in its position, so its variance is largest at one of the segment's two ends, and only those are computed. It uses 20,000 samples and seed 1, and reports 3 sigma with its upper 95 percent bound from the chi-square distribution.

Like Eqs. (1) and (2), the model counts each threshold against the nominal unit. The command also reports the same draws with each DAC taken against its own drawn total, as a DAC that samples the input on its own array does.

The run of ``nil-settle dnl designs/fdda.toml`` at commit 84ebc53, each scheme at its own sized unit:

=====================================  ==============  ==============================
Figure                                 conventional    dual
=====================================  ==============  ==============================
unit                                   8.07 pF         16.1 pF
3 sigma, closed form                   0.4878 LSB      0.4878 LSB
3 sigma, Monte Carlo                   0.4857 LSB      0.4910 LSB
upper 95 percent bound                 0.4898 LSB      0.4951 LSB
worst transition                       code 63 to 64   DAC1 code 127 to DAC2 code 127
3 sigma, each DAC against its total    0.4857 LSB      0.3462 LSB
=====================================  ==============  ==============================

Taken against its own total, the dual DAC loses its sqrt(2). The full-scale transitions across the two DACs then carry almost no error, and the worst transition is mid-scale inside one DAC, as in a single DAC. The sqrt(2) of Eq. (2) is therefore a property of the paper's model, which leaves out the common gain of each DAC. We keep sizing by the paper's model, which is the safer one, and report the other beside it.

Tests
-----

================================  ==============================================================
Test file                         What it holds
================================  ==============================================================
``tests/test_equations.py``       the dual DAC relaxes the bandwidth by exactly N+1 for every N, the dual unit is exactly sqrt(2) (paper) or 2 (area law) larger at equal yield, It takes the larger term in both orders, and the units of SR Ct and SR/Ct
``tests/test_inputs.py``          a value just past each range limit, each missing input, the missing mismatch input, garbled values, unknown keys and unreadable files
``tests/test_size.py``            the driver figures against a hand calculation, the MIM grid and the kit's constants, the stop just past the load, and the command's output and exit status
``tests/test_cli.py``             the exit statuses, output folders that cannot be written, non-finite figures, messages that name the file and option, ``make test`` without PDK_ROOT, the specification from another folder, and the help
``tests/test_dnl.py``             the Monte Carlo against both closed forms, its worst transitions, seed, bound and input checks
``tests/test_unit_capacitor.py``  the sized unit passes by its upper bound and a unit 5 percent below the boundary fails (design review R6), and the unit sized in capacitive-DAC LSBs misses by 2^(N-Nc) (R5)
================================  ==============================================================

The fault it_min in ``signoff/fdda.toml`` makes It take the smaller term, and the sign-off's fault check runs the tail-current tests on it. The plan's catch of the same fault by the settling row waits until the tool sizes the block.
