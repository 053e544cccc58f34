import json
import math
import subprocess

import pandas as pd
import pytest

from ocflop import searchbench, tables
from ocflop.kit import load_kit
from ocflop.measure import searches


SEARCH = ("REF clock=0 rise=1e-10 fall=1e-10 stop=1e-9\n"
          "STEP point=0 t=1 ok=1 tcq=1 qend=1 stop=1\nSTEP point=0 t=1 ok=0 tcq=1 qend=1 stop=1\n"
          "RESULT point=0 status=1\n"
          "STEP point=1 t=1 ok=1 tcq=1 qend=1 stop=1\nRESULT point=1 status=1\n")
SWEEP = "POINT point=0 axis=0 tcq=1\nPOINT point=1 axis=0 tcq=1\nPOINT point=2 axis=0 tcq=1\n"


def _wrapped(tmp_path, monkeypatch):
    """The benchmark's ngspice wrapper around a stand-in that prints the text of the deck it is given
    and spends no CPU; returns a function that runs one deck through it, and the wrapper's log."""
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\ncat \"$2\"\necho 'an ngspice note' >&2\n")
    fake.chmod(0o755)
    monkeypatch.setattr(searchbench.shutil, "which", lambda name: str(fake))
    bin_dir, log = searchbench._wrapper(tmp_path / "bench")
    decks = tmp_path / "decks"
    decks.mkdir(exist_ok=True)

    def run(name, text):
        (decks / name).write_text(text)
        done = subprocess.run([str(bin_dir / "ngspice"), "-b", name], cwd=decks, capture_output=True, text=True)
        assert done.returncode == 0
        return done.stdout

    return run, log


def test_wrapper_passes_the_output_on_and_counts_every_run(tmp_path, monkeypatch):
    run, log = _wrapped(tmp_path, monkeypatch)
    assert run("search_x_added_0.sp", SEARCH) == SEARCH + "an ngspice note\n"
    # a refinement runs a deck of the same name at every step: each run counts
    run("search_x_added_0.sp", SEARCH)
    run("sweep_x_DR-QR.sp", SWEEP)
    run("delay_x.sp", "POINT a=1\n")
    cost = searchbench.measure("this", tmp_path / "bench", log)
    # four points, two references and six steps
    assert (cost.points, cost.transients, cost.search_decks) == (4, 8, 2)
    assert cost.transients_a_point == 2.0
    assert cost.seed_transients == 3


def _records(tmp_path, records):
    log = tmp_path / "ngspice-cpu.jsonl"
    log.write_text("".join(json.dumps(record) + "\n" for record in records))
    return log


def _record(deck, cpu, step=0, ref=0, result=0, point=0):
    return dict(deck=deck, cpu=cpu, STEP=step, REF=ref, RESULT=result, POINT=point)


def test_cost_counts_search_transients_and_cpu_a_point(tmp_path):
    log = _records(tmp_path, [_record("search_x_4_tables.sp", 9.0, step=3, ref=1, result=2),
                              _record("sweep_x_DR-QR.sp", 2.0, point=3), _record("delay_x.sp", 1.5, point=1),
                              dict(deck="--version", cpu=0.01)])
    cost = searchbench.measure("this", tmp_path, log)
    # two points, one reference and three steps
    assert (cost.points, cost.transients, cost.search_decks) == (2, 4, 1)
    assert cost.transients_a_point == 2.0
    assert cost.cpu_a_point == 4.5
    assert (cost.seed_transients, cost.seed_cpu) == (3, 2.0)
    assert cost.total_cpu == pytest.approx(12.5)
    assert "| this | 2 | 1 | 4 | 2.00 | 4.50 | 3 | 12 |" in searchbench.table([cost])


def test_cost_of_a_run_without_a_search_fails(tmp_path):
    log = _records(tmp_path, [_record("sweep_x_DR-QR.sp", 2.0, point=3)])
    with pytest.raises(searchbench.BenchError, match="no constraint search"):
        searchbench.measure("this", tmp_path, log)


def test_cost_of_an_earlier_run_without_a_search_has_no_figure_a_point(tmp_path):
    log = _records(tmp_path, [_record("sweep_x_DR-QR.sp", 2.0, point=3), _record("delay_x.sp", 1.5, point=1)])
    cost = searchbench.measure("earlier", tmp_path, log, searches_needed=False)
    assert cost.points == 0 and math.isnan(cost.transients_a_point) and math.isnan(cost.cpu_a_point)
    assert "| earlier | 0 | 0 | 0 | none | none | 3 | 4 |" in searchbench.table([cost])


def test_cost_counts_the_line_scans_as_searches(tmp_path):
    log = _records(tmp_path, [_record("scan_x_DR_0.sp", 6.0, step=10, ref=1, result=1),
                              _record("search_x_DR-QR_round1_0.sp", 3.0, step=4, result=1)])
    cost = searchbench.measure("this", tmp_path, log)
    assert (cost.points, cost.transients, cost.search_decks, cost.search_cpu) == (2, 15, 2, 9.0)


@pytest.mark.parametrize("line", [
    '{"deck": "search_x_4_tables.sp", "cpu": 9.0}',
    '{"deck": "search_x_4_tables.sp", "cpu": 9.0, "STEP": 3, "REF": 1, "RESULT": "two", "POINT": 0}',
    '{"deck": "search_x_4_tables.sp", "cpu": 9.0, "STEP": 3, "REF": 1, "RESU',
])
def test_cost_of_a_run_record_without_its_counts_fails(tmp_path, line):
    log = tmp_path / "ngspice-cpu.jsonl"
    log.write_text(json.dumps(_record("search_y.sp", 1.0, result=1)) + "\n" + line + "\n")
    with pytest.raises(searchbench.BenchError, match=":2 is not a run record with its counts"):
        searchbench.measure("this", tmp_path, log)


def test_cost_without_the_cpu_log_fails(tmp_path):
    with pytest.raises(searchbench.BenchError, match="no ngspice run was recorded"):
        searchbench.measure("this", tmp_path, tmp_path / "ngspice-cpu.jsonl")


def _constraints(values, quantity="rise_constraint"):
    rows = [dict(corner="tt", cell="nokit_dff", pin="D", related_pin="CLK", timing_type="hold_rising",
                 timing_sense="", when="", quantity=quantity, template="t", index_1=0.01, index_2=slew,
                 value=value, crossing=value + 0.0001, deck_hash="a" * 64) for slew, value in values]
    rows.append(dict(corner="tt", cell="nokit_dff", pin="CLK", related_pin="", timing_type="",
                     timing_sense="", when="", quantity="capacitance", template="", index_1=math.nan,
                     index_2=math.nan, value=0.002, crossing=math.nan, deck_hash="c" * 64))
    return pd.DataFrame(rows)[tables.COLUMNS]


@pytest.mark.parametrize("fresh, at, move", [
    ([(0.01, -0.0201), (0.5, -0.0797)], 0.5, 0.3),
    ([(0.01, -0.0203), (0.5, -0.0801)], 0.01, -0.3),
])
def test_largest_move_of_a_table_keeps_its_sign_in_both_orders(fresh, at, move):
    committed = _constraints([(0.01, -0.0200), (0.5, -0.0800)])
    both = searchbench.moves(_constraints(fresh), committed, KIT_POINTS)
    [(timing_type, quantity, _, index_2, found)] = searchbench.largest_moves(both)
    assert (timing_type, quantity, index_2) == ("hold_rising", "rise_constraint", at)
    assert found == pytest.approx(move)


KIT_POINTS = {("hold_rising", "rise_constraint"): [(0.01, 0.01), (0.01, 0.5)]}


def test_moves_refuse_grids_that_do_not_both_hold_the_kit_points():
    committed = _constraints([(0.01, -0.0200), (0.5, -0.0800)])
    fresh = _constraints([(0.01, -0.0200), (1.5, -0.0800)])
    with pytest.raises(searchbench.BenchError, match=r"do not both hold the kit points \[\(0.01, 0.5\)\]"):
        searchbench.moves(fresh, committed, KIT_POINTS)
    with pytest.raises(searchbench.BenchError, match="no constraint entry in common"):
        searchbench.moves(_constraints([(0.3, -0.0200)]), committed, {})


def test_moves_against_data_without_the_table_are_none():
    # the committed data left the table out, so nothing is compared and nothing is refused
    committed = _constraints([(0.01, -0.0200)], quantity="fall_constraint")
    both = searchbench.moves(_constraints([(0.01, -0.0201), (0.5, -0.0805)]), committed, KIT_POINTS)
    assert both.empty


def test_moves_of_grids_placed_apart_are_those_both_hold():
    # the committed grid holds 0.255 and the fresh one 0.3; only the kit points are compared
    committed = _constraints([(0.01, -0.0200), (0.255, -0.0500), (0.5, -0.0800)])
    fresh = _constraints([(0.01, -0.0201), (0.3, -0.0550), (0.5, -0.0805)])
    both = searchbench.moves(fresh, committed, KIT_POINTS)
    assert sorted(both["index_2"]) == [0.01, 0.5]
    assert sorted(both["move"].round(6)) == [-0.5, -0.1]


@pytest.mark.parametrize("refine, command", [(False, "char"), (True, "midpoints")])
def test_start_runs_char_or_the_refinement_into_the_folder(tmp_path, monkeypatch, refine, command):
    started = []

    class Process:
        def __init__(self, arguments, **options):
            started.append((arguments, options))

    monkeypatch.setattr(searchbench.subprocess, "Popen", Process)
    folder = tmp_path / "bench"
    (folder).mkdir()
    (folder / "midpoints.md").write_text("an earlier report")
    searchbench.start(tmp_path / "tree", folder, "sky130", "sky130_fd_sc_hd__dfrtp_4", 3, refine=refine)
    [(arguments, options)] = started
    assert arguments[3:] == ["--build", str(folder / "build"), command, "--kit", "sky130", "--cells",
                             "sky130_fd_sc_hd__dfrtp_4", "--jobs", "3"] + (
        ["--report", str(folder / "midpoints.md")] if refine else [])
    # a report left by an earlier run cannot pass for this one's
    assert (folder / "midpoints.md").exists() is not refine
    assert options["cwd"] == tmp_path / "tree"


@pytest.mark.parametrize("code, report, refine, done", [
    (0, False, False, True), (1, False, False, False), (1, True, False, False),
    (0, True, True, True), (1, True, True, True), (1, False, True, False), (2, True, True, False),
])
def test_a_run_is_finished_only_as_its_command_ends(tmp_path, code, report, refine, done):
    # a refinement that left a table out ends with 1 beside its report; char never does
    if report:
        (tmp_path / "midpoints.md").write_text("a report")
    assert searchbench.finished(code, tmp_path, refine) is done


def test_shift_bounds_against_a_hand_calculation():
    # committed pass end 10.0 at 0.5 ps: boundary in (9.5, 10.0]; fine pass end 10.3 at 0.1 ps:
    # boundary in (10.2, 10.3]; the shift lies in (0.2, 0.8)
    assert searchbench.shift_bounds(10.3, 0.1, 10.0, 0.5) == pytest.approx((0.2, 0.8))
    # on the low pass side the boundary lies in [pass, pass + resolution)
    assert searchbench.shift_bounds(10.3, 0.1, 10.0, 0.5, "low") == pytest.approx((-0.2, 0.4))


def test_earlier_rest_against_a_hand_calculation():
    ihp = load_kit("ihp-sg13g2")
    # DF-QR at the slowest slews of dfrbp_1, value -234.3 ps: 0.3 ns, then the reach of
    # 0.2343 + 10 ps * 2**7 = 1.5143 ns, then D's ramp of 2.5074 / 0.6 = 4.179 ns; the lead
    # 0.5 * 4.179 - 0.5 * 4.179 + 0.2343 comes off
    ramp = 2.5074 / 0.6
    expected = 0.3 + 0.2343 + 1.28 + ramp - 0.2343
    rest = searchbench.earlier_rest_ns(ihp, "sg13g2_dfrbp_1", "DF-QR", (2.5074, 2.5074), -234.3)
    assert rest == pytest.approx(expected, abs=1e-6)
    assert searches.GAP_NS < rest


def test_an_unknown_commit_is_refused(tmp_path):
    with pytest.raises(searchbench.BenchError, match="git archive nokit0"):
        searchbench.export_commit("nokit0", tmp_path / "tree")


def test_a_commit_unpacks_with_its_own_search_code(tmp_path):
    tree = searchbench.export_commit("6373c8e", tmp_path / "tree")
    old = (tree / "ocflop" / "decks" / "search_point.ctl").read_text()
    assert "alterparam $axis = $reference" in old
    assert not (tree / "ocflop" / "searchbench.py").exists()


def test_moves_leave_out_a_table_that_the_fresh_run_left_out():
    committed = pd.concat([_constraints([(0.01, -0.0200), (0.5, -0.0800)]),
                           _constraints([(0.01, -0.0300), (0.5, -0.0900)], "fall_constraint")])
    both = searchbench.moves(_constraints([(0.01, -0.0201), (0.5, -0.0805)]), committed, KIT_POINTS)
    assert set(both["quantity"]) == {"rise_constraint"} and len(both) == 2
