#!/usr/bin/env python3
"""Block benches, slice stability and slice noise at the corner crossings."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import ngspice  # noqa: E402

BLOCKS = os.path.join(ROOT, "benches", "blocks")
OUT = os.path.join(ROOT, "build", "crossings")
CONFIG = os.path.join(ROOT, "signoff", "nipcast.toml")
LIMITS = os.path.join(ROOT, "signoff", "nipcast.limits.toml")
DOC = os.path.join(ROOT, "doc", "crossings.rst")
WORKERS = 3


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str


CROSSINGS = [
    Crossing("ss_0c_1v7_rc_high", "ss", 0, 1.7, "high"),
    Crossing("ss_0c_1v7_rc_low", "ss", 0, 1.7, "low"),
    Crossing("ff_70c_1v7_rc_low", "ff", 70, 1.7, "low"),
    Crossing("ff_70c_1v9_rc_high", "ff", 70, 1.9, "high"),
]


@dataclass(frozen=True)
class Figure:
    bench: str
    block: str
    name: str
    unit: str
    low: float = None
    high: float = None
    source: str = ""

    def limit_text(self):
        if self.low is None and self.high is None:
            return "no limit"
        parts = []
        if self.low is not None:
            parts.append(f"{self.low:g} {self.unit} min")
        if self.high is not None:
            parts.append(f"{self.high:g} {self.unit} max")
        return " and ".join(parts) + f" ({self.source})"

    def judge(self, value):
        if self.low is None and self.high is None:
            return "no limit"
        if self.low is not None and value < self.low:
            return "not met"
        if self.high is not None and value > self.high:
            return "not met"
        return "met"


OTA_TABLE = "OTA table, target"
RESET_TARGET = "offset-compensated reset, target"
VCMS_TARGET = "VCMS follower started one clock ahead, target"
COLUMN_PATH = "pixel3t, column_load, sc_array, vcms_buffer, ota, cmfb, bias"
VCMS_STEP = "vcms_buffer, bias, ota, cmfb, sc_array"

FIGURES = [
    Figure("ota_ac", "ota", "dc_gain_db", "dB", low=70, source=OTA_TABLE),
    Figure("ota_ac", "ota", "dc_gain_fs_db", "dB"),
    Figure("ota_ac", "ota", "ugf_mhz", "MHz", low=2, source=OTA_TABLE),
    Figure("ota_ac", "ota", "phase_margin_deg", "deg", low=60, source=OTA_TABLE),
    Figure("ota_ac", "ota", "tail_vsd_v", "V", low=0.25, source=OTA_TABLE),
    Figure("ota_ac", "ota", "sat_margin_v", "V"),
    Figure("ota_ac", "ota", "sat_margin_fs_v", "V"),
    Figure("ota_ac", "ota", "gm_pair_us", "uS"),
    Figure("ota_ac", "ota", "gm_sinks_us", "uS"),
    Figure("cmfb_startup", "cmfb", "out_cm_error_mv", "mV"),
    Figure("cmfb_startup", "cmfb", "out_cm_error_10_low_mv", "mV"),
    Figure("cmfb_startup", "cmfb", "out_cm_error_10_high_mv", "mV"),
    Figure("column_path", COLUMN_PATH, "dark_err_mv", "mV"),
    Figure("column_path", COLUMN_PATH, "full_err_mv", "mV"),
    Figure("vcms_step", VCMS_STEP, "vcm_start_mv", "mV", high=0.1, source=VCMS_TARGET),
    Figure("vcms_step", VCMS_STEP, "vcms_start_mv", "mV", high=0.1, source=VCMS_TARGET),
    Figure("vcms_step", VCMS_STEP, "vcm_start_bus_mv", "mV"),
    Figure("vcms_step", VCMS_STEP, "vcm_kick_mv", "mV"),
    Figure("vcms_step", VCMS_STEP, "vcms_residue_mv", "mV"),
    Figure("vcms_step", VCMS_STEP, "vcms_offset_mv", "mV"),
    Figure("reset_loop", "ota, cmfb, sc_array", "busp_settling_mv", "mV", high=0.1,
           source=RESET_TARGET),
    Figure("reset_loop", "ota, cmfb, sc_array", "diff_settling_mv", "mV", high=0.1,
           source=RESET_TARGET),
    Figure("reset_loop", "ota, cmfb, sc_array", "step_mv", "mV"),
    Figure("reset_loop", "ota, cmfb, sc_array", "bus_cm_v", "V"),
    Figure("reset_loop", "ota, cmfb, sc_array", "busp_final_drift_mv", "mV"),
]

BLOCK_BENCHES = ["ota_ac", "cmfb_startup", "column_path", "vcms_step", "reset_loop"]

# specification rows judged by signoff
SLICE_ROWS = [
    ("stability", "pm_diff"),
    ("stability", "pm_cmfb"),
    ("noise", "noise"),
    ("noise", "noise_stretch"),
]
SLICE_BLOCK = "slice"


@dataclass
class Result:
    bench: str
    crossing: str
    block: str
    figure: str
    value: str = ""
    limit: str = ""
    verdict: str = ""


@dataclass
class Run:
    bench: str
    crossing: Crossing
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    failure: str = ""


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    folder = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(folder):
        raise SystemExit(f"no sky130A model folder at {folder}")
    return folder


def header(process, temp, vdd, rescap):
    kit = kit_folder()
    models = [f"continuous/parameters_fet_{process}.spice",
              f"continuous/parameters_res_{rescap}.spice",
              f"continuous/parameters_cap_{rescap}.spice"]
    models += [f"continuous/models_{kind}.spice"
               for kind in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]]
    models += [f"corners/{process}.spice",
               f"corners/{process}/specialized_cells.spice",
               f"rescap/res_{rescap}__cap_{rescap}.spice",
               f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {process}, {vdd:g} V, {temp:g} C, res {rescap}, cap {rescap}"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    for model in models:
        path = os.path.join(kit, model)
        if not os.path.isfile(path):
            raise SystemExit(f"kit model file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def temperature_failure(text, temp):
    """Why a log that ran at another temperature than temp is void, or ''."""
    temps = {float(match.group(1)) for match in TEMP_LINE.finditer(text)}
    if temps != {float(temp)}:
        return (f"analyses ran at {sorted(temps)} C, not {temp:g} C, "
                "so the corner include was not used")
    return ""


def run_block(bench, crossing):
    run = Run(bench, crossing)
    folder = os.path.join(OUT, crossing.name, bench)
    os.makedirs(folder)

    # ngspice resolves a relative include in the working directory before the deck's
    # folder, so this corner.spice stands in for benches/blocks/corner.spice
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(header(crossing.process, crossing.temp, crossing.vdd, crossing.rescap))

    deck = os.path.join(BLOCKS, bench + ".sp")
    log = os.path.join(folder, "run.log")
    start = time.monotonic()
    try:
        text = ngspice.run(deck, folder, log)
    except ngspice.RunError as error:
        run.failure = f"ngspice: {error.reason}"
        return run
    finally:
        run.seconds = time.monotonic() - start
    run.failure = temperature_failure(text, crossing.temp)
    try:
        run.figures = ngspice.printed(text, log)
    except ValueError as error:
        run.failure = run.failure or str(error)
    return run


def block_results(runs):
    results = []
    for figure in FIGURES:
        for crossing in CROSSINGS:
            run = runs.get((figure.bench, crossing.name))
            if run is None:
                continue
            result = Result(figure.bench, crossing.name, figure.block, figure.name,
                            limit=figure.limit_text())
            value = run.figures.get(figure.name)
            if run.failure:
                result.verdict = f"not run: {run.failure}"
            elif value is None:
                result.verdict = "not run: the bench printed no value"
            else:
                result.value = f"{value:.4g} {figure.unit}"
                result.verdict = figure.judge(value)
            results.append(result)
    return results


def write_config():
    with open(CONFIG) as handle:
        text = handle.read()
    text += "\n# crossings, run outside CI by benches/crossings.py\n"
    for crossing in CROSSINGS:
        text += (f'\n[[corner]]\nname = "{crossing.name}"\nprocess = "{crossing.process}"\n'
                 f"vdd = {crossing.vdd}\ntemp = {crossing.temp:g}\n"
                 f'res = "{crossing.rescap}"\ncap = "{crossing.rescap}"\n')
    path = os.path.join(OUT, "nipcast_crossings.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def spec_of(row):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec["name"] == row:
            return spec
    raise SystemExit(f"row {row} is not in {LIMITS}")


def limit_of(row):
    spec = spec_of(row)
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} {unit} min")
    if "max" in spec:
        parts.append(f"{spec['max']:g} {unit} max")
    notes = ["specification"]
    notes += [f"at {key} = {value}" for key, value in spec.get("at", {}).items()]
    if spec.get("stretch"):
        notes.append("stretch")
    return " and ".join(parts) + f" ({', '.join(notes)})"


ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
VALUE_TEXT = re.compile(r"^([-+0-9.eE]+ \S+) \(([^)]*)\)")
NGSPICE_TEXT = re.compile(r"ngspice: (.*?)(?:; see |$)")
WHERE_TEXT = re.compile(r"(?:\)|value:) at (\w+(?: temp=[^\s;,]+)?)")


def run_slice(config, crossing, timings):
    folder = os.path.join(OUT, crossing.name, "signoff")
    command = ["signoff", "sim", config, "stability", "noise", "--corner", crossing.name,
               "--out", folder, "-j", "2"]
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    timings.append(("stability and noise (signoff sim, two runs at once)", crossing.name,
                    time.monotonic() - start))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(OUT, crossing.name, "signoff.log"), "w") as handle:
        handle.write(completed.stdout + completed.stderr)

    verdicts = {}
    for line in completed.stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            verdicts[match.group(1)] = (match.group(2), match.group(3))

    results = []
    for bench, row in SLICE_ROWS:
        result = Result(bench, crossing.name, SLICE_BLOCK, row, limit=limit_of(row))
        if row not in verdicts:
            result.verdict = ("not run: signoff gave no verdict for the row "
                              f"(exit status {completed.returncode})")
        else:
            status, detail = verdicts[row]
            value = VALUE_TEXT.match(detail)
            if value:
                result.value = value.group(1)
            where = WHERE_TEXT.search(detail)
            if where:
                result.crossing = where.group(1)
            if status.startswith("met"):
                result.verdict = "met"
            elif status.startswith("missed"):
                result.verdict = "not met"
            else:
                message = NGSPICE_TEXT.search(detail)
                if message:
                    result.verdict = f"not run: ngspice stopped the deck ({message.group(1)})"
                else:
                    result.verdict = f"not run: {status}, {detail.split('; see ')[0][:200]}"
            if spec_of(row).get("stretch"):
                result.verdict += " (stretch, gates nothing)"
        results.append(result)
    return results


def slice_results(timings):
    config = write_config()
    check = subprocess.run(["signoff", "validate", config], cwd=ROOT, capture_output=True,
                           text=True)
    if check.returncode != 0:
        reason = "signoff validate refused the crossing configuration: " + \
            (check.stdout + check.stderr).strip()[:200]
        return [Result(bench, crossing.name, SLICE_BLOCK, row, limit=limit_of(row),
                       verdict=f"not run: {reason}")
                for crossing in CROSSINGS for bench, row in SLICE_ROWS]
    results = []
    for crossing in CROSSINGS:
        results += run_slice(config, crossing, timings)
    return results


def table(headings, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def summary(results, verdict):
    crossings = {}
    for result in results:
        if result.verdict.startswith(verdict):
            crossings.setdefault(f"{result.bench}.{result.figure}", []).append(result.crossing)
    if not crossings:
        return "none"
    parts = []
    for name, where in crossings.items():
        if len(where) == len(CROSSINGS):
            parts.append(f"{name} at every crossing")
        else:
            parts.append(f"{name} at {', '.join(where)}")
    return "; ".join(parts)


def write_doc(results, timings):
    crossing_rows = [[crossing.name, crossing.process, f"{crossing.temp:g}", f"{crossing.vdd:g}",
                      crossing.rescap] for crossing in CROSSINGS]
    result_rows = [[result.block, result.bench, result.crossing, result.figure, result.value,
                    result.limit, result.verdict] for result in results]
    time_rows = [[bench, crossing, f"{seconds:.0f}"] for bench, crossing, seconds in timings]
    missed = summary(results, "not met")
    not_run = summary(results, "not run")

    crossing_table = table(["Crossing", "Process", "Temperature (C)", "Supply (V)", "Res and cap"],
                           crossing_rows, "30 15 20 15 20")
    text = f"""Corner crossings
================

The locked corners ss_cold and ff_hot move process, supply, temperature and the
passives together. The crossings below take them apart: slow and cold with the
passives at either end, and fast and hot at low supply, with the passives against
the transistors. The shortest bench of each block and the stability and noise
benches of the slice are run once at each crossing, outside CI, before the corners
are taken as closed. The first crossing has the conditions of ss_cold and is run
with the others, so that the block benches see it too.

This page is generated by ``make crossings`` (benches/crossings.py) from the runs of
that command, and is rewritten at every run. The block benches simulate the schematics
(transistor level with estimated wire loads). The stability and noise benches run through
``signoff sim`` on the slice with sc_array extracted from its layout, as in sign-off. Each
run leaves its inputs and log in build/crossings/CROSSING/BENCH, or in
build/crossings/CROSSING/signoff for the stability and noise benches.

{crossing_table}
Running the benches
-------------------

Each block bench under benches/blocks includes ``corner.spice``, which sets the
models, the temperature and the supply parameter ``vdd``. In benches/blocks that
file holds the typical corner used by ``make block-NAME``. benches/crossings.py
runs each bench in a folder of its own under build/crossings, next to a
corner.spice written in the form of the sign-off header (the kit's model files of
the process and the res and cap corner, ``.temp`` and ``.param vdd``), and it
voids a run whose analyses report another temperature. The stability and noise benches run through
``signoff sim`` on a copy of signoff/nipcast.toml under build/crossings that adds
one corner for each crossing. The noise row holds at 70 C, so its runs take the
process, supply and passives of the crossing at 70 C.

Targets come from the OTA table of the architecture (DC gain, unity-gain
frequency, phase margin and tail source-drain voltage, applied at every crossing)
and from the offset-compensated reset, whose buses must settle to well under
0.1 mV by the sampling edges, judged here as at most 0.1 mV. The ota_ac phase
margin is that of the open-loop gain at its own unity-gain frequency. The
reset_loop bench reads the buses at the opening edge of SHS_BUS and compares them
with a run whose bus phase, and the phase b of the CMFB with it, is held 50 clocks
longer, and busp_final_drift_mv is the change over the last 8 of those clocks.
Limits of the stability and noise rows are the specification's and are judged by
``signoff sim``. A figure that a bench prints with no stated limit is listed with
none. The column_path and vcms_step benches run the slice's own amplifier, cmfb
and bias around the blocks under test. vcms_step starts the VCMS follower one clock
before the line and holds VCM and VCMS, where the top plates leave VCMS, against a run
that starts it 15 us ahead, judged as at most 0.1 mV.

Results
-------

"""
    text += table(["Block", "Bench", "Crossing", "Figure", "Value", "Limit or target", "Met"],
                  result_rows, "14 10 14 14 10 18 20")
    text += f"\nNot met: {missed}.\n\nNot run: {not_run}.\n\n"
    text += "Run times\n---------\n\n"
    text += ("Wall-clock seconds of each run, at most three ngspice runs at once, one thread "
             "each.\n\n")
    text += table(["Bench", "Crossing", "Seconds"], time_rows, "50 30 20")
    with open(DOC, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BLOCK_BENCHES,
                        help="run only this block bench, no slice benches and no page")
    parser.add_argument("--crossing", action="append",
                        choices=[crossing.name for crossing in CROSSINGS],
                        help="run only at this crossing, no page")
    args = parser.parse_args()
    partial = bool(args.bench or args.crossing)
    benches = args.bench or BLOCK_BENCHES
    crossings = [crossing for crossing in CROSSINGS
                 if not args.crossing or crossing.name in args.crossing]

    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)
    kit_folder()

    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(lambda job: run_block(*job), jobs):
            runs[(run.bench, run.crossing.name)] = run
            state = run.failure or "ran"
            print(f"{run.bench} at {run.crossing.name}: {state}, {run.seconds:.0f} s", flush=True)
    timings = [(run.bench, run.crossing.name, run.seconds) for run in runs.values()]
    results = block_results(runs)

    if not partial:
        results += slice_results(timings)

    for result in results:
        print(f"{result.bench}.{result.figure} at {result.crossing}: {result.value or '-'}, "
              f"{result.verdict}")
    if not partial:
        write_doc(results, timings)
        print(f"wrote {os.path.relpath(DOC, ROOT)}")
    missed = [result for result in results
              if result.verdict.startswith("not met") and "stretch" not in result.verdict]
    not_run = [result for result in results if result.verdict.startswith("not run")]
    print(f"{len(results)} figures: {len(missed)} not met, {len(not_run)} not run")
    return 1 if missed or not_run else 0


if __name__ == "__main__":
    sys.exit(main())
