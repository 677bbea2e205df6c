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

    # SHS_TOP closes in each of the four flush slots (32 + 20 k + 5) and at line 0 (112),
    # and opens at line clock 11
    assert edges["SHS_TOP"][:12] == [(37, True), (48, False), (57, True), (68, False),
                                     (77, True), (88, False), (97, True), (108, False),
                                     (112, True), (123, False), (512, True), (523, False)]

    # the flush resets rows 0 to 3 in turn, each while it alone is selected
    assert edges["ROW_RST[2]"][:2] == [(72, True), (76, False)]
    assert edges["ROW_SEL[2]"][:2] == [(72, True), (91, False)]
    assert edges["ROW_SEL[0]"][:4] == [(32, True), (51, False), (112, True), (170, False)]

    # XFER[0] in slot 4, clocks 5 to 18 of line 0; ROW_SEL[1] in flush slot 1 and line 1
    assert edges["XFER[0]"][:2] == [(112 + 80 + 5, True), (112 + 80 + 19, False)]
    assert edges["ROW_SEL[1]"] == [(52, True), (71, False), (512, True), (570, False)]

    # SMP_RST in the second half of the last clock of slot 3, half a clock off SMP
    assert edges["SMP_RST"][:2] == [(191 + timing_table.Fraction(1, 2), True), (192, False)]
    assert edges["SMP"][:2] == [(191, False), (192 + timing_table.Fraction(1, 2), True)]


def test_reset_levels_are_clock_zero_of_the_wake():
    first, second = timing_table.Timing().levels(1)
    high = {name for name, bit in zip(timing_table.OUTPUTS, second[0]) if bit}
    assert high == {"VCMS_EN", "AMP_RST", "FB", "PHA", "SMP"}
    assert first[0] == second[0]


def test_a_moved_table_edge_moves_the_model(tmp_path):
    timing = timing_of(tmp_path, edited("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 12 to 25"))
    assert (112 + 25, False) in timing.edges(200)["SHS_BUS"]


@pytest.mark.parametrize("old, new", [
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 12 until 24"),
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BUS\n     - 24 to 12"),
    ("   * - SHS_BUS\n     - 12 to 24", "   * - SHS_BOS\n     - 12 to 24"),
    ("     - 112 + 400 l", "     - 112 + 401 l"),
    (".. list-table:: Slot s of a line", ".. list-table:: Slots"),
    ("so a clock is 0.25 us", "so a clock is 0.3 us"),
])
def test_a_garbled_table_fails(tmp_path, old, new):
    with pytest.raises(timing_table.TableError):
        timing_of(tmp_path, edited(old, new))


def test_a_missing_datasheet_fails(tmp_path):
    with pytest.raises(timing_table.TableError):
        timing_table.Timing(tmp_path / "none.rst")
