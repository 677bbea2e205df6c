"""Figures of the Nipcast benches, computed from ngspice wrdata tables.

Every function raises ValueError on input it cannot judge, so a bench with a
missing or garbled table fails instead of printing a figure.
"""

import math

FULL_SCALE_V = 0.6
COLUMN_SWING_V = 0.3
NOMINAL_GAIN = 2.0
COLUMNS = 16
ROWS = 4

# The falling sampling gate kicks every column line for about 50 ns (10 mV in the drawn
# array), so the column level is read just ahead of the edge.
COLUMN_LEAD_S = 10e-9


def read_table(path, scale="time", short_names=True):
    """Read a wrdata table written with wr_singlescale and wr_vecnames: a list a vector.

    The first vector must be scale. A transient table (scale time) may give two rows at
    one time, and the later stands; any other scale must rise from row to row. With
    short_names, v(xnipcast.col3) is read as col3 and vsupply#branch as i(vsupply);
    without, each name is kept whole in lower case (onoise.m.xpixel.xm3.msky130...).
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = [_vector_name(word) if short_names else word.lower() for word in lines[0]]
    if names[0] != scale:
        raise ValueError(f"{path}: the first vector is {names[0]}, not {scale}")

    # 'wrdata all' lists the scale once more among the vectors
    kept = [index for index, name in enumerate(names) if index == 0 or name != scale]
    if len({names[index] for index in kept}) != len(kept):
        raise ValueError(f"{path}: repeated vector names")
    columns = {names[index]: [] for index in kept}
    steps = columns[scale]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(words[index]) for index in kept]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        if steps and values[0] < steps[-1]:
            raise ValueError(f"{path}:{number}: {scale} goes back")

        # an event at a breakpoint gives two rows at one time; the later one stands
        repeat = bool(steps) and values[0] == steps[-1]
        if repeat and scale != "time":
            raise ValueError(f"{path}:{number}: {scale} repeated")
        for index, value in zip(kept, values):
            if repeat:
                columns[names[index]][-1] = value
            else:
                columns[names[index]].append(value)
    if len(steps) < 2:
        raise ValueError(f"{path}: fewer than two {scale} points")
    return columns


def _vector_name(word):
    name = word.lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def vector(table, name):
    try:
        return table[name]
    except KeyError:
        raise ValueError(f"vector {name} is missing") from None


def crossings(time, values, level, falling):
    """Times at which values cross level, falling or rising, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if falling and before >= level > after or not falling and before <= level < after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:.4e} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def half_supply(table):
    return max(vector(table, "vdd")) / 2


def line_samples(table, line, columns=COLUMNS):
    """Column levels and outputs of the first columns of one line: signal, reset and output lists."""
    time = vector(table, "time")
    level = half_supply(table)
    transfer_level = 0.9 * max(vector(table, "vdd"))
    signal_edges = crossings(time, vector(table, "shs_bus"), level, falling=True)
    reset_edges = crossings(time, vector(table, "shr_bus"), level, falling=True)
    if len(signal_edges) <= line or len(reset_edges) <= line:
        raise ValueError(f"line {line}: its sampling edges are not in the run")
    output = [p - n for p, n in zip(vector(table, "outp"), vector(table, "outn"))]
    signal, reset, result = [], [], []
    for column in range(columns):
        column_line = vector(table, f"col{column}")
        signal.append(value_at(time, column_line, signal_edges[line] - COLUMN_LEAD_S))
        reset.append(value_at(time, column_line, reset_edges[line] - COLUMN_LEAD_S))
        # the bus taps start to open well above half supply, so the output is
        # read where the falling transfer gate passes 90 % of the supply
        transfer_ends = [edge for edge in
                         crossings(time, vector(table, f"xfer{column}"), transfer_level,
                                   falling=True)
                         if edge > reset_edges[line]]
        if not transfer_ends:
            raise ValueError(f"line {line}: transfer of column {column} does not end in the run")
        result.append(value_at(time, output, transfer_ends[0]))
    return signal, reset, result


def column_moves(table, line, columns=COLUMNS):
    """Move of each column while its top plates hang on the bus: raw and settling lists, in volts.

    The raw move runs from the falling SHS_TOP edge of the line to its falling SHS_BUS edge,
    each read just ahead of the edge. The settling move is what remains once a straight
    drift, taken from the second half of that window, is removed: 2 v(middle) - v(start) -
    v(end). A leaking photodiode drifts the column along a straight line, while a column
    still settling from its light moves in the first half.
    """
    time = vector(table, "time")
    level = half_supply(table)
    signal_edges = crossings(time, vector(table, "shs_bus"), level, falling=True)
    if len(signal_edges) <= line:
        raise ValueError(f"line {line}: its signal sampling edge is not in the run")
    end = signal_edges[line]
    leaving = [edge for edge in crossings(time, vector(table, "shs_top"), level, falling=True)
               if edge < end]
    if not leaving:
        raise ValueError(f"line {line}: the top plates never leave VCMS before the signal edge")
    start = leaving[-1]
    if line > 0 and start <= signal_edges[line - 1]:
        raise ValueError(f"line {line}: no SHS_TOP edge between the last two signal edges")
    start, end = start - COLUMN_LEAD_S, end - COLUMN_LEAD_S
    middle = (start + end) / 2
    raw, settling = [], []
    for column in range(columns):
        column_line = vector(table, f"col{column}")
        first, centre, last = (value_at(time, column_line, when) for when in (start, middle, end))
        raw.append(last - first)
        settling.append(2 * centre - first - last)
    return raw, settling


def line_start(table):
    """Start of line 0: the rise of ROW_SEL0 last before the first signal sampling edge.

    The flush selects row 0 too, so the first rise of ROW_SEL0 is not a line.
    """
    time = vector(table, "time")
    level = half_supply(table)
    edges = crossings(time, vector(table, "shs_bus"), level, falling=True)
    rises = crossings(time, vector(table, "row_sel0"), level, falling=False)
    if not edges:
        raise ValueError("no signal sampling edge in the run")
    before = [rise for rise in rises if rise < edges[0]]
    if not before:
        raise ValueError("row 0 is not selected before its signal sampling edge")
    return before[-1]


def column_differences(signal, reset):
    return [r - s for s, r in zip(signal, reset)]


def errors_pct(differences, outputs, gain=NOMINAL_GAIN):
    return [100 * (out - gain * diff) / FULL_SCALE_V for diff, out in zip(differences, outputs)]


def in_scale(differences):
    """Indices of the columns judged: a column difference of at most 300 mV."""
    return [index for index, diff in enumerate(differences) if diff <= COLUMN_SWING_V]


def worst(values):
    """Index and value of the entry of largest magnitude; the first wins a tie."""
    if not values:
        raise ValueError("no values to judge")
    index = max(range(len(values)), key=lambda k: (abs(values[k]), -k))
    return index, values[index]


def fit_line(x, y):
    """Least-squares straight line: slope and intercept."""
    count = len(x)
    if count < 2 or count != len(y):
        raise ValueError("a line fit needs two or more pairs")
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise ValueError("a line fit needs two distinct x values")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(x, y):
    slope, intercept = fit_line(x, y)
    residues = [b - (slope * a + intercept) for a, b in zip(x, y)]
    return 100 * abs(worst(residues)[1]) / FULL_SCALE_V


def rms_about_mean(values):
    if len(values) < 2:
        raise ValueError("an rms over columns needs two or more columns")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def frame_fpn(lines):
    """Column FPN of a frame: rms over the columns of each column's mean over the lines given.

    lines holds one list of column levels per row of the frame, all of one length.
    """
    if not lines or len({len(line) for line in lines}) != 1:
        raise ValueError("a frame needs one or more lines of equal length")
    means = [sum(column) / len(column) for column in zip(*lines)]
    return rms_about_mean(means)


def average_power(table, start, line_time=100e-6, pixel_time=80e-6):
    """Energy from the supply over one line, divided by the time of its 16 pixels."""
    time = vector(table, "time")
    if not (time[0] <= start and start + line_time <= time[-1]):
        raise ValueError("the line for the power figure is not wholly in the run")
    supply = vector(table, "vdd")
    current = vector(table, "i(vsupply)")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        low, high = max(left, start), min(right, start + line_time)
        if high <= low:
            continue
        power_left = -supply[index - 1] * current[index - 1]
        power_right = -supply[index] * current[index]
        energy += (power_left + power_right) / 2 * (high - low)
    return energy / pixel_time


def sample_statistics(values):
    """Mean, standard deviation (n - 1) and the value of largest magnitude."""
    if len(values) < 2:
        raise ValueError("statistics over samples need two or more samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, worst(values)[1]
