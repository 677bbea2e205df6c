"""Sequencer edges of a slice run against a standalone Icarus run of the same logic.

d_cosim hands each output edge to ngspice once, and an edge whose time step ngspice
rejects is lost without a word. The logic has no analog input, so Icarus, fed with the
run's own RST_N and HOLD, gives every edge that the run must show.
"""

import os
import re
import subprocess
import tempfile

import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sequencer.sv", "rtl/sequencer_cosim.sv", "benches/sequencer/edges_tb.sv"]

# sequencer lines in the order of the cosimulation's output vector
LINES = (["row_sel0", "row_sel1", "row_sel2", "row_sel3", "row_rst0", "row_rst1", "row_rst2", "row_rst3",
          "load_en", "vcms_en", "shs_top", "shs_bus", "shs", "shr_top", "shr_bus", "shr"]
         + [f"xfer{column}" for column in range(16)]
         + ["amp_rst", "fb", "fb_n", "cfr", "pha", "phb", "smp", "smp_rst"])
INPUTS = ("rst_n", "hold")

# An edge leaves d_cosim 20 ns after the logic made it (the model's delay), and the
# bridge and the kit buffer add about a nanosecond. An edge more than 5 ns off that is
# refused, which is far below the half clock (125 ns) by which an edge could move.
COSIM_DELAY_S = 20e-9
TOLERANCE_S = 5e-9
# the input bridges switch 1 ns after their input crosses half supply
BRIDGE_DELAY_S = 1e-9
# every logic edge lies on a clock edge, 125 ns + k 125 ns
HALF_CLOCK_S = 125e-9
# the supply is taken as up once it is within 2 % of its highest value
SUPPLY_UP = 0.98


class EdgeMismatch(ValueError):
    pass


def supply_up(table):
    time, supply = table["time"], figures.vector(table, "vdd")
    top = max(supply)
    for when, value in zip(time, supply):
        if value >= SUPPLY_UP * top:
            return when
    raise EdgeMismatch("the supply never comes up")


def analog_edges(table, name, level, start):
    """Crossings of half supply after start, as (time, rising), and the level at start."""
    time, values = table["time"], figures.vector(table, name)
    edges = [(when, True) for when in figures.crossings(time, values, level, falling=False)]
    edges += [(when, False) for when in figures.crossings(time, values, level, falling=True)]
    initial = figures.value_at(time, values, start) > level
    return initial, sorted(edge for edge in edges if edge[0] > start)


def input_steps(table, level):
    steps = []
    for name in INPUTS:
        time, values = table["time"], figures.vector(table, name)
        for rising in (True, False):
            for when in figures.crossings(time, values, level, falling=not rising):
                steps.append((when + BRIDGE_DELAY_S, name, int(rising)))
    return sorted(steps)


def run_logic(steps, stop, folder):
    """Output vectors of the logic alone, as (time, bits) at every change up to stop."""
    stimulus = os.path.join(folder, "edges_stimulus.txt")
    with open(stimulus, "w") as handle:
        for when, name, value in steps:
            if when < stop:
                handle.write(f"{round(when * 1e12)} {name} {value}\n")
        handle.write(f"{round(stop * 1e12)} stop 0\n")
    image = os.path.join(folder, "edges.vvp")
    compile_log = os.path.join(folder, "edges_compile.log")
    with open(compile_log, "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-s", "edges_tb", "-o", image]
                                + [os.path.join(ROOT, source) for source in SOURCES],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise EdgeMismatch(f"iverilog failed on the edge bench, see {compile_log}")
    result = subprocess.run(["vvp", "-n", image, f"+stimulus={stimulus}"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "edges.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or not re.search(r"^edges: stop$", result.stdout, re.MULTILINE):
        raise EdgeMismatch("the standalone logic run did not reach its stop, see edges.log")
    return logic_vectors(result.stdout)


def logic_vectors(text):
    """The 'edge PICOSECONDS BITS' lines of the logic's output, as (time, bits)."""
    vectors = []
    for line in text.splitlines():
        match = re.fullmatch(r"edge\s+(\d+)\s+([01xz]{%d})" % len(LINES), line.strip())
        if match:
            vectors.append((int(match.group(1)) * 1e-12, match.group(2)))
        elif line.split()[:1] == ["edge"]:
            raise EdgeMismatch(f"edges.log: unparsed line '{line.strip()}'")
    if not vectors:
        raise EdgeMismatch("the standalone logic run printed no outputs")
    return vectors


def logic_edges(vectors, start):
    """Each line's edges after start, as (time, rising)."""
    edges = {name: [] for name in LINES}
    current = None
    for when, bits in vectors:
        if any(bit not in "01" for bit in bits):
            if when > start:
                raise EdgeMismatch(f"the logic has an unknown output at {when * 1e6:.4f} us")
            current = bits
            continue
        if when > start and current is not None:
            for index, name in enumerate(LINES):
                if bits[index] != current[index]:
                    edges[name].append((when, bits[index] == "1"))
        current = bits
    return edges


def levels_at(vectors, start):
    current = None
    for when, bits in vectors:
        if when > start:
            break
        current = bits
    if current is None or any(bit not in "01" for bit in current):
        raise EdgeMismatch("the logic's outputs are unknown when the supply comes up")
    return {name: current[index] == "1" for index, name in enumerate(LINES)}


def compare(name, initial, analog, expected_initial, logic, end):
    """The first difference between one line's run and its logic, or None."""
    analog = [edge for edge in analog if edge[0] < end]
    logic = [(when + COSIM_DELAY_S, rising) for when, rising in logic if when + COSIM_DELAY_S < end]
    if initial != expected_initial:
        return f"{name} starts {'high' if initial else 'low'}, the logic {'high' if expected_initial else 'low'}"
    count = f"{len(analog)} edges in the run, {len(logic)} in the logic"
    for index, ((seen, rising), (want, want_rising)) in enumerate(zip(analog, logic)):
        if rising != want_rising or abs(seen - want) > TOLERANCE_S:
            kind = "rising" if want_rising else "falling"
            return (f"{name}, {count}, first apart at edge {index + 1}: the logic's {kind} edge"
                    f" due at {want * 1e6:.4f} us, the run's {'rising' if rising else 'falling'}"
                    f" edge at {seen * 1e6:.4f} us")
    if len(analog) != len(logic):
        return f"{name}, {count}"
    return None


def check_table(table, folder, label):
    """Refuse a run whose sequencer edges differ from the logic's. Returns the edge count."""
    level = figures.half_supply(table)
    start = supply_up(table)
    stop = table["time"][-1]

    # compare up to a point between clock edges, late enough for the last edge to arrive
    half_clocks = int((stop - HALF_CLOCK_S) / HALF_CLOCK_S)
    end = half_clocks * HALF_CLOCK_S + HALF_CLOCK_S / 2
    if end + TOLERANCE_S > stop:
        end -= HALF_CLOCK_S

    vectors = run_logic(input_steps(table, level), stop, folder)
    expected_levels = levels_at(vectors, start)
    logic = logic_edges(vectors, start)
    problems, total, worst = [], 0, 0.0
    for name in LINES:
        initial, analog = analog_edges(table, name, level, start)
        problem = compare(name, initial, analog, expected_levels[name], logic[name], end)
        if problem:
            problems.append(problem)
            continue
        kept = [edge for edge in analog if edge[0] < end]
        total += len(kept)
        for (seen, _), (want, _) in zip(kept, logic[name]):
            worst = max(worst, abs(seen - want - COSIM_DELAY_S))
    if problems:
        raise EdgeMismatch(f"{label}: run refused, sequencer edges differ from the logic's:\n  "
                           + "\n  ".join(problems))
    print(f"{label}: {total} sequencer edges on {len(LINES)} lines as in the logic,"
          f" worst {worst * 1e9:.2f} ns off the {COSIM_DELAY_S * 1e9:.0f} ns delay")
    return total


def check(folder, *names):
    """Check the tables of one bench, written in folder."""
    if not names:
        raise ValueError("no table to check")
    with tempfile.TemporaryDirectory(dir=os.path.abspath(folder)) as scratch:
        for name in names:
            table = figures.read_table(os.path.join(folder, name))
            check_table(table, scratch, name)
