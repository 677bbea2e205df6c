import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "sequencer"))

import timing_table  # noqa: E402

DATASHEET = timing_table.DATASHEET.read_text()


def timing_of(tmp_path, text):
    path = tmp_path / "datasheet.rst"
    path.write_text(text)
    return timing_table.Timing(path)


def edited(old, new):
    assert DATASHEET.count(old) == 1
    return DATASHEET.replace(old, new)


def test_line_edges_from_the_frame_and_line_tables():
    timing = timing_table.Timing()
    edges = timing.edges(600)

    # SHS_TOP closes in the flush (32 + 5) and at line 0 (52), and opens at line clock 11
    assert edges["SHS_TOP"][:6] == [(37, True), (48, False), (52, True), (63, False), (452, True), (463, False)]

    # XFER[0] in slot 4, clocks 5 to 18 of line 0; ROW_SEL[1] only in line 1
    assert edges["XFER[0]"][:2] == [(52 + 80 + 5, True), (52 + 80 + 19, False)]
    assert edges["ROW_SEL[1]"] == [(452, True), (510, False)]

    # SMP_RST in the second half of the last clock of slot 3, half a clock off SMP
    assert edges["SMP_RST"][:2] == [(131 + timing_table.Fraction(1, 2), True), (132, False)]
    assert edges["SMP"][:2] == [(131, False), (132 + timing_table.Fraction(1, 2), True)]


def test_reset_levels_are_clock_zero_of_the_wake():
    first, second = timing_table.Timing().levels(1)
    high = {name for name, bit in zip(timing_table.OUTPUTS, second[0]) if bit}
    assert high == {"VCMS_EN", "AMP_RST", "FB", "PHA", "SMP"}
    assert first[0] == second[0]


def test_a_moved_table_edge_moves_the_model(tmp_path):
    timing = timing_of(tmp_path, edited("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 12 to 25"))
    assert (52 + 25, False) in timing.edges(100)["SHS_BUS"]


@pytest.mark.parametrize("old, new", [
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 12 until 24"),
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 24 to 12"),
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BOS\n     - 12 to 24"),
    ("     - 52 + 400 l", "     - 52 + 401 l"),
    (".. list-table:: Slot s of a line", ".. list-table:: Slots"),
    ("so a clock is 0.25 us", "so a clock is 0.3 us"),
])
def test_a_garbled_table_fails(tmp_path, old, new):
    with pytest.raises(timing_table.TableError):
        timing_of(tmp_path, edited(old, new))


def test_a_missing_datasheet_fails(tmp_path):
    with pytest.raises(timing_table.TableError):
        timing_table.Timing(tmp_path / "none.rst")
