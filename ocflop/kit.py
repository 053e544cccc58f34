"""Kit files, and the cell structure read from each kit's Liberty and LEF."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

KNOWN_KITS = ("sky130", "ihp-sg13g2")

KIT_DIR = Path(__file__).resolve().parent / "kits"
REPO_ROOT = Path(__file__).resolve().parents[1]

SUPPLY_NODES = ("vdd", "0")


class KitError(Exception):
    """A kit, cell or kit file that cannot be used."""


# Liberty header

@dataclass(frozen=True)
class Template:
    name: str
    variables: list[str]
    index: list[list[float]]


@dataclass(frozen=True)
class DriverWaveform:
    slews: list[float]
    voltages: list[float]
    times: list[list[float]]

    def at(self, slew: float) -> list[tuple[float, float]]:
        columns = list(zip(*self.times))
        return [
            (_interp_linear(slew, self.slews, list(column)), voltage)
            for voltage, column in zip(self.voltages, columns)
        ]


_HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
)

_PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyHeader:
    """Units, thresholds, templates and driver waveform of a kit library."""

    def __init__(self, text: str, source: str = "<header>"):
        self.text = text
        self.source = source

        try:
            group = parse_liberty(text + "\n}\n")
        except Exception as error:
            raise KitError(f"{source}: Liberty header does not parse: {error}") from error
        if group.group_name != "library" or not group.args:
            raise KitError(f"{source}: header is not a library group")
        self.group = group
        self.library_name = str(_plain(group.args[0]))

        self.time_unit_s = self._unit("time_unit", "s")
        self.voltage_unit_v = self._unit("voltage_unit", "V")
        self.current_unit_a = self._unit("current_unit", "A")
        self.leakage_power_unit_w = self._unit("leakage_power_unit", "W")
        self.cap_unit_f = self._cap_unit()

        for name in _HEADER_NUMBERS:
            setattr(self, name, self._number(name))

        self.templates = self._templates()
        self.driver_waveform = self._driver_waveform()

    # attribute access

    def _attribute(self, name: str):
        values = self.group.get_attributes(name)
        if not values:
            raise KitError(f"{self.source}: Liberty header has no {name}")
        if len(values) > 1:
            raise KitError(f"{self.source}: Liberty header sets {name} {len(values)} times")
        return values[0]

    def _number(self, name: str) -> float:
        value = _plain(self._attribute(name))
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"{self.source}: {name} is not a number: {value!r}") from None

    def _unit(self, name: str, base: str) -> float:
        value = str(_plain(self._attribute(name)))
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([kmunpf]?)" + base + r"\s*", value)
        if not match:
            raise KitError(f"{self.source}: cannot read {name} {value!r}")
        return float(match.group(1)) * _PREFIX[match.group(2)]

    def _cap_unit(self) -> float:
        value = self._attribute("capacitive_load_unit")
        if not isinstance(value, list) or len(value) != 2:
            raise KitError(f"{self.source}: cannot read capacitive_load_unit {value!r}")
        scale, unit = _plain(value[0]), str(_plain(value[1])).strip().lower()
        match = re.fullmatch(r"([kmunpf]?)f", unit)
        if not match:
            raise KitError(f"{self.source}: cannot read capacitive_load_unit unit {unit!r}")
        try:
            return float(scale) * _PREFIX[match.group(1)]
        except (TypeError, ValueError):
            raise KitError(f"{self.source}: cannot read capacitive_load_unit {value!r}") from None

    # templates and driver

    def _templates(self) -> dict[str, Template]:
        templates = {}
        for group in self.group.groups:
            if group.group_name not in ("lu_table_template", "power_lut_template"):
                continue
            name = str(_plain(group.args[0]))
            variables = []
            index = []
            for number in (1, 2, 3):
                variable = group.get_attributes(f"variable_{number}")
                if variable:
                    variables.append(str(_plain(variable[0])))
                values = group.get_attributes(f"index_{number}")
                if values:
                    index.append(_floats(values[0], f"{self.source}: template {name} index_{number}"))
            templates[name] = Template(name, variables, index)
        return templates

    def _driver_waveform(self) -> DriverWaveform | None:
        groups = [g for g in self.group.groups if g.group_name == "normalized_driver_waveform"]
        if not groups:
            return None

        # A library may carry named waveforms besides its default. The default is
        # the one without driver_waveform_name, else the first.
        unnamed = [g for g in groups if "driver_waveform_name" not in g]
        group = unnamed[0] if unnamed else groups[0]

        where = f"{self.source}: normalized_driver_waveform"
        template = self.templates.get(str(_plain(group.args[0]))) if group.args else None
        slews = _floats(_one(group, "index_1", where), f"{where} index_1")
        voltages = _floats(_one(group, "index_2", where), f"{where} index_2")
        rows = [_floats(row, f"{where} values") for row in _one(group, "values", where)]

        if template is not None and template.variables[:2] == ["normalized_voltage", "input_net_transition"]:
            slews, voltages = voltages, slews
            rows = [list(column) for column in zip(*rows)]
        if len(rows) != len(slews) or any(len(row) != len(voltages) for row in rows):
            raise KitError(f"{where} values do not match its index")
        return DriverWaveform(slews, voltages, rows)

    def ramp(self, slew: float, edge: str = "rise") -> list[tuple[float, float]]:
        """Points (time, fraction) of one input edge whose Liberty slew is `slew`."""
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
        if not slew > 0:
            raise ValueError(f"slew must be positive, not {slew!r}")
        if self.driver_waveform is not None:
            return self.driver_waveform.at(slew)

        lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
        full = slew * self.slew_derate_from_library / ((upper - lower) / 100.0)
        return [(0.0, 0.0), (full, 1.0)]


# Cell structure

@dataclass(frozen=True)
class TableShape:
    template: str
    index_1: list[float]
    index_2: list[float] | None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    clock: bool
    attributes: dict[str, str]


@dataclass(frozen=True)
class FF:
    iq: str
    iqn: str
    clocked_on: str | None
    next_state: str | None
    clear: str | None
    preset: str | None
    clear_preset_var1: str | None
    clear_preset_var2: str | None


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    related_output_pin: str | None
    tables: dict[str, TableShape]


@dataclass(frozen=True)
class PowerGroup:
    pin: str
    related_pin: str | None
    when: str | None
    tables: dict[str, TableShape]


@dataclass
class CellStructure:
    name: str
    area: float
    footprint: str | None
    pins: dict[str, Pin]
    ff: FF | None
    pg_pins: list[tuple[str, dict[str, str]]]
    test_cell_text: str | None
    timing: list[Arc]
    leakage_whens: list[str]
    internal_power: list[PowerGroup] = field(default_factory=list)


# Pin attributes that carry characterised numbers or limits are never copied.
_PIN_FIELDS = {"direction", "function", "clock"}
_PIN_NUMBERS = {
    "capacitance", "rise_capacitance", "fall_capacitance",
    "rise_capacitance_range", "fall_capacitance_range",
    "max_transition", "min_transition", "max_capacitance", "min_capacitance",
    "max_fanout", "min_fanout", "fanout_load",
}


def _cell_structure(
    group: Group, text: str, area: float, templates: dict[str, Template], source: str
) -> CellStructure:
    name = str(_plain(group.args[0]))
    where = f"{source}: cell {name}"

    pins: dict[str, Pin] = {}
    timing: list[Arc] = []
    power: list[PowerGroup] = []
    for pin_group in group.get_groups("pin"):
        direction = _string(pin_group.get("direction"))
        if direction is None:
            raise KitError(f"{where}: pin {pin_group.args} has no direction")
        function = _string(pin_group.get("function"))
        clock = str(_plain(pin_group.get("clock", "false"))).lower() == "true"
        attributes = {
            a.name: _string(a.value)
            for a in pin_group.attributes
            if a.name not in _PIN_FIELDS
            and a.name not in _PIN_NUMBERS
            and _is_text(a.value)
        }

        for pin_name in (str(_plain(arg)) for arg in pin_group.args):
            pins[pin_name] = Pin(pin_name, direction, function, clock, attributes)

            for timing_group in pin_group.get_groups("timing"):
                related = _string(timing_group.get("related_pin"))
                if related is None:
                    raise KitError(f"{where}: a timing group of pin {pin_name} has no related_pin")
                timing.append(Arc(
                    pin=pin_name,
                    related_pin=related,
                    timing_type=_string(timing_group.get("timing_type")) or "combinational",
                    timing_sense=_string(timing_group.get("timing_sense")),
                    when=_string(timing_group.get("when")),
                    sdf_cond=_string(timing_group.get("sdf_cond")),
                    related_output_pin=_string(timing_group.get("related_output_pin")),
                    tables=_table_shapes(timing_group, templates, where),
                ))

            for power_group in pin_group.get_groups("internal_power"):
                power.append(PowerGroup(
                    pin=pin_name,
                    related_pin=_string(power_group.get("related_pin")),
                    when=_string(power_group.get("when")),
                    tables=_table_shapes(power_group, templates, where),
                ))

    ff = None
    ff_groups = group.get_groups("ff")
    if len(ff_groups) > 1:
        raise KitError(f"{where}: more than one ff group")
    if ff_groups:
        ff_group = ff_groups[0]
        if len(ff_group.args) != 2:
            raise KitError(f"{where}: ff group needs two state names, has {ff_group.args}")
        ff = FF(
            str(_plain(ff_group.args[0])),
            str(_plain(ff_group.args[1])),
            *(_string(ff_group.get(key)) for key in (
                "clocked_on", "next_state", "clear", "preset",
                "clear_preset_var1", "clear_preset_var2",
            )),
        )

    pg_pins = [
        (str(_plain(g.args[0])), {a.name: _string(a.value) for a in g.attributes if _is_text(a.value)})
        for g in group.get_groups("pg_pin")
    ]

    test_cell_text = None
    match = re.search(r"^[ \t]*(test_cell\s*\()", text, re.M)
    if match:
        test_cell_text = text[match.start(1):_group_end(text, match.start(1), where)]

    return CellStructure(
        name=name,
        area=area,
        footprint=_string(group.get("cell_footprint")),
        pins=pins,
        ff=ff,
        pg_pins=pg_pins,
        test_cell_text=test_cell_text,
        timing=timing,
        leakage_whens=[
            _string(g.get("when")) for g in group.get_groups("leakage_power") if "when" in g
        ],
        internal_power=power,
    )


def _table_shapes(group: Group, templates: dict[str, Template], where: str) -> dict[str, TableShape]:
    shapes = {}
    for table in group.groups:
        template = str(_plain(table.args[0])) if table.args else "scalar"
        index = []
        for number in (1, 2):
            values = table.get_attributes(f"index_{number}")
            if values:
                index.append(_floats(values[0], f"{where}: {table.group_name} index_{number}"))
            elif template in templates and len(templates[template].index) >= number:
                index.append(list(templates[template].index[number - 1]))
        if template != "scalar" and not index:
            raise KitError(f"{where}: {table.group_name} ({template}) has no index")
        shapes[table.group_name] = TableShape(
            template,
            index[0] if index else [],
            index[1] if len(index) > 1 else None,
        )
    return shapes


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

        self.constraint_template = config.get("liberty", {}).get("constraint_template")
        self.structure_made_by, self.frozen = _frozen_tables(config.get("structure"), self.path)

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
        text = self._liberty_text
        source = str(self.liberty_path)

        start = re.search(r"^[ \t]*(library\s*\()", text, re.M)
        if not start:
            raise KitError(f"{source}: no library group")
        first_cell = re.search(r"^[ \t]*cell\s*\(", text[start.start(1):], re.M)
        end = start.start(1) + first_cell.start() if first_cell else None
        if end is None:
            raise KitError(f"{source}: no cell group after the header")

        header_text = text[start.start(1):end]
        if _depth(header_text) != 1:
            raise KitError(f"{source}: braces of the header do not balance before the first cell")
        return LibertyHeader(header_text, source)

    @cached_property
    def _lef_text(self) -> str:
        return self.lef_path.read_text(errors="replace")

    def area(self, cell: str) -> float:
        text = self._lef_text
        start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.M)
        if not start:
            raise KitError(f"{self.lef_path}: no MACRO {cell}")
        end = re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text[start.end():], re.M)
        body = text[start.end():start.end() + end.start()] if end else ""
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise KitError(f"{self.lef_path}: MACRO {cell} has no SIZE")
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except ValueError:
            raise KitError(f"{self.lef_path}: cannot read SIZE of {cell}: {size.group(0).strip()}") from None

        # LEF sizes are on a 1 nm or 0.5 nm grid, so eight decimals hold the product.
        return round(width * height, 8)

    # frozen structure

    def frozen_table(self, cell: str, arc: Arc, quantity: str) -> FrozenTable | None:
        key = (cell, arc.pin, arc.related_pin or "", arc.timing_type or "", quantity)
        return next((table for table in self.frozen if table.key == key), None)

    def table_shape(self, cell: str, arc: Arc, quantity: str) -> TableShape:
        """The table's grid in the frozen structure, else the kit's, in the template's order."""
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
        """Our template of a refined constraint table, named for its size."""
        if not self.constraint_template:
            raise KitError(f"kit file {self.path} has no liberty.constraint_template for refined tables")
        return self.constraint_template.format(n1=count_1, n2=count_2)

    @cached_property
    def templates(self) -> dict[str, Template]:
        """The header's templates and the size-named ones that refined tables use."""
        templates = dict(self.header.templates)
        for frozen in self.frozen:
            cs = self.cell(frozen.cell)
            arcs = [arc for arc in cs.timing if (arc.pin, arc.related_pin or "", arc.timing_type or "")
                    == frozen.key[1:4] and frozen.quantity in arc.tables]
            if not arcs:
                raise KitError(f"kit file {self.path}: {frozen.name} is not a table of the kit's {frozen.cell}")
            kit_template = self.header.templates[arcs[0].tables[frozen.quantity].template]
            shape = self.table_shape(frozen.cell, arcs[0], frozen.quantity)
            ours = Template(shape.template, list(kit_template.variables),
                            [list(range(1, len(shape.index_1) + 1)), list(range(1, len(shape.index_2) + 1))])
            known = templates.get(ours.name)
            if known is not None and known.variables != ours.variables:
                raise KitError(f"{self.liberty_path}: template {ours.name} has variables {known.variables}, "
                               f"a refined table needs {ours.variables}")
            templates.setdefault(ours.name, ours)
        return templates

    def cell(self, cell: str) -> CellStructure:
        if cell not in self.cells:
            raise KitError(f"{self.name} has no cell {cell!r}; known cells: {', '.join(self.cells)}")
        if cell not in self._cells:
            text = self._liberty_text
            source = str(self.liberty_path)
            match = re.search(rf'^[ \t]*(cell\s*\(\s*"?{re.escape(cell)}"?\s*\))', text, re.M)
            if not match:
                raise KitError(f"{source}: no cell group {cell}")
            cell_text = text[match.start(1):_group_end(text, match.start(1), f"{source}: cell {cell}")]
            try:
                group = parse_liberty(cell_text)
            except Exception as error:
                raise KitError(f"{source}: cell {cell} does not parse: {error}") from error
            try:
                self._cells[cell] = _cell_structure(
                    group, cell_text, self.area(cell), self.header.templates, source
                )
            except AssertionError as error:
                raise KitError(f"{source}: cell {cell}: {error}") from error
        return self._cells[cell]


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


# frozen structure

STRUCTURE_MARK = "# Frozen structure"
STRUCTURE_KEYS = ("cell", "pin", "related_pin", "timing_type", "quantity")


@dataclass(frozen=True)
class FrozenTable:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    quantity: str
    axes: dict[str, list[float]]
    worst_ps: float | None = None
    left_out: str | None = None

    @property
    def key(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.quantity)

    @property
    def name(self):
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type} {self.quantity}"


def _frozen_tables(section, path) -> tuple[str | None, list[FrozenTable]]:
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
            if variable in STRUCTURE_KEYS or variable in ("worst_ps", "left_out"):
                continue
            if variable not in ("related_pin_transition", "constrained_pin_transition"):
                raise KitError(f"{where}: unknown key {variable}")
            numbers = _floats(values, f"{where} {variable}")
            if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
                raise KitError(f"{where}: {variable} must rise through at least two values")
            axes[variable] = numbers
        if len(axes) != 2:
            raise KitError(f"{where} needs related_pin_transition and constrained_pin_transition")
        table = FrozenTable(*(entry[key] for key in STRUCTURE_KEYS), axes,
                            entry.get("worst_ps"), entry.get("left_out"))
        if any(table.key == other.key for other in found):
            raise KitError(f"{where} is given twice")
        found.append(table)
    return str(section["made_by"]), found


def structure_text(made_by: str, tables: list[FrozenTable]) -> str:
    """The generated end of a kit file, from STRUCTURE_MARK on."""
    lines = [STRUCTURE_MARK + ": constraint grids refined at the nominal corner.",
             "# Written by ocflop midpoints, which rewrites everything from the line above to the end.",
             "[structure]", f"made_by = {_toml_string(made_by)}"]
    for table in tables:
        lines += ["", "[[structure.constraint]]"]
        lines += [f"{key} = {_toml_string(getattr(table, key))}" for key in STRUCTURE_KEYS]
        for variable, values in table.axes.items():
            lines.append(f"{variable} = [{', '.join(repr(float(value)) for value in values)}]")
        if table.worst_ps is not None:
            lines.append(f"worst_ps = {round(float(table.worst_ps), 3)!r}")
        if table.left_out:
            lines.append(f"left_out = {_toml_string(table.left_out)}")
    return "\n".join(lines) + "\n"


def write_structure(path: Path, text: str) -> None:
    """Replace the generated end of a kit file, keeping the written part above it."""
    old = Path(path).read_text()
    head = old.split("\n" + STRUCTURE_MARK, 1)[0].rstrip("\n")
    Path(path).write_text(head + "\n\n" + text)


def _toml_string(text: str) -> str:
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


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


_TOKENS = re.compile(r'"(?:\\.|[^"\\\n])*"|/\*.*?\*/|[{}]', re.S)


def _group_end(text: str, start: int, where: str) -> int:
    depth = 0
    for match in _TOKENS.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"{where}: group is not closed")


def _depth(text: str) -> int:
    depth = 0
    for match in _TOKENS.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 1:
                return depth
    return depth


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return value


def _is_text(value) -> bool:
    return isinstance(value, (str, EscapedString))


def _string(value) -> str | None:
    if value is None:
        return None
    return str(_plain(value))


def _one(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where} needs exactly one {name}")
    return values[0]


def _floats(value, where: str) -> list[float]:
    if isinstance(value, list):
        text = ",".join(str(_plain(item)) for item in value)
    else:
        text = str(_plain(value))
    try:
        numbers = [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise KitError(f"{where}: cannot read numbers from {text!r}") from None
    if not numbers:
        raise KitError(f"{where} is empty")
    return numbers


def _interp_linear(x: float, xs: list[float], ys: list[float]) -> float:
    if len(xs) == 1:
        return ys[0]
    if x <= xs[0]:
        low = 0
    elif x >= xs[-1]:
        low = len(xs) - 2
    else:
        low = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    x0, x1, y0, y1 = xs[low], xs[low + 1], ys[low], ys[low + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
