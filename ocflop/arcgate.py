"""Arcs gate: our delay and slew tables against the ngspice figures in signoff's report.json."""

import json
import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal

from liberty.parser import parse_liberty

from ocflop import char, jobs, tables
from ocflop.delaygrid import allowance
from ocflop.kit import KitError, load_kit
from ocflop.liberty.interp import interpolate
from ocflop.liberty.read import LibertyReadError, read_library
from ocflop.measure import arcs, delays

QUANTITIES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
KINDS = ("delay", "slew")
EDGES = ("rise", "fall")
BETWEEN = "between"
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# only our own CLK->Q deck can stand in for signoff's figure
SIMULATED_TYPE = "rising_edge"

# Items that signoff's figure cannot judge, so our own deck stands in: every item of a cell with
# two outputs, because signoff loads Q_N as Q, and every slew, because signoff's arcs transients
# take a largest step near 150 ps: at the sky130 grid point slew 23.05 ps, load 53.35 fF its CLK->Q
# fall slew is 124.18 ps, where our table gives 123.44 ps and the hand-written deck 123.45 ps at a
# 1 ps and at a 0.2 ps step, a third of the 1.86 ps allowance with no interpolation at all.
OWN_KINDS = ("slew",)

ITEM_NAME = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/(?P<edge>[^/]+)"
                       r"(?:/(?P<suffix>.+))?")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLEW_TEXT = re.compile(rf"\bat slew ({NUMBER}) (ps|ns)\b")
LOAD_TEXT = re.compile(rf"\bload ({NUMBER}) (fF|pF)\b")
PER_NS = {"ps": 1000, "ns": 1}
PER_PF = {"fF": 1000, "pF": 1}
LACKED_NOTE = re.compile(r"not simulated, as the lib lacks them[^:]*:\s*(.*)")


class ArcGateError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple
    variables: tuple

    def at(self, slew_ns, load_pf):
        """The table in ps at a slew and load, bilinear as OpenSTA looks it up."""
        by_name = {SLEW_VARIABLE: slew_ns, LOAD_VARIABLE: load_pf}
        first, second = (by_name[name] for name in self.variables)
        return 1000.0 * float(interpolate(self.index_1, self.index_2, self.values, first, second))

    @property
    def first_slew(self):
        return float((self.index_1 if self.variables[0] == SLEW_VARIABLE else self.index_2)[0])


@dataclass
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    tables: dict

    @property
    def label(self):
        return f"{self.related_pin}-{self.pin}"

    @property
    def title(self):
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}"


@dataclass(frozen=True)
class Point:
    cell: str
    slew_ns: float
    load_pf: float
    data_slew_ns: float


@dataclass(frozen=True)
class Item:
    name: str
    cell: str
    kind: str
    label: str
    edge: str
    table_ps: float
    ngspice_ps: tuple
    text: str

    @property
    def quantity(self):
        return QUANTITIES[(self.kind, self.edge)]

    @property
    def signoff_ps(self):
        # a delay is that of the slowest side state
        return max(self.ngspice_ps)


@dataclass(frozen=True)
class Verdict:
    item: Item
    table_ps: float
    reference_ps: float
    own: bool

    @property
    def difference(self):
        return self.table_ps - self.reference_ps

    @property
    def percent(self):
        if self.reference_ps == 0:
            return math.inf if self.difference else 0.0
        return 100.0 * self.difference / abs(self.reference_ps)

    @property
    def allowance(self):
        return allowance(self.reference_ps)

    @property
    def passed(self):
        return abs(self.difference) <= self.allowance

    @property
    def share(self):
        return abs(self.difference) / self.allowance


# ----------------------------------------------------------------------------------
# report.json


def _finite(value, where):
    # bool is an int to Python, but never a figure
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ArcGateError(f"{where} holds {value!r}, not a number")
    if not math.isfinite(value):
        raise ArcGateError(f"{where} holds {value!r}, not a finite number")
    return float(value)


def read_report(path):
    """The arcs check of a signoff report: its items by name, in the report's order, and its notes."""
    path = os.fspath(path)
    try:
        with open(path) as stream:
            report = json.load(stream)
    except FileNotFoundError:
        raise ArcGateError(f"{path}: no such report; did signoff run?") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ArcGateError(f"{path}: cannot read the report ({error})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ArcGateError(f"{path}: no checks in the report")
    check = checks.get("arcs")
    if not isinstance(check, dict):
        raise ArcGateError(f"{path}: the report has no arcs check")
    items = check.get("items")
    if not isinstance(items, list):
        raise ArcGateError(f"{path}: the arcs check has no list of items")
    notes = check.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise ArcGateError(f"{path}: the arcs check's notes are not a list of text")

    found = {}
    for position, item in enumerate(items):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ArcGateError(f"{path}: arcs item {position} has no name")
        if item["name"] in found:
            raise ArcGateError(f"{path}: arcs item {item['name']} appears twice")
        found[item["name"]] = item
    return found, notes


def lacked_cells(notes, corner):
    """Cells that signoff did not simulate at this corner because the Liberty lacks them."""
    cells = set()
    for note in notes:
        match = LACKED_NOTE.match(note)
        if not match:
            continue
        for entry in match.group(1).split(","):
            cell, _, entry_corner = entry.strip().partition("/")
            if entry_corner == corner:
                cells.add(cell)
    return cells


def read_item(path, name, raw):
    """A delay or slew item with its figures checked."""
    match = ITEM_NAME.fullmatch(name)
    if match.group("edge") not in EDGES:
        raise ArcGateError(f"{path}: item {name}: edge {match.group('edge')!r} is neither rise nor fall")
    where = f"{path}: item {name}"
    for field in ("table_ps", "ngspice_ps"):
        if field not in raw:
            raise ArcGateError(f"{where} has no {field}")
    table_ps = _finite(raw["table_ps"], f"{where}: table_ps")
    figures = raw["ngspice_ps"]
    if not isinstance(figures, list):
        raise ArcGateError(f"{where}: ngspice_ps holds {figures!r}, not a list")
    if not figures:
        raise ArcGateError(f"{where}: ngspice_ps is an empty list")
    ngspice_ps = tuple(_finite(value, f"{where}: ngspice_ps") for value in figures)
    text = raw.get("text", "")
    if not isinstance(text, str):
        raise ArcGateError(f"{where}: text holds {text!r}, not text")
    return Item(name, match.group("cell"), match.group("kind"), match.group("arc"), match.group("edge"),
                table_ps, ngspice_ps, text)


def text_point(text, where="text"):
    """Slew in ns and load in pF of an item's text (at slew 57.6 ps (a straight ramp), load 51.9 fF)."""
    slews, loads = SLEW_TEXT.findall(text), LOAD_TEXT.findall(text)
    if len(slews) != 1 or len(loads) != 1:
        raise ArcGateError(f"{where}: cannot read one slew and one load from {text!r}")
    (slew, slew_unit), (load, load_unit) = slews[0], loads[0]
    # scaled in decimal, so 640.8 ps is the grid's 0.6408 ns to the last bit
    slew_ns = float(Decimal(slew) / PER_NS[slew_unit])
    load_pf = float(Decimal(load) / PER_PF[load_unit])
    if not (math.isfinite(slew_ns) and math.isfinite(load_pf)) or slew_ns <= 0 or load_pf < 0:
        raise ArcGateError(f"{where}: slew {slew} {slew_unit} and load {load} {load_unit} are not a point "
                           "of a table")
    return slew_ns, load_pf


# ----------------------------------------------------------------------------------
# Liberty


def _text(value):
    if value is None:
        return ""
    return str(getattr(value, "value", value)).strip().strip('"')


def output_pins(path):
    """Output pins with a function, by cell; read here because the tables frame keeps no function."""
    path = os.fspath(path)
    try:
        with open(path) as stream:
            library = parse_liberty(stream.read())
    except Exception as error:
        raise ArcGateError(f"{path}: cannot parse Liberty ({error})") from None
    found = {}
    for cell in library.get_groups("cell"):
        found[_text(cell.args[0])] = [_text(pin.args[0]) for pin in cell.get_groups("pin")
                                      if _text(pin.get("direction")) == "output" and _text(pin.get("function"))]
    return found


def _load_unit(header, path):
    unit = (header.get("capacitive_load_unit") or "").split()
    try:
        scale = float(unit[0])
    except (IndexError, ValueError):
        scale = None
    if scale != 1.0 or len(unit) != 2 or unit[1].lower() != "pf":
        raise ArcGateError(f"{path}: capacitive_load_unit {header.get('capacitive_load_unit')}, expected 1 pf")


def read_arcs(path):
    """The Liberty's header and its delay and slew timing groups, keyed by (cell, RELATED-PIN)."""
    path = os.fspath(path)
    try:
        header, frame = read_library(path)
    except LibertyReadError as error:
        raise ArcGateError(str(error)) from error
    if header.get("time_unit") != "1ns":
        raise ArcGateError(f"{path}: time_unit {header.get('time_unit')}, expected 1ns")
    _load_unit(header, path)

    found = {}
    chosen = frame[frame["quantity"].isin(QUANTITIES.values())]
    for key, rows in chosen.groupby(tables.TABLE_KEY, sort=False):
        entry = dict(zip(tables.TABLE_KEY, key))
        name = tables.table_name(key)
        template = rows["template"].iloc[0]
        variables = tuple(header["templates"].get(template, ()))
        if sorted(variables) != sorted((SLEW_VARIABLE, LOAD_VARIABLE)):
            raise ArcGateError(f"{path}: {name}: template {template} has variables {list(variables)}, "
                               f"expected {SLEW_VARIABLE} and {LOAD_VARIABLE}")
        index_1, index_2, values = tables.table_grid(rows)
        table = Table(tuple(map(float, index_1)), tuple(map(float, index_2)),
                      tuple(tuple(map(float, row)) for row in values), variables)

        arc = Arc(entry["cell"], entry["pin"], entry["related_pin"], entry["timing_type"], entry["when"], {})
        group = (arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when)
        known = found.get((arc.cell, arc.label))
        if known is None:
            found[(arc.cell, arc.label)] = arc
        elif (known.cell, known.pin, known.related_pin, known.timing_type, known.when) != group:
            # signoff names an item by its pins alone
            raise ArcGateError(f"{path}: {arc.title} and {known.title} would share the items "
                               f"{arc.cell}/.../{arc.label}")
        found[(arc.cell, arc.label)].tables[entry["quantity"]] = table
    return header, found


def expected_names(arcs_by_label, corner, lacked=()):
    """Every item the arcs check must hold for our Liberty: each table at a grid point and between."""
    names = []
    for (cell, label), arc in arcs_by_label.items():
        if cell in lacked:
            continue
        for kind in KINDS:
            for edge in EDGES:
                if QUANTITIES[(kind, edge)] in arc.tables:
                    base = f"{cell}/{corner}/{kind}/{label}/{edge}"
                    names += [base, f"{base}/{BETWEEN}"]
    return names


# ----------------------------------------------------------------------------------
# our own simulation


def simulate(kit, points, build="build", jobs_count=None):
    """Our CLK->Q deck at every point, the delays and slews in ps by table quantity."""
    corner = char.nominal(kit)
    decks = [delays.delay_deck(kit, point.cell, corner, [point.slew_ns], [point.load_pf], point.data_slew_ns,
                               name=f"arcgate_{point.cell}_{index}")
             for index, point in enumerate(points)]
    results = jobs.run_decks(decks, build, jobs_count, label=f"{kit.short} arcs gate")
    found = []
    for result in results:
        row, = delays.parse_delay(result, kit.header.slew_derate_from_library, 1)
        found.append({quantity: 1000.0 * row[quantity] for quantity in QUANTITIES.values()})
    return found


# ----------------------------------------------------------------------------------
# the gate


def held_to_own(item, two_outputs):
    """Whether our own simulation, not signoff's figure, judges the item."""
    return item.cell in two_outputs or item.kind in OWN_KINDS


def _check_simulated(kit, arc, reason):
    """Our deck loads Q alone and measures CLK->Q, so that arc is the only one it can stand in for."""
    try:
        roles = arcs.flop_roles(kit.cell(arc.cell))
    except (KitError, ValueError) as error:
        raise ArcGateError(f"{arc.title}: cannot simulate {reason} ({error})") from None
    if (arc.timing_type, arc.pin, arc.related_pin, arc.when) != (SIMULATED_TYPE, roles.q, roles.clock, ""):
        raise ArcGateError(f"{arc.title}: signoff's figure cannot judge {reason}, "
                           f"and only {roles.clock}->{roles.q} ({SIMULATED_TYPE}) can be simulated so far")


def plan(kit, report_path, lib_path):
    """The items to judge, our arcs and the cells whose figures we simulate ourselves."""
    report_path, lib_path = os.fspath(report_path), os.fspath(lib_path)
    header, arcs_by_label = read_arcs(lib_path)
    if header.get("kit_short") != kit.short:
        raise ArcGateError(f"{lib_path}: library {header.get('library_name')} was not built for {kit.name}")
    corner = header["corner"]
    if corner != char.nominal(kit).name:
        raise ArcGateError(f"{lib_path}: corner {corner}; the gate simulates only the nominal corner "
                           f"{char.nominal(kit).name}")

    # two outputs, which only our CLK->Q deck can judge
    outputs = output_pins(lib_path)
    two_outputs = {cell for cell, pins in outputs.items() if len(pins) > 1}
    for (cell, _), arc in arcs_by_label.items():
        if cell in two_outputs:
            _check_simulated(kit, arc, f"a cell with two outputs ({cell})")

    # report
    raw_items, notes = read_report(report_path)
    lacked = lacked_cells(notes, corner)
    ours = {cell for cell, _ in arcs_by_label} & lacked
    if ours:
        raise ArcGateError(f"{report_path}: signoff notes {', '.join(sorted(ours))} as missing from the lib, "
                           f"but {lib_path} has them; the report was made from another Liberty")

    # expected items
    missing = [name for name in expected_names(arcs_by_label, corner, lacked) if name not in raw_items]
    if missing:
        raise ArcGateError(f"{report_path}: the arcs check has no item {', '.join(missing)}")

    items = []
    for name, raw in raw_items.items():
        match = ITEM_NAME.fullmatch(name)
        if not match:
            continue
        item = read_item(report_path, name, raw)
        if match.group("corner") != corner or (item.cell, item.label) not in arcs_by_label \
                or item.quantity not in arcs_by_label[(item.cell, item.label)].tables:
            raise ArcGateError(f"{report_path}: item {name} has no table in {lib_path}")
        items.append(item)

    # slews, which only our CLK->Q deck can judge
    for cell, label in sorted({(item.cell, item.label) for item in items if item.kind in OWN_KINDS}):
        _check_simulated(kit, arcs_by_label[(cell, label)], "a slew")
    return items, arcs_by_label, two_outputs


def judge(items, arcs_by_label, two_outputs, simulate_points, report_path="report"):
    """A verdict for every item; slews and items of two-output cells are held to our own simulation."""
    points, chosen = [], {}
    for item in items:
        if not held_to_own(item, two_outputs):
            continue
        slew_ns, load_pf = text_point(item.text, f"{report_path}: item {item.name}: text")
        table = arcs_by_label[(item.cell, item.label)].tables[item.quantity]
        point = Point(item.cell, slew_ns, load_pf, table.first_slew)
        if point not in points:
            points.append(point)
        chosen[item.name] = (point, table)

    simulated = simulate_points(points) if points else []
    if len(simulated) != len(points):
        raise ArcGateError(f"{len(simulated)} simulated points for {len(points)}")

    verdicts = []
    for item in items:
        if not held_to_own(item, two_outputs):
            verdicts.append(Verdict(item, item.table_ps, item.signoff_ps, own=False))
            continue
        point, table = chosen[item.name]
        value = simulated[points.index(point)].get(item.quantity)
        if value is None or not math.isfinite(value):
            raise ArcGateError(f"{item.name}: our simulation gave no {item.quantity}")
        verdicts.append(Verdict(item, table.at(point.slew_ns, point.load_pf), float(value), own=True))
    return verdicts


def _signed(value):
    # adding 0.0 turns a rounded -0.0 into 0.0, so a perfect match prints as +0.00
    return f"{round(value, 2) + 0.0:+.2f}"


def format_lines(kit, verdicts):
    lines = []
    for verdict in verdicts:
        item = verdict.item
        if verdict.own:
            reference = f"own {verdict.reference_ps:.2f} ps (signoff {item.signoff_ps:.2f} ps)"
        else:
            reference = f"signoff {verdict.reference_ps:.2f} ps"
        lines.append(f"{item.name}  table {verdict.table_ps:.2f} ps  {reference}  "
                     f"{_signed(verdict.difference)} ps ({_signed(verdict.percent)} %)  "
                     f"allowance {verdict.allowance:.2f} ps  {'pass' if verdict.passed else 'MISS'}")

    if not verdicts:
        lines.append(f"arcs gate {kit.short}: no delay or slew item, passed")
        return lines
    worst = max(verdicts, key=lambda verdict: verdict.share)
    missed = sum(not verdict.passed for verdict in verdicts)
    outcome = "passed" if not missed else f"{missed} missed"
    lines.append(f"arcs gate {kit.short}: {len(verdicts)} items, worst {worst.item.name} at "
                 f"{_signed(worst.difference)} ps ({_signed(worst.percent)} %) against {worst.allowance:.2f} ps, "
                 f"{outcome}")
    return lines


def run_gate(kit_name, report_path, lib_path, build="build", jobs_count=None, simulate_points=None):
    """Judge every delay and slew item of the report; returns (lines, passed). simulate_points takes
    a list of points and gives their figures in ps, by default from our own decks."""
    kit = load_kit(kit_name)
    items, arcs_by_label, two_outputs = plan(kit, report_path, lib_path)
    if simulate_points is None:
        def simulate_points(points):
            return simulate(kit, points, build, jobs_count)
    verdicts = judge(items, arcs_by_label, two_outputs, simulate_points, os.fspath(report_path))
    return format_lines(kit, verdicts), all(verdict.passed for verdict in verdicts)
