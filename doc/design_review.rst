Design review: findings and coverage
====================================

This table follows each finding of the plan's review ("Design review of the plan", serious and minor findings) and each case of the second review of the plan, through the project. For each we give the failing case in a few words, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

The figures come from sign-off run 1 (``signoff run signoff/fdda.toml`` on the extracted first cut, described under "Run 1" below) unless a row names another run. The review of the second cut has a section of its own below, with the sign-off run of the second cut.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Low-side tails leave saturation at full scale with VCM at 1.65 V.
     - serious
     - VCM is 1.85 V. The offset bench also solves the block at plus and minus 1 V DC differential and prints the worst vds minus vdsat of the four tails and four pair devices.
     - Own stretch row headroom (offset.sat_margin_mv, at least 0 mV) at every corner: 155.9 mV at tt, 159.6 mV at ss_hot and 162.5 mV at ff_cold in run 1. The worst device is always the low-side tail. The crossings stay on nil-settle:study:crossings.
   * - R2
     - Offset far over 6 mV with 80/4 tails and 20/2 loads.
     - serious
     - Tails of 1,920 um2, loads of 1,728 um2 and pair devices of 500 um2, sized from the plan's offset budget. The mismatch table that will size them is now built (note "Device tables"). Sizing them from it is step 5 of "Order of work" in the plan.
     - Binding row offset, 40 samples on the extracted block: not judged in run 1. 2 of the 40 samples stopped on an ngspice overflow, and 10 settled on a latched operating point with the common mode near a rail, which this cut's offset bench does not reject. The other 30 spread with a sigma of 5.7 mV, so three sigma is about 17 mV against 6 mV. Held on fdda:spec:offset.
   * - R3
     - CMFB loop ten times faster than the differential loop.
     - serious
     - The CMFB steers a degenerated trim slice of about one ninth of the load current, and the loads sit on a fixed bias. Its crossing is now below the differential one, but on the extracted block its margin is near zero at zero input (-11.4 to 2.6 degrees in run 1) and negative at full scale. We found the cause: the output conductance of the feedback pair's tails feeds the output common mode back into node 1 with a positive loop gain of about 15, which the CMFB must overcome. That gain is an estimate from the schematic's operating point (note "The fdda block, first cut", section "What the first cut shows"). Not fixed in this cut.
     - cmfb bench (Tian probe between CMS and CMX at zero and plus and minus 1 V input), binding row cm_phase_margin: -30.6 degrees at tt, -20.1 at ss_hot and -37.1 at ff_cold in run 1, worst of the three inputs, with crossings of 5.1 to 8.6 MHz. Held on fdda:spec:cm_phase_margin.
   * - R4
     - The prediction checks could not catch a factor of 2.
     - serious
     - The single-pair simulation holds the paper's It,GBW against its own case. The level-two comparisons with the block's figures come with level two.
     - ``make pair`` in the CI run of 10f8ef5: the tool's reading (Ct for both sides) measures 0.992 times omega and passes, and the per-side reading measures 0.486 and fails (note "Device tables"). ``tests/test_pair.py`` holds the 30 percent check just inside and just outside in both directions. The level-two comparisons stay on nil-settle:tool:predictions.
   * - R5
     - Unit capacitor sized in capacitive-DAC LSBs.
     - serious
     - DNL is counted in converter LSBs, with the capacitive step weighted by 2^(N-Nc). The report gives the capacitive-DAC figure beside it and never sizes by it. For the proof block that figure's unit is 15.0 fF, whose 3 sigma DNL is about 16 converter LSBs (note "The equation engine", section "The proof block").
     - ``tests/test_equations.py`` (the weight), and ``tests/test_unit_capacitor.py``, whose Monte Carlo at the unit sized in capacitive-DAC LSBs finds 3 sigma of 0.5 capacitive-DAC LSB and 2^(N-Nc) times that in converter LSBs.
   * - R6
     - A Monte Carlo at the exact boundary is decided by its seed.
     - serious
     - 20,000 samples with a fixed seed, judged by the upper 95 percent bound of 3 sigma. The unit is sized 2.5 percent below the limit and rounded up on the MIM grid, and the report states the margin that remains.
     - ``tests/test_unit_capacitor.py``: at the sized unit the bound is below 0.5 LSB for both schemes, a unit 5 percent below the boundary fails, and ``nil-settle dnl --unit`` exits 3 at that unit and 0 at 5 percent above.
   * - R7
     - Sized at tt, the block misses settling at ss_hot.
     - serious
     - The settle bench runs at every corner and, for the yield row, 40 samples at ss_hot. The block misses both rows, for the reason given under R3, not for lack of bandwidth.
     - Binding rows settling (33,131 uV at tt, 1.82 V at ss_hot and 1.0 V at ff_cold in run 1) and low_voltage_yield (none of the 35 samples that finished settled in run 1. Four stopped on a division by zero in the slew-rate measure, which the bench now guards, and one ran into signoff's time-out. In the CI run of fd69c34, with that guard, 3 samples stopped on an ngspice overflow as the block ran away, 1 ran into the time-out, and none of the other 36 settled). Held on fdda:spec:settling and fdda:spec:low_voltage_yield.
   * - R8
     - One Tian probe cannot measure the differential loop.
     - serious
     - The loop bench breaks both feedback wires with a Tian probe each, in antiphase. Voltage injection alone read 6 degrees high on a macromodel that loads the FB pins, so the bench keeps the current injection too. The macromodel is ``tests/cases/two_pole.spice``, whose comments record that reading. The run with voltage injection alone is not kept in the project.
     - ``tests/test_loop_bench.py``: two-pole macromodel with its margin worked out in closed form (60.07 degrees measured as 60.07), a model 8 degrees lower that must not pass, and a wrong operating point that must void the run.
   * - R9
     - Second pole without node 1, and Cc of 0.2 pF fails the margin.
     - serious
     - Cc is 0.39 pF. The tool's p2 formula comes with its second level (nil-settle:tool:sizing).
     - Binding row phase_margin, worst of zero and plus and minus 1 V input: 70.8 degrees at tt, 72.8 at ss_hot and 67.8 at ff_cold in run 1, with crossings of 8.6 to 15.2 MHz.
   * - R10
     - A series NMOS in triode cannot be the nulling resistor.
     - serious
     - The nulling resistor is res_high_po (1.41 um by 4 um, about 1.3 kOhm).
     - Binding row phase_margin, as for R9.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The sink must carry SR (Ct + Cc) plus the first stage's current through Cc.
     - minor
     - The sinks carry about 90 uA, the plan's budget, which does not meet this rule. The rule comes with level two of the tool.
     - settle.sr_fall_vus is printed at every corner: 13.7 V/us at ss_hot and 27.1 V/us at ff_cold in run 1. At tt the falling edge never reached its end, so the bench printed 0.
   * - Noise and THD stretch rows out of reach.
     - minor
     - Expected to be missed, as the plan says.
     - nil-settle:bench:noise and nil-settle:bench:thd.
   * - A negative Veff or slew budget passes max() silently.
     - minor
     - Every input of the equation engine is range-checked, and a value out of range stops the tool with its name.
     - ``tests/test_inputs.py``: a value just past each limit, each missing input, and garbled values. ``tests/test_equations.py`` and ``tests/test_size.py`` hold It to the larger term in both orders.
   * - No bench starts from zero.
     - minor
     - See case 1 of the second review below.
     - Power-up run below, and nil-settle:study:crossings.
   * - ngspice start-up time with the whole model library.
     - minor
     - signoff loads one section of the library. One extracted settle run was timed.
     - one extracted settle run at tt took 146 s of wall time in run 1, with the other benches on the same cores. The short settle bench on the extraction with wire resistance takes 18 s (note "The fdda block with wire resistance").

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - What we found and did
     - Covered by
   * - 1
     - The block latches with both outputs at 0 V on power-up.
     - Held. In a schematic run at tt, which the project does not keep, the first start-up circuit freed the latch but threw the outputs to VDD, and the common mode then cycled from rail to rail. The start-up switches now lie across the feedback devices, so they hand the starved device's tail current back to node 1 and cannot overshoot. XR_CM is longer and the CMFB mirror devices smaller. In the power-up study, a set of plain ngspice runs on the schematic that the project does not keep, the common mode then comes within 20 mV of VCM in 4.8 us or less at every corner, for ramps of 0.1, 1 and 10 us. On the extracted block it still oscillates after power-up, for the CMFB margin under R3.
     - Power-up bench in signoff at every corner, the block's own row powerup (a stretch row in run 1, binding since): -1,863 mV at tt, -1,860 mV at ss_hot and -1,862 mV at ff_cold in run 1. Still open, held on fdda:spec:powerup.
   * - 2
     - The settle bench passes a clipped or stuck output.
     - Held for the plan's bench. The settle bench now also compares each final differential output with the applied input. Beyond 8 mV (the offset limit plus 2 mV of gain error) it prints settled = 0 and the deviation as error_uv.
     - The settle bench, checked once on a behavioural stand-in that clips (settled = 0, error_uv of 400,000). The project keeps neither the stand-in nor that run, and no test repeats it.
   * - 3
     - The unit capacitor is sized with a constant sigma_c, while MIM mismatch scales with area.
     - Held for the plan. The tool sizes Co and draws the Monte Carlo by the area law, from the kit's MIM mismatch (2.8 percent um). The paper's constant-sigma_c unit and its sqrt(2) ratio are reported beside it, and the area law's ratio is 2.
     - ``tests/test_equations.py`` (both ratios, exactly) and ``tests/test_unit_capacitor.py``. The note "The equation engine" gives the figures.
   * - 4
     - The tool can size a DAC far larger than the load its driver is sized for.
     - Held, and it holds for the proof block itself. The tool compares 2^Nc Co with its bottom-plate parasitic against Ct and stops with both values named. For the proof block's dual DAC that is 2.08 nF against 2 pF (note "The equation engine", section "The proof block").
     - ``tests/test_size.py``: a load 0.1 percent above the DAC passes and 0.1 percent below stops, and the proof block's command exits 3 naming both values. The sizing of the block by the tool waits on it (nil-settle:tool:sizing).

Review of the second cut
------------------------

These rows follow the findings of the plan's review of the second cut (the plan's "Review of the second cut"). The second cut itself is described in the note "The fdda block, second cut".

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The node-1 slice alone takes the offset row out of reach.
     - serious
     - The slices are 4/20, long and narrow, and their gates sit on the sense midpoint m behind a common shift of 0.8 V. The shift is the hold current of XM_HB through the sense resistors, not a device, and the output-current servo sets node 1's level, so that the shift's own accuracy does not matter.
     - ``make study`` (sensitivity deck, run of c7d7357): the slices' share is 0.33 mV and the whole hold's, with the servo trims and the sense resistors, is 0.41 mV, within 0.5 mV. The offset row stays on fdda:spec:offset for the first stage.
   * - S2
     - The second cut and the offset changes together break the current row.
     - serious
     - The IBIAS diode is the device the tails copy, the start-up sense runs at 0.6 uA, and there is no separate tail-bias branch. The current by branch is in the second cut's note.
     - Binding row supply_current: 338.7 uA at tt on the schematic (``make study``, run of c7d7357) and 338.4 uA on the extracted block (the sign-off run of 7ac9e53), within 380 uA.
   * - S3
     - The yield row fails on the gain mismatch of the two pairs.
     - serious
     - Not fixed in the second cut, whose XR_DI and XR_DF are res_xhigh_po_1p41. The offset bench prints gain_err_mv, half the difference of the errors at plus and minus 1 V. They are now res_high_po_1p41 in one interdigitated common-centroid array (note "The first stage on its way to its final areas").
     - offset.gain_err_mv over 40 samples at tt: sigma 9.14 mV in the CI run of 07f14d5 and 1.80 mV in the sign-off run of 1190e89. The yield row is 2 of 40 there and stays on fdda:spec:low_voltage_yield, with the tool's budget group still to come.
   * - S4
     - At the crossing of slow transistors with low passives, both margins fall below 55 degrees.
     - serious
     - Not fixed. The nulling resistor is still a fixed res_high_po, and the compensation at the crossings is the offset issue's work.
     - ``make crossings`` of 07f14d5 (note "The fdda block at the corner crossings"): 53.3 and 53.6 degrees on the schematic at the hot crossings with low resistors, 54.6 degrees on the extraction at ss. nil-settle:study:crossings holds it.

Minor findings of the second review:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Schematic netlists carry no junction areas, so schematic margins are optimistic.
     - minor
     - Only the extracted figures judge a row. The study's table is on the schematic and says so.
     - The common-mode margin at ff_cold is 71.3 degrees on the schematic (``make study``, run of c7d7357) and 66.2 degrees extracted in the sign-off run of 7ac9e53.
   * - The margin against the outputs-at-zero latch is only the slice's share of node 1's current.
     - minor
     - The start-up sense now watches vsk, which falls when the output devices and their replicas are off, whatever the share.
     - Power-up bench at every corner (below). The crossings stay on nil-settle:study:crossings.
   * - Output common mode spreads under mismatch.
     - minor
     - The cm_error row is judged at typical, and the spread is reported.
     - offset.vocm_err_mv over the 40 samples of the sign-off run of 7ac9e53 at tt: -13.5 to 17.0 mV, a sigma of 7.0 mV, against 0.67 mV without mismatch.
   * - The power-up bench drove IBIAS from the start.
     - minor
     - IBIAS now stays at 0 through the first microsecond and ramps to 10 uA over the second.
     - ``xschem/tb_powerup.sch``, every corner in the sign-off run of 7ac9e53 (below).
   * - The loads have about 480 mV of headroom at ss_hot, not over 1 V.
     - minor
     - The loads are not degenerated in this cut. The headroom figure covers the tails, the cascodes and the pair devices, not the loads.
     - The offset issue, which adds the load degeneration and its margin.

Sign-off run of the second cut
------------------------------

The sign-off run of 7ac9e53 is ``signoff run signoff/fdda.toml`` in the working folder, on views built from that commit with ``make all``. Its spec check took 1,323 s on 8 cores, shared with a ``make study`` run. DRC, LVS with device sizes, extraction, the lock and the planted fault passed, and the layout's bounding box is 64,633 um2. The verdict, with the pending rows below, is SIGNOFF OPEN.

Nominal figures on the extracted block:

============================  ==========  ==========  ==========
Figure                        tt          ss_hot      ff_cold
============================  ==========  ==========  ==========
settle.error_uv               1,177       853         624
settle.settled                0           0           0
settle.sr_fall_vus            34.9        26.9        46.1
offset.vocm_err_mv            0.67        3.90        -0.59
offset.idd_ua                 338.4       354.4       325.9
offset.isink_ua               65.8        73.1        59.9
offset.sat_margin_mv          54.0        9.7         90.7
offset.gain_err_mv            5.97        4.73        6.27
loop.pm_deg                   63.7        66.5        57.7
loop.ugf_mhz                  8.4         6.5         10.9
cmfb.pm_deg                   73.5        79.1        66.1
cmfb.ugf_mhz                  3.9         2.8         5.2
cmfb.inner_db                 -12.9       -12.8       -9.3
powerup.cm_err_mv             -14.3       -9.6        -7.6
============================  ==========  ==========  ==========

- Met on the extracted block at every corner: the common-mode margin (66.1 degrees worst), the differential margin (57.7 degrees worst), the supply current (338.4 uA at tt), the output common-mode error, power-up (-14.3 mV worst) and the own stretch rows headroom and inner_loop.
- The offset row: all 40 samples gave values and none latched. The mean is -0.17 mV and the sigma 3.35 mV, so mean minus three sigma is -10.2 mV against 6 mV.
- The yield row: all 40 samples at ss_hot gave values, and none settled. 25 ended more than 8 mV off the input, which is the gain mismatch of S3, and the other 15 missed 244 uV with errors from 507 uV.
- Power-up: the sign-off run of aad13ae, the same block without the clamp XM_VK on the servo, missed at tt (-34.3 mV) and ff_cold (-44.1 mV). There the servo wound down to 0 V while the loads lagged the tails, and its slow return kept the start-up sense on until after 8 us.

Run 1
-----

Run 1 is the CI run of commit ab94fe2, ``bash .ci/run`` in a clean clone with an empty HOME. It builds every view from source and runs ``signoff run signoff/fdda.toml`` whole. It took 33 minutes on 8 cores, of which the spec check took 1,970 s.

- DRC, LVS with device sizes and extraction passed. The layout's bounding box is 68,861 um2, against the 40,000 um2 of the area stretch row.
- The benches ran on the extracted netlist with wiring capacitance (3.2 pF in all). An RC extraction in a trial run, which the project does not keep, gave 46,806 wire resistors. We left them for a later cut (note "The fdda block with wire resistance").
- The verdict was SIGNOFF OPEN, with every miss on ``signoff/pending``.

Nominal figures on the extracted block:

============================  ==========  ==========  ==========
Figure                        tt          ss_hot      ff_cold
============================  ==========  ==========  ==========
settle.error_uv               33,131      1,820,104   999,016
settle.settled                0           0           0
settle.sr_fall_vus            0           13.7        27.1
offset.vocm_err_mv            3.0         7.7         2.3
offset.idd_ua                 344.3       325.2       371.0
offset.itail_ua               30.1        30.1        30.1
offset.isink_ua               91.3        81.9        104.1
offset.sat_margin_mv          155.9       159.6       162.5
loop.pm_deg                   70.8        72.8        67.8
loop.ugf_mhz                  11.4        8.6         15.2
cmfb.pm_deg                   -30.6       -20.1       -37.1
cmfb.ugf_mhz                  6.7         5.1         8.6
powerup.cm_err_mv             -1,863      -1,860      -1,862
============================  ==========  ==========  ==========

The supply current (344.3 uA at tt against 400 uA), the output common-mode error and the differential phase margin are met.

Settle bench accuracy
---------------------

The full-scale step does not settle on this cut, so we checked the bench's tolerances with steps of 0.5 V differential. We ran the bench's deck with that one change on the schematic at tt, in plain ngspice. The project does not keep these runs.

======================================  ===========  ==========  ==========  ========
Settings                                error (uV)   t (ns)      SR (V/us)   run time
======================================  ===========  ==========  ==========  ========
reltol 1e-5, vntol 1e-8, step 0.1 ns    18.4533      61.35       13.145      13 s
reltol 1e-6, vntol 1e-9, step 0.01 ns   18.4581      61.43       13.122      16 min
======================================  ===========  ==========  ==========  ========

The error agrees within 0.03 percent and the settling time within 0.1 ns, so the bench's settings resolve the 244 uV row with a wide margin.

Review of the third cut
-----------------------

These rows follow the findings of the plan's review of the third cut. The first stage's steps so far are in the note "The first stage on its way to its final areas", and the crossings in "The fdda block at the corner crossings".

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Headroom is budgeted at the wrong corners, the tails at ss_hot and the loads without the crossings.
     - serious
     - Not built. The tails' and loads' areas and degeneration, which this finding sizes, wait for a faster bias start-up, and the offset bench's margin does not cover the loads yet.
     - offset.sat_margin_mv at every corner covers the tails, the feedback tails' cascodes and the pair devices: 49.9, 3.7 and 87.1 mV in the sign-off run of 1190e89.
   * - T2
     - A class-AB output stage breaks the tool's level-two model and the slew prediction.
     - serious
     - Not built. Level two and the class-AB stage are later work.
     - nil-settle:tool:predictions.
   * - T3
     - A 1 mV gain-error target lies below the finite-gain error of 2.2 mV.
     - serious
     - The third cut's target is 2 mV nominal with the finite gain included, and the loop gain at plus and minus 1 V is reported beside it.
     - offset.gain_err_mv nominal 5.56, 4.45 and 5.64 mV and loop.gain_db 52.5, 49.8 and 53.4 dB at tt, ss_hot and ff_cold in the sign-off run of 1190e89. The pairs are still unlike, which the third cut takes up.
   * - T4
     - The order of work checks settling before the changes that undo it, and the layout holds a second copy of the connectivity.
     - serious
     - The layout reads the netlisted schematic and holds only the floorplan. The degeneration resistors are at their final kind and layout. The tails and loads at four times their area are not built, because their gate area delays power-up by several microseconds.
     - ``tests/test_layout_netlist.py`` in both senses. The sign-off run of 1190e89 for the resistors. The exploratory gate-load runs in the first-stage note for the tails and loads.
   * - T5
     - Isolated p-wells do not fit the guard-ring plan or its check.
     - serious
     - Not built. The wells, their rings and the ring check are the third cut's.
     - nil-settle:layout:guard_ring.

Minor findings of the third review:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The plan's current table added up to 332 to 392 uA and predates the 66 uA sinks.
     - minor
     - The block's current is measured, not taken from the table.
     - supply_current 389.9 uA at tt in the sign-off run of 1190e89.
   * - No bench steps the output, as the DAC's charge kick does.
     - minor
     - Not built. The settle bench steps the input only.
     - Open with the third cut's output-stage study.
   * - One well per device cannot keep an ABBA quad unless each device's fingers are split over wells.
     - minor
     - Not built. The input quad is not drawn yet.
     - nil-settle:layout:input_quad.
