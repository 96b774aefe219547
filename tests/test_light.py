import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from nabix import NabixError, light
from nabix.cellmodel import read_cell

VDD = 2.5
RAMP = 125e-12
NAND3 = read_cell("bc_nand3_fcepd", ROOT)

# THE NAND3 DECK'S EDGES: A RISES, B FALLS AND RISES, C FALLS AND RISES, A FALLS
EDGES = [("A", 1), ("B", 0), ("B", 1), ("C", 0), ("C", 1), ("A", 0)]
START = {"A": 0, "B": 1, "C": 1}
# HOLDS WHERE Y IS LOW AND WHERE IT IS HIGH, AND THE TIME STEP OF EACH RUN
RUN_STEPS = {"light_fine.txt": ((8e-9, 5e-9), 10e-12), "light_hold.txt": ((2e-6, 2e-6), 1e-9)}


def waveforms(holds, step, edges=EDGES, start=START, end_short=0.0):
    """Time, ideal inputs and ideal Y of the NAND3 through EDGES from 1 ns, each held HOLDS[0] where Y is low
    and HOLDS[1] where it is high."""
    states = [dict(start)]
    for moved, to in edges:
        states.append({**states[-1], moved: to})
    edge_times = [1e-9]
    for state in states[1:]:
        edge_times.append(edge_times[-1] + holds[NAND3.value(state)])
    stop = edge_times.pop() - end_short
    edge_times = [round(at, 14) for at in edge_times]
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, step), np.array(edge_times) + RAMP, [stop]]), 14))
    pins = {}
    for pin in NAND3.inputs:
        value = np.full(time.shape, float(start[pin]))
        level = start[pin]
        for (moved, to), at in zip(edges, edge_times):
            if moved == pin:
                ramp = np.clip((time - at) / RAMP, 0, 1)
                value = np.where(time >= at, level + (to - level) * ramp, value)
                level = to
        pins[pin] = value * VDD
    y = np.full(time.shape, VDD * NAND3.value(start))
    for state, at in zip(states[1:], edge_times):
        y = np.where(time >= at + RAMP, VDD * NAND3.value(state), y)
    return time, pins, y, edge_times


def write(folder, name, time, pins, ys, header=None):
    columns = ["time"] + [f"v({pin})" for pin in NAND3.inputs] + ["v(VDD)"] + [f"v({y})" for y in light.LOADS]
    rows = [time] + [pins[pin] for pin in NAND3.inputs] + [np.full(time.shape, VDD)] + [ys[y] for y in light.LOADS]
    lines = [" ".join(header or columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*rows)]
    (folder / name).write_text("\n".join(lines) + "\n")


def runs(folder, change=None, **shape):
    """Both runs of an ideal NAND3; CHANGE(run name, time, edge times, ys) may alter Y in place."""
    for name, (hold, step) in RUN_STEPS.items():
        time, pins, y, edge_times = waveforms(hold, step, **shape)
        ys = {load: y.copy() for load in light.LOADS}
        if change:
            change(name, time, edge_times, ys)
        write(folder, name, time, pins, ys)


def ring(load, run, hold_index, peak_to_peak):
    """A CHANGE that adds a sine of PEAK_TO_PEAK to LOAD in hold HOLD_INDEX (1 = after the first edge), at a
    frequency whose peaks fall on the run's time points."""
    def change(name, time, edge_times, ys):
        if name != run:
            return
        frequency = 1e9 if name == "light_fine.txt" else 0.25e9
        start = edge_times[hold_index - 1] + RAMP
        end = edge_times[hold_index] if hold_index < len(edge_times) else time[-1] + 1
        inside = (time > start) & (time <= end)
        ys[load][inside] += peak_to_peak / 2 * np.sin(2 * math.pi * frequency * time[inside])
    return change


def offset(load, run, hold_index, volts):
    """A CHANGE that shifts LOAD by VOLTS through hold HOLD_INDEX."""
    def change(name, time, edge_times, ys):
        if name != run:
            return
        start = edge_times[hold_index - 1] + RAMP
        end = edge_times[hold_index] if hold_index < len(edge_times) else time[-1] + 1
        ys[load][(time > start) & (time <= end)] += volts
    return change


def both(*changes):
    def change(*args):
        for each in changes:
            each(*args)
    return change


# CLEAN WAVEFORMS
def test_ideal_gate_reads_no_ringing_and_no_distance(tmp_path):
    runs(tmp_path)
    result = light.measure(NAND3, tmp_path)
    for y in light.LOADS:
        (ringing, _), (level, _) = result[y]
        assert ringing == pytest.approx(0, abs=1e-9)
        assert level == pytest.approx(0, abs=1e-9)


# JUST PAST EACH ROW
@pytest.mark.parametrize("run", list(RUN_STEPS))
@pytest.mark.parametrize("peak_to_peak, past", [(50.5e-3, True), (49.5e-3, False)])
def test_ringing_just_past_the_row_reads_past_it(tmp_path, run, peak_to_peak, past):
    runs(tmp_path, ring("Y10", run, 3, peak_to_peak))
    (ringing, where), _ = light.measure(NAND3, tmp_path)["Y10"]
    assert ringing == pytest.approx(peak_to_peak, rel=2e-3)
    assert (ringing * 1e3 > 50) == past
    assert where == f"{run} hold 3 (A B C = 111)"


@pytest.mark.parametrize("run", list(RUN_STEPS))
@pytest.mark.parametrize("share, past", [(0.1005, True), (0.0995, False)])
def test_level_just_past_the_row_reads_past_it(tmp_path, run, share, past):
    # hold 2 is state 101, where Y is high
    runs(tmp_path, offset("Y20", run, 2, -share * VDD))
    _, (level, where) = light.measure(NAND3, tmp_path)["Y20"]
    assert level == pytest.approx(share, rel=1e-6)
    assert (level * 1e2 > 10) == past
    assert where == f"{run} hold 2 (A B C = 101)"


def test_distance_above_the_high_rail_counts(tmp_path):
    runs(tmp_path, offset("Y0", "light_hold.txt", 2, 0.3))
    _, (level, _) = light.measure(NAND3, tmp_path)["Y0"]
    assert level == pytest.approx(0.3 / VDD)


# THE WORST, WHEREVER IT STANDS
@pytest.mark.parametrize("first, last", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_hold_in_either_order(tmp_path, first, last):
    runs(tmp_path, both(ring("Y0", "light_fine.txt", 1, first), ring("Y0", "light_fine.txt", 5, last)))
    (ringing, where), _ = light.measure(NAND3, tmp_path)["Y0"]
    assert ringing == pytest.approx(max(first, last), rel=2e-3)
    assert where.endswith("hold 1 (A B C = 111)" if first > last else "hold 5 (A B C = 111)")


@pytest.mark.parametrize("fine, hold", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_run_in_either_order(tmp_path, fine, hold):
    runs(tmp_path, both(ring("Y50", "light_fine.txt", 3, fine), ring("Y50", "light_hold.txt", 3, hold)))
    (ringing, where), _ = light.measure(NAND3, tmp_path)["Y50"]
    assert ringing == pytest.approx(max(fine, hold), rel=2e-3)
    assert where.startswith("light_fine.txt" if fine > hold else "light_hold.txt")


@pytest.mark.parametrize("light_load, heavy_load", [(0.2, 0.1), (0.1, 0.2)])
def test_each_load_keeps_its_own_worst(tmp_path, light_load, heavy_load):
    runs(tmp_path, both(ring("Y0", "light_fine.txt", 1, light_load), ring("Y200", "light_fine.txt", 1, heavy_load)))
    result = light.measure(NAND3, tmp_path)
    assert result["Y0"][0][0] == pytest.approx(light_load, rel=2e-3)
    assert result["Y200"][0][0] == pytest.approx(heavy_load, rel=2e-3)
    assert result["Y10"][0][0] == pytest.approx(0, abs=1e-9)


def test_ringing_before_the_window_is_not_read(tmp_path):
    # a ring over the first 4 ns of an 8 ns hold ends before the last 3 ns
    def early(name, time, edge_times, ys):
        if name == "light_fine.txt":
            start = edge_times[0] + RAMP
            inside = (time > start) & (time < start + 4e-9)
            ys["Y0"][inside] += 0.5 * np.sin(2 * math.pi * 1e9 * time[inside])
    runs(tmp_path, early)
    (ringing, _), _ = light.measure(NAND3, tmp_path)["Y0"]
    assert ringing == pytest.approx(0, abs=1e-9)


# MISSING OR GARBLED RUNS FAIL
def test_missing_run_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "light_hold.txt").unlink()
    with pytest.raises(NabixError, match="light_hold.txt: not found"):
        light.measure(NAND3, tmp_path)


def test_columns_of_another_bench_fail(tmp_path):
    runs(tmp_path)
    time, pins, y, _ = waveforms((8e-9, 5e-9), 10e-12)
    header = ["time", "v(a)", "v(b)", "v(c)", "v(vdd)", "v(y0)", "v(y10)", "v(y20)", "v(y50)", "v(y)"]
    write(tmp_path, "light_fine.txt", time, pins, {load: y for load in light.LOADS}, header)
    with pytest.raises(NabixError, match="columns"):
        light.measure(NAND3, tmp_path)


def test_line_that_is_not_numbers_fails(tmp_path):
    runs(tmp_path)
    path = tmp_path / "light_fine.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NabixError, match="not numbers"):
        light.measure(NAND3, tmp_path)


def test_run_that_ends_early_in_its_last_hold_fails(tmp_path):
    runs(tmp_path, end_short=2e-9)
    with pytest.raises(NabixError, match="ends .* into its last hold"):
        light.measure(NAND3, tmp_path)


def test_hold_without_room_before_its_window_fails(tmp_path):
    for name in RUN_STEPS:
        time, pins, y, _ = waveforms((4.4e-9, 4.4e-9) if name == "light_fine.txt" else (2e-6, 2e-6), 10e-12
                                     if name == "light_fine.txt" else 1e-9)
        write(tmp_path, name, time, pins, {load: y for load in light.LOADS})
    with pytest.raises(NabixError, match="hold 1 lasts 4.33 ns, less than its window and 1.5 ns before it"):
        light.measure(NAND3, tmp_path)


def test_run_without_an_arc_fails_naming_it(tmp_path):
    edges = [("A", 1), ("B", 0), ("B", 1), ("A", 0)]
    runs(tmp_path, edges=edges)
    with pytest.raises(NabixError, match="no hold after C takes Y low with A=1 B=1"):
        light.measure(NAND3, tmp_path)


def test_two_inputs_moving_into_one_hold_fail(tmp_path):
    # C falls with B's rise instead of one hold later, and rises again on time
    runs(tmp_path)
    time, pins, y, edge_times = waveforms((8e-9, 5e-9), 10e-12)
    down = np.clip((time - edge_times[2]) / RAMP, 0, 1)
    up = np.clip((time - edge_times[4]) / RAMP, 0, 1)
    pins["C"] = VDD * (1 - down + up)
    write(tmp_path, "light_fine.txt", time, pins, {load: y for load in light.LOADS})
    with pytest.raises(NabixError, match="more than one input moves into A B C = 110"):
        light.measure(NAND3, tmp_path)


def test_post_without_its_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    found = subprocess.run([sys.executable, "-m", "nabix.light", "bc_nand3_fcepd"], cwd=ROOT, capture_output=True,
                           text=True, env=env)
    assert found.returncode == 1 and "SIGNOFF_DIR" in found.stderr
    assert "worst_ringing_mv" not in found.stdout


def test_post_prints_each_load_and_the_worst(tmp_path):
    runs(tmp_path, ring("Y20", "light_fine.txt", 5, 0.08))
    found = subprocess.run([sys.executable, "-m", "nabix.light", "bc_nand3_fcepd"], cwd=ROOT, capture_output=True,
                           text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert found.returncode == 0, found.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", found.stdout, re.M)}
    assert figures["ringing_20f_mv"] == pytest.approx(80, rel=2e-3)
    assert figures["worst_ringing_mv"] == pytest.approx(80, rel=2e-3)
    assert figures["ringing_0_mv"] == pytest.approx(0, abs=1e-6)
    assert set(figures) == {f"{kind}_{load}_{unit}" for load in light.LOADS.values()
                            for kind, unit in (("ringing", "mv"), ("level", "pct"))} | {"worst_ringing_mv",
                                                                                          "worst_level_pct"}


# THE DECKS WITH A STAND-IN GATE: EVERY ARC IS HELD IN BOTH RUNS
def stand_in(cell, ring_state=None, peak_to_peak=0.0):
    """A gate whose Y follows its function within the input edge, with a 1 GHz sine of PEAK_TO_PEAK in
    RING_STATE."""
    def indicator(state):
        sign = {1: "", 0: "-"}
        return "*".join(f"(1+tanh({sign[state[pin]]}20*(v({pin})-v(VDD)/2)))/2" for pin in cell.inputs)
    high = "+".join(indicator(state) for state in cell.states() if cell.value(state))
    sine = f"+{peak_to_peak / 2:g}*sin(6.283185e9*time)*{indicator(ring_state)}" if ring_state else ""
    pins = " ".join(cell.inputs)
    return "\n".join([f".subckt {cell.name} {pins} Y VDD VSS", f"BY Y VSS V=v(VDD)*({high}){sine}",
                      ".ends"])


def run_deck(tmp_path, gate, **ring_of):
    cell = read_cell(f"bc_{gate}_fcepd", ROOT)
    title, rest = (ROOT / "benches" / f"{gate}_fcepd_light.sp").read_text().split("\n", 1)
    # the stand-in has no race to resolve, so a coarser bound keeps the test short
    assert rest.count("$&tstop 0 1p uic") == 1
    rest = rest.replace("$&tstop 0 1p uic", "$&tstop 0 20p uic")
    (tmp_path / "run.sp").write_text("\n".join([title, f".param vdd={VDD:g}", stand_in(cell, **ring_of), rest]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    return cell, light.measure(cell, tmp_path)


@pytest.mark.parametrize("gate", ["nand3", "aoi21", "oai21", "nor4"])
def test_deck_holds_every_arc(tmp_path, gate):
    _, result = run_deck(tmp_path, gate)
    for y in light.LOADS:
        (ringing, _), (level, _) = result[y]
        assert ringing < 1e-6 and level < 1e-6


def test_deck_reads_ringing_in_a_low_state_of_the_aoi21(tmp_path):
    cell, result = run_deck(tmp_path, "aoi21", ring_state={"A1": 1, "A2": 0, "B": 1}, peak_to_peak=0.06)
    (ringing, where), _ = result["Y0"]
    assert ringing == pytest.approx(0.06, rel=0.02)
    assert "A1 A2 B = 101" in where


def test_supply_that_sags_through_the_run_fails(tmp_path):
    runs(tmp_path)
    path = tmp_path / "light_hold.txt"
    lines = path.read_text().splitlines()
    half = len(lines) * 3 // 4
    lines[half:] = [" ".join(words[:4] + [f"{VDD * 0.9:.12e}"] + words[5:]) for words in map(str.split, lines[half:])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NabixError, match="does not stay there"):
        light.measure(NAND3, tmp_path)
