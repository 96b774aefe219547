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
The run on commit 4e41d8941865, before the gate's layout, gave:

.. include:: logic_units.rst

The AOI21's worst X edges are 5% (fall) and 6% (rise) slower than the NAND3's, both through A2 with
A1 high and B low. B as drawn lets X fall in 84 to 89 ps in its three states. With B's pMOS at the
VDD end, B's fall with A1 and A2 low takes 165 ps and becomes the worst edge of the unit. ``tests/test_logic_units.py`` holds the
committed run to these marks and runs the A2 edges again on the extracted gate.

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
