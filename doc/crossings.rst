The fdda block at the corner crossings
======================================

The specification's three corners pair slow transistors with high resistors and capacitors at 125 C, and fast transistors with low ones at -40 C. Its ranges allow other pairings too. We run the block's benches once, outside CI, at four of them, on the second cut as it stands and on one repair of its node-1 hold. This note gives what we ran, why the block loses its output stage at two crossings, and why the repair is not on main yet.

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

The figures come from ``make crossings`` on the second cut, at the commit that adds this note. The settle error is the worse edge. A loop or cmfb figure without a value is a run that found no unity-gain state and printed no margin. The extracted cmfb run at ss_cold_high took 10 minutes to end that way. The whole run, three benches at a time, took 40 s on the schematic and 13 minutes on the extraction.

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

The ranges deck on the second cut's schematic, in the same run:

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

Repair attempt 1
----------------

Commit 3ee760a, on the branch ``attempt/device-shift`` and not on main, makes the hold's current from the transistors. A replica of the slice (XM_SHR, 4/20) at a fixed current sets a gate voltage. A copy of the servo's reference device (XM_SHC) under that gate, with res_xhigh_po in its source (XR_SH), then carries a current whose drop in the resistor is the slice's gate voltage less the output device's. The diode XM_SHD mirrors that current into XM_HB and into the servo's reference drop, so both drops follow the transistors, and the resistor corner cancels. The hold resistors are twice as long, so that XM_HB's current moves the slices' share less, the trims are three times as wide, and XC_V is 14 um square.

On its schematic (signoff sim on the netlist of 3ee760a with the crossings configuration, the ranges deck), the servo stays in range at every corner and crossing:

============  =========  ===========  ==========  ==========  =============  ================  =============
Corner        shift (V)  output (uA)  trims (uA)  vsv to top  vsv to bottom  integrator share  CM error (mV)
============  =========  ===========  ==========  ==========  =============  ================  =============
tt            0.846      76.7         1.97        676 mV      756 mV         0.40              0.77
ss_hot        0.963      84.2         2.39        911 mV      405 mV         0.56              4.74
ff_cold       0.757      71.3         1.59        502 mV      1,016 mV       0.10              -0.68
ss_cold_high  0.734      69.0         1.02        408 mV      1,182 mV       0.50              0.87
ff_cold_high  0.781      49.7         1.35        461 mV      1,039 mV       0.12              -0.61
ss_hot_low    0.928      112.7        2.70        972 mV      368 mV         0.64              7.32
ff_hot_low    0.971      92.8         2.98        996 mV      255 mV         0.24              -0.43
============  =========  ===========  ==========  ==========  =============  ================  =============

The output current still follows the resistors through the reference device's current, from 50 uA at ff_cold_high to 113 uA at ss_hot_low. In a loop run on the same schematic with XC_V still 10 um square, both margins held at the specification's corners (57.9 degrees worst, at ff_cold), and the differential margin at the hot crossings was 54.2 and 53.0 degrees.

The attempt passed DRC, LVS and extraction. The sign-off run of 3ee760a, made on this machine from the files of that commit and not in CI, loses the power-up row, which the second cut meets, and worsens the settle error at tt and ff_cold and the offset, which the second cut misses too:

===================  =============================  ================================
Row                  second cut, CI run of 0844bc4  attempt, sign-off run of 3ee760a
===================  =============================  ================================
powerup              -4.61 mV at tt                 -25.0 mV at tt, 16.8 at ff_cold
settling at tt       884 uV                         8.72 mV
settling at ss_hot   679 uV                         419 uV
settling at ff_cold  8.17 mV                        8.99 mV
offset               11.4 mV                        13.7 mV
supply_current       351 uA                         375 uA
phase_margin         58.7 deg at ff_cold            59.2 deg at ff_cold
===================  =============================  ================================

The millivolt settle errors are final values at full scale more than 8 mV off the input, so they measure the gain error and not the step. We have not traced why the gain error grows, nor why power-up at tt ends 25 mV off on the extraction when the schematic ends 4.8 mV off. The attempt stays off main, and nil-settle:study:crossings stays open with these figures.

What remains
------------

- A repair that holds the servo in range at the crossings and keeps power-up, the gain error at full scale and the offset where the second cut has them. The attempt shows the range can be had. Its power-up and gain error need the next attempt's own study.
- The margins at the hot crossings, which finding S4 of the plan's review gives to the offset issue's compensation work.
