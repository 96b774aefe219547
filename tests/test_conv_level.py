import math
import re

import pytest

from nabix import locked, ratings, sweep, waveform
from nabix.session import Session
from conftest import ROOT

# This test runs ngspice on build/extracted, which make extract writes before pytest.
EXTRACTED = ROOT / "build" / "extracted"
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
VDD, LOAD = 2.5, 0.2
TOLERANCE_V = 0.006      # a factor of 2 in Q1's current moves Vbe by nf Vt ln 2 = 18 mV


def card_values(nx):
    """Is at tnom for NX emitters, nf, ea, xis and tnom (K) of the typical npn13G2 card, as the kit writes them."""
    text = ratings.model_file().read_bytes().decode("latin-1")
    card = text[text.index(".model npn13G2_NX_vbic"):]

    def number(key):
        match = re.search(rf"^\+\s*{key}\s*=\s*({ratings.NUMBER})\s*$", card, re.M)
        assert match, f"the npn13G2 card has no plain {key}"
        return float(match.group(1))

    scaled = re.search(rf"^\+\s*is\s*=\s*'({ratings.NUMBER})\*\(Nx\*0\.25\)\*vbic_is'", card, re.M)
    assert scaled, "the npn13G2 card's is is no longer written as I*(Nx*0.25)*vbic_is"
    return {"is": float(scaled.group(1)) * nx * 0.25, "nf": number("nf"), "ea": number("ea"),
            "xis": number("xis"), "tnom": number("tnom") + 273.15}


def saturation_current(card, kelvin):
    """VBIC's Is at KELVIN: ((T/Tnom)^xis exp(-ea (1 - T/Tnom) / Vt))^(1/nf)."""
    ratio = kelvin / card["tnom"]
    thermal = BOLTZMANN * kelvin / CHARGE
    return card["is"] * (ratio ** card["xis"] * math.exp(-card["ea"] * (1 - ratio) / thermal)) ** (1 / card["nf"])


def expected_high(vdd, collector_current, card, kelvin):
    """Y of bc_nand3_conv held up by Q1 alone: VDD less Vbe = nf Vt ln(Ic / Is) at Q1's current."""
    thermal = BOLTZMANN * kelvin / CHARGE
    return vdd - card["nf"] * thermal * math.log(collector_current / saturation_current(card, kelvin))


# HAND CHECK: Y HIGH 10 NS AFTER THE EDGE AGAINST VDD - VBE FROM Q1'S CURRENT
def test_high_level_of_conv_is_vdd_less_the_vbe_of_q1s_current(tmp_path):
    netlist = EXTRACTED / "bc_nand3_conv.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found; make extract writes it")
    corner = locked.corners(ROOT)["typ"]
    dut = sweep.read_dut("bc_nand3_conv", netlist, ROOT)
    q1 = next(h for h in dut.hbts if h.name == "Q1")
    assert q1.nx == 2
    with Session(tmp_path / "run") as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, "hand check")
        waves, (_, _, t3, _) = bench.delay_waves("A", VDD, LOAD)
        session.close()

    time = waves["time"]
    rise = waveform.crossing(time, waves["v(a)"], VDD / 2, "fall", t3 * 1e-9)
    when = rise + sweep.OWN_LEVEL_AFTER_NS * 1e-9
    level = waveform.value_at(time, waves["v(y)"], when)
    current = waveform.value_at(time, waves[f"@q.xdut.{q1.instance}.{dut.card.device}[ic]"], when)
    base = waveform.value_at(time, waves[f"v({q1.base})"], when)
    kelvin = corner.temp + 273.15
    card = card_values(q1.nx)

    # Q1's base is X, which the logic unit's pMOS hold at VDD
    assert abs(base - VDD) < 0.001
    assert 1e-9 < current < 1e-3
    hand = expected_high(VDD, current, card, kelvin)
    assert abs(level - hand) < TOLERANCE_V, f"Y {level:.4f} V, VDD - Vbe {hand:.4f} V at Ic {current * 1e6:.3g} uA"

    # the tolerance tells a factor of 2 in the current and the rails apart
    assert abs(level - expected_high(VDD, 2 * current, card, kelvin)) > TOLERANCE_V
    assert abs(level - expected_high(VDD, current / 2, card, kelvin)) > TOLERANCE_V
    assert abs(level - (VDD - hand)) > 10 * TOLERANCE_V
