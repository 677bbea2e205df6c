"""Start-up bench: power-up with the CMFB charge at each rail, first columns of row 0.

The sequencer runs in Icarus through d_cosim, which cannot be restarted inside
one ngspice process, so each start is a deck and a process of its own.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import bench_figures  # noqa: E402
import ngspice  # noqa: E402
from slice_deck import control, head  # noqa: E402

STARTS = {"low": "0", "high": "{vdd}"}

BODY = """
* parameters
.param t_hold=1

* light on the first four columns of row 0
xlight0 pd0 xnipcast.col0 light start=31.15u drop={{0.05 * full_scale_drop}}
xlight1 pd1 xnipcast.col1 light start=31.15u drop={{0.35 * full_scale_drop}}
xlight2 pd2 xnipcast.col2 light start=31.15u drop={{0.65 * full_scale_drop}}
xlight3 pd3 xnipcast.col3 light start=31.15u drop={{0.95 * full_scale_drop}}

* stored charge of the common-mode feedback at one rail
.ic v(xnipcast.cmfb)={level} v(xnipcast.xcmfb.rbp)={level} v(xnipcast.xcmfb.rbn)={level}
"""


def write_deck(folder, start, level):
    lines = head(f"Nipcast start-up with the CMFB charge at the {start} rail")
    lines.append(BODY.format(level=level))
    lines.append(control("71u", f"startup_{start}.txt"))
    path = os.path.join(folder, f"startup_{start}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def main():
    folder = os.environ["SIGNOFF_DIR"]
    for start, level in STARTS.items():
        try:
            ngspice.run(write_deck(folder, start, level), folder)
        except ngspice.RunError as error:
            raise SystemExit(str(error))
    bench_figures.startup(folder)


if __name__ == "__main__":
    main()
