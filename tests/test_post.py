import klayout.db as db
import pytest

from nabix import NabixError, post


def cell_with(tech, *boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    for box in boxes:
        cell.shapes(layout.layer(*tech.metal1)).insert(box)
    return layout, cell


def islands(layout, cell, tech):
    region = db.Region(cell.shapes(layout.layer(*tech.metal1)))
    region.merge()
    return sorted(region.each(), key=lambda p: p.bbox().left)


def test_island_at_the_area_limit_is_left(tech):
    layout, cell = cell_with(tech, db.Box(0, 0, 200, 450))
    assert post.mend_metal1_area(layout, cell, tech) == 0


def test_island_just_under_the_limit_grows(tech):
    layout, cell = cell_with(tech, db.Box(0, 0, 200, 445))
    assert post.mend_metal1_area(layout, cell, tech) == 1
    grown = islands(layout, cell, tech)[0]
    assert grown.area() >= 90000
    assert grown.bbox().width() == 200


def test_island_grows_away_from_a_neighbour(tech):
    small = db.Box(0, 0, 160, 200)
    above = db.Box(0, 500, 200, 1000)
    layout, cell = cell_with(tech, small, above)
    assert post.mend_metal1_area(layout, cell, tech) == 1
    region = db.Region(cell.shapes(layout.layer(*tech.metal1)))
    region.merge()
    grown = [p for p in region.each() if p.bbox().bottom < 0][0]
    assert grown.area() >= 90000
    assert 500 - grown.bbox().top >= 180


def test_boxed_in_island_fails(tech):
    layout, cell = cell_with(tech, db.Box(0, 0, 160, 200), db.Box(0, 440, 160, 900), db.Box(0, -740, 160, -240))
    with pytest.raises(NabixError, match="cannot grow"):
        post.mend_metal1_area(layout, cell, tech)


@pytest.mark.parametrize("tall, short", [(480, 960), (960, 480)])
def test_label_takes_the_crossing_nearest_mid_row(tech, tall, short):
    # the tall leg reaches mid height; it lies first in the scan in one case and last in the other
    layout, cell = cell_with(tech, db.Box(tall - 80, 340, tall + 80, 2600), db.Box(short - 80, 340, short + 80, 500),
                             db.Box(400, 340, 1040, 500), db.Box(0, -150, 1920, 150),
                             db.Box(0, tech.row_height - 150, 1920, tech.row_height + 150))
    cell.shapes(layout.layer(*tech.prboundary)).insert(db.Box(0, 0, 1920, tech.row_height))
    post.label_ports(layout, cell, ["Y", "VDD", "VSS"], tech, {"Y": db.Point(short, 420)})
    labels = {s.text_string: s.text_pos for s in cell.shapes(layout.layer(*tech.metal1_text)).each()}
    assert labels["Y"] == db.Point(tall, 2520)


def test_port_without_metal_fails(tech):
    layout, cell = cell_with(tech, db.Box(0, -150, 1920, 150), db.Box(0, 4890, 1920, 5190))
    cell.shapes(layout.layer(*tech.prboundary)).insert(db.Box(0, 0, 1920, tech.row_height))
    with pytest.raises(NabixError, match="port A has no Metal1"):
        post.label_ports(layout, cell, ["A", "VDD", "VSS"], tech, {"A": db.Point(960, 2520)})
    with pytest.raises(NabixError, match="port B has no metal"):
        post.label_ports(layout, cell, ["B"], tech, {})


def test_missing_rail_fails(tech):
    layout, cell = cell_with(tech, db.Box(0, -150, 1920, 150))
    cell.shapes(layout.layer(*tech.prboundary)).insert(db.Box(0, 0, 1920, tech.row_height))
    with pytest.raises(NabixError, match="no Metal1 rail for VDD"):
        post.label_ports(layout, cell, ["VDD"], tech, {})


def contact_cell(tech, contact, *metal):
    layout, cell = cell_with(tech, *metal)
    cell.shapes(layout.layer(*tech.cont)).insert(contact)
    return layout, cell


def test_contact_inside_a_wire_needs_no_endcap(tech):
    layout, cell = contact_cell(tech, db.Box(0, 0, 160, 160), db.Box(-500, 0, 660, 160))
    assert post.add_endcaps(layout, cell, tech) == 0


def test_contact_at_a_wire_end_gets_caps_on_the_free_axis(tech):
    # the wire leaves upwards and another net's wire lies 0.21 below, so the cap goes sideways
    layout, cell = contact_cell(tech, db.Box(0, 0, 160, 160), db.Box(0, 0, 160, 900), db.Box(-500, -370, 660, -210))
    assert post.add_endcaps(layout, cell, tech) == 1
    metal = db.Region(cell.shapes(layout.layer(*tech.metal1)))
    assert (db.Region(db.Box(-50, 0, 210, 160)) - metal).is_empty()
    assert metal.space_check(180).is_empty()


def test_contact_with_no_room_for_a_cap_fails(tech):
    layout, cell = contact_cell(tech, db.Box(0, 0, 160, 160), db.Box(0, 0, 160, 900),
                                db.Box(-500, -370, 660, -210), db.Box(370, -100, 530, 900), db.Box(-370, -100, -210, 900))
    with pytest.raises(NabixError, match="no room for a Metal1 endcap"):
        post.add_endcaps(layout, cell, tech)


# PINS OF A BLOCK'S SUBCELL, EACH IN A COLUMN OF ITS OWN
def pins_on(tech, *strips):
    """A subcell whose nets are Metal1 strips; each pin point is the strip's left end."""
    layout, cell = cell_with(tech, *[box for box, _ in strips])
    return layout, cell, {name: db.Point(box.left + 80, box.center().y) for box, name in strips}


def test_pins_in_columns_of_their_own_stay(tech):
    layout, cell, points = pins_on(tech, (db.Box(400, 2440, 1600, 2600), "A"), (db.Box(880, 2860, 2080, 3020), "B"))
    assert points == {"A": db.Point(480, 2520), "B": db.Point(960, 2940)}
    assert post.separate_columns(layout, cell, points, tech) == points


@pytest.mark.parametrize("order", [1, -1])
def test_a_pin_over_another_moves_and_the_one_with_fewer_columns_stays(tech, order):
    # C is a short strip with a crossing at x = 960 only; D runs on from there to x = 1920
    strips = [(db.Box(880, 2440, 1040, 2600), "C"), (db.Box(880, 2860, 2000, 3020), "D")][::order]
    layout, cell, _ = pins_on(tech, *strips)
    points = {"C": db.Point(960, 2520), "D": db.Point(960, 2940)}
    points = dict(list(points.items())[::order])
    moved = post.separate_columns(layout, cell, points, tech)
    assert moved["C"] == db.Point(960, 2520)
    assert moved["D"].x != 960 and moved["D"].y == 2940
    assert list(moved) == list(points)


def test_two_pins_that_share_their_only_column_fail(tech):
    layout, cell, _ = pins_on(tech, (db.Box(880, 2440, 1040, 2600), "C"), (db.Box(880, 2860, 1040, 3020), "D"))
    with pytest.raises(NabixError, match="port D has no track crossing in a column of its own"):
        post.separate_columns(layout, cell, {"C": db.Point(960, 2520), "D": db.Point(960, 2940)}, tech)
