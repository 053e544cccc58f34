"""The generated sections of a kit file: delay grids, pin capacitance choices and the frozen structure."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ocflop.placement import MAX_POINTS
from ocflop.views import KitError, floats

STRUCTURE_MARK = "# Frozen structure"
CAPACITANCE_MARK = "# Pin capacitance"
DELAY_GRIDS_MARK = "# Frozen delay grids"


# frozen structure

STRUCTURE_KEYS = ("cell", "pin", "related_pin", "timing_type", "quantity")
# what the refinement found at its last round, kept beside the grid for the reader
WORST_KEYS = ("worst_centre_ps", "worst_edge_ps")
FIGURE_KEYS = (*WORST_KEYS, "left_out")


@dataclass(frozen=True)
class FrozenTable:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    quantity: str
    axes: dict[str, list[float]]
    worst_centre_ps: float | None = None
    left_out: str | None = None
    worst_edge_ps: float | None = None

    @property
    def key(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.quantity)

    @property
    def name(self):
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type} {self.quantity}"


def frozen_tables(section, path) -> tuple[str | None, list[FrozenTable]]:
    if section is None:
        return None, []
    if not isinstance(section, dict) or "made_by" not in section:
        raise KitError(f"kit file {path}: [structure] needs made_by")
    found = []
    for entry in section.get("constraint", []):
        where = f"kit file {path}: structure.constraint {entry.get('cell')} {entry.get('timing_type')}"
        missing = [key for key in STRUCTURE_KEYS if not isinstance(entry.get(key), str)]
        if missing:
            raise KitError(f"{where} has no {', '.join(missing)}")
        axes = {}
        for variable, values in entry.items():
            if variable in STRUCTURE_KEYS or variable in FIGURE_KEYS:
                continue
            if variable not in ("related_pin_transition", "constrained_pin_transition"):
                raise KitError(f"{where}: unknown key {variable}")
            numbers = floats(values, f"{where} {variable}")
            if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
                raise KitError(f"{where}: {variable} must rise through at least two values")
            axes[variable] = numbers
        if len(axes) != 2:
            raise KitError(f"{where} needs related_pin_transition and constrained_pin_transition")
        table = FrozenTable(*(entry[key] for key in STRUCTURE_KEYS), axes,
                            entry.get("worst_centre_ps"), entry.get("left_out"), entry.get("worst_edge_ps"))
        if any(table.key == other.key for other in found):
            raise KitError(f"{where} is given twice")
        found.append(table)
    return str(section["made_by"]), found


def structure_text(made_by: str, tables: list[FrozenTable]) -> str:
    """The generated end of a kit file, from STRUCTURE_MARK on."""
    lines = [STRUCTURE_MARK + ": constraint grids refined at the nominal corner.",
             "# Written by ocflop midpoints and ocflop judge, which rewrite everything from the line above to the end.",
             "[structure]", f"made_by = {toml_string(made_by)}"]
    for table in tables:
        lines += ["", "[[structure.constraint]]"]
        lines += [f"{key} = {toml_string(getattr(table, key))}" for key in STRUCTURE_KEYS]
        for variable, values in table.axes.items():
            lines.append(f"{variable} = {_toml_floats(values)}")
        for name in WORST_KEYS:
            if getattr(table, name) is not None:
                lines.append(f"{name} = {round(float(getattr(table, name)), 3)!r}")
        if table.left_out:
            lines.append(f"left_out = {toml_string(table.left_out)}")
    return "\n".join(lines) + "\n"


def write_structure(path: Path, text: str) -> None:
    """Replace the generated end of a kit file, keeping the written part above it."""
    old = Path(path).read_text()
    head = old.split("\n" + STRUCTURE_MARK, 1)[0].rstrip("\n")
    Path(path).write_text(head + "\n\n" + text)


# pin capacitance choices

CAPACITANCE_KINDS = ("edge", "whole")
CHOICE_KEYS = ("cell", "pin", "rise", "fall")
CAPACITANCE_TABLES = ("[capacitance]", "[[capacitance.pin]]")


@dataclass(frozen=True)
class CapacitanceChoice:
    cell: str
    pin: str
    rise: str
    fall: str

    def kind(self, edge: str) -> str:
        return getattr(self, edge)


def section_entries(section, path, name, list_key):
    """made_by and the entries of a kit file section; a section without made_by or with another key
    than the two is refused."""
    if not isinstance(section, dict) or not isinstance(section.get("made_by"), str):
        raise KitError(f"kit file {path}: [{name}] needs made_by")
    unknown = sorted(set(section) - {"made_by", list_key})
    if unknown:
        raise KitError(f"kit file {path}: [{name}] has unknown keys {unknown}")
    return section["made_by"], section.get(list_key, [])


def capacitance_choices(section, path, cells) -> tuple[str | None, list[CapacitanceChoice]]:
    if section is None:
        return None, []
    made_by, entries = section_entries(section, path, "capacitance", "pin")
    found = []
    for entry in entries:
        where = f"kit file {path}: capacitance.pin {entry.get('cell')} {entry.get('pin')}"
        unknown = sorted(set(entry) - set(CHOICE_KEYS))
        if unknown:
            raise KitError(f"{where}: unknown key {', '.join(unknown)}")
        missing = [key for key in CHOICE_KEYS if not isinstance(entry.get(key), str)]
        if missing:
            raise KitError(f"{where} has no {', '.join(missing)}")
        if entry["cell"] not in cells:
            raise KitError(f"{where}: {entry['cell']} is not a cell of the kit")
        for edge in ("rise", "fall"):
            if entry[edge] not in CAPACITANCE_KINDS:
                raise KitError(f"{where}: {edge} must be one of {CAPACITANCE_KINDS}, not {entry[edge]!r}")
        choice = CapacitanceChoice(*(entry[key] for key in CHOICE_KEYS))
        if any((choice.cell, choice.pin) == (other.cell, other.pin) for other in found):
            raise KitError(f"{where} is given twice")
        found.append(choice)
    return made_by, found


def capacitance_text(made_by: str, choices: list[CapacitanceChoice]) -> str:
    """The capacitance section of a kit file, from CAPACITANCE_MARK to the frozen structure."""
    lines = [CAPACITANCE_MARK + ": the charge each input edge is written with, chosen by an inverter's delay.",
             "# Written by ocflop capacitance --write-kit, which rewrites it up to the frozen structure.",
             "[capacitance]", f"made_by = {toml_string(made_by)}"]
    for choice in choices:
        lines += ["", "[[capacitance.pin]]"]
        lines += [f"{key} = {toml_string(getattr(choice, key))}" for key in CHOICE_KEYS]
    return "\n".join(lines) + "\n"


def write_capacitance(path: Path, text: str) -> None:
    """Put the capacitance section in place of an older one, else just above the frozen structure.
    Other tables of the kit file keep their place, wherever they stand."""
    _write_section(path, text, CAPACITANCE_MARK, CAPACITANCE_TABLES, (STRUCTURE_MARK,))


# frozen delay grids

DELAY_GRID_KEYS = ("cell", "pin", "related_pin", "timing_type")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
DELAY_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
DELAY_GRIDS_TABLES = ("[delay_grids]", "[[delay_grids.arc]]")


@dataclass(frozen=True)
class DelayGrid:
    """The grid of every delay, slew and power table of one arc, with the worst judged figure of each."""
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    axes: dict[str, list[float]]
    worst_centre_ps: dict[str, float] = field(default_factory=dict)
    worst_edge_ps: dict[str, float] = field(default_factory=dict)
    left_out: str | None = None

    @property
    def key(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type)

    @property
    def name(self):
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}"

    def table(self, quantity: str) -> FrozenTable:
        return FrozenTable(*self.key, quantity, dict(self.axes), self.worst_centre_ps.get(quantity),
                           self.left_out, self.worst_edge_ps.get(quantity))


def delay_grids(section, path, cells) -> tuple[str | None, list[DelayGrid]]:
    if section is None:
        return None, []
    made_by, entries = section_entries(section, path, "delay_grids", "arc")
    found = []
    for entry in entries:
        where = (f"kit file {path}: delay_grids.arc {entry.get('cell')} "
                 f"{entry.get('related_pin')}->{entry.get('pin')} {entry.get('timing_type')}")
        unknown = sorted(set(entry) - set(DELAY_GRID_KEYS) - set(DELAY_AXES) - set(FIGURE_KEYS))
        if unknown:
            raise KitError(f"{where}: unknown key {', '.join(unknown)}")
        missing = [key for key in DELAY_GRID_KEYS if not isinstance(entry.get(key), str)]
        if missing:
            raise KitError(f"{where} has no {', '.join(missing)}")
        if entry["cell"] not in cells:
            raise KitError(f"{where}: {entry['cell']} is not a cell of the kit")

        axes = {}
        for variable in DELAY_AXES:
            if variable not in entry:
                raise KitError(f"{where} needs {' and '.join(DELAY_AXES)}")
            numbers = floats(entry[variable], f"{where} {variable}")
            if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
                raise KitError(f"{where}: {variable} must rise through at least two values")
            if len(numbers) > MAX_POINTS:
                raise KitError(f"{where}: {variable} has {len(numbers)} values, more than {MAX_POINTS}")
            axes[variable] = numbers

        figures = [_worst_figures(entry.get(name, {}), f"{where} {name}") for name in WORST_KEYS]
        left_out = entry.get("left_out")
        if left_out is not None and not isinstance(left_out, str):
            raise KitError(f"{where}: left_out must be a string")
        grid = DelayGrid(*(entry[key] for key in DELAY_GRID_KEYS), axes, *figures, left_out)
        if any(grid.key == other.key for other in found):
            raise KitError(f"{where} is given twice")
        found.append(grid)
    return made_by, found


def _worst_figures(table, where: str) -> dict[str, float]:
    if not isinstance(table, dict):
        raise KitError(f"{where} must be a table of {', '.join(DELAY_QUANTITIES)}")
    figures = {}
    for quantity, value in table.items():
        if quantity not in DELAY_QUANTITIES:
            raise KitError(f"{where}: unknown quantity {quantity}, not one of {', '.join(DELAY_QUANTITIES)}")
        # TOML reads true as a bool, which Python also counts as an int
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{where}: {quantity} must be a number of ps, not {value!r}")
        figures[quantity] = float(value)
    return figures


def delay_grids_text(made_by: str, grids: list[DelayGrid]) -> str:
    """The delay grids section of a kit file, from DELAY_GRIDS_MARK to the next section."""
    lines = [DELAY_GRIDS_MARK + ": delay and slew grids judged at the nominal corner.",
             "# Written by ocflop delay-grids --write-kit, which rewrites this section.",
             "[delay_grids]", f"made_by = {toml_string(made_by)}"]
    for grid in grids:
        lines += ["", "[[delay_grids.arc]]"]
        lines += [f"{key} = {toml_string(getattr(grid, key))}" for key in DELAY_GRID_KEYS]
        lines += [f"{variable} = {_toml_floats(grid.axes[variable])}" for variable in DELAY_AXES]
        for name in WORST_KEYS:
            figures = getattr(grid, name)
            if figures:
                pairs = [f"{quantity} = {round(float(figures[quantity]), 3)!r}"
                         for quantity in DELAY_QUANTITIES if quantity in figures]
                lines.append(f"{name} = {{ {', '.join(pairs)} }}")
        if grid.left_out:
            lines.append(f"left_out = {toml_string(grid.left_out)}")
    return "\n".join(lines) + "\n"


def write_delay_grids(path: Path, text: str) -> None:
    """Put the delay grids section in place of an older one, else just above the capacitance
    section, else just above the frozen structure. Other tables keep their place."""
    _write_section(path, text, DELAY_GRIDS_MARK, DELAY_GRIDS_TABLES, (CAPACITANCE_MARK, STRUCTURE_MARK))


# writing

def _write_section(path: Path, text: str, mark: str, tables: tuple[str, ...], above: tuple[str, ...]) -> None:
    """Put a section in place of its older self, else above the first of the marks in above that the
    file holds, else at the end."""
    lines = Path(path).read_text().rstrip("\n").split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith(mark)]
    if starts:
        start = end = starts[0]
        end += 1
        while end < len(lines) and not _other_table(lines[end], mark, tables):
            end += 1
        # comments and blank lines just above the next table belong to it
        while end > start + 1 and (not lines[end - 1].strip() or lines[end - 1].startswith("#")):
            end -= 1
    else:
        marked = [index for other in above for index, line in enumerate(lines) if line.startswith(other)]
        start = end = marked[0] if marked else len(lines)
    head = "\n".join(lines[:start]).rstrip("\n")
    tail = "\n".join(lines[end:]).strip("\n")
    Path(path).write_text("\n\n".join(part for part in (head, text.strip("\n"), tail) if part) + "\n")


def _other_table(line: str, mark: str, tables: tuple[str, ...]) -> bool:
    marks = {STRUCTURE_MARK, CAPACITANCE_MARK, DELAY_GRIDS_MARK} - {mark}
    return line.startswith(tuple(marks)) or (line.startswith("[") and line.strip() not in tables)


def toml_string(text: str) -> str:
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def _toml_floats(values) -> str:
    return f"[{', '.join(repr(float(value)) for value in values)}]"
