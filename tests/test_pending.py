import pytest

from shelfchar import pending


def test_cell_and_own_rows_are_allowed():
    found = pending.rows("hdll:liberty:sky130_fd_sc_hdll__a21oi_2/tt/present   not built yet\n"
                         "shelfchar:feature:compare   not built yet\n# note\n\n")
    assert len(found) == 2
    assert pending.accuracy_rows(found) == []


@pytest.mark.parametrize("key", ["hdll:arcs:sky130_fd_sc_hdll__inv_8/tt/delay/A-Y/fall", "hd:reference",
                                 "hd:reference:tt/plain", "shelfchar:accuracy:held_out"])
def test_accuracy_rows_are_found(key):
    found = pending.rows(f"{key}  7% at a held-out point\n")
    assert pending.accuracy_rows(found) == [(key, "7% at a held-out point")]


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("hdll:liberty:sky130_fd_sc_hdll__inv_8/tt/present\n")


def test_garbled_key_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("no key here at all\n")


def test_main_fails_on_missing_file_and_accuracy_row(tmp_path):
    assert pending.main([str(tmp_path / "none")]) == 1
    listed = tmp_path / "pending"
    listed.write_text("hd:arcs:x  missed\n")
    assert pending.main([str(listed)]) == 1
    listed.write_text("shelfchar:feature:compare  not built yet\n")
    assert pending.main([str(listed)]) == 0


ENERGY = "hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/energy/Q"


@pytest.mark.parametrize("key, reason, gate", [
    (ENERGY, "tool: signoff compares Q with the whole supply energy", False),
    (ENERGY, "misses by 40%", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/capacitance/CLK", "tool: charge read differently", False),
    ("hd:arcs:sky130_fd_sc_hd__dfrtp_1/tt/leakage/mean", "tool: states weighted differently", False),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/delay/CLK-Q/rise", "tool: whatever it says", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/slew/CLK-Q/fall", "tool: whatever it says", True),
    ("hdll:arcs:sky130_fd_sc_hdll__dfrtp_1/tt/energy*", "tool: a wildcard may hide a delay", True),
    ("hdll:arcs:energy", "tool: no cell named", True),
    ("hd:reference:tt/plain", "tool: the median", True),
])
def test_only_rough_tool_rows_of_arcs_are_no_gate(key, reason, gate):
    found = pending.rows(f"{key}  {reason}\n")
    assert (pending.accuracy_rows(found) != []) is gate
