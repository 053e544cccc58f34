"""Read Liberty written by ocflop.liberty.write back into a tables frame."""

import math
import os
import re

import pandas as pd
from liberty.parser import parse_liberty

from ocflop import tables
from ocflop.tables import PIN_QUANTITIES, TABLE_QUANTITIES, TableError

# Any other attribute in a timing group is refused
TIMING_ATTRIBUTES = {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond", "related_output_pin"}


class LibertyReadError(ValueError):
    pass


def _text(value):
    if value is None:
        return ""
    return str(getattr(value, "value", value)).strip().strip('"')


def _numbers(value, where):
    """Numbers of an index_N or values attribute (a list of quoted strings)."""
    parts = value if isinstance(value, list) else [value]
    numbers = []
    for part in parts:
        for item in _text(part).split(","):
            item = item.strip()
            if not item:
                continue
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyReadError(f"{where}: {item!r} is not a number") from None
    return numbers


def _number(value, where):
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyReadError(f"{where}: {value!r} is not a number") from None


def _header(library, path):
    name = _text(library.args[0]) if library.args else ""
    if not name:
        raise LibertyReadError(f"{path}: library group has no name")
    match = re.fullmatch(r"ocflop_([A-Za-z0-9]+)_(\w+)", name)
    header = {
        "library_name": name,
        "kit_short": match.group(1) if match else "",
        "corner": match.group(2) if match else name,
    }
    for attribute in ("nom_voltage", "nom_temperature", "nom_process"):
        value = library.get(attribute)
        header[attribute] = None if value is None else _number(value, f"{path}: {attribute}")
    for attribute in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit"):
        header[attribute] = _text(library.get(attribute)) or None
    unit = library.get("capacitive_load_unit")
    header["capacitive_load_unit"] = None if unit is None else " ".join(_text(v) for v in unit)

    conditions = library.get_groups("operating_conditions")
    if conditions:
        header["voltage"] = _number(conditions[0].get("voltage"), f"{path}: operating voltage")
        header["temperature"] = _number(conditions[0].get("temperature"), f"{path}: operating temperature")
    header["voltage_map"] = {
        _text(value[0]): float(_text(value[1])) for value in library.get_attributes("voltage_map")
    }
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            variables = [_text(group.get(f"variable_{n}")) for n in (1, 2, 3) if group.get(f"variable_{n}")]
            templates[_text(group.args[0])] = variables
    header["templates"] = templates
    header["cells"] = [_text(cell.args[0]) for cell in library.get_groups("cell")]
    return header


def _table_rows(base, table, template_index, where):
    template = _text(table.args[0]) if table.args else ""
    if not template:
        raise LibertyReadError(f"{where}: table has no template")

    def index(n):
        if table.get(f"index_{n}") is not None:
            return _numbers(table.get(f"index_{n}"), f"{where} index_{n}")
        return template_index.get(template, {}).get(n)

    index_1, index_2 = index(1), index(2)
    if not index_1:
        raise LibertyReadError(f"{where}: no index_1")
    values = _numbers(table.get("values"), f"{where} values") if table.get("values") is not None else []
    size = len(index_1) * (len(index_2) if index_2 else 1)
    if len(values) != size:
        raise LibertyReadError(f"{where}: {len(values)} values for a grid of {size}")

    rows = []
    for position, value in enumerate(values):
        if index_2:
            first, second = index_1[position // len(index_2)], index_2[position % len(index_2)]
        else:
            first, second = index_1[position], math.nan
        rows.append({**base, "template": template, "index_1": first, "index_2": second, "value": value})
    return rows


def _cell_rows(corner, cell, template_index):
    cell_name = _text(cell.args[0])
    rows = []
    for pin in cell.get_groups("pin"):
        pin_name = _text(pin.args[0])
        where = f"{cell_name} pin {pin_name}"
        blank = {"related_pin": "", "timing_type": "", "timing_sense": "", "when": "", "template": ""}
        for quantity in PIN_QUANTITIES:
            value = pin.get(quantity)
            if value is not None:
                rows.append({
                    "corner": corner, "cell": cell_name, "pin": pin_name, **blank, "quantity": quantity,
                    "index_1": math.nan, "index_2": math.nan,
                    "value": _number(value, f"{where} {quantity}"), "deck_hash": "",
                })

        for timing in pin.get_groups("timing"):
            unknown = {a.name for a in timing.attributes} - TIMING_ATTRIBUTES
            if unknown:
                raise LibertyReadError(f"{where}: unexpected timing attributes {sorted(unknown)}")
            base = {
                "corner": corner, "cell": cell_name, "pin": pin_name,
                "related_pin": _text(timing.get("related_pin")),
                "timing_type": _text(timing.get("timing_type")),
                "timing_sense": _text(timing.get("timing_sense")),
                "when": _text(timing.get("when")),
                "deck_hash": "",
            }
            for table in timing.groups:
                if table.group_name not in TABLE_QUANTITIES:
                    raise LibertyReadError(f"{where}: unexpected group {table.group_name} in a timing group")
                table_where = f"{where} {base['related_pin']} {base['timing_type']} {table.group_name}"
                rows += _table_rows({**base, "quantity": table.group_name}, table, template_index, table_where)
    return rows


def read_library(path):
    """Return (header dict, tables frame) of a Liberty file written by write_library."""
    path = os.fspath(path)
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LibertyReadError(f"{path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyReadError(f"{path}: cannot parse Liberty ({error})") from None
    if library.group_name != "library":
        raise LibertyReadError(f"{path}: top group is {library.group_name}, not library")

    header = _header(library, path)
    comment = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    header["comment"] = "" if comment is None else "\n".join(
        line.strip().lstrip("*").strip() for line in comment.group(1).strip().splitlines()
    )

    template_index = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            template_index[_text(group.args[0])] = {
                n: _numbers(group.get(f"index_{n}"), f"{path} template index_{n}")
                for n in (1, 2) if group.get(f"index_{n}") is not None
            }

    rows = []
    for cell in library.get_groups("cell"):
        rows += _cell_rows(header["corner"], cell, template_index)
    if not rows:
        raise LibertyReadError(f"{path}: no tables in any cell")

    frame = pd.DataFrame(rows, columns=tables.COLUMNS)
    try:
        frame = tables.validate(frame)
    except TableError as error:
        raise LibertyReadError(f"{path}: {error}") from None
    return header, frame
