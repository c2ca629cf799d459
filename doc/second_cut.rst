The fdda block, second cut
==========================

This note describes the second cut of the SAR ADC driver (fdda) and the study that chose it. The first cut met DRC, LVS, extraction and the differential margin, but its common-mode loop was unstable (note "The fdda block, first cut"). The second cut keeps the first stage and the ports, and changes how the output common mode is held. The schematic is ``xschem/fdda.sch``, the sizes are in ``designs/fdda_sizes.json`` and ``layout/fdda.tcl`` draws it.

Design
------

The block is a two-stage Miller-compensated FDDA in unity gain, with 73 devices.

- First stage. The input pair (XM_IN1, XM_IN2) and the feedback pair (XM_FB1, XM_FB2) each have a 30 uA tail per device and a res_xhigh_po degeneration resistor, as in the first cut. The feedback pair's tails (XM_TAIL3, XM_TAIL4) are cascoded by XM_CS3 and XM_CS4, whose gate vcn comes from the diode XM_CN. The PMOS loads XM_LD1 and XM_LD2 sit on vbp.
- VCM is 2.0 V. The cascodes need the extra 0.15 V at full scale, where the low-side feedback source sits near 0.45 V.
- Node-1 hold. XR_H1 and XR_H2 (580 kOhm each, bypassed by XC_H1 and XC_H2) give the midpoint m of node 1. XM_HB draws 2.8 uA through them, so that m sits 0.8 V below node 1's common mode, and m drives the gates of the slices XM_TR1 and XM_TR2 (4/20). The slices pull node 1's common mode back wherever it moves.
- Output-current servo. XM_RF is a PMOS diode at the output device's current density, fed from IBIAS through XR_RR and XM_RB, so that vref sits where m should be. The PMOS pair XM_VA and XM_VB compares m with vref and integrates the difference on XC_V into vsv, which drives the trims XM_TT1 and XM_TT2 (1/20) into node 1. The output devices therefore carry a current set by XM_RF at every corner, and not by the difference of the tails' and loads' currents. XM_VK, a weak NMOS from VDD with its gate on vrd, stops vsv about 1 V below its working level, so that the servo cannot wind far while the loads come up after IBIAS at power-up.
- Output stage. XM_OUT1 and XM_OUT2 (40/0.5) drive the outputs, and the sinks XM_SK1 and XM_SK2 (80/2) sit on vsk. The diode XM_SKD on vsk is fed by the replicas XM_RP1 and XM_RP2, a tenth of an output device each with its gate on node 1. A move of node 1's common mode moves the output devices and the sinks together and leaves the output common mode alone. XC_C1 and XC_C2 (16 um square, 0.52 pF) with XR_Z1 and XR_Z2 compensate each side. The capacitor is above the plan's 0.35 to 0.5 pF. It leaves 56 degrees at ff_cold on the schematic in the ``make study`` run of commit c7d7357 (below). With 14 um square it was about 52 degrees, in exploratory runs that the project does not keep.
- Common-mode feedback. The outputs are sensed into CMS through XR_S1 and XR_S2 as before. Their bypass capacitors XC_S1 and XC_S2 are 10 um square, twice the first cut's side, and give the common-mode loop its lead. With 5 um square the extracted block had 49.7 degrees at ff_cold, in a sign-off run of commit a527b7b that we stopped once its cmfb figures were in. The proportional path XM_CA and XM_CB (10 uA tails) drives the mirror XM_CE, XM_CD into vsk, and XM_CK takes the mirror's standing current out again. The integrator XM_IA to XM_ID charges XC_I into vint, which sets the small current of XM_CI into vsk. XM_CL limits that current, so that the integrator cannot wind up far during power-up.
- Start-up. XM_SN watches vsk. When the output devices and their replicas are off, vsk falls, su rises, and XM_SW1 and XM_SW2 tie node 1 to the feedback pair's sources until the outputs come up.

The node-1 hold and the servo above are the second cut's. Their repair for the corner crossings, with a shift made by a replica of the slice, is in the note "The fdda block at the corner crossings".

Ports
-----

The ports, their order and their use are the first cut's. VCM is now 2.0 V in every testbench, and inputs and outputs sit around it.

==========  =========  ================================================
Port        Direction  Use
==========  =========  ================================================
VDD, VSS    supply     3.3 V nominal and ground
INP, INN    input      signal pair, common mode at VCM
FBP, FBN    input      feedback pair, tied to OUTP and OUTN by the user
OUTP, OUTN  output     to the DAC, 2 pF per side
VCM         input      output common-mode reference, 2.0 V
CMS         output     common-mode sense node
CMX         input      CMFB amplifier input, tied to CMS by the user
IBIAS       input      bias current, 10 uA into the block
==========  =========  ================================================

The study
---------

``make study`` runs the project's cmfb, loop, settle and power-up testbenches, and a supply deck of the study's own, on the schematic netlist of each candidate in ``study/second_cut``, at its VCM and at every corner of the specification. The candidates are:

- first_cut: the first cut as it landed, at 1.85 V.
- sink_cmfb: CMFB on the sinks with output replicas, a two-path error amplifier and the resistive node-1 hold, which is the plan's direction without further changes, at 1.85 V.
- cascoded_first_cut: the first cut with cascoded feedback tails and the sinks on a bias diode of their own, at 2.0 V.
- sink_cmfb_1v85: the second cut at the first cut's VCM.
- second_cut: the chosen cut, at 2.0 V.

Each figure is the worst over the corners, and over zero and plus and minus 1 V input where the bench runs all three. The table comes from the ``make study`` run of commit c7d7357. The settle errors are against the specification's 244 uV, the inner loop against 0 dB and both margins against 55 degrees.

====================  ==========  ==========  ==================  ==============  ===========  ============  ===========  ============  =============  ============
Candidate             VCM (V)     CM margin   Inner loop (dB)     Margin (deg)    Supply at    CM error      Settle tt    Settle        Settle         Power-up
                                  (deg)                                           tt (uA)      (mV)          (uV)         ss_hot (uV)   ff_cold (uV)   (mV)
====================  ==========  ==========  ==================  ==============  ===========  ============  ===========  ============  =============  ============
first_cut             1.85        3.4         37.2                59.0            344.3        7.4           1.84e6       1.08e5        2.00e6         7.8
sink_cmfb             1.85        8.3         6.5                 53.6            381.5        5.8           1.72e5       9,233         19,430         102.4
cascoded_first_cut    2.00        7.1         22.9                51.2            359.0        7.3           1.62e6       15,400        617,500        7.5
sink_cmfb_1v85        1.85        55.0        10.5                55.5            343.6        5.1           1,880        1,827         9,216          6.0
second_cut            2.00        71.3        -5.2                56.3            338.7        4.3           408          713           457            3.6
====================  ==========  ==========  ==================  ==============  ===========  ============  ===========  ============  =============  ============

The settle and cmfb testbenches now set nodesets on the second cut's inner nodes, which the older candidates lack. The study therefore runs a copy of each testbench in which the nodesets on nets that a candidate does not have are left out, and reads of those nets in the control code read 0 (``nil_settle/study.py``, tested in ``tests/test_study.py``).

Why the second cut
------------------

- The first cut's inner common-mode loop, with the CMFB held at its DC point, has a gain of 37 dB at full scale. Its cause is the output conductance of the feedback tails. The output common mode moves the feedback pair's sources, the tails draw more current from node 1, and the output devices drive the outputs further.
- Cascoding those tails alone (cascoded_first_cut) leaves 23 dB, because node 1 still drives the output devices without any check. Moving the CMFB to the sinks, with replicas that make the sinks follow the output devices, cuts that path. Without cascodes (sink_cmfb) the inner loop still reaches 6.5 dB, and the common-mode margin falls to 8.3 degrees at ff_cold.
- With both, the second cut at 1.85 V still reaches 10 dB of inner loop, because the cascodes run out of headroom at full scale. At 2.0 V the inner loop stays at -5.2 dB or less at every corner, and both margins hold.
- The resistive node-1 hold alone sets node 1's level from the difference of the tails' and loads' currents, through the slices' small transconductance. In exploratory runs on the schematic, which the project does not keep, a 15 percent change of the hold's bias current halved the output stage's current. The servo sets it from XM_RF instead: the supply current is 339 uA at tt, 359 uA at ss_hot and 322 uA at ff_cold on the schematic, from the study's supply deck in the same ``make study`` run.
- The second cut comes up from power-up within 20 mV at every corner, on the schematic in the study and on the extracted block in the sign-off run of 7ac9e53. In the sign-off run of aad13ae, without the clamp XM_VK, the servo wound down to 0 V while the loads lagged the tails, and the extracted block was still 34 mV and 44 mV off at 8 us at tt and ff_cold.

The settling row is not met on the schematic at any corner. In a traced settle run at tt on the schematic, a one-off run outside the study that the project does not keep, the output common mode dipped by about 20 mV after the slewing edge and recovered at the CMFB's speed. At full scale that recovery reaches the differential output through the finite loop gain, which the study's loop bench gives as 53 dB at tt in the same ``make study`` run. In exploratory runs on the schematic, which the project does not keep, a stronger proportional path, a mirror of 4 to 1 into vsk, settled at all three corners, but the common-mode margin then fell to 42 degrees and the power-up error rose to 715 mV at ff_cold. We name that attempt here, and the row stays open.

Node-1 hold and offset (design review S1)
-----------------------------------------

The study's sensitivity deck (``study/second_cut/sensitivity.sp``) moves the threshold of one slice and one trim by plus and minus 1 mV, and injects plus and minus 1 nA into n1p. The figures below are from the same ``make study`` run, at tt. The kit's mismatch parameters give each device's sigma, and a matched pair's offset sigma is sqrt(2) times the offset per volt times that sigma. The sense resistors carry half of XM_HB's current each, and their mismatch splits it unevenly between n1p and n1n.

===============================  ================  ===============  =================
Part                             Offset per unit   Sigma per        Offset sigma
                                                   device           (mV)
===============================  ================  ===============  =================
slices XM_TR1, XM_TR2 (4/20)     0.173 V/V         1.34 mV          0.33
trims XM_TT1, XM_TT2 (1/20)      0.022 V/V         2.68 mV          0.08
sense resistors XR_H1, XR_H2     29.8 kOhm         0.39 percent     0.23
whole hold                                                          0.41
===============================  ================  ===============  =================

The slices' share is 0.33 mV and the whole hold's is 0.41 mV, both within S1's 0.5 mV. A 40-sample run of the offset bench at tt on the schematic, a one-off run outside the study that the project does not keep, gave an offset sigma of 3.4 mV, so the offset row stays open for the first stage's tails, loads and degeneration resistors, which are the offset issue's work.

Current by branch (design review S2)
------------------------------------

Every branch of the second cut ends in an NMOS whose source is at VSS, so the branches add up to the supply current. The figures are from the same ``make study`` run, at tt and zero input, from ``study/second_cut/branches.sp``.

=====================================================  =============
Branch                                                 Current (uA)
=====================================================  =============
input pair tails                                       60.3
feedback pair tails                                    58.8
node-1 hold (XM_HB)                                    2.8
output sinks                                           131.9
sink diode and the proportional path's return (XM_CK)  33.3
proportional path tails                                20.0
integrator tail                                        3.9
servo and its reference                                4.6
bias (IBIAS diode, vbp branch, vcn branch)             22.6
start-up sense                                         0.6
total                                                  338.7
=====================================================  =============

The total is within S2's 380 uA, and leaves 61 uA under the 400 uA row for the offset work. The sinks carry 66 uA each, fewer than the plan's 80 to 95 uA, because the servo sets the output devices' density. In the 40-sample run on the schematic (section "Node-1 hold and offset" above), the supply current spread from 263 to 430 uA. We have not split that spread by device. The supply row is judged at tt without mismatch, and the spread is reported here.

Sign-off figures
----------------

The extracted figures of the sign-off run are in "Design review: findings and coverage", section "Review of the second cut".
