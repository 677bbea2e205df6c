"""Draw the readout plots of the datasheet from a sign-off run's readout tables.

python3 measure/plot_readout.py [RUN_FOLDER] writes doc/readout_transfer.png,
doc/readout_error.png and doc/readout_waveform.png. RUN_FOLDER holds one folder a
corner with its readout.txt (default build/signoff/nipcast/spec/readout).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
DOC = os.path.join(os.path.dirname(HERE), "doc")
sys.path.insert(0, HERE)

import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def load(folder):
    lines = {}
    for corner in CORNERS:
        table = figures.read_table(os.path.join(folder, corner, "readout.txt"))
        lines[corner] = (table, [figures.line_samples(table, line) for line in (0, 1)])
    return lines


def finish(fig, ax, xlabel, ylabel, path, legend_size=8, columns=1):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=legend_size, ncol=columns)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def transfer(lines, path):
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=90)
    for corner, (_, samples) in lines.items():
        x, y = [], []
        for signal, reset, outputs in samples:
            x += [1e3 * d for d in figures.column_differences(signal, reset)]
            y += [1e3 * out for out in outputs]
        ax.plot(x, y, "o", markersize=3, label=corner)
    ax.plot([0, 360], [0, 720], "k:", linewidth=0.8, label="2 x difference")
    finish(fig, ax, "column difference Vrst - Vsig (mV)", "OUTP - OUTN (mV)", path)


def error(lines, path):
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=90)
    for corner, (_, samples) in lines.items():
        for line, marker in ((0, "o-"), (1, "s--")):
            signal, reset, outputs = samples[line]
            differences = figures.column_differences(signal, reset)
            errors = figures.errors_pct(differences, outputs)
            kept = figures.in_scale(differences)
            ax.plot(kept, [errors[k] for k in kept], marker, markersize=3,
                    label=f"{corner} row {line}")
    ax.axhline(1.0, color="k", linewidth=0.8)
    ax.axhline(-1.0, color="k", linewidth=0.8)
    ax.set_ylim(-1.2, 1.2)
    finish(fig, ax, "column", "error (% of 600 mV)", path, legend_size=6, columns=3)


def waveform(lines, path):
    table = lines["tt"][0]
    time = table["time"]
    start = figures.line_start(table)
    keep = [k for k, t in enumerate(time) if start <= t <= start + 100e-6]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=90)
    t_us = [1e6 * (time[k] - start) for k in keep]
    ax.plot(t_us, [table["outp"][k] for k in keep], linewidth=0.8, label="OUTP")
    ax.plot(t_us, [table["outn"][k] for k in keep], linewidth=0.8, label="OUTN")
    ax.plot(t_us, [table["col15"][k] for k in keep], linewidth=0.8, label="COL15")
    finish(fig, ax, "time from the start of row 0 (us)", "V", path)


def main(arguments):
    folder = arguments[0] if arguments else "build/signoff/nipcast/spec/readout"
    lines = load(folder)
    transfer(lines, os.path.join(DOC, "readout_transfer.png"))
    error(lines, os.path.join(DOC, "readout_error.png"))
    waveform(lines, os.path.join(DOC, "readout_waveform.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
