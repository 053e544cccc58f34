import gzip
import hashlib
import math
from collections import namedtuple

import numpy as np
import pandas as pd
import pytest

from ocflop import tables
from ocflop.tables import TableError

HASH = hashlib.sha256(b"deck").hexdigest()
SLEWS = [0.01, 0.1, 0.8]
LOADS = [0.001, 0.02]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]

Shape = namedtuple("Shape", "template index_1 index_2")
Arc = namedtuple("Arc", "pin related_pin timing_type timing_sense when sdf_cond related_output_pin tables")


def entry(**fields):
    row = {
        "corner": "tt", "cell": "dff", "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
        "timing_sense": "non_unate", "when": "", "quantity": "cell_rise", "template": "del_1_7_7",
        "index_1": math.nan, "index_2": math.nan, "value": 0.0, "deck_hash": HASH,
    }
    row.update(fields)
    return row


def small_frame():
    rows = []
    for slew in SLEWS:
        for load in LOADS:
            rows.append(entry(index_1=slew, index_2=load, value=0.2 + 0.3 * slew + 4 * load))
    for slew in CONSTRAINT_SLEWS:
        rows.append(entry(
            pin="CLK", related_pin="CLK", timing_type="min_pulse_width", timing_sense="",
            quantity="rise_constraint", template="constraint_3_0_1", index_1=slew, value=0.2 + slew,
        ))
    rows.append(entry(
        pin="D", related_pin="", timing_type="", timing_sense="", quantity="capacitance", template="",
        value=0.0019,
    ))
    return pd.DataFrame(rows)


def test_valid_frame_passes():
    checked = tables.validate(small_frame())
    assert list(checked.columns) == tables.COLUMNS
    assert len(checked) == len(SLEWS) * len(LOADS) + len(CONSTRAINT_SLEWS) + 1


def test_missing_entry_refused():
    frame = small_frame().drop(index=3)
    with pytest.raises(TableError, match=r"tt dff CLK->Q rising_edge non_unate cell_rise: missing entry"):
        tables.validate(frame)


def test_missing_entry_of_1d_table_refused_by_structure():
    frame = small_frame()
    frame = frame.drop(index=frame.index[frame["quantity"] == "rise_constraint"][1])
    structure = {("dff", "CLK", "CLK", "min_pulse_width", "", "", "rise_constraint"): (CONSTRAINT_SLEWS, None),
                 ("dff", "Q", "CLK", "rising_edge", "non_unate", "", "cell_rise"): (SLEWS, LOADS)}
    with pytest.raises(TableError, match="min_pulse_width rise_constraint: index set differs"):
        tables.validate(frame, structure=structure)


def test_grid_that_is_not_a_product_refused():
    frame = small_frame()
    frame.loc[0, "index_2"] = 0.005
    with pytest.raises(TableError, match="cell_rise: missing entry"):
        tables.validate(frame)


def test_duplicate_entry_refused():
    frame = small_frame()
    frame = pd.concat([frame, frame.iloc[[2]]], ignore_index=True)
    with pytest.raises(TableError, match="cell_rise: duplicate entry"):
        tables.validate(frame)


def test_duplicate_pin_scalar_refused():
    frame = small_frame()
    frame = pd.concat([frame, frame.iloc[[-1]]], ignore_index=True)
    with pytest.raises(TableError, match="dff D capacitance: duplicate entry"):
        tables.validate(frame)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_refused(bad):
    frame = small_frame()
    frame.loc[4, "value"] = bad
    with pytest.raises(TableError, match="cell_rise: value is NaN or infinite"):
        tables.validate(frame)


def test_non_finite_index_refused():
    frame = small_frame()
    frame.loc[0, "index_1"] = math.nan
    with pytest.raises(TableError, match="index_1 is NaN"):
        tables.validate(frame)


def test_index_2_on_some_entries_only_refused():
    frame = small_frame()
    constraint = frame.index[frame["quantity"] == "rise_constraint"][0]
    frame.loc[constraint, "index_2"] = 0.1
    with pytest.raises(TableError, match="index_2 given for some entries only"):
        tables.validate(frame)


def test_unknown_column_refused():
    frame = small_frame().assign(extra=1)
    with pytest.raises(TableError, match=r"unknown \['extra'\]"):
        tables.validate(frame)


def test_missing_column_refused():
    frame = small_frame().drop(columns=["deck_hash"])
    with pytest.raises(TableError, match=r"missing \['deck_hash'\]"):
        tables.validate(frame)


def test_unknown_quantity_refused():
    frame = small_frame()
    frame.loc[frame["quantity"] == "cell_rise", "quantity"] = "cell_rize"
    with pytest.raises(TableError, match="unknown quantity"):
        tables.validate(frame)


def test_absent_text_must_be_empty_string():
    frame = small_frame()
    frame.loc[0, "when"] = None
    with pytest.raises(TableError, match="column when row 0 is not text"):
        tables.validate(frame)


def test_pin_scalar_with_index_refused():
    frame = small_frame()
    frame.loc[frame.index[-1], "index_1"] = 0.1
    with pytest.raises(TableError, match="capacitance: a pin scalar takes no index values"):
        tables.validate(frame)


def test_pin_scalar_with_arc_fields_refused():
    frame = small_frame()
    frame.loc[frame.index[-1], "related_pin"] = "CLK"
    with pytest.raises(TableError, match="pin scalar takes no related_pin"):
        tables.validate(frame)


def test_table_with_two_templates_refused():
    frame = small_frame()
    frame.loc[1, "template"] = "del_1_5_5"
    with pytest.raises(TableError, match="needs exactly one template"):
        tables.validate(frame)


def test_timing_table_without_related_pin_refused():
    frame = small_frame()
    frame.loc[frame["quantity"] == "cell_rise", "related_pin"] = ""
    with pytest.raises(TableError, match="needs related_pin and timing_type"):
        tables.validate(frame)


def test_malformed_deck_hash_refused():
    frame = small_frame()
    frame.loc[0, "deck_hash"] = "abc"
    with pytest.raises(TableError, match="not a sha256 hex digest"):
        tables.validate(frame)


def test_missing_deck_hash_refused_when_required():
    frame = small_frame()
    frame.loc[2, "deck_hash"] = ""
    tables.validate(frame)
    with pytest.raises(TableError, match="cell_rise: entry without a deck_hash"):
        tables.validate(frame, require_hash=True)


def test_when_is_part_of_the_table_key():
    frame = small_frame()
    delay = frame[frame["quantity"] == "cell_rise"]
    split = pd.concat([frame, delay.assign(when="!SCE")], ignore_index=True)
    tables.validate(split)
    partial = pd.concat([frame, delay.iloc[1:].assign(when="!SCE")], ignore_index=True)
    with pytest.raises(TableError, match='when "!SCE" cell_rise: missing entry'):
        tables.validate(partial)


def test_rows_are_keyed_by_value_not_position():
    frame = small_frame()
    shuffled = frame.sample(frac=1.0, random_state=7).reset_index(drop=True)
    first = tables.validate(frame)
    second = tables.validate(shuffled)
    delay_1 = tables.table_grid(first[first["quantity"] == "cell_rise"])
    delay_2 = tables.table_grid(second[second["quantity"] == "cell_rise"])
    for a, b in zip(delay_1, delay_2):
        np.testing.assert_array_equal(a, b)
    index_1, index_2, values = delay_1
    assert list(index_1) == SLEWS and list(index_2) == LOADS
    assert values[2, 1] == pytest.approx(0.2 + 0.3 * 0.8 + 4 * 0.02)


# Frozen structure

def structure(corner=True):
    entries = {
        ("dff", "Q", "CLK", "rising_edge", "non_unate", "", "cell_rise"): (SLEWS, LOADS),
        ("dff", "CLK", "CLK", "min_pulse_width", "", "", "rise_constraint"): Shape(
            "constraint_3_0_1", list(reversed(CONSTRAINT_SLEWS)), None),
    }
    return {("tt",) + key if corner else key: value for key, value in entries.items()}


@pytest.mark.parametrize("corner", [True, False])
def test_structure_with_same_index_set_passes(corner):
    tables.validate(small_frame(), structure=structure(corner))


@pytest.mark.parametrize("change", ["shifted", "extra", "dropped"])
def test_structure_with_differing_index_set_refused(change):
    frame = small_frame()
    delay = frame["quantity"] == "cell_rise"
    if change == "shifted":
        frame.loc[delay & (frame["index_2"] == LOADS[1]), "index_2"] = 0.021
    elif change == "extra":
        extra = frame[delay & (frame["index_1"] == SLEWS[0])].assign(index_1=1.5)
        frame = pd.concat([frame, extra], ignore_index=True)
    else:
        frame = frame[~(delay & (frame["index_1"] == SLEWS[0]))]
    with pytest.raises(TableError, match="tt dff CLK->Q rising_edge non_unate cell_rise: index set differs"):
        tables.validate(frame, structure=structure())


def test_structure_refuses_one_dimensional_against_two():
    frame = small_frame()
    expected = structure()
    key = ("tt", "dff", "CLK", "CLK", "min_pulse_width", "", "", "rise_constraint")
    expected[key] = (CONSTRAINT_SLEWS, [0.01, 0.5])
    with pytest.raises(TableError, match="min_pulse_width rise_constraint: index set differs"):
        tables.validate(frame, structure=expected)


def test_table_absent_from_structure_refused():
    expected = structure()
    del expected[("tt", "dff", "CLK", "CLK", "min_pulse_width", "", "", "rise_constraint")]
    with pytest.raises(TableError, match="rise_constraint: table is not in the frozen structure"):
        tables.validate(small_frame(), structure=expected)


def test_structure_of_cells():
    cell = type("Cell", (), {})()
    cell.name = "dff"
    cell.timing = [
        Arc("Q", "CLK", "rising_edge", "non_unate", None, None, None,
            {"cell_rise": Shape("del_1_7_7", SLEWS, LOADS)}),
        Arc("CLK", "CLK", "min_pulse_width", None, None, None, "Q",
            {"rise_constraint": Shape("constraint_3_0_1", CONSTRAINT_SLEWS, None)}),
    ]
    expected = tables.structure_of("tt", [cell])
    assert expected[("tt", "dff", "Q", "CLK", "rising_edge", "non_unate", "", "cell_rise")] == (
        tuple(SLEWS), tuple(LOADS))
    tables.validate(small_frame(), structure=expected)


# Index order by template

SKY130_VIO = ["related_pin_transition", "constrained_pin_transition"]
IHP_CONSTRAINT = ["constrained_pin_transition", "related_pin_transition"]


def test_order_indices_follows_the_template():
    point = {"related_pin_transition": 0.01, "constrained_pin_transition": 0.5}
    assert tables.order_indices(SKY130_VIO, point) == (0.01, 0.5)
    assert tables.order_indices(IHP_CONSTRAINT, point) == (0.5, 0.01)


def test_order_indices_one_dimensional():
    first, second = tables.order_indices(["related_pin_transition"], {"related_pin_transition": 0.2})
    assert first == 0.2 and math.isnan(second)


def test_order_indices_wrong_variables_refused():
    with pytest.raises(TableError, match="template has"):
        tables.order_indices(SKY130_VIO, {"related_pin_transition": 0.01, "input_net_transition": 0.5})


# CSV files

def test_csv_round_trip(tmp_path):
    path = tmp_path / "data" / "tt.csv.gz"
    frame = small_frame()
    frame.loc[0, "value"] = 0.1 + 0.2
    tables.write_csv(frame, path, "ocflop char --kit sky130 (commit 0123abc, 2025-02-03)")

    with gzip.open(path, "rt") as stream:
        assert stream.readline() == "# ocflop char --kit sky130 (commit 0123abc, 2025-02-03)\n"
    back = tables.read_csv(path)
    assert back.attrs["header"] == "ocflop char --kit sky130 (commit 0123abc, 2025-02-03)"
    pd.testing.assert_frame_equal(
        tables.sort_frame(back), tables.sort_frame(tables.validate(frame)), check_exact=True
    )
    assert sorted(p.name for p in path.parent.iterdir()) == ["tt.csv.gz"]


def test_csv_overwrites_through_rename(tmp_path):
    path = tmp_path / "tt.csv.gz"
    frame = small_frame()
    tables.write_csv(frame, path, "first")
    tables.write_csv(frame.assign(value=frame["value"] * 2), path, "second")
    back = tables.read_csv(path)
    assert back.attrs["header"] == "second"
    assert back["value"].sum() == pytest.approx(2 * frame["value"].sum())
    assert [p.name for p in tmp_path.iterdir()] == ["tt.csv.gz"]


def test_csv_refuses_a_bad_frame_and_writes_nothing(tmp_path):
    path = tmp_path / "tt.csv.gz"
    with pytest.raises(TableError, match="missing entry"):
        tables.write_csv(small_frame().drop(index=0), path, "x")
    assert list(tmp_path.iterdir()) == []


def test_csv_refuses_rows_without_deck_hash(tmp_path):
    with pytest.raises(TableError, match="without a deck_hash"):
        tables.write_csv(small_frame().assign(deck_hash=""), tmp_path / "tt.csv.gz", "x")


def test_csv_refuses_multi_line_header(tmp_path):
    with pytest.raises(TableError, match="single line"):
        tables.write_csv(small_frame(), tmp_path / "tt.csv.gz", "one\ntwo")


def test_csv_refuses_empty_frame(tmp_path):
    with pytest.raises(TableError, match="empty"):
        tables.write_csv(small_frame().iloc[0:0], tmp_path / "tt.csv.gz", "x")


def test_read_csv_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.read_csv(tmp_path / "absent.csv.gz")


def test_read_csv_without_header_line_fails(tmp_path):
    path = tmp_path / "tt.csv.gz"
    with gzip.open(path, "wt") as stream:
        stream.write(small_frame().to_csv(index=False))
    with pytest.raises(TableError, match="first line is not"):
        tables.read_csv(path)


def test_read_csv_truncated_file_fails(tmp_path):
    path = tmp_path / "tt.csv.gz"
    tables.write_csv(small_frame(), path, "x")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="cannot read"):
        tables.read_csv(path)


def test_read_csv_refuses_missing_entry(tmp_path):
    path = tmp_path / "tt.csv.gz"
    with gzip.open(path, "wt") as stream:
        stream.write("# edited\n")
        stream.write(tables.validate(small_frame()).drop(index=1).to_csv(index=False))
    with pytest.raises(TableError, match="tt.csv.gz: .*cell_rise: missing entry"):
        tables.read_csv(path)


def test_read_csv_refuses_unparsed_value(tmp_path):
    path = tmp_path / "tt.csv.gz"
    frame = tables.validate(small_frame()).astype({"value": object})
    frame.loc[0, "value"] = "0.2x"
    with gzip.open(path, "wt") as stream:
        stream.write("# x\n")
        stream.write(frame.to_csv(index=False))
    with pytest.raises(TableError, match="value is not numeric"):
        tables.read_csv(path)


def test_read_csv_header_only_fails(tmp_path):
    path = tmp_path / "tt.csv.gz"
    with gzip.open(path, "wt") as stream:
        stream.write("# x\n" + ",".join(tables.COLUMNS) + "\n")
    with pytest.raises(TableError, match="no table rows"):
        tables.read_csv(path)


# committed rows against a fresh build

def _hashed(frame, digest):
    frame = frame.copy()
    frame["deck_hash"] = digest
    return frame


def test_stale_rows_in_both_directions():
    base = _hashed(small_frame(), "a" * 64)
    assert tables.stale_rows(base, base.copy()) == []

    changed = base.copy()
    changed.loc[changed.index[0], "deck_hash"] = "b" * 64
    assert [p for p in tables.stale_rows(base, changed) if "deck hash differs" in p]
    assert [p for p in tables.stale_rows(changed, base) if "deck hash differs" in p]

    # a whole table on one side only, both ways round
    extra = _hashed(small_frame(), "c" * 64).assign(corner="other")
    both = pd.concat([base, extra], ignore_index=True)
    assert any("not committed" in p for p in tables.stale_rows(base, both))
    assert any("not built" in p for p in tables.stale_rows(both, base))


def _moved(frame, quantity, change):
    moved = frame.copy()
    row = moved.index[moved["quantity"] == quantity][0]
    moved.loc[row, "value"] = change(moved.loc[row, "value"])
    return moved


@pytest.mark.parametrize("quantity", ["cell_rise", "rise_constraint"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_time_just_past_the_search_resolution_is_stale(quantity, sign):
    base = _hashed(small_frame(), "a" * 64)
    inside = _moved(base, quantity, lambda value: value + sign * 0.00049)
    assert tables.stale_rows(base, inside) == []
    assert tables.stale_rows(inside, base) == []

    outside = _moved(base, quantity, lambda value: value + sign * 0.00051)
    for committed, built in ((base, outside), (outside, base)):
        problems = tables.stale_rows(committed, built)
        assert len(problems) == 1
        assert quantity in problems[0] and "more than 0.0005 apart" in problems[0]


@pytest.mark.parametrize("factor, stale", [(1.0009, False), (1.0011, True), (0.9989, True)])
def test_capacitance_held_to_a_tenth_of_a_percent(factor, stale):
    base = _hashed(small_frame(), "a" * 64)
    moved = _moved(base, "capacitance", lambda value: value * factor)
    assert bool(tables.stale_rows(base, moved)) == stale


def test_every_quantity_has_a_recheck_bound():
    assert set(tables.RECHECK) == set(tables.QUANTITIES)


def test_data_check_refuses_a_committed_value_edited_with_its_hash_kept(tmp_path):
    from ocflop import cli

    base = _hashed(small_frame(), "a" * 64)
    committed, built = tmp_path / "committed.csv.gz", tmp_path / "built.csv.gz"
    tables.write_csv(base, built, "test")
    edited = _moved(base, "rise_constraint", lambda value: value + 0.001)
    tables.write_csv(edited, committed, "test")
    assert cli.main(["data-check", "--committed", str(committed), "--built", str(built)]) == 1


def test_data_check_command(tmp_path):
    from ocflop import cli

    base = _hashed(small_frame(), "a" * 64)
    committed, built = tmp_path / "committed.csv.gz", tmp_path / "built.csv.gz"
    tables.write_csv(base, committed, "test")
    tables.write_csv(base, built, "test")
    assert cli.main(["data-check", "--committed", str(committed), "--built", str(built)]) == 0
    changed = base.copy()
    changed.loc[changed.index[0], "deck_hash"] = "b" * 64
    tables.write_csv(changed, built, "test")
    assert cli.main(["data-check", "--committed", str(committed), "--built", str(built)]) == 1
    assert cli.main(["data-check", "--committed", str(tmp_path / "none.csv.gz"), "--built", str(built)]) == 1


# tcQ crossings of setup and hold rows

def setup_frame(crossings):
    rows = [entry(pin="D", timing_type="setup_rising", timing_sense="", quantity="rise_constraint",
                  template="vio_3_3_1", index_1=slew, index_2=0.01, value=0.1 + slew, crossing=crossing)
            for slew, crossing in zip(CONSTRAINT_SLEWS, crossings)]
    return pd.DataFrame(rows)


def test_setup_rows_carry_a_crossing_within_the_resolution_of_their_value():
    # 0.5 ps is the whole final bracket, on either side of the value
    frame = setup_frame([0.1104995, 0.5995005, 1.6])
    assert tables.validate(frame, require_hash=True)["crossing"].notna().all()


@pytest.mark.parametrize("crossing, said", [(0.1105006, "0.501 ps from its value"),
                                            (0.1094994, "0.501 ps from its value"),
                                            (math.nan, "crossing is NaN or infinite"),
                                            (math.inf, "crossing is NaN or infinite")])
def test_a_data_row_whose_crossing_is_missing_or_outside_the_bracket_fails(crossing, said):
    with pytest.raises(TableError, match=said):
        tables.validate(setup_frame([crossing, 0.6, 1.6]), require_hash=True)


def test_a_liberty_frame_has_no_crossings_and_a_delay_row_takes_none():
    frame = setup_frame([0.11, 0.6, 1.6]).drop(columns="crossing")
    assert tables.validate(frame)["crossing"].isna().all()
    with pytest.raises(TableError, match="a crossing belongs to constraint searches only"):
        tables.validate(small_frame().assign(crossing=0.2))


def test_data_check_compares_the_crossing_too():
    # 0.09 ps is allowed, 0.11 ps is not, whichever way it moved
    committed = setup_frame([0.1102, 0.6, 1.6])
    assert tables.stale_rows(committed, setup_frame([0.11011, 0.6, 1.6])) == []
    for moved in (0.11009, 0.11031):
        problems = tables.stale_rows(committed, setup_frame([moved, 0.6, 1.6]))
        assert len(problems) == 1 and f"crossing 0.1102 committed, {moved:.6g} built" in problems[0]
