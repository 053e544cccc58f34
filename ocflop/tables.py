"""The long-form tables frame, one row per table entry, keyed by index values."""

import gzip
import math
import os
import re
from collections.abc import Mapping

import numpy as np
import pandas as pd

from ocflop import files
from ocflop.measure.bisect import RESOLUTION_PS

COLUMNS = [
    "corner",
    "cell",
    "pin",
    "related_pin",
    "timing_type",
    "timing_sense",
    "when",
    "quantity",
    "template",
    "index_1",
    "index_2",
    "value",
    "crossing",
    "deck_hash",
]

NUMBER_COLUMNS = ["index_1", "index_2", "value", "crossing"]
TEXT_COLUMNS = [c for c in COLUMNS if c not in NUMBER_COLUMNS]

# Rows sharing these columns form one table
TABLE_KEY = ["corner", "cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "quantity"]

CONSTRAINT_QUANTITIES = ("rise_constraint", "fall_constraint")
# constraint searches that judge Q's transition, and so report where tcQ crosses its limit
CROSSING_TYPES = ("setup_rising", "hold_rising")
TABLE_QUANTITIES = (
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
) + CONSTRAINT_QUANTITIES
PIN_QUANTITIES = ("capacitance", "rise_capacitance", "fall_capacitance")
QUANTITIES = TABLE_QUANTITIES + PIN_QUANTITIES

SLEW_VARIABLES = (
    "input_net_transition",
    "input_transition_time",
    "related_pin_transition",
    "constrained_pin_transition",
)
LOAD_VARIABLES = ("total_output_net_capacitance",)

_HASH = re.compile(r"[0-9a-f]{64}")


class TableError(ValueError):
    pass


def empty_frame():
    frame = pd.DataFrame({c: pd.Series(dtype=object) for c in TEXT_COLUMNS})
    for c in NUMBER_COLUMNS:
        frame[c] = pd.Series(dtype=float)
    return frame[COLUMNS]


def table_name(key):
    """Readable name of a table from its TABLE_KEY values (tuple or mapping)."""
    if not isinstance(key, Mapping):
        key = dict(zip(TABLE_KEY, key))
    arc = key["pin"]
    if key.get("related_pin"):
        arc = f"{key['related_pin']}->{key['pin']}"
    parts = [key["corner"], key["cell"], arc]
    if key.get("timing_type"):
        parts.append(key["timing_type"])
    if key.get("timing_sense"):
        parts.append(key["timing_sense"])
    if key.get("when"):
        parts.append(f'when "{key["when"]}"')
    parts.append(key["quantity"])
    return " ".join(str(p) for p in parts if p != "")


def order_indices(variables, by_variable):
    """Return (index_1, index_2) for one entry given its values by variable name.

    `variables` is the template's variable list. The caller names each value
    (for example related_pin_transition=0.5), and this puts them in the
    template's order, which differs between kits for constraint tables.
    """
    variables = list(variables)
    if sorted(by_variable) != sorted(variables):
        raise TableError(f"values given for {sorted(by_variable)}, template has {variables}")
    index_1 = float(by_variable[variables[0]])
    index_2 = float(by_variable[variables[1]]) if len(variables) > 1 else math.nan
    return index_1, index_2


def structure_of(corner, cells, shape_of=None):
    """Expected index sets {table key: (index_1, index_2)} from cell structures; shape_of(cell name,
    arc, quantity) gives a table's grid where it is not the cell's own (the frozen structure)."""
    structure = {}
    for cell in cells:
        for arc in cell.timing:
            for quantity, shape in arc.tables.items():
                if shape_of is not None:
                    shape = shape_of(cell.name, arc, quantity)
                key = (
                    corner,
                    cell.name,
                    arc.pin,
                    arc.related_pin or "",
                    arc.timing_type or "",
                    arc.timing_sense or "",
                    arc.when or "",
                    quantity,
                )
                structure[key] = (tuple(shape.index_1), None if shape.index_2 is None else tuple(shape.index_2))
    return structure


def _shape_axes(shape):
    if hasattr(shape, "index_1"):
        first, second = shape.index_1, shape.index_2
    else:
        first, second = shape
    first = sorted(float(v) for v in first)
    second = None if second is None else sorted(float(v) for v in second)
    return first, second


def _normalise(frame):
    if not isinstance(frame, pd.DataFrame):
        raise TableError(f"expected a DataFrame, got {type(frame).__name__}")

    # a Liberty read back has no tcQ crossings
    if "crossing" not in frame.columns:
        frame = frame.assign(crossing=math.nan)
    missing = [c for c in COLUMNS if c not in frame.columns]
    unknown = [c for c in frame.columns if c not in COLUMNS]
    if missing or unknown:
        raise TableError(f"tables frame columns wrong: missing {missing}, unknown {unknown}")
    if frame.columns.duplicated().any():
        raise TableError("tables frame has a repeated column name")

    out = frame[COLUMNS].copy()
    out.index = pd.RangeIndex(len(out))

    for column in TEXT_COLUMNS:
        bad = out[column].map(lambda v: not isinstance(v, str))
        if bad.any():
            row = int(np.flatnonzero(bad.to_numpy())[0])
            raise TableError(f"column {column} row {row} is not text: {out[column].iloc[row]!r}")
        out[column] = out[column].astype(object)

    for column in NUMBER_COLUMNS:
        try:
            out[column] = pd.to_numeric(out[column], errors="raise").astype(float)
        except (ValueError, TypeError) as error:
            raise TableError(f"column {column} is not numeric: {error}") from None
    return out


def _check_rows(frame):
    for column in ("corner", "cell", "pin", "quantity"):
        blank = frame[column] == ""
        if blank.any():
            raise TableError(f"empty {column} in row {int(np.flatnonzero(blank.to_numpy())[0])}")

    unknown = sorted(set(frame["quantity"]) - set(QUANTITIES))
    if unknown:
        raise TableError(f"unknown quantity {unknown}, expected one of {list(QUANTITIES)}")

    hashes = frame["deck_hash"]
    bad = (hashes != "") & ~hashes.map(lambda h: bool(_HASH.fullmatch(h)))
    if bad.any():
        row = int(np.flatnonzero(bad.to_numpy())[0])
        raise TableError(f"deck_hash in row {row} is not a sha256 hex digest: {hashes.iloc[row]!r}")


def _check_table(key, rows, crossings_needed=False):
    name = table_name(key)
    quantity = key[TABLE_KEY.index("quantity")]
    values = rows["value"].to_numpy()
    index_1 = rows["index_1"].to_numpy()
    index_2 = rows["index_2"].to_numpy()

    if not np.all(np.isfinite(values)):
        raise TableError(f"{name}: value is NaN or infinite")

    # a search's tcQ crossing lies inside its final bracket, so within the resolution of its value
    crossings = rows["crossing"].to_numpy()
    if quantity in CONSTRAINT_QUANTITIES:
        if crossings_needed and key[TABLE_KEY.index("timing_type")] in CROSSING_TYPES:
            if not np.all(np.isfinite(crossings)):
                raise TableError(f"{name}: crossing is NaN or infinite")
        elif np.any(np.isinf(crossings)):
            raise TableError(f"{name}: crossing is infinite")
        apart = np.abs(crossings[np.isfinite(crossings)] - values[np.isfinite(crossings)])
        if np.any(apart > RESOLUTION_PS / 1000.0 * (1 + 1e-6)):
            raise TableError(f"{name}: crossing {1000 * apart.max():.3f} ps from its value, outside the "
                             f"{RESOLUTION_PS:g} ps bracket")
    elif not np.all(np.isnan(crossings)):
        raise TableError(f"{name}: a crossing belongs to constraint searches only")

    if quantity in PIN_QUANTITIES:
        if (rows[["related_pin", "timing_type", "timing_sense", "when", "template"]] != "").any().any():
            raise TableError(f"{name}: a pin scalar takes no related_pin, timing_type, timing_sense, when or template")
        if not (np.all(np.isnan(index_1)) and np.all(np.isnan(index_2))):
            raise TableError(f"{name}: a pin scalar takes no index values")
        if len(rows) != 1:
            raise TableError(f"{name}: duplicate entry ({len(rows)} rows for a scalar)")
        return

    if (rows["related_pin"] == "").any() or (rows["timing_type"] == "").any():
        raise TableError(f"{name}: a timing table needs related_pin and timing_type")
    templates = set(rows["template"])
    if len(templates) != 1 or "" in templates:
        raise TableError(f"{name}: needs exactly one template, has {sorted(templates)}")
    if not np.all(np.isfinite(index_1)):
        raise TableError(f"{name}: index_1 is NaN or infinite")

    one_dimensional = np.isnan(index_2)
    if one_dimensional.any() and not one_dimensional.all():
        raise TableError(f"{name}: index_2 given for some entries only")
    if not np.all(np.isfinite(index_2) | one_dimensional):
        raise TableError(f"{name}: index_2 is infinite")

    points = list(zip(index_1, np.where(one_dimensional, 0.0, index_2)))
    if len(set(points)) != len(points):
        seen = set()
        for point in points:
            if point in seen:
                raise TableError(f"{name}: duplicate entry at index {point}")
            seen.add(point)

    size_1 = len(set(index_1))
    size_2 = 1 if one_dimensional.all() else len(set(index_2))
    if len(points) != size_1 * size_2:
        raise TableError(
            f"{name}: missing entry, {len(points)} of {size_1} x {size_2} grid points present"
        )


def _compare_structure(key, rows, structure):
    name = table_name(key)
    expected = structure.get(key)
    if expected is None:
        expected = structure.get(key[1:])
    if expected is None:
        raise TableError(f"{name}: table is not in the frozen structure")

    want_1, want_2 = _shape_axes(expected)
    have_1 = sorted(set(rows["index_1"]))
    have_2 = None if rows["index_2"].isna().all() else sorted(set(rows["index_2"]))
    if have_1 != want_1 or have_2 != want_2:
        raise TableError(
            f"{name}: index set differs from the frozen structure "
            f"(index_1 {have_1} vs {want_1}, index_2 {have_2} vs {want_2})"
        )


def validate(frame, structure=None, require_hash=False, crossings=None):
    """Check a tables frame and return it with canonical columns and types. With require_hash, the
    frame holds data rows, each with its deck hash and, unless crossings is False, every setup and
    hold entry with its crossing.

    `structure` maps a table key, with or without the leading corner, to the
    expected index values as (index_1, index_2) or an object with index_1 and
    index_2 attributes. When given, every table must be in it with exactly
    that index set.
    """
    out = _normalise(frame)
    _check_rows(out)

    if require_hash:
        blank = out["deck_hash"] == ""
        if blank.any():
            row = int(np.flatnonzero(blank.to_numpy())[0])
            key = tuple(out.loc[row, TABLE_KEY])
            raise TableError(f"{table_name(key)}: entry without a deck_hash")

    for key, rows in out.groupby(TABLE_KEY, sort=False):
        _check_table(key, rows, crossings_needed=require_hash if crossings is None else crossings)
        if structure is not None and key[TABLE_KEY.index("quantity")] in TABLE_QUANTITIES:
            _compare_structure(key, rows, structure)
    return out


def sort_frame(frame):
    """Canonical row order, useful for comparing frames."""
    out = frame[COLUMNS].sort_values(TABLE_KEY + ["index_1", "index_2"], na_position="first")
    return out.reset_index(drop=True)


def table_grid(rows):
    """Return (index_1, index_2 or None, values) of one validated table, sorted by index."""
    index_1 = np.array(sorted(set(rows["index_1"])))
    if rows["index_2"].isna().all():
        lookup = dict(zip(rows["index_1"], rows["value"]))
        return index_1, None, np.array([lookup[x] for x in index_1])
    index_2 = np.array(sorted(set(rows["index_2"])))
    lookup = {(a, b): v for a, b, v in zip(rows["index_1"], rows["index_2"], rows["value"])}
    values = np.array([[lookup[(a, b)] for b in index_2] for a in index_1])
    return index_1, index_2, values


def write_csv(frame, path, header_line):
    """Write a frame as .csv.gz with `# header_line` as its first line."""
    if "\n" in header_line or "\r" in header_line:
        raise TableError("header line must be a single line")
    out = sort_frame(validate(frame, require_hash=True))
    if out.empty:
        raise TableError("refusing to write an empty tables frame")

    def write(temporary):
        with open(temporary, "wb") as raw, gzip.GzipFile(fileobj=raw, mode="wb", mtime=0) as packed:
            packed.write(f"# {header_line}\n".encode())
            packed.write(out.to_csv(index=False, lineterminator="\n").encode())

    files.replace(path, write)


def read_csv(path, crossings=True):
    """Read a frame written by write_csv. Its header line goes to frame.attrs['header']. Data written
    before the searches reported their crossings is read with crossings=False."""
    path = os.fspath(path)
    try:
        with gzip.open(path, "rt") as stream:
            first = stream.readline()
            if not first.startswith("# "):
                raise TableError(f"{path}: first line is not a '# ' header comment")
            text_types = {c: str for c in TEXT_COLUMNS}
            frame = pd.read_csv(
                stream,
                dtype=text_types,
                keep_default_na=False,
                na_values={c: [""] for c in NUMBER_COLUMNS},
            )
    except (OSError, EOFError, UnicodeDecodeError, pd.errors.ParserError) as error:
        raise TableError(f"{path}: cannot read tables ({error})") from None
    except pd.errors.EmptyDataError:
        raise TableError(f"{path}: no table rows") from None

    try:
        out = validate(frame, require_hash=True, crossings=crossings)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    if out.empty:
        raise TableError(f"{path}: no table rows")
    out.attrs["header"] = first[2:].rstrip("\n")
    return out


# How far a fresh row may lie from its committed row. Times are in ns and held to the search
# resolution; capacitances come from one transient and are held to 0.1 %. A crossing is
# interpolated, not bisected, so it is held to a fifth of the resolution.
RECHECK = {**{quantity: (RESOLUTION_PS / 1000.0, 0.0) for quantity in TABLE_QUANTITIES},
           **{quantity: (0.0, 1e-3) for quantity in PIN_QUANTITIES}}
RECHECK_CROSSING_NS = RESOLUTION_PS / 5000.0


def merge_missing(fresh, committed):
    """The fresh rows, and every committed row of an entry that the fresh rows lack."""
    key = TABLE_KEY + ["index_1", "index_2"]

    def keys(frame):
        return [tuple(row) for row in frame[key].fillna(-1.0).itertuples(index=False)]

    have = set(keys(fresh))
    kept = committed[[entry not in have for entry in keys(committed)]]
    return pd.concat([fresh, kept[fresh.columns]], ignore_index=True)


def stale_rows(committed, built):
    """Entries whose committed deck hash or value differs from the one just built, or that one
    side lacks; each is named by its table and index values."""
    key = TABLE_KEY + ["index_1", "index_2"]

    def keyed(frame):
        frame = validate(frame, require_hash=True).fillna({"index_1": -1.0, "index_2": -1.0})
        return {tuple(row[column] for column in key): (row["deck_hash"], row["value"], row["crossing"])
                for _, row in frame.iterrows()}

    old, new = keyed(committed), keyed(built)
    problems = []
    for entry in sorted(set(old) | set(new), key=str):
        name = f"{table_name(entry[:len(TABLE_KEY)])} {entry[-2:]}"
        if entry not in new:
            problems.append(f"{name}: not built")
            continue
        if entry not in old:
            problems.append(f"{name}: not committed")
            continue
        (old_hash, old_value, old_crossing), (new_hash, new_value, new_crossing) = old[entry], new[entry]
        if old_hash != new_hash:
            problems.append(f"{name}: deck hash differs")
        absolute, relative = RECHECK[entry[TABLE_KEY.index("quantity")]]
        for what, was, now in (("value", old_value, new_value), ("crossing", old_crossing, new_crossing)):
            if what == "crossing" and math.isnan(was) and math.isnan(now):
                continue
            allowed = RECHECK_CROSSING_NS if what == "crossing" else absolute + relative * abs(was)
            if not abs(now - was) <= allowed:
                problems.append(f"{name}: {what} {was:.6g} committed, {now:.6g} built, "
                                f"more than {allowed:.3g} apart")
    return problems
