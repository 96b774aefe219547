import re
import subprocess

import pytest

from conftest import ROOT

VDD = 2.5
LEAK_NA = 1.0
DECKS = ["oai21_x2_static", "oai21_fcepd_static", "nor4_x2_static", "nor4_fcepd_static"]


def dut(deck):
    """Inputs and cell of the deck's Xdut line."""
    found = re.search(r"^Xdut (.*) Y VDD VSS (\w+)$", deck, re.M)
    return found.group(1).split(), found.group(2)


def stand_in(cell, inputs, state, extra_na):
    """A cell that draws LEAK_NA in every input state and EXTRA_NA more in STATE alone."""
    steps = "*".join(f"u(v({pin})-{VDD / 2:g})" if bit == "1" else f"u({VDD / 2:g}-v({pin}))"
                     for pin, bit in zip(inputs, state))
    return "\n".join([f".param vdd={VDD:g}", f".subckt {cell} {' '.join(inputs)} Y VDD VSS",
                      f"BLEAK VDD VSS I={LEAK_NA:g}n", f"BSTATE VDD VSS I={extra_na:g}n*{steps}",
                      "RY Y VSS 1meg", ".ends"])


def run(tmp_path, name, state, extra_na, edit=None):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    inputs, cell = dut(deck)
    title, rest = deck.split("\n", 1)
    text = "\n".join([title, stand_in(cell, inputs, state, extra_na), edit(rest) if edit else rest])
    (tmp_path / "run.sp").write_text(text)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}


def states(name):
    inputs, _ = dut((ROOT / "benches" / f"{name}.sp").read_text())
    return [format(k, f"0{len(inputs)}b") for k in range(2 ** len(inputs))]


# EVERY STATE IS HELD AND READ UNDER ITS OWN NAME
@pytest.mark.parametrize("name", DECKS)
def test_each_state_is_read_under_its_own_name(tmp_path, name):
    for state in states(name):
        found = run(tmp_path, name, state, 50)
        assert found[f"i{state}"] == pytest.approx(-(LEAK_NA + 50) * 1e-9, rel=1e-3), state
        assert found["worst_na"] == pytest.approx(LEAK_NA + 50, rel=1e-3), state


# THE WORST STATE WHEREVER IT STANDS
@pytest.mark.parametrize("name", ["nor4_x2_static", "nor4_fcepd_static"])
@pytest.mark.parametrize("where", [0, -1])
def test_the_worse_state_is_found_first_or_last(tmp_path, name, where):
    state = states(name)[where]
    found = run(tmp_path, name, state, 20)
    assert found["worst_na"] == pytest.approx(LEAK_NA + 20, rel=1e-3)
    others = [-found[f"i{s}"] * 1e9 for s in states(name) if s != state]
    assert max(others) == pytest.approx(LEAK_NA, rel=1e-3)


def test_a_state_just_past_the_row_reads_past_it(tmp_path):
    # the locked row allows 100 nA; the deck must carry a state at 100.5 nA through as such
    found = run(tmp_path, "nor4_fcepd_static", "0110", 100.5 - LEAK_NA)
    assert found["worst_na"] == pytest.approx(100.5, rel=1e-4)
    assert found["worst_na"] > 100


# A LISTED MISS: ngspice averages a window past the end of the run to 0 A, with no error, so a deck whose .tran
# stops before the last hold still prints a worst over the states it held; only y1111_v's measure fails. Every
# static deck of the library reads its holds this way.
@pytest.mark.xfail(strict=True, reason="a hold past the end of the run reads 0 A instead of failing the worst")
def test_a_run_that_ends_before_the_last_hold_gives_no_worst(tmp_path):
    found = run(tmp_path, "nor4_x2_static", "0000", 50, lambda text: text.replace(".tran 1n 33u", ".tran 1n 31u"))
    assert "i1111" not in found and "worst_na" not in found
