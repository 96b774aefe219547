bc_aoi21_fcepd
==============

``bc_aoi21_fcepd`` is the first gate of the next release: an AND-OR-invert, Y = !((A1&A2)|B), built
on the paper's split between logic unit and driver (section II of Y.-K. Tseng, K.-H. Cheng and
C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down BiCMOS for Sub-3-V Digital Circuit"). It stands
beside the row cell ``hv_aoi21_x2`` of the same function and ports, ``A1 A2 B Y VDD VSS``. Like the
NAND3 rivals it is an HBT block (LEF ``CLASS BLOCK``) with its wells and substrate tied inside.

Circuit
-------

A static CMOS AOI21, the logic unit, drives node X = !((A1&A2)|B). The FC-EPD driver of
``bc_nand3_fcepd`` follows unchanged (``parts/fcepd_driver``): Q1 and Q2 with two emitters each,
MP3, MP2, MN3 and MN2 on Q2's base NB2, and the feedback inverters FBI1 and FBI2. The driver is
non-inverting from X to Y, so Y carries the function and the gate costs one driver delay whatever the
logic. The gate's ``schematic.cdl`` holds the logic unit and places the driver as one instance;
``nabix gen`` flattens it into ``bc_aoi21_fcepd.cdl``, which LVS, the benches and the report read.

===========  ============  =================  ============================================
device       kind          size               connection
===========  ============  =================  ============================================
MP1A, MP1B   sg13_hv_pmos  6 um, ng = 4 each  VDD to P, gates A1 and A2
MP1C         sg13_hv_pmos  6 um, ng = 4       P to X, gate B
MN1A, MN1B   sg13_hv_nmos  3 um, ng = 2 each  series stack X to N1 to VSS, gates A1 and A2
MN1C         sg13_hv_nmos  1.5 um             X to VSS, gate B
driver       fcepd_driver  as in the part     X to Y
===========  ============  =================  ============================================

All MOS devices have L = 0.45 um and fingers of 1.5 um, the template's finger height.

The gate is characterised and meant for input transitions up to 0.5 ns (Library views, Tables),
and its Liberty sets no limit above that. With a straight ramp of 100 ns at fast_3v3, on B with A1
low and A2 high and on A1 with A2 high and B low, Y crossed 50% once on both edges, into 10 fF and
into 0.2 pF; the run is named there.

Logic unit
----------

The logic unit is sized by the series-stack rule against the NAND3's: a device in a stack of depth d
gets d times 1 um of nMOS or 3 um of pMOS, rounded up to whole fingers. The NAND3's three series nMOS
and single pMOS come to 3 um each in two fingers. Here every pMOS sits in a stack of two (A1 or A2,
then B) and gets 6 um in four fingers, A1's and A2's nMOS sit in a stack of two and get 3 um (2 um
rounded up to two fingers), and B's nMOS switches X alone and gets 1.5 um. B's pMOS is next to X and
A1's and A2's are at the VDD end. In the other order, B rises only while A1 or A2 is low, and the pMOS
of that input then joins the stack's inner node to X, so B's nMOS must empty that node as well
(design review F1).

``build/venv/bin/python benches/logic_units.py`` runs each logic unit on the schematic with the
shared driver at typ, 2.5 V and 0.2 pF on Y. Every input rises and falls under every state of the
other inputs that lets it move Y, and the edges of X and Y are timed from the input's 50% crossing.
The run named in the table's first line gave:

.. include:: logic_units.rst

The AOI21's worst X edges are 5% (fall) and 6% (rise) slower than the NAND3's, both through A2 with
A1 high and B low. B as drawn lets X fall in 84 to 89 ps in its three states. With B's pMOS at the
VDD end, X falls through B in 165 ps with A1 and A2 low, the worst edge of that unit.
``tests/test_logic_units.py`` holds the committed run to these marks and runs the A2 edges again on
the extracted gate.

Sign-off
--------

The gate passes drc, lvs, pex, lef, original, logic, liberty and arcs at typ and slow, as the NAND3
rivals do, and ``nabix lib`` characterises it at both corners on the x4 load grid. Its Verilog model
carries the specify delays taken from the typ Liberty. ``signoff run signoff/hvlib.toml`` on commit
993521c gave its rows, on the extracted netlist at each corner's own supply:

========================================  ==========  ==========  ===========================
figure                                    typ         slow        bench
========================================  ==========  ==========  ===========================
worst static current of 8 states          0.064 nA    0.63 nA     ``aoi21_fcepd_static``
V(NB2) from 2 ns after Y falls            0.0001 mV   2.7 mV      ``aoi21_fcepd_q2``
V(NB2) through a 10 us high hold          106.6 mV    103.7 mV    ``aoi21_fcepd_q2``
========================================  ==========  ==========  ===========================

The Q2 bench lets Y fall once through each input: A1 and A2 each fall and rise again with the other
high and B low, and then B rises with A1 low, so that B's nMOS alone pulls X down. The sweep's point,
``nabix sweep bc_aoi21_fcepd --point --load 0.2p --vdd 2.5 --corners typ`` on commit ef4f762, runs
every input under every state that lets it move Y (five runs). A2 with A1 high and B low is the
slowest, with tpLH 246 ps, tpHL 379 ps and a mean of 313 ps, and Q2 is not saturated 2 ns after any
fall. The sign-off bench ``aoi21_fcepd_point`` runs the same command and holds Q2's state to the row
``aoi21_fcepd_q2_after_fall``.

Sign-off's arcs check leaves out the leakage of state 110 (A1 A2 B) at slow. Its operating point
lands on the balance point of the Y-F latch, with Y at 0.85 V, as in ``bc_nand3_fcepd``'s state 111.
``test_held_leakage_of_fcepd_at_slow_matches_the_static_bench`` holds the Liberty's entry to the static
bench within 5%, and the row ``plan:tool:arcs_held_leakage`` of ``signoff/pending`` names the state.
The fault ``fcepd_mn3_removed_aoi21_q2_off_fall`` builds this gate with the driver's MN3 left out and
must fail ``aoi21_fcepd_q2_off_fall``.

Sweep and study
---------------

``make study`` on commit 2094613 swept the pair (``nabix sweep aoi21``, both corners and a rerun)
and wrote ``reports/sweep_aoi21.md``, ``reports/study_aoi21.md`` and both datasheets. At 2.5 V and
0.2 pF on the extracted netlists, slowest input (A2 with A1 high and B low in both cells):

==========================================  ==================  ==================  ========
figure                                      bc_aoi21_fcepd      hv_aoi21_x2         ratio
                                            (typ / slow)        (typ / slow)        (typ)
==========================================  ==================  ==================  ========
toggle rate rail to rail at 2.0 V (MHz)     589.7 / 482         108.4 / 79.74       5.44
toggle rate rail to rail at 2.5 V (MHz)     828.2 / 646.6       144 / 102.4         5.75
toggle rate rail to rail at 3.3 V (MHz)     1129 / 868.3        190.1 / 129.1       5.94
tpLH / tpHL (ps)                            246 / 379 (typ)     1606 / 472 (typ)
mean delay (ps)                             313 / 428           1039 / 1459         0.301
energy per transition (pJ)                  2.085 / 2.121       0.682 / 0.683       3.06
supply current at 50 MHz (uA)               83.4 / 84.8         27.2 / 27.2         3.06
area (um2)                                  412.47              33.87               12.2
==========================================  ==================  ==================  ========

The driver buys a toggle rate 5.4 to 6.7 times that of the CMOS cell, and most of it on the rising
edge, where Q1 and FBI2 lift 0.2 pF that hv_aoi21_x2's two pMOS in series lift slowly. It costs 12
times the area and three times the energy per transition, as FC-EPD does beside hv_nand3_x4 in the
NAND3 study. The kit's sg13g2_a21oi_1 takes 1051 ps at its own 1.2 V on the same bench. The FC-EPD
AOI21 is as fast as the FC-EPD NAND3 (829.9 MHz and 328 ps at typ in the same run), which is what the
split between logic unit and driver is for.

Layout
------

The block is 29.76 x 13.86 um (412.47 um2, sign-off's area figure). The logic unit is one lclayout
subcell on a written placement: the twelve pMOS fingers share one diffusion strip (A1 and A2 in
pairs around P, then B's four fingers between P and X), and the five nMOS fingers sit under the
A1, A2, A2, A1 and B gates in the middle of the row. The driver's subcells follow to the right, as in
``bc_nand3_fcepd``, and ``nabix/hbt.py`` wires both HBTs above the row. X, NB2 and F are labelled in
the top cell. The block is 5.76 um wider than ``bc_nand3_fcepd`` because its pMOS take twelve fingers
against six.

With this row the column that carries NB2 to Q2's base lands right over the driver's NB2 pin, so the
Metal3 track between them shrank to a lone via pad, below the kit's minimum Metal3 area (M3.d). The
block wiring now stretches any such span to the minimum area; the GDS of every other cell was
unchanged by that (compared byte for byte).
