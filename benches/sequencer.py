import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "sequencer")
RTL = [os.path.join(ROOT, "rtl", "sequencer.sv")]
COSIM_DECK = os.path.join(ROOT, "benches", "blocks", "sequencer_cosim.sp")

sys.path[:0] = [BENCHES, os.path.join(ROOT, "measure")]
import figures  # noqa: E402
import ngspice  # noqa: E402
import timing_table  # noqa: E402

# clocks in the table that the testbenches read, past the two frames of the longest run
TABLE_CLOCKS = 3400

# top module, its summary line, and the figures that the counts after the first add to
RUNS = [
    ("sequencer_tb", r"sequencer bench: clocks = (\d+), failures = (\d+)", ["failures"]),
    ("sequencer_reset_tb",
     r"sequencer reset test: samples = (\d+), releases = \d+, counted at the other edge = \d+,"
     r" unknown_outputs = (\d+), failures = (\d+)",
     ["unknown_outputs", "failures"]),
]

# An output edge of the cosimulation more than this from its CLK edge in the table is a
# failure. The bridges and kit buffers give about a nanosecond, and a whole clock or a
# half clock is 250 or 125 ns.
EDGE_TOLERANCE_NS = 5.0

# cosimulation lines, in the order of timing_table.OUTPUTS
COSIM_LINES = ([f"row_sel{row}" for row in (3, 2, 1, 0)] + [f"row_rst{row}" for row in (3, 2, 1, 0)]
               + ["load_en", "vcms_en", "shs_top", "shs_bus", "shs", "shr_top", "shr_bus", "shr"]
               + [f"xfer{column}" for column in range(15, -1, -1)]
               + ["amp_rst", "fb", "fb_n", "cfr", "pha", "phb", "smp", "smp_rst"])


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    path = os.path.join(folder, log_name)
    with open(path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError(f"missing tool: {command[0]}") from None
    with open(path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        sys.stderr.write(text[-4000:])
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), log in {path}")
    return text


def simulate(folder, top, summary, netlist=RTL, defines=(), log_prefix=""):
    """Counts of one testbench's summary line, after the first."""
    image = os.path.join(folder, f"{log_prefix}{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", *defines, "-I", BENCHES, "-s", top, "-o", image, *netlist,
         os.path.join(BENCHES, f"{top}.sv")], folder, f"{log_prefix}{top}.compile.log")
    text = run(["vvp", "-n", image, f"+table={os.path.join(folder, 'timing_table.txt')}"],
               folder, f"{log_prefix}{top}.log")

    # vvp can report a runtime error and still exit with 0
    if re.search(r"^(ERROR|FATAL|internal error)", text, re.MULTILINE):
        sys.stderr.write(text[-4000:])
        raise BenchError(f"{top}: vvp reported an error")

    found = re.findall(rf"^{summary}$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{top}: no single summary line in {log_prefix}{top}.log")
    checked, *values = (int(group) for group in found[0])
    if checked == 0:
        raise BenchError(f"{top}: nothing was checked")

    for line in text.splitlines():
        if line.startswith(("fail at", "unknown outputs")):
            sys.stderr.write(f"{log_prefix}{top}: {line}\n")
    return values


def write_table(folder):
    timing = timing_table.Timing()
    timing.write(os.path.join(folder, "timing_table.txt"), TABLE_CLOCKS)
    return timing


# cosimulation edges against the table

def cosim_run(folder):
    image = os.path.join(folder, "sequencer_cosim.vvp")
    run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_cosim", "-o", image, *RTL,
         os.path.join(ROOT, "rtl", "sequencer_cosim.sv")], folder, "sequencer_cosim.compile.log")

    # the deck names the image that make builds; the run takes its own
    with open(COSIM_DECK) as handle:
        deck = handle.read()
    if deck.count('"../../build/sequencer.vvp"') != 1:
        raise BenchError("the cosimulation deck does not name ../../build/sequencer.vvp once")
    deck = deck.replace('"../../build/sequencer.vvp"', f'"{image}"')
    path = os.path.join(folder, "sequencer_cosim.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        ngspice.run(path, folder, os.path.join(folder, "sequencer_cosim.log"))
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    try:
        return figures.read_table(os.path.join(folder, "sequencer_cosim.txt"))
    except (OSError, ValueError) as error:
        raise BenchError(f"cosimulation table: {error}") from None


def crossings(table, name, level, after):
    time, values = table["time"], figures.vector(table, name)
    found = [(when, True) for when in figures.crossings(time, values, level, falling=False)]
    found += [(when, False) for when in figures.crossings(time, values, level, falling=True)]
    return sorted(edge for edge in found if edge[0] > after)


def cosim_edges(timing, table):
    """Edges compared, failures, and the worst distance from the table in ns."""
    level = max(figures.vector(table, "vdd")) / 2
    releases = [when for when, rising in crossings(table, "rst_n_a", level, 0.0) if rising]
    if len(releases) != 1:
        raise BenchError(f"the cosimulation releases RST_N {len(releases)} times, not once")
    release = releases[0]
    if min(abs(when - release) for when, rising in crossings(table, "clk", level, 0.0) if rising) < 10e-9:
        raise BenchError("the cosimulation releases RST_N next to a rising CLK edge")

    # CLK edges that start each counted clock, and the falling edge in its middle
    holds = crossings(table, "hold_a", level, 0.0)
    clock_edges = crossings(table, "clk", level, release)
    starts, middles = [release], [None]
    held_from = None
    for index, (when, rising) in enumerate(clock_edges):
        if not rising:
            continue
        if any(hold_rise < when for hold_rise, up in holds if up):
            held_from = when
            break
        starts.append(when)
        falling = [edge for edge, up in clock_edges[index:] if not up]
        middles.append(falling[0] if falling else None)
    if held_from is None:
        raise BenchError("the cosimulation never samples HOLD high")
    counted = len(starts)

    def time_of(clock):
        whole = int(clock)
        return starts[whole] if clock == whole else middles[whole]

    expected = timing.edges(counted)
    first, _ = timing.levels(1)
    compared, failures, worst = 0, 0, 0.0
    time = table["time"]
    for bit, (output, line) in enumerate(zip(timing_table.OUTPUTS, COSIM_LINES)):
        values = figures.vector(table, line)
        start_level = figures.value_at(time, values, release) > level
        if start_level != bool(first[0][bit]):
            failures += 1
            sys.stderr.write(f"cosimulation: {output} is {'high' if start_level else 'low'} at the release\n")
        seen = crossings(table, line, level, release)
        want = [(time_of(clock), rising) for clock, rising in expected[output] if clock >= 1]
        if len(seen) != len(want) or any(a[1] != b[1] for a, b in zip(seen, want)) or None in (w for w, _ in want):
            failures += 1
            sys.stderr.write(f"cosimulation: {output} has {len(seen)} edges, the table {len(want)}\n")
            continue
        for (when, rising), (due, _) in zip(seen, want):
            compared += 1
            distance = abs(when - due) * 1e9
            worst = max(worst, distance)
            if distance > EDGE_TOLERANCE_NS:
                failures += 1
                sys.stderr.write(f"cosimulation: {output} {'rises' if rising else 'falls'} at "
                                 f"{when * 1e6:.4f} us, the table at {due * 1e6:.4f} us\n")
    if compared == 0:
        raise BenchError("the cosimulation compared no edge")
    return compared, failures, worst


def main():
    folder = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    try:
        timing = write_table(folder)
        found = {"failures": 0, "unknown_outputs": 0}
        for top, summary, names in RUNS:
            for name, value in zip(names, simulate(folder, top, summary)):
                found[name] += value
        compared, failures, worst = cosim_edges(timing, cosim_run(folder))
    except (BenchError, timing_table.TableError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    found["cosim_edges"] = compared
    found["cosim_edge_failures"] = failures
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"cosim_worst_edge_ns = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
