import csv
import io
import subprocess
from pathlib import Path

from . import ranking, ratings
from .ranking import ranking_text
from .sweep import (HBT_FIGURES, JUDGED, LOAD_SWEEP_VDD, LOWER_HZ, OWN_LEVEL_LOAD_PF, STATED_HZ, STATED_VDD,
                    SIDE_LOAD_PF, SIDE_VDD, UNJUDGED, UPPER_HZ, q2_of, short_of_the_rails, slowest, toggle_text)

BASE_COLUMNS = ["kind", "pin", "side", "vdd", "load_pf", "freq_mhz", "tplh_ps", "tphl_ps", "tpd_ps", "settle_rise_ns",
                "settle_fall_ns", "own_high", "own_low", "own_settle_rise_ns", "own_settle_fall_ns", "cycle_charge_pc",
                "settles_rails", "settles_own_swing", "current_ua", "q2_crossed", "q2_nb2_v", "q2_y_v", "q2_saturated"]
RESULT_COLUMNS = ["figure", "greater", "reason", "record_sha256", "netlist_sha256", "commit"]


# RANKING
def rankings(round_results, corner, cells):
    """Both rankings at each toggle supply of CORNER: rail to rail (ranked rivals only) and at own swing."""
    per_cell = round_results[corner]
    supplies = sorted({vdd for cell in cells for vdd in per_cell[cell]["toggles"]})
    return {vdd: ranking.both({cell: per_cell[cell]["toggles"][vdd] for cell in cells}) for vdd in supplies}


def compare_rounds(first, second, corners, cells):
    """Every toggle figure and ranking of two rounds that differ, as sentences; an empty list when all held."""
    differences = []
    for corner in corners:
        for cell in cells:
            for vdd, toggles in first[corner][cell]["toggles"].items():
                again = second[corner][cell]["toggles"][vdd]
                for figure in ("rails", "own"):
                    a, b = toggles[figure], again[figure]
                    if (a.rate_hz, a.greater) != (b.rate_hz, b.greater):
                        differences.append(f"{cell} at {corner}, {vdd:g} V, {'own swing' if figure == 'own' else 'rails'}: "
                                           f"{toggle_text(a)} then {toggle_text(b)}")
        one, two = rankings(first, corner, cells), rankings(second, corner, cells)
        for vdd in one:
            for kind in one[vdd]:
                if one[vdd][kind] != two[vdd][kind]:
                    differences.append(f"ranking at {corner}, {vdd:g} V, {kind}: {ranking_text(one[vdd][kind])} then "
                                       f"{ranking_text(two[vdd][kind])}")
    return differences


def compare_corners(round_results, corners, cells):
    """Supplies at which the corners rank the rivals differently, as sentences."""
    if len(corners) < 2:
        return []
    found = {corner: rankings(round_results, corner, cells) for corner in corners}
    differences = []
    first = corners[0]
    for other in corners[1:]:
        # a corner's own supplies are toggled there alone, so only the supplies of both are compared
        for vdd, kinds in found[first].items():
            if vdd not in found[other]:
                continue
            for kind, order in kinds.items():
                other_order = found[other][vdd].get(kind, [])
                if [name for _, name in order] != [name for _, name in other_order]:
                    differences.append(f"at {vdd:g} V, {kind}, {first} ranks {ranking_text(order)} and {other} ranks "
                                       f"{ranking_text(other_order) or 'none'}")
    return differences


def ranking_lines(toggles, vdd):
    """The two ranking lines of one supply, as the sweep's summary and the study give them."""
    ranked, others = ranking.rail_to_rail(toggles)
    places = ", ".join(f"{place}. {cell} ({toggle_text(toggles[cell]['rails'])})" for place, cell in ranked)
    text = f"- Ranking by rail-to-rail toggle rate at {vdd:g} V: {places or 'no rival reaches both rails'}"
    if others:
        text += "; not ranked, because Y stops short of a rail or has no rate: " + ", ".join(
            f"{cell} ({unranked_text(toggles[cell], vdd)})" for cell in others)
    own = ranking.own_swing(toggles)
    return [text + ".", f"- By toggle rate at own swing at {vdd:g} V: " + ", ".join(
        f"{place}. {cell} ({toggle_text(toggles[cell]['own'])}, {volts(toggles[cell]['own_low'])} to "
        f"{volts(toggles[cell]['own_high'])} V)" for place, cell in own) + "."]


def unranked_text(entry, vdd):
    low, high = entry["own_low"], entry["own_high"]
    if short_of_the_rails(low, high, vdd):
        return f"Y swings from {volts(low)} to {volts(high)} V"
    return entry["rails"].reason or "no rail-to-rail rate"


# CSV
def hbt_columns(dut):
    columns = []
    for hbt in dut.hbts:
        for figure in HBT_FIGURES:
            unit = "ma" if figure == "ic" else "v"
            columns.append(f"{hbt.name}_{figure}_{unit}")
            for rated, name, _, _ in ratings.ratings(dut.card, hbt.nx):
                if rated == figure:
                    columns.append(f"{hbt.name}_{figure}_{name.replace(' ', '_')}_{unit}")
    return columns


def csv_text(dut, result, commit="no git commit"):
    """Every run of one variant at one corner, each HBT figure beside its ratings, and the ratings it passes; a first
    row records what the netlist was made from and the toggle rates follow the runs."""
    columns = BASE_COLUMNS + hbt_columns(dut) + ["out_of_rating"] + RESULT_COLUMNS
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, columns, lineterminator="\n")
    writer.writeheader()
    writer.writerow({"kind": "sources", "commit": commit, **dut.sources})
    for row in result["rows"]:
        out = {key: format_value(row.get(key)) for key in BASE_COLUMNS}
        if row["kind"] == "static current":
            out["current_ua"] = format_value(row["current_ua"])
        for hbt in dut.hbts:
            for figure in HBT_FIGURES:
                scale, unit = (1e3, "ma") if figure == "ic" else (1, "v")
                out[f"{hbt.name}_{figure}_{unit}"] = format_value(row["hbt"][hbt.name][figure] * scale)
                for rated, name, value, _ in ratings.ratings(dut.card, hbt.nx):
                    if rated == figure:
                        out[f"{hbt.name}_{figure}_{name.replace(' ', '_')}_{unit}"] = format_value(value * scale)
        out["out_of_rating"] = "; ".join(over_text(item) for item in row["over"])
        writer.writerow(out)
    for row in result["rows"]:
        if row["kind"] == "static current":
            for state in row["states"]:
                writer.writerow({"kind": f"static state {state['state']}", "vdd": format_value(row["vdd"]),
                                 "load_pf": format_value(row["load_pf"]),
                                 "current_ua": format_value(state["current_na"] * 1e-3)})
    for vdd, toggles in sorted(result["toggles"].items()):
        for key, figure in (("rails", "rails"), ("own", "own swing")):
            toggle = toggles[key]
            writer.writerow({"kind": "toggle rate", "figure": figure, "pin": toggles["pin"],
                             "side": toggles.get("side", ""), "vdd": format_value(vdd),
                             "load_pf": format_value(toggles.get("load_pf")),
                             "freq_mhz": format_value(None if toggle.rate_hz is None else toggle.rate_hz / 1e6),
                             "greater": format_value(toggle.greater), "reason": toggle.reason,
                             "own_high": format_value(toggles["own_high"]), "own_low": format_value(toggles["own_low"])})
    return buffer.getvalue()


def format_value(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def over_text(item):
    hbt, figure, value, name, rating = item
    scale, unit = (1e3, "mA") if figure == "ic" else (1, "V")
    return f"{hbt} {figure} {value * scale:.3g} {unit} > {name} {rating * scale:.3g} {unit}"


# PLOTS
def plots(duts, round_results, corners, supplies, load_pf, folder, family="nand3"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        per_cell = round_results[corner]
        figure, axes = pyplot.subplots(2, 2, figsize=(10, 7.5))
        width = 0.8 / max(1, len(duts))
        for index, dut in enumerate(duts):
            result = per_cell[dut.cell]
            points = result["points"]
            loads = sorted(load for vdd, load in points if vdd == LOAD_SWEEP_VDD)
            axes[0][0].plot(loads, [delay_of(points[(LOAD_SWEEP_VDD, load)]) for load in loads], "o-", label=dut.cell)
            axes[0][1].plot(supplies, [delay_of(points[(vdd, round(load_pf, 6))]) for vdd in supplies], "o-",
                            label=dut.cell)
            toggles = result["toggles"]
            at = sorted(toggles)
            axes[1][0].plot(at, [rate_mhz(toggles[v]["rails"]) for v in at], "o-", label=f"{dut.cell}, rails")
            axes[1][0].plot(at, [rate_mhz(toggles[v]["own"]) for v in at], "s--", label=f"{dut.cell}, own swing")
            held = result["static"].get(STATED_VDD) or next(iter(result["static"].values()))
            axes[1][1].bar([k + index * width for k in range(len(held["states"]))],
                           [state["current_na"] for state in held["states"]], width,
                           label=f"{dut.cell}; {result['supply']['current_ua']:.1f} uA mean at {STATED_HZ / 1e6:g} MHz")
            axes[1][1].set_xticks(range(len(held["states"])), [state["state"] for state in held["states"]])
        axes[0][0].set(xscale="log", xlabel="load (pF)", ylabel="mean delay (ps)", title=f"delay at {LOAD_SWEEP_VDD} V")
        axes[0][1].set(xlabel="VDD (V)", ylabel="mean delay (ps)", title=f"delay at {load_pf:g} pF")
        axes[1][0].set(xlabel="VDD (V)", ylabel="toggle rate (MHz)", title=f"toggle rate at {load_pf:g} pF")
        axes[1][1].set(yscale="log", xlabel=f"input state ({''.join(duts[0].inputs)})", ylabel="static current (nA)",
                       title=f"supply current at {STATED_VDD} V, each state held 2 us")
        for row in axes:
            for axis in row:
                axis.grid(True, which="both", alpha=0.3)
                axis.legend(fontsize=7)
        figure.suptitle(f"nabix sweep of {family} at {corner}, slowest input at its slowest held levels")
        figure.tight_layout()
        path = folder / f"{corner}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def delay_of(rows):
    worst = slowest(rows)
    return worst["tpd_ps"] if worst["tpd_ps"] is not None else float("nan")


def rate_mhz(toggle):
    return toggle.rate_hz / 1e6 if toggle.rate_hz is not None else float("nan")


# SUMMARY
# A change under reports/ leaves the sources clean, because make sweep writes the summary of one family
# there before the next family's sweep asks for the commit.
def commit_of(root):
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short=12", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head + (", with uncommitted changes" if changed else "")


def points_text(rows, every):
    """The runs of ROWS, grouped by kind and place, each one named; a group that holds every run of its place
    in EVERY says so in place of listing them."""
    def place(row):
        if row["kind"] == "delay":
            return f"{row['vdd']:g} V {row['load_pf']:g} pF"
        if row["kind"] in ("toggle", "supply current"):
            return f"{row['pin']} {row['vdd']:g} V"
        return f"{row['vdd']:g} V"

    def member(row):
        if row["kind"] == "delay":
            return f"{row['pin']} with {row['side']}" if (place(row), row["pin"]) in repeated else row["pin"]
        if row["kind"] in ("toggle", "supply current"):
            return f"{row['freq_mhz']:.4g} MHz"
        return ""

    runs_of = {}
    for row in every:
        if row["kind"] == "delay":
            runs_of[(place(row), row["pin"])] = runs_of.get((place(row), row["pin"]), 0) + 1
    repeated = {key for key, count in runs_of.items() if count > 1}
    groups = {}
    for row in rows:
        groups.setdefault(row["kind"], {}).setdefault(place(row), []).append(member(row))
    sizes = {}
    for row in every:
        key = (row["kind"], place(row))
        sizes[key] = sizes.get(key, 0) + 1
    parts = []
    for kind, places in groups.items():
        items = []
        for where, members in places.items():
            if not any(members) or len(members) == sizes[(kind, where)] > 1:
                items.append(where + (f" (all {len(members)})" if len(members) > 1 else ""))
            else:
                items.append(f"{where} ({', '.join(members)})")
        parts.append(f"{kind}: {', '.join(items)}")
    return "; ".join(parts)


def out_of_rating(dut, result):
    """Lines of the ratings passed, each with how many runs pass it, the worst value and every run named."""
    lines = []
    rows = result["rows"]
    for hbt in dut.hbts:
        for figure, name, value, source in ratings.ratings(dut.card, hbt.nx):
            past = [row for row in rows if any(o[0] == hbt.name and o[1] == figure and o[3] == name for o in row["over"])]
            if not past:
                continue
            worst = max(row["hbt"][hbt.name][figure] for row in past)
            scale, unit = (1e3, "mA") if figure == "ic" else (1, "V")
            if len(past) == len(rows):
                which = "every run"
            elif len(past) > len(rows) / 2:
                which = "every run except " + points_text([row for row in rows if row not in past], rows)
            else:
                which = points_text(past, rows)
            lines.append(f"{hbt.name} {figure} past {name} {value * scale:.3g} {unit} ({source}) in {len(past)} of "
                         f"{len(rows)} runs, worst {worst * scale:.3g} {unit}: {which}")
    return lines


def summary(command, root, duts, missing, corners_used, rounds, supplies, load_pf, sessions, family="nand3"):
    cells = [dut.cell for dut in duts]
    corner_names = [corner.name for corner in corners_used]
    first = rounds[0]
    lines = [f"# {family.upper()} sweep", "",
             f"Written by `{command}` at commit {commit_of(root)}, on the netlists that `signoff extract` writes. "
             f"Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the "
             f"Verilog model, under which the input alone moves Y. Every assignment runs at {SIDE_VDD:g} V and "
             f"{SIDE_LOAD_PF:g} pF, each input keeps its slowest one at every other point, and the slowest input gives "
             "each figure.", ""]
    lines.append("Rivals swept: " + ", ".join(cells) + ".")
    if missing:
        lines.append("Not drawn yet, so not swept: " + ", ".join(missing) + ".")
    lines.append("")

    for corner in corners_used:
        per_cell = first[corner.name]
        lines += [f"## {corner.name} ({corner.process}, {corner.temp:g} C)", ""]
        supplies_toggled = sorted(next(iter(per_cell.values()))["toggles"])
        head = ["rival", f"tpLH / tpHL / mean at {STATED_VDD} V, {load_pf:g} pF (ps), slowest input"]
        head += [f"toggle rate at {vdd:g} V" for vdd in supplies_toggled]
        head += [f"supply current at {STATED_HZ / 1e6:g} MHz, {STATED_VDD} V (uA)", "worst static current (nA)"]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for dut in duts:
            result = per_cell[dut.cell]
            worst = slowest(result["points"][(STATED_VDD, round(load_pf, 6))])
            cells_text = [dut.cell, " / ".join(delay_text(worst[k]) for k in ("tplh_ps", "tphl_ps", "tpd_ps")) +
                          f", {input_text(worst)}"]
            for vdd in supplies_toggled:
                toggles = result["toggles"][vdd]
                cells_text.append(f"{toggle_text(toggles['rails'])}; own swing {toggle_text(toggles['own'])} "
                                  f"({volts(toggles['own_low'])} to {volts(toggles['own_high'])} V); "
                                  f"{input_text(toggles)}")
            cells_text.append(f"{result['supply']['current_ua']:.1f}, {input_text(result['supply'])}")
            cells_text.append(", ".join(f"{result['static'][vdd]['current_ua'] * 1e3:.3g} at {vdd:g} V"
                                        for vdd in sorted(result["static"])))
            lines.append("| " + " | ".join(cells_text) + " |")
        lines.append("")
        for vdd in supplies_toggled:
            lines += ranking_lines({cell: per_cell[cell]["toggles"][vdd] for cell in cells}, vdd)
        lines.append("")

    lines += ["## Held inputs", "",
              f"Mean delay at {SIDE_VDD:g} V and {SIDE_LOAD_PF:g} pF under each assignment of the other inputs; the "
              "first of each input is its slowest, which every other point uses.", ""]
    for corner in corner_names:
        for dut in duts:
            lines.append(f"- {dut.cell} at {corner}: " + "; ".join(held_text(first[corner][dut.cell], pin)
                                                                  for pin in dut.inputs) + ".")
    lines.append("")

    lines += ["## Out-of-rating points", "",
              f"Each HBT's peak figures over every run are set beside the ratings of its model card and the "
              f"breakdown voltages of the {ratings.SPECIFICATION}. Every run past a rating stands in the CSV.", ""]
    for corner in corner_names:
        for dut in duts:
            found = out_of_rating(dut, first[corner][dut.cell])
            if not dut.hbts:
                lines.append(f"- {dut.cell} at {corner}: no HBT.")
            elif not found:
                lines.append(f"- {dut.cell} at {corner}: no run past a rating.")
            for line in found:
                lines.append(f"- {dut.cell} at {corner}: {line}.")
    lines.append("")

    lines += ["## Q2 after each fall", ""]
    for corner in corner_names:
        for dut in duts:
            rows = [r for r in first[corner][dut.cell]["rows"] if r["kind"] == "delay" and "q2_crossed" in r]
            if not rows:
                continue
            never = [r for r in rows if not r["q2_crossed"]]
            saturated = [r for r in rows if r["q2_crossed"] and r["q2_saturated"]]
            highest = max((r["q2_nb2_v"] for r in rows if r["q2_crossed"]), default=None)
            text = f"- {dut.cell} at {corner}: Q2 saturated 2 ns after Y falls through 50% in {len(saturated)} of {len(rows)} falls"
            if highest is not None:
                text += f", highest V(NB2) then {highest * 1e3:.0f} mV"
            if never:
                text += f"; Y never falls through 50% in {points_text(never, rows)}"
            lines.append(text + ".")
    if not any(q2_of(dut) for dut in duts):
        lines.append("No rival swept has a Q2.")
    lines.append("")

    lines += ["## Rerun and corners", ""]
    if len(rounds) > 1:
        differences = compare_rounds(rounds[0], rounds[1], corner_names, cells)
        if differences:
            lines.append("The rerun in fresh sessions disagreed with the first run:")
            lines += [f"- {text}" for text in differences]
        else:
            lines.append("The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.")
    else:
        lines.append("Not rerun (nabix sweep --repeat reruns every corner in fresh sessions).")
    lines.append("")
    across = compare_corners(first, corner_names, cells)
    if across:
        lines.append("The corners rank the rivals differently:")
        lines += [f"- {text}" for text in across]
    elif len(corner_names) > 1:
        lines.append("The corners rank the rivals alike at every toggle supply.")
    lines.append("")

    lines += ["## Runs", "", "| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |",
              "|---|---|---|---|---|---|"]
    for index, per_round in enumerate(sessions, 1):
        for session in per_round:
            lines.append(f"| {index} | {session['corner']} | {session['runs']} | {session['seconds']:.0f} | "
                         f"{session['peak_kb'] / 1024:.0f} | {session['first_kb'] / 1024:.0f} / {session['last_kb'] / 1024:.0f} |")
    retried = [f"{cell} at {corner}, round {index}: {', '.join(per_round[corner][cell].get('retried', []))}"
               for index, per_round in enumerate(rounds, 1) for corner in corner_names for cell in cells
               if per_round[corner][cell].get("retried")]
    if retried:
        lines += ["", "Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:", ""]
        lines += [f"- {text}" for text in retried]
    else:
        lines += ["", "ngspice stopped no run."]
    lines += ["", f"Toggle searches run from {LOWER_HZ / 1e6:g} MHz to {UPPER_HZ / 1e6:g} MHz with {UNJUDGED} unjudged "
              f"and {JUDGED} judged cycles; own levels are those that Y reaches 10 ns after each edge at "
              f"{OWN_LEVEL_LOAD_PF:g} pF.", ""]
    return "\n".join(lines)


def input_text(entry):
    """The input of a figure and the levels the others held, as 'B with A1=1 A2=0'."""
    return f"{entry['pin']} with {entry['side']}" if entry.get("side") else entry["pin"]


def held_text(result, pin):
    """PIN's assignments at the point where every one runs, slowest first."""
    rows = [row for row in result["points"][(SIDE_VDD, SIDE_LOAD_PF)] if row["pin"] == pin]
    first = slowest(rows)
    rest = [row for row in rows if row is not first]
    text = f"{input_text(first)} ({delay_text(first['tpd_ps'])} ps)"
    if rest:
        text += ", then " + ", ".join(f"{row['side']} ({delay_text(row['tpd_ps'])} ps)" for row in rest)
    return text


def summary_path(family, whole):
    """reports/sweep.md for the whole NAND3 sweep and reports/sweep_FAMILY.md for another family's; a sweep of
    fewer rivals, corners or supplies lands in build/sweep."""
    name = "sweep.md" if family == "nand3" else f"sweep_{family}.md"
    return Path("reports") / name if whole else Path("build") / "sweep" / name.replace("sweep", "summary")


def volts(value):
    return f"{round(value, 2) + 0.0:.2f}"


def delay_text(value):
    return "no transition" if value is None else f"{value:.0f}"


def write(command, root, duts, missing, corners_used, rounds, supplies, load_pf, target, family="nand3"):
    """CSV per variant and corner, one plot page per corner and the summary; returns the paths written."""
    root = Path(root)
    folder = root / "build" / "sweep"
    written = []
    first = rounds[0]
    commit = commit_of(root)
    for dut in duts:
        for corner in corners_used:
            for index, per_round in enumerate(rounds):
                path = folder / dut.cell / f"{corner.name}{'.rerun' if index else ''}.csv"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(csv_text(dut, per_round[corner.name][dut.cell], commit))
                written.append(path)
            if len(rounds) == 1:
                (folder / dut.cell / f"{corner.name}.rerun.csv").unlink(missing_ok=True)
    written += plots(duts, first, [c.name for c in corners_used], supplies, load_pf, folder / "plots" / family, family)
    sessions = [per_round["_sessions"] for per_round in rounds]
    text = summary(command, root, duts, missing, corners_used, rounds, supplies, load_pf, sessions, family)
    target = root / target
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text + "\n")
    written.append(target)
    return written
