"""The kit's Liberty and LEF views: the library header, the cell structure and the area."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group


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
                    index.append(floats(values[0], f"{self.source}: template {name} index_{number}"))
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
        slews = floats(_one(group, "index_1", where), f"{where} index_1")
        voltages = floats(_one(group, "index_2", where), f"{where} index_2")
        rows = [floats(row, f"{where} values") for row in _one(group, "values", where)]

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
        test_cell_text = text[match.start(1):group_end(text, match.start(1), where)]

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
                index.append(floats(values[0], f"{where}: {table.group_name} index_{number}"))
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


# readers

def read_header(text: str, source: str) -> LibertyHeader:
    """The library group of a Liberty file up to its first cell."""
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


def _cell_group(text: str, cell: str, source: str) -> tuple[Group, str]:
    match = re.search(rf'^[ \t]*(cell\s*\(\s*"?{re.escape(cell)}"?\s*\))', text, re.M)
    if not match:
        raise KitError(f"{source}: no cell group {cell}")
    cell_text = text[match.start(1):group_end(text, match.start(1), f"{source}: cell {cell}")]
    try:
        return parse_liberty(cell_text), cell_text
    except Exception as error:
        raise KitError(f"{source}: cell {cell} does not parse: {error}") from error


def read_cell(text: str, cell: str, area: float, templates: dict[str, Template], source: str) -> CellStructure:
    """The structure of one cell group of a Liberty file."""
    group, cell_text = _cell_group(text, cell, source)
    try:
        return _cell_structure(group, cell_text, area, templates, source)
    except AssertionError as error:
        raise KitError(f"{source}: cell {cell}: {error}") from error


def read_pin_capacitance(text: str, cell: str, source: str) -> dict[str, dict[str, float]]:
    """The capacitance numbers of each input pin of one cell, in the library's unit."""
    group, _ = _cell_group(text, cell, source)
    found = {}
    for pin_group in group.get_groups("pin"):
        if _string(pin_group.get("direction")) != "input":
            continue
        numbers = {}
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = pin_group.get(name)
            if value is not None:
                try:
                    numbers[name] = float(_plain(value))
                except (TypeError, ValueError):
                    raise KitError(f"{source}: cell {cell} pin {pin_group.args}: cannot read {name}") from None
        for pin_name in (str(_plain(arg)) for arg in pin_group.args):
            found[pin_name] = numbers
    return found


def lef_area(text: str, cell: str, source: str) -> float:
    """Width times height of the cell's MACRO SIZE."""
    start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.M)
    if not start:
        raise KitError(f"{source}: no MACRO {cell}")
    end = re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text[start.end():], re.M)
    body = text[start.end():start.end() + end.start()] if end else ""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise KitError(f"{source}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise KitError(f"{source}: cannot read SIZE of {cell}: {size.group(0).strip()}") from None

    # LEF sizes are on a 1 nm or 0.5 nm grid, so eight decimals hold the product.
    return round(width * height, 8)


# helpers

_TOKENS = re.compile(r'"(?:\\.|[^"\\\n])*"|/\*.*?\*/|[{}]', re.S)


def group_end(text: str, start: int, where: str) -> int:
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


def floats(value, where: str) -> list[float]:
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
