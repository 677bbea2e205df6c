"""Print the figures of a Nipcast bench from the tables that its deck wrote.

Run by the sign-off tool after each run of a deck: python3 measure/bench_figures.py BENCH
reads the tables in $SIGNOFF_DIR (or the folder given as a second argument).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402
import figures  # noqa: E402

ROW1_LIGHT_V = (0.280, 0.300)
SATURATION_COLUMNS = (0, 5, 10, 15)
STARTUP_COLUMNS = 4
SETTLING_COLUMN = 15
TRANSFER_TIME = 14 * 250e-9
SETTLING_WAIT = 10e-6
DARK_LINES = 8

# A column still falling when the top plates leave VCMS hands its charge to the amplifier's
# output branches instead of the VCMS follower. A still column drifts too: photodiode leakage
# and the bus settling move a dark column by about 2 mV over the bus window at tt. A light
# that runs into the window moves its column by 100 mV or more. Only judged columns can
# refuse a run, because a saturated column creeps toward 0 V through the load's triode
# region after its light has faded (up to 10 mV at tt), which no bench light can avoid.
COLUMN_MOVE_V = 10e-3


def show_line(name, signal, reset, outputs):
    print(f"{name}: column  signal_v  reset_v  difference_mv  output_mv  error_pct")
    differences = figures.column_differences(signal, reset)
    for column, (sig, rst, diff, out, err) in enumerate(zip(
            signal, reset, differences, outputs, figures.errors_pct(differences, outputs))):
        print(f"{name}: {column:6d}  {sig:8.4f}  {rst:7.4f}  {1e3 * diff:13.2f}"
              f"  {1e3 * out:9.2f}  {err:9.3f}")


def common_offset_mv(differences, outputs, kept):
    """Mean output error of the judged columns of a row, at the output."""
    if not kept:
        raise ValueError("no column of the row is judged")
    return 1e3 * sum(outputs[k] - figures.NOMINAL_GAIN * differences[k] for k in kept) / len(kept)


def check_column_moves(table, judged):
    """Print the largest column moves and refuse a run in which a judged column is still falling.

    judged maps each line to the columns whose outputs the bench judges.
    """
    moves = [(line, column, raw, late)
             for line in judged
             for column, (raw, late) in enumerate(zip(*figures.column_moves(table, line)))]
    raw_line, raw_column, raw = max(moves, key=lambda entry: abs(entry[2]))[:3]
    late_line, late_column, _, late = max(moves, key=lambda entry: abs(entry[3]))
    print(f"largest column move on the bus: row {raw_line} column {raw_column}")
    print(f"column_move_mv = {1e3 * abs(raw):.4f}")
    print(f"largest late settling: row {late_line} column {late_column}")
    print(f"column_settling_mv = {1e3 * abs(late):.4f}")
    kept = [entry for entry in moves if entry[1] in judged[entry[0]]]
    line, column, move = max(kept, key=lambda entry: abs(entry[2]))[:3]
    print(f"judged_column_move_mv = {1e3 * abs(move):.4f}")
    if abs(move) > COLUMN_MOVE_V:
        raise ValueError(f"row {line} column {column} moves {1e3 * abs(move):.2f} mV after"
                         " the top plates leave VCMS: its light ends later than it can settle")


def readout(folder):
    edges.check(folder, "readout.txt")
    table = figures.read_table(os.path.join(folder, "readout.txt"))
    judged, gain_x, gain_y, kept_columns = [], [], [], {}
    for line in (0, 1):
        signal, reset, outputs = figures.line_samples(table, line)
        show_line(f"row{line}", signal, reset, outputs)
        differences = figures.column_differences(signal, reset)
        errors = figures.errors_pct(differences, outputs)
        kept = figures.in_scale(differences)
        if line == 1:
            low, high = ROW1_LIGHT_V
            off = [k for k, diff in enumerate(differences) if not low <= diff <= high]
            print(f"row1_columns_judged = {len(differences) - len(off)}")
            if off:
                raise ValueError(f"row 1 columns {off} lie outside the {1e3 * low:.0f} to"
                                 f" {1e3 * high:.0f} mV window,"
                                 " so the uniform full-scale row is not wholly judged")
        else:
            gain_x = [differences[k] for k in kept]
            gain_y = [outputs[k] for k in kept]
        judged += [(line, k, errors[k]) for k in kept]
        kept_columns[line] = kept
        print(f"row{line}_offset_mv = {common_offset_mv(differences, outputs, kept):.4f}")
    check_column_moves(table, kept_columns)
    index, error = figures.worst([entry[2] for entry in judged])
    line, column = judged[index][:2]
    print(f"worst column: row {line} column {column}, {error:.3f} % of full scale")
    slope, _ = figures.fit_line(gain_x, gain_y)
    start = figures.line_start(table)
    print(f"max_error_pct = {abs(error):.4f}")
    print(f"gain = {slope:.5f}")
    print(f"nl_pct = {figures.nonlinearity_pct(gain_x, gain_y):.4f}")
    print(f"power_uw = {1e6 * figures.average_power(table, start):.3f}")


def first_line(folder, name, label):
    """Table of a one-table bench, once its edges are checked; outputs and column differences of line 0."""
    edges.check(folder, name)
    table = figures.read_table(os.path.join(folder, name))
    signal, reset, outputs = figures.line_samples(table, 0)
    show_line(label, signal, reset, outputs)
    return table, outputs, figures.column_differences(signal, reset)


def dark(folder):
    edges.check(folder, "dark.txt")
    table = figures.read_table(os.path.join(folder, "dark.txt"))
    referred, errors, offsets = [], [], []
    for line in range(DARK_LINES):
        signal, reset, outputs = figures.line_samples(table, line)
        show_line(f"line{line}", signal, reset, outputs)
        differences = figures.column_differences(signal, reset)
        referred.append([out / figures.NOMINAL_GAIN for out in outputs])
        errors += figures.errors_pct(differences, outputs)
        offsets.append(common_offset_mv(differences, outputs, range(len(outputs))))
        print(f"line{line}_fpn_mv = {1e3 * figures.rms_about_mean(referred[-1]):.4f}")
    frames = [figures.frame_fpn(referred[first:first + figures.ROWS])
              for first in range(0, DARK_LINES, figures.ROWS)]
    for name, fpn in zip(("first", "second"), frames):
        print(f"fpn_{name}_frame_mv = {1e3 * fpn:.4f}")
    print(f"fpn_mv = {1e3 * max(frames):.4f}")
    means = [sum(line) / len(line) for line in referred]
    print(f"dark_mean_mv = {1e3 * sum(means) / len(means):.4f}")
    print(f"offset_mv = {sum(offsets) / len(offsets):.4f}")
    print(f"max_error_pct = {abs(figures.worst(errors)[1]):.4f}")


def saturation(folder):
    table, outputs, differences = first_line(folder, "saturation.txt", "row0")
    kept = figures.in_scale(differences)
    check_column_moves(table, {0: kept})
    print(f"columns_judged = {len(kept)}")
    if tuple(kept) != SATURATION_COLUMNS:
        raise ValueError(f"in-scale columns {kept}, not {list(SATURATION_COLUMNS)}:"
                         " the saturated columns are not saturated or a lit column is over range")
    errors = figures.errors_pct(differences, outputs)
    print(f"offset_mv = {common_offset_mv(differences, outputs, kept):.4f}")
    print(f"max_error_pct = {abs(figures.worst([errors[k] for k in kept])[1]):.4f}")


def startup(folder):
    edges.check(folder, "startup_low.txt", "startup_high.txt")
    errors = []
    for start in ("low", "high"):
        table = figures.read_table(os.path.join(folder, f"startup_{start}.txt"))
        signal, reset, outputs = figures.line_samples(table, 0, STARTUP_COLUMNS)
        show_line(f"cmfb_{start}", signal, reset, outputs)
        errors += figures.errors_pct(figures.column_differences(signal, reset), outputs)
    print(f"max_error_pct = {abs(figures.worst(errors)[1]):.4f}")


def settling(folder):
    edges.check(folder, "settling.txt")
    table = figures.read_table(os.path.join(folder, "settling.txt"))
    time = table["time"]
    level = figures.half_supply(table)
    transfer = figures.vector(table, f"xfer{SETTLING_COLUMN}")
    starts = figures.crossings(time, transfer, level, falling=False)
    if not starts:
        raise ValueError(f"column {SETTLING_COLUMN} is never transferred")
    edge = starts[0] + TRANSFER_TIME
    later = edge + SETTLING_WAIT
    held = figures.value_at(time, transfer, later)
    print(f"xfer_held_pct = {100 * held / (2 * level):.2f}")
    if held < level:
        raise ValueError("the transfer switch opened under HOLD")
    output = [p - n for p, n in zip(figures.vector(table, "outp"), figures.vector(table, "outn"))]
    at_edge = figures.value_at(time, output, edge)
    final = figures.value_at(time, output, later)
    print(f"output at the sampling edge {1e3 * at_edge:.3f} mV, 10 us later {1e3 * final:.3f} mV")
    print(f"error_mv = {1e3 * abs(at_edge - final):.4f}")


BENCHES = {"readout": readout, "dark": dark, "startup": startup, "settling": settling,
           "saturation": saturation}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: bench_figures.py {{{','.join(BENCHES)}}} [FOLDER]")
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    BENCHES[arguments[0]](folder)


if __name__ == "__main__":
    main(sys.argv[1:])
