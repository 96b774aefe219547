bc_nand3_conv
=============

``bc_nand3_conv`` is rival 2 of the study, the conventional (Darlington-type) BiCMOS three-input NAND
of Fig. 1(a) of Y.-K. Tseng, K.-H. Cheng and C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down BiCMOS
for Sub-3-V Digital Circuit" (section I). It is an HBT block (LEF ``CLASS BLOCK``) with its wells and
substrate tied inside, and ports ``A B C Y VDD VSS``. Y swings between about Vbe and VDD - Vbe and
never reaches a rail.

Circuit
-------

The logic unit makes X = !(A&B&C), as in the other BiCMOS rivals. Q1 (collector VDD, base X,
emitter Y) pulls Y up until it stops near VDD - Vbe. Q2 (collector Y, base NB2, emitter VSS) pulls Y
down. Its base current comes from Y itself, through three series nMOS on A, B and C (MD1A to MD1C),
so Y falls only while it stays a Vbe and the stack's drop above VSS. MN2 (gate X) empties NB2 while Y
is high. No device lifts Y to a rail.

The paper's figures are missing from its text copy. Its eq. (1) gives MN1, the nMOS that feeds Q2's
base from the output, a gate drive of VDD - 2 Vbe. We read Fig. 1(a) as that nMOS with its gate on
the input and its source on Q2's base: the source sits one Vbe above VSS, and an input that comes
from a previous BiCMOS stage is high at VDD - Vbe, so Vgs is VDD - 2 Vbe. We built that reading. Our
MD1A to MD1C are the paper's MN1 (the name MN1 stands for the logic unit's nMOS in all three
blocks). The study's benches drive the inputs rail to rail, so in them MD1's gate reaches VDD and its
Vgs is VDD - Vbe. A block driven by another conventional or QC block would see the paper's
VDD - 2 Vbe.

===========  ==================  =====================  ========================================
device       kind                size                   connection
===========  ==================  =====================  ========================================
MP1A..MP1C   sg13_hv_pmos        3 um, ng = 2 each      VDD to X, gates A, B, C
MN1A..MN1C   sg13_hv_nmos        3 um, ng = 2 each      series stack X to VSS, gates A, B, C
Q1           npn13G2             Nx = 2                 C = VDD, B = X, E = Y
Q2           npn13G2             Nx = 2                 C = Y, B = NB2, E = VSS
MD1A..MD1C   sg13_hv_nmos        6 um, ng = 5 each      series stack Y to NB2, gates A, B, C
MN2          sg13_hv_nmos        0.31 um                NB2 to VSS, gate X
===========  ==================  =====================  ========================================

All MOS devices have L = 0.45 um.

Sizing
------

The logic unit, Q1 and Q2 are those of ``bc_nand3_fcepd``, and Q2 had Nx = 4 when this rival was
sized. The devices of this rival's own, MD1A to MD1C and MN2, were sized on the schematic at 2.5 V, 0.2 pF and typ for the toggle rate that the
rival reports, the one at own swing (Y within 10% of its own swing of the levels it reaches 10 ns
after each edge), within the plan's budget of 20 um of total gate width. Each MD1 device has an odd
number of fingers of at most 1.5 um, so that the stack runs from Y to NB2 in one strip of
diffusion. The sizing run ``build/venv/bin/python benches/nand3_swing_sizing.py bc_nand3_conv 2``
uses the sweep's delay point and toggle search on the slowest input. The run on commit b817406 gave:

=====  =====  =====  =====  ======  ===========  ==========  ==============  ===========
MD1A   MD1B   MD1C   MN2    total   toggle rate  mean delay  own low / high  tpLH / tpHL
um     um     um     um     um      MHz          ps          V               ps
=====  =====  =====  =====  ======  ===========  ==========  ==============  ===========
1.5    1.5    1.5    0.52   5.02    955.2        244         0.614 / 1.864   220 / 269
3      3      3      0.52   9.52    985.9        194         0.602 / 1.863   220 / 168
4.5    4.5    4.5    0.52   14.02   1003         169         0.576 / 1.863   220 / 118
6      6      6      0.52   18.52   1281         157         0.556 / 1.864   186 / 127
3      3      3      1.04   10.04   975.4        215         0.603 / 1.863   228 / 203
4.5    4.5    4.5    1.04   14.54   992.4        192         0.576 / 1.863   227 / 157
6      6      6      1.04   19.04   999.3        179         0.559 / 1.862   227 / 130
4.5    4.5    4.5    2.08   15.58   948.2        218         0.580 / 1.863   242 / 193
6      6      6      2      20.00   961.6        205         0.561 / 1.862   241 / 168
4.5    4.5    6      1.04   16.04   993.3        187         0.573 / 1.863   227 / 146
6      4.5    4.5    1.04   16.04   994.2        189         0.573 / 1.863   228 / 151
4.5    6      6      1.04   17.54   995.1        182         0.563 / 1.862   227 / 136
6      6      6      0.31   18.31   1341         152         0.554 / 1.863   184 / 120
6.3    6.3    6.3    0.52   19.42   1286         155         0.552 / 1.864   186 / 124
7.5    6      6      0.31   19.81   1344         150         0.550 / 1.863   184 / 116
6      7.5    6      0.31   19.81   1352         147         0.540 / 1.863   183 / 111
6.5    6.5    6.5    0.31   19.81   1347         150         0.547 / 1.863   184 / 116
=====  =====  =====  =====  ======  ===========  ==========  ==============  ===========

A wide stack feeds Q2's base harder, and a small MN2 steals less of that current while X is still
falling, so both speed the fall. The four candidates with MN2 at 0.31 um lie within 1%, which is
less than one step of the toggle search (about 2%). We took 6 um for each MD1 device and 0.31 um
for MN2 (18.31 um in all, 1341 MHz). The candidate at 1352 MHz mixes 1.2 um and 1.5 um fingers in
the stack's strip, and with it lclayout left the subcell's Y without Metal1 on a track crossing.

Shared parts
------------

Q1 and Q2 are the same in the three BiCMOS rivals, and one run chose their emitter counts for all
three; ``doc/bc_nand3_fcepd.rst`` (Shared parts) gives the rule and the run. The table of the run on
commit 7a2a453 (``build/venv/bin/python benches/shared_parts.py 4``, on the schematics at typ,
2.5 V and 0.2 pF) is:

.. include:: shared_parts.rst

Conv's rate at own swing moved least of the three from (2, 4) to (2, 2): 1341 to 1388 MHz on the
schematic, with its mean delay from 152 to 145 ps. Its Q2 peaks at 7.2 mA with two emitters, 3.6 mA
each. The block carries (2, 2) since commit 324ebf8; its outline did not change.

Levels and toggle rate
----------------------

Y never comes within 10% of VDD of either rail, so the brief's toggle rate is none, and the sweep
says so with the swing as the reason. The toggle rate at own swing stands beside it. Sign-off's
levels on Y are the highest 0 and the lowest 1 that Y reaches 10 ns after each edge into 0.2 pF,
the worse corner at each end, widened by 20 mV and rounded outward to 10 mV. ``nabix sweep
bc_nand3_conv --point --load 0.2p`` at each corner's own supply (sign-off's bench
``nand3_conv_point``) measured, with Q2 at Nx = 2 in ``signoff run signoff/hvlib.toml`` on commit
324ebf8, and with Q2 at Nx = 4 in CI on commit 4786636:

======  ==================  ===================  =================  ========================
corner  Y low after 10 ns   Y high after 10 ns   stated level       with Nx = 4 (low / high)
======  ==================  ===================  =================  ========================
typ     532 mV              1862 mV              highest 0: 0.56 V  579 / 1861 mV
slow    489 mV              1746 mV              lowest 1: 1.72 V   471 / 1745 mV
======  ==================  ===================  =================  ========================

The highest 0 was 0.60 V with Q2 at Nx = 4; it is 0.56 V since the pair changed.

The rows ``nand3_conv_own_low`` and ``nand3_conv_own_high`` hold these figures to the stated levels at
both corners. The logic check runs with 0.2 pF on Y (``fixture``) and a step of 11.2 ns, because it
reads Y at 90% of the step, so it judges Y 10 ns after each edge like the levels. Y falls further
for microseconds: the static bench ends its 2 us holds with Y lower still. Into a light load the low
level is a little higher (591 mV into 10 fF at typ).

Figures
-------

On the extracted netlist, at each corner's own supply, 0.2 pF and the slowest input, with Q2 at
Nx = 2 (``nand3_conv_point`` and ``nand3_conv_static`` in ``signoff run signoff/hvlib.toml`` on
commit 0d6304e; the figures with Nx = 4 from CI on commit 4786636 beside them):

=======================================  ===========  ===========  ==========================
figure                                   typ          slow         with Nx = 4 (typ / slow)
=======================================  ===========  ===========  ==========================
tpLH / tpHL, slowest input (ps)          293 / 86     378 / 249    291 / 94, 444 / 198
mean delay (ps)                          190          314          192 / 321
worst static current of 8 states (nA)    3.06         4.31         3.13 / 4.47
=======================================  ===========  ===========  ==========================

``make sweep`` on commit 5a1d608 gives the toggle rate at own swing at 0.2 pF, slowest input (C),
with the own levels beside it. The rail-to-rail rate is none at every point. The sweep of commit
49f3ff2, with Q2 at Nx = 4, gave 846.9 MHz at typ and 611.9 MHz at slow at 2.5 V.

=====  ================================  ================================  ================================
VDD    2.0 V                             2.5 V                             3.3 V
=====  ================================  ================================  ================================
typ    394 MHz (0.62 to 1.36 V)          853.8 MHz (0.51 to 1.86 V)        1370 MHz (0.28 to 2.66 V)
slow   342.5 MHz (0.49 to 1.50 V)        613.6 MHz (0.43 to 2.00 V)        929.2 MHz (0.38 to 2.80 V)
=====  ================================  ================================  ================================

The fall is fast because Q2's base is fed from the charged load itself and the stack's gates reach
VDD. Q2 is saturated 2 ns after Y passes 50% of VDD on a fall (its base above its collector), as the
sweep's Q2 report says. Every run drives Q1 past the card's vce_max and the specification's BVCEO,
as in the other BiCMOS rivals (``reports/sweep.md``).

Hand check
----------

With Y high and the load charged, Q1 carries only the current that lifts Y further, so Y is VDD
less Q1's Vbe at that current. ``test_high_level_of_conv_is_vdd_less_the_vbe_of_q1s_current``
(tests/test_conv_level.py) runs the delay point of input A at typ, 2.5 V and 0.2 pF and reads Y,
X and Q1's collector current 10 ns after A falls. From the npn13G2 card, Is = 4.81e-17 A x Nx/4
at 27 C with nf = 1.018, ea = 1.056 eV and xis = 2.3, which is 1.81e-17 A for Q1 at 25 C. At
Ic = 0.609 uA, Vbe = nf Vt ln(Ic/Is) = 0.634 V, so VDD - Vbe = 1.866 V, and the simulation gives
Y = 1.863 V. The test accepts 6 mV. A factor of 2 in the current moves the hand figure by 18 mV, and
a swapped rail by more than a volt, so the test fails on either.

Layout
------

The block is 26.88 x 13.86 um (372.56 um2, sign-off's area figure). It is built like
``bc_nand3_fcepd``, with the shared wiring of ``nabix/hbt.py``:

- The MOS row holds two lclayout subcells from ``layout.sp`` between two ties: ``_lu`` the logic
  unit and ``_nb`` the stack and MN2. The stack's 15 fingers and MN2 share one strip of diffusion
  from Y to VSS (``placement.json``), and the row's pMOS half stays empty in ``_nb``.
- X, NB2 and Y run on Metal3 tracks as in FC-EPD. The inputs reach the stack on three more Metal3
  tracks, C's below the pins of ``_nb``, to keep its Metal2 stub above the M2.d area.
- X and NB2 carry a Metal3 text in the top cell, as in FC-EPD.

Checks
------

``signoff run signoff/hvlib.toml`` passes drc, lvs, pex, lef, original, logic with its levels,
liberty and arcs for the block, and its rows ``nand3_conv_static``, ``nand3_conv_own_low`` and
``nand3_conv_own_high`` at both corners. Its Liberty entry has no function or timing on Y
(``doc/library.rst``).
