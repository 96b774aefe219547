import pytest

from nabix import NabixError, UsageError, ratings
from conftest import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "npn13g2_card.lib"


def garbled(tmp_path, old, new):
    path = tmp_path / "card.lib"
    text = FIXTURE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# THE CARD
def test_card_of_the_fixture_is_read():
    card = ratings.read_card("npn13G2", FIXTURE)
    assert (card.vbe_max, card.vbc_max, card.vce_max) == (1.6, 5.1, 1.6)
    assert card.ic_per_emitter == pytest.approx(3e-3)
    assert card.device == "qnpn13g2" and card.model == "npn13G2"


def test_kit_card_equals_the_fixture():
    kit, copy = ratings.read_card("npn13g2"), ratings.read_card("npn13g2", FIXTURE)
    assert (kit.vbe_max, kit.vbc_max, kit.vce_max, kit.ic_per_emitter, kit.device) == \
        (copy.vbe_max, copy.vbc_max, copy.vce_max, copy.ic_per_emitter, copy.device)


@pytest.mark.parametrize("old, new, message", [
    ("+ vce_max = 1.6", "+ vce_max = 1.6x", "vce_max = 1.6x is not a number"),
    ("+ vce_max = 1.6\n", "", "has no vce_max"),
    ("* ic: <(0.003*Nx) A", "* ic: 3 mA", "no valid collector current"),
    (".ends npn13G2", "", "has no .ends"),
    ("Qnpn13G2 c b e s1 t", "Rnpn13G2 c b e s1 t", "no npn transistor"),
])
def test_garbled_card_fails(tmp_path, old, new, message):
    with pytest.raises(NabixError, match=message):
        ratings.read_card("npn13G2", garbled(tmp_path, old, new))


def test_other_model_is_not_taken_for_it():
    with pytest.raises(NabixError, match="no subcircuit npn13G2l"):
        ratings.read_card("npn13G2l", FIXTURE)


def test_missing_model_file_is_a_usage_error(tmp_path):
    with pytest.raises(UsageError, match="HBT model file is not found"):
        ratings.read_card("npn13G2", tmp_path / "none.lib")


# RATINGS PASSED
CARD = ratings.read_card("npn13G2", FIXTURE)
QUIET = {"vce": 0.5, "vbe": 0.5, "vbe_rev": 0.5, "vcb": 0.5, "ic": 1e-3}


def names(figures, nx=2):
    return [name for _, _, name, _ in ratings.past(figures, CARD, nx)]


@pytest.mark.parametrize("vce, expected", [(1.61, ["vce_max", "BVCEO"]), (1.59, ["BVCEO"]), (1.41, ["BVCEO"]),
                                           (1.39, [])])
def test_vce_just_past_each_limit(vce, expected):
    assert names({**QUIET, "vce": vce}) == expected


@pytest.mark.parametrize("figure, value, expected", [
    ("vbe", 1.61, ["vbe_max"]), ("vbe", 1.59, []), ("vbe_rev", 1.01, ["BVEBO"]), ("vbe_rev", 0.99, []),
    ("vcb", 5.11, ["vbc_max", "BVCBO"]), ("vcb", 3.81, ["BVCBO"]), ("vcb", 3.79, []),
    ("ic", 6.01e-3, ["valid Ic"]), ("ic", 5.99e-3, [])])
def test_each_figure_just_past_its_limit(figure, value, expected):
    assert names({**QUIET, figure: value}) == expected


def test_valid_current_grows_with_the_emitters():
    assert names({**QUIET, "ic": 9e-3}, nx=2) == ["valid Ic"]
    assert names({**QUIET, "ic": 9e-3}, nx=4) == []


def test_breakdown_voltages_cite_the_specification():
    cited = {name: source for _, name, _, source in ratings.ratings(CARD, 1)}
    assert cited["BVEBO"] == cited["BVCEO"] == cited["BVCBO"] == "SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)"
    assert ratings.BREAKDOWN == {"BVCEO": 1.4, "BVCBO": 3.8, "BVEBO": 1.0}
