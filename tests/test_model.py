import copy
import re
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import model as model_bench  # noqa: E402
import model_records  # noqa: E402
import figures  # noqa: E402
from nipcast import parameters, readout  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case_values():
    return parameters.read(os.path.join(CASES, "model_parameters.json"))


def with_couplings(values, *extra):
    changed = copy.deepcopy(values)
    changed["couplings"] = changed["couplings"] + [list(entry) for entry in extra]
    return changed


def uniform_row(model, difference, reset=0.7):
    return model.row([reset - difference] * readout.COLUMNS, [reset] * readout.COLUMNS)[0]


def test_ktc_of_half_a_picofarad_at_343_k():
    assert readout.kt_over_c(0.5e-12, 343) == pytest.approx(97.3e-6, rel=1e-3, abs=0)


def test_ktc_needs_a_capacitor():
    with pytest.raises(ValueError):
        readout.kt_over_c(0.0, 343)


def test_sampling_ktc_of_two_capacitors():
    values = case_values()
    values["unit_cap"] = 0.125e-12
    # Csig and Crst of 0.5 pF, two samples at 343 K
    noise = readout.Readout(values).noise(343)
    assert noise["sampling_ktc"] == pytest.approx(2 ** 0.5 * 97.3e-6, rel=1e-3, abs=0)


def test_ideal_gain_is_the_capacitor_ratio():
    assert readout.ideal_gain(0.5e-12, 0.25e-12) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert readout.ideal_gain(0.5e-12, 0.3125e-12) == pytest.approx(1.6, rel=1e-9, abs=0)


def test_four_units_over_two_give_a_gain_of_two():
    model = readout.Readout(case_values())
    outputs = uniform_row(model, 0.2)
    assert outputs == pytest.approx([0.4] * readout.COLUMNS, abs=1e-9)


def test_wiring_beside_cf_sets_the_ratio():
    # half a unit of wiring beside each Cf: 4 / 2.5 units
    half = case_values()["unit_cap"] / 2
    values = with_couplings(case_values(), ("BUSP", "far_p", half), ("BUSN", "far_n", half))
    values["couplings"] = [entry for entry in values["couplings"] if entry[2] > 0]
    outputs = uniform_row(readout.Readout(values), 0.2)
    assert outputs == pytest.approx([0.32] * readout.COLUMNS, abs=1e-9)


def test_finite_gain_of_the_loop():
    values = case_values()
    values["ota_gain"] = 1000
    # Cf 0.25 pF, Cs 0.5 pF, bus 0.15 pF: 1 / beta = 3.6
    model = readout.Readout(values)
    assert uniform_row(model, 0.1)[0] == pytest.approx(0.2 / (1 + 3.6 / 1000), rel=1e-9, abs=0)
    assert readout.finite_gain(2.0, 0.25, 1000) == pytest.approx(2 / 1.004, rel=1e-9, abs=0)


def test_swapped_samples_flip_the_output():
    model = readout.Readout(case_values())
    signal, reset = [0.55] * readout.COLUMNS, [0.70] * readout.COLUMNS
    forward = model.row(signal, reset)[0]
    swapped = model.row(reset, signal)[0]
    assert forward[4] == pytest.approx(0.3, abs=1e-9)
    assert swapped[4] == pytest.approx(-0.3, abs=1e-9)


def test_transfer_gate_coupling_to_one_bus():
    # 1 fF from XFER3 to BUSN, read at 90 % of 1.8 V: -1 fF x 1.62 V / 0.25 pF on column 3 only
    values = with_couplings(case_values(), ("XFER3", "BUSN", 1e-15))
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[3] == pytest.approx(0.2 - 6.48e-3, abs=1e-6)
    assert outputs[2] == pytest.approx(0.2, abs=1e-9)
    assert outputs[4] == pytest.approx(0.2, abs=1e-9)


def test_reset_plate_leaving_vcms_reaches_the_signal_sample():
    # 10 fF between the top plates of column 5 and VCMS 5 mV under the buses at the signal
    # edge: the signal plate keeps 10 fF x 5 mV, and its floating pair (50 fF around it)
    # follows the reset plate by 1 mV before the reset edge, which leaves 10 fF x 1 mV more
    values = with_couplings(case_values(), ("xcolumn5_sig_top", "xcolumn5_rst_top", 10e-15),
                            ("xcolumn5_sig_top", "VSS", 40e-15))
    values["vcms_offset"] = -0.005
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[5] == pytest.approx(0.2 + 10e-15 * 0.006 / 0.25e-12, abs=1e-9)
    assert outputs[4] == pytest.approx(0.2, abs=1e-9)


def test_top_plate_charge_cancels_between_the_samples():
    values = case_values()
    values["charge_top"] = -0.3e-15
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs == pytest.approx([0.2] * readout.COLUMNS, abs=1e-12)


def gain_error_model(column):
    # the signal capacitor of one column is 1 % larger
    values = with_couplings(case_values(), (readout.sig_top(column), readout.sig_bot(column), 5e-15))
    return readout.Readout(values)


@pytest.mark.parametrize("column", [1, 14])
def test_worst_column_of_the_transfer(column):
    differences = [0.1, 0.2, 0.3]
    found = model_records.transfer_figures(gain_error_model(column), differences, 0.7)
    assert found["worst_column"] == column
    assert found["worst_difference_v"] == pytest.approx(0.3, rel=1e-9, abs=0)
    # the crowbar puts the two capacitors in series, so the column's gain is 2 x 2.02 / 2.01
    assert found["max_error_pct"] == pytest.approx(100 * (2.02 / 2.01 - 1), rel=1e-6, abs=0)


@pytest.mark.parametrize("errors, expected", [
    ([0.2, -0.7, 0.5], (1, -0.7)),
    ([0.5, -0.7, 0.2], (1, -0.7)),
    ([0.3, 0.1], (0, 0.3)),
    ([0.1, 0.3], (1, 0.3)),
])
def test_worst_error_in_either_order(errors, expected):
    assert model_records.worst_error(errors) == expected
    assert figures.worst(errors) == expected


def test_parameter_file_reads():
    values = case_values()
    assert values["unit_cap"] == 1.25e-13
    assert values["couplings"][0] == ["BUSP", "far_p", 0.0]


@pytest.mark.parametrize("name", ["model_parameters_garbled.json",
                                  "model_parameters_missing.json",
                                  "model_parameters_text_value.json",
                                  "no_such_parameters.json"])
def test_bad_parameter_file_fails_with_its_name(name):
    path = os.path.join(CASES, name)
    with pytest.raises(parameters.ParameterError) as error:
        parameters.read(path)
    assert name in str(error.value)


def test_missing_parameter_is_named():
    with pytest.raises(parameters.ParameterError, match="ota_gain"):
        parameters.read(os.path.join(CASES, "model_parameters_missing.json"))


def test_parameter_file_round_trip(tmp_path):
    values = case_values()
    del values["format"]
    path = str(tmp_path / "parameters.json")
    parameters.write(path, values)
    assert parameters.read(path)["ota_gain"] == 1e12


def test_parameter_file_is_not_written_without_a_parameter(tmp_path):
    values = case_values()
    del values["bus_cap_n"]
    with pytest.raises(parameters.ParameterError, match="bus_cap_n"):
        parameters.write(str(tmp_path / "parameters.json"), values)


def test_records_refuse_a_garbled_file():
    with pytest.raises(SystemExit):
        model_records.main(["transfer", os.path.join(CASES, "model_parameters_garbled.json")])


def test_couplings_of_the_array_are_summed_per_pair():
    found = parameters.netlist_couplings(os.path.join(CASES, "sc_array_couplings.spice"))
    assert found == [["BUSN", "BUSP", pytest.approx(26.5e-15, rel=1e-9, abs=0)], ["BUSP", "far_p", pytest.approx(12e-15, rel=1e-9, abs=0)]]


def test_netlist_without_the_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota INP INN\nC1 INP INN 1f\n.ends\n")
    with pytest.raises(parameters.ParameterError):
        parameters.netlist_couplings(str(path))


def test_noise_density_splits_into_white_and_flicker():
    white, flicker = 1e-14, 2e-10
    found = {"density_1k": (white + flicker / 1e3) ** 0.5, "density_1meg": (white + flicker / 1e6) ** 0.5}
    assert model_bench.split_density(found) == pytest.approx((white, flicker), rel=1e-9, abs=0)


def test_model_bench_reads_only_numbers(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("x\n")
    log = tmp_path / "deck.log"
    log.write_text("gain = 2.5\n")
    with pytest.raises(SystemExit):
        model_bench.require({"gain": 2.5}, ("gain", "ugf"), str(deck))


def test_records_need_a_parameter_file():
    with pytest.raises(SystemExit):
        model_records.main(["noise"])


def test_records_read_every_file_below_a_folder(tmp_path, capsys):
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "parameters.json").write_text(open(os.path.join(CASES, "model_parameters.json")).read())
    model_records.main(["noise", str(tmp_path)])
    assert capsys.readouterr().out.count("(" + str(tmp_path)) == 2


# noise terms, by hand from the model's own parameters at tt and 70 C:
# Cf = 259.4 fF, Cs = 518.8 fF, Cpb = 148.2 fF, white density 96.8 nV/rtHz, beta f_t = 0.787 MHz
TT_CF = 259.4e-15
TT_CS = 518.8e-15
TT_CPB = 148.2e-15
TT_WHITE = 96.8e-9 ** 2
TT_CUTOFF = 0.787e6
TT_FLICKER = 1.09e-10
NOISE_TEMP_K = 343.15
KT = 1.380649e-23 * NOISE_TEMP_K


def tt_noise_model():
    values = case_values()
    values["unit_cap"] = TT_CS / readout.SIGNAL_UNITS
    values["bus_cap_p"] = values["bus_cap_n"] = TT_CF + TT_CPB
    values["ota_ugf"] = TT_CUTOFF / (TT_CF / (TT_CF + TT_CS + TT_CPB))
    values["ota_white_noise_temp"] = TT_WHITE
    values["ota_flicker_noise_temp"] = TT_FLICKER
    # the densities at the corner's own temperature must not be used
    values["ota_white"] = 4 * TT_WHITE
    values["ota_flicker"] = 4 * TT_FLICKER
    return readout.Readout(values)


def test_feedback_factor_of_the_tt_capacitors():
    # 259.4 / (259.4 + 518.9 + 148.2), Cs in full: the crowbar joins the bottom plates, so
    # each side's Cs is not in series with the other
    assert readout.feedback_factor(259.4e-15, 518.9e-15, 148.2e-15) == pytest.approx(0.27998, rel=1e-4, abs=0)


def test_transfer_thermal_noise_of_the_tt_loop():
    # white / beta^2 x pi/2 x beta f_t = 9.370e-15 / 0.2800^2 x 1.5708 x 0.787e6 = (384.4 uV)^2 at
    # the output, 192.2 uV at the column
    beta = TT_CF / (TT_CF + TT_CS + TT_CPB)
    assert readout.thermal_noise_power(TT_WHITE, beta, TT_CUTOFF / beta) ** 0.5 == pytest.approx(384.4e-6, rel=1e-3, abs=0)
    assert tt_noise_model().noise(NOISE_TEMP_K)["ota_transfer_thermal"] == pytest.approx(192.2e-6, rel=1e-3, abs=0)


def test_transfer_flicker_noise_of_the_tt_loop():
    # K / beta^2 / 2 x ln(1 + (beta f_t T_obs)^2), T_obs = 15 clocks = 3.75 us:
    # 1.09e-10 / 0.07841 / 2 x ln(1 + 2.951^2) = 1.09e-10 / 0.07841 / 2 x 2.2731 = (39.75 uV)^2
    assert readout.OBSERVATION_TIME == pytest.approx(3.75e-6, rel=1e-9, abs=0)
    assert tt_noise_model().noise(NOISE_TEMP_K)["ota_transfer_flicker"] == pytest.approx(39.75e-6 / 2, rel=1e-3, abs=0)


def test_amplifier_reset_noise_reaches_the_output_with_g1():
    # G1 = 1 + 148.2 / 259.4 = 1.5713. Both buses freeze kT/(Cf + Cpb) = 1.1623e-8 V^2 and the
    # OTA's differential white noise in unity gain, 9.370e-15 x pi/2 x 2.8106 MHz = 4.1369e-8 V^2:
    # 1.5713 x sqrt(2 x 1.1623e-8 + 4.1369e-8) / 2 = 199.7 uV at the column
    assert readout.reset_gain(TT_CF, TT_CPB) == pytest.approx(1.5713, rel=1e-4, abs=0)
    assert KT / (TT_CF + TT_CPB) == pytest.approx(1.1623e-8, rel=1e-3, abs=0)
    assert tt_noise_model().noise(NOISE_TEMP_K)["amplifier_reset"] == pytest.approx(199.7e-6, rel=1e-3, abs=0)


def test_ota_noise_frozen_on_the_sampling_capacitors():
    # each top plate keeps half of the differential noise, 4.1369e-8 / 4, and the two samples
    # are independent: sqrt(4.1369e-8 / 2) = 143.8 uV at the column
    assert tt_noise_model().noise(NOISE_TEMP_K)["ota_sampling"] == pytest.approx(143.8e-6, rel=1e-3, abs=0)


def test_sampling_ktc_at_the_noise_temperature():
    # kT/C of 518.8 fF twice at 343.15 K: sqrt(2 x 4.7377e-21 / 518.8e-15) = 135.1 uV
    assert tt_noise_model().noise(NOISE_TEMP_K)["sampling_ktc"] == pytest.approx(135.1e-6, rel=1e-3, abs=0)


def test_noise_records_take_the_temperature_in_kelvin(capsys):
    # Csig and Crst of 500 fF at 70 C: sqrt(2 x 1.380649e-23 x 343.15 / 500e-15) = 137.7 uV
    model_records.main(["noise", os.path.join(CASES, "model_parameters.json")])
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("tt ")]
    assert len(rows) == 1
    assert float(rows[0][1]) == pytest.approx(70.0, abs=1e-9)
    assert float(rows[0][2]) == pytest.approx(137.7, abs=0.1)


def test_offset_residue_sign():
    # A0 = 100 and 10 mV of input difference in unity gain. Charge balance on each island gives
    # Vout (1 + N/A0) = G Vin - N Vos/A0 with N = 3.6: (0.2 - 3.6 x 0.01 / 100) / 1.036
    values = case_values()
    values["ota_gain"] = 100
    values["ota_vos"] = 0.01
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[0] == pytest.approx((0.2 - 3.6 * 0.01 / 100) / 1.036, abs=1e-8)


def test_bus_to_same_side_output_coupling_is_positive_feedback():
    # 10 fF from BUSP to OUTP: BUSP takes 10 fF x Vout/2 at the output edge, so
    # Vout = 0.2 / (1 - 10 / (2 x 250))
    values = with_couplings(case_values(), ("BUSP", "OUTP", 10e-15))
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[0] == pytest.approx(0.2 / 0.98, abs=1e-9)


def test_bottom_switch_charge_follows_the_column_level():
    # -2 fC/V at 0.6 V leaves -1.2 fC on column 5's floating signal pair, 50 fF around it, which
    # drops 24 mV by the reset edge. Its 10 fF to the reset plate returns 0.24 fC to BUSN at the
    # transfer: -0.24 fC / 250 fF = -0.96 mV
    values = with_couplings(case_values(), ("xcolumn5_sig_top", "xcolumn5_rst_top", 10e-15),
                            ("xcolumn5_sig_top", "VSS", 40e-15))
    values["charge_bottom_slope"] = -2e-15
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[5] == pytest.approx(0.2 - 0.96e-3, abs=1e-9)
    assert outputs[4] == pytest.approx(0.2, abs=1e-9)


def test_couplings_onto_a_bus_add_up():
    # 1 fF from XFER3 (0 to 1.62 V) and 1 fF from FB (0 to 1.8 V) into BUSN: column 3 loses
    # 3.42 fC / 250 fF, every other column 1.8 fC / 250 fF
    values = with_couplings(case_values(), ("XFER3", "BUSN", 1e-15), ("FB", "BUSN", 1e-15))
    outputs = uniform_row(readout.Readout(values), 0.1)
    assert outputs[3] == pytest.approx(0.2 - 13.68e-3, abs=1e-9)
    assert outputs[2] == pytest.approx(0.2 - 7.2e-3, abs=1e-9)


def test_agreement_counts_a_common_offset():
    # a row 1 mV off everywhere is 1 mV rms off, not 0
    assert model_bench.rms_difference([0.201] * 16, [0.2] * 16) == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert model_bench.rms_difference([1e-3, 3e-3], [0.0, 0.0]) == pytest.approx(5 ** 0.5 * 1e-3, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        model_bench.rms_difference([0.2] * 16, [0.2] * 15)


def test_noise_density_split_with_flicker_above_white_at_one_megahertz():
    white, flicker = 1e-16, 2e-10
    found = {"density_1k": (white + flicker / 1e3) ** 0.5, "density_1meg": (white + flicker / 1e6) ** 0.5}
    assert model_bench.split_density(found) == pytest.approx((white, flicker), rel=1e-6, abs=0)


def deck_lines(name):
    with open(os.path.join(HERE, "..", "benches", "model", name)) as handle:
        return [line.split() for line in handle if line.strip()]


def test_amplifier_deck_splits_at_one_kilohertz_and_one_megahertz():
    lines = deck_lines("amplifier.sp")
    sweep = [words for words in lines if words[0] == "noise"]
    assert len(sweep) == 1 and "dec" in sweep[0]
    after = sweep[0][sweep[0].index("dec") + 1:]
    points, start = int(after[0]), parameters.spice_number(after[1], "amplifier.sp")
    indices = {words[1]: int(words[3].split("[")[1].rstrip("]")) for words in lines
               if len(words) == 4 and words[0] == "let" and words[3].startswith("inoise_spectrum[")}
    assert start * 10 ** (indices["low"] / points) == pytest.approx(model_bench.SPLIT_HZ[0], rel=1e-9, abs=0)
    assert start * 10 ** (indices["high"] / points) == pytest.approx(model_bench.SPLIT_HZ[1], rel=1e-9, abs=0)


def test_deck_with_an_unfilled_field_fails():
    with pytest.raises(SystemExit, match="header"):
        model_bench.deck_text("bus.sp", netlist="cells.spice")


# counts and times that the model takes from the circuit and the logic

def unit_capacitors(path, cell):
    """(node, node) of every cap_mim_m3_1 in a subcircuit, and the set of their sizes."""
    pairs, sizes, inside = [], set(), cell is None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                inside = cell is None or words[1] == cell
            elif words[:1] == [".ends"]:
                inside = cell is None
            elif inside and "sky130_fd_pr__cap_mim_m3_1" in words:
                pairs.append(tuple(words[1:3]))
                sizes.add(tuple(word for word in words if word.upper().startswith(("W=", "L="))))
    return pairs, sizes


def test_unit_counts_of_the_array():
    array = os.path.join(HERE, "..", "circuits", "sc_array.spice")
    column, column_sizes = unit_capacitors(array, "sc_column")
    shared, shared_sizes = unit_capacitors(array, "sc_array")
    assert column.count(("sig_top", "sig_bot")) == readout.SIGNAL_UNITS
    assert column.count(("rst_top", "rst_bot")) == readout.SIGNAL_UNITS
    assert shared.count(("BUSP", "far_p")) == readout.FEEDBACK_UNITS
    assert shared.count(("BUSN", "far_n")) == readout.FEEDBACK_UNITS
    assert column_sizes == shared_sizes == {("W=7.7", "L=7.7")}


def test_unit_counts_of_the_decks():
    path = os.path.join(HERE, "..", "benches", "model", "{}")
    switches, sizes = unit_capacitors(path.format("switches.sp"), None)
    for name, (node, units) in model_bench.PLATES.items():
        assert switches.count((node, "0")) == units, name
    assert model_bench.PLATES["charge_top"][1] == readout.SIGNAL_UNITS
    assert model_bench.PLATES["charge_cfr"][1] == model_bench.PLATES["charge_fb"][1] == readout.FEEDBACK_UNITS
    amplifier, _ = unit_capacitors(path.format("amplifier.sp"), None)
    assert amplifier.count(("inn", "outp")) == amplifier.count(("inp", "outn")) == readout.FEEDBACK_UNITS
    column, _ = unit_capacitors(path.format("column.sp"), None)
    assert column.count(("bus", "col")) == readout.SIGNAL_UNITS
    assert ("W=7.7", "L=7.7") in sizes


def sequencer_text():
    with open(os.path.join(HERE, "..", "rtl", "sequencer.sv")) as handle:
        return handle.read()


def slot_window(text, signal):
    found = re.findall(rf"{signal}_next\s*=\s*clock_in\(tick_upper_next, quarter_next, (\d+), (\d+)\)", text)
    assert len(found) == 1, signal
    return tuple(int(clock) for clock in found[0])


def test_observation_time_from_the_sequencer():
    text = sequencer_text()
    assert slot_window(text, "amp_rst") == (1, readout.RESET_LAST_CLOCK)
    assert slot_window(text, "cfr") == (1, readout.RESET_LAST_CLOCK)
    assert slot_window(text, "transfer_window") == (5, readout.TRANSFER_LAST_CLOCK)
    with open(os.path.join(HERE, "..", "benches", "slice_harness.inc")) as handle:
        frequency = re.search(r"freq_array=\[(\S+) (\S+)\]", handle.read())
    assert frequency.group(1) == frequency.group(2)
    assert readout.CLOCK == pytest.approx(1 / float(frequency.group(1)), rel=1e-9, abs=0)


def test_vcms_follower_is_off_in_every_column_slot():
    # the model holds VCMS on VCM from the first column slot to the end of the line
    text = sequencer_text()
    last_on = re.search(r"vcms_en_next = clock_to\(upper_next, quarter_next, (\d+)\)", text)
    slot = int(re.search(r"SLOT_CLOCKS\s*=\s*(\d+);", text).group(1))
    line = int(re.search(r"LINE_SLOTS\s*=\s*(\d+);", text).group(1))
    samples = int(re.search(r"SAMPLE_SLOTS\s*=\s*(\d+);", text).group(1))
    assert "|| clock_is(upper_next, quarter_next, SLOT_CLOCKS * LINE_SLOTS - 1)" in text
    assert int(last_on.group(1)) < samples * slot
    # it comes on again in the last clock of the line, after the last transfer has ended
    assert (line - 1) * slot + readout.TRANSFER_LAST_CLOCK < slot * line - 1
    assert line - samples == readout.COLUMNS


def test_output_is_read_at_the_model_gate_share():
    # the transfer gate falls from 1.8 V at 4 s to 0 at 5 s and the output equals the time,
    # so the bench reads the output at 5 - share
    time = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0]
    table = {"time": time, "vdd": [1.8] * len(time), "outp": list(time), "outn": [0.0] * len(time),
             "shs_bus": [1.8, 1.8, 0.9, 0, 0, 0, 0, 0, 0, 0, 0],
             "shr_bus": [1.8, 1.8, 1.8, 1.8, 0.9, 0, 0, 0, 0, 0, 0]}
    for column in range(readout.COLUMNS):
        table[f"col{column}"] = [0.7] * len(time)
        table[f"xfer{column}"] = [0, 0, 0, 0, 0, 0, 0, 0, 1.8, 0, 0]
    _, _, outputs = figures.line_samples(table, 0)
    assert outputs[0] == pytest.approx(5 - readout.OUTPUT_GATE_SHARE, abs=1e-9)


def test_bottom_switch_charge_from_two_column_levels():
    # 64 fF plates: -10 mV at a 0.8 V column is -0.64 fC, -15 mV at 0.5 V is -0.96 fC, so the
    # slope is 0.32 fC / 0.3 V and the charge at 0 V is -0.64 - 0.8 x 1.0667 = -1.4933 fC
    found = {"plate_cap": 64e-15, "level_reset": 0.8, "level_signal": 0.5,
             "reset_before": 0.8, "reset_after": 0.79, "signal_before": 0.5, "signal_after": 0.485}
    charge = model_bench.bottom_charge(found)
    assert charge["charge_bottom_slope"] == pytest.approx(1.0667e-15, rel=1e-4, abs=0)
    assert charge["charge_bottom_0"] == pytest.approx(-1.4933e-15, rel=1e-4, abs=0)
    with pytest.raises(SystemExit):
        model_bench.bottom_charge(dict(found, level_signal=0.78))
