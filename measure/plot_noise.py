"""Draw the noise by contribution from the model bench's parameter files of a sign-off run.

python3 measure/plot_noise.py [RUN_FOLDER] writes doc/noise_contributions.png. RUN_FOLDER is
the spec folder of a sign-off run (default build/signoff/nipcast/spec), which holds
model/CORNER/parameters.json and values.csv with the noise bench's totals.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DOC = os.path.join(ROOT, "doc")
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_records  # noqa: E402
from nipcast import parameters, readout  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LABELS = {"sampling_ktc": "kT/C Csig, Crst", "pixel_and_load": "pixel and load",
          "ota_sampling": "OTA at sampling",
          "ota_transfer_thermal": "OTA thermal", "ota_transfer_flicker": "OTA 1/f",
          "amplifier_reset": "amplifier reset", "cf_ktc": "Cf far plates",
          "total": "model total"}


def bench_totals(folder):
    totals = {}
    with open(os.path.join(folder, "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "noise":
                totals[row["where"].split()[0]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise SystemExit(f"{folder}/values.csv: no noise row at {', '.join(missing)}")
    return totals


def main(arguments):
    folder = arguments[0] if arguments else os.path.join(ROOT, "build", "signoff",
                                                          "nipcast", "spec")
    parts = {}
    for corner in CORNERS:
        values = parameters.read(os.path.join(folder, "model", corner, "parameters.json"))
        parts[corner] = readout.Readout(values).noise(values["noise_temp_c"] + model_records.ZERO_CELSIUS_K)
    totals = bench_totals(folder)

    names = [name for name, _ in model_records.NOISE_TERMS]
    fig, ax = plt.subplots(figsize=(7.5, 3.6))
    width = 0.26
    for index, corner in enumerate(CORNERS):
        heights = [1e6 * parts[corner][name] for name in names] + [totals[corner]]
        positions = [slot + (index - 1) * width for slot in range(len(heights))]
        ax.bar(positions, heights, width, label=corner)
    ax.axhline(model_records.NOISE_LIMIT_UV, color="black", linewidth=1, label="limit")
    ax.axhline(model_records.NOISE_STRETCH_UV, color="black", linewidth=1, linestyle="--",
               label="stretch")
    ax.set_xticks(range(len(names) + 1))
    ax.set_xticklabels([LABELS[name] for name in names] + ["noise bench"], rotation=30,
                       ha="right", fontsize=8)
    ax.set_ylabel("uV rms at 70 C, at the column")
    ax.set_ylim(0, 720)
    ax.legend(fontsize=7, ncol=5, loc="upper left")
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    path = os.path.join(DOC, "noise_contributions.png")
    fig.savefig(path, dpi=90)
    print(f"wrote {os.path.relpath(path)}")


if __name__ == "__main__":
    main(sys.argv[1:])
