import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))

import edges  # noqa: E402

VDD = 1.8
RELEASE = 3.0e-6
STOP = 57e-6
# what the bridge and a kit buffer add to the cosimulation's delay in a slice run
ARRIVAL = 0.5e-9
RAMP = 1e-9


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    steps = [(RELEASE + edges.BRIDGE_DELAY_S, "rst_n", 1)]
    return edges.run_logic(steps, STOP, str(folder))


def bit_at(vectors, when, index):
    bit = "0"
    for time, bits in vectors:
        if time > when:
            break
        bit = bits[index]
    return VDD if bit == "1" else 0.0


def slice_table(vectors, moved=None):
    """A run whose lines follow the logic after the cosimulation's delay.

    moved maps (line, edge number) to a shift in seconds, or to None to drop that edge
    and the one after it (a lost pulse).
    """
    delay = edges.COSIM_DELAY_S + ARRIVAL
    changes = {name: [] for name in edges.LINES}
    for (before, old), (when, new) in zip(vectors, vectors[1:]):
        for index, name in enumerate(edges.LINES):
            if old[index] != new[index] and new[index] in "01" and old[index] in "01":
                changes[name].append((when + delay, new[index] == "1"))
    for (name, number), shift in (moved or {}).items():
        if shift is None:
            del changes[name][number:number + 2]
        else:
            when, rising = changes[name][number]
            changes[name][number] = (when + shift, rising)

    grid = {0.0, 2e-6, RELEASE, RELEASE + 2e-9, STOP}
    for line in changes.values():
        for when, _ in line:
            grid |= {when - RAMP / 2, when + RAMP / 2}
    time = sorted(grid)
    supply = [VDD * min(1.0, when / 2e-6) for when in time]
    table = {"time": time, "vdd": supply,
             "rst_n": [0.0 if when <= RELEASE else VDD for when in time],
             "hold": [0.0] * len(time)}
    start = edges.supply_up(table)
    for index, name in enumerate(edges.LINES):
        level = bit_at(vectors, start, index) > 0
        values, pending = [], list(changes[name])
        for when, high in zip(time, supply):
            while pending and pending[0][0] + RAMP / 2 <= when:
                level = pending.pop(0)[1]
            values.append(high if level else 0.0)
        table[name] = values
    return table


def test_run_as_the_logic_passes(logic, tmp_path):
    count = edges.check_table(slice_table(logic), str(tmp_path), "planted")
    assert count > 100


def test_lost_cfr_pulse_is_refused(logic, tmp_path):
    with pytest.raises(edges.EdgeMismatch, match="cfr, 2 edges in the run, 4 in the logic, first apart at edge 1"):
        edges.check_table(slice_table(logic, {("cfr", 0): None}), str(tmp_path), "planted")


def test_lost_phb_pulse_is_refused(logic, tmp_path):
    with pytest.raises(edges.EdgeMismatch, match="phb"):
        edges.check_table(slice_table(logic, {("phb", 4): None}), str(tmp_path), "planted")


def test_edge_one_clock_late_is_refused(logic, tmp_path):
    with pytest.raises(edges.EdgeMismatch, match="xfer0, .* first apart at edge 1"):
        edges.check_table(slice_table(logic, {("xfer0", 0): 250e-9}), str(tmp_path), "planted")


def test_tolerance(logic, tmp_path):
    inside = {("amp_rst", 2): edges.TOLERANCE_S - ARRIVAL - 1e-9}
    edges.check_table(slice_table(logic, inside), str(tmp_path), "planted")
    outside = {("amp_rst", 2): edges.TOLERANCE_S - ARRIVAL + 2e-9}
    with pytest.raises(edges.EdgeMismatch, match="amp_rst, .* first apart at edge 3"):
        edges.check_table(slice_table(logic, outside), str(tmp_path), "planted")


def test_missing_line_fails(logic, tmp_path):
    table = slice_table(logic)
    del table["smp_rst"]
    with pytest.raises(ValueError, match="smp_rst"):
        edges.check_table(table, str(tmp_path), "planted")


def test_logic_lines_are_read():
    bits = "01" * 20
    vectors = edges.logic_vectors(f"edge 0 {'x' * 40}\nedge 125000 {bits}\nedges: stop\n")
    assert vectors == [(0.0, "x" * 40), (pytest.approx(125e-9, rel=1e-12, abs=0), bits)]


@pytest.mark.parametrize("time", ["1m", "125.5", "1e5", "-3"])
def test_logic_line_with_a_text_time_fails(time):
    with pytest.raises(edges.EdgeMismatch, match="unparsed line"):
        edges.logic_vectors(f"edge 0 {'0' * 40}\nedge {time} {'01' * 20}\n")


def test_logic_line_with_a_short_vector_fails():
    with pytest.raises(edges.EdgeMismatch, match="unparsed line"):
        edges.logic_vectors(f"edge 0 {'0' * 39}\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        edges.check(str(tmp_path), "absent.txt")


@pytest.mark.parametrize("bench, tables", [
    ("readout", ["readout.txt"]),
    ("dark", ["dark.txt"]),
    ("saturation", ["saturation.txt"]),
    ("startup", ["startup_low.txt", "startup_high.txt"]),
    ("settling", ["settling.txt"]),
])
def test_every_slice_bench_checks_its_tables(bench, tables, tmp_path, monkeypatch):
    import bench_figures

    calls = []

    def refuse(folder, *names):
        calls.extend(names)
        raise edges.EdgeMismatch("refused")

    monkeypatch.setattr(bench_figures.edges, "check", refuse)
    with pytest.raises(edges.EdgeMismatch):
        bench_figures.main([bench, str(tmp_path)])
    assert calls == tables
