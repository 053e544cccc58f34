from pathlib import Path

import pytest

from ocflop import pending


def test_committed_list_has_no_accuracy_row():
    text = Path("signoff/pending").read_text()
    assert pending.rows(text)
    assert pending.accuracy_rows(text) == []


@pytest.mark.parametrize("key", ["sky130:arcs:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/cell_rise",
                                 "ihp:reference", "ihp:reference:typ_1p20V_25C", "sky130:arcs"])
def test_accuracy_rows_are_found(key):
    text = f"# comment\nsky130:liberty:eclipse_cold/present  not predicted yet\n{key}  off by 7 %\n"
    assert pending.accuracy_rows(text) == [key]


@pytest.mark.parametrize("key", ["sky130:liberty:eclipse_cold/present", "ocflop:arcs:CLK/min_pulse_width",
                                 "sky130:arcsx", "ocflop:proof:heldout"])
def test_other_rows_pass(key):
    assert pending.accuracy_rows(f"{key}  a reason\n") == []


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="line 2"):
        pending.rows("# head\nsky130:liberty:eclipse_cold/present\n")


def test_main_fails_on_missing_file_and_on_accuracy_row(tmp_path):
    assert pending.main([str(tmp_path / "none")]) == 1
    listing = tmp_path / "pending"
    listing.write_text("ihp:reference  median 30 %\n")
    assert pending.main([str(listing)]) == 1
    listing.write_text("ihp:liberty:brownout/present  not predicted yet\n")
    assert pending.main([str(listing)]) == 0
