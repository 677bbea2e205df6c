"""The head of a deck that runs the whole slice on the signed-off netlist.

The corner's header and the netlist come from the sign-off tool; the kit's standard
cells carry the d_cosim bridge of the sequencer, and the pixel array, the slice and the
harness are read in with $ROOT set to this checkout.
"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def std_cells():
    return os.path.join(os.environ["PDK_ROOT"], STD_CELLS)


def circuit_text(name):
    with open(os.path.join(ROOT, name)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def head(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {std_cells()}",
            circuit_text("circuits/pixel_array.spice"),
            circuit_text("circuits/nipcast.spice"),
            circuit_text("benches/slice_harness.inc")]


def control(stop, table):
    """The control lines of a whole-slice run from the supply ramp, every vector to table."""
    return "\n".join([".control", "set num_threads=1", f"tran 10n {stop} uic",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                      f"wrdata {table} all", "rusage time", ".endc", ".end", ""])
