"""Power bench: one dark line of the whole slice, and the routed sequencer with its frame.

The analog figure is the supply energy of line 0 over its 80 us of pixels. The bench's
copy of the slice gives each block's supply pin its own net and 0 V probe, so the share
of every block is printed too. The logic's figure is the flow's power of the routed
sequencer with the activity of its own gate-level frame, weighted like every continuous
current.
"""

import os
import re
import shutil
import sys
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run as sequencer_flow  # noqa: E402
import edges  # noqa: E402
import figures  # noqa: E402
import ngspice  # noqa: E402
from slice_deck import control, head  # noqa: E402

# a whole line of 100 us over the 80 us of its 16 pixels
CONTINUOUS_WEIGHT = 1.25

# line 0 starts near 30.9 us
STOP = "132u"

# instance of the slice, and its own name for the block's supply probe
BLOCKS = {"xpixels": "pixels", "xarray": "array", "xota": "ota", "xcmfb": "cmfb",
          "xbias": "bias", "xvcms": "vcms_buffer"}
DRIVERS = "drivers"

BODY = f"""
* parameters
.param t_hold=1

* saves
.save {" ".join(f"i(v.xnipcast.vprobe_{name})" for name in list(BLOCKS.values()) + [DRIVERS])}
""" + control(STOP, "power.txt")


def probed_slice(text):
    """The slice with each block's VDD pin on a net of its own behind a 0 V source."""
    joined = re.sub(r"\n\+", " ", text)
    lines, seen = [], set()
    for line in joined.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in BLOCKS:
            net = f"vdd_{BLOCKS[name]}"
            words = [net if word.upper() == "VDD" else word for word in words]
            seen.add(name)
        elif name.startswith("xbuf_"):
            net = f"vdd_{DRIVERS}"
            words = [net if word.upper() == "VDD" else word for word in words]
            seen.add(DRIVERS)
        elif name == ".ends":
            lines += [f"vprobe_{probe} VDD vdd_{probe} 0" for probe in list(BLOCKS.values()) + [DRIVERS]]
        lines.append(" ".join(words))
    missing = (set(BLOCKS) | {DRIVERS}) - seen
    if missing:
        raise SystemExit(f"circuits/nipcast.spice: no instance {', '.join(sorted(missing))} to probe")
    return "\n".join(lines)


def write_deck(folder):
    lines = head("Nipcast power, one dark line of the whole slice with each block's supply probed")
    slice_text = lines[5]
    if ".subckt nipcast" not in slice_text:
        raise SystemExit("slice_deck.head no longer puts the slice where this bench expects it")
    lines[5] = probed_slice(slice_text)
    lines.append(BODY)
    path = os.path.join(folder, "power.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def block_power(table, start, probe):
    """A block's average power by the rule of the supply's, from its probe current."""
    matches = [name for name in table if f"vprobe_{probe}" in name]
    if len(matches) != 1:
        raise ValueError(f"no single current of probe {probe} in the table")
    share = {"time": table["time"], "vdd": table["vdd"],
             "i(vsupply)": [-value for value in table[matches[0]]]}
    return figures.average_power(share, start)


def analog(folder):
    try:
        ngspice.run(write_deck(folder), folder)
    except ngspice.RunError as error:
        raise SystemExit(str(error))
    edges.check(folder, "power.txt")
    table = figures.read_table(os.path.join(folder, "power.txt"))
    start = figures.line_start(table)
    total = figures.average_power(table, start)
    shares = {probe: block_power(table, start, probe) for probe in list(BLOCKS.values()) + [DRIVERS]}
    shares["reference current and rest"] = total - sum(shares.values())
    print(f"line 0 from {1e6 * start:.3f} us")
    print("block                          uW      %")
    for name, value in shares.items():
        print(f"{name:26s} {1e6 * value:8.3f} {100 * value / total:6.1f}")
    return total


def logic(folder):
    out = Path(folder).resolve() / "sequencer"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    try:
        sequencer_flow.flow(out)
        return sequencer_flow.power_uw(out) * 1e-6
    except (sequencer_flow.StepFailed, OSError) as error:
        raise SystemExit(f"flow: {error}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        analog_w = analog(folder)
    except ValueError as error:
        raise SystemExit(f"power table: {error}")
    logic_w = CONTINUOUS_WEIGHT * logic(folder)
    print(f"analog_uw = {1e6 * analog_w:.3f}")
    print(f"logic_uw = {1e6 * logic_w:.3f}")
    print(f"total_uw = {1e6 * (analog_w + logic_w):.3f}")


if __name__ == "__main__":
    main()
