bc_nand3_qc
===========

``bc_nand3_qc`` is rival 3 of the study, the quasi-complementary BiCMOS (QC-BiCMOS) three-input NAND
of Fig. 1(b) of Y.-K. Tseng, K.-H. Cheng and C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down BiCMOS
for Sub-3-V Digital Circuit" (section I). It is an HBT block (LEF ``CLASS BLOCK``) with its wells and
substrate tied inside, and ports ``A B C Y VDD VSS``. Y never reaches VDD, and its low level depends
on the load.

Circuit
-------

The logic unit, Q1 and Q2 are those of the other BiCMOS rivals. MP2 (gate X) feeds NB2 from Y, so
Q2's base current comes from the load, as in the conventional rival, but through a pMOS whose gate
drive is Y - X instead of a stack that loses a Vbe at its source. MN2 (gate X) empties NB2 while Y is
high. MP2's body is the row's NWell at VDD, so its threshold rises as Y falls, and MP2 turns off once
Y is within about 1 V of VSS. What happens then depends on the charge that NB2 holds:

- Into 0.2 pF, Y falls slowly enough for MP2 to charge NB2 above Y. Q2 saturates and takes Y on
  down within 10 ns: to 0.24 V with Q2 at Nx = 4, and to 5.5 mV since Q2 has Nx = 2 (typ, 2.5 V,
  on the extracted netlist; ``nand3_qc_point`` in ``signoff run`` on commit 324ebf8).
- Into a light load, Y falls past MP2's threshold before NB2 is charged, and Q2 stops with Y near
  1.0 V (10 fF at typ). Into 50 fF and 0.1 pF the low level 10 ns after the edge was 0.58 V and
  0.37 V (``nabix sweep bc_nand3_qc --point --load L`` at typ on commit b817406, with Q2 at
  Nx = 4); these light loads were not run again with Nx = 2.

===========  ==================  =====================  ========================================
device       kind                size                   connection
===========  ==================  =====================  ========================================
MP1A..MP1C   sg13_hv_pmos        3 um, ng = 2 each      VDD to X, gates A, B, C
MN1A..MN1C   sg13_hv_nmos        3 um, ng = 2 each      series stack X to VSS, gates A, B, C
Q1           npn13G2             Nx = 2                 C = VDD, B = X, E = Y
Q2           npn13G2             Nx = 2                 C = Y, B = NB2, E = VSS
MP2          sg13_hv_pmos        19.5 um, ng = 13       Y to NB2, gate X
MN2          sg13_hv_nmos        0.31 um                NB2 to VSS, gate X
===========  ==================  =====================  ========================================

All MOS devices have L = 0.45 um.

Sizing
------

MP2 and MN2 were sized like the conventional rival's devices, with Q2 at Nx = 4: on the schematic at 2.5 V, 0.2 pF and
typ, for the toggle rate at own swing, within 20 um of total gate width, with the sweep's delay point
and toggle search on the slowest input. ``build/venv/bin/python benches/nand3_swing_sizing.py
bc_nand3_qc 2`` on commit b817406 gave:

=====  =====  ======  ===========  ==========  ==============  ===========
MP2    MN2    total   toggle rate  mean delay  own low / high  tpLH / tpHL
um     um     um      MHz          ps          V               ps
=====  =====  ======  ===========  ==========  ==============  ===========
1.5    0.52   2.02    173          472         0.837 / 1.864   232 / 711
3      0.52   3.52    210.7        355         0.685 / 1.864   237 / 473
6      0.52   6.52    253.6        316         0.424 / 1.864   250 / 383
9      0.52   9.52    280.2        318         0.230 / 1.864   268 / 369
12     0.52   12.52   303.9        329         0.089 / 1.864   287 / 372
15     0.52   15.52   391.7        344         0.011 / 1.864   307 / 381
18     0.52   18.52   575.8        360         0.005 / 1.864   326 / 393
6      1.04   7.04    246.4        325         0.421 / 1.864   256 / 394
9      1.04   10.04   271.8        323         0.230 / 1.864   268 / 377
12     1.04   13.04   295          329         0.089 / 1.864   279 / 378
15     1.04   16.04   373.9        340         0.012 / 1.864   292 / 387
18     2      20.00   500.9        369         0.005 / 1.863   330 / 408
15     3      18.00   321.5        370         0.017 / 1.863   329 / 411
16.5   0.52   17.02   489.8        352         0.006 / 1.864   317 / 388
18     1.04   19.04   547.7        353         0.005 / 1.864   307 / 398
18     0.31   18.31   574          369         0.005 / 1.864   347 / 392
19.5   0.31   19.81   618.7        379         0.005 / 1.864   357 / 400
=====  =====  ======  ===========  ==========  ==============  ===========

A wider MP2 charges NB2 sooner and saturates Q2 harder, which takes Y lower and ends each fall sooner
in the own band, while its gate loads X and slows the rise, so the mean delay rises.
We took the fastest, MP2 at 19.5 um in 13 fingers of 1.5 um and MN2 at 0.31 um (19.81 um in all,
618.7 MHz). Note that a wider MP2 also widens its own swing, and with it the 10% band that the
toggle rate is judged in.

Shared parts
------------

Q1 and Q2 are the same in the three BiCMOS rivals, and one run chose their emitter counts for all
three; ``doc/bc_nand3_fcepd.rst`` (Shared parts) gives the rule and the run. The table of the run on
commit 7a2a453 (``build/venv/bin/python benches/shared_parts.py 4``, on the schematics at typ,
2.5 V and 0.2 pF) is:

.. include:: shared_parts.rst

QC gained most from the pair: on the schematic its rate at own swing rose from 618.7 MHz at (2, 4)
to 852.6 MHz at (2, 2), 38%, and its mean delay fell from 379 to 348 ps. Its Q1 sets the bar for the
current: 11.2 mA with two emitters at (2, 4), 5.6 mA each, and 8.7 mA at (2, 2). The smaller Q2
holds less base charge, and into 0.2 pF Y now falls to within a few tens of millivolts of VSS
10 ns after the edge, so the stated highest 0 fell from 0.27 V to 0.07 V. The block carries (2, 2)
since commit 324ebf8; its outline did not change.

Levels and toggle rate
----------------------

The brief's toggle rate is none, as Y stops short of VDD, and the sweep says so with the swing as the
reason. Sign-off's levels follow the same rule as the conventional rival's: the worse corner at each
end, 10 ns after each edge into 0.2 pF, widened by 20 mV and rounded outward to 10 mV.
``nand3_qc_point`` measured, with Q2 at Nx = 2 in ``signoff run signoff/hvlib.toml`` on commit
324ebf8, and with Q2 at Nx = 4 in CI on commit 4786636:

======  ==================  ===================  =================  ========================
corner  Y low after 10 ns   Y high after 10 ns   stated level       with Nx = 4 (low / high)
======  ==================  ===================  =================  ========================
typ     5.5 mV              1864 mV              highest 0: 0.07 V  242 / 1863 mV
slow    45 mV               1747 mV              lowest 1: 1.72 V   231 / 1745 mV
======  ==================  ===================  =================  ========================

The highest 0 was 0.27 V with Q2 at Nx = 4; it is 0.07 V since the pair changed. Y's low end now
lies within 10% of VDD of VSS, but its high end does not reach VDD, so the rail-to-rail rate is
still none.

The rows ``nand3_qc_own_low`` and ``nand3_qc_own_high`` hold these figures to the stated levels at
both corners, and the logic check judges Y 10 ns after each edge with 0.2 pF on Y, as for the
conventional rival. Without that load the logic check found Y at 0.93 V (slow) and 1.0 V (typ) after some falls.
The stated low level holds only for loads near 0.2 pF, and a user of the block must load Y so.

Figures
-------

On the extracted netlist, at each corner's own supply, 0.2 pF and the slowest input, with Q2 at
Nx = 2 (``nand3_qc_point`` and ``nand3_qc_static`` in ``signoff run signoff/hvlib.toml`` on commit
0d6304e; the figures with Nx = 4 from CI on commit 4786636 beside them):

=======================================  ===========  ===========  ==========================
figure                                   typ          slow         with Nx = 4 (typ / slow)
=======================================  ===========  ===========  ==========================
tpLH / tpHL, slowest input (ps)          361 / 389    544 / 631    373 / 420, 558 / 682
mean delay (ps)                          375          587          396 / 620
worst static current of 8 states (nA)    2.88         4.23         2.95 / 4.39
=======================================  ===========  ===========  ==========================

``make sweep`` on commit 5a1d608 gives the toggle rate at own swing at 0.2 pF, slowest input (C),
with the own levels beside it. The rail-to-rail rate is none at every point, because Y stops short
of VDD. The sweep of commit 49f3ff2, with Q2 at Nx = 4, gave 229.3 MHz at typ and 210.2 MHz at slow
at 2.5 V.

=====  ================================  ================================  ================================
VDD    2.0 V                             2.5 V                             3.3 V
=====  ================================  ================================  ================================
typ    97.07 MHz (0.23 to 1.36 V)        443.4 MHz (0.01 to 1.86 V)        1181 MHz (0.01 to 2.67 V)
slow   120.3 MHz (0.09 to 1.50 V)        268.2 MHz (0.03 to 2.00 V)        522.3 MHz (0.05 to 2.80 V)
=====  ================================  ================================  ================================

The schematic toggled at 852.6 MHz at typ and 2.5 V in the shared-parts run, and the extracted block
at 443.4 MHz. This figure is judged in a band of 10% of the swing that each run reaches, which for
QC depends on how far Q2 has saturated, so it moves more than the delays between schematic and
layout.

The fall is the slowest of the three BiCMOS rivals because MP2 conducts with little drain-source
voltage once Y nears NB2, which the paper names as QC-BiCMOS's weakness at low supply. Q2 is
saturated 2 ns after Y passes 50% of VDD on a fall.

Layout
------

The block is 24.00 x 13.86 um (332.64 um2, sign-off's area figure), built like ``bc_nand3_fcepd``
with the shared wiring of ``nabix/hbt.py``. Its MOS row holds ``_lu`` (the logic unit) and ``_nb``
(MP2 in 13 fingers above MN2) between two ties, and X, NB2 and Y run on Metal3 tracks.

Checks
------

``signoff run signoff/hvlib.toml`` passes drc, lvs, pex, lef, original, logic with its levels,
liberty and arcs for the block, and its rows ``nand3_qc_static``, ``nand3_qc_own_low`` and
``nand3_qc_own_high`` at both corners. Its Liberty entry has no function or timing on Y
(``doc/library.rst``). The faults stage runs ``qc_mp2_two_fingers`` on a copy: MP2 drawn with two
fingers (3 um) in ``layout.sp``, with the schematic as drawn, must fail ``spec:nand3_qc_own_low``,
because Y then stays above the stated highest 0 10 ns after a fall. In ``signoff run --only faults``
on commit 4786636 with the fault entry added, the faulted layout left Y at 702 mV (typ) and 595 mV
(slow).
