from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# KIT
kit = "ihp-sg13g2"
db_unit = 1e-9
nm = 1
drawing_grid = 5 * nm

# GDS LAYERS (SG13G2 layer table)
activ = (1, 0)
gatpoly = (5, 0)
cont = (6, 0)
psd = (14, 0)
nwell = (31, 0)
thickgateox = (44, 0)
prboundary = (189, 0)
metal1 = (8, 0)
metal1_pin = (8, 2)
metal1_text = (8, 25)
via1 = (19, 0)
metal2 = (10, 0)
metal2_pin = (10, 2)
metal2_text = (10, 25)
via2 = (29, 0)
metal3 = (30, 0)
metal3_pin = (30, 2)
metal3_text = (30, 25)
via3 = (49, 0)
metal4 = (50, 0)
metal4_pin = (50, 2)
metal4_text = (50, 25)
metal5 = (67, 0)
metal5_pin = (67, 2)
metal5_text = (67, 25)
topmetal1 = (126, 0)
topmetal1_pin = (126, 2)
topmetal1_text = (126, 25)
topmetal2 = (134, 0)
topmetal2_pin = (134, 2)
topmetal2_text = (134, 25)

# METAL STACK: LEF NAME, DRAWING, PIN, TEXT
metals = [
    ("Metal1", metal1, metal1_pin, metal1_text),
    ("Metal2", metal2, metal2_pin, metal2_text),
    ("Metal3", metal3, metal3_pin, metal3_text),
    ("Metal4", metal4, metal4_pin, metal4_text),
    ("Metal5", metal5, metal5_pin, metal5_text),
    ("TopMetal1", topmetal1, topmetal1_pin, topmetal1_text),
    ("TopMetal2", topmetal2, topmetal2_pin, topmetal2_text),
]

# SG13G2 LAYOUT RULES, EACH NAMED AFTER ITS RULE (Cnt_a FOR Cnt.a)
Act_a = 150 * nm                 # Activ width
Act_b = 210 * nm                 # Activ space or notch
NW_a = 620 * nm                  # NWell width
NW_b = 620 * nm                  # NWell space or notch
NW_c1 = 620 * nm                 # NWell enclosure of P+Activ inside ThickGateOx
NW_d1 = 620 * nm                 # NWell space to N+Activ inside ThickGateOx
Gat_a3 = 450 * nm                # GatPoly length of the 3.3 V nFET
Gat_b = 180 * nm                 # GatPoly space or notch
Gat_c = 180 * nm                 # GatPoly endcap over Activ
Gat_d = 70 * nm                  # GatPoly space to Activ
pSD_d = 180 * nm                 # pSD space to N+Activ in PWell
pSD_d1 = 30 * nm                 # pSD space to N+Activ in NWell
Cnt_a = 160 * nm                 # Cont size
Cnt_b = 180 * nm                 # Cont space
Cnt_c = 70 * nm                  # Activ enclosure of Cont
Cnt_d = 70 * nm                  # GatPoly enclosure of Cont
Cnt_e = 140 * nm                 # Cont on GatPoly space to Activ
Cnt_f = 110 * nm                 # Cont on Activ space to GatPoly
M1_a = 160 * nm                  # Metal1 width
M1_b = 180 * nm                  # Metal1 space or notch
M1_c = 0 * nm                    # Metal1 enclosure of Cont
M1_c1 = 50 * nm                  # Metal1 endcap over Cont
M1_d = 90000 * nm * nm           # Metal1 area
V1_a = 190 * nm                  # Via1 size
V1_c = 10 * nm                   # Metal1 enclosure of Via1
V1_c1 = 50 * nm                  # Metal1 endcap over Via1
Mn_a = 200 * nm                  # Metal2 to Metal5 width
Mn_d = 144000 * nm * nm          # Metal2 to Metal5 area
Mn_c = 5 * nm                    # Metal(n) enclosure of Via(n-1)
Mn_c1 = 50 * nm                  # Metal(n) endcap over Via(n-1)
Vn_a = 190 * nm                  # Via2 to Via4 size
Vn_c = 5 * nm                    # Metal(n) enclosure of Via(n)
Vn_c1 = 50 * nm                  # Metal(n) endcap over Via(n)

# TEMPLATE
site_name = "HvSite"
site_width = 480 * nm            # Metal2 pitch
metal1_pitch = 420 * nm
row_tracks = 12
row_height = row_tracks * metal1_pitch
gate_pitch = 2 * site_width
rail_width = 300 * nm            # widest rail that keeps M1.b (not M1.e) to the first track
mos_offset = 320 * nm            # Activ edge from the rail centre line; keeps a contact pad 0.19 off the rail
channel_width = 1500 * nm            # one finger, nMOS and pMOS alike; lclayout needs W * 1e-6 / 1e-9 to be exact
well_edge = 2520 * nm            # NWell and pSD edge between the device rows
nwell_overhang = 290 * nm        # past the left and right sides, so NW.c1 holds in a lone cell
nwell_top = 350 * nm             # past the VDD edge, merges with the flipped row
psd_top = 130 * nm               # past the VDD edge, for pSD.i1
tgo_overhang = 200 * nm          # on all four sides, for TGO.a, TGO.c and TGO.f
tie_psd_margin = 100 * nm        # hv_tap's pSD around its P+ tie and back from its N+ tie, for pSD.c1 and pSD.d1
tap_distance = 15360 * nm        # tapcell -distance of the block; LU.a and LU.b allow 20 um to a tie

# BLOCK TRACKS: X OFFSET, X PITCH, Y OFFSET, Y PITCH
tracks = {name: (0, site_width, 0, metal1_pitch) for name, _, _, _ in metals[:5]}

# NPN13G2 PCELL
npn_ring_width = 500 * nm        # substrate ring that the PCell draws around each device

# LCLAYOUT TECHNOLOGY
transistor_channel_width_sizing = 1
unit_cell_width = gate_pitch
unit_cell_height = row_height
routing_grid_pitch_x = site_width
routing_grid_pitch_y = metal1_pitch
grid_offset_x = site_width
grid_offset_y = 0
transistor_offset_y = mos_offset
power_rail_width = rail_width
gate_length = Gat_a3
gate_extension = Gat_c
minimum_gate_width_nfet = 310 * nm
minimum_gate_width_pfet = 310 * nm
minimum_pin_width = M1_a

output_map = {
    l_ndiffusion: activ,
    l_pdiffusion: activ,
    l_poly: gatpoly,
    l_poly_contact: cont,
    l_pdiff_contact: cont,
    l_ndiff_contact: cont,
    l_metal1: metal1,
    l_metal1_label: metal1_text,
    l_metal1_pin: metal1_pin,
    l_abutment_box: prboundary,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
}

# lclayout draws no wells, and PWell takes the NWell values. Its nplus and pplus are the tie Activ.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): Act_b,
    (l_pdiffusion, l_ndiffusion): NW_c1 + NW_d1,
    (l_pdiffusion, l_pdiffusion): Act_b,
    (l_ndiffusion, l_poly_contact): Cnt_e,
    (l_pdiffusion, l_poly_contact): Cnt_e,
    (l_poly_contact, l_poly_contact): Cnt_b,
    (l_nwell, l_nwell): NW_b,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): NW_b,
    (l_poly, l_ndiffusion): Gat_d,
    (l_poly, l_pdiffusion): Gat_d,
    (l_poly, l_poly): Gat_b,
    (l_poly, l_pdiff_contact): Cnt_f,
    (l_poly, l_ndiff_contact): Cnt_f,
    (l_pdiff_contact, l_pdiff_contact): Cnt_b,
    (l_ndiff_contact, l_ndiff_contact): Cnt_b,
    (l_pdiff_contact, l_ndiff_contact): Cnt_b,
    (l_poly_contact, l_pdiff_contact): Cnt_b,
    (l_poly_contact, l_ndiff_contact): Cnt_b,
    (l_metal1, l_metal1): M1_b,
    (l_ndiffusion, l_pplus): pSD_d,
    (l_pdiffusion, l_nplus): pSD_d1,
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell, l_pwell}

wire_width = {
    l_ndiffusion: 160 * nm,
    l_pdiffusion: 160 * nm,
    l_poly: Gat_a3,
    l_metal1: M1_a,
}
wire_width_horizontal = {
    l_ndiffusion: 160 * nm,
    l_pdiffusion: 160 * nm,
    l_poly: Cnt_a + 2 * Cnt_d,
    l_metal1: M1_a,
}

via_size = {
    l_poly_contact: Cnt_a,
    l_ndiff_contact: Cnt_a,
    l_pdiff_contact: Cnt_a,
    l_via1: V1_a,
}

minimum_width = {
    l_ndiffusion: Act_a,
    l_pdiffusion: Act_a,
    l_poly: Gat_a3,
    l_metal1: M1_a,
    l_nwell: NW_a,
    l_pwell: NW_a,
}

# lclayout's own taps are kept out with an enclosure no well can meet, because row cells are tapless.
# Metal1 meets contacts flush: the router spaces wires by their width and would set a wire 0.16 from a
# wider pad, so the post-step adds the M1.c1 endcaps where they fit.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): Cnt_c,
    (l_pdiffusion, l_pdiff_contact): Cnt_c,
    (l_poly, l_poly_contact): Cnt_d,
    (l_metal1, l_pdiff_contact): M1_c,
    (l_metal1, l_ndiff_contact): M1_c,
    (l_metal1, l_poly_contact): M1_c,
    (l_nwell, l_pdiffusion): NW_c1,
    (l_pwell, l_ndiffusion): NW_d1,
    (l_nwell, l_nplus): 100000 * nm,
    (l_pwell, l_pplus): 100000 * nm,
    (l_nplus, l_ndiff_contact): Cnt_c,
    (l_pplus, l_pdiff_contact): Cnt_c,
}

minimum_notch = {
    l_ndiffusion: Act_b,
    l_pdiffusion: Act_b,
    l_poly: Gat_b,
    l_metal1: M1_b,
    l_nwell: NW_b,
}

min_area = {
    l_metal1: M1_d,
}

orientation_change_penalty = 100
weights_horizontal = {
    l_ndiffusion: 200,
    l_pdiffusion: 200,
    l_poly: 100,
    l_metal1: 1,
}
weights_vertical = {
    l_ndiffusion: 200,
    l_pdiffusion: 200,
    l_poly: 100,
    l_metal1: 1,
}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
}
multi_via = {}

grid_ys = list(range(grid_offset_y, row_height + 1, routing_grid_pitch_y))
