import klayout.db as db

from . import NabixError

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def um(value, dbu):
    return f"{value * dbu:.3f}"


def rectangles(region):
    """Non-overlapping rectangles that cover a Manhattan region exactly."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise NabixError(f"shape {polygon} is not Manhattan")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise NabixError(f"shape {polygon} does not split into rectangles")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def site(name, width, height, dbu=0.001):
    return (HEADER + f"\nSITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(width, dbu)} BY {um(height, dbu)} ;\nEND {name}\n\nEND LIBRARY\n")


def macro(gds, name, ports, site_name=None, block=False, *, tech):
    """A LEF MACRO from a finished GDS: SIZE from prBoundary, a PIN per port, OBS over all other metal.

    PORTS is a list of (name, direction) as the Verilog model gives them, VDD and VSS included.
    """
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise NabixError(f"{gds}: no cell {name}")
    dbu = layout.dbu

    bound = cell.bbox_per_layer(layout.layer(*tech.prboundary))
    if bound.empty():
        raise NabixError(f"{gds}: {name} has no prBoundary")
    if bound.left != 0 or bound.bottom != 0:
        raise NabixError(f"{gds}: {name} prBoundary does not start at the origin")

    metals = {layer_name: (drawing, pin, text) for layer_name, drawing, pin, text in tech.metals}
    labels = {}
    for layer_name, (_, _, text) in metals.items():
        index = layout.find_layer(*text)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append((layer_name, shape.text_pos))

    lines = [HEADER, f"MACRO {name}", f"  CLASS {'BLOCK' if block else 'CORE'} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {um(bound.width(), dbu)} BY {um(bound.height(), dbu)} ;"]
    if not block:
        lines.append("  SYMMETRY X Y ;")
        lines.append(f"  SITE {site_name} ;")

    pinned = {layer_name: db.Region() for layer_name in metals}
    for port, direction in ports:
        found = labels.get(port, [])
        if len(found) != 1:
            raise NabixError(f"{gds}: port {port} of {name} has {len(found)} labels, not one")
        layer_name, point = found[0]
        drawing, pin_layer, _ = metals[layer_name]
        index = layout.find_layer(*pin_layer)
        shapes = db.Region(cell.shapes(index)) if index is not None else db.Region()
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pin = shapes.interacting(probe)
        metal_index = layout.find_layer(*drawing)
        metal = db.Region(cell.shapes(metal_index)) if metal_index is not None else db.Region()
        if pin.is_empty() or not (pin - metal).is_empty():
            raise NabixError(f"{gds}: port {port} of {name} has no pin shape on its metal")
        pinned[layer_name] += pin

        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {DIRECTIONS[direction]} ;")
        if port in ("VDD", "VSS"):
            lines.append(f"    USE {'POWER' if port == 'VDD' else 'GROUND'} ;")
            if not block:
                lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.append(f"      LAYER {layer_name} ;")
        for box in rectangles(pin):
            lines.append(f"        RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;")
        lines.append("    END")
        lines.append(f"  END {port}")

    obstruction = []
    for layer_name, (drawing, _, _) in metals.items():
        index = layout.find_layer(*drawing)
        if index is None:
            continue
        rest = db.Region(cell.begin_shapes_rec(index)) - pinned[layer_name]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {layer_name} ;")
        for box in rectangles(rest):
            obstruction.append(f"      RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
