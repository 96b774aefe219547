# Run inside KLayout (klayout -zz) with KLAYOUT_PATH at the kit's klayout folder:
#   klayout -zz -rd nx=2,4 -rd out=npn.gds -r npn_pcell.py
# It writes one static cell npn13G2_nxN for each N, drawn by the kit's SG13_dev PCell.
import sys

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("npn_pcell: PCell library SG13_dev of technology sg13g2 is not loaded (check KLAYOUT_PATH)\n")
    sys.exit(3)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for text in nx.split(","):
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(text), "le": "0.9u", "we": "0.07u"})
    if variant is None:
        sys.stderr.write(f"npn_pcell: SG13_dev has no npn13G2 PCell\n")
        sys.exit(3)
    static = layout.create_cell(f"npn13G2_nx{text}")
    static.copy_tree(variant)

for index in [c.cell_index() for c in layout.each_cell() if not c.name.startswith("npn13G2_nx")]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)
layout.write(out)
