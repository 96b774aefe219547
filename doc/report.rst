Report
======

``nabix report FAMILY`` turns the sweep of a family into a datasheet per cell and the family's
study. It reads ``build/sweep/CELL/CORNER.csv`` (and the rerun's ``CORNER.rerun.csv``), the
committed Liberty of each corner, the LEF and the CDL, and it simulates only the kit's cell of the
same function and, for NAND3, the receiver and the settled currents of the two rivals without a
latch. It writes:

==================================  ================================================================
file                                holds
==================================  ================================================================
build/report/CELL.pdf               one A4 page per cell: figures, devices, HBT stress, delay plots
reports/datasheets/CELL.md          the same tables as text, with delay by input and side, and
                                    delay against load and supply
reports/study.md                    ``nabix report nand3``: the rankings, the receiver's cost, the
                                    costs, rerun and corners, and the paper
reports/study_aoi21.md              ``nabix report aoi21``: bc_aoi21_fcepd beside hv_aoi21_x2
reports/study_oai21.md              ``nabix report oai21``: bc_oai21_fcepd beside hv_oai21_x2
reports/study_nor4.md               ``nabix report nor4``: bc_nor4_fcepd beside hv_nor4_x2
==================================  ================================================================

A family of the next release is a pair, a static CMOS cell and an FC-EPD gate of the same
function, and its study is a file of its own beside the NAND3 study, named after the family as the
sweep's summary is. The datasheets of every family share ``reports/datasheets``. The committed
files name the sweep that they were made from. ``make study`` runs the report after the sweep, and
``make report`` runs it alone.

Corners
-------

``nabix report FAMILY --corners NAMES`` reads any of the locked corners of
``signoff/hvlib.limits.toml`` and ``signoff/hvlib_corners.limits.toml`` (typ and slow unless
given). Each corner's column is read at that corner's own supply and 0.2 pF, and its header states
the supply, for example ``slow (2.25 V)``. This holds for the delay, the energy, both toggle rates,
the static current and the rivals' own levels. The receiver and the settled currents run at the
corner's own supply and models as well. The columns stand in the order of the locked files,
whatever the order given.

The sweep runs its own range of supplies at each corner it sweeps, so a 3.3 V corner is read from
the sweep of the corner with its models and temperature: typ_3v3 from typ's sweep at 3.3 V,
slow_3v3 from slow's at 3.0 V and fast_3v3 from fast's at 3.3 V. ``make sweep`` sweeps typ and slow
twice, and ``make corners`` sweeps fast once. A refusal of a missing or stale sweep names the one of
these that makes it, and so does a sweep without a delay, toggle or static-current row at a corner's
own supply. The rerun is compared at each swept corner that has one, and every rival must have it
there. The study names the swept corners without a rerun.

A few figures are defined at one supply, so they stay there at every corner, with one column per
swept corner, and each says its supply:

- the delay against load, at 2.5 V
- the toggle rates at 2.0, 2.5 and 3.3 V
- every side of every input, at 2.5 V and 0.2 pF, the one point where the sweep runs them all
- the supply current at 50 MHz, at 2.5 V
- the comparison with the paper, at its 2.5 V

The corner set decides where the text goes, so that a partial set never lands in ``reports/``:

=========================  =======================================================================
corners                    datasheets and study
=========================  =======================================================================
typ and slow (CI's pair)   ``reports/datasheets/CELL.md``, ``reports/study*.md``
all six                    ``reports/corners/datasheets/CELL.md``, ``reports/corners/study*.md``
any other set              the same names under ``build/report/corners/``
=========================  =======================================================================

The PDF pages stay in ``build/report`` for every set.

A cell that ``nabix lib`` leaves out of a corner's Liberty, because its output does not settle there,
has no input capacitance at that corner, and its datasheet says "left out of the Liberty" in that
column. The Liberty's header gives the reason.

Datasheet
---------

The figures of each corner are those of the slowest input at the corner's own supply.

The sweep holds the inputs that do not switch at an assignment under which the switched input alone
moves Y (its side), read from the cell's Verilog model. At 2.5 V and 0.2 pF every side of every
input is run, and the datasheet lists each of them. The slowest input is the input and side with
the largest mean delay there, and the datasheet names both. At every other point each input keeps
its own slowest side. A NAND3 input has one side, the other two inputs high, and a NOR4 input has
one side, the other three inputs low. OAI21's A1 and A2 have one side each (the other A input low
and B high), and its B has three (A1 and A2 at 01, 10 and 11).

=====================================  =========================================================
figure                                 definition
=====================================  =========================================================
tpLH, tpHL, mean delay                 50% of VDD at the input to 50% at Y, 100 ps (10-90%) ramp
toggle rate rail to rail, own swing    the sweep's searches at the corner's own supply, and at 2.0,
                                       2.5 and 3.3 V, with own levels
mean supply current                    the slowest input toggling at 50 MHz and 2.5 V, 4 judged
                                       cycles
energy per transition                  VDD charge of one fall and one rise at the delay point,
                                       times VDD, halved
static current, held                   worst of the input states (8, or 16 for NOR4), each held
                                       2 us (the locked rows' protocol)
static current, settled                worst of the 8 states at an operating point, conv and QC
input capacitance                      each pin's ``capacitance`` in the corner's Liberty, at that
                                       corner's own supply
area                                   SIZE of the LEF macro
HBT table                              peak Vce, Vbe, reverse Vbe, Vcb and Ic over every run, each
                                       rating beside it and the count of runs past it
=====================================  =========================================================

The device table is read from ``cells/CELL/CELL.cdl``: W is the device's total width (times m), ng
its fingers, and Nx the emitters of each npn13G2.

Reference cell
--------------

The kit's cell of the family stands beside each corner as a fixed column:

========  ===============  ===================================================
family    kit cell         inputs (ours as the kit's)
========  ===============  ===================================================
nand3     sg13g2_nand3_1   A, B, C
aoi21     sg13g2_a21oi_1   A1, A2, B as B1
oai21     sg13g2_o21ai_1   A1, A2, B as B1
nor4      sg13g2_nor4_1    A, B, C, D
========  ===============  ===================================================

A family without a kit cell is refused with exit 2, as an unknown family is. The report checks that
the kit cell's function equals the Verilog model of each cell of the family, and that the function
in the kit's Liberty equals it too.

The kit cell is simulated from the kit's SPICE netlist where it lies, at its own 1.2 V and typ, on
the sweep's bench: the same ramp, the same 0.2 pF, and every input at each of its sides. The slowest
side of each input is that input's figure, and the slowest input the cell's. It has no wiring
parasitics, because sign-off extracts only our cells and a kit cell may not enter the library. Its
area and input capacitance come from the kit's typ Liberty. The kit measures transitions from 20% to
80%, so our 100 ps ramp (10-90%) is its 0.075 ns. The tests compare the simulated delay with the
kit's tables for every pin, side and edge but one, sg13g2_o21ai_1's fall through B1 with A1 and A2
high, which no arc of the kit's Liberty describes (see below). Where the Liberty has an arc with a
``when`` condition, the arc whose condition holds at the side is used, and otherwise the arc
without one.

``build/venv/bin/pytest -s tests/test_reference.py`` on commit c8288e9 gave for sg13g2_a21oi_1
(ps, simulated beside the kit's Liberty):

======  ==========  ===========  ===========  ======================
input   side        tpLH         tpHL         Liberty arc
======  ==========  ===========  ===========  ======================
A1      A2=1 B1=0   1213 (1221)  874 (887)    without a condition
A2      A1=1 B1=0   1222 (1232)  879 (887)    without a condition
B1      A1=0 A2=0   893 (905)    482 (502)    when (!A1 * !A2)
B1      A1=0 A2=1   1202 (1212)  482 (502)    when (!A1 * A2)
B1      A1=1 A2=0   1213 (1225)  482 (503)    when (A1 * !A2)
======  ==========  ===========  ===========  ======================

A2 with A1 high and B1 low is the slowest input (1051 ps mean). B1 rises faster with A1 and A2 low
because both parallel pMOS conduct then. The same run gave sg13g2_nand3_1 the figures of the NAND3
study (input C, 609 and 1261 ps).

``build/venv/bin/pytest -s tests/test_reference.py -k "o21ai or nor4"`` on the working tree of
commit 68af3a2 gave for sg13g2_o21ai_1 and sg13g2_nor4_1:

==============  ==========  ============  ===========  ===========  ======================
kit cell        input       side          tpLH         tpHL         Liberty arc
==============  ==========  ============  ===========  ===========  ======================
sg13g2_o21ai_1  A1          A2=0 B1=1     1457 (1459)  885 (897)    without a condition
sg13g2_o21ai_1  A2          A1=0 B1=1     1449 (1455)  876 (886)    without a condition
sg13g2_o21ai_1  B1          A1=0 A2=1     716 (727)    866 (881)    when (!A1 * A2)
sg13g2_o21ai_1  B1          A1=1 A2=0     718 (727)    878 (881)    without a condition
sg13g2_o21ai_1  B1          A1=1 A2=1     717 (727)    663 (881)    without a condition
sg13g2_nor4_1   A           B=0 C=0 D=0   2475 (2475)  498 (514)    without a condition
sg13g2_nor4_1   B           A=0 C=0 D=0   2469 (2471)  495 (513)    without a condition
sg13g2_nor4_1   C           A=0 B=0 D=0   2454 (2457)  490 (509)    without a condition
sg13g2_nor4_1   D           A=0 B=0 C=0   2428 (2434)  485 (505)    without a condition
==============  ==========  ============  ===========  ===========  ======================

A1 with A2 low and B1 high is sg13g2_o21ai_1's slowest input (1171 ps mean), and A with the others
low is sg13g2_nor4_1's (1486 ps mean), where Y rises through four series pMOS. The kit's Liberty
gives B1 of sg13g2_o21ai_1 one arc beside its conditional one, and that arc fits A1=1 A2=0. With A1
and A2 both high, Y falls through B1's nMOS and both parallel nMOS below it, so the test holds that
fall to a hand calculation instead: the three nMOS are drawn alike, and (R + R/2) / (R + R) = 0.75
of the fall with one of the pair, where the run gives 0.755.

Pair studies
------------

The studies of the AOI21, OAI21 and NOR4 pairs set the FC-EPD gate beside the static CMOS cell at
each chosen corner, at its own supply and 0.2 pF, with the family's kit cell at 1.2 V in the first
table. Each table gives the slowest input and side of each cell, tpLH, tpHL, the mean delay, the
rail-to-rail toggle rate at 2.0, 2.5 and 3.3 V and at the corner's own supply, the energy per
transition, the supply current at 50 MHz and 2.5 V, the static
current, the largest input capacitance and the area, each with the run that made it. The two cells
of a pair need not share their slowest input or side, and each names its own. The ratio column is
the gate's figure over the CMOS cell's. It is empty where either figure is missing, and for a toggle
rate given only as a bound. The tests check every ratio at typ against the hand calculation from
written sweeps of each pair.

=======  ===============  ===============  ===============
family   CMOS cell        FC-EPD gate      kit cell
=======  ===============  ===============  ===============
aoi21    hv_aoi21_x2      bc_aoi21_fcepd   sg13g2_a21oi_1
oai21    hv_oai21_x2      bc_oai21_fcepd   sg13g2_o21ai_1
nor4     hv_nor4_x2       bc_nor4_fcepd    sg13g2_nor4_1
=======  ===============  ===============  ===============

Every FC-EPD gate has the driver of bc_nand3_fcepd and so its latch, and its static current is the
held one only. The receiver, the settled currents and the paper's comparison stand in the NAND3
study alone. Both cells of a pair must be drawn, or the report ends with exit 2 and names the
missing one.

Static current of conventional and QC BiCMOS
--------------------------------------------

Y of both still creeps after a 2 us hold, because Q1 and Q2 leave it wherever their currents die
away. The held figure is then mostly the tail of the load's charge, and it depends on the order of
the states. The locked rows keep the 2 us protocol, and the datasheet gives beside it the settled
current of each state from an operating point, which is valid for these two rivals because they
have no latch. FC-EPD has one (FBI1 and FBI2), so its figure is the held one only.

Receiver
--------

A reduced swing costs the gate that receives it. The receiver is hv_inv_x1 (extracted), at each
corner's own supply and models, with its input held at a rival's own low or high level at that
supply, and at the rails for comparison. Its static VDD current and output come from an operating
point.

Stale or garbled input
----------------------

A sweep CSV must have a ``side`` column, and the side of every delay, toggle and supply-current row
must be one under which its input alone moves Y in the cell's Verilog model. A static-current row
has no side. A CSV without the column, a side that is not a list of ``INPUT=0`` or ``INPUT=1``, a
side that does not sensitise its input, and a second delay row of one input and side at one point
are refused, naming the file and line.

A sweep CSV records the digest of the build record (``build/gds/CELL.sources.json``) and of the
extracted netlist that it ran on. The report refuses the sweep, naming the rival and the command
that sweeps its corner, when either differs from the current file or when the build is older than
the cell's sources. A missing sweep, Liberty, LEF or CDL ends the report with exit 2, naming the file and the
command that makes it, and nothing is written.
