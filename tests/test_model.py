import copy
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
    assert readout.kt_over_c(0.5e-12, 343) == pytest.approx(97.3e-6, rel=1e-3)


def test_ktc_needs_a_capacitor():
    with pytest.raises(ValueError):
        readout.kt_over_c(0.0, 343)


def test_sampling_ktc_of_two_capacitors():
    values = case_values()
    values["unit_cap"] = 0.125e-12
    # Csig and Crst of 0.5 pF, two samples at 343 K
    noise = readout.Readout(values).noise(343)
    assert noise["sampling_ktc"] == pytest.approx(2 ** 0.5 * 97.3e-6, rel=1e-3)


def test_ideal_gain_is_the_capacitor_ratio():
    assert readout.ideal_gain(0.5e-12, 0.25e-12) == pytest.approx(2.0, rel=1e-9)
    assert readout.ideal_gain(0.5e-12, 0.3125e-12) == pytest.approx(1.6, rel=1e-9)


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
    assert uniform_row(model, 0.1)[0] == pytest.approx(0.2 / (1 + 3.6 / 1000), rel=1e-9)
    assert readout.finite_gain(2.0, 0.25, 1000) == pytest.approx(2 / 1.004, rel=1e-9)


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
    assert found["worst_difference_v"] == pytest.approx(0.3, rel=1e-9)
    # the crowbar puts the two capacitors in series, so the column's gain is 2 x 2.02 / 2.01
    assert found["max_error_pct"] == pytest.approx(100 * (2.02 / 2.01 - 1), rel=1e-6)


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
    assert found == [["BUSN", "BUSP", pytest.approx(26.5e-15, rel=1e-9)], ["BUSP", "far_p", pytest.approx(12e-15, rel=1e-9)]]


def test_netlist_without_the_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota INP INN\nC1 INP INN 1f\n.ends\n")
    with pytest.raises(parameters.ParameterError):
        parameters.netlist_couplings(str(path))


def test_noise_density_splits_into_white_and_flicker():
    white, flicker = 1e-14, 2e-10
    found = {"density_1k": (white + flicker / 1e3) ** 0.5, "density_1meg": (white + flicker / 1e6) ** 0.5}
    assert model_bench.split_density(found) == pytest.approx((white, flicker), rel=1e-9)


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
