"""Kit files: models, netlists, the kit's views and the frozen structure."""

from __future__ import annotations

import os
import re
import tomllib
from functools import cached_property
from pathlib import Path

from ocflop.structure import (DELAY_AXES, DELAY_QUANTITIES, CapacitanceChoice, FrozenTable, capacitance_choices,
                              delay_grids, frozen_tables)
from ocflop.views import (Arc, CellStructure, KitError, LibertyHeader, TableShape, Template, lef_area, read_cell,
                          read_header, read_pin_capacitance)

KNOWN_KITS = ("sky130", "ihp-sg13g2")

KIT_DIR = Path(__file__).resolve().parent / "kits"
REPO_ROOT = Path(__file__).resolve().parents[1]

SUPPLY_NODES = ("vdd", "0")


# The kit

class Kit:
    def __init__(self, path: Path, root: Path | None = None):
        self.path = Path(path)
        self.root = Path(root) if root is not None else REPO_ROOT

        try:
            with open(self.path, "rb") as handle:
                config = tomllib.load(handle)
        except FileNotFoundError:
            raise KitError(f"kit file {self.path} does not exist") from None
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit file {self.path} does not parse: {error}") from None
        self.config = config

        self.pdk_root = _pdk_root()

        self.name = self._key("name")
        self.short = self._key("short")
        self.signoff_kit = self._key("signoff_kit")
        self.library = self._key("library")
        self.cells = list(self._key("cells"))
        self.driver = config.get("driver")
        if self.driver is not None and not isinstance(self.driver, str):
            raise KitError(f"kit file {self.path}: driver must name one cell")
        self.nominal_corner = self._key("nominal", "corner")
        self.vdd = float(self._key("nominal", "vdd"))
        self.temp = float(self._key("nominal", "temp"))

        self.model_lines = [self._expand(line) for line in self._key("models", "lines")]
        spiceinit = config["models"].get("spiceinit")
        self.spiceinit = self._existing(self._expand(spiceinit), "spiceinit") if spiceinit else None
        self.env = {key: str(value) for key, value in config["models"].get("env", {}).items()}
        self.env["PDK_ROOT"] = str(self.pdk_root)

        self._netlist_path = self._key("netlist", "path")
        self._netlist_command = config["netlist"].get("command")
        self.liberty_path = self._existing(self._expand(self._key("views", "liberty")), "Liberty")
        self.lef_path = self._existing(self._expand(self._key("views", "lef")), "LEF")

        supplies = self._key("supplies")
        for port, node in supplies.items():
            if node not in SUPPLY_NODES:
                raise KitError(f"kit file {self.path}: supply {port} must tie to one of {SUPPLY_NODES}, not {node!r}")
        self.supplies = {port.upper(): node for port, node in supplies.items()}

        self._search_dirs = self._sourcepath()
        self._model_roots = self._model_entry_points()

        self._ports: dict[str, list[str]] = {}
        self._cells: dict[str, CellStructure] = {}

        self.search_step, self.delay_step = _steps(config.get("steps"), self.path)
        self.constraint_template = config.get("liberty", {}).get("constraint_template")
        self.delay_template = config.get("liberty", {}).get("delay_template")
        self.structure_made_by, self.frozen = frozen_tables(config.get("structure"), self.path)
        self.capacitance_made_by, self.capacitance_choices = capacitance_choices(
            config.get("capacitance"), self.path, self.cells)
        self.delay_grids_made_by, self.delay_grids = delay_grids(config.get("delay_grids"), self.path, self.cells)

    def __repr__(self) -> str:
        return f"Kit({self.name!r})"

    # kit file helpers

    def _key(self, *keys):
        value = self.config
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise KitError(f"kit file {self.path} has no {'.'.join(keys)}")
            value = value[key]
        return value

    def _expand(self, text: str) -> str:
        def substitute(match):
            name = match.group(1) or match.group(2)
            if name != "PDK_ROOT":
                raise KitError(f"kit file {self.path}: only $PDK_ROOT may be used, not ${name}")
            return str(self.pdk_root)

        return re.sub(r"\$\{(\w+)\}|\$(\w+)", substitute, text)

    def _resolve(self, text: str) -> Path:
        path = Path(text)
        return path if path.is_absolute() else self.root / path

    def _existing(self, text: str, what: str) -> Path:
        path = self._resolve(text)
        if not path.is_file():
            raise KitError(f"{self.name}: {what} file {path} does not exist")
        return path

    # models

    def _sourcepath(self) -> list[Path]:
        if self.spiceinit is None:
            return []
        variables = dict(self.env)
        dirs = []
        for line in self.spiceinit.read_text(errors="replace").splitlines():
            match = re.match(r"\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
            if not match:
                continue
            for word in match.group(1).split():
                if word != "$sourcepath":
                    dirs.append(Path(_substitute(word, variables, self.spiceinit)))
        return dirs

    def _osdi_files(self) -> list[Path]:
        if self.spiceinit is None:
            return []
        files = []
        for line in self.spiceinit.read_text(errors="replace").splitlines():
            match = re.match(r"\s*osdi\s+(\S+)", line)
            if match:
                path = Path(_substitute(match.group(1).strip("'\""), self.env, self.spiceinit))
                if not path.is_file():
                    raise KitError(f"{self.name}: OSDI file {path} loaded by {self.spiceinit} does not exist")
                files.append(path)
        return files

    def _find_model_file(self, name: str, base: Path | None, context: str) -> Path:
        path = Path(name)
        if path.is_absolute():
            candidates = [path]
        else:
            candidates = ([base / path] if base is not None else []) + [d / path for d in self._search_dirs]
        for candidate in candidates:
            if candidate.is_file():
                return candidate
        raise KitError(f"{self.name}: model file {candidates[0] if candidates else path} ({context}) does not exist")

    def _model_entry_points(self) -> list[tuple[Path, str | None]]:
        entries = []
        for line in self.model_lines:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".lib" and len(words) == 3:
                entries.append((self._find_model_file(words[1].strip("'\""), None, line), words[2]))
            elif keyword in (".include", ".inc") and len(words) == 2:
                entries.append((self._find_model_file(words[1].strip("'\""), None, line), None))
            else:
                raise KitError(f"kit file {self.path}: model line {line!r} is neither .lib FILE SECTION nor .include FILE")
        return entries

    @cached_property
    def model_files(self) -> list[Path]:
        files: list[Path] = []
        if self.spiceinit is not None:
            files.append(self.spiceinit)
            files.extend(self._osdi_files())
        seen: set[tuple[Path, str | None]] = set()
        for path, section in self._model_roots:
            self._trace(path, section, files, seen)
        return files

    def _trace(self, path: Path, section: str | None, files: list[Path], seen: set) -> None:
        path = Path(os.path.normpath(path))
        key = (path, section.lower() if section else None)
        if key in seen:
            return
        seen.add(key)
        if path not in files:
            files.append(path)

        inside = None
        found = section is None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words or not words[0].startswith("."):
                continue
            keyword = words[0].lower()

            # A .lib with one argument opens a section definition, which only
            # counts when it is the section that was asked for.
            if keyword == ".lib" and len(words) == 2:
                inside = words[1].lower()
                found = found or inside == (section or "").lower()
                continue
            if keyword == ".endl":
                inside = None
                continue
            wanted = inside is None if section is None else inside == section.lower()
            if not wanted:
                continue

            target = words[1].strip("'\"") if len(words) > 1 else ""
            where = f"included by {path}"
            if keyword in (".include", ".inc"):
                self._trace(self._find_model_file(target, path.parent, where), None, files, seen)
            elif keyword == ".lib" and len(words) >= 3:
                self._trace(self._find_model_file(target, path.parent, where), words[2], files, seen)

        if not found:
            raise KitError(f"{self.name}: model file {path} has no section {section}")

    # netlists

    def netlist(self, cell: str) -> Path:
        path = self._resolve(self._expand(self._netlist_path.replace("{cell}", cell)))
        if not path.is_file():
            message = f"{self.name}: netlist {path} of {cell} does not exist"
            if self._netlist_command:
                message += f"; make it with `{self._netlist_command.replace('{cell}', cell)}`"
            raise KitError(message)
        return path

    def ports(self, cell: str) -> list[str]:
        if cell not in self._ports:
            self._ports[cell] = _subckt_ports(self.netlist(cell), cell)
        return list(self._ports[cell])

    def supply_of(self, port: str) -> str | None:
        return self.supplies.get(port.upper())

    # Liberty and LEF

    @cached_property
    def _liberty_text(self) -> str:
        return self.liberty_path.read_text(errors="replace")

    @cached_property
    def header(self) -> LibertyHeader:
        return read_header(self._liberty_text, str(self.liberty_path))

    @cached_property
    def _lef_text(self) -> str:
        return self.lef_path.read_text(errors="replace")

    def area(self, cell: str) -> float:
        return lef_area(self._lef_text, cell, str(self.lef_path))

    # frozen structure and delay grids

    def frozen_table(self, cell: str, arc: Arc, quantity: str) -> FrozenTable | None:
        key = (cell, arc.pin, arc.related_pin or "", arc.timing_type or "")
        if quantity in DELAY_QUANTITIES:
            grid = next((grid for grid in self.delay_grids if grid.key == key), None)
            if grid is not None:
                return grid.table(quantity)
        return next((table for table in self.frozen if table.key == key + (quantity,)), None)

    def table_shape(self, cell: str, arc: Arc, quantity: str) -> TableShape:
        """The table's grid in the kit file's frozen structure or delay grids, else the kit's, in the
        template's order."""
        shape = arc.tables[quantity]
        frozen = self.frozen_table(cell, arc, quantity)
        if frozen is None:
            return shape
        variables = self.header.templates[shape.template].variables
        if sorted(frozen.axes) != sorted(variables):
            raise KitError(f"kit file {self.path}: {frozen.name} gives {sorted(frozen.axes)}, "
                           f"its template {shape.template} has {variables}")
        index_1, index_2 = (frozen.axes[variable] for variable in variables)
        return TableShape(self.size_template(shape.template, len(index_1), len(index_2)), index_1, index_2)

    def size_template(self, template: str, count_1: int, count_2: int) -> str:
        """Our template of a refined table, named for its size in the way of the kit's own template."""
        known = self.header.templates.get(template)
        if known is not None and sorted(known.variables) == sorted(DELAY_AXES):
            key, pattern = "delay_template", self.delay_template
        else:
            key, pattern = "constraint_template", self.constraint_template
        if not pattern:
            raise KitError(f"kit file {self.path} has no liberty.{key} for refined tables")
        return pattern.format(n1=count_1, n2=count_2)

    @cached_property
    def templates(self) -> dict[str, Template]:
        """The header's templates and the size-named ones that refined tables use."""
        templates = dict(self.header.templates)
        for cell, arc, quantity in self._tables_with_grids():
            kit_template = self.header.templates[arc.tables[quantity].template]
            shape = self.table_shape(cell, arc, quantity)
            ours = Template(shape.template, list(kit_template.variables),
                            [list(range(1, len(shape.index_1) + 1)), list(range(1, len(shape.index_2) + 1))])
            known = templates.get(ours.name)
            if known is not None and known.variables != ours.variables:
                raise KitError(f"{self.liberty_path}: template {ours.name} has variables {known.variables}, "
                               f"a refined table needs {ours.variables}")
            templates.setdefault(ours.name, ours)
        return templates

    def _tables_with_grids(self):
        """(cell, arc, quantity) of every table that the kit file gives a grid."""
        for frozen in self.frozen:
            arcs = [arc for arc in self._arcs(frozen.cell, frozen.key[1:4]) if frozen.quantity in arc.tables]
            if not arcs:
                raise KitError(f"kit file {self.path}: {frozen.name} is not a table of the kit's {frozen.cell}")
            yield frozen.cell, arcs[0], frozen.quantity
        for grid in self.delay_grids:
            arcs = self._arcs(grid.cell, grid.key[1:])
            if not arcs:
                raise KitError(f"kit file {self.path}: {grid.name} is not an arc of the kit's {grid.cell}")
            for quantity in DELAY_QUANTITIES:
                if quantity in arcs[0].tables:
                    yield grid.cell, arcs[0], quantity

    def _arcs(self, cell: str, key: tuple[str, str, str]) -> list[Arc]:
        return [arc for arc in self.cell(cell).timing
                if (arc.pin, arc.related_pin or "", arc.timing_type or "") == key]

    def cell(self, cell: str) -> CellStructure:
        if cell not in self.cells:
            raise KitError(f"{self.name} has no cell {cell!r}; known cells: {', '.join(self.cells)}")
        return self._structure(cell)

    def driver_cell(self) -> CellStructure:
        """The inverter that drives input pins when their capacitance is matched."""
        if not self.driver:
            raise KitError(f"kit file {self.path} names no driver cell")
        return self._structure(self.driver)

    def kit_capacitance(self, cell: str) -> dict[str, dict[str, float]]:
        """The input pin capacitances of the kit's own Liberty, read only to compare with ours."""
        return read_pin_capacitance(self._liberty_text, cell, str(self.liberty_path))

    def capacitance_choice(self, cell: str, pin: str) -> CapacitanceChoice:
        for choice in self.capacitance_choices:
            if (choice.cell, choice.pin) == (cell, pin):
                return choice
        raise KitError(f"kit file {self.path} holds no capacitance choice for {cell} pin {pin}; "
                       f"`ocflop capacitance --kit {self.short} --write-kit` makes it")

    def _structure(self, cell: str) -> CellStructure:
        if cell not in self._cells:
            self._cells[cell] = read_cell(self._liberty_text, cell, self.area(cell), self.header.templates,
                                          str(self.liberty_path))
        return self._cells[cell]


# The project's largest time steps, which a kit file's [steps] table overrides. ngspice 45 with the
# IHP models can fail with 'timestep too small' when a PWL corner falls exactly on a multiple of the
# print step, so the steps are deliberately not round numbers.
SEARCH_STEP = "4.9991p"
DELAY_STEP = "1.9993p"
STEP_KEYS = {"search", "delay", "made_by"}


def _steps(table, path):
    """Largest time steps of the search and the delay decks, "N.NNNNp" each."""
    table = {} if table is None else table
    if not isinstance(table, dict):
        raise KitError(f"kit file {path}: steps must be a table")
    unknown = sorted(set(table) - STEP_KEYS)
    if unknown:
        raise KitError(f"kit file {path}: unknown key {unknown} in steps")
    steps = []
    for key, default in (("search", SEARCH_STEP), ("delay", DELAY_STEP)):
        step = table.get(key, default)
        try:
            step_ps(step)
        except KitError:
            raise KitError(f"kit file {path}: steps.{key} must be a positive time in ps such as "
                           f"\"{default}\", not {step!r}") from None
        steps.append(step)
    return tuple(steps)


def step_ps(step):
    """A deck's step text ("4.9991p") in ps."""
    if not isinstance(step, str) or not re.fullmatch(r"\d+(\.\d+)?p", step) or float(step[:-1]) <= 0:
        raise KitError(f"time step {step!r} is not a positive number of ps")
    return float(step[:-1])


def fifth_step(step):
    """The step a deck kind is judged against: a fifth of its own."""
    return f"{step_ps(step) / 5:.5g}p"


def _kit_file(name: str) -> Path:
    if name in KNOWN_KITS:
        return KIT_DIR / f"{name}.toml"
    for known in KNOWN_KITS:
        path = KIT_DIR / f"{known}.toml"
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError):
            continue
        if name in (config.get("short"), config.get("signoff_kit")):
            return path
    raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KNOWN_KITS)}")


def load_kit(name: str | os.PathLike, root: str | os.PathLike | None = None) -> Kit:
    """Load a kit by name or alias, or from a kit file given as a path."""
    text = os.fspath(name)
    if isinstance(name, os.PathLike) or text.endswith(".toml"):
        path = Path(text)
    else:
        path = _kit_file(text)
    return Kit(path, root)


# helpers

def _pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the directory that holds the kits")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {path} is not a directory")
    return path


def _substitute(text: str, variables: dict[str, str], source: Path) -> str:
    def substitute(match):
        name = match.group(1) or match.group(2)
        if name not in variables:
            raise KitError(f"{source} uses ${name}, which the kit does not set")
        return variables[name]

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", substitute, text)


def _subckt_ports(path: Path, cell: str) -> list[str]:
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            if not ports:
                raise KitError(f"{path}: .subckt {cell} has no ports")
            return ports
    raise KitError(f"{path}: no .subckt {cell}")
