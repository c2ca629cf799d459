The fdda block at the corner crossings
======================================

The specification's three corners pair slow transistors with high resistors and capacitors at 125 C, and fast transistors with low ones at -40 C. Its ranges allow other pairings too. We run the block's benches once, outside CI, at four of them. This note gives why the second cut loses its output stage at two crossings, the repair of its node-1 hold and output-current servo that is now on main, and what the repaired block still misses there.

The crossings
-------------

``signoff/crossings.toml`` includes the block's own configuration, and with it the specification unchanged, and adds these corners of its own:

============  =======  =====  =====  =====================
Corner        Process  VDD    Temp   Resistors, capacitors
============  =======  =====  =====  =====================
ss_cold_high  ss       3.6 V  -40 C  high
ff_cold_high  ff       3.6 V  -40 C  high
ss_hot_low    ss       3.0 V  125 C  low
ff_hot_low    ff       3.0 V  125 C  low
============  =======  =====  =====  =====================

``make crossings`` runs the ranges, loop, cmfb, offset, settle and power-up benches at these and at the specification's corners, on the schematic and on the extraction, with Monte Carlo off. The ranges deck, ``study/crossings/ranges.sp``, prints the operating point of the node-1 hold, the output-current servo and the CMFB integrator at zero input. Each figure below names its run.

The second cut at the crossings
-------------------------------

The figures come from ``make crossings`` on the second cut, at commit 076f248. The settle error is the worse edge. A loop or cmfb figure without a value is a run that found no unity-gain state and printed no margin. The extracted cmfb run at ss_cold_high took 10 minutes to end that way. The whole run, three benches at a time, took 40 s on the schematic and 13 minutes on the extraction.

============  =========  ===========  ==========  ==========  ==========  =============  =============
Corner        Netlist    Output (uA)  Loop (deg)  CMFB (deg)  Settle      Power-up (mV)  CM error (mV)
============  =========  ===========  ==========  ==========  ==========  =============  =============
tt            schematic  65.7         62.3        79.0        382 uV      -3.3           0.7
              extracted  71           64.4        75.3        884 uV      -4.6           1.4
ss_hot        schematic  74.9         65.4        85.0        573 uV      3.6            4.3
              extracted  77.8         67.0        80.4        679 uV      4.5            4.8
ff_cold       schematic  58.1         56.2        71.2        450 uV      -1.2           -0.7
              extracted  65.1         58.7        68.3        8.17 mV     -4.4           0.1
ss_cold_high  schematic  0.694        no value    no value    2517.81 mV  287.2          1.8
              extracted  1.53         no value    no value    2513.71 mV  51.1           2.1
ff_cold_high  schematic  1.27         no value    no value    2513.79 mV  194.6          1.5
              extracted  8.02         36.8        32.0        45.70 mV    -5.5           1.2
ss_hot_low    schematic  180          57.8        111.6       91 uV       29.5           29.9
              extracted  199          60.4        110.9       295 uV      33.4           34.0
ff_hot_low    schematic  211          59.9        101.9       101 uV      9.0            4.0
              extracted  288          64.5        111.0       461 uV      19.8           15.2
============  =========  ===========  ==========  ==========  ==========  =============  =============

At the two cold crossings with high resistors the output devices are nearly off, and the block has no output stage to speak of. At the hot crossings with low resistors they carry three times their current at tt.

Why
---

The ranges deck on the second cut's schematic, in the same run, with its currents' signs as that run printed them made positive:

============  =========  ===========  =============  ==========  ==========  =============  ================
Corner        shift (V)  output (uA)  n1 - vrd (mV)  trims (uA)  vsv to top  vsv to bottom  integrator share
============  =========  ===========  =============  ==========  ==========  =============  ================
tt            0.871      65.7         9.5            0.36        482 mV      1,032 mV       0.38
ss_hot        0.995      74.9         4.2            0.73        871 mV      498 mV         0.55
ff_cold       0.746      58.1         12.0           0.36        395 mV      1,173 mV       0.11
ss_cold_high  0.998      0.69         257            0           -666 mV     2,538 mV       0.75
ff_cold_high  1.009      1.27         214            0           -588 mV     2,339 mV       0.68
ss_hot_low    0.736      180          -129           1.56        1,315 mV    -68 mV         0.79
ff_hot_low    0.743      211          -172           1.59        1,257 mV    -94 mV         0.56
============  =========  ===========  =============  ==========  ==========  =============  ================

The shift is node 1's common mode less the hold's midpoint m, which drives the slices. vsv's top is where the trims cut off, a threshold below VDD, and its bottom is where XM_VK holds it, a threshold below vrd. A negative distance means the servo has run past that end. The integrator share is XM_CI's current over what XM_CL lets through.

- The slices carry what the tails leave over after the loads and the trims, about 2.7 uA each at every corner. So their gate sits where that current needs it, and node 1 sits one shift above.
- The shift is XM_HB's 2.76 uA in res_xhigh_po, which follows the resistor corner (plus and minus 14.5 percent). The shift that puts the output devices at the servo's current follows the transistors and the temperature instead. At -40 C it is about 0.74 V, at tt 0.86 V and at 125 C 0.92 to 0.99 V, worked out from the slice's and output device's gate voltages in this run.
- At the cold crossings the resistors make the shift 1.0 V against about 0.74 V needed. The slices alone then hold node 1 too high, the trims are off and cannot go below zero, and vsv sits 0.6 V past its top. At the hot crossings the shift is 0.74 V against about 0.95 V needed, and the trims at their full current cannot pull node 1 up far enough, so vsv sits past its bottom.
- At ss_hot_low the 180 uA in each output device lowers the output common mode by more than the CMFB integrator can take back, and the common-mode error is 29.9 mV.

The plan names the cure, a shift made of a device that tracks the slice, and a servo with range both ways.

The repair
----------

The hold's shift and the servo's reference drop now come from a device that tracks the slices, and the trims can move node 1 both ways far enough.

- Shift generator. XM_SHR, a replica of one slice (4/20), carries a fixed current from XM_SHB and sets shr one slice gate voltage below VDD. XM_SHC, a narrow copy of the reference device XM_RF at the same current density, has its gate on shr and XR_SH (res_xhigh_po, L = 150 um) in its source. Its current, which the diode XM_SHD takes, is therefore the slice's gate voltage less the reference device's, over XR_SH.
- Hold and reference drops. XM_SHD's current feeds XM_RB through XR_RR (L = 150 um, as XR_SH) and, 1.5 times larger, XM_HB through the hold resistors (L = 200 um each). Both drops equal the slice's gate voltage less the reference device's, whatever the resistor corner and the temperature. The servo holds m at vref, so the slices carry their replica's current, and node 1 sits where the output devices carry XM_RF's current density.
- Fixed share. XM_RK, a mirror of IBIAS, adds 3.6 uA to XM_RF's 1.9 uA from the generator. XM_RF's current, and with it the output devices', then moves by a third of what the generator's does.
- Servo range. The trims are 5/20 instead of 1/20, and the loads 152 um wide instead of 157 um, so that the trims sit near the middle of their range at tt.
- Supply tracks. The metal 3 tracks of VDD and VSS are 3 um wide instead of 1 um (section "Supply tracks and the offset" below).

The output devices carry 84 uA at tt instead of 66 uA, which keeps the settle error at ss_hot below the second cut's. The supply current at tt rises from 351 to 390 uA on the extraction. The layout passes DRC and LVS and takes 85,161 um2 against the second cut's 64,633 um2 (``signoff run --only drc,lvs`` on each).

A first attempt (commit 3ee760a, branch ``attempt/device-shift``) had no fixed share, hold resistors twice as long and trims 3/20. Its sign-off run lost power-up at tt (-25.0 mV) and its final values at full scale ended 8.72 mV off the input at tt. In an exploratory run on its schematic, which the project does not keep, hold resistors back at L = 200 um with XM_HB twice as wide took the gain error at 1 V from 6.74 to 5.94 mV, the second cut's figure. In the same runs the gain error rose with the hold resistors' length, so the repair keeps them as they were.

The repaired block at the crossings
-----------------------------------

The ranges deck on the repaired schematic, from ``make crossings`` on the files of commit 07f14d5. The generator is XM_SHD's current and the reference XM_RF's:

============  =========  ===========  ==========  ==============  ==============  ==========  =============  ===============  ================
Corner        shift (V)  output (uA)  trims (uA)  generator (uA)  reference (uA)  vsv to top  vsv to bottom  vint to top      integrator share
============  =========  ===========  ==========  ==============  ==============  ==========  =============  ===============  ================
tt            0.886      84.2         3.65        1.88            5.49            689 mV      721 mV         442 mV           0.42
ss_hot        1.007      83.6         4.22        1.85            5.44            900 mV      401 mV         625 mV           0.56
ff_cold       0.790      87.7         3.19        1.98            5.61            539 mV      951 mV         187 mV           0.12
ss_cold_high  0.773      78.9         2.25        1.42            5.02            457 mV      1,123 mV       431 mV           0.53
ff_cold_high  0.812      78.8         2.34        1.50            5.13            456 mV      1,042 mV       177 mV           0.11
ss_hot_low    0.969      95.1         5.21        2.41            6.00            1,009 mV    278 mV         642 mV           0.59
ff_hot_low    1.016      92.6         5.33        2.54            6.16            1,000 mV    209 mV         395 mV           0.24
============  =========  ===========  ==========  ==============  ==============  ==========  =============  ===============  ================

The servo is in range at every corner and crossing, at least 209 mV from either end, and the output devices carry 79 to 95 uA against 0.69 to 211 uA before. The shift now follows the transistors, from 0.77 V cold to 1.02 V hot. The integrator is never at more than 0.59 of its current. Its narrowest place is at ff and -40 C, where vint sits 177 to 187 mV below the level at which XM_CI cuts off, and XM_CI carries about a tenth of its limit.

The benches in the same run. The output current is the sink current that the offset bench prints, and the gain error is the offset bench's at 1 V.

============  =========  ===========  ==========  ==========  =========  =============  =============  ===============
Corner        Netlist    Output (uA)  Loop (deg)  CMFB (deg)  Settle     Power-up (mV)  CM error (mV)  Gain error (mV)
============  =========  ===========  ==========  ==========  =========  =============  =============  ===============
tt            schematic  84.2         64.5        87.8        313 uV     -3.1           0.87           5.90
              extracted  84.8         66.4        81.2        601 uV     16.9           1.02           6.43
ss_hot        schematic  83.6         66.3        89.4        410 uV     10.6           4.71           4.61
              extracted  83.7         67.9        83.4        617 uV     9.3            4.43           5.04
ff_cold       schematic  87.7         60.2        84.2        304 uV     -4.1           -0.60          6.26
              extracted  89.2         62.2        77.9        658 uV     9.8            -0.36          6.82
ss_cold_high  schematic  78.9         71.9        90.2        9.14 mV    -5.9           0.97           9.14
              extracted  78.8         74.2        83.5        9.69 mV    37.7           1.05           9.67
ff_cold_high  schematic  78.8         72.1        85.2        303 uV     -17.9          -0.66          7.72
              extracted  80.3         74.6        80.8        8.31 mV    36.0           -0.42          8.26
ss_hot_low    schematic  95.1         53.3        89.3        82 uV      6.6            5.51           3.47
              extracted  95.7         54.6        81.9        659 uV     10.4           5.13           3.98
ff_hot_low    schematic  92.6         53.6        83.0        298 uV     -6.9           -0.43          2.37
              extracted  100.7        55.8        80.6        687 uV     -5.9           -0.04          2.66
============  =========  ===========  ==========  ==========  =========  =============  =============  ===============

Every run printed its figures. The whole run took 3 minutes 43 s on this machine's eight cores, three benches at a time. At the specification's corners on the extraction, against the second cut:

===================  ==============================  ======================================
Row                  second cut                      repair, ``make crossings`` of 07f14d5
===================  ==============================  ======================================
settling             884, 679 and 8,170 uV           601, 617 and 658 uV
phase_margin         58.7 deg at ff_cold             62.2 deg at ff_cold
cm_phase_margin      68.3 deg at ff_cold             77.9 deg at ff_cold
supply_current       351 uA                          390 uA
cm_error             4.8 mV at ss_hot                4.4 mV at ss_hot
powerup              -4.6, 4.5 and -4.4 mV           16.9, 9.3 and 9.8 mV
offset at tt, no MC  1.50 mV                         0.11 mV
===================  ==============================  ======================================

Three figures are given in the order tt, ss_hot, ff_cold. The second cut's settling, power-up and offset figures come from ``signoff sim`` with Monte Carlo off on a copy of commit cc98f8a, and its margins and common-mode error from ``make crossings`` of 076f248. The second cut's 8,170 uV at ff_cold is a final value more than 8 mV off the input. The repair's settle error is below the second cut's at every corner, and still above the row's 244 uV. Power-up still holds, with less room at tt than before.

The clean-clone CI of 07f14d5, pinned to two cores, passed in 950 s, 599 s of them in the sign-off, with the same figures at the specification's corners. Its 40 offset samples at tt have a mean of -1.10 mV and a sigma of 3.71 mV, against 1.30 and 3.38 mV in the CI run of 7e9a53b.

Supply tracks and the offset
----------------------------

The second cut's extraction has a nominal offset of 1.50 mV, and its final value at full scale at tt sat 7.87 mV off the input, 0.13 mV inside the settle bench's 8 mV. The repair's first extraction, with 1 um tracks, went past it. We ran the offset bench at tt on the repair with both track widths, and on each extraction with the pieces of VDD joined as well as those of VSS (``python3 -m nil_settle.extraction join`` with both nets):

=============  ==============  ====================  =======================
Supply tracks  Offset (mV)     VDD joined (mV)       Full scale at tt (mV)
=============  ==============  ====================  =======================
1 um           1.79            -0.78                 8.22
3 um           0.11            -0.78                 6.57
=============  ==============  ====================  =======================

VDD enters each channel's track from a spine at one side of the block, so the devices far from it sit on a lower supply. With 1 um tracks that drop gives 2.57 mV of offset, and with 3 um tracks 0.89 mV. The rest of the wiring gives -0.78 mV, so the 0.11 mV at 3 um is partly a cancellation. Feeding the tracks from both sides should remove most of the VDD share. The layout script cannot do that yet. The runs were made on copies of the files of commit 07f14d5, with the track width set back to 1 um for the first row.

What still misses
-----------------

- Power-up at the cold crossings with high resistors, on the extraction: 37.7 mV at ss and 36.0 mV at ff, against 20 mV. In copies of the extracted power-up runs at tt and at the ss crossing, with node voltages sampled through the start, IBIAS reaches its level at about 4 us, the tails come up before the loads' bias vbp, node 1 falls to the floor and the outputs rise. The servo and the CMFB integrator wind to their ends meanwhile, and on the way back the sinks' bias falls to zero at 6 us, which sets the start-up sense off a second time. The output common mode is then still moving at 8 us. A 0.5 pF capacitor on the sense node, tried in copies of these runs, brought both crossings within 20 mV (15.7 and -10.9 mV) but moved ff_cold from 9.8 to -17.7 mV, so the cure lies in the order in which the biases come up and not in the sense. The first stage at its final areas adds gate area on IBIAS, so the next issue meets this first.
- The differential margin at the hot crossings with low resistors: 53.3 and 53.6 degrees on the schematic at ss and ff, and 54.6 degrees on the extraction at ss. This is finding S4, which the offset issue's compensation work takes up.
- Settling at the crossings. At the cold crossings the final value at full scale is 9.69 and 8.31 mV off the input on the extraction, past the bench's 8 mV. That is the gain error of the pairs, which the third cut takes up. The settle row also misses at the specification's corners.

nil-settle:study:crossings holds these figures.
