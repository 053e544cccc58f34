import itertools

import pytest

from ocflop.kit import KIT_DIR, KitError, load_kit
from ocflop.structure import (CAPACITANCE_MARK, DELAY_GRIDS_MARK, STRUCTURE_MARK, CapacitanceChoice, DelayGrid,
                              capacitance_text, delay_grids_text, structure_text, write_capacitance,
                              write_delay_grids, write_structure)

DFRBP = "sg13g2_dfrbp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
MADE_BY = "`ocflop delay-grids --kit ihp --write-kit` at commit abc1234 on 2026-12-22"
SLEWS = [0.0186, 0.0966, 0.174]
LOADS = [0.001, 0.0234, 0.039]
WORST = {"cell_rise": 0.41, "cell_fall": -0.3, "rise_transition": 0.2, "fall_transition": -0.1}


@pytest.fixture(scope="module")
def ihp():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


def _grid(pin="Q", **changes):
    fields = dict(cell=DFRBP, pin=pin, related_pin="CLK", timing_type="rising_edge",
                  axes={"input_net_transition": SLEWS, "total_output_net_capacitance": LOADS},
                  worst_centre_ps=dict(WORST), worst_edge_ps=dict(WORST), left_out=None)
    return DelayGrid(**(fields | changes))


def _kit_with_grids(tmp_path, text, kit="ihp-sg13g2"):
    path = tmp_path / f"{kit}.toml"
    path.write_text((KIT_DIR / f"{kit}.toml").read_text())
    write_delay_grids(path, text)
    return path


# reading

def test_delay_grids_are_read(tmp_path):
    kit = load_kit(_kit_with_grids(tmp_path, delay_grids_text(MADE_BY, [_grid()])))
    assert kit.delay_grids_made_by == MADE_BY
    assert kit.delay_grids == [_grid()]
    assert kit.delay_grids[0].axes["total_output_net_capacitance"] == LOADS
    # the sections around it are read as before
    assert kit.capacitance_choices and kit.frozen


TEXT = delay_grids_text(MADE_BY, [_grid()])
FOURTEEN = ", ".join(str(0.001 * (number + 1)) for number in range(14))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("made_by =", "made_at ="), "needs made_by"),
    (lambda text: text.replace('\npin = "Q"\n', "\n"), "has no pin"),
    (lambda text: text.replace('related_pin = "CLK"', "related_pin = 3"), "has no related_pin"),
    (lambda text: text.replace('timing_type = "rising_edge"\n', ""), "has no timing_type"),
    (lambda text: text.replace('cell = "sg13g2_dfrbp_1"\n', ""), "has no cell"),
    (lambda text: text.replace('timing_type = "rising_edge"', 'timing_type = "rising_edge"\nwhen = "D"'),
     "unknown key when"),
    (lambda text: text.replace("total_output_net_capacitance =", "related_pin_transition ="),
     "unknown key related_pin_transition"),
    (lambda text: text.replace("total_output_net_capacitance = [0.001, 0.0234, 0.039]\n", ""),
     "needs input_net_transition and total_output_net_capacitance"),
    (lambda text: text.replace("[0.001, 0.0234, 0.039]", "[0.001]"), "must rise"),
    (lambda text: text.replace("[0.001, 0.0234, 0.039]", "[0.001, 0.039, 0.0234]"), "must rise"),
    (lambda text: text.replace("[0.001, 0.0234, 0.039]", "[0.001, 0.001, 0.039]"), "must rise"),
    (lambda text: text.replace("[0.001, 0.0234, 0.039]", f"[{FOURTEEN}]"), "more than 13"),
    (lambda text: text.replace("cell_rise = 0.41", "cell_delay = 0.41", 1), "unknown quantity cell_delay"),
    (lambda text: text.replace("cell_fall = -0.3", 'cell_fall = "slow"', 1), "must be a number"),
    (lambda text: text.replace("cell_fall = -0.3", "cell_fall = true", 1), "must be a number"),
    (lambda text: text + text[text.index("[[delay_grids.arc]]"):], "given twice"),
    (lambda text: text.replace(f'cell = "{DFRBP}"', 'cell = "nokit_dff"'), "not a cell of the kit"),
])
def test_garbled_delay_grids_refused(tmp_path, change, message):
    changed = change(TEXT)
    assert changed != TEXT
    path = _kit_with_grids(tmp_path, changed)
    with pytest.raises(KitError, match=message) as error:
        load_kit(path)
    assert str(path) in str(error.value)


def test_delay_grids_round_trip(tmp_path):
    grids = [_grid(), _grid("Q_N", left_out="cell_rise misses by 2.5 ps at the largest load",
                            worst_edge_ps=WORST | {"rise_power": 0.012})]
    first = load_kit(_kit_with_grids(tmp_path, delay_grids_text(MADE_BY, grids)))
    assert first.delay_grids == grids

    # a second write of what was read changes nothing
    before = first.path.read_text()
    write_delay_grids(first.path, delay_grids_text(first.delay_grids_made_by, first.delay_grids))
    assert first.path.read_text() == before


# the three sections side by side

def _sections(kit, made_by):
    return {
        DELAY_GRIDS_MARK: (write_delay_grids, delay_grids_text(made_by, [_grid()])),
        CAPACITANCE_MARK: (write_capacitance, capacitance_text(made_by, kit.capacitance_choices)),
        STRUCTURE_MARK: (write_structure, structure_text(made_by, kit.frozen)),
    }


@pytest.mark.parametrize("order", list(itertools.permutations([DELAY_GRIDS_MARK, CAPACITANCE_MARK,
                                                                STRUCTURE_MARK])))
def test_each_section_keeps_the_others(tmp_path, ihp, order):
    kit = ihp
    text = (KIT_DIR / "ihp-sg13g2.toml").read_text()
    first_mark = min(text.index("\n" + mark) for mark in (DELAY_GRIDS_MARK, CAPACITANCE_MARK, STRUCTURE_MARK)
                     if "\n" + mark in text)
    base = text[:first_mark].rstrip("\n")
    path = tmp_path / "ihp-sg13g2.toml"
    path.write_text(base + "\n")

    # first into a kit file without any, then each replaced
    written = {}
    for made_by in ("first", "again"):
        sections = _sections(kit, made_by)
        for mark in order:
            writer, text = sections[mark]
            writer(path, text)
            written[mark] = text
            now = path.read_text()
            assert now.startswith(base)
            for other in written.values():
                assert other.strip("\n") in now

    now = path.read_text()
    assert now.index(DELAY_GRIDS_MARK) < now.index(CAPACITANCE_MARK) < now.index(STRUCTURE_MARK)
    loaded = load_kit(path)
    assert loaded.delay_grids_made_by == loaded.capacitance_made_by == loaded.structure_made_by == "again"
    assert loaded.delay_grids == [_grid()]
    assert loaded.capacitance_choices == kit.capacitance_choices and loaded.frozen == kit.frozen


def test_choices_keep_their_place_below_the_delay_grids(tmp_path):
    path = _kit_with_grids(tmp_path, TEXT)
    write_capacitance(path, capacitance_text("again", [CapacitanceChoice(DFRBP, "D", "edge", "whole")]))
    text = path.read_text()
    assert text.count("[delay_grids]") == text.count("[capacitance]") == text.count("[[capacitance.pin]]") == 1
    assert TEXT.strip("\n") in text
    assert load_kit(path).delay_grids == [_grid()]


# grids and templates

def _sky130_arcs(kit):
    timing = kit.cell(DFRTP).timing
    clock = next(arc for arc in timing if (arc.pin, arc.related_pin, arc.timing_type) == ("Q", "CLK", "rising_edge"))
    clear = next(arc for arc in timing if arc.timing_type == "clear")
    return clock, clear


def _sky130_grid(kit):
    clock, _ = _sky130_arcs(kit)
    shape = clock.tables["cell_rise"]
    loads = list(shape.index_2)
    # two more loads, one in each of the first two intervals
    loads = sorted(loads + [(loads[0] + loads[1]) / 2, (loads[1] + loads[2]) / 2])
    grid = DelayGrid(DFRTP, "Q", "CLK", "rising_edge",
                     {"input_net_transition": list(shape.index_1), "total_output_net_capacitance": loads},
                     {"cell_rise": 0.8}, {"cell_rise": -1.1})
    return delay_grids_text("a test", [grid]), grid


def test_frozen_delay_grid_takes_the_delay_template(tmp_path, sky130):
    text, grid = _sky130_grid(sky130)
    kit = load_kit(_kit_with_grids(tmp_path, text, "sky130"))
    clock, clear = _sky130_arcs(kit)

    shape = kit.table_shape(DFRTP, clock, "cell_rise")
    assert shape.template == "del_1_7_9"
    assert shape.index_1 == grid.axes["input_net_transition"]
    assert shape.index_2 == grid.axes["total_output_net_capacitance"]
    assert kit.table_shape(DFRTP, clock, "fall_transition") == shape
    assert kit.templates["del_1_7_9"].variables == ["input_net_transition", "total_output_net_capacitance"]
    assert kit.templates["del_1_7_9"].index == [list(range(1, 8)), list(range(1, 10))]

    frozen = kit.frozen_table(DFRTP, clock, "cell_rise")
    assert (frozen.worst_centre_ps, frozen.worst_edge_ps) == (0.8, -1.1)
    assert kit.frozen_table(DFRTP, clock, "cell_fall").worst_centre_ps is None

    # an arc without a grid keeps the kit's, and constraint tables their frozen structure
    assert kit.table_shape(DFRTP, clear, "cell_fall").template == "del_1_7_7"
    setup = next(arc for arc in kit.cell(DFRTP).timing if arc.timing_type == "setup_rising")
    assert kit.table_shape(DFRTP, setup, "rise_constraint") == sky130.table_shape(DFRTP, setup, "rise_constraint")


def test_frozen_delay_grid_needs_a_delay_template(tmp_path, sky130):
    text, _ = _sky130_grid(sky130)
    path = _kit_with_grids(tmp_path, text, "sky130")
    path.write_text(path.read_text().replace('delay_template = "del_1_{n1}_{n2}"\n', ""))
    kit = load_kit(path)
    clock, _ = _sky130_arcs(kit)
    with pytest.raises(KitError, match="has no liberty.delay_template"):
        kit.table_shape(DFRTP, clock, "cell_rise")


def test_delay_grid_of_an_arc_the_cell_lacks_is_refused(tmp_path):
    path = _kit_with_grids(tmp_path, delay_grids_text(MADE_BY, [_grid(timing_type="falling_edge")]))
    with pytest.raises(KitError, match="is not an arc of the kit's"):
        load_kit(path).templates
