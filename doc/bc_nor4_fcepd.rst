bc_nor4_fcepd
=============

``bc_nor4_fcepd`` is a four-input NOR, Y = !(A|B|C|D), on the paper's split between logic unit and
driver (section II of Y.-K. Tseng, K.-H. Cheng and C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down
BiCMOS for Sub-3-V Digital Circuit"). It stands beside the row cell ``hv_nor4_x2`` of the same
function and ports, ``A B C D Y VDD VSS``. Its CMOS form has the deepest stack of the library, four
pMOS in series, which is where the driver should buy the most. Like the other FC-EPD gates it is an
HBT block (LEF ``CLASS BLOCK``) with its wells and substrate tied inside.

Circuit
-------

A static CMOS NOR4, the logic unit, drives node X = !(A|B|C|D). The FC-EPD driver of
``bc_nand3_fcepd`` follows unchanged (``parts/fcepd_driver``). The gate's ``schematic.cdl`` holds the
logic unit and places the driver as one instance, and ``nabix gen`` flattens it into
``bc_nor4_fcepd.cdl``.

=============  ============  =========================  ==========================================
device         kind          size                       connection
=============  ============  =========================  ==========================================
MPAA to MPAH   sg13_hv_pmos  1.5 um each                VDD to P1A to P1H, gate A
MPBA to MPBH   sg13_hv_pmos  1.5 um each                P1x to P2x, gate B
MPCA to MPCH   sg13_hv_pmos  1.5 um each                P2x to P3x, gate C
MPDA to MPDH   sg13_hv_pmos  1.5 um each                P3x to X, gate D
MNA to MND     sg13_hv_nmos  3 um, ng = 2 each          X to VSS, gates A to D
driver         fcepd_driver  as in the part             X to Y
=============  ============  =========================  ==========================================

The four pMOS in series are eight chains of one 1.5 um finger per input (12 um per input), drawn as
they stand in the schematic, so that the chains' inner nodes need no contact.

Logic unit
----------

By the series-stack rule each pMOS of the stack of four gets 4 x 3 um = 12 um. Each nMOS pulls X down
alone, so the rule's 1 um would do for X itself, but the nMOS that turns on must also empty the inner
nodes of every chain whose pMOS below it are still on (design review F1). We draw 3 um per input.
``benches/logic_units.py`` runs the drawn unit and three that are not drawn, on the schematic with the
shared driver at typ, 2.5 V and 0.2 pF on Y (the table stands in bc_oai21_fcepd's note and in
``doc/logic_units.rst``, from the run named in its first line):

=======================  ===========  ===========  ===========  ===========  ==================
NOR4 logic unit          worst X      worst X      worst Y      worst Y      largest input
                         fall (ps)    rise (ps)    fall (ps)    rise (ps)    capacitance (fF)
=======================  ===========  ===========  ===========  ===========  ==================
6 um pMOS, 3 um nMOS     83           341          342          518          19.7
12 um pMOS, 3 um nMOS    129          279          396          427          31.8
(drawn)
24 um pMOS, 3 um nMOS    256          248          535          385          56.0
12 um pMOS, 1 um nMOS    462          263          760          405          27.3
NAND3 unit, as drawn     104          157          371          230          13.2
=======================  ===========  ===========  ===========  ===========  ==================

- The rise of X through four pMOS in series is the logic unit's cost, and the split between logic
  unit and driver does not remove it. At the drawn 12 um it is 1.78 times the NAND3 unit's, and
  twice the width buys only 11% (248 ps) for 1.8 times the input capacitance and a fall twice as
  slow, because the same nMOS must empty twice the inner-node charge.
- With 1 um of nMOS X falls in 462 ps, as the review's probe found. At 3 um it falls in 129 ps,
  24% slower than the NAND3 unit's 104 ps, so ``test_the_nor4_unit_falls_within_a_seventh_of_the_nand3_unit``
  is a listed miss. The fall is slowest through B, whose nMOS empties the inner nodes of the C and D
  pMOS that are still on.
- The input capacitance of the drawn unit is 31.8 fF on the schematic and 30.9 to 35.9 fF in the
  typ Liberty (input wiring included), 2.4 to 2.7 times the NAND3 gate's, so the gate that drives a
  NOR4 input pays for its pMOS.

Layout
------

The block is 53.28 x 13.86 um (738.46 um2, sign-off's area figure), the largest of the library,
because its logic unit takes 32 pMOS fingers. lclayout found no routing for 32 pMOS columns with the
nMOS in one cell (its router had not converged after 110 iterations), nor for 16 columns with the
nMOS, so the logic unit is four subcells on written placements:

- ``lu``: two chains (A B C D D C B A, meeting at X) and the eight nMOS fingers under them, routed
  by lclayout in about 17 s;
- ``pu``: two more chains and no nMOS, placed three times, routed once in about 9 s.

``nabix/hbt.py``'s block takes a subcell placed more than once, and the gate's ``hbt.py`` joins the
units' inputs on four Metal3 tracks two pitches apart and their X on the driver's X track. The row is
reversed against the other FC-EPD gates: the driver's subcells (FBI1 and FBI2, then the base drive
of Q2) come first, under the HBTs, and the logic unit and pull-up units follow, with a tap after the
first pull-up unit so that no device lies more than 20 um from a tie (LU.a, LU.b). In the first
layout, with the driver at the right end as in the other gates, NB2 ran about 26 um beside X to
Q2's base and picked up 5.4 fF from it, and Y fell about 200 ps later on the extracted netlist than
on the schematic. With the driver first, NB2 meets Q2's base right above MN2, its coupling to X is
0.29 fF and to F 0.74 fF, and the extracted Y fall is at most 17 ps (input D) slower than the
schematic's. X, NB2 and F are labelled in the top cell.
