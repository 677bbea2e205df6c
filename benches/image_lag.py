#!/usr/bin/env python3
"""Soft-reset image lag of one pixel over two frames, at the three corners of the rows."""

import argparse
import concurrent.futures
import os
import shutil
import sys

import crossings
import ngspice

ROOT = crossings.ROOT
DECK = os.path.join(crossings.BLOCKS, "image_lag.sp")
OUT = os.path.join(ROOT, "build", "image-lag")
CORNERS = [("tt", "tt", 27, 1.8, "nom"), ("ss_cold", "ss", 0, 1.7, "high"),
           ("ff_hot", "ff", 70, 1.9, "low")]
FIGURES = ["column_difference_full_frame_mv", "reset_level_lag_column_mv",
           "reset_level_lag_photodiode_mv", "next_frame_dark_difference_after_dark_mv",
           "next_frame_dark_difference_after_full_mv", "next_frame_ghost_output_mv",
           "next_frame_ghost_pct"]


def run(corner):
    name, process, temp, vdd, rescap = corner
    folder = os.path.join(OUT, name)
    os.makedirs(folder)

    # the typical corner is the block benches' own; the others take the kit's files
    if name == "tt":
        shutil.copy(os.path.join(crossings.BLOCKS, "corner.spice"), folder)
    else:
        with open(os.path.join(folder, "corner.spice"), "w") as handle:
            handle.write(crossings.header(process, temp, vdd, rescap))

    log = os.path.join(folder, "run.log")
    try:
        text = ngspice.run(DECK, folder, log)
        figures = ngspice.printed(text, log)
    except (ngspice.RunError, ValueError) as error:
        raise SystemExit(f"image lag at {name}: {error}")
    failure = crossings.temperature_failure(text, temp)
    missing = [figure for figure in FIGURES if figure not in figures]
    if failure or missing:
        raise SystemExit(f"image lag at {name}: {failure or 'missing ' + ', '.join(missing)}"
                         f" (see {log})")
    return name, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=[name for name, *_ in CORNERS],
                        help="run only at this corner")
    args = parser.parse_args()
    corners = [corner for corner in CORNERS if not args.corner or corner[0] in args.corner]

    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(pool.map(run, corners))
    print(f"{'figure':45s}" + "".join(f"{name:>10s}" for name, *_ in corners))
    for figure in FIGURES:
        print(f"{figure:45s}" + "".join(f"{results[name][figure]:10.1f}"
                                          for name, *_ in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
