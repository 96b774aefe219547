bc_nand3_fcepd
==============

``bc_nand3_fcepd`` is rival 4 of the study, the FC-EPD-BiCMOS three-input NAND of Y.-K. Tseng,
K.-H. Cheng and C.-Y. Wu, "Feedback-Controlled Enhance-Pull-Down BiCMOS for Sub-3-V Digital
Circuit" (section II). It is an HBT block (LEF ``CLASS BLOCK``) with its wells and substrate tied
inside, and ports ``A B C Y VDD VSS``.

Circuit
-------

A CMOS logic unit makes X = !(A&B&C). Q1 (collector VDD, base X, emitter Y) pulls Y up to about
VDD - Vbe. Q2 (collector Y, base NB2, emitter VSS) pulls Y down. MP3 (gate X) and MP2 (gate F) in
series feed NB2 from VDD, so Q2's base current does not lose a Vbe. FBI1 inverts Y into F. Once Y is
low, F turns MP2 off and MN3 on, which empties Q2's base. FBI2 inverts F back onto Y, so Y reaches
VDD after Q1 stops near VDD - Vbe and is held at VSS after Q2 turns off.

We added MN2 (gate X) from NB2 to VSS, as the other two rivals have. Without it NB2 floats whenever
Y is high, because MP3 is off with X high and MN3 is off with F low (design review R1). With MN2 the
base network is a NOR of X and F.

===========  ==================  =====================  ========================================
device       kind                size                   connection
===========  ==================  =====================  ========================================
MP1A..MP1C   sg13_hv_pmos        3 um, ng = 2 each      VDD to X, gates A, B, C
MN1A..MN1C   sg13_hv_nmos        3 um, ng = 2 each      series stack X to VSS, gates A, B, C
Q1           npn13G2             Nx = 2                 C = VDD, B = X, E = Y
Q2           npn13G2             Nx = 2                 C = Y, B = NB2, E = VSS
MP3, MP2     sg13_hv_pmos        1.5 um each            VDD to N3 (gate X), N3 to NB2 (gate F)
MN3          sg13_hv_nmos        1.04 um                NB2 to VSS, gate F
MN2          sg13_hv_nmos        0.52 um                NB2 to VSS, gate X
FBI1         sg13_hv_pmos/nmos   0.78 um / 1.56 um      Y to F, nMOS in 2 fingers
FBI2         sg13_hv_pmos/nmos   12 um / 0.78 um        F to Y, pMOS in 8 fingers
===========  ==================  =====================  ========================================

All MOS devices have L = 0.45 um. The odd widths (1.04, 0.78, 0.52) are the nearest for which lclayout
computes an exact finger height. FBI1's pMOS and FBI2's nMOS are wider than the sizing run below
chose, so that Y holds its rail on a light load (Light loads, below).

Everything below the logic unit is the FC-EPD driver, one shared part that every FC-EPD gate takes
unchanged (``parts/fcepd_driver``; the plan, "Logic unit and driver"). Its schematic is
``fcepd_driver.cdl``, a subcircuit from X to Y. The gate's own ``schematic.cdl`` holds the logic unit
and places the driver as one instance, ``XDRIVER X Y VDD VSS fcepd_driver``; ``nabix gen`` flattens
it into ``bc_nand3_fcepd.cdl``, which LVS, the benches and the report read, and ``make views``
commits that file. Its devices and inner nets keep the driver's names, and a name that the gate uses
as well stops the build.

The gate is characterised and meant for input transitions up to 0.5 ns (Library views, Tables),
and its Liberty sets no limit above that. With a straight ramp of 100 ns on C, A = B = 1, at
fast_3v3, Y crossed 50% once on both edges, into 10 fF and into 0.2 pF; the run is named there.

Sizing
------

The logic unit, Q1 and Q2 are shared with the other BiCMOS rivals and were sized first on the
schematic at 2.5 V, 0.2 pF and typ with the bench ``benches/nand3_fcepd_drive.sp``:

- Two fingers per logic-unit device, because X drives Q1's base, MP3 and MN2 and its fall starts
  every pull-down.
- Q1 with Nx = 2 rather than more, because its base capacitance loads X and its peak current stays
  near the card's 3 mA per emitter.
- Q2 with Nx = 4 at first, so that its peak current kept a margin towards the top of the study's 2.0
  to 3.3 V range. The shared-parts run below then chose Nx = 2 for all three rivals.

The devices of FC-EPD's own (FBI1, FBI2, MP2, MP3, MN3 and MN2) were then sized for the toggle rate
that the rival reports, the rail-to-rail one, within the plan's budget of 20 um of total gate width.
With the first sizes (FBI2 at 0.52 um) Y rose to VDD - Vbe through Q1 in a few hundred picoseconds
and FBI2 then took 3.7 ns to bring it within 10% of VDD, so the toggle rate was 132 MHz. The sizing
run ``build/venv/bin/python benches/nand3_fcepd_sizing.py 4`` measures each candidate on the
schematic with the sweep's own delay point and toggle search at typ, 2.5 V and 0.2 pF, the slowest
input, and the static current from a transient hold at typ (2.5 V) and slow (2.25 V). A device
wider than 1.5 um is split into equal fingers. The run on commit c802521 gave:

=====  =====  =====  =====  =====  =====  =====  =====  ======  ===========  ==========  ==================  =================
MF2P   MF2N   MF1P   MF1N   MP2    MP3    MN3    MN2    total   toggle rate  mean delay  settle rise / fall  static typ / slow
um     um     um     um     um     um     um     um     um      MHz          ps          ns                  nA
=====  =====  =====  =====  =====  =====  =====  =====  ======  ===========  ==========  ==================  =================
0.52   0.31   1.04   0.52   4.5    4.5    1.04   0.52   12.95   132.5        292         3.69 / 0.35         0.109 / 0.629
1.04   0.31   1.04   0.52   4.5    4.5    1.04   0.52   13.47   211.9        292         2.26 / 0.35         0.109 / 0.629
2.08   0.31   1.04   0.52   4.5    4.5    1.04   0.52   14.51   326.9        292         1.46 / 0.35         0.109 / 0.629
3.12   0.31   1.04   0.52   4.5    4.5    1.04   0.52   15.55   383          292         1.22 / 0.35         0.109 / 0.629
4.5    0.31   1.04   0.52   4.5    4.5    1.04   0.52   16.93   425.5        292         1.10 / 0.35         0.109 / 0.629
3.12   0.31   1.04   1.04   4.5    4.5    1.04   0.52   16.07   431.8        290         1.09 / 0.34         0.109 / 0.629
3.12   0.31   0.52   1.04   4.5    4.5    1.04   0.52   15.55   434.9        290         1.08 / 0.34         0.109 / 0.622
4.5    0.31   1.04   1.04   3      3      1.04   0.52   14.45   512.3        297         0.89 / 0.39         0.101 / 0.595
6      0.31   1.04   1.04   3      3      1.04   0.52   15.95   560          298         0.82 / 0.39         0.101 / 0.595
6      0.31   1.04   1.04   4.5    4.5    1.04   0.52   18.95   535.3        290         0.86 / 0.34         0.109 / 0.629
7.5    0.31   1.04   1.04   3      3      1.04   0.52   17.45   584.6        298         0.78 / 0.39         0.101 / 0.595
6      0.52   1.04   1.04   3      3      1.04   0.52   16.16   553.9        298         0.83 / 0.39         0.101 / 0.596
6      0.31   1.04   1.04   3      3      2.08   0.52   16.99   544.4        299         0.84 / 0.39         0.101 / 0.595
6      0.31   1.04   1.04   1.5    1.5    1.04   0.52   12.95   586.6        348         0.78 / 0.55         0.0978 / 0.562
9      0.31   1.04   1.04   3      3      1.04   0.52   18.95   610.1        298         0.77 / 0.39         0.101 / 0.595
7.5    0.31   0.52   1.56   3      3      1.04   0.52   17.45   689          297         0.71 / 0.39         0.101 / 0.588
7.5    0.31   1.04   1.04   2.25   2.25   1.04   0.52   15.95   598.7        311         0.77 / 0.44         0.0983 / 0.579
9      0.31   1.04   1.56   2.25   2.25   1.04   0.52   17.97   694.8        311         0.67 / 0.44         0.0983 / 0.579
10.5   0.31   1.04   1.04   2.25   2.25   1.04   0.52   18.95   656.9        312         0.74 / 0.44         0.0983 / 0.579
9      0.31   1.04   1.04   1.5    1.5    1.04   0.52   15.95   669.2        349         0.73 / 0.55         0.0978 / 0.562
12     0.31   1.04   1.04   1.5    1.5    1.04   0.52   18.95   766.5        350         0.73 / 0.55         0.0978 / 0.562
12     0.31   0.52   1.56   1.5    1.5    1.04   0.52   18.95   803.9        350         0.64 / 0.56         0.0978 / 0.554
10.5   0.31   0.52   2.08   1.5    1.5    1.04   0.52   17.97   780.5        349         0.60 / 0.56         0.0978 / 0.554
12     0.31   1.04   1.56   1.5    1.5    1.04   0.52   19.47   798.8        350         0.64 / 0.56         0.0978 / 0.562
10.5   0.31   0.52   1.56   2.25   2.25   1.04   0.52   18.95   743.8        312         0.66 / 0.44         0.0983 / 0.572
9      0.31   0.52   1.56   3      3      1.04   0.52   18.95   712.9        298         0.69 / 0.39         0.101 / 0.588
12     0.31   0.52   1.56   1.5    1.5    0.52   0.52   18.43   796.9        348         0.63 / 0.55         0.0978 / 0.554
=====  =====  =====  =====  =====  =====  =====  =====  ======  ===========  ==========  ==================  =================

Every candidate still lets Q2 take Y within 10% of VSS against FBI2 at the slow corner and 2.0 V,
and every static current is far below the 100 nA of the specification. A wide FBI2 finishes the
rise sooner, a strong FBI1 nMOS turns FBI2 on sooner, and small MP2 and MP3 load X and F less, so
the rise gains while the fall loses some base drive. We took the fastest candidate, 803.9 MHz on the
schematic: FBI2 12 um / 0.31 um, FBI1 0.52 um / 1.56 um, MP2 and MP3 1.5 um, MN3 1.04 um and MN2
0.52 um, 18.95 um in all. Its mean delay is 350 ps against 292 ps of the first sizes, because the
smaller MP2 and MP3 feed Q2's base less.

On the extracted netlist of the rebuilt layout, with Q2 still at Nx = 4, ``signoff sim
signoff/hvlib.toml BENCH --corner C`` on commit c802521 gave:

========================================  ==========  ==========  =============================
figure                                    typ         slow        bench
========================================  ==========  ==========  =============================
tpLH / tpHL, slowest input                247 / 516   372 / 886   ``nand3_fcepd_drive``
mean delay                                382 ps      629 ps      ``nand3_fcepd_drive``
Y from the input edge to 0.9 VDD          0.48 ns     0.76 ns     ``nand3_fcepd_drive``
peak Ic of Q1 / Q2                        3.2 / 4.2   1.9 / 2.1   ``nand3_fcepd_drive``, mA
worst static current of 8 states          0.095 nA    0.55 nA     ``nand3_fcepd_static``
V(NB2) from 2 ns after Y falls            0.0002 mV   2.8 mV      ``nand3_fcepd_q2``
V(NB2) through a 10 us high hold          176 mV      171 mV      ``nand3_fcepd_q2``
========================================  ==========  ==========  =============================

The slow corner runs at its own 2.25 V. ``make sweep`` on commit 6d6ce82 gave the rebuilt block's
rail-to-rail toggle rate at 0.2 pF, slowest input (C), on the extracted netlist:

=====  ==========  ==========  ==========
VDD    2.0 V       2.5 V       3.3 V
=====  ==========  ==========  ==========
typ    505.9 MHz   756.6 MHz   1002 MHz
slow   356.6 MHz   531.3 MHz   758.9 MHz
=====  ==========  ==========  ==========

With the first sizes the same sweep gave 126.9 MHz at typ and 103 MHz at slow (2.5 V, commit
98d1878). The mean supply current at 50 MHz and 2.5 V rose from 39.0 uA to 84.0 uA at typ, because
the wide FBI2 conducts against Q2 until FBI1 turns it off on each fall.

Shared parts
------------

Q1 and Q2 are the same in the three BiCMOS rivals, and one run chose their emitter counts for all
three (the plan, Circuits, the paragraph on shared parts). ``build/venv/bin/python
benches/shared_parts.py 4`` runs every pair of Nx from 1 to 4 on the three schematics at typ, 2.5 V
and 0.2 pF, each rival with its logic unit and its own devices as drawn. For each rival it records
the toggle rate that the rival reports (rail to rail for FC-EPD, own swing for conv and QC) from the
sweep's own search on the slowest input, the mean delay of that input, and the peak collector
current of both HBTs over the delay points of every input. ``nabix/parts.py`` then admits the pairs
where no HBT of any rival peaks at more collector current per emitter than in the pair as drawn
before the run, (2, 4), whose worst is QC's Q1 at 11.2 mA, and takes the admitted pair with the
highest geometric mean of the three rates. The card's valid range, 3 mA per emitter, cannot be the
bar: only (4, 4) meets it, at 2.89 mA, and it is the slowest pair of the grid (design review G1).
The run on commit 7a2a453 (``reports/shared_parts.csv``, 614 transient runs, 2 minutes on 4
threads) gave:

.. include:: shared_parts.rst

(2, 2) is chosen at 1007 MHz, against 874 MHz as drawn, and it is clear of the next admitted pair's
bracket: (2, 3) reaches 985 MHz, with 1006 MHz as the geometric mean of its upper brackets. The pairs
with Q2 at Nx = 1 are faster still at Q1 = 1 or 2, but FC-EPD's Q2 then peaks at 6.8 mA. From (2, 4)
to (2, 2) on the schematic, FC-EPD's rate rises from 803.9 to 862.5 MHz and its mean delay falls from
350 to 298 ps; QC gains most, from 618.7 to 852.6 MHz (38%), and conv least, from 1341 to 1388 MHz. The
three rivals carry (2, 2) since commit 324ebf8: their CDLs, ``hbt.py`` files (here the driver's
``part.py``) and layouts, and the Liberty, Verilog models, LEF and placements built from them.
The blocks' outlines did not change, because the row is wider than the two HBTs side by side.

On the extracted netlist, with Q2 at Nx = 2, ``signoff run signoff/hvlib.toml`` on commit 0d6304e
(each corner at its own supply) and ``make sweep`` on commit 5a1d608 (2.5 V at both corners) give,
beside the figures with Nx = 4 of the tables above:

========================================  ================  ===============  =================================
figure                                    typ               slow             with Nx = 4 (typ; slow)
========================================  ================  ===============  =================================
tpLH / tpHL, slowest input (ps)           247 / 407         372 / 693        247 / 516; 372 / 886
mean delay (ps), ``nand3_fcepd_drive``    327               532              382; 629
peak Ic of Q1 / Q2 (mA)                   4.3 / 5.9         1.8 / 2.9        3.2 / 4.2; 1.9 / 2.1
worst static current of 8 states (nA)     0.095             0.53             0.095; 0.55
V(NB2) from 2 ns after Y falls (mV)       0.0001            4.6              0.0002; 2.8
V(NB2) through a 10 us high hold (mV)     120.5             116.6            176; 171
mean delay at 2.5 V, ``make sweep`` (ps)  328               449              382; 522
toggle rate at 2.0 / 2.5 / 3.3 V (MHz)    605 / 830 / 1098  476 / 653 / 876  506 / 757 / 1002; 357 / 531 / 759
========================================  ================  ===============  =================================

Every FC-EPD row still holds at both corners, and the hold's V(NB2) has more margin to the 300 mV
limit than before. Q2 with two emitters peaks at 2.95 mA per emitter at typ (5.9 mA), just inside
the card's valid range of 3 mA per emitter.

Before the pair changed, the driver was split out at (2, 4): ``make cell CELL=bc_nand3_fcepd`` on
commit de33451 wrote a GDS byte for byte equal to the one built without the split (commit 615c33b),
so its extracted netlist was equal too. ``signoff run signoff/hvlib.toml --only lvs,spec`` on
commit e15d5c5, whose cells are those of de33451, passed lvs for all 24 items and gave every FC-EPD row the figure of CI's run on 615c33b:
static 0.553 nA, V(NB2) after a fall 2.83 mV and through the hold 175.7 mV, mean delay 381.7 ps and
the sweep point's mean delay 382.1 ps, with Q2 not saturated. Every figure was equal, well within
the 1% asked of the split.

Light loads
-----------

After Q2 has pulled Y low, FBI1 raises F. F turns MN3 on, which empties NB2 and lets Q2 go, while
FBI2's 12 um pMOS stays on until F is within one pMOS threshold of VDD. FBI2's nMOS must hold Y low through that
window, and the faster F rises the shorter the window is. With FBI1's pMOS at 0.52 um and FBI2's
nMOS at 0.31 um, the sizes of the sizing run, the pMOS wins on a light load: Y climbs past FBI1's trip
point, F falls back, MP2 and MP3 feed NB2 again and Q2 pulls Y down, a loop of about 1 GHz that
draws milliamperes. Both devices are therefore 0.78 um, and the devices that differ from the other
rivals total 19.68 um, within the 20 um budget. The race lasts well under a nanosecond, and with the
narrow pair a step bound of 2 ps steps over it at typ with nothing on Y while 1 ps and finer show it,
so the light-load benches below run every edge at a bound of 1 ps.

Each FC-EPD gate has a light-load bench (``nand3_fcepd_light``, ``aoi21_fcepd_light``,
``oai21_fcepd_light``, ``nor4_fcepd_light``). It drives five copies of the gate from the same inputs,
with nothing, 10 fF, 20 fF, 50 fF and 0.2 pF on Y, through every arc of the gate's Liberty with each
side state, one edge at a time from a power-up into a Y-high state. The edges run twice: first at a
1 ps bound, each held 8 ns where Y is low and 5 ns where it is high, and then with 2 us holds at a
10 ns bound. ``python -m nabix.light``, the bench's post script, reads both runs and prints, for each
load, Y's largest peak-to-peak over the last 3 ns of a short hold or the last 100 ns of a long one,
and Y's largest distance from the state's rail at the end of a hold. It fails where a run ends
early, an arc is missing or two inputs move into one hold. The locked rows
``VARIANT_light_ringing`` and ``VARIANT_light_level`` hold the worst of all loads to 50 mV and 10%
of VDD.

Worst peak-to-peak of Y (mV) and worst distance from the rail (% of VDD) over all five loads, from
``signoff run signoff/hvlib_corners.toml`` on the working tree that became commit 91accf7 (the
driver as committed there), each corner at its own supply:

=================  ==============  ==============  ==============  ==============  ==============  ==============
gate               typ             slow            fast            typ_3v3         slow_3v3        fast_3v3
=================  ==============  ==============  ==============  ==============  ==============  ==============
bc_nand3_fcepd     0.855 / 0.034   2.89 / 0.024    1.04 / 0.038    1.64 / 0.05     1.3 / 0.042     1.59 / 0.048
bc_aoi21_fcepd     0.878 / 0.035   2.66 / 0.042    1.39 / 0.051    2.01 / 0.061    1.31 / 0.044    1.32 / 0.04
bc_oai21_fcepd     1.01 / 0.04     2.73 / 0.027    1.47 / 0.054    1.76 / 0.053    1.53 / 0.051    1.81 / 0.055
bc_nor4_fcepd      0.861 / 0.034   14.8 / 0.033    1.24 / 0.045    1.69 / 0.051    1.65 / 0.055    1.51 / 0.046
=================  ==============  ==============  ==============  ==============  ==============  ==============

The same decks with the bound halved to 0.5 ps (``signoff sim`` of a copy of each deck at typ,
typ_3v3 and fast_3v3) read 1.3 to 2.1 mV and 0.05 to 0.06%, so no verdict changed. The fault
``fcepd_fbi_narrow`` (Checks, below) puts the narrow pair back into the layout, and with it the gate
rings at typ with nothing on Y. Into 0.2 pF the driver is a little slower than with the narrow pair:
``make sweep`` on the same tree gives 816.2 MHz rail to rail at typ and 2.5 V (829.9 MHz with the
narrow pair) and 553.7 MHz at slow and 2.25 V (574.5 MHz), and bc_nand3_fcepd still toggles fastest
rail to rail of the five rivals at all six corners (``reports/corners/study.md``). V(NB2) through the
10 us hold is at most 189.3 mV (typ_3v3), against 300 mV.

Layout
------

The block is 24.00 x 13.86 um (332.64 um2, sign-off's area figure), 1.92 um wider than with the first
sizes because FBI2's eight fingers outgrow the four fingers that MP2 and MP3 gave up.

- The MOS part is one row of the template, flipped so that its VSS rail faces the HBTs. It holds
  three lclayout subcells between two ties drawn as in ``hv_tap``: ``_lu``, the logic unit, from the
  gate's own ``layout.sp``, and the driver's ``_nb`` (MP3, MP2, MN3 and MN2) and ``_fb`` (FBI1 and
  FBI2) from ``parts/fcepd_driver/layout.sp``. ``hbt.py`` names the logic unit and the driver
  (``DRIVER = "fcepd_driver"``), and gen places the driver's subcells right of the gate's, draws
  its HBTs with the Nx of its ``part.py`` and calls its ``wire``. The gate's ``placement.json``
  keeps the logic unit's placement and the driver's own keeps its two; each subcell is named after
  the gate in the block (``bc_nand3_fcepd_nb``), so that two gates in one GDS never share a cell
  name.
- Q1 and Q2 come from the kit's ``SG13_dev`` PCell, run in KLayout with the parameters of
  ``hbt.py``. They sit side by side above the row, 0.46 um from its VSS edge (pSD.j1 to the row's
  nMOS gates, TGO.b to the HBT's substrate ring). Each ring gets contacts along its lower side,
  strapped on Metal1 to the VSS rail.
- The driver's ``wire`` routes the nets on Metal2 (vertical) and Metal3 (horizontal), with the wiring
  that the three BiCMOS blocks share in ``nabix/hbt.py``. X, NB2, F and Y run on Metal3 tracks over the row,
  VDD reaches Q1's collector over the top of the block, and Q2's emitter drops to the VSS rail, with
  a Metal2 jog where the row reaches past Q2. Moving the shared part out left the GDS unchanged (an
  XOR of every layer before and after was empty).
- X, NB2 and F carry a Metal3 text in the top cell, because sign-off probes only nets named there
  when it simulates a faulted layout. They are not pins, so the LEF has no more than the six ports.
- Every port is a Metal2 pin at the lower edge of the block, on the 0.48 um Metal2 grid.

The PCell's texts stay in the layout. The kit's DRC deck recognises an npn13G2 by its ``npn13G2``
and ``E`` texts, and without them it applies the ContBar and nSD:block rules of plain Activ to the
device.

Checks
------

``signoff run signoff/hvlib.toml`` passes drc, lvs, pex, lef, original and logic for the block, and
its rows ``nand3_fcepd_static``, ``nand3_fcepd_q2_off_fall``, ``nand3_fcepd_q2_off_hold``,
``nand3_fcepd_q2_after_fall``, ``nand3_fcepd_light_ringing`` and ``nand3_fcepd_light_level`` at both
corners. Its faults stage runs these patches on a copy, each on
the shared driver in ``parts/fcepd_driver`` and each building ``bc_nand3_fcepd`` alone
(``make cell CELL=bc_nand3_fcepd``):

===================================  ======================================  ==================================
fault                                patch                                   must fail
===================================  ======================================  ==================================
``fcepd_nx_changed``                 Q2 drawn with Nx = 3 in ``part.py``,    lvs
                                     one more than the chosen pair
``fcepd_mn3_removed``                MN3 out of the driver's ``layout.sp``   lvs
``fcepd_mn3_removed_q2_off_fall``    the same                                ``spec:nand3_fcepd_q2_off_fall``
``fcepd_mn3_removed_q2_after_fall``  the same                                ``spec:nand3_fcepd_q2_after_fall``
``fcepd_fbi1_cut``                   FBI1's drains on a net of their own,    ``spec:nand3_fcepd_static``
                                     in the driver's ``layout.sp``
``fcepd_fbi_narrow``                 FBI1's pMOS at 0.52 um and FBI2's nMOS  ``spec:nand3_fcepd_light_ringing``
                                     at 0.31 um in the driver's
                                     ``layout.sp``
===================================  ======================================  ==================================

The schematic stays as drawn in each: a patch to ``layout.sp`` or ``part.py`` leaves
``fcepd_driver.cdl`` and the gate's flat CDL as they are. The static bench starts from 0 V with the supply ramping up
(``uic``), because with FBI1 cut F has no DC path, and an operating point at slow stopped with
"timestep too small" (singular matrix at ``xdut.f``). Its transient holds F where the power-up
leaves it.
