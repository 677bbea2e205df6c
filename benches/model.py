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

# line 0 ends with the transfer of column 15 at about 115.7 us
ROW_STOP = "116.5u"

AMPLIFIER = """Nipcast model parameters: amplifier, common-mode feedback and references
.include {header}
.include {netlist}
{temp}
.options sparse

* sources
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {{vdd}}
vlow low 0 0

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms high vbn vbp vdd 0 vcms_buffer
xota inp inn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm low high vdd 0 cmfb

* loads a side: next stage, and Cf from the output to the other input
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xcf_p1 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_p2 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_n1 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_n2 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* unity gain at dc through 1 GH, differential drive through 1 F
lfb_p outn fb_p 1g
lfb_n outp fb_n 1g
vfb_p fb_p inp dc 0
vfb_n fb_n inn dc 0
cin_p inp source_p 1
cin_n inn source_n 1
vsource source_p source_n dc 0 ac 1
rsource source_n 0 1

* held phase b, the cmfb node on 1 GH to the level that puts the outputs on vcm
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g

.control
set num_threads=1
op
let vos = v(inp) - v(inn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let vcms_offset = v(vcms) - v(vcm)
let vcm_level = v(vcm)
echo "ota_vos = $&vos"
echo "cm_error = $&cm_error"
echo "vcms_offset = $&vcms_offset"
echo "vcm = $&vcm_level"
ac dec 20 10 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
echo "ota_gain_db = $&gain_db"
echo "ota_ugf = $&ugf"
noise v(outp, outn) vsource dec 10 100 10meg
setplot noise1
let low = inoise_spectrum[10]
let high = inoise_spectrum[40]
echo "density_1k = $&low"
echo "density_1meg = $&high"
rusage time
.endc
.end
"""

COLUMN = """Nipcast model parameters: pixel follower and column load
.include {header}
.include {netlist}
{temp}
.options sparse

.csparam sample_gap=8u

* sources
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {{vdd}}
vlow low 0 0
vbus bus 0 {{7 * vdd / 16}}

* photodiode held at a reset level, so its reset noise is left out
vpd pd 0 dc {{vdd - 0.35}} ac 1

* device under test, the column loaded by a signal capacitor whose top plate is held
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xpixel col high low pd vdd 0 pixel3t
xload col vbn high 0 column_load
xc1 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc2 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc3 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc4 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

.control
set num_threads=1
op
let level = v(col)
echo "column_level = $&level"
noise v(col) vpd dec 20 1k 10g

* The two samples see one process 8 us apart, so their difference weighs the density by
* 2 (1 - cos 2 pi f T), averaged over each point's share of the decade.
setplot noise1
let half_step = 10^(1/40)
let low = frequency / half_step
let high = frequency * half_step
let mean_cos = (sin(2*pi*sample_gap*high) - sin(2*pi*sample_gap*low)) / (2*pi*sample_gap*(high - low))
let density = onoise_spectrum^2 * 2 * (1 - mean_cos)
let cumulative = integ(density)
let pair = sqrt(cumulative[length(cumulative) - 1])
echo "column_noise = $&pair"
rusage time
.endc
.end
"""

# Each floating plate is held at its level through 1 GH until its switch opens. The
# charge left on it is C (V_after - V_before).
SWITCHES = """Nipcast model parameters: charge that opening switches leave on their plates
.include {header}
.include {netlist}
.include {cells}
.options sparse
.param bus={{7 * vdd / 16}}

* sources
vdd vdd 0 {{vdd}}
vbus bus 0 {{bus}}
vfall fall_in 0 pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
vrise rise_in 0 pwl(0 0 100n 0 101n {{vdd}})

* gate drivers, kit buffers with a wire estimate
xbuf_top fall_in 0 0 vdd vdd gate_top sky130_fd_sc_hd__buf_2
xbuf_bottom fall_in 0 0 vdd vdd gate_bottom sky130_fd_sc_hd__buf_2
xbuf_reset fall_in 0 0 vdd vdd gate_reset sky130_fd_sc_hd__buf_1
xbuf_cfr fall_in 0 0 vdd vdd gate_cfr sky130_fd_sc_hd__buf_1
xbuf_fb fall_in 0 0 vdd vdd gate_fb sky130_fd_sc_hd__buf_1
xbuf_fb_n rise_in 0 0 vdd vdd gate_fb_n sky130_fd_sc_hd__buf_1
cw_top gate_top 0 50f
cw_bottom gate_bottom 0 50f
cw_reset gate_reset 0 10f
cw_cfr gate_cfr 0 10f
cw_fb gate_fb 0 10f
cw_fb_n gate_fb_n 0 10f

* top-plate bus switch onto a signal capacitor, bus held
xm_top top gate_top bus 0 {top_switch}
xc_top1 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top2 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top3 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top4 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* bottom-plate switches at two column levels, plate of a floating pair's size
{bottoms}

* amplifier reset onto a bus, output held
xm_reset reset_bus gate_reset bus 0 {reset_switch}
xc_reset1 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_reset2 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_reset3 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* far plates joined by CFR, both floating
xm_cfr far_p gate_cfr far_n 0 {cfr_switch}
xc_far_p1 far_p 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_p2 far_p 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_n1 far_n 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_n2 far_n 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
lfar_p far_p bus 1g

* FB gate onto a far plate, output held
xm_fb fb_far gate_fb bus 0 {fb_switch_n}
xm_fb_p fb_far gate_fb_n bus vdd {fb_switch_p}
xc_fb1 fb_far 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_fb2 fb_far 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* plates for the capacitance reading
vunit unit 0 dc 0 ac 1
xc_unit unit 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
vsmall small 0 dc 0 ac 1
xc_small small 0 sky130_fd_pr__cap_mim_m3_1 W={small} L={small}

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_cap = mag(i(vunit)) / (2 * pi * frequency)
let small_cap = mag(i(vsmall)) / (2 * pi * frequency)
echo "unit_cap = $&unit_cap"
echo "small_cap = $&small_cap"
tran 0.1n 600n
{measures}
rusage time
.endc
.end
"""

BUS = """Nipcast model parameters: bus capacitance of the extracted array with the amplifier
.include {header}
.include {netlist}
.options sparse rshunt=1e12
.param bus={{7 * vdd / 16}}

* sources
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {{vdd}}
vlow low 0 0
vlevel level 0 {{bus}}
vcolumn column 0 0.6
vdrive_p busp 0 dc {{bus}} ac 1
vdrive_n busn 0 dc {{bus}} ac 0
voutp outp 0 {{bus}}
voutn outn 0 {{bus}}

* array between transfers: taps open, Cf far plates on the held outputs through FB
xarray column column column column column column column column column column column column
+ column column column column
+ vlow vlow vlow vlow vlow vlow
+ vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow
+ vlow high vlow vlow busp busn outp outn level vdd 0 sc_array
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm vlow high vdd 0 cmfb
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = mag(i(vdrive_p)) / (2 * pi * frequency)
echo "bus_cap_p = $&cap"
alter vdrive_p acmag = 0
alter vdrive_n acmag = 1
ac lin 1 1meg 1meg
let cap = mag(i(vdrive_n)) / (2 * pi * frequency)
echo "bus_cap_n = $&cap"
rusage time
.endc
.end
"""

BOTTOM_LEVELS = (0.4, 0.7)
SMALL_PLATE_UM = 5.5

# plate node and its units of 7.7 um, or 0 for the small plate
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


ROW_BODY = """
* parameters
.param t_hold=1

* light on row 0, seeded levels
{lights}

.control
set num_threads=1
tran 10n {stop} uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata row.txt all
rusage time
.endc
.end
"""


def row_levels():
    draw = random.Random(LEVEL_SEED)
    return [draw.uniform(*LEVEL_RANGE) for _ in range(figures.COLUMNS)]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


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
    deck = write(folder, "amplifier.sp", AMPLIFIER.format(header=header, netlist=netlist, temp=corner_temp))
    amplifier = require(run_deck(folder, deck), ("ota_vos", "cm_error", "vcms_offset", "vcm",
                                                 "ota_gain_db", "ota_ugf", "density_1k",
                                                 "density_1meg"), deck)
    deck = write(folder, "amplifier_noise.sp", AMPLIFIER.format(header=header, netlist=netlist, temp=noise_temp))
    amplifier_noise = require(run_deck(folder, deck), ("density_1k", "density_1meg"), deck)
    for name in ("ota_vos", "cm_error", "vcms_offset", "vcm", "ota_ugf"):
        values[name] = amplifier[name]
    values["ota_gain"] = 10 ** (amplifier["ota_gain_db"] / 20)
    values["ota_white"], values["ota_flicker"] = split_density(amplifier)
    values["ota_white_noise_temp"], values["ota_flicker_noise_temp"] = split_density(amplifier_noise)

    # column level at the corner, column noise at 70 C
    deck = write(folder, "column.sp", COLUMN.format(header=header, netlist=netlist, temp=corner_temp))
    values["column_level"] = require(run_deck(folder, deck), ("column_level",), deck)["column_level"]
    deck = write(folder, "column_noise.sp", COLUMN.format(header=header, netlist=netlist, temp=noise_temp))
    values["column_noise_noise_temp"] = require(run_deck(folder, deck), ("column_noise",), deck)["column_noise"]

    # switch charge
    switches_of_array = array_switches()
    bottoms, measures = [], []
    for index, level in enumerate(BOTTOM_LEVELS):
        bottoms += [f"vcolumn{index} column{index} 0 {level}",
                    f"xm_bottom{index} bottom{index} gate_bottom column{index} 0"
                    f" {switches_of_array['bottom_switch']}",
                    f"xc_bottom{index} bottom{index} 0 sky130_fd_pr__cap_mim_m3_1"
                    f" W={SMALL_PLATE_UM} L={SMALL_PLATE_UM}"]
    plates = dict(PLATES)
    for index in range(len(BOTTOM_LEVELS)):
        plates[f"charge_bottom{index}"] = (f"bottom{index}", 0)
    for name, (node, units) in plates.items():
        measures += [f"meas tran {name}_before find v({node}) at=90n",
                     f"meas tran {name}_after find v({node}) at=550n"]
    deck = write(folder, "switches.sp", SWITCHES.format(
        header=header, netlist=netlist, cells=cells, bottoms="\n".join(bottoms),
        small=SMALL_PLATE_UM, measures="\n".join(measures), **switches_of_array))
    switches = require(run_deck(folder, deck), ["unit_cap", "small_cap"]
                       + [f"{name}_{when}" for name in plates for when in ("before", "after")], deck)
    values["unit_cap"] = switches["unit_cap"]
    charge = {}
    for name, (node, units) in plates.items():
        plate = units * switches["unit_cap"] if units else switches["small_cap"]
        charge[name] = (switches[f"{name}_after"] - switches[f"{name}_before"]) * plate
    for name in PLATES:
        values[name] = charge[name]
    low, high = (charge[f"charge_bottom{index}"] for index in range(len(BOTTOM_LEVELS)))
    values["charge_bottom_slope"] = (high - low) / (BOTTOM_LEVELS[1] - BOTTOM_LEVELS[0])
    values["charge_bottom_0"] = low - values["charge_bottom_slope"] * BOTTOM_LEVELS[0]

    # bus of the extracted array, with the amplifier's inputs
    deck = write(folder, "bus.sp", BUS.format(header=header, netlist=netlist))
    bus = require(run_deck(folder, deck), ("bus_cap_p", "bus_cap_n"), deck)
    values.update(bus_cap_p=bus["bus_cap_p"], bus_cap_n=bus["bus_cap_n"])

    values["couplings"] = parameters.netlist_couplings(netlist)
    values["vdd"] = float(os.environ.get("SIGNOFF_VDD") or header_parameter(header, "vdd"))
    values["temp_c"] = float(os.environ.get("SIGNOFF_TEMP") or header_temperature(header))
    return values


def split_density(found):
    """White density and 1/f coefficient from the input-referred noise at 1 kHz and 1 MHz."""
    low, high = found["density_1k"] ** 2, found["density_1meg"] ** 2
    flicker = (low - high) / (1 / 1e3 - 1 / 1e6)
    return high - flicker / 1e6, flicker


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
        f"xlight{column} pd{column} xnipcast.col{column} light start=16.15u"
        f" drop={{{level:.4f} * full_scale_drop}}"
        for column, level in enumerate(row_levels()))
    lines = head("Nipcast model bench, one row read on transistors at seeded levels")
    lines.append(ROW_BODY.format(lights=lights, stop=ROW_STOP))
    return write(folder, "row.sp", "\n".join(lines))


def agreement(folder, model):
    table = figures.read_table(os.path.join(folder, "row.txt"))
    signal, reset, transistors = figures.line_samples(table, 0)
    predicted, terms = model.row(signal, reset)
    print("column  signal_v  reset_v  transistors_mv  model_mv  difference_mv"
          "  plates_mv  finite_gain_mv  switch_mv")
    differences = []
    for column in range(figures.COLUMNS):
        difference = predicted[column] - transistors[column]
        differences.append(difference)
        part = terms[column]
        print(f"{column:6d}  {signal[column]:8.4f}  {reset[column]:7.4f}"
              f"  {1e3 * transistors[column]:14.3f}  {1e3 * predicted[column]:8.3f}"
              f"  {1e3 * difference:13.3f}  {1e3 * part['plates_and_bus']:9.3f}"
              f"  {1e3 * part['finite_gain']:14.3f}  {1e3 * part['switch_charge']:9.4f}")
    return math.sqrt(sum(value ** 2 for value in differences) / len(differences))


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
