The fdda block with wire resistance
===================================

This note describes how the sign-off simulates the second cut of the fdda block on its layout with wire resistance, and what that costs in figures and in time. The block and its layout are those of the second cut (note "The fdda block, second cut"). Only the extraction and the benches have changed.

Design
------

``signoff extract`` runs Magic's resistance extraction of the layout (``parasitics = "rc"`` in the block's ``[[cell]]``). ``make wiring`` then writes the netlist that the benches run on:

- ``build/extracted/fdda.spice`` is signoff's own extraction, with 101,854 wire resistors and 1,769 wire capacitors.
- ``build/pex/fdda.spice`` is the same netlist with every piece of VSS joined into VSS (``nil_settle.extraction join``). It keeps 8,886 resistors, on VDD and on every signal net. The configuration names it as the block's ``extracted`` netlist, and signoff checks that it matches the schematic.
- ``build/pex/nodesets_xdut.spice`` and ``nodesets_xdut2.spice`` give a nodeset to each piece of the nets that the benches steer (``nil_settle.extraction nodesets``).

We join VSS because of what we saw on signoff's own netlist. At tt, with the offset bench's nodesets, one operating point took 84 s with KLU and about 150 s with Sparse 1.3, and both fell through gmin stepping onto a latched state that draws 6.36 mA from VDD. With VSS joined, the same operating point took 3 s and found the normal state. The item stays open as nil-settle:extraction:rc, with a 'tool:' reason, since the resistance of VSS's straps and taps is not simulated.

Each steered net comes in pieces, and a bench's nodeset on the net alone does not reach the pieces where the devices sit. In the first CI run on this netlist, 10 of the 40 offset samples at tt went through gmin stepping onto a latched state (offsets of 77 mV to 4.1 V), although the capacitance-only block had none. With a nodeset on every piece, sample 4, one of those ten, converged directly to 6.39 mV, against 5.17 mV with capacitance only.

Where the resistors come from
-----------------------------

``make wiring-places`` places each resistor of signoff's netlist at the mean of its ends' coordinates in Magic's resistance file, and counts it in the smallest device or ring cell of the layout that holds it. The band of a ring is the 2 um inside its box. The counts below are from that command on the layout of commit 7578558, which is the second cut's layout.

==============================  ===========  ===  ==========  =====  ===============  ===========  ========
Net class                       Transistors  MIM  Poly        Guard  Between devices  Outside the  In all
                                                  resistors   rings  inside a ring    rings
==============================  ===========  ===  ==========  =====  ===============  ===========  ========
VSS                             54,116       192  906         6,233  31,368           153          92,968
VDD                             3,967        302  9           970    2,614            13           7,875
bias                            223          0    2           9      33               4            271
pair sources and tails          136          0    3           0      64               0            203
node 1                          133          2    3           1      52               0            191
inputs and feedback gates       126          0    0           0      0                0            126
common-mode feedback            55           1    2           6      25               13           102
outputs                         19           5    3           2      14               6            49
node-1 hold and servo           2            1    1           4      21               9            38
links between resistor strips   1            0    25          0      0                0            26
start-up                        0            0    0           1      4                0            5
==============================  ===========  ===  ==========  =====  ===============  ===========  ========

- The supplies hold 99 percent of the resistors, and almost none lie on the straps outside the rings (153 on VSS, 13 on VDD). Magic's extraction style for sky130A gives p-well a sheet resistance of 4.4 kOhm/sq and n-well 0.95 kOhm/sq. The VSS resistors fill the transistor cells and the space between them inside the NMOS rings, and run up to 2.4 MOhm each, far above any metal path. We read them as the p-well and substrate under and between the NMOS devices, tied through every tap. VDD's resistors follow the n-wells in the same way.
- On the signal nets, 695 of the 1,011 resistors lie inside transistor cells. They are the devices' own terminals, the source and drain strips and the gate fingers joined on local interconnect and metal1. The routing channels inside the rings add 236 and the wires between the rings 32.
- The MIM plates add 9 resistors and the poly resistors' heads 39.

The short benches
-----------------

The sign-off runs each bench at three corners, and the settle and offset benches 40 times more for the Monte Carlo rows, so the benches were shortened to what their figures need. The long forms stay in ``xschem/tb_*_long.sch``.

=======  ===================================================  ===================================================
Bench    Long form                                            Short form
=======  ===================================================  ===================================================
settle   from zero input to -1 V, ten windows before each     each step from the operating point at one full
         step, final value ten windows after it, 0.1 ns       scale, final value from the operating point at the
         maximum step                                         other, two windows of transient, 1 ns maximum step
loop     50 points a decade, 1 Hz to 1 GHz                    20 points a decade
cmfb     50 points a decade, 1 Hz to 1 GHz                    20 points a decade
powerup  10 us with a 1 ns maximum step                       10 us with a 10 ns maximum step
offset   unchanged                                            unchanged
=======  ===================================================  ===================================================

The settle bench reads its settling time up to the end of the second window after the edge. A step still outside the 244 uV band then reads as 307.6 ns.

``make benches-check`` runs every short bench and its long form on ``build/pex/fdda.spice`` at the three corners (``nil_settle.benches``). The settle error must agree within 5 percent or 5 uV, whichever is larger, the margins within 0.5 degree, and the power-up error within 5 percent or 1 mV. The table comes from that command on commit RUNCOMMIT.

CHECKTABLE

Shortening the settle bench is not what moves its error. The long form with a 1 ns maximum step gave 955.9 uV at tt, against 954.9 uV with 0.1 ns. The long form's final values ten windows after each step are within 37 uV of the operating points that the short form uses. The difference lies in the state at which each step starts. Ten windows after the inputs reach full scale, the CMFB integrator and the output-current servo are still moving, so the long form's step starts from a state that is not yet settled. A long form with forty windows before each step (``xschem/tb_settle_forty.sch``) agrees with the short form within FORTYAGREE at every corner. The long form of ten windows is kept as it was run for the earlier sign-offs, and its disagreement at tt and ss_hot is listed as a miss of the check.

What the wire resistance costs
------------------------------

``make wiring-cost`` runs the benches at tt on ``build/pex/fdda.spice`` and on a copy of the configuration without ``parasitics`` and ``extracted``, which simulates Magic's capacitance-only extraction. Both use the short benches. The figures are from that command on commit RUNCOMMIT.

COSTTABLE

COSTTEXT

Times
-----

TIMESTEXT

TIMESTABLE
