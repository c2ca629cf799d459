Device tables
=============

The second level of nil-settle sizes devices from tables of the kit's own models rather than from rules of thumb. ``nil-settle tables`` (or ``make tables``) builds two sets of tables into ``build/tables``:

- gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at the three corners of the specification (tt, ss_hot and ff_cold, each with its process, supply, temperature and passives), from ngspice DC sweeps.
- A mismatch table of both devices at tt, from fixed-seed tt_mm Monte Carlo runs of matched pairs.

Each ngspice run has its own folder, with its deck beside its output, and runs on one thread. The runs share the cores (``--jobs``, all cores by default). The command ends with two checks against direct ngspice runs, described below, and fails when either misses.

The figures on this page come from the CI run of commit 10f8ef5 on a clean clone, which printed them while building.

gm/ID tables
------------

Sweeps
~~~~~~

One deck sweeps one device at one corner and one channel length. It steps VSB with ``alter`` and runs a two-variable DC sweep of VGS and VDS at each step. A PMOS is swept with its source at ground and negative gate and drain, so every figure of its table is a magnitude.

=====================  ==============================================================
Axis                   Values
=====================  ==============================================================
L (um)                 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8
VGS (V)                0 to 3.6 in steps of 25 mV
VDS (V)                0.1 to 3.6 in steps of 0.1 V
VSB (V)                0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0
W (um)                 10, one finger
=====================  ==============================================================

That makes 60 runs of 47,000 points each. In the CI run of 10f8ef5, with 8 jobs on 8 cores, the whole command took 57 s from its first deck to its last file, mismatch runs included.

Files
~~~~~

Each run writes ``build/tables/DEVICE/CORNER/l_L/table.csv`` beside its deck ``sweep.sp``. The first line of every table names the generator and its grid. The columns are:

=====================  =========================================
Column                 Figure
=====================  =========================================
``l_um``               channel length
``vgs_v``              gate-source voltage, magnitude
``vds_v``              drain-source voltage, magnitude
``vsb_v``              source-bulk voltage, magnitude
``id_w_ua_per_um``     drain current over W
``gm_id_per_v``        gm/ID
``gds_id_per_v``       gds/ID
``cgg_w_ff_per_um``    gate capacitance Cgg over W
``ft_hz``              gm/(2 pi Cgg)
=====================  =========================================

Lookups
~~~~~~~

``Table.load(root, device, corner)`` reads every length of one device and corner and builds a linear interpolator over the four axes with SciPy's ``RegularGridInterpolator``. ``Table.size(gm_id, length, current, vds, vsb)`` finds the VGS that gives the wanted gm/ID, reads ID/W there, and returns the W that carries the current, with VGS, gds/ID, Cgg/W and fT at that point.

gm/ID has two VGS for each value below its peak in weak inversion. The lookup takes the crossing above the peak by walking down from the top of the sweep. A point outside any axis, or a gm/ID above the peak or below the value at the top of the sweep, raises an error. Nothing is extrapolated.

Direct operating point
~~~~~~~~~~~~~~~~~~~~~~

After the sweeps, one operating point of each device at each corner is simulated on its own and compared with the table. The point is L = 1 um, VGS = 1.2125 V, VDS = 1.65 V and VSB = 0.4 V. VGS and VDS lie between grid points, so the check also tests the interpolation. Every figure must agree within 5 percent.

==================  ========  =======  ========  =======  ======
Device, corner      ID/W      gm/ID    gds/ID    Cgg/W    fT
==================  ========  =======  ========  =======  ======
nfet, tt            0.16 %    0.17 %   0.15 %    0.00 %   -0.04 %
nfet, ss_hot        0.09 %    0.10 %   0.15 %    0.00 %   -0.02 %
nfet, ff_cold       0.23 %    0.27 %   0.18 %    0.00 %   -0.06 %
pfet, tt            1.29 %    -0.01 %  0.19 %    -0.01 %  0.12 %
pfet, ss_hot        0.28 %    0.11 %   0.12 %    -0.01 %  -0.11 %
pfet, ff_cold       3.74 %    -0.23 %  0.08 %    0.01 %   1.80 %
==================  ========  =======  ========  =======  ======

The pfet at ff_cold sits close to its threshold at this VGS, where the current grows fastest between grid points. Its 3.74 percent is the largest interpolation error of the six points.

Plots
~~~~~

``make plots`` draws gm/ID against ID/W and against fT for each device at the three corners, at L of 0.5, 2 and 8 um, VDS = 1.6 V and VSB = 0. It reads ``build/tables`` and writes the two PNG files below into doc/. The curves start at 1 nA/um.

.. figure:: gmid_nfet_g5v0d10v5.png

   nfet_g5v0d10v5 (made by ``make plots``).

.. figure:: gmid_pfet_g5v0d10v5.png

   pfet_g5v0d10v5 (made by ``make plots``).

Limits of the tables
~~~~~~~~~~~~~~~~~~~~

- The kit bins its models by W as well as L. The tables hold one W, 10 um, and a lookup scales the current with W. A device in another width bin differs. The single-pair simulation below shows this. Its pair at W = 7.69 um runs at a gm/ID of 9.85 against the 10 looked up.
- VSB steps are 0.2 V up to 1.2 V and 0.4 V above. Between two steps the body effect is interpolated linearly. On a coarser trial grid, a step of 0.5 V put ID/W 6 percent high at VSB = 0.4 V.
- gm/ID in deep weak inversion carries the model's numerical noise. The plots start at 1 nA/um for this reason.

Mismatch table
--------------

The kit's mismatch model in tt_mm shifts each device's threshold by a draw scaled by one over the square root of its gate area. Each instance draws its own shift. We measure two figures of a matched pair at tt:

- VGS mismatch at a fixed current. Two diode-connected devices are fed the same current.
- Current mismatch at a fixed gate voltage. A mirror device shares the gate of a diode-connected reference, and a unity VCVS holds its drain at the reference's gate voltage.

One deck holds 200 pairs of each kind, as separate instances, and solves one operating point. Each deck has its own seed (1000 plus W for the nfet, 2000 plus W for the pfet), so no two areas share draws. A small deck with the mismatch switched off gives gm/ID at the bias.

All pairs have L = 12 um and carry 0.2 uA per um of W. These are the length and current density of the first cut's tails and loads, and they hold gm/ID the same at every area. Below W = 8 um the kit's narrow-width bins lower gm/ID (by 8 percent for the nfet at W = 1 um), so the smallest pair is 8 um wide.

Fit
~~~

sigma(dVGS) = A_vgs/sqrt(WL) and sigma(dI/I) = A_i/sqrt(WL) are each fitted by least squares over three areas, weighted by one over sigma squared. Every area has the same sample count, so each sigma has the same relative standard error.

=================  ================  ==============  ==============  ======================
Device             Areas (um2)       A_vgs (mV um)   A_i (% um)      gm/ID at the bias (1/V)
=================  ================  ==============  ==============  ======================
nfet_g5v0d10v5     96, 960, 9,600    11.44           10.11           8.32
pfet_g5v0d10v5     96, 960, 9,600    17.74           9.19            5.12
=================  ================  ==============  ==============  ======================

The kit gives sw_mm_vth0 of 8.2 mV um for the nfet and 12 mV um for the pfet, so the threshold difference of a pair has sqrt(2) times that: 11.60 and 16.97 mV um. The nfet fit is 1.4 percent below and the pfet fit 4.5 percent above. The pfet's VGS moves about 5 percent more than its threshold shift at this bias, and the table gives the VGS difference, which is what an offset referral needs. ``tests/test_mismatch.py`` holds both fits against the kit's values read from the PDK.

sigma(dI/I) holds only at the recorded bias. Where another bias is needed, A_vgs times the device's own gm/ID is the better figure.

Comparison with a direct run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fourth area, W = 250 um (3,000 um2), is run directly with 200 samples and its own seed. The fit's prediction must lie within 20 percent of it. A 200-sample sigma has a standard error of 5 percent and the fit's is about 3 percent, so 20 percent is more than three joint standard errors and still catches a factor of 2.

=================  ======================  ======================
Device             sigma(dVGS), fit/run    sigma(dI/I), fit/run
=================  ======================  ======================
nfet_g5v0d10v5     1.046                   1.045
pfet_g5v0d10v5     0.922                   0.942
=================  ======================  ======================

The table is written to ``build/tables/mismatch.csv``, one row for each device and area, and the coefficients to ``build/tables/mismatch_fit.csv``. ``mismatch.load`` reads the rows, fits them again and repeats the comparison. A lookup outside 96 to 9,600 um2 raises an error.

The single-pair simulation
--------------------------

The paper's Eq. (3) in Section II-D, It,GBW = Veff Ct omega/2, can be read with Ct as the load of both sides or of one. The two readings differ by a factor of 2 in current. The block cannot tell them apart, because its bandwidth is Gm1/Cc (design review R4). We therefore simulate the paper's own case.

The bench, made by ``nil-settle pair designs/fdda.toml`` (or ``make pair``), is one undegenerated nfet_g5v0d10v5 pair in unity gain at tt, with 2 pF on each output:

- The tail is the tool's It,GBW for the proof block's dual DAC, at the bound with the slew share (omega = 78.09 Mrad/s).
- Each pair device carries It/2 at gm/ID = 2/Veff = 10, so that gm = It/Veff as the paper assumes. Its W comes from the tt table at L = 1 um, VDS = 1.0 V and VSB = 0. Each device's body is tied to its source.
- The loads are pfet_g5v0d10v5 devices with L = 2 um, sized at 1 uA/um.

This is a study bench, not a signed-off block, and it holds these ideal elements:

- ``VDD``, the supply.
- ``VIN``, the differential input.
- ``BGATE_P`` and ``BGATE_N``, which sum the input and the fed-back output at the gates and so close the unity-gain loop.
- ``ITAIL``, the tail current source.
- ``BLOAD``, a common-mode loop of gain 1,000 on the load gates.

An AC analysis gives the closed-loop differential bandwidth. 2 pi f-3dB must lie within 30 percent of omega. It must also lie within 10 percent of gm/Cside, computed from the operating point's gm, or the bench itself is wrong.

================  ========  ==========  ============  ============  ===========  ========
Ct read as        It        W/L (um)    2 pi f-3dB    gm/Cside      over omega   verdict
================  ========  ==========  ============  ============  ===========  ========
both sides        31.2 uA   7.69/1      77.49 Mrad/s  76.92 Mrad/s  0.992        pass
one side          15.6 uA   3.85/1      37.97 Mrad/s  37.71 Mrad/s  0.486        fail
================  ========  ==========  ============  ============  ===========  ========

The one-side reading fails. It is the slip, and we keep reading Ct as both sides. Section II-D itself defines Ct as the total capacitance driven by the ADC driver, which is the reading that passes. Eq. (3) therefore stands as printed, and the slip lies in taking Ct as the load of one side, which is how our inputs name it. The tool's It,GBW already used the passing reading and needs no change. ``nil-settle pair`` fails if the tool's own reading ever misses the 30 percent.
