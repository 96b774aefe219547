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
metal1 = (8, 0)
metal1_pin = (8, 2)
metal1_text = (8, 25)
psd = (14, 0)
digibnd = (16, 0)
via1 = (19, 0)
metal2 = (10, 0)
nwell = (31, 0)
thickgateox = (44, 0)
prboundary = (189, 0)

# TEMPLATE
site_width = 480 * nm            # Metal2 pitch
metal1_pitch = 420 * nm
metal1_space = 180 * nm           # M1.b
contact_endcap = 50 * nm         # M1.c1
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
use_digibnd = False
tap_pitch = 30720 * nm           # hv_tap to hv_tap, centre to centre, on the site grid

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
gate_length = 450 * nm
gate_extension = 180 * nm
minimum_gate_width_nfet = 310 * nm
minimum_gate_width_pfet = 310 * nm
minimum_pin_width = 160 * nm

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

min_spacing = {
    (l_ndiffusion, l_ndiffusion): 210 * nm,
    (l_pdiffusion, l_ndiffusion): 1240 * nm,
    (l_pdiffusion, l_pdiffusion): 210 * nm,
    (l_ndiffusion, l_poly_contact): 140 * nm,
    (l_pdiffusion, l_poly_contact): 140 * nm,
    (l_poly_contact, l_poly_contact): 180 * nm,
    (l_nwell, l_nwell): 620 * nm,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 620 * nm,
    (l_poly, l_ndiffusion): 70 * nm,
    (l_poly, l_pdiffusion): 70 * nm,
    (l_poly, l_poly): 180 * nm,
    (l_poly, l_pdiff_contact): 110 * nm,
    (l_poly, l_ndiff_contact): 110 * nm,
    (l_pdiff_contact, l_pdiff_contact): 180 * nm,
    (l_ndiff_contact, l_ndiff_contact): 180 * nm,
    (l_pdiff_contact, l_ndiff_contact): 180 * nm,
    (l_poly_contact, l_pdiff_contact): 180 * nm,
    (l_poly_contact, l_ndiff_contact): 180 * nm,
    (l_metal1, l_metal1): 180 * nm,
    (l_ndiffusion, l_pplus): 180 * nm,
    (l_pdiffusion, l_nplus): 30 * nm,
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell, l_pwell}

wire_width = {
    l_ndiffusion: 160 * nm,
    l_pdiffusion: 160 * nm,
    l_poly: 450 * nm,
    l_metal1: 160 * nm,
}
wire_width_horizontal = {
    l_ndiffusion: 160 * nm,
    l_pdiffusion: 160 * nm,
    l_poly: 300 * nm,
    l_metal1: 160 * nm,
}

via_size = {
    l_poly_contact: 160 * nm,
    l_ndiff_contact: 160 * nm,
    l_pdiff_contact: 160 * nm,
    l_via1: 190 * nm,
}

minimum_width = {
    l_ndiffusion: 150 * nm,
    l_pdiffusion: 150 * nm,
    l_poly: 450 * nm,
    l_metal1: 160 * nm,
    l_nwell: 620 * nm,
    l_pwell: 620 * nm,
}

# lclayout's own taps are kept out with an enclosure no well can meet, because row cells are tapless.
# Metal1 meets contacts flush: the router spaces wires by their width and would set a wire 0.16 from a
# wider pad, so the post-step adds the M1.c1 endcaps where they fit.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70 * nm,
    (l_pdiffusion, l_pdiff_contact): 70 * nm,
    (l_poly, l_poly_contact): 70 * nm,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_nwell, l_pdiffusion): 620 * nm,
    (l_pwell, l_ndiffusion): 620 * nm,
    (l_nwell, l_nplus): 100000 * nm,
    (l_pwell, l_pplus): 100000 * nm,
    (l_nplus, l_ndiff_contact): 70 * nm,
    (l_pplus, l_pdiff_contact): 70 * nm,
}

minimum_notch = {
    l_ndiffusion: 210 * nm,
    l_pdiffusion: 210 * nm,
    l_poly: 180 * nm,
    l_metal1: 180 * nm,
    l_nwell: 620 * nm,
}

min_area = {
    l_metal1: 90000 * nm * nm,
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
