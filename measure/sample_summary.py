"""Table of the figures of a mismatch run: python3 measure/sample_summary.py FOLDER BENCH FIGURE...

FOLDER is the --out folder of `signoff sim ... --samples N`. Each sample's figures are read
from the post.log of its run, which holds figures and plain text alone, or from the ngspice
log run.log for figures that the deck prints itself.
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import figures  # noqa: E402
import ngspice  # noqa: E402


def sample_runs(folder, bench):
    runs = glob.glob(os.path.join(folder, "spec", bench, "*_sample_*"))
    numbered = []
    for run in runs:
        match = re.search(r"_sample_(\d+)$", run)
        if match:
            numbered.append((int(match.group(1)), run))
    if not numbered:
        raise SystemExit(f"no sample runs of {bench} under {folder}")
    return sorted(numbered)


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: sample_summary.py FOLDER BENCH FIGURE...")
    folder, bench, names = arguments[0], arguments[1], arguments[2:]
    rows = []
    for number, run in sample_runs(folder, bench):
        printed = {}
        for log, figures_only in (("run.log", False), ("post.log", True)):
            path = os.path.join(run, log)
            if os.path.exists(path):
                printed.update(ngspice.read_printed(path, figures_only))
        missing = [name for name in names if name not in printed]
        if missing:
            raise SystemExit(f"sample {number}: {', '.join(missing)} not printed in {run}")
        rows.append((number, [printed[name] for name in names]))
    print("| sample | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for number, values in rows:
        print(f"| {number} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    for label, index in (("mean", 0), ("sigma", 1), ("worst", 2)):
        cells = [figures.sample_statistics([values[k] for _, values in rows])[index]
                 for k in range(len(names))]
        print(f"| {label} | " + " | ".join(f"{value:.4g}" for value in cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
