import math

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from . import NabixError
from .grid import DELAY_AT, SLEW_HIGH, SLEW_LOW, SLEWS, LOADS

TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"), "fall": ("cell_fall", "fall_transition", "fall_power")}


def quoted(text):
    return EscapedString(text)


def table(name, template, slews, loads, entries, edge, key):
    """One slew-by-load table; every entry of the grid must be there and be a number."""
    values = np.zeros((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            entry = entries.get((edge, slew, load))
            if entry is None or not math.isfinite(entry.get(key, math.nan)):
                raise NabixError(f"{name} of {template}: no {key} at {slew} ns and {load} pF")
            values[i, j] = entry[key]
    group = Group(name, [template])
    group.set_array("index_1", np.array(slews))
    group.set_array("index_2", np.array(loads))
    group.set_array("values", values)
    return group


def templates(drives):
    groups = []
    for drive in drives:
        for kind, name in (("lu_table_template", f"delay_{drive}"), ("power_lut_template", f"energy_{drive}")):
            group = Group(kind, [name], [Attribute("variable_1", "input_net_transition"),
                                         Attribute("variable_2", "total_output_net_capacitance")])
            group.set_array("index_1", np.array(SLEWS))
            group.set_array("index_2", np.array(LOADS[drive]))
            groups.append(group)
    return groups


def cell_group(result):
    cell, corner = result["cell"], result["corner"]
    group = Group("cell", [cell.name], [Attribute("area", result["area"])])
    if result["leakage"]:
        average = sum(p for _, p in result["leakage"]) / len(result["leakage"])
        group.attributes.append(Attribute("cell_leakage_power", round(average * 1e12, 6)))
        for state, power in result["leakage"]:
            if not state:  # a tie has one state, given by cell_leakage_power alone
                continue
            when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
            group.groups.append(Group("leakage_power", [], [Attribute("when", quoted(when)),
                                                           Attribute("value", round(power * 1e12, 6))]))
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group.groups.append(Group("pg_pin", [supply], [Attribute("voltage_name", supply), Attribute("pg_type", kind)]))

    for name, direction in result["cell"].ports:
        if name in ("VDD", "VSS"):
            continue
        pin = Group("pin", [name], [Attribute("direction", direction), Attribute("related_power_pin", "VDD"),
                                    Attribute("related_ground_pin", "VSS")])
        if direction == "input":
            if name not in result["capacitance"]:
                raise NabixError(f"{cell.name} at {corner.name}: no capacitance for pin {name}")
            rise, fall = result["capacitance"][name]
            pin.attributes += [Attribute("capacitance", round((rise + fall) / 2, 6)),
                               Attribute("rise_capacitance", round(rise, 6)), Attribute("fall_capacitance", round(fall, 6))]
        elif name in cell.constants:
            pin.attributes.append(Attribute("function", quoted(cell.function(name))))
        elif not result.get("levels"):  # a stated swing never reaches 10% and 90% of VDD: direction only
            pin.attributes += [Attribute("function", quoted(cell.function())),
                               Attribute("max_capacitance", max(LOADS[cell.drive]))]
            for related in cell.inputs:
                if related not in result["arcs"]:
                    raise NabixError(f"{cell.name} at {corner.name}: no arc from {related}")
                arc = result["arcs"][related]
                timing = Group("timing", [], [Attribute("related_pin", quoted(related)),
                                              Attribute("timing_sense", arc["sense"]),
                                              Attribute("timing_type", "combinational")])
                power = Group("internal_power", [], [Attribute("related_pin", quoted(related))])
                for edge, (delay, slew, energy) in TABLES.items():
                    template = f"delay_{cell.drive}"
                    timing.groups.append(table(delay, template, SLEWS, LOADS[cell.drive], arc["entries"], edge, "delay"))
                    timing.groups.append(table(slew, template, SLEWS, LOADS[cell.drive], arc["entries"], edge, "slew"))
                    power.groups.append(table(energy, f"energy_{cell.drive}", SLEWS, LOADS[cell.drive],
                                              arc["entries"], edge, "energy"))
                pin.groups += [timing, power]
        group.groups.append(pin)
    return group


def library(name, corner, results, source, left_out=None):
    """The Liberty text of one corner; SOURCE names what made it, for the header, and LEFT_OUT {cell: finding}
    the cells that it leaves out and why."""
    comment = f"Generated by nabix lib from {source}; edit the sources, not this file"
    for cell, finding in sorted((left_out or {}).items()):
        comment += f". Left out: {cell}, because {finding}"
    head = [
        Attribute("comment", quoted(comment)),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1uA")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1pW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1),
        Attribute("nom_voltage", corner.vdd),
        Attribute("nom_temperature", corner.temp),
        Attribute("default_operating_conditions", corner.name),
        Attribute("slew_derate_from_library", 1),
        Attribute("default_cell_leakage_power", 0),
        Attribute("default_fanout_load", 1),
        Attribute("default_inout_pin_cap", 0),
        Attribute("default_input_pin_cap", 0),
        Attribute("default_output_pin_cap", 0),
    ]
    for edge in ("rise", "fall"):
        head += [Attribute(f"input_threshold_pct_{edge}", DELAY_AT * 100),
                 Attribute(f"output_threshold_pct_{edge}", DELAY_AT * 100),
                 Attribute(f"slew_lower_threshold_pct_{edge}", SLEW_LOW * 100),
                 Attribute(f"slew_upper_threshold_pct_{edge}", SLEW_HIGH * 100)]
    head += [Attribute("voltage_map", ["VDD", corner.vdd]), Attribute("voltage_map", ["VSS", 0])]
    group = Group("library", [name], head)
    group.groups.append(Group("operating_conditions", [corner.name], [
        Attribute("process", 1), Attribute("voltage", corner.vdd), Attribute("temperature", corner.temp)]))
    group.groups += templates(sorted({r["cell"].drive for r in results if r["cell"].logic and not r.get("levels")}))
    group.groups += [cell_group(r) for r in sorted(results, key=lambda r: r["cell"].name)]
    return str(group) + "\n"
