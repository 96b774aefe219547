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

The gate is characterised and meant for input transitions up to 0.5 ns (Library views, Tables),
and its Liberty sets no limit above that. With a straight ramp of 100 ns on A, the other inputs low
and 10 fF on Y, at fast_3v3, Y falls, rises back to VDD and falls again within 0.8 ns; into 0.2 pF
it falls once. Drive its inputs from a cell whose output transition is within 0.5 ns in the Liberty.

Logic unit
----------

By the series-stack rule each pMOS of the stack of four gets 4 x 3 um = 12 um. Each nMOS pulls X down
alone, so the rule's 1 um would do for X itself, but the nMOS that turns on must also empty the inner
nodes of every chain whose pMOS below it are still on (design review F1). We draw 3 um per input.
``benches/logic_units.py`` runs the drawn unit and three that are not drawn (6 and 24 um of pMOS per
input, 1 um of nMOS), on the schematic with the shared driver at typ, 2.5 V and 0.2 pF on Y, beside
the NAND3, AOI21 and OAI21 units:

.. include:: logic_units.rst

- The rise of X through four pMOS in series is the logic unit's cost, and the split between logic
  unit and driver does not remove it. At the drawn 12 um it is 1.78 times the NAND3 unit's, and
  twice the width buys only 11% (248 ps) for 1.8 times the input capacitance and a fall twice as
  slow, because the same nMOS must empty twice the inner-node charge.
- With 1 um of nMOS X falls in 462 ps (the review's probe gave 429 ps). At 3 um it falls in 129 ps,
  24% slower than the NAND3 unit's 104 ps, so ``test_the_nor4_unit_falls_within_a_seventh_of_the_nand3_unit``
  is a listed miss. The fall is slowest through B, whose nMOS empties the inner nodes of the C and D
  pMOS that are still on.
- The input capacitance of the drawn unit is 31.8 fF on the schematic and 30.9 to 35.9 fF in the
  typ Liberty (input wiring included), 2.4 to 2.7 times the NAND3 gate's, so the gate that drives a
  NOR4 input pays for its pMOS.

Sign-off
--------

The gate passes drc, lvs, pex, lef, original, logic and liberty at typ and slow, and arcs at slow.
At typ sign-off's arcs check cannot start the cell's runs: each starts from a DC operating point,
and ngspice finds none in the states with B and D high and C low (gmin stepping, source stepping and
the transient operating point all fail, after a NaN in the npn13G2 model's temperature function).
The same solve fails in ``nabix lib``, which therefore takes every typ leakage state of this cell
from the 2 us hold. The row ``hvlib:arcs:bc_nor4_fcepd/typ/run`` of ``signoff/pending`` keeps it
open with a 'tool:' reason, and two tests in ``tests/test_models.py`` stand in: one delay of each edge
of A at 0.1 ns and 0.2 pF from a run of our own against the typ Liberty within 5%, and the leakage of
state 1101 at typ against the static bench within 5%.

``signoff run signoff/hvlib.toml`` in CI on commit 226a9ae gave its rows:

========================================  ==========  ==========  ===========================
figure                                    typ         slow        bench
========================================  ==========  ==========  ===========================
worst static current of 16 states         0.175 nA    0.94 nA     ``nor4_fcepd_static``
V(NB2) from 2 ns after Y falls            0.0001 mV   3.3 mV      ``nor4_fcepd_q2``
V(NB2) through a 10 us high hold          83.3 mV     80.9 mV     ``nor4_fcepd_q2``
mean delay of the sweep's point           400.4 ps    534.3 ps    ``nor4_fcepd_point``
========================================  ==========  ==========  ===========================

The Q2 bench starts with Y low (A high) and lets Y fall once through each input's nMOS alone, and Q2
is not saturated 2 ns after any fall of the sweep's point. The fault
``nor4_fcepd_driver_mn3_removed`` builds this gate with the shared driver's MN3 left out of its layout
side and must fail lvs, and ``nor4_fcepd_driver_mn3_removed_q2_off_fall`` the row
``nor4_fcepd_q2_off_fall``; both are caught, so the driver is judged in a second gate that places it.

Sweep and study
---------------

``make study`` on commit 226a9ae swept the pair (``nabix sweep nor4``, 260 and 262 ngspice runs per
corner and round) and wrote ``reports/sweep_nor4.md``, ``reports/study_nor4.md`` and both
datasheets. At 2.5 V and 0.2 pF the slowest input of both cells is A, the pMOS at VDD's end of the
stack:

==========================================  ==================  ==================  ========
figure                                      bc_nor4_fcepd       hv_nor4_x2          ratio
                                            (typ / slow)        (typ / slow)        (typ)
==========================================  ==================  ==================  ========
toggle rate rail to rail at 2.0 V (MHz)     409.2 / 337         54.45 / 39.96       7.51
toggle rate rail to rail at 2.5 V (MHz)     627.8 / 481.4       72.49 / 51.42       8.66
toggle rate rail to rail at 3.3 V (MHz)     896.9 / 666.1       96.14 / 65          9.33
tpLH / tpHL (ps)                            399 / 402 (typ)     3160 / 313 (typ)
mean delay (ps)                             400 / 534           1736 / 2408         0.231
energy per transition (pJ)                  2.210 / 2.248       0.701 / 0.694       3.15
largest input capacitance (fF)              35.9 / 34.8         13.5 / 12.9         2.66
area (um2)                                  738.46              43.55               17
==========================================  ==================  ==================  ========

The driver buys the most here: 7.5 to 10 times the toggle rate of hv_nor4_x2, whose four pMOS in
series at two fingers give a tpLH of 3.2 ns into 0.2 pF, for 17 times the area, three times the
energy and 2.7 times the input capacitance. It does not make the NOR4 as fast as the other FC-EPD gates (628
against 800 to 830 MHz at typ and 2.5 V), because its logic unit's rise through four pMOS is the
slowest X edge of the four units. The kit's sg13g2_nor4_1 takes 1486 ps at its own 1.2 V on the
same bench.

Layout
------

The block is 53.28 x 13.86 um (738.46 um2, sign-off's area figure), the largest of the library,
because its logic unit takes 32 pMOS fingers. lclayout found no routing for 32 pMOS columns with the
nMOS in one cell (its router had not converged after 113 iterations, about 10 minutes, when the run
was stopped), and for 16 columns with the nMOS it gave up after about 280 iterations, so the logic
unit is four subcells on written placements:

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
