"""Off-grid gate: the Liberty's setup and hold tables against fresh searches between grid points."""

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

from ocflop import char, tables
from ocflop.kit import load_kit
from ocflop.liberty.interp import interpolate
from ocflop.liberty.read import LibertyReadError, read_library
from ocflop.measure import arcs, bisect, searches
from ocflop.refine import judged_points, point_name, search_entries

LIMIT_PS = 2.0
LAST_INTERVAL_FRACTION = 2.0 / 3.0

# The report's grid values come from the refinement's searches and the Liberty's from char's, each
# bisected to the search resolution, and the report prints ps to one decimal. So its interpolated
# values sit within the resolution and 0.05 ps of ours, and a row's difference within 0.15 ps of
# interpolated - simulated. Anything further off was written against another Liberty, or garbled.
REPORT_MATCH_PS = bisect.RESOLUTION_PS + 0.05
ROW_ROUNDING_PS = 0.15

CONSTRAINTS = {(case["timing_type"], case["quantity"]) for case in arcs.CASES.values()}
CONSTRAINT_TYPES = {timing_type for timing_type, _ in CONSTRAINTS}
SLEW_VARIABLES = {"related_pin_transition", "constrained_pin_transition"}
VALUE_COLUMNS = ["interpolated", "simulated", "difference"]

CENTRE = "centre"
MIDPOINT = re.compile(r"midpoint of (\w+)")

CELL_HEADING = re.compile(r"# Constraint grids of (\S+)")
SECTION_HEADING = re.compile(r"## (\S+): (\w+) (\w+)")
FINAL_HEADING = re.compile(r"### Final grid, (\d+) x (\d+)")
WORST_LINE = re.compile(r"Worst (cell centre|midpoint of \w+) (\S+) ps at (\w+) (\S+), (\w+) (\S+)\.")
SEPARATOR = re.compile(r":?-{3,}:?")
LEFT_OUT = "Left out of the Liberty:"


class OffgridError(ValueError):
    pass


@dataclass(frozen=True)
class Judged:
    """A judged point of the report: a cell centre, or the midpoint of an interval of one slew
    on a grid line of the other."""
    kind: str
    key: tuple
    interpolated: float
    simulated: float
    difference: float


@dataclass
class Section:
    cell: str
    case: str
    where: str
    variables: tuple = ()
    size: tuple | None = None
    points: list = field(default_factory=list)
    left_out: str | None = None
    # the point that each Worst line names, by kind
    worst: dict = field(default_factory=dict)

    @property
    def centres(self):
        return [point for point in self.points if point.kind == CENTRE]


@dataclass
class Table:
    cell: str
    case: str
    timing_type: str
    quantity: str
    variables: tuple
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    @property
    def name(self):
        return f"{self.case} {self.timing_type} {self.quantity}"

    def at(self, key):
        return float(interpolate(self.index_1, self.index_2, self.values, *key))

    def judged(self):
        """The points the refinement judges on this grid, keyed by their kind as the report
        names it: the cell centres and the midpoints on the grid lines of each axis."""
        found = {}
        for row in judged_points([float(x) for x in self.index_1], [float(x) for x in self.index_2]):
            found.setdefault(point_name(self, row), []).append(row["key"])
        return found


@dataclass(frozen=True)
class Point:
    table: Table
    kind: str
    key: tuple
    interpolated: float


@dataclass(frozen=True)
class Verdict:
    point: Point
    simulated: float
    difference: float
    passed: bool


# ----------------------------------------------------------------------------------
# report


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise OffgridError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OffgridError(f"{where}: {text!r} is not a finite number")
    return value


def _cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise OffgridError(f"{where}: a table row must start and end with |")
    return [part.strip() for part in line[1:-1].split("|")]


def _variables(names, where):
    if len(set(names)) != 2 or not set(names) <= SLEW_VARIABLES:
        raise OffgridError(f"{where}: the first two columns must be {sorted(SLEW_VARIABLES)}, "
                           f"not {names}")
    return tuple(names)


def _kind(text, variables, where):
    """A point column's text, checked against the table's two slews."""
    match = MIDPOINT.fullmatch(text)
    if text != CENTRE and not (match and match.group(1) in variables):
        raise OffgridError(f"{where}: point {text!r} is neither {CENTRE!r} nor 'midpoint of' one of "
                           f"{list(variables)}")
    return text


def _final_grid(section, table_lines, worst_lines):
    if len(table_lines) < 3:
        raise OffgridError(f"{section.where}: the Final grid table has no rows")

    # header and separator
    number, line = table_lines[0]
    header = _cells(line, number)
    if len(header) != 6 or header[0] != "point" or header[3:] != VALUE_COLUMNS:
        raise OffgridError(f"{number}: table header must be point, two slew variables and "
                           f"{', '.join(VALUE_COLUMNS)}, not {header}")
    section.variables = _variables(header[1:3], number)
    number, line = table_lines[1]
    separator = _cells(line, number)
    if len(separator) != 6 or not all(SEPARATOR.fullmatch(cell) for cell in separator):
        raise OffgridError(f"{number}: expected the separator row of six columns")

    # rows
    for number, line in table_lines[2:]:
        row = _cells(line, number)
        if len(row) != 6:
            raise OffgridError(f"{number}: {len(row)} columns, expected 6")
        kind = _kind(row[0], section.variables, number)
        first, second, interpolated, simulated, difference = (_number(text, number) for text in row[1:])
        if abs(difference - (interpolated - simulated)) > ROW_ROUNDING_PS + 1e-9:
            raise OffgridError(f"{number}: difference {difference} is not interpolated - simulated")
        section.points.append(Judged(kind, (first, second), interpolated, simulated, difference))

    keys = [point.key for point in section.points]
    if len(set(keys)) != len(keys):
        raise OffgridError(f"{section.where}: a point appears twice")
    rows_1, rows_2 = section.size
    counts = {CENTRE: (rows_1 - 1) * (rows_2 - 1), f"midpoint of {section.variables[0]}": (rows_1 - 1) * rows_2,
              f"midpoint of {section.variables[1]}": rows_1 * (rows_2 - 1)}
    found = {kind: sum(point.kind == kind for point in section.points) for kind in counts}
    if rows_1 < 2 or rows_2 < 2 or found != counts:
        raise OffgridError(f"{section.where}: {', '.join(f'{n} {kind}' for kind, n in found.items())} rows "
                           f"for a Final grid of {rows_1} x {rows_2}")

    # each stated worst must be one of the worst of its kind
    stated = {}
    for number, line in worst_lines:
        match = WORST_LINE.fullmatch(line)
        if not match:
            raise OffgridError(f"{number}: cannot read {line!r}")
        kind = CENTRE if match.group(1) == "cell centre" else _kind(match.group(1), section.variables, number)
        if kind in stated:
            raise OffgridError(f"{number}: a second worst {kind}")
        by_name = {match.group(3): match.group(4), match.group(5): match.group(6)}
        if set(by_name) != set(section.variables):
            raise OffgridError(f"{number}: the worst point must name {list(section.variables)}")
        stated[kind] = (number, _number(match.group(2), number),
                        tuple(_number(by_name[name], number) for name in section.variables))
    if set(stated) != set(counts):
        raise OffgridError(f"{section.where}: the Final grid needs one 'Worst' line for the cell centres "
                           f"and one for the midpoints of each slew")
    for kind, (number, value, key) in stated.items():
        chosen = [point for point in section.points if point.kind == kind]
        worst = worst_point(chosen)
        named = next((point for point in chosen if point.key == key), None)
        if named is None or abs(named.difference - value) > 0.05 + 1e-9 \
                or abs(named.difference) != abs(worst.difference):
            raise OffgridError(f"{number}: the table's worst {kind} is {worst.difference:+.1f} ps at {worst.key}")
        section.worst[kind] = named


def parse_report(text, source="report"):
    """Sections of a constraint grids report, keyed by (cell, case)."""
    sections = {}
    cells = set()
    cell = section = None
    in_final = False
    table_lines, worst_lines, table_ended = [], [], False

    def finish():
        if section is None:
            return
        if section.size is not None and section.left_out is not None:
            raise OffgridError(f"{section.where}: has both a Final grid and '{LEFT_OUT}'")
        if section.size is None and section.left_out is None:
            raise OffgridError(f"{section.where}: has neither a Final grid nor '{LEFT_OUT}'")
        if section.size is not None:
            _final_grid(section, table_lines, worst_lines)

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"

        # headings
        if line.startswith("#"):
            level = len(line) - len(line.lstrip("#"))
            if level == 1:
                match = CELL_HEADING.fullmatch(line)
                if not match:
                    raise OffgridError(f"{where}: expected '# Constraint grids of CELL', found {line!r}")
                if cell is not None and not any(key[0] == cell for key in sections):
                    raise OffgridError(f"{where}: {cell} has no sections")
                finish()
                cell, section, in_final = match.group(1), None, False
                if cell in cells:
                    raise OffgridError(f"{where}: {cell} appears twice")
                cells.add(cell)
            elif level == 2:
                match = SECTION_HEADING.fullmatch(line)
                if not match or cell is None:
                    raise OffgridError(f"{where}: expected '## CASE: timing_type quantity' below a cell "
                                       f"heading, found {line!r}")
                case, timing_type, quantity = match.groups()
                if case not in arcs.CASES or (timing_type, quantity) not in CONSTRAINTS \
                        or char.case_of(timing_type, quantity) != case:
                    raise OffgridError(f"{where}: {case} is not a search case of {timing_type} {quantity}")
                if (cell, case) in sections:
                    raise OffgridError(f"{where}: {cell} {case} appears twice")
                finish()
                section, in_final = Section(cell, case, f"{source}:{number} {cell} {case}"), False
                sections[(cell, case)] = section
                table_lines, worst_lines, table_ended = [], [], False
            elif line.startswith("### Final grid"):
                match = FINAL_HEADING.fullmatch(line)
                if not match or section is None:
                    raise OffgridError(f"{where}: expected '### Final grid, N x M' in a section, "
                                       f"found {line!r}")
                if section.size is not None:
                    raise OffgridError(f"{where}: a second Final grid in {section.cell} {section.case}")
                section.size = (int(match.group(1)), int(match.group(2)))
                in_final = True
            else:
                in_final = False
            continue

        # text
        if cell is None:
            if line:
                raise OffgridError(f"{where}: text before the first cell heading")
        elif in_final:
            if line.startswith("|"):
                if table_ended:
                    raise OffgridError(f"{where}: a second table in the Final grid")
                table_lines.append((where, line))
            elif line.startswith("Worst "):
                if not table_lines:
                    raise OffgridError(f"{where}: a worst point comes before the table")
                worst_lines.append((where, line))
                table_ended = True
            elif line:
                raise OffgridError(f"{where}: unexpected line in the Final grid: {line!r}")
            elif table_lines:
                table_ended = True
        elif section is not None and line.startswith(LEFT_OUT):
            if section.left_out is not None:
                raise OffgridError(f"{where}: '{LEFT_OUT}' twice in {section.cell} {section.case}")
            section.left_out = line

    if cell is None:
        raise OffgridError(f"{source}: no '# Constraint grids of CELL' heading")
    if not any(key[0] == cell for key in sections):
        raise OffgridError(f"{source}: {cell} has no sections")
    finish()
    return sections


def read_report(path):
    path = os.fspath(path)
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise OffgridError(f"{path}: {error}") from None
    return parse_report(text, path)


def worst_point(points):
    """The point furthest from its simulated value, sign kept; the first one on a tie."""
    if not points:
        raise OffgridError("no judged points")
    return max(points, key=lambda point: abs(point.difference))


# ----------------------------------------------------------------------------------
# Liberty


def read_liberty(path):
    try:
        header, frame = read_library(path)
    except LibertyReadError as error:
        raise OffgridError(str(error)) from error
    if header.get("time_unit") != "1ns":
        raise OffgridError(f"{os.fspath(path)}: time_unit {header.get('time_unit')}, expected 1ns")
    return header, frame


def flop_cells(frame):
    return list(dict.fromkeys(frame.loc[frame["timing_type"].isin(CONSTRAINT_TYPES), "cell"]))


def constraint_tables(header, frame, pins):
    """Setup and hold tables of the Liberty keyed by (cell, case); pins gives each flop's data and
    clock pin. Values go to ps."""
    found = {}
    chosen = frame[frame["timing_type"].isin(CONSTRAINT_TYPES)]
    for key, rows in chosen.groupby(tables.TABLE_KEY, sort=False):
        entry = dict(zip(tables.TABLE_KEY, key))
        cell, name = entry["cell"], tables.table_name(key)
        if (entry["timing_type"], entry["quantity"]) not in CONSTRAINTS:
            raise OffgridError(f"{name}: not a constraint table the gate knows")
        if cell not in pins:
            raise OffgridError(f"{name}: no data and clock pin known for {cell}")

        # the report names no pin, so only data from clock can be matched to it
        if (entry["pin"], entry["related_pin"]) != tuple(pins[cell]) or entry["when"]:
            raise OffgridError(f"{name}: only the unconditional {pins[cell][0]} from {pins[cell][1]} "
                               "tables can be checked")
        case = char.case_of(entry["timing_type"], entry["quantity"])
        if (cell, case) in found:
            raise OffgridError(f"{name}: a second {case} table of {cell}")

        template = rows["template"].iloc[0]
        variables = header["templates"].get(template)
        if variables is None:
            raise OffgridError(f"{name}: template {template} is not in the Liberty")
        index_1, index_2, values = tables.table_grid(rows)
        if index_2 is None or len(index_1) < 2 or len(index_2) < 2:
            raise OffgridError(f"{name}: needs two or more index values on both axes")
        found[(cell, case)] = Table(cell, case, entry["timing_type"], entry["quantity"],
                                    _variables(variables, f"{name} template {template}"),
                                    index_1, index_2, values * 1000.0)
    return found


# ----------------------------------------------------------------------------------
# points and verdicts


def printed_point(key):
    """A point as the report prints it, to seven significant digits."""
    return tuple(float(f"{value:.7g}") for value in key)


def last_interval_point(index_1, index_2):
    """Two thirds of the way along the last interval of both axes."""
    return tuple(float(axis[-2] + LAST_INTERVAL_FRACTION * (axis[-1] - axis[-2]))
                 for axis in (index_1, index_2))


def plan_points(report, liberty):
    """For every Liberty table, the report's worst centre, its worst midpoint on a grid line of
    each axis and the last-interval point, after checking that the report belongs to this
    Liberty."""
    for (cell, case), section in report.items():
        if section.left_out is not None and (cell, case) in liberty:
            raise OffgridError(f"{section.where}: marked '{LEFT_OUT}' but the Liberty has the table")
        if section.left_out is None and (cell, case) not in liberty:
            raise OffgridError(f"{section.where}: stale, the Liberty has no such table")

    order = {case: position for position, case in enumerate(searches.TABLE_ORDER)}
    cells = list(dict.fromkeys(cell for cell, _ in liberty))
    points = []
    for key in sorted(liberty, key=lambda key: (cells.index(key[0]), order[key[1]])):
        table = liberty[key]
        section = report.get(key)
        if section is None:
            raise OffgridError(f"{table.cell} {table.name}: the report has no section for this table")

        # stale reports
        if section.variables != table.variables:
            raise OffgridError(f"{section.where}: stale, columns {list(section.variables)} but the "
                               f"Liberty template has {list(table.variables)}")
        size = (len(table.index_1), len(table.index_2))
        expected = table.judged()
        if section.size != size or any({printed_point(point.key) for point in section.points if point.kind == kind}
                                       != {printed_point(found) for found in keys} for kind, keys in expected.items()):
            raise OffgridError(f"{section.where}: stale, its Final grid {section.size[0]} x {section.size[1]} "
                               f"is not the centres and midpoints of the Liberty's {size[0]} x {size[1]} grid")
        for point in section.points:
            if abs(point.interpolated - table.at(point.key)) > REPORT_MATCH_PS:
                raise OffgridError(f"{section.where}: stale, interpolated {point.interpolated} ps at "
                                   f"{point.key}, the Liberty gives {table.at(point.key):.3f} ps")

        # where several points print alike, the one the Worst line names
        for kind in expected:
            worst = section.worst[kind]
            points.append(Point(table, f"worst {kind}", worst.key, table.at(worst.key)))
        last = last_interval_point(table.index_1, table.index_2)
        points.append(Point(table, "last interval", last, table.at(last)))
    return points


def judge(points, simulated):
    """Verdicts of every point, the worst of them and whether all passed."""
    if not points:
        raise OffgridError("no points to judge")
    if len(simulated) != len(points):
        raise OffgridError(f"{len(simulated)} simulated values for {len(points)} points")
    verdicts = []
    for point, value in zip(points, simulated):
        difference = point.interpolated - value
        verdicts.append(Verdict(point, value, difference, abs(difference) <= LIMIT_PS))
    worst = max(verdicts, key=lambda verdict: abs(verdict.difference) if math.isfinite(verdict.difference)
                else math.inf)
    return verdicts, worst, all(verdict.passed for verdict in verdicts)


def _where(point):
    return ", ".join(f"{name} {value:.6g}" for name, value in zip(point.table.variables, point.key))


def format_lines(verdicts, worst, passed):
    lines = ["| cell | table | point | index values (ns) | interpolated (ps) | simulated (ps) "
             "| difference (ps) | result |",
             "|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        point = verdict.point
        lines.append(f"| {point.table.cell} | {point.table.name} | {point.kind} | {_where(point)} "
                     f"| {point.interpolated:.2f} | {verdict.simulated:.2f} | {verdict.difference:+.2f} "
                     f"| {'pass' if verdict.passed else 'fail'} |")
    failed = sum(not verdict.passed for verdict in verdicts)
    outcome = "passed" if passed else f"failed, {failed} off by more than {LIMIT_PS:g} ps"
    lines += ["", f"{len(verdicts)} points, worst difference {worst.difference:+.2f} ps in "
              f"{worst.point.table.cell} {worst.point.table.name} at the {worst.point.kind} "
              f"({_where(worst.point)}): {outcome}."]
    return lines


# ----------------------------------------------------------------------------------
# ngspice


def check_variables(kit, liberty, pins):
    """The searches read their slews from the kit's templates, so every constraint table must
    order its variables as the kit does."""
    for table in liberty.values():
        data, clock = pins[table.cell]
        arc = next((arc for arc in kit.cell(table.cell).timing
                    if (arc.timing_type, arc.pin, arc.related_pin) == (table.timing_type, data, clock)
                    and table.quantity in arc.tables), None)
        if arc is None:
            raise OffgridError(f"{kit.name} has no {table.name} table of {table.cell}")
        template = kit.header.templates.get(arc.tables[table.quantity].template)
        if template is None or tuple(template.variables) != table.variables:
            raise OffgridError(f"{table.cell} {table.name}: the Liberty orders its variables "
                               f"{list(table.variables)}, the kit otherwise")


# the gate's four points of a table run in one deck, so the decks are of equal length
POINTS_A_DECK = 4


def simulate(kit, points, build="build", jobs=None):
    """A fresh search at every point, in ps."""
    found = [None] * len(points)
    by_cell = {}
    for position, point in enumerate(points):
        by_cell.setdefault(point.table.cell, []).append(position)
    for cell, positions in by_cell.items():
        entries = [(points[p].table.case, points[p].key, points[p].interpolated) for p in positions]
        values = search_entries(kit, cell, entries, build, jobs, label=f"{cell} off-grid", tag="offgrid",
                                size=POINTS_A_DECK)
        for position, value in zip(positions, values):
            found[position] = value
    return found


def gate_points(kit, lib_path, report_path):
    """The judging report, the Liberty's constraint tables by (cell, case) and the points the gate
    judges in them."""
    report = read_report(report_path)
    header, frame = read_liberty(lib_path)
    if header.get("kit_short") != kit.short:
        raise OffgridError(f"{os.fspath(lib_path)}: library {header.get('library_name')} was not "
                           f"built for {kit.name}")

    pins = {}
    for cell in flop_cells(frame):
        try:
            roles = arcs.flop_roles(kit.cell(cell))
        except ValueError as error:
            raise OffgridError(str(error)) from None
        pins[cell] = (roles.data, roles.clock)
    liberty = constraint_tables(header, frame, pins)
    check_variables(kit, liberty, pins)
    return report, liberty, plan_points(report, liberty)


def run_gate(kit_name, lib_path, report_path, build="build", jobs=None):
    """Check the Liberty's constraint tables off their grid; returns (lines, worst verdict, passed)."""
    kit = load_kit(kit_name)
    report, _, points = gate_points(kit, lib_path, report_path)
    if not points:
        # every table of the report is left out of the Liberty and stands on the pending list
        left = ", ".join(f"{cell} {case}" for cell, case in report)
        return [f"No constraint table to judge: the report leaves out every table ({left}), and the "
                f"Liberty has none."], None, True
    verdicts, worst, passed = judge(points, simulate(kit, points, build, jobs))
    return format_lines(verdicts, worst, passed), worst, passed
