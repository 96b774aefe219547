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

The gate is characterised and meant for input transitions up to 0.5 ns (Library views, Tables),
and its Liberty sets no limit above that. With a straight ramp of 100 ns at fast_3v3, on B with A1
high and A2 low and on A1 with A2 low and B high, Y crossed 50% once on both edges, into 10 fF and
into 0.2 pF; the run is named there.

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

Sign-off
--------

The gate passes drc, lvs, pex, lef, original, logic, liberty and arcs at typ and slow, and
``nabix lib`` characterises it at both corners on the x4 load grid. ``signoff run
signoff/hvlib.toml`` in CI on commit 226a9ae gave its rows, on the extracted netlist at each corner's
own supply:

========================================  ==========  ==========  ===========================
figure                                    typ         slow        bench
========================================  ==========  ==========  ===========================
worst static current of 8 states          0.082 nA    0.58 nA     ``oai21_fcepd_static``
V(NB2) from 2 ns after Y falls            0.0001 mV   2.7 mV      ``oai21_fcepd_q2``
V(NB2) through a 10 us high hold          96.2 mV     95.6 mV     ``oai21_fcepd_q2``
mean delay of the sweep's point           320.5 ps    438.9 ps    ``oai21_fcepd_point``
========================================  ==========  ==========  ===========================

The Q2 bench starts with Y low (A1 and B high) and lets Y fall once through each input: A1 with A2
low, A2 with A1 low, and B alone with A2 high, so that B's nMOS next to X pulls X down. Q2 is not
saturated 2 ns after any fall of the sweep's point (row ``oai21_fcepd_q2_after_fall``). Sign-off's
arcs check leaves out the leakage states whose operating point lands on the latch's balance point
(one at typ, two at slow), and ``test_held_leakage_of_fcepd_matches_the_static_bench`` holds state
111 at slow to the static bench within 5% (``plan:tool:arcs_held_leakage`` in ``signoff/pending``).

Sweep and study
---------------

``make study`` on commit 226a9ae swept the pair (``nabix sweep oai21``, both corners and a rerun,
228 and 232 ngspice runs per corner and round) and wrote ``reports/sweep_oai21.md``,
``reports/study_oai21.md`` and both datasheets. At 2.5 V and 0.2 pF on the extracted netlists, the
slowest input of both cells is A2 with A1 low and B high:

==========================================  ==================  ==================  ========
figure                                      bc_oai21_fcepd      hv_oai21_x2         ratio
                                            (typ / slow)        (typ / slow)        (typ)
==========================================  ==================  ==================  ========
toggle rate rail to rail at 2.0 V (MHz)     581.4 / 463.7       108.2 / 79.54       5.37
toggle rate rail to rail at 2.5 V (MHz)     799.9 / 622.3       143.6 / 102.2       5.57
toggle rate rail to rail at 3.3 V (MHz)     1093 / 844.9        185.6 / 128.8       5.89
tpLH / tpHL (ps)                            255 / 386 (typ)     1613 / 472 (typ)
mean delay (ps)                             320 / 439           1042 / 1465         0.307
energy per transition (pJ)                  2.087 / 2.123       0.683 / 0.683       3.06
area (um2)                                  385.86              33.87               11.4
==========================================  ==================  ==================  ========

The driver buys 5.4 to 6.6 times the toggle rate of the CMOS cell, whose two pMOS in series lift
0.2 pF slowly, for 11.4 times the area and three times the energy per transition, as in the AOI21
pair. The kit's sg13g2_o21ai_1 takes 1171 ps (A1 with A2 low and B1 high, its slowest) at its own
1.2 V on the same bench.

Layout
------

The block is 27.84 x 13.86 um (385.86 um2, sign-off's area figure). The logic unit is one lclayout
subcell on a written placement: the ten pMOS fingers share one diffusion strip (A1 A2 A2 A1 A1 A2 A2
A1 between X, the chains' inner nodes and VDD, then B's two fingers between X and VDD), and the six
nMOS fingers sit under the last six pMOS gates (A1 A2 A2 A1 B B, with N between them). The driver's
subcells follow to the right, as in ``bc_nand3_fcepd``, and ``nabix/hbt.py`` wires both HBTs above
the row. X, NB2 and F are labelled in the top cell. The block is 1.92 um narrower than
``bc_aoi21_fcepd``, because its logic unit takes ten pMOS fingers against twelve.
