Report
======

``nabix report`` turns the sweep into a datasheet per NAND3 rival and the study's answer. It reads
``build/sweep/CELL/CORNER.csv`` (and the rerun's ``CORNER.rerun.csv``), the committed Liberty of
each corner, the LEF and the CDL, and it simulates only the kit's reference cell, the receiver and
the settled currents of the two rivals without a latch. It writes:

==================================  ================================================================
file                                holds
==================================  ================================================================
build/report/CELL.pdf               one A4 page per rival: figures, devices, HBT stress, delay plots
reports/datasheets/CELL.md          the same tables as text, with delay against load and supply
reports/study.md                    the rankings, the receiver's cost, the costs, rerun and corners
==================================  ================================================================

The committed files name the commit of the sweep that they were made from. ``make study`` runs the
report after the sweep, and ``make report`` runs it alone.

Datasheet
---------

Every corner's column is read at 2.5 V and 0.2 pF, the paper's comparison point, on the slowest
input. The full corner set will add columns at each corner's own supply.

=====================================  =========================================================
figure                                 definition
=====================================  =========================================================
tpLH, tpHL, mean delay                 50% of VDD at the input to 50% at Y, 100 ps (10-90%) ramp
toggle rate rail to rail, own swing    the sweep's searches at 2.0, 2.5 and 3.3 V, with own levels
mean supply current                    the slowest input toggling at 50 MHz, 4 judged cycles
energy per transition                  VDD charge of one fall and one rise at the delay point,
                                       times VDD, halved
static current, held                   worst of the 8 states, each held 2 us (the locked rows'
                                       protocol)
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

The kit's sg13g2_nand3_1 stands beside each corner as a fixed column. It is simulated from the
kit's SPICE netlist where it lies, at its own 1.2 V and typ, on the sweep's bench: the same ramp,
the same 0.2 pF and the same switching of one input with the other two high. It has no wiring
parasitics, because sign-off extracts only our cells and a kit cell may not enter the library. Its
area and input capacitance come from the kit's typ Liberty. The kit measures transitions from 20% to
80%, so our 100 ps ramp (10-90%) is its 0.075 ns, where the test compares the simulated delay with
the kit's tables for every pin and edge.

Static current of conventional and QC BiCMOS
--------------------------------------------

Y of both still creeps after a 2 us hold, because Q1 and Q2 leave it wherever their currents die
away. The held figure is then mostly the tail of the load's charge, and it depends on the order of
the states. The locked rows keep the 2 us protocol, and the datasheet gives beside it the settled
current of each state from an operating point, which is valid for these two rivals because they
have no latch. FC-EPD has one (FBI1 and FBI2), so its figure is the held one only.

Receiver
--------

A reduced swing costs the gate that receives it. The receiver is hv_inv_x1 (extracted), at 2.5 V
and each corner's models, with its input held at a rival's own low or high level, and at the rails
for comparison. Its static VDD current and output come from an operating point.

Stale input
-----------

A sweep CSV records the digest of the build record (``build/gds/CELL.sources.json``) and of the
extracted netlist that it ran on. The report refuses the sweep, naming the rival and ``make
sweep``, when either differs from the current file or when the build is older than the cell's
sources. A missing sweep, Liberty, LEF or CDL ends the report with exit 2, naming the file and the
command that makes it, and nothing is written.
