"""Model bench: block simulations give the model's parameters, then one row on transistors.

Each deck is a process of its own, because the row's sequencer runs in Icarus through
d_cosim, which cannot be restarted inside one ngspice process.
"""

import math
import os
import random
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import edges  # noqa: E402
import figures  # noqa: E402
import ngspice  # noqa: E402
from nipcast import parameters, readout  # noqa: E402
from slice_deck import head, std_cells  # noqa: E402

NOISE_TEMP_C = 70
PARAMETER_FILE = "parameters.json"

# The row's levels are drawn once from this seed, as fractions of the full-scale drop. The
# highest stays at 0.9, because the soft reset adds about 25 mV to every column difference.
LEVEL_SEED = 4
LEVEL_RANGE = (0.0, 0.9)

# line 0 ends with the transfer of column 15 at about 130.7 us
ROW_STOP = "131.5u"

DECKS = os.path.join(ROOT, "benches", "model")

# The OTA's input-referred density is split into a + b/f from its values at these two
# frequencies, the points inoise_spectrum[10] and [40] of the amplifier deck's sweep.
SPLIT_HZ = (1e3, 1e6)

# plate node of the switch deck and its units of 7.7 um
PLATES = {"charge_top": ("top", 4),
          "charge_reset": ("reset_bus", 3),
          "charge_cfr": ("far_n", 2),
          "charge_fb": ("fb_far", 2)}

# The switches of the charge deck are the array's own devices: (subcircuit, instance) in
# circuits/sc_array.spice, whose model and sizes the deck takes as they stand there.
ARRAY_SWITCHES = {"top_switch": ("sc_column", "XM8"),
                  "bottom_switch": ("sc_column", "XM3"),
                  "reset_switch": ("sc_array", "XM1"),
                  "cfr_switch": ("sc_array", "XM7"),
                  "fb_switch_n": ("sc_array", "XM3"),
                  "fb_switch_p": ("sc_array", "XM4")}


def array_switches():
    """Model name and sizes of each switch in ARRAY_SWITCHES, from the array's netlist."""
    devices, cell = {}, None
    with open(os.path.join(ROOT, "circuits", "sc_array.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                cell = words[1]
            elif words[:1] == [".ends"]:
                cell = None
            elif cell and words and words[0].upper().startswith("XM") and len(words) > 5:
                devices[(cell, words[0].upper())] = " ".join(words[5:])
    found = {}
    for name, key in ARRAY_SWITCHES.items():
        if key not in devices:
            raise SystemExit(f"circuits/sc_array.spice: no transistor {key[1]} in {key[0]}")
        found[name] = devices[key]
    return found


def row_levels():
    draw = random.Random(LEVEL_SEED)
    return [draw.uniform(*LEVEL_RANGE) for _ in range(figures.COLUMNS)]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck_text(name, **fields):
    """A deck of benches/model with its @field@ marks filled in."""
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for field, value in fields.items():
        text = text.replace(f"@{field}@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise SystemExit(f"benches/model/{name}: no value for {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, deck):
    """Run one deck and return the figures it echoed as 'name = number'."""
    try:
        return ngspice.printed(ngspice.run(deck, folder), deck)
    except (ngspice.RunError, ValueError) as error:
        raise SystemExit(str(error))


def require(found, names, deck):
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise SystemExit(f"{deck}: no figure {name} in its log")
    return found


def block_parameters(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = std_cells()
    corner_temp = f"* corner temperature, {os.environ.get('SIGNOFF_TEMP', 'from the header')} C"
    noise_temp = f".temp {NOISE_TEMP_C}"
    values = {"corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
              "noise_temp_c": NOISE_TEMP_C}

    # amplifier at the corner, and its noise at 70 C
    deck = write(folder, "amplifier.sp", deck_text("amplifier.sp", header=header, netlist=netlist, temp=corner_temp))
    amplifier = require(run_deck(folder, deck), ("ota_vos", "cm_error", "vcms_offset", "vcm",
                                                 "ota_gain_db", "ota_ugf", "density_1k",
                                                 "density_1meg"), deck)
    deck = write(folder, "amplifier_noise.sp", deck_text("amplifier.sp", header=header, netlist=netlist, temp=noise_temp))
    amplifier_noise = require(run_deck(folder, deck), ("density_1k", "density_1meg"), deck)
    for name in ("ota_vos", "cm_error", "vcms_offset", "vcm", "ota_ugf"):
        values[name] = amplifier[name]
    values["ota_gain"] = 10 ** (amplifier["ota_gain_db"] / 20)
    values["ota_white"], values["ota_flicker"] = split_density(amplifier)
    values["ota_white_noise_temp"], values["ota_flicker_noise_temp"] = split_density(amplifier_noise)

    # column level at the corner, column noise at 70 C
    deck = write(folder, "column.sp", deck_text("column.sp", header=header, netlist=netlist, temp=corner_temp))
    values["column_level"] = require(run_deck(folder, deck), ("column_level",), deck)["column_level"]
    deck = write(folder, "column_noise.sp", deck_text("column.sp", header=header, netlist=netlist, temp=noise_temp))
    values["column_noise_noise_temp"] = require(run_deck(folder, deck), ("column_noise",), deck)["column_noise"]

    # switch charge
    switches_of_array = array_switches()
    deck = write(folder, "switches.sp", deck_text(
        "switches.sp", header=header, netlist=netlist, cells=cells, **switches_of_array))
    switches = require(run_deck(folder, deck), ["unit_cap"] + [f"{name}_{when}" for name in PLATES
                                                              for when in ("before", "after")], deck)
    values["unit_cap"] = switches["unit_cap"]
    for name, (node, units) in PLATES.items():
        values[name] = (switches[f"{name}_after"] - switches[f"{name}_before"]) * units * switches["unit_cap"]
    deck = write(folder, "bottom_switch.sp", deck_text(
        "bottom_switch.sp", header=header, netlist=netlist, cells=cells,
        bottom_switch=switches_of_array["bottom_switch"]))
    bottom = require(run_deck(folder, deck), ("plate_cap", "level_reset", "level_signal", "reset_before",
                                              "reset_after", "signal_before", "signal_after"), deck)
    values.update(bottom_charge(bottom))

    # bus of the extracted array, with the amplifier's inputs
    deck = write(folder, "bus.sp", deck_text("bus.sp", header=header, netlist=netlist))
    bus = require(run_deck(folder, deck), ("bus_cap_p", "bus_cap_n"), deck)
    values.update(bus_cap_p=bus["bus_cap_p"], bus_cap_n=bus["bus_cap_n"])

    values["couplings"] = parameters.netlist_couplings(netlist)
    values["vdd"] = float(os.environ.get("SIGNOFF_VDD") or header_parameter(header, "vdd"))
    values["temp_c"] = float(os.environ.get("SIGNOFF_TEMP") or header_temperature(header))
    return values


def bottom_charge(found):
    """charge_bottom_0 and charge_bottom_slope from the two columns of the bottom-switch deck."""
    charge, level = {}, {}
    for side in ("reset", "signal"):
        charge[side] = (found[f"{side}_after"] - found[f"{side}_before"]) * found["plate_cap"]
        level[side] = found[f"level_{side}"]
    if abs(level["reset"] - level["signal"]) < 0.05:
        raise SystemExit(f"bottom-switch deck: column levels {level['reset']:.3f} and"
                         f" {level['signal']:.3f} V are too close for a slope")
    slope = (charge["reset"] - charge["signal"]) / (level["reset"] - level["signal"])
    return {"charge_bottom_slope": slope, "charge_bottom_0": charge["reset"] - slope * level["reset"]}


def split_density(found):
    """White density and 1/f coefficient from the input-referred noise at SPLIT_HZ."""
    low_hz, high_hz = SPLIT_HZ
    low, high = found["density_1k"] ** 2, found["density_1meg"] ** 2
    flicker = (low - high) / (1 / low_hz - 1 / high_hz)
    return high - flicker / high_hz, flicker


def header_parameter(header, name):
    with open(header) as handle:
        for line in handle:
            match = re.match(rf"\.param\s+{name}\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise SystemExit(f"{header}: no .param {name}")


def header_temperature(header):
    with open(header) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return float(words[1])
    raise SystemExit(f"{header}: no .temp")


def write_row_deck(folder):
    lights = "\n".join(
        f"xlight{column} pd{column} xnipcast.col{column} light start=31.15u"
        f" drop={{{level:.4f} * full_scale_drop}}"
        for column, level in enumerate(row_levels()))
    slice_lines = head("")[1:]
    return write(folder, "row.sp", deck_text("row.sp", slice="\n".join(slice_lines), lights=lights,
                                             stop=ROW_STOP))


def agreement(folder, model):
    table = figures.read_table(os.path.join(folder, "row.txt"))
    signal, reset, transistors = figures.line_samples(table, 0)
    predicted, terms = model.row(signal, reset)
    print("column  signal_v  reset_v  transistors_mv  model_mv  difference_mv"
          "  plates_mv  finite_gain_mv  switch_mv")
    for column in range(figures.COLUMNS):
        difference = predicted[column] - transistors[column]
        part = terms[column]
        print(f"{column:6d}  {signal[column]:8.4f}  {reset[column]:7.4f}"
              f"  {1e3 * transistors[column]:14.3f}  {1e3 * predicted[column]:8.3f}"
              f"  {1e3 * difference:13.3f}  {1e3 * part['plates_and_bus']:9.3f}"
              f"  {1e3 * part['finite_gain']:14.3f}  {1e3 * part['switch_charge']:9.4f}")
    return rms_difference(predicted, transistors)


def rms_difference(predicted, measured):
    """rms of model minus transistors; an offset common to the row counts in full."""
    if len(predicted) != len(measured) or not predicted:
        raise ValueError("the model and the transistors give different column counts")
    return math.sqrt(sum((first - second) ** 2 for first, second in zip(predicted, measured))
                     / len(predicted))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    values = block_parameters(folder)
    path = os.path.join(folder, PARAMETER_FILE)
    parameters.write(path, values)
    model = readout.Readout(parameters.read(path))
    for name in sorted(values):
        if name != "couplings":
            print(f"parameter {name}: {values[name]}")
    run_deck(folder, write_row_deck(folder))
    try:
        edges.check(folder, "row.txt")
        rms = agreement(folder, model)
    except ValueError as error:
        raise SystemExit(f"row table: {error}")
    print(f"agreement_mv = {1e3 * rms:.4f}")


if __name__ == "__main__":
    main()
