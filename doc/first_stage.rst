The first stage on its way to its final areas
==============================================

The offset and the low-voltage yield need a first stage with larger current sources and matched degeneration resistors. This note covers the two steps taken so far, the layout that reads the schematic's netlist and the degeneration resistors in res_high_po, and the step that is not taken yet, the tails and loads at four times their gate area, with the power-up problem that it meets.

The layout from the netlist
---------------------------

``layout/fdda.tcl`` no longer holds its own list of devices and nets. ``layout/netlist.tcl`` reads ``build/fdda/fdda.spice``, the netlist that xschem writes from the schematic, and the layout script keeps only the floorplan, the matched pairs and its dimensions. Sizes come from the same netlist. The build stops, naming the device, when:

- a device of the netlist has no place in the floorplan,
- a name in the floorplan or the matched pairs is not a device of the netlist,
- a device is placed twice, or a netlist line does not read as an instance.

``tests/test_layout_netlist.py`` runs the reader and the check on stand-in netlists in ``tests/cases/`` in both senses, and on a garbled line, a missing file and a missing subcircuit. Before the degeneration resistors changed, the new script drew a GDS with the same geometry as the old one (record by record with the dates blanked, and KLayout's layout comparison).

Degeneration resistors
----------------------

XR_DI and XR_DF are now res_high_po_1p41 at L = 178.5 um, 41.4 kOhm at tt, in place of res_xhigh_po_1p41 at L = 28 um (41.4 kOhm). res_high_po in long strips matches far better than res_xhigh_po, and the two resistors' match sets the gain error between the input and feedback pairs.

The layout draws both as one array on the block's axis. Each resistor is eight strips of 22.31 um, in the order A B B A repeated four times, so that both centroids lie on the array's centre line. The strips are joined on metal 1 at alternate ends, with a dummy strip at each end of the array tied to the guard ring, which signoff's LVS drops as shorted. The array is 35.1 by 29.1 um with its ring. The floorplan names it as a braced pair, ``{XR_DI XR_DF}``, which the floorplan check accepts only for two resistors of the same kind, length and body.

On the extraction with wire resistance the two resistors come out at 43,213.7 and 43,212.3 Ohm, summed segment by segment with the metal joints between them. They match within 0.003 percent. Both are 4.6 percent above the schematic's value, because each of the eight segments carries the kit's end resistance where the schematic's single device carries one. The old layout drew eight segments of res_xhigh_po too.

Figures before and after
------------------------

Before is the clean-clone CI run of 07f14d5 (res_xhigh_po). After is the sign-off run of 1190e89 on this machine (``signoff run signoff/fdda.toml``, 3 minutes 29 s on eight cores), with the resistors above and nothing else changed in the circuit. Both are on the extraction with wire resistance, and the offset figures are over 40 fixed-seed samples at tt.

=====================================  =========================  =========================
Figure                                 before, CI of 07f14d5      after, sign-off of 1190e89
=====================================  =========================  =========================
offset mean and sigma at tt            -1.10 mV, 3.71 mV          1.32 mV, 3.85 mV
gain_err_mv sigma at tt                9.14 mV                    1.80 mV
gain_err_mv nominal tt, ss_hot, ff     6.43, 5.04, 6.82 mV        5.56, 4.45, 5.64 mV
settle error tt, ss_hot, ff_cold       601, 617, 658 uV           653, 475, 734 uV
low-voltage yield at ss_hot            0 of 40                    2 of 40
loop margin zero, +1 V, -1 V at tt     66.4, 66.6, 66.5 deg       67.2, 67.8, 67.7 deg
loop margin at ss_hot                  67.9, 69.5, 69.4 deg       69.5, 71.8, 71.7 deg
loop margin at ff_cold                 63.9, 62.3, 62.2 deg       64.3, 63.1, 62.9 deg
cmfb margin zero, +1 V, -1 V at tt     88.8, 81.3, 81.2 deg       89.4, 81.7, 81.6 deg
cmfb margin at ss_hot                  92.5, 83.5, 83.4 deg       93.1, 83.7, 83.7 deg
cmfb margin at ff_cold                 83.3, 78.0, 77.9 deg       84.1, 78.6, 78.6 deg
inner loop, worst corner               -10.8 dB                   -10.5 dB
supply current at tt                   389.8 uA                   389.9 uA
sat_margin_mv tt, ss_hot, ff_cold      52.7, 8.47, 89.2 mV        49.9, 3.72, 87.1 mV
power-up tt, ss_hot, ff_cold           16.9, 9.3, 9.8 mV          16.8, 9.2, 9.6 mV
area                                   85,161 um2                 86,194 um2
=====================================  =========================  =========================

On the schematic the same change took the gain-error sigma at tt from 7.49 to 1.81 mV (``signoff sim signoff/fdda.toml offset --schematic --samples 40`` on 07f14d5 and on db833a4). The offset sigma was 3.29 and 3.81 mV in the same runs. The resistors carry no current at zero input, so their mismatch adds no offset, and the difference lies within the spread of two 40-sample estimates.

Of the 40 samples at ss_hot, 17 still end more than 8 mV off the input against 29 before, and 21 miss 244 uV with errors from 264 uV to 1.28 mV. The nominal gain error of 4.5 to 5.6 mV, from the pairs being unlike at full scale, is now most of what is left of the 8 mV, and the third cut makes the pairs alike.

The settle error is below the second cut's at every corner (884, 679 and 8,170 uV in the note "The fdda block at the corner crossings"), but at tt and ff_cold it is 9 and 12 percent above the repaired block's. The res_high_po strips are wider and longer than the res_xhigh_po ones and add capacitance on the pairs' source nodes, which is the likely cause. We have not traced it node by node. sat_margin_mv at ss_hot fell from 8.5 to 3.7 mV, within the own stretch row but near its edge. The offset bench's margin still covers the tails, the feedback tails' cascodes and the pair devices, and not yet the loads.

The tails and loads at four times their area
--------------------------------------------

The offset budget puts the tails and loads at four times their gate area, at L = 20 um. We have not built that step. Its gate area sits on IBIAS and on vbp, which the 10 uA of IBIAS and its copy charge at power-up, and the block already comes up late. In exploratory runs on copies of the schematic netlist of db833a4, which the project does not keep, we added the extra gate area as gate loads, a further 3 times 7,680 um2 of nfet on IBIAS and 2 times 5,480 um2 of pfet on vbp. The power-up bench then ended 521, 338 and 761 mV off at tt, ss_hot and ff_cold, against -7.0, 11.1 and -4.1 mV without them.

A start-up kick on each bias node removes the wait in the same runs:

- XM_KF, an nfet follower from VDD, drives IBIAS while its gate is high. XM_KS, with its gate on IBIAS, pulls that gate down once IBIAS nears its working level, against a weak pull-up of two 0.42/20 pfets in series.
- The same with the other polarity pulls vbp down from VDD until it nears its level.

With both kicks and no added gate load, every corner and crossing came up within 5.5 mV, and the output common mode stayed within 20 mV of VCM from 4.4 to 5.4 us on, against 6.8 to 7.8 us at the specification's corners without them. The kicks cost 3.3 uA at tt. With the added gate loads, and single 0.5/20 pull-ups, the kicks brought tt and ff_cold within 6.2 mV, but ss_hot was still 75 mV off, since the last part of IBIAS's rise is still charged by 10 uA. Runs of the block with the kicks also showed the operating point at plus and minus 1 V at ff, 3.0 V, 125 C landing on a stuck state in the offset bench, the cmfb bench losing its crossing at ss_hot, and one settle run at ss, 3.0 V, 125 C running without end. So the kicks stay out of the block until those are understood, and the tails and loads wait for them.

What remains
------------

- The tails and loads at four times their area, with the kicks or another start-up that charges their gates in time, every new bias node decoupled, and the compensation tuned again.
- The offset bench's margin with the loads included, sized at the fast-and-hot crossing (finding T1 of the plan's review of the third cut).
- The crossings run again on this block.
