import klayout.db as db
import pytest

from nabix import NabixError, lef


def write(tmp_path, boundary=True, pin_metal=True, labels=("A", "VDD"), extra=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("c")
    metal, pin, text = layout.layer(8, 0), layout.layer(8, 2), layout.layer(8, 25)
    if boundary:
        cell.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, 1920, 5040))
    cell.shapes(metal).insert(db.Box(0, 4890, 1920, 5190))
    cell.shapes(pin).insert(db.Box(0, 4890, 1920, 5190))
    if pin_metal:
        cell.shapes(metal).insert(db.Box(400, 1500, 560, 3500))
    cell.shapes(pin).insert(db.Box(400, 1500, 560, 3500))
    if extra:
        cell.shapes(metal).insert(db.Box(1300, 300, 1560, 700))
        cell.shapes(layout.layer(10, 0)).insert(db.Box(900, 100, 1100, 4900))
    points = {"A": db.Point(480, 2520), "VDD": db.Point(960, 5040)}
    for name in labels:
        cell.shapes(text).insert(db.Text(name, db.Trans(points[name])))
    path = tmp_path / "c.gds"
    layout.write(str(path))
    return path


def covered(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*[round(v * 1000) for v in box]))
    return region.merged()


def test_size_is_the_boundary(tmp_path, tech):
    text = lef.macro(write(tmp_path), "c", [("A", "input"), ("VDD", "inout")], "HvSite", tech=tech)
    assert "  SIZE 1.920 BY 5.040 ;" in text
    assert "  SITE HvSite ;" in text


def test_all_metal_is_under_a_pin_or_obs(tmp_path, tech):
    text = lef.macro(write(tmp_path), "c", [("A", "input"), ("VDD", "inout")], "HvSite", tech=tech)
    boxes = [tuple(float(v) for v in line.split()[1:5]) for line in text.splitlines() if line.strip().startswith("RECT")]
    metal1 = covered([b for b in boxes if b != (0.9, 0.1, 1.1, 4.9)])
    expect = covered([(0, 4.89, 1.92, 5.19), (0.4, 1.5, 0.56, 3.5), (1.3, 0.3, 1.56, 0.7)])
    assert (expect ^ metal1).is_empty()
    assert "    LAYER Metal2 ;\n      RECT 0.900 0.100 1.100 4.900 ;" in text


def test_pin_without_metal_fails(tmp_path, tech):
    with pytest.raises(NabixError, match="port A of c has no pin shape on its metal"):
        lef.macro(write(tmp_path, pin_metal=False), "c", [("A", "input"), ("VDD", "inout")], "HvSite", tech=tech)


def test_port_without_label_fails(tmp_path, tech):
    with pytest.raises(NabixError, match="port A of c has 0 labels"):
        lef.macro(write(tmp_path, labels=("VDD",)), "c", [("A", "input"), ("VDD", "inout")], "HvSite", tech=tech)


def test_missing_boundary_fails(tmp_path, tech):
    with pytest.raises(NabixError, match="no prBoundary"):
        lef.macro(write(tmp_path, boundary=False), "c", [("A", "input"), ("VDD", "inout")], "HvSite", tech=tech)


def test_missing_gds_fails(tmp_path, tech):
    with pytest.raises(Exception):
        lef.macro(tmp_path / "none.gds", "c", [("A", "input")], "HvSite", tech=tech)
