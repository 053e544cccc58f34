"""The fixed list of entries that CI simulates afresh, and the rule that the list must follow."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ocflop.measure import arcs


class PointsError(ValueError):
    pass


@dataclass
class Selection:
    """Entries of one flop to simulate: CLK->Q delay and slew at clock slews x loads, the D
    constraint tables at the grid of the two slews, and the capacitance of the pins."""
    kit: str
    cell: str
    clock_slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    related_pin_transition: list = field(default_factory=list)
    constrained_pin_transition: list = field(default_factory=list)
    capacitance: list = field(default_factory=list)

    def delay_entries(self):
        return {(slew, load) for slew in self.clock_slews for load in self.loads}

    def constraint_entries(self):
        return {(clock, data) for clock in self.related_pin_transition
                for data in self.constrained_pin_transition}


NUMBER_LISTS = ("clock_slews", "loads", "related_pin_transition", "constrained_pin_transition")


def read_points(path):
    """Selections by (kit, cell) from the list file; anything unexpected is an error."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PointsError(f"cannot read the point list {path}: {error}") from None
    cells = document.get("cell")
    unknown = set(document) - {"cell"}
    if unknown or not isinstance(cells, list) or not cells:
        raise PointsError(f"{path}: expected [[cell]] tables only, found {sorted(document)}")
    selections = {}
    for number, entry in enumerate(cells, 1):
        where = f"{path}, cell {number}"
        allowed = {"kit", "name", "capacitance", *NUMBER_LISTS}
        if set(entry) != allowed:
            raise PointsError(f"{where}: keys {sorted(entry)}, expected {sorted(allowed)}")
        lists = {}
        for name in NUMBER_LISTS:
            values = entry[name]
            if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                     and math.isfinite(value) and value > 0 for value in values):
                raise PointsError(f"{where}: {name} must be a list of positive numbers")
            if sorted(set(values)) != list(values):
                raise PointsError(f"{where}: {name} must rise and hold no value twice")
            lists[name] = [float(value) for value in values]
        pins = entry["capacitance"]
        if not pins or not all(isinstance(pin, str) for pin in pins):
            raise PointsError(f"{where}: capacitance must list pin names")
        key = (entry["kit"], entry["name"])
        if key in selections:
            raise PointsError(f"{where}: {key[1]} of {key[0]} is listed twice")
        selections[key] = Selection(entry["kit"], entry["name"], capacitance=list(pins), **lists)
    return selections


def kit_rule(kit, cell):
    """What the list must hold for one flop: every CLK->Q entry, every pin, and the constraint
    tables on the kit's own index points."""
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    delay = next(arc for arc in cs.timing if arc.timing_type == "rising_edge" and arc.pin == roles.q
                 and arc.related_pin == roles.clock).tables["cell_rise"]
    setup = next(arc for arc in cs.timing if arc.timing_type == "setup_rising"
                 and arc.pin == roles.data).tables["rise_constraint"]
    slews = dict(zip(kit.header.templates[setup.template].variables, (setup.index_1, setup.index_2)))
    pins = sorted(name for name, pin in cs.pins.items() if pin.direction == "input")
    return Selection(kit.short, cell, list(delay.index_1), list(delay.index_2),
                     list(slews["related_pin_transition"]), list(slews["constrained_pin_transition"]),
                     pins)


def _close(listed, grid):
    """The listed values, each matched to exactly one grid value."""
    matched = []
    for value in listed:
        near = [point for point in grid if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12)]
        if len(near) != 1:
            raise PointsError(f"{value:g} is not a point of the grid {list(grid)}")
        matched.append(near[0])
    return matched


def on_grid(selection, rule):
    """The selection with its values snapped to the kit's grid; a value off the grid fails."""
    return Selection(selection.kit, selection.cell,
                     _close(selection.clock_slews, rule.clock_slews), _close(selection.loads, rule.loads),
                     _close(selection.related_pin_transition, rule.related_pin_transition),
                     _close(selection.constrained_pin_transition, rule.constrained_pin_transition),
                     list(selection.capacitance))
