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
Q2           npn13G2             Nx = 4                 C = Y, B = NB2, E = VSS
MP3, MP2     sg13_hv_pmos        4.5 um, ng = 3 each    VDD to N3 (gate X), N3 to NB2 (gate F)
MN3          sg13_hv_nmos        1.04 um                NB2 to VSS, gate F
MN2          sg13_hv_nmos        0.52 um                NB2 to VSS, gate X
FBI1         sg13_hv_pmos/nmos   1.04 um / 0.52 um      Y to F
FBI2         sg13_hv_pmos/nmos   0.52 um / 0.31 um      F to Y
===========  ==================  =====================  ========================================

All MOS devices have L = 0.45 um. The odd widths (1.04, 0.52, 0.31) are the nearest for which lclayout
computes an exact finger height.

Sizing
------

The sizes were chosen on the schematic at 2.5 V, 0.2 pF and typ with the bench
``benches/nand3_fcepd_drive.sp``, which switches each input in turn with the others high.

- Two fingers per logic-unit device, because X drives Q1's base, MP3 and MN2 and its fall starts
  every pull-down.
- Q1 with Nx = 2 rather than more, because its base capacitance loads X and its peak current stays
  well inside the card's 3 mA per emitter.
- Q2 with Nx = 4, so that its peak current keeps a margin towards the top of the study's 2.0 to
  3.3 V range.
- MP3 and MP2 with three fingers each, because their series current is Q2's base drive.
- FBI2 small enough that Q2 overrides it on the falling edge, and still able to lift Y past 0.9 VDD
  within a few nanoseconds.

``signoff sim signoff/hvlib.toml nand3_fcepd_drive --schematic --corner typ`` gives, on the commit
that adds this note:

========================================  ==========  =======================================
figure                                    value       against
========================================  ==========  =======================================
tpLH, slowest input                       270 ps
tpHL, slowest input                       314 ps
mean delay (``tpd_ps``)                   292 ps
Y from the input edge to 0.9 VDD          3.59 ns     FBI2 finishes the rising edge
V(NB2) while Y is held high (10 ns)       10 mV       Q2 stays off
peak Ic of Q1                             3.68 mA     6 mA for Nx = 2
peak Ic of Q2                             7.21 mA     12 mA for Nx = 4
========================================  ==========  =======================================

At the slow corner (``--corner slow``) the same bench gives 463 ps mean delay, 5.38 ns to 0.9 VDD
and peak currents of 2.07 and 3.52 mA. On the extracted netlist, ``signoff run`` reports the stretch
row ``nand3_fcepd_tpd`` as 316 ps (typ) and 505 ps (slow).

Layout
------

The block is 22.08 x 13.86 um (306.03 um2, sign-off's area figure).

- The MOS part is one row of the template, flipped so that its VSS rail faces the HBTs. It holds
  three lclayout subcells from ``layout.sp`` (``_lu`` the logic unit, ``_nb`` MP3, MP2, MN3 and MN2,
  ``_fb`` FBI1 and FBI2) between two ties drawn as in ``hv_tap``. ``placement.json`` keeps their
  placements.
- Q1 and Q2 come from the kit's ``SG13_dev`` PCell, run in KLayout with the parameters of
  ``hbt.py``. They sit side by side above the row, 0.46 um from its VSS edge (pSD.j1 to the row's
  nMOS gates, TGO.b to the HBT's substrate ring). Each ring gets contacts along its lower side,
  strapped on Metal1 to the VSS rail.
- ``hbt.py`` wires the nets on Metal2 (vertical) and Metal3 (horizontal). X, NB2, F and Y run on
  Metal3 tracks over the row, VDD reaches Q1's collector over the top of the block, and Q2's
  emitter drops to the VSS rail.
- Every port is a Metal2 pin at the lower edge of the block, on the 0.48 um Metal2 grid.

The PCell's texts stay in the layout. The kit's DRC deck recognises an npn13G2 by its ``npn13G2``
and ``E`` texts, and without them it applies the ContBar and nSD:block rules of plain Activ to the
device.

Checks
------

``signoff run signoff/hvlib.toml`` passes drc, lvs, pex, lef, original and logic for the block.
LVS compares each npn13G2's emitter count: the fault ``fcepd_nx_changed`` (Q2 drawn with Nx = 3)
fails lvs, as does ``fcepd_mn3_removed`` (MN3 taken out of ``layout.sp``), while the schematic
stays as drawn.
