Row cells
=========

The row cells are an inverter, a buffer for long row nets, a well tap, a fill cell, a logic tie, a
two-input NAND, the static NAND3 rival at unit and at four times unit drive, and an AND-OR-invert, an
OR-AND-invert and a four-input NOR at twice unit drive. Every device is ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with L = 0.45 um, in fingers of
1.50 um, the widest finger the 5.04 um row holds (row template). The figures below come from
``signoff run signoff/hvlib.toml`` (areas, drc, lvs, extracted delay) and
``signoff sim signoff/hvlib.toml BENCH --schematic --corner typ`` (schematic figures), run on the
commit that adds each cell.

=============  ===================  ===============  =====  ==========  ===================================
cell           function             size (um)        sites  area (um2)  layout
=============  ===================  ===============  =====  ==========  ===================================
hv_inv_x1      Y = !A               1.92 x 5.04      4      9.68        lclayout, then the post-step
hv_buf_x4      X = A                5.76 x 5.04      12     29.03       lclayout, then the post-step
hv_tap         NWell and substrate  1.44 x 5.04      3      7.26        klayout.db (``layout.py``)
               ties
hv_fill        none                 0.48 x 5.04      1      2.42        klayout.db (``layout.py``)
hv_tie         HI = 1, LO = 0       1.92 x 5.04      4      9.68        lclayout, then the post-step
hv_nand2_x1    Y = !(A&B)           2.88 x 5.04      6      14.52       lclayout, then the post-step
hv_nand3_x1    Y = !(A&B&C)         3.84 x 5.04      8      19.35       lclayout, then the post-step
hv_nand3_x4    Y = !(A&B&C)         13.44 x 5.04     28     67.74       klayout.db (``layout.py``)
hv_aoi21_x2    Y = !((A1&A2)|B)     6.72 x 5.04      14     33.87       lclayout on a written placement,
                                                                        then the post-step
hv_oai21_x2    Y = !((A1|A2)&B)     6.72 x 5.04      14     33.87       lclayout on a written placement,
                                                                        then the post-step
hv_nor4_x2     Y = !(A|B|C|D)       8.64 x 5.04      18     43.55       lclayout on a written placement,
                                                                        then the post-step
=============  ===================  ===============  =====  ==========  ===================================

For scale, the kit's thin-oxide cells are smaller, because their rows are 3.78 high and their gate
pitch is not bound by the thick-oxide rules. ``sg13g2_inv_1`` is 1.44 x 3.78 (5.44 um2),
``sg13g2_buf_4`` 3.84 x 3.78 (14.52 um2), ``sg13g2_nand2_1`` 1.92 x 3.78 (7.26 um2),
``sg13g2_nand3_1`` 2.40 x 3.78 (9.07 um2), ``sg13g2_tiehi`` and ``sg13g2_tielo`` 1.92 x 3.78 each, and
``sg13g2_a21oi_2`` 3.84 x 3.78, ``sg13g2_o21ai_1`` 2.40 x 3.78 and ``sg13g2_nor4_1`` 2.88 x 3.78
(sizes from the kit's ``sg13g2_stdcell.lef``). The HBT blocks have
notes of their own.

Generation
----------

``nabix gen`` runs lclayout on ``layout.sp`` with the technology in ``tech/sg13g2_hv.py``, then one
post-step in klayout.db.

- lclayout draws Metal1 flush with each contact. Its router spaces wires by their own width, and with
  0.26 pads around the contacts it set wires 0.16 from a pad. The post-step adds the 0.05 endcap of
  M1.c1 on whichever axis of a contact adds no M1.b fault.
- lclayout's float arithmetic leaves some edges a few nanometres off the 5 nm grid, and the post-step
  snaps them.
- The post-step adds the template bands and prBoundary, drops lclayout's net-name texts, labels each
  port once on Metal1 at a track crossing, and stretches any Metal1 island under M1.d.
- The venv runs Python 3.12 or newer. Under 3.11, ``hash(None)`` follows the object's address and
  lclayout's transistor keys hold a None, so the routing of the same placement changed from run to
  run.

hv_inv_x1
---------

One finger of each device. It is the receiver and the general inverter of the block. lclayout places
and routes it from ``layout.sp``, and ``placement.json`` holds its placement so that rebuilds are
identical. gen writes the placement it used to ``build/placements``, and ``make placements`` copies
a new one into the cell's folder.

hv_buf_x4
---------

The buffer drives the block's long row nets. A unit inverter (MN0, MP0, one finger each) drives the
output inverter (MN1, MP1, each 6 um in four fingers) through the inner net AN. Ports are A X VDD VSS.

The five gates of each row sit in one unbroken diffusion strip. The first stage's source shares its
column with the first output finger, and the two X drains lie between pairs of output fingers. With
one gate per pitch of 0.96 and the half pitch at each end that the outer contacts need, the cell is
six gate pitches, 12 sites (5.76 um). Five gates is the least for four output fingers and an input
stage, and no diffusion break is needed, so the template allows no narrower cell. The kit's
thin-oxide ``sg13g2_buf_4`` is 3.84 x 3.78, half the area, on its shorter row and thin oxide.

Sizing. A single-finger first stage keeps A at the load of ``hv_inv_x1`` (6.0 fF against 5.8 fF in
the typ Liberty), so the buffer loads its source like one more inverter. The first
stage then drives the output stage's four finger pairs, about four times its own gate, at the
customary fan-out of four, and the output stage sees about 0.2 pF / 23 fF, near 9, at the typical
load. A first stage of two fingers would shorten the inner edge but double A's load and add a gate
pitch (two sites).

At typ, with a 0.1 ns input into 0.2 pF, the delay is 519 ps rising and 430 ps falling (mean 475 ps),
and the output transitions are 0.77 ns and 0.32 ns. At slow the delays are 799 and 665 ps. The
figures are table entries of the committed Liberty, which ``make lib JOBS=2`` wrote on commit 39f8f92
and commit cad3343 added. Rise is the slower edge because the pMOS fingers are as wide as the nMOS
ones.

lclayout places and routes the cell in about 5 s. The committed ``placement.json`` is the placer's
own. A written placement with the same columns but other device names made the router join the two
halves of X through the drain diffusion of one finger instead of Metal1, and the post-step then found
no track crossing for the X pin, so that file was dropped.

hv_tie
------

A logic tie, so that an input held at a constant level is never wired to a rail. The pMOS (gate LO)
pulls HI up to VDD and the nMOS (gate HI) pulls LO down to VSS, one 1.50 finger each. Each output
reaches its rail through a channel, and no gate in the cell is wired to a rail.

The two devices share one gate column, with the poly cut between the rows. lclayout placed and routed
it in about 2 s, and ``placement.json`` holds that placement. One column is 4 sites (1.92), the same as
hv_inv_x1: a contacted gate needs 1.13 of Activ, and NW.c1 with the 0.29 NWell overhang keeps the
pMOS Activ 0.33 inside each side, so 1.79 is the least and 3 sites (1.44) are too few. The kit's tiehi
and tielo are the same width each, and hv_tie gives both levels in one cell.

Each device's gate is the other's output, so the pair must settle into its one working state.
``nabix lib`` solves its operating point with no node set, and at both corners it lands on HI at VDD
and LO at 0 V. Sign-off's logic check finds both outputs at their rails at typ and slow.

hv_aoi21_x2
-----------

Y = !((A1&A2)|B) at twice unit drive: every device has two fingers of 1.50 (schematic: W = 3 um,
ng = 2). A1 and A2 in series (inner node N1) and B alone pull Y down. A1 and A2 in parallel pull the
inner node P up, and B in series joins P to Y.

The gates sit in the order A1 A2 A2 A1 B B in both rows, so that each column carries one input and
both diffusions run unbroken:

=====  ===========================================
row    diffusion nodes, left to right
=====  ===========================================
nMOS   Y, N1, VSS, N1, Y, VSS, Y
pMOS   P, VDD, P, VDD, P, Y, P
=====  ===========================================

Every pMOS node is contacted, so the gate pitch stays 0.96 over the whole row, and six columns with
the half pitch at each end give 6.72 (14 sites), the least width for twelve fingers on this template.
The kit's ``sg13g2_a21oi_2`` is 3.84 wide on its thin-oxide row. ``placement.json`` holds this order,
and lclayout routed it in about 5 s with no M1.d mending. On a copy without the file,
lclayout's own placer found the same order (with the two fingers of some devices exchanged) and the same
width, also in about 5 s.

Drive. The name's x2 counts fingers per device. B's pull-down has twice the width of the inverter's
nMOS, while the A1-A2 stack and the B pMOS in series with the parallel A pair each drive about as much
as one finger. At typ, 0.1 ns and 0.04 pF (the x2 typical load), the specify delays are 0.418, 0.464
and 0.440 ns rising and 0.139, 0.145 and 0.092 ns falling for A1, A2 and B, against 0.202 and 0.087 ns
for hv_inv_x1 at its own 0.02 pF (``lib/nabix_hv_typ.lib`` of commit 87771ee, from ``make lib``).

The fault ``aoi21_a1_b_swapped`` swaps A1 and B on every device of both the layout netlist and the
CDL. A swap in ``layout.sp`` alone would fail lvs before logic runs, so the schematic carries it too,
as a wrong schematic would. drc and lvs then pass on the faulted copy, and sign-off's logic check
catches it at the first vector that tells A1 from B (A1 = 1, A2 = 0, B = 0, where Y must be 1). The
patch swaps the two nets in ``placement.json`` as well, so the faulted cell is routed on the stored
placement.

hv_oai21_x2
-----------

Y = !((A1|A2)&B) at twice unit drive, the dual of hv_aoi21_x2: every device has two fingers of 1.50
(schematic: W = 3 um, ng = 2). A1 and A2 in series (A1 at Y, inner node P) and B alone pull Y up.
A1 and A2 in parallel pull the inner node N down, and B in series joins N to Y, so B's nMOS, the
device that switches alone, sits next to the output.

The gates sit in the order A1 A2 A2 A1 B B in both rows, as in hv_aoi21_x2, with the rows' roles
exchanged:

=====  ===========================================
row    diffusion nodes, left to right
=====  ===========================================
nMOS   N, VSS, N, VSS, N, Y, N
pMOS   Y, P, VDD, P, Y, VDD, Y
=====  ===========================================

The cell is 6.72 wide (14 sites), the same as hv_aoi21_x2 and the least width for twelve fingers on
this template. ``placement.json`` holds this order, and lclayout routed it in about 6 s with no M1.d
mending. At typ, 0.1 ns and 0.04 pF (the x2 typical load) the specify delays are 0.454, 0.470 and
0.213 ns rising and 0.139, 0.147 and 0.136 ns falling for A1, A2 and B (``lib/nabix_hv_typ.lib`` of
commit 1edf81c, from ``make views``). B alone lifts Y through one pMOS, so it rises twice as fast as
A1 and A2 through two. The kit's ``sg13g2_o21ai_1`` is 2.40 x 3.78 (9.07 um2) on its thin-oxide row, and
``sky130_fd_sc_hvl__o21ai_1`` of the sky130 kit's high-voltage library is 3.36 x 4.07 (13.68 um2,
from the LEF of the public sky130_fd_sc_hvl library, which is not installed here).

hv_nor4_x2
----------

Y = !(A|B|C|D) at twice unit drive. Each input has two nMOS fingers of 1.50 from Y to VSS (schematic:
W = 3 um, ng = 2). The four pMOS in series are drawn as two chains of one 1.50 finger per input,
A at VDD and D at Y, which meet at Y in the middle of the row. Each chain's inner nodes are one
diffusion strip between its gates, so they need no contact and no wire, and the schematic lists the
two chains as they are drawn (MP0A to MP3B, W = 1.5 um each).

=====  ====================================================================
row    diffusion nodes, left to right (gates A B C D D C B A)
=====  ====================================================================
nMOS   VSS, Y, VSS, Y, VSS, Y, VSS, Y, VSS
pMOS   VDD, N1A, N2A, N3A, Y, N3B, N2B, N1B, VDD
=====  ====================================================================

Eight columns and the half pitch at each end give 8.64 (18 sites). lclayout routed the written
placement in about 8 s. At typ, 0.1 ns and 0.04 pF the specify delays are 0.893, 0.872, 0.813 and
0.740 ns rising and 0.104, 0.104, 0.101 and 0.095 ns falling for A, B, C and D (the same Liberty).
Four pMOS in series at two fingers make the rise eight times the fall, so the cell suits light loads
only, and into the study's 0.2 pF its tpLH is 3.16 ns at typ (``nabix sweep hv_nor4_x2 --point``).
The kit's ``sg13g2_nor4_1`` is 2.88 x 3.78 (10.89 um2). The sky130 kit's
high-voltage library has no four-input NOR; its widest NOR, ``sky130_fd_sc_hvl__nor3_1``, is 3.36 x
4.07 (13.68 um2).

hv_tap
------

An N+ tie in the NWell and a P+ tie with its own pSD, each a column of four contacts strapped to its
rail. The row template gives its clearances, the reason for its width and the tap pitch.

hv_fill
-------

One site with the rails and the template bands, for the gaps that the block leaves.

hv_nand2_x1
-----------

A two-input NAND, one finger of 1.5 um per device, two parallel pMOS and a stack of two nMOS (A at
the output), each row one strip of diffusion. lclayout routes it from ``placement.json`` in about 2
s. It is 6 sites wide, two gates at the 0.96 um pitch and half a pitch at each side. The library
needs it because ABC maps onto none of the three-input cells alone: with only the inverter, the
buffer and the NAND3 cells, its mapper matched no cell to a two-input cut and stopped on an
assertion, and the AND-OR-invert and the tie did not change that. With hv_nand2_x1 in the Liberty,
both mapping tests in ``tests/test_models.py`` map, and the dense block uses it for 64 of its 139
logic cells. At typ the Liberty gives 234 ps rise and 130 ps fall for B at 0.1 ns and 0.02 pF, and A
and B load 5.9 and 5.7 fF.

hv_nand3_x1
-----------

Rival 1a of the study: one finger of 1.5 um per device, three parallel pMOS and a stack of three nMOS
(A at the output). Each device row is one strip of diffusion (pMOS VDD A Y B VDD C Y, nMOS Y A N1 B N2
C VSS), which ``placement.json`` holds, and lclayout routes it in about 2 s. The cell is 8 sites wide:
three gates at the 0.96 um gate pitch and half a pitch at each side, the rule that also makes
``hv_inv_x1`` 4 sites, so no narrower cell holds three gates on this template.

For scale, ``sky130_fd_sc_hvl__nand3_1`` is 3.36 x 4.07 um (13.68 um2) and the kit's thin-oxide
``sg13g2_nand3_1`` 2.40 x 3.78 um (9.07 um2). The 0.45 um gates at a 0.96 um pitch and the 12-track
row for 1.5 um fingers make ours 19.35 um2.

At typ the Liberty gives 265 ps rise and 184 ps fall for the slowest input (C) at 0.1 ns and the x1
typical load of 0.02 pF (``nabix lib`` on the commit that adds the cell). Into the study's 0.2 pF, ten
times that load, the mean delay of the slowest input is 1378 ps at typ and 2256 ps at slow (the
stretch row ``nand3_x1_tpd``, bench ``nand3_x1_drive``), which is why the static CMOS rival that
drives the load is the x4. Its worst static current over the 8 held states is 0.033 nA at typ and
0.073 nA at slow (row ``nand3_x1_static``).

hv_nand3_x4
-----------

Rival 1b of the study. Each input drives four nMOS fingers in the series stack and four pMOS fingers
in parallel (schematic: three series nMOS and three parallel pMOS, each 6 um with ng = 4). The gates
of one input sit side by side and a poly bar in the channel between the device rows joins them, so
Metal1 alone can carry the output bus over the bars. The A group has its own diffusion island
because its shared node (VSS) differs from the B group's (N2).

lclayout's placer found no placement for these 24 devices in 10 minutes. From a written placement
file its router took 1 to 3 minutes and either failed its own LVS or left Metal1 0.14 um from the
VSS rail. The cell is therefore drawn by klayout.db in ``layout.py``, and ``nabix gen`` says so when
it builds it.

Sizing. The study loads each rival with 0.2 pF at 2.5 V. One finger per device (x1) would give about
0.18 mA of pull-up current and, by the estimate below, a rising delay near 1.4 ns, so the rival that
drives the load is the x4. The output currents at the start of each edge, and the delays they
predict as C (VDD/2) / I, are:

==============  ===========================  ==================  ======================
edge            current at start of edge     C (VDD/2) / I       schematic delay
==============  ===========================  ==================  ======================
falling         914 uA (stack, Y at VDD)     274 ps              352 ps (tpHL)
rising          728 uA (C low, Y at 0)       343 ps              484 ps (tpLH)
==============  ===========================  ==================  ======================

The currents are from bench ``nand3_x4_stack``, the delays from bench ``nand3_x4_drive`` (each input
switched in turn with the others high, 100 ps 10-90% ramps, slowest input), both on the schematic at
typ. The starting current overstates the mean current of an edge, so the simulated delays are 1.3
to 1.4 times the hand values. The mean delay is 418 ps on the schematic, and 418 ps (typ) and 675 ps
(slow) on the extracted netlist, where it is the stretch row ``nand3_x4_tpd``.
