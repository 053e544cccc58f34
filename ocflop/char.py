"""Characterise flops at a kit's nominal corner and run the flop bench."""

import math
import subprocess
from dataclasses import dataclass, field
from datetime import date

import numpy as np
import pandas as pd

from ocflop import jobs, spice, tables
from ocflop.measure import arcs, flopbench

SWEEP_COARSE_PS = 20.0
SWEEP_FINE_PS = 1.0


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        head = out.stdout.strip() or "uncommitted"
        # only the code counts: reports and Liberty written by the run itself do not
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "ocflop", "pyproject.toml"], capture_output=True, text=True).stdout.strip()
        return head + ("+changes" if dirty else "")
    except OSError:
        return "unknown"


def run_line(command):
    return f"`{command}` at commit {commit()} on {date.today().isoformat()}"


@dataclass
class Missing:
    cell: str
    table: str
    reason: str


@dataclass
class Outcome:
    frame: pd.DataFrame
    missing: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)


def nominal(kit):
    return arcs.Corner(kit.nominal_corner, kit.vdd, kit.temp)


def _arc(cs, timing_type, pin=None, related_pin=None):
    for arc in cs.timing:
        if arc.timing_type == timing_type and (pin is None or arc.pin == pin) \
                and (related_pin is None or arc.related_pin == related_pin):
            return arc
    raise ValueError(f"{cs.name} has no {timing_type} arc on {pin} from {related_pin}")


def bench_slews(kit, cs, roles):
    """The bench runs at the first point of the kit's constraint grid and the least load."""
    shape = _arc(cs, "setup_rising", roles.data, roles.clock).tables["rise_constraint"]
    first = dict(zip(kit.header.templates[shape.template].variables, (shape.index_1[0], shape.index_2[0])))
    delay = _arc(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"]
    return first["related_pin_transition"], first["constrained_pin_transition"], delay.index_2[0]


# ----------------------------------------------------------------------------------
# flop bench


def sweep_axes(case, estimate=None):
    """Coarse axis list; with an estimate, a fine window around it too."""
    if estimate is None:
        low, high = (-100.0, 600.0) if case["axis"] == "setup" else (-300.0, 700.0)
        return list(np.arange(low, high + 0.1, SWEEP_COARSE_PS))
    return list(np.arange(math.floor(estimate) - 15.0, math.floor(estimate) + 15.1, SWEEP_FINE_PS))


def run_bench(kit, cell, build="build", jobs_count=None, searches=True, fine=True, cases=None):
    """Sweeps of the bench cases (coarse, then fine near the knee) and their figures."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    clock_slew, data_slew, load = bench_slews(kit, cs, roles)
    names = list(cases or arcs.CASES)

    coarse = [arcs.sweep_deck(kit, cell, corner, name, sweep_axes(arcs.CASES[name]),
                              clock_slew, data_slew, load) for name in names]
    coarse_results = jobs.run_decks(coarse, build, jobs_count, label="bench sweep")
    sweeps = {name: arcs.parse_sweep(result) for name, result in zip(names, coarse_results)}
    estimates = {name: flopbench.pushout(*sweeps[name]) for name in names}

    if not fine:
        transients = sum(len(r.records("POINT")) for r in coarse_results)
        return dict(corner=corner, estimates=estimates, transients=transients)

    # fine window around the coarse pushout point, merged with the coarse sweep
    fine_decks = [arcs.sweep_deck(kit, cell, corner, name, sweep_axes(arcs.CASES[name], estimates[name]),
                            clock_slew, data_slew, load) for name in names]
    fine_results = jobs.run_decks(fine_decks, build, jobs_count, label="bench fine")
    for name, result in zip(names, fine_results):
        axis, tcq = arcs.parse_sweep(result)
        merged = dict(zip(*sweeps[name]))
        merged.update(zip(axis, tcq))
        keys = sorted(merged)
        sweeps[name] = (keys, [merged[k] for k in keys])
    figures = flopbench.figures({name: (np.array(a), np.array(t)) for name, (a, t) in sweeps.items()})

    searched = {name: None for name in names}
    if searches:
        built = [arcs.search_deck(kit, cell, corner, [arcs.SearchTable(
                     name, [arcs.SearchPoint(clock_slew, data_slew, estimates[name])])], load)
                 for name in names]
        results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label="bench search")
        for name, result, (_, plan) in zip(names, results, built):
            values, reasons, _ = arcs.parse_search(result, plan)
            if values[0] is None:
                raise spice.SpiceError(f"bench search {name} failed: {reasons[0]}")
            searched[name] = values[0]
    transients = sum(len(r.records("POINT")) for r in coarse_results + fine_results)
    return dict(corner=corner, sweeps=sweeps, figures=figures, searched=searched,
                estimates=estimates, clock_slew=clock_slew, data_slew=data_slew, load=load,
                transients=transients)


# ----------------------------------------------------------------------------------
# tables


def _row(corner, cell, pin, related_pin, timing_type, timing_sense, quantity, template,
         index_1, index_2, value, deck_hash, when=""):
    return dict(corner=corner, cell=cell, pin=pin, related_pin=related_pin, timing_type=timing_type,
                timing_sense=timing_sense or "", when=when, quantity=quantity, template=template,
                index_1=index_1, index_2=index_2, value=value, deck_hash=deck_hash)


def characterise_flop(kit, cell, build="build", jobs_count=None, predictions=None, selection=None):
    """CLK->Q tables, D setup and hold tables and pin capacitances of one flop; with a
    selection, only its entries."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    rows, missing = [], []
    counts = dict(decks=0, transients=0)

    # decks
    clock_arc = _arc(cs, "rising_edge", roles.q, roles.clock)
    shape = clock_arc.tables["cell_rise"]
    for quantity in ("cell_fall", "rise_transition", "fall_transition"):
        other = clock_arc.tables[quantity]
        if other.index_1 != shape.index_1 or other.index_2 != shape.index_2:
            raise ValueError(f"{cell}: {quantity} grid differs from cell_rise")
    data_slew = shape.index_1[0]
    clock_slews, loads = shape.index_1, shape.index_2
    if selection is not None:
        clock_slews, loads = selection.clock_slews, selection.loads
    delay_decks = [arcs.delay_deck(kit, cell, corner, [slew], loads, data_slew) for slew in clock_slews]

    search_tables = []
    for name in arcs.TABLE_ORDER:
        case = arcs.CASES[name]
        arc = _arc(cs, case["timing_type"], roles.data, roles.clock)
        table = arc.tables[case["quantity"]]
        variables = kit.header.templates[table.template].variables
        points = []
        for value_1 in table.index_1:
            for value_2 in table.index_2:
                slews = dict(zip(variables, (value_1, value_2)))
                if selection is not None and (slews["related_pin_transition"],
                                              slews["constrained_pin_transition"]) \
                        not in selection.constraint_entries():
                    continue
                points.append(arcs.SearchPoint(slews["related_pin_transition"],
                                               slews["constrained_pin_transition"],
                                               predictions[name] if predictions else 0.0,
                                               (value_1, value_2)))
        search_tables.append((name, case, arc, table, points))
    search_deck, plan = arcs.search_deck(
        kit, cell, corner, [arcs.SearchTable(name, points) for name, _, _, _, points in search_tables],
        shape.index_2[0], partners=arcs.PARTNERS)

    cap_slew = min(shape.index_1, key=lambda slew: abs(slew - 0.1))
    cap_deck, cap_pins = arcs.capacitance_deck(kit, cell, corner, cap_slew)

    # the search deck is by far the longest, so it starts first
    decks = [search_deck] + delay_decks + [cap_deck]
    results = jobs.run_decks(decks, build, jobs_count, label=cell, keep_errors=True)
    counts["decks"] = len(decks)

    # CLK->Q
    delay_results = results[1:1 + len(delay_decks)]
    failed = [r for r in delay_results if isinstance(r, Exception)]
    if failed:
        missing.append(Missing(cell, f"{roles.clock}->{roles.q} delay and slew", str(failed[0])))
    else:
        derate = kit.header.slew_derate_from_library
        for result in delay_results:
            counts["transients"] += len(result.records("POINT"))
            for entry in arcs.parse_delay(result, derate, len(loads)):
                for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    rows.append(_row(corner.name, cell, roles.q, roles.clock, "rising_edge",
                                     clock_arc.timing_sense, quantity, clock_arc.tables[quantity].template,
                                     _snap(entry["slew"], shape.index_1), _snap(entry["load"], shape.index_2),
                                     entry[quantity], result.deck_hash))

    # constraints
    result = results[0]
    if isinstance(result, Exception):
        for name, case, _, _, _ in search_tables:
            missing.append(Missing(cell, f"{roles.data} {case['timing_type']} {case['quantity']}", str(result)))
    else:
        counts["transients"] += len(result.records("STEP")) + len(result.records("REF"))
        values, reasons, _ = arcs.parse_search(result, plan)
        for table_index, (name, case, arc, table, points) in enumerate(search_tables):
            mine = [(planned, value, reason) for planned, value, reason in zip(plan, values, reasons)
                    if planned.table == table_index]
            bad = [(planned.point.key, reason) for planned, _, reason in mine if reason]
            if bad:
                missing.append(Missing(cell, f"{roles.data} {case['timing_type']} {case['quantity']}",
                                       "; ".join(f"{key}: {reason}" for key, reason in bad)))
                continue
            for planned, value, _ in mine:
                rows.append(_row(corner.name, cell, roles.data, roles.clock, case["timing_type"], "",
                                 case["quantity"], table.template, planned.point.key[0],
                                 planned.point.key[1], value / 1000.0, result.deck_hash))

    # capacitance
    cap_result = results[-1]
    if isinstance(cap_result, Exception):
        missing.append(Missing(cell, "pin capacitance", str(cap_result)))
    else:
        counts["transients"] += len(cap_pins)
        for pin, values in arcs.parse_capacitance(cap_result, cap_pins, corner.vdd).items():
            if selection is not None and pin not in selection.capacitance:
                continue
            for quantity, value in values.items():
                rows.append(_row(corner.name, cell, pin, "", "", "", quantity, "",
                                 math.nan, math.nan, value, cap_result.deck_hash))
    return Outcome(pd.DataFrame(rows), missing, counts)


def _snap(value, index):
    """The echoed index value, printed to six digits, back to the exact grid value."""
    best = min(index, key=lambda candidate: abs(candidate - value))
    if abs(best - value) > 1e-5 * max(abs(best), 1e-9):
        raise spice.SpiceError(f"index value {value} is not on the grid {index}")
    return best


# ----------------------------------------------------------------------------------
# constraint midpoints


def midpoint_points(frame, cell, case_name, variables):
    """Centre of every cell of one committed constraint table, with the value STA reads there by
    bilinear interpolation of the four corners, as search points (ps, slews in ns)."""
    from ocflop.liberty.interp import interpolate

    case = arcs.CASES[case_name]
    table = frame[(frame["cell"] == cell) & (frame["timing_type"] == case["timing_type"])
                  & (frame["quantity"] == case["quantity"])]
    if table.empty:
        raise ValueError(f"no {case['timing_type']} {case['quantity']} table of {cell} in the data")
    index_1, index_2, values = tables.table_grid(table)
    values = values * 1000.0

    points = []
    for low_1, high_1 in zip(index_1, index_1[1:]):
        for low_2, high_2 in zip(index_2, index_2[1:]):
            middle = ((low_1 + high_1) / 2, (low_2 + high_2) / 2)
            estimate = float(interpolate(index_1, index_2, values, *middle))
            slews = dict(zip(variables, middle))
            points.append(arcs.SearchPoint(slews["related_pin_transition"],
                                           slews["constrained_pin_transition"], estimate, middle))
    return points


def worst_midpoint(rows):
    """The row whose interpolation is furthest from the simulated value, its sign kept."""
    if not rows:
        raise ValueError("no midpoint rows")
    return max(rows, key=lambda row: abs(row["difference"]))


def constraint_midpoints(kit, cell, frame, case_name, build="build", jobs_count=None):
    """Search the centre of every cell of one constraint table and compare with bilinear
    interpolation of its corners, as STA would read it."""
    corner = nominal(kit)
    case = arcs.CASES[case_name]
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    arc = _arc(cs, case["timing_type"], roles.data, roles.clock)
    variables = kit.header.templates[arc.tables[case["quantity"]].template].variables
    points = midpoint_points(frame, cell, case_name, variables)
    load = _arc(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"].index_2[0]

    built = [arcs.search_deck(kit, cell, corner, [arcs.SearchTable(case_name, [point])], load)
             for point in points]
    results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label="midpoints")
    rows = []
    for point, result, (_, plan) in zip(points, results, built):
        found, reasons, _ = arcs.parse_search(result, plan)
        if found[0] is None:
            raise spice.SpiceError(f"midpoint {point.key}: {reasons[0]}")
        rows.append(dict(index_1=point.key[0], index_2=point.key[1], interpolated=point.prediction,
                         simulated=found[0], difference=point.prediction - found[0]))
    return variables, rows


def case_of(timing_type, quantity):
    """The search case of a D constraint table."""
    for name, case in arcs.CASES.items():
        if case["timing_type"] == timing_type and case["quantity"] == quantity:
            return name
    raise ValueError(f"no search case for {timing_type} {quantity}")


def entry_point(kit, cell, case_name, key, prediction):
    """The search point of one entry of a D table, from its index values in template order."""
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    case = arcs.CASES[case_name]
    table = _arc(cs, case["timing_type"], roles.data, roles.clock).tables[case["quantity"]]
    slews = dict(zip(kit.header.templates[table.template].variables, key))
    return arcs.SearchPoint(slews["related_pin_transition"], slews["constrained_pin_transition"],
                            prediction, key)


def fine_searches(kit, cell, entries, build="build", jobs_count=None, resolution_ps=0.1, gaps=None):
    """Bisect single constraint entries (case name, index values, prediction in ps) to a finer
    resolution, each with its own rest before the test when gaps (ns) are given; returns the
    pass ends in ps."""
    corner = nominal(kit)
    cs = kit.cell(cell)
    roles = arcs.flop_roles(cs)
    load = _arc(cs, "rising_edge", roles.q, roles.clock).tables["cell_rise"].index_2[0]
    built = []
    gaps = gaps or [arcs.GAP_NS] * len(entries)
    for (case_name, key, prediction), gap in zip(entries, gaps):
        point = entry_point(kit, cell, case_name, key, prediction)
        built.append(arcs.search_deck(kit, cell, corner, [arcs.SearchTable(case_name, [point])], load,
                                      resolution_ps=resolution_ps, gap_ns=gap))
    results = jobs.run_decks([deck for deck, _ in built], build, jobs_count, label="fine searches")
    found = []
    for (case_name, key, _), result, (_, plan) in zip(entries, results, built):
        values, reasons, _ = arcs.parse_search(result, plan)
        if values[0] is None:
            raise spice.SpiceError(f"fine search {case_name} at {key}: {reasons[0]}")
        found.append(values[0])
    return found
