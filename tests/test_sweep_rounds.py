import threading

import pytest

from nabix import locked, sweep
from conftest import ROOT


def fake_sweep(monkeypatch, parties):
    """A sweep whose corner runs wait until PARTIES of them have started, and answer with their round's folder."""
    corners = [locked.corners(ROOT)[name] for name in ("typ", "slow")]
    monkeypatch.setattr(sweep, "check_inputs", lambda name, corner_names, root: (["dut"], corners, []))
    monkeypatch.setattr(sweep.library, "family_of", lambda name, root: "nand3")
    monkeypatch.setattr(sweep.locked, "own_supplies", lambda name, root: [])
    barrier = threading.Barrier(parties, timeout=10)

    def run_corner(duts, corner, supplies, load_pf, folder, log, served=()):
        barrier.wait()
        return {"cell": {"folder": folder.parent.name}}, {"corner": corner.name}

    monkeypatch.setattr(sweep, "run_corner", run_corner)


def test_the_rerun_runs_beside_the_first_round(monkeypatch, tmp_path):
    # four sessions, each waiting for all four: a second round run after the first would never start
    fake_sweep(monkeypatch, 4)
    _, chosen, _, rounds = sweep.sweep("nand3", ["typ", "slow"], [2.5], 0.2, repeat=True, root=tmp_path)
    assert len(rounds) == 2
    for index, found in enumerate(rounds, 1):
        assert {found[c.name]["cell"]["folder"] for c in chosen} == {f"round{index}"}
        assert [s["corner"] for s in found["_sessions"]] == ["typ", "slow"]


def test_without_a_rerun_there_is_one_round(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, 2)
    _, _, _, rounds = sweep.sweep("nand3", ["typ", "slow"], [2.5], 0.2, root=tmp_path)
    assert len(rounds) == 1 and rounds[0]["typ"]["cell"]["folder"] == "round1"


def test_a_round_that_fails_fails_the_sweep(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, 1)

    def broken(duts, corner, supplies, load_pf, folder, log, served=()):
        raise sweep.NabixError(f"{folder}: ngspice failed")

    monkeypatch.setattr(sweep, "run_corner", broken)
    with pytest.raises(sweep.NabixError, match="round2/typ: ngspice failed|round1/typ: ngspice failed"):
        sweep.sweep("nand3", ["typ", "slow"], [2.5], 0.2, repeat=True, root=tmp_path)
