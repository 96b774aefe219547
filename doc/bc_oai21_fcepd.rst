bc_oai21_fcepd
==============

``bc_oai21_fcepd`` is an OR-AND-invert, Y = !((A1|A2)&B), on the paper's split between logic unit and
driver (section II of Y.-K. Tseng, K.-H. Cheng and C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down
BiCMOS for Sub-3-V Digital Circuit"). It stands beside the row cell ``hv_oai21_x2`` of the same
function and ports, ``A1 A2 B Y VDD VSS``. Like the other FC-EPD gates it is an HBT block (LEF
``CLASS BLOCK``) with its wells and substrate tied inside.

Circuit
-------

A static CMOS OAI21, the logic unit, drives node X = !((A1|A2)&B). The FC-EPD driver of
``bc_nand3_fcepd`` follows unchanged (``parts/fcepd_driver``): Q1 and Q2 with two emitters each,
MP3, MP2, MN3 and MN2 on Q2's base NB2, and the feedback inverters FBI1 and FBI2. The gate's
``schematic.cdl`` holds the logic unit and places the driver as one instance, and ``nabix gen``
flattens it into ``bc_oai21_fcepd.cdl``, which LVS, the benches and the report read.

=============  ============  =========================  ==========================================
device         kind          size                       connection
=============  ============  =========================  ==========================================
MPA1A to D     sg13_hv_pmos  1.5 um each                X to PA to PD, gate A1
MPA2A to D     sg13_hv_pmos  1.5 um each                PA to PD to VDD, gate A2
MPB            sg13_hv_pmos  3 um, ng = 2               X to VDD, gate B
MNB            sg13_hv_nmos  3 um, ng = 2               X to N, gate B
MNA1, MNA2     sg13_hv_nmos  3 um, ng = 2 each          N to VSS, gates A1 and A2
driver         fcepd_driver  as in the part             X to Y
=============  ============  =========================  ==========================================

All MOS devices have L = 0.45 um and fingers of 1.5 um, the template's finger height. The pMOS
stack of A1 and A2 is four chains of one finger each (6 um per input), drawn as they stand in the
schematic, so that their inner nodes PA to PD need no contact.

Logic unit
----------

The logic unit is sized by the series-stack rule against the NAND3's: a device in a stack of depth d
gets d times 1 um of nMOS or 3 um of pMOS, rounded up to whole fingers. A1's and A2's pMOS sit in a
stack of two and get 6 um each, B's pMOS pulls X up alone and gets 3 um, and every nMOS sits in a
stack of two and gets 3 um (2 um rounded up to two fingers). B switches X alone on the pull-down side,
so its nMOS sits next to X (design review F1), and N is held at VSS by A1 or A2 whenever B moves X.

``build/venv/bin/python benches/logic_units.py`` runs each logic unit on the schematic with the
shared driver at typ, 2.5 V and 0.2 pF on Y, every input under every state of the other inputs that
lets it move Y. The table is the one that bc_aoi21_fcepd's note includes:

.. include:: logic_units.rst

The OAI21's worst X edges, both through A2 with A1 low and B high, are 9% (fall) and 10% (rise)
slower than the NAND3's, inside the 15% that ``tests/test_logic_units.py`` holds it to. With B's nMOS
at the VSS end instead, the inner node lies between X and B and follows X on B's edges: with A1 low
and A2 high, X then falls through B in 113 ps rather than 99 ps and Y rises in 288 ps rather than
231 ps. A1's and A2's edges get a little faster in that order, but the unit's worst Y rise goes from
249 to 288 ps, so B stays next to X.

Layout
------

The block is 27.84 x 13.86 um (385.86 um2, sign-off's area figure). The logic unit is one lclayout
subcell on a written placement: the ten pMOS fingers share one diffusion strip (A1 A2 A2 A1 A1 A2 A2
A1 between X, the chains' inner nodes and VDD, then B's two fingers between X and VDD), and the six
nMOS fingers sit under the last six pMOS gates (A1 A2 A2 A1 B B, with N between them). The driver's
subcells follow to the right, as in ``bc_nand3_fcepd``, and ``nabix/hbt.py`` wires both HBTs above
the row. X, NB2 and F are labelled in the top cell. The block is 1.92 um narrower than
``bc_aoi21_fcepd``, because its logic unit takes ten pMOS fingers against twelve.
