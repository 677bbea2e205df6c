import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCHES = os.path.join(ROOT, "benches", "sequencer")

# top module, its summary line, and the figures that the counts after the first add to
RUNS = [
    ("sequencer_tb", r"sequencer bench: clocks = (\d+), failures = (\d+)", ["failures"]),
    ("sequencer_reset_tb",
     r"sequencer reset test: samples = (\d+), unknown_outputs = (\d+), failures = (\d+)",
     ["unknown_outputs", "failures"]),
]


def run(command, folder, log_name):
    path = os.path.join(folder, log_name)
    with open(path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SystemExit(f"missing tool: {command[0]}")
    with open(path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        sys.stderr.write(text)
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}), log in {path}")
    return text


def count(folder, top, summary):
    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, RTL,
         os.path.join(BENCHES, f"{top}.sv")], folder, f"{top}.compile.log")
    text = run(["vvp", "-n", image], folder, f"{top}.log")

    # vvp can report a runtime error and still exit with 0
    if re.search(r"^(ERROR|FATAL|internal error)", text, re.MULTILINE):
        sys.stderr.write(text)
        raise SystemExit(f"{top}: vvp reported an error")

    found = re.findall(rf"^{summary}$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{top}: no single summary line in {top}.log")
    checked, *values = (int(group) for group in found[0])
    if checked == 0:
        raise SystemExit(f"{top}: nothing was checked")

    for line in text.splitlines():
        if line.startswith(("fail at", "unknown outputs")):
            sys.stderr.write(f"{top}: {line}\n")
    return values


def main():
    folder = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    figures = {"failures": 0, "unknown_outputs": 0}
    for top, summary, names in RUNS:
        for name, value in zip(names, count(folder, top, summary)):
            figures[name] += value
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
