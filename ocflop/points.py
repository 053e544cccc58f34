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
    """Entries of one flop to simulate: CLK->Q delay and slew at clock slews x loads, the sample of
    the D constraint tables, and the capacitance of the pins. The sample is every kit point of the
    table named whole (by its timing type and quantity) and the four corners of every other."""
    kit: str
    cell: str
    clock_slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    whole_table: str = ""
    capacitance: list = field(default_factory=list)

    def delay_entries(self):
        return {(slew, load) for slew in self.clock_slews for load in self.loads}


NUMBER_LISTS = ("clock_slews", "loads")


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
        allowed = {"kit", "name", "capacitance", "whole_table", *NUMBER_LISTS}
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
        whole = entry["whole_table"]
        if not isinstance(whole, str) or len(whole.split()) != 2:
            raise PointsError(f"{where}: whole_table must name a table by its timing type and quantity")
        key = (entry["kit"], entry["name"])
        if key in selections:
            raise PointsError(f"{where}: {key[1]} of {key[0]} is listed twice")
        selections[key] = Selection(entry["kit"], entry["name"], whole_table=whole, capacitance=list(pins),
                                    **lists)
    return selections


def kit_rule(kit, cell):
    """What the list must hold for one flop: every CLK->Q entry of its frozen grid, every pin, and the
    D table that the build searches whole."""
    from ocflop import char

    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    clock_arc = next(arc for arc in cs.timing if arc.timing_type == "rising_edge" and arc.pin == roles.q
                     and arc.related_pin == roles.clock)
    delay = kit.table_shape(cell, clock_arc, "cell_rise")
    whole = arcs.CASES[char.WHOLE_TABLE]
    pins = sorted(name for name, pin in cs.pins.items() if pin.direction == "input")
    return Selection(kit.short, cell, list(delay.index_1), list(delay.index_2),
                     f"{whole['timing_type']} {whole['quantity']}", pins)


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
    """The selection with its values snapped to the kit's grid; a value off the grid fails, and so
    does a table named whole that the build does not search whole, because its entries would then
    run in decks unlike the build's."""
    if selection.whole_table != rule.whole_table:
        raise PointsError(f"{selection.cell}: the list names {selection.whole_table!r} as the table searched "
                          f"whole, the build searches {rule.whole_table!r} whole")
    return Selection(selection.kit, selection.cell,
                     _close(selection.clock_slews, rule.clock_slews), _close(selection.loads, rule.loads),
                     selection.whole_table, list(selection.capacitance))
