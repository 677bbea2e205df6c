#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sequencer as sequencer_bench  # noqa: E402

FLOW = ROOT / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LIBRARY = KIT / "libs.ref/sky130_fd_sc_hd/lib"
CELL_MODELS = KIT / "libs.ref/sky130_fd_sc_hd/verilog"
RCX_RULES = KIT / "libs.tech/openlane"

# Liberty and extraction rules of each corner, the typical one for power alone
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "rules.openrcx.sky130A.nom.calibre"),
}

SESSION = """\
read_liberty {library}
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
puts "check_setup:"
check_setup -verbose
puts "check_setup end"
{body}
"""

TIMING = """\
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3
"""

POWER = """\
read_vcd -scope frame_tb/dut {vcd}
report_activity_annotation
report_power -digits 4
puts "pf: [sta::format_capacitance 1e-12 3]"
report_net -digits 5 clk
puts "clock period: [[sta::find_clock clk] period]"
"""


class StepFailed(Exception):
    pass


def run(step, command, log, cwd=None, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise StepFailed(f"{step} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def only(step, pattern, text, flags=0):
    found = re.findall(pattern, text, re.MULTILINE | flags)
    if len(found) != 1:
        raise StepFailed(f"{step}: expected one match of '{pattern}', found {len(found)}")
    return found[0]


def number(step, value):
    try:
        figure = float(value)
    except ValueError:
        figure = math.nan
    if not math.isfinite(figure):
        raise StepFailed(f"{step}: '{value}' is not a finite number")
    return figure


def openroad(step, out, library, rules, body):
    script = out / f"{step}.tcl"
    script.write_text(SESSION.format(
        library=LIBRARY / library,
        odb=out / "orfs/results/sky130hd/sequencer/base/6_final.odb",
        rules=RCX_RULES / rules,
        spef=out / f"{step}.spef",
        sdc=FLOW / "constraint.sdc",
        body=body,
    ))
    text = run(step, ["openroad", "-no_init", "-exit", str(script)], out / f"{step}.log", cwd=out)
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise StepFailed(f"{step}: error in {out / f'{step}.log'}")

    # check_setup prints nothing when every path is clocked and constrained
    findings = only(step, r"^check_setup:\n(.*?)^check_setup end$", text, re.DOTALL)
    if findings.strip():
        raise StepFailed(f"{step}: check_setup: {findings.strip()}")
    return text


def flow(out):
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    flow_home = Path(env.get("FLOW_HOME") or "/nonexistent")
    if not (flow_home / "Makefile").is_file():
        raise StepFailed("FLOW_HOME does not hold the ORFS Makefile")

    # Make runs in the run folder, because the tools write scratch files (the extractor's
    # totCap) into their working directory.
    run("orfs", ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                 f"WORK_HOME={out / 'orfs'}", "finish"], out / "orfs.log", cwd=out, env=env)


def route_violations(out):
    report = out / "orfs/reports/sky130hd/sequencer/base/5_route_drc.rpt"
    log = out / "orfs/logs/sky130hd/sequencer/base/5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise StepFailed("the detailed router left no report or log")

    # the router's last count must agree with the entries of its report
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise StepFailed(f"no violation count in {log}")
    entries = len(re.findall(r"^violation type:", report.read_text(errors="replace"), re.MULTILINE))
    if entries != int(counts[-1]):
        raise StepFailed(f"{report} lists {entries} violations, the router's log {counts[-1]}")
    return entries


# the routed netlist over the kit's functional cell models, one time unit a cell
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def gate_netlist(out):
    return [str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
            str(out / "orfs/results/sky130hd/sequencer/base/6_final.v")]


def gate_failures(out):
    """The sequencer bench's testbench and reset test on the routed netlist.

    Failures and unknown output bits of both add up, so an output that the netlist
    leaves unknown counts as well.
    """
    try:
        sequencer_bench.write_table(str(out))
        total = 0
        for top, summary, _ in sequencer_bench.RUNS:
            total += sum(sequencer_bench.simulate(str(out), top, summary, gate_netlist(out), GATE_DEFINES,
                                                  log_prefix="gate_"))
    except (sequencer_bench.BenchError, sequencer_bench.timing_table.TableError) as error:
        raise StepFailed(f"gate-level bench: {error}") from None
    return total


def frame(out):
    simulation = out / "frame.vvp"
    run("frame build", ["iverilog", "-g2012", *GATE_DEFINES, "-s", "frame_tb", "-o", str(simulation),
                        *gate_netlist(out), str(FLOW / "frame_tb.sv")],
        out / "frame_build.log")
    text = run("frame", ["vvp", "-n", str(simulation)], out / "frame.log", cwd=out)
    only("frame", r"^frame: (\d+) clocks$", text)
    vcd = out / "frame.vcd"
    if not vcd.is_file():
        raise StepFailed("the frame simulation wrote no VCD")
    return vcd


def power_uw(out):
    """Power of the routed sequencer at the typical corner, with the activity of one frame."""
    vcd = frame(out)
    library, rules = CORNERS["typical"]
    text = openroad("power", out, library, rules, POWER.format(vcd=vcd))
    unannotated = int(only("power", r"^unannotated\s+(\d+)$", text))
    if unannotated:
        raise StepFailed(f"power: {unannotated} pins have no activity from the frame")
    total = number("power", only("power", r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", text))

    # The clock port drives the gates and the free registers without a buffer, so the
    # charge of its net, C V^2 f, is counted here. The report lists no driver for it.
    if only("power", r"^pf: (\S+)$", text) != "1.000":
        raise StepFailed("power: capacitance is not reported in pF")
    load = number("power", only("power", r"^ Total capacitance: (?:\S+-)?(\S+)$", text)) * 1e-12
    period = number("power", only("power", r"^clock period: (\S+)$", text))
    volts, hundredths = only("power", r"_(\d)v(\d\d)\.lib$", library)
    supply = int(volts) + int(hundredths) / 100
    return (total + load * supply ** 2 / period) * 1e6


def main():
    base = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))

    # a fresh folder, so that nothing of an earlier run is read
    out = base.resolve() / "sequencer"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    figures = {}
    try:
        flow(out)

        for corner in ("slow", "fast"):
            library, rules = CORNERS[corner]
            text = openroad(f"timing_{corner}", out, library, rules, TIMING)
            figures[f"setup_slack_{corner}_ns"] = number(corner, only(corner, r"^worst slack max (\S+)$", text))
            figures[f"hold_slack_{corner}_ns"] = number(corner, only(corner, r"^worst slack min (\S+)$", text))

        figures["route_violations"] = route_violations(out)
        figures["gate_failures"] = gate_failures(out)

        figures["power_uw"] = power_uw(out)
    except (StepFailed, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "route_violations", "gate_failures", "power_uw"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
