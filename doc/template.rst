Row template
============

The hv rows hold thick-oxide devices (``sg13_hv_nmos`` and ``sg13_hv_pmos``, L = 0.45 um) between a
VSS rail at the bottom and a VDD rail at the top. Every number below lives once, in
``tech/sg13g2_hv.py``; this note gives the rule of the SG13G2 Layout Rules that sets each one and the
slack left against it. Dimensions are in um. Rule values carry the name of their rule there (``Cnt_a``
for Cnt.a, ``M1_c1`` for M1.c1), and the block flow reads the template from ``build/gen/template.tcl``,
which ``nabix gen`` writes from the same file.

The template does not abut ``sg13g2_stdcell``: the kit's rows are 3.78 high and thin-oxide, so the hv
cells have their own site, ``HvSite``, in ``lef/hv_site.lef``.

Grid, row and rails
-------------------

=========================  ======  =====================================================  =====
number                     value   set by                                                 slack
=========================  ======  =====================================================  =====
site width                 0.48    Metal2 pitch of the kit's technology LEF               --
row height                 5.04    12 Metal1 tracks of 0.42; holds two 1.50 fingers,      0.16
                                   two 0.32 rail clearances and the 1.24 NW.c1 + NW.d1
                                   gap between the device rows
gate pitch                 0.96    Cnt.a + 2 Cnt.f + Gat.a3 = 0.83                        0.13
gate length                0.45    Gat.a3 (nMOS, 0.45) and Gat.a4 (pMOS, 0.40)            0 and 0.05
rail width (Metal1)        0.30    widest rail that keeps M1.b (0.18) rather than M1.e    0.01
                                   (0.22, over 0.30) to a wire on the first track (0.42)
Activ to rail centre       0.32    a 0.26 contact pad at 0.47 stays 0.19 off the rail     0.01
                                   (M1.b); gate ends of flipped rows 0.28 apart (Gat.b)   0.10
finger width               1.50    row height; lclayout needs W x 1e-6 / 1e-9 to come     --
                                   out an exact integer, which 1.56 does not
pin crossing               --      a Metal2 column (x = k 0.48) meets a Metal1 row        --
                                   (y = k 0.42), so one Via1 lands on each pin
=========================  ======  =====================================================  =====

The rails are centred on the cell edges and overhang the box by half their width, so abutted and
flipped rows share them. Cells use GatPoly and Metal1 only and leave Metal2 and above to the router.

Wells, implant and thick oxide
------------------------------

Each cell draws three bands and the boundary (prBoundary, 189/0). The bands overhang the box where a
lone cell needs it, and overlap (merge) with the same band of a neighbour or of the flipped row.

=========================  ======  =====================================================  =====
number                     value   set by                                                 slack
=========================  ======  =====================================================  =====
NWell and pSD edge         2.52    NW.d1 (0.62) from nMOS Activ at 1.82                   0.08
                                   NW.c1 (0.62) to pMOS Activ at 3.22                     0.08
                                   pSD.j1 (0.40) from the nMOS gate                       0.30
                                   pSD.i1 (0.40) around the pMOS gate                     0.30
NWell past the sides       0.29    NW.c1 (0.62) around pMOS Activ, which ends 0.33        0
                                   inside the side; NW.e1 (0.62) around the N+ tie
NWell past the VDD edge    0.35    NW.c1 and NW.e1 (0.62) above Activ at 4.72             0.05
pSD past the VDD edge      0.13    pSD.i1 (0.40) above the pMOS gate at 4.72              0.05
pSD at the sides           0       pSD.i1 to the first gate, 0.735 inside                 0.335
ThickGateOx past every     0.20    TGO.a (0.27) over Activ, 0.32 inside                   0.25
side                               TGO.c (0.34) over the gate                             0.18
                                   TGO.f (0.86) across one lone site, 0.48 + 0.40         0.02
=========================  ======  =====================================================  =====

ThickGateOx covers the whole row, so TGO.b, TGO.d and TGO.e never arise between cells. A lone
one-site cell stays clean through the overhangs: ThickGateOx is 0.88 wide (TGO.f), NWell 1.06
(NW.a) and its pSD band 0.48 by 2.65 (pSD.a, pSD.k).

A flipped neighbour row meets a cell at a rail. At VDD the two NWell and pSD bands overlap, and the
pMOS Activ of the two rows are 0.64 apart. At VSS the nMOS Activ are 0.64 apart and the gate ends
0.28 (Gat.b).

DigiBnd
-------

We use no DigiBnd. The digital-design section of the layout rules lets cells under DigiBnd use 0.31
for NW.c1, NW.d1 and 0.24 for NW.e1, NW.f1, but the HBT blocks are not digital, and one rule set
must serve every row cell and every block (design review D3). With the full values the gap between
the device rows is bound by NW.c1 + NW.d1 (1.24) rather than pSD.i1 + pSD.j1 (0.80), which costs
one Metal1 track of row height (5.04 rather than 4.62). In exchange a row cell may sit beside an
HBT block with no halo beyond the routing keep-out.

Taps
----

Row cells are tapless. ``hv_tap`` (three sites, 1.44) holds an N+ tie in the NWell and a P+ tie under
its own pSD, each a column of four contacts strapped to its rail. Above the NWell edge the tap draws
the pSD band too, with a hole around the N+ tie. Without it, the 0.13 pSD overhang of a flipped row
above would end over the tap as a strip narrower than pSD.a, which is why the tap is three sites
wide rather than two. The ties keep these distances.

=========================  ======  =====================================================  =====
distance                   value   set by                                                 slack
=========================  ======  =====================================================  =====
P+ tie to NWell            0.70    NW.f1 (0.62)                                           0.08
N+ tie inside NWell        0.62    NW.e1 (0.62) at the VDD edge, with the 0.35 overhang   0
                                   and 0.86 at the sides
tie pSD to the flipped     0.54    pSD.j1 (0.40) and pSD.d (0.18), the tie's pSD ends     0.14
row's nMOS gate                    0.22 above the VSS edge
tie pSD to a neighbour's   1.205   pSD.j1 (0.40), sideways                                0.805
nMOS gate
N+ tie to the pSD hole     0.10    pSD.d1 (0.03)                                          0.07
pSD beside the hole        0.47    pSD.a (0.31)                                           0.16
pSD above the hole         0.35    pSD.a (0.31)                                           0.04
=========================  ======  =====================================================  =====

LU.a and LU.b allow 20 um from any P+ or N+ Activ to its tie. The block places ``hv_tap`` with
OpenROAD's ``tapcell`` at a distance of 15.36 (``tap_distance``) in a checkerboard and at both ends
of every row. In the block of ``make block`` the taps of a row lie at most 30.24 um apart (CI on
commit 4786636), so no device is farther than 15.2 um from a tie in its own row. That leaves 4.8 um
of margin, and sign-off's routed check runs the kit's LU rules on the whole block.

Fill
----

``hv_fill`` is one site wide and holds only the rails and the bands. Alone it is clean through the
overhangs given above, and sign-off's abutment check places it beside every row cell in every flip.

Density
-------

The dense block (``make dense``) is placed on these rows with the same tap policy at 70% utilisation.
On commit 05fd25c its 139 logic cells take 2370.8 um2 of a 3193.3 um2 core, 74.2%, and 83.6% with
the 41 taps and endcaps (the counts of ``make dense`` times the LEF areas of the row cells, which
is also the figure that ``block/dense.tcl`` prints). It routes with no DRC violation and passes
sign-off's routed check.

Trial runs of ``block/dense.tcl`` with the utilisation raised (not committed, on the same netlist)
placed and routed cleanly up to 77% (77.5% by logic cells, 87.2% with taps). At 78% the global
placer stops with 106% of the free area taken. The cause is the row height, not pin access or the
taps: ``initialize_floorplan`` rounds a square core down to whole 5.04 um rows, and for a block of
this size one row is about 9% of the core, so the 78% core has ten rows where the 77% core has
eleven. A larger block, or a core of fixed rows and a free width, would pack closer.
