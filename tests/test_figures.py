import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import bench_figures  # noqa: E402
import figures  # noqa: E402
import ngspice  # noqa: E402
import noise_devices  # noqa: E402
import sample_summary  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_table_reads_names_and_values():
    table = figures.read_table(os.path.join(CASES, "small_table.txt"))
    assert table["shs_top"] == [0.0, 1.8, 0.0]
    assert table["vdd"][1] == 1.8


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(ValueError):
        figures.read_table(os.path.join(CASES, name))


def test_missing_table_fails():
    with pytest.raises(OSError):
        figures.read_table(os.path.join(CASES, "no_such_table.txt"))


def test_crossings_tell_rising_from_falling():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert figures.crossings(time, values, 1.0, falling=False) == [0.5]
    assert figures.crossings(time, values, 1.0, falling=True) == [2.5]


def test_error_is_against_twice_the_difference():
    differences = figures.column_differences([0.60, 0.50], [0.70, 0.80])
    assert differences == pytest.approx([0.10, 0.30], abs=1e-12)
    errors = figures.errors_pct(differences, [0.20, 0.606])
    assert errors == pytest.approx([0.0, 1.0], abs=1e-9)


def test_swapped_samples_flip_the_sign():
    forward = figures.column_differences([0.5], [0.8])
    swapped = figures.column_differences([0.8], [0.5])
    assert forward[0] == pytest.approx(-swapped[0], abs=1e-12)
    assert figures.errors_pct(swapped, [0.6])[0] == pytest.approx(200.0, rel=1e-9)


def test_in_scale_drops_only_over_range_columns():
    assert figures.in_scale([0.0, 0.15, 0.30, 0.32, 0.29]) == [0, 1, 2, 4]


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.5, 0.3], (1, -0.5)),
    ([0.3, -0.5, 0.1], (1, -0.5)),
    ([0.2, 0.4], (1, 0.4)),
    ([0.4, 0.2], (0, 0.4)),
])
def test_worst_column_in_either_order(values, expected):
    assert figures.worst(values) == expected


@pytest.mark.parametrize("values, expected", [
    ([0.3, 0.3], (0, 0.3)),
    ([-0.3, 0.3], (0, -0.3)),
    ([0.1, 0.3, 0.2, -0.3], (1, 0.3)),
])
def test_worst_takes_the_first_of_equal_magnitudes(values, expected):
    assert figures.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        figures.worst([])


def test_line_fit_gives_the_gain():
    x = [0.0, 0.1, 0.2, 0.3]
    slope, intercept = figures.fit_line(x, [2 * value + 0.01 for value in x])
    assert slope == pytest.approx(2.0, rel=1e-9)
    assert intercept == pytest.approx(0.01, abs=1e-12)


def test_nonlinearity_of_one_bent_point():
    x = [0.0, 0.1, 0.2, 0.3, 0.4]
    y = [2 * value for value in x]
    y[2] += 0.0075
    # the fit takes a fifth of the bend, so 6 mV of residue remains: 1 % of 600 mV
    assert figures.nonlinearity_pct(x, y) == pytest.approx(1.0, rel=1e-6)


def test_rms_ignores_the_common_level():
    assert figures.rms_about_mean([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.0, rel=1e-9)
    assert figures.rms_about_mean([3.0, 1.0, 3.0, 1.0]) == pytest.approx(1.0, rel=1e-9)


def test_value_at_interpolates_inside_the_run():
    time, values = [0.0, 1e-6, 2e-6], [0.1, 0.2, 0.4]
    assert figures.value_at(time, values, 1.5e-6) == pytest.approx(0.3, rel=1e-9)
    assert figures.value_at(time, values, 0.0) == pytest.approx(0.1, rel=1e-12)
    assert figures.value_at(time, values, 2e-6) == pytest.approx(0.4, rel=1e-12)


@pytest.mark.parametrize("when", [-1e-9, 2.001e-6, 1.0])
def test_value_at_refuses_a_time_outside_the_run(when):
    with pytest.raises(ValueError, match="outside the run"):
        figures.value_at([0.0, 1e-6, 2e-6], [0.1, 0.2, 0.4], when)


def test_power_counts_a_line_over_its_pixel_time():
    time = [index * 10e-6 for index in range(21)]
    table = {"time": time, "vdd": [1.8] * 21, "i(vsupply)": [-10e-6] * 21}
    # 18 uW for 100 us, spread over the 80 us of 16 pixels
    assert figures.average_power(table, 50e-6) == pytest.approx(22.5e-6, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        figures.average_power(table, 150e-6)


def synthetic_lines(outputs, drops, signal=0.70, vdd=1.8):
    """Table of whole lines of 100 us: in each, SHS_BUS falls at 6 us, SHR_BUS at
    14 us and XFER k at 24.1 + 5 k us. outputs and drops hold 16 values a line."""
    steps = [index * 0.25e-6 for index in range(400 * len(outputs) + 1)]
    table = {"time": steps, "vdd": [vdd] * len(steps), "i(vsupply)": [-10e-6] * len(steps)}

    def gate(opens, closes):
        return [vdd if any(opens + 100e-6 * line <= t < closes + 100e-6 * line
                           for line in range(len(outputs))) else 0.0 for t in steps]

    table["row_sel0"] = gate(0.1e-6, 14.6e-6)
    table["shs_top"] = gate(0.0, 2.8e-6)
    table["shs_bus"] = gate(0.0, 6.1e-6)
    table["shr_bus"] = gate(7.9e-6, 14.1e-6)
    out_p, out_n = [], []
    for t in steps:
        line, within = min(int(t // 100e-6), len(outputs) - 1), t % 100e-6
        column = min(15, max(0, int((within - 20e-6) // 5e-6)))
        value = outputs[line][column] if within >= 20e-6 else 0.0
        out_p.append(0.75 + value / 2)
        out_n.append(0.75 - value / 2)
    table["outp"], table["outn"] = out_p, out_n
    for column in range(16):
        table[f"col{column}"] = [signal - drops[min(int(t // 100e-6), len(drops) - 1)][column]
                                 if t % 100e-6 < 7e-6 else signal for t in steps]
        table[f"xfer{column}"] = gate(21.3e-6 + 5e-6 * column, 24.1e-6 + 5e-6 * column)
    return table


def synthetic_line(outputs, drops=None):
    return synthetic_lines([outputs], [drops or [0.0] * 16])


def write_table(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_line_samples_read_at_the_edges():
    drops = [0.02 * column for column in range(16)]
    outputs = [2 * drop + 0.001 for drop in drops]
    signal, reset, result = figures.line_samples(synthetic_line(outputs, drops=drops), 0)
    assert figures.column_differences(signal, reset) == pytest.approx(drops, abs=1e-9)
    assert result == pytest.approx(outputs, abs=1e-9)


def test_output_is_read_where_the_transfer_ends():
    drops = [0.02 * column for column in range(16)]
    outputs = [2 * drop + 0.001 for drop in drops]
    table = synthetic_line(outputs, drops=drops)

    # the output still moves while the transfer gate is open and settles at its last step
    for column in range(16):
        gate = table[f"xfer{column}"]
        for index in range(len(gate) - 1):
            if gate[index] > 0 and gate[index + 1] > 0:
                table["outp"][index], table["outn"][index] = 0.70, 0.80
    _, _, result = figures.line_samples(table, 0)
    assert result == pytest.approx(outputs, abs=1e-9)


def test_output_is_read_before_the_bus_taps_open():
    drops = [0.02 * column for column in range(16)]
    outputs = [2 * drop + 0.001 for drop in drops]
    table = synthetic_line(outputs, drops=drops)

    # each transfer gate falls in 0.25 us steps from 90 % of the supply; the taps open
    # below that and move the output by 20 mV
    ramp = (0.9, 0.7, 0.5, 0.3)
    for column in range(16):
        gate = table[f"xfer{column}"]
        last = max(index for index, value in enumerate(gate) if value > 0)
        for step, share in enumerate(ramp, start=1):
            gate[last + step] = share * 1.8
            if step > 1:
                table["outp"][last + step] += 0.01
                table["outn"][last + step] -= 0.01
    _, _, result = figures.line_samples(table, 0)
    assert result == pytest.approx(outputs, abs=1e-9)


def test_column_kick_at_the_edge_is_not_read():
    drops = [0.01 * column for column in range(16)]
    table = synthetic_line([2 * drop for drop in drops], drops=drops)
    time = table["time"]
    after = next(index for index, t in enumerate(time) if t > 6.1e-6)
    rows = [(6.120e-6, 1.8, 0.0), (6.121e-6, 0.0, -0.01), (6.200e-6, 0.0, 0.0)]
    for offset, (when, gate, kick) in enumerate(rows):
        index = after + offset
        for name, values in table.items():
            values.insert(index, values[index - 1])
        table["time"][index] = when
        table["shs_bus"][index] = gate
        for column in range(16):
            table[f"col{column}"][index] += kick
    signal, reset, _ = figures.line_samples(table, 0)
    assert figures.column_differences(signal, reset) == pytest.approx(drops, abs=1e-4)


def test_line_start_skips_the_flush():
    table = synthetic_line([0.0] * 16)
    # a flush selects row 0 from 0.5 to 2 us, the line from 2.5 us on (0.25 us steps)
    table["row_sel0"] = [1.8 if 0.4e-6 <= t < 1.9e-6 or 2.4e-6 <= t < 14.6e-6 else 0.0
                         for t in table["time"]]
    assert figures.line_start(table) == pytest.approx(2.375e-6, abs=1e-9)


def test_line_start_needs_a_selected_row():
    table = synthetic_line([0.0] * 16)
    table["row_sel0"] = [0.0] * len(table["time"])
    with pytest.raises(ValueError):
        figures.line_start(table)


def test_line_samples_need_every_vector():
    table = synthetic_line([0.0] * 16)
    del table["xfer7"]
    with pytest.raises(ValueError):
        figures.line_samples(table, 0)


def test_a_line_not_in_the_run_fails():
    with pytest.raises(ValueError):
        figures.line_samples(synthetic_line([0.0] * 16), 1)


def test_bench_without_its_table_fails(tmp_path):
    with pytest.raises(OSError):
        bench_figures.main(["dark", str(tmp_path)])


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        bench_figures.main(["nokit"])


def test_table_of_wrdata_all_drops_the_repeated_scale():
    table = figures.read_table(os.path.join(CASES, "wrdata_all_table.txt"))
    assert sorted(table) == ["i(vsupply)", "outp", "time", "vdd"]
    assert table["i(vsupply)"] == [0.0, -2e-06]


def test_table_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-6 2\n 1e-6 3\n 2e-6 4\n")
    assert figures.read_table(str(path)) == {"time": [0.0, 1e-6, 2e-6], "a": [1.0, 3.0, 4.0]}
    path.write_text(" time v(a)\n 0 1\n 2e-6 2\n 1e-6 3\n")
    with pytest.raises(ValueError):
        figures.read_table(str(path))


def readout_folder(tmp_path, row1_drop):
    row0 = [0.02 * column for column in range(16)]
    row0[8] = 0.33
    row1 = [row1_drop] * 16
    outputs = [[2 * drop + 0.003 for drop in row0], [2 * drop for drop in row1]]
    # the over-range column has an error of its own, which no row figure may take in
    outputs[0][8] = 0.5
    write_table(synthetic_lines(outputs, [row0, row1]), tmp_path / "readout.txt")
    return str(tmp_path)


def test_readout_judges_row_1_and_skips_the_over_range_column(tmp_path, capsys):
    bench_figures.main(["readout", readout_folder(tmp_path, 0.295)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    # the 3 mV offset of row 0 is the worst error: 0.5 % of 600 mV
    assert float(printed["max_error_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert float(printed["gain"]) == pytest.approx(2.0, abs=1e-4)
    assert float(printed["row1_columns_judged"]) == 16
    # the offset is the mean of the 15 judged columns of row 0
    assert float(printed["row0_offset_mv"]) == pytest.approx(3.0, rel=1e-6)
    assert float(printed["row1_offset_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["power_uw"]) == pytest.approx(22.5, rel=1e-3)


@pytest.mark.parametrize("drop", [0.305, 0.270])
def test_readout_fails_when_row_1_leaves_its_light(tmp_path, drop):
    with pytest.raises(ValueError):
        bench_figures.main(["readout", readout_folder(tmp_path, drop)])


def test_dark_prints_the_row_offset_and_worst_error(tmp_path, capsys):
    outputs = [0.0012] * 16
    outputs[5] = -0.0024
    write_table(synthetic_lines([outputs] * 8, [[0.0] * 16] * 8), tmp_path / "dark.txt")
    bench_figures.main(["dark", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["offset_mv"]) == pytest.approx(0.975, abs=1e-3)
    # column 5, -2.4 mV of 600 mV
    assert float(printed["max_error_pct"]) == pytest.approx(0.4, abs=1e-3)


def test_frame_fpn_takes_column_means_over_the_rows():
    # rows that cancel column by column leave no column pattern
    assert figures.frame_fpn([[1.0, 3.0], [3.0, 1.0]]) == pytest.approx(0.0, abs=1e-12)
    assert figures.frame_fpn([[0.0, 2.0], [0.0, 2.0], [0.0, 2.0]]) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ValueError):
        figures.frame_fpn([[0.0, 2.0], [0.0]])
    with pytest.raises(ValueError):
        figures.frame_fpn([])


def pattern(amplitude, sign=1):
    return [sign * amplitude * (-1) ** column for column in range(16)]


@pytest.mark.parametrize("worse", ["first", "second"])
def test_dark_takes_the_worse_frame(tmp_path, capsys, worse):
    # at the output: 2 mV alternating on every row of one frame (1 mV at the column line),
    # and in the other 4 mV lines whose pattern flips between rows 1 and 2
    steady = [pattern(0.002)] * 4
    cancelling = [pattern(0.004), pattern(0.004), pattern(0.004, -1), pattern(0.004, -1)]
    lines = steady + cancelling if worse == "first" else cancelling + steady
    write_table(synthetic_lines(lines, [[0.0] * 16] * 8), tmp_path / "dark.txt")
    bench_figures.main(["dark", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    other = "second" if worse == "first" else "first"
    assert float(printed[f"fpn_{worse}_frame_mv"]) == pytest.approx(1.0, rel=1e-6)
    assert float(printed[f"fpn_{other}_frame_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["fpn_mv"]) == pytest.approx(1.0, rel=1e-6)
    assert float(printed["line4_fpn_mv"]) == pytest.approx(2.0 if worse == "first" else 1.0,
                                                           rel=1e-6)


def test_dark_needs_eight_lines(tmp_path):
    write_table(synthetic_lines([[0.0] * 16] * 7, [[0.0] * 16] * 7), tmp_path / "dark.txt")
    with pytest.raises(ValueError):
        bench_figures.main(["dark", str(tmp_path)])


def saturation_folder(tmp_path, lit):
    drops = [0.68] * 16
    for column in lit:
        drops[column] = 0.29
    outputs = [2 * drop - 0.0006 if drop < 0.3 else 1.3 for drop in drops]
    write_table(synthetic_line(outputs, drops=drops), tmp_path / "saturation.txt")
    return str(tmp_path)


def test_saturation_judges_the_four_lit_columns(tmp_path, capsys):
    bench_figures.main(["saturation", saturation_folder(tmp_path, (0, 5, 10, 15))])
    out = capsys.readouterr().out
    assert "columns_judged = 4" in out
    assert "max_error_pct = 0.1000" in out
    assert "offset_mv = -0.6000" in out


def test_saturation_fails_when_a_saturated_column_is_in_scale(tmp_path):
    with pytest.raises(ValueError):
        bench_figures.main(["saturation", saturation_folder(tmp_path, (0, 5, 9, 10, 15))])


def settling_folder(tmp_path, held):
    steps = [index * 0.25e-6 for index in range(81)]
    table = {"time": steps, "vdd": [1.7] * len(steps)}
    # XFER passes half supply at 1 us, so the edge is at 4.5 us: the output is 2 mV
    # short there and final 10 us later
    table["xfer15"] = [0.85 if t == 1e-6 else 1.7 if 1e-6 < t and (held or t < 4.6e-6) else 0.0
                       for t in steps]
    output = [0.598 + 0.002 * min(1.0, max(0.0, (t - 4.5e-6) / 10e-6)) for t in steps]
    table["outp"] = [0.75 + value / 2 for value in output]
    table["outn"] = [0.75 - value / 2 for value in output]
    write_table(table, tmp_path / "settling.txt")
    return str(tmp_path)


def test_settling_is_the_move_after_the_edge(tmp_path, capsys):
    bench_figures.main(["settling", settling_folder(tmp_path, held=True)])
    out = capsys.readouterr().out
    assert "error_mv = 2.0000" in out
    assert "xfer_held_pct = 100.00" in out


def test_settling_fails_when_hold_lets_the_transfer_end(tmp_path):
    with pytest.raises(ValueError):
        bench_figures.main(["settling", settling_folder(tmp_path, held=False)])


def test_sample_statistics_known_answer():
    mean, sigma, worst = figures.sample_statistics([1.0, 3.0])
    assert mean == pytest.approx(2.0, rel=1e-12)
    assert sigma == pytest.approx(2 ** 0.5, rel=1e-12)
    assert worst == 3.0


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2]])
def test_sample_statistics_worst_in_either_order(values):
    assert figures.sample_statistics(values)[2] == -0.9


def test_sample_statistics_needs_two_samples():
    with pytest.raises(ValueError):
        figures.sample_statistics([1.0])


def test_printed_figures_are_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("dark: column  signal_v\nfpn_mv = 0.0715\noffset_mv = -0.2076\n")
    for figures_only in (False, True):
        found = ngspice.read_printed(str(log), figures_only)
        assert found == {"fpn_mv": pytest.approx(0.0715, rel=1e-12),
                         "offset_mv": pytest.approx(-0.2076, rel=1e-12)}


@pytest.mark.parametrize("value", ["1m", "2.2u", "0.07.15", "nan", "inf", "1_000", "x", "",
                                   "0.5 mV", "1e-3 at= 2e-6"])
def test_figure_that_is_not_a_number_fails_where_it_is_read(tmp_path, value):
    log = tmp_path / "post.log"
    log.write_text(f"dark: column  signal_v\nfpn_mv = {value}\n")
    with pytest.raises(ValueError, match=r"post\.log:2: fpn_mv"):
        ngspice.read_printed(str(log), figures_only=True)


@pytest.mark.parametrize("value", ["1m", "2.2u", "nan", "", "0.5 mV", "1e-3 at=", "1e-3 by= 2"])
def test_figure_in_a_log_that_is_not_a_number_fails(value):
    with pytest.raises(ValueError, match="run.log:1: dc_gain_db"):
        ngspice.printed(f"dc_gain_db = {value}\n", "run.log")


def test_ngspice_lines_beside_the_figures_are_passed_over():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(out) = 1.800000e+00\n"
            "vmax                =  1.790000e+00 at=  2.500000e-06\n"
            "vmean               =  9.000000e-01 from=  0.000000e+00 to=  1.000000e-05\n"
            "Total analysis time (seconds) = 3.4\n"
            "ota_ugf = 2.7003E+06\n")
    found = ngspice.printed(text, "run.log")
    assert found == {"vmax": pytest.approx(1.79, rel=1e-12),
                     "vmean": pytest.approx(0.9, rel=1e-12),
                     "ota_ugf": pytest.approx(2.7003e6, rel=1e-12)}


@pytest.mark.parametrize("line", ["Total analysis time (seconds) = 3.4", "max error = 1",
                                  "vmax = 1.79 at= 2.5e-06", "row 1: offset=2"])
def test_figures_file_refuses_any_other_line_with_an_equals_sign(line):
    with pytest.raises(ValueError, match="post.log:2"):
        ngspice.printed(f"fpn_mv = 0.07\n{line}\n", "post.log", figures_only=True)


FIGURE_DECK = """figure deck
v1 a 0 pulse(0 1 1u 1n 1n 1u 4u)
r1 a 0 1k
.control
set num_threads=1
tran 10n 3u
meas tran rise_time when v(a)={level} rise=1
echo "rise_us = $&rise_time"
.endc
.end
"""


def test_run_gives_the_log_with_its_figures(tmp_path):
    deck = tmp_path / "figure.sp"
    deck.write_text(FIGURE_DECK.format(level=0.5))
    text = ngspice.run(str(deck), str(tmp_path))
    assert (tmp_path / "figure.log").read_text() == text
    assert ngspice.printed(text, "figure.log") == {
        "rise_time": pytest.approx(1.0005e-6, rel=1e-4, abs=0), "rise_us": pytest.approx(1.0005e-6, rel=1e-4, abs=0)}


def test_run_refuses_a_failed_measure(tmp_path):
    deck = tmp_path / "figure.sp"
    deck.write_text(FIGURE_DECK.format(level=2))
    with pytest.raises(ngspice.RunError) as error:
        ngspice.run(str(deck), str(tmp_path))
    assert "rise_time" in error.value.reason


def test_run_refuses_a_non_zero_exit(tmp_path):
    with pytest.raises(ngspice.RunError) as error:
        ngspice.run(str(tmp_path / "absent.sp"), str(tmp_path))
    assert error.value.reason == "exit status 1"


def sample_folder(tmp_path, values):
    for number, value in enumerate(values, start=1):
        run = tmp_path / "spec" / "dark" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"dark: column  signal_v\nfpn_mv = {value}\n")
        (run / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    return str(tmp_path)


def test_sample_summary_reads_each_sample(tmp_path, capsys):
    sample_summary.main([sample_folder(tmp_path, ["0.07", "0.09"]), "dark", "fpn_mv"])
    out = capsys.readouterr().out
    assert "| 2 | 0.09 |" in out
    assert "| mean | 0.08 |" in out


@pytest.mark.parametrize("value", ["1m", "70u", "failed"])
def test_sample_summary_refuses_a_text_value(tmp_path, value):
    with pytest.raises(ValueError, match="tt_sample_2/post.log:2"):
        sample_summary.main([sample_folder(tmp_path, ["0.07", value]), "dark", "fpn_mv"])


@pytest.mark.parametrize("word", ["1m", "1.8O00000e+00", "nan", "-inf"])
def test_table_value_that_is_not_a_number_fails(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text(f" time v(a)\n 0 1\n 1e-6 {word}\n 2e-6 4\n")
    with pytest.raises(ValueError, match="table.txt:3"):
        figures.read_table(str(path))


def test_table_must_start_with_its_scale(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v(a) time\n 1 0\n 2 1e-6\n")
    with pytest.raises(ValueError, match="not time"):
        figures.read_table(str(path))


def moving_line(columns):
    """One line in 10 ns steps: SHS_TOP falls at 2.775 us and SHS_BUS at 6.025 us, both
    crossing half supply midway between two steps. columns maps each column to a
    function of time in us."""
    steps = [index * 10e-9 for index in range(801)]
    table = {"time": steps, "vdd": [1.8] * len(steps)}
    table["shs_top"] = [1.8 if t < 2.7705e-6 else 0.0 for t in steps]
    table["shs_bus"] = [1.8 if 2.99e-6 < t < 6.0205e-6 else 0.0 for t in steps]
    for column, level in enumerate(columns):
        table[f"col{column}"] = [level(1e6 * t) for t in steps]
    return table


def test_column_move_of_a_straight_drift_is_all_drift():
    # 0.3 mV/us from 2.765 to 6.015 us
    raw, settling = figures.column_moves(moving_line([lambda t: 0.6 - 0.3e-3 * t]), 0, 1)
    assert raw[0] == pytest.approx(-0.975e-3, abs=1e-9)
    assert settling[0] == pytest.approx(0.0, abs=1e-9)


def test_column_still_settling_shows_in_the_settling_move():
    # a step of -0.4 mV at 3.4 us, after the top plates leave VCMS and before the middle
    raw, settling = figures.column_moves(
        moving_line([lambda t: 0.6 - (0.4e-3 if t >= 3.4 else 0.0)]), 0, 1)
    assert raw[0] == pytest.approx(-0.4e-3, abs=1e-9)
    assert settling[0] == pytest.approx(-0.4e-3, abs=1e-9)


def test_column_move_is_read_ahead_of_both_edges():
    # kicks that start at the edges themselves are not read
    kicked = lambda t: 0.6 + (5e-3 if 2.775 <= t < 2.9 or t >= 6.025 else 0.0)  # noqa: E731
    raw, settling = figures.column_moves(moving_line([kicked]), 0, 1)
    assert raw[0] == pytest.approx(0.0, abs=1e-9)
    assert settling[0] == pytest.approx(0.0, abs=1e-9)


def test_column_move_needs_the_top_plate_edge():
    table = moving_line([lambda t: 0.6])
    del table["shs_top"]
    with pytest.raises(ValueError):
        figures.column_moves(table, 0, 1)
    table["shs_top"] = [0.0] * len(table["time"])
    with pytest.raises(ValueError):
        figures.column_moves(table, 0, 1)


def late_light_folder(tmp_path, bench, late_column):
    """Lines of the readout or saturation bench in which one column still falls by 20 mV
    between SHS_TOP (read at 2.865 us) and the middle of the bus window."""
    if bench == "readout":
        row0 = [0.02 * column for column in range(16)]
        row0[8] = 0.33
        drops = [row0, [0.295] * 16]
    else:
        drops = [[0.29 if column in (0, 5, 10, 15) else 0.68 for column in range(16)]]
    outputs = [[2 * drop if drop < 0.3 else 1.3 for drop in line] for line in drops]
    table = synthetic_lines(outputs, drops)
    column_line = table[f"col{late_column}"]
    for index, t in enumerate(table["time"]):
        if t % 100e-6 < 3.1e-6:
            column_line[index] += 20e-3
    write_table(table, tmp_path / f"{bench}.txt")
    return str(tmp_path)


@pytest.mark.parametrize("bench, column", [("readout", 3), ("saturation", 5)])
def test_late_light_refuses_the_run(tmp_path, capsys, bench, column):
    with pytest.raises(ValueError):
        bench_figures.main([bench, late_light_folder(tmp_path, bench, column)])
    out = capsys.readouterr().out
    assert f"row 0 column {column}" in out
    assert "column_move_mv = 20.0000" in out
    assert "column_settling_mv = 20.0000" in out


@pytest.mark.parametrize("late, still", [(3, 12), (12, 3)])
def test_largest_move_is_found_in_either_order(tmp_path, capsys, late, still):
    table = synthetic_lines([[0.0] * 16], [[0.0] * 16])
    for column, size in ((late, 30e-3), (still, 12e-3)):
        column_line = table[f"col{column}"]
        for index, t in enumerate(table["time"]):
            if t < 3.1e-6:
                column_line[index] += size
    with pytest.raises(ValueError):
        bench_figures.check_column_moves(table, {0: range(16)})
    out = capsys.readouterr().out
    assert f"row 0 column {late}" in out
    assert "column_move_mv = 30.0000" in out


def test_first_of_two_equal_moves_is_named(capsys):
    table = synthetic_lines([[0.0] * 16], [[0.0] * 16])
    for column in (3, 12):
        column_line = table[f"col{column}"]
        for index, t in enumerate(table["time"]):
            if t < 3.1e-6:
                column_line[index] += 30e-3
    with pytest.raises(ValueError, match="row 0 column 3 moves"):
        bench_figures.check_column_moves(table, {0: range(16)})
    assert "row 0 column 3\n" in capsys.readouterr().out


def test_slow_drift_is_printed_and_passes(capsys):
    table = synthetic_lines([[0.0] * 16], [[0.0] * 16])
    table["col7"] = [value - 2e-3 * 1e6 * t for value, t in zip(table["col7"], table["time"])]
    bench_figures.check_column_moves(table, {0: range(16)})
    out = capsys.readouterr().out
    # 2 mV/us over the 3.25 us from 2.865 to 6.115 us, less 10 ns at each edge
    assert "column_move_mv = 6.5000" in out
    assert "column_settling_mv = 0.0000" in out


def test_saturated_column_creep_does_not_refuse_the_run(capsys):
    table = synthetic_lines([[0.0] * 16], [[0.0] * 16])
    table["col4"] = [value - 4e-3 * 1e6 * t for value, t in zip(table["col4"], table["time"])]
    judged = [column for column in range(16) if column != 4]
    bench_figures.check_column_moves(table, {0: judged})
    out = capsys.readouterr().out
    assert "row 0 column 4" in out
    assert "column_move_mv = 13.0000" in out
    assert "judged_column_move_mv = 0.0000" in out


def test_falling_column_through_the_window_refuses_the_run():
    table = synthetic_lines([[0.0] * 16], [[0.0] * 16])
    table["col7"] = [value - 4e-3 * 1e6 * t for value, t in zip(table["col7"], table["time"])]
    with pytest.raises(ValueError):
        bench_figures.check_column_moves(table, {0: range(16)})


PIXEL = "onoise.m.xpixel.xm3.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "onoise_r.xbias.xr1.rbody"


def noise_table(path, densities, frequency=(1e3, 2e3, 3e3)):
    """A wrdata table of flat noise densities, one column a vector."""
    names = ["frequency"] + list(densities)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for value in frequency:
            handle.write(" ".join(f"{number:.9e}" for number in
                                  [value] + list(densities.values())) + "\n")
    return str(path)


def test_device_noise_leaves_out_the_listed_parts(tmp_path):
    path = noise_table(tmp_path / "noise.txt", {
        "onoise_spectrum": 9e-7, PIXEL: 2e-7, PIXEL + ".id": 1e-7, PIXEL + ".1overf": 1e-7,
        RESISTOR: 1e-7, "onoise_r.xbias.xr1.rhead": 1e-7, RESISTOR + "_thermal": 1e-7})
    frequency, columns = noise_devices.read_spectra(path)
    powers = noise_devices.phase_powers(frequency, columns, sampled=False, gain=1.0)
    # flat densities over 2 kHz: (2e-7)^2 x 2000 and 2 x (1e-7)^2 x 2000
    assert powers == pytest.approx({"xpixel.xm3": 8e-11, "xbias.xr1": 4e-11}, rel=1e-9, abs=0)
    halved = noise_devices.phase_powers(frequency, columns, sampled=False, gain=2.0)
    assert halved["xpixel.xm3"] == pytest.approx(2e-11, rel=1e-9, abs=0)


def test_two_samples_weigh_low_frequencies_out():
    weights = noise_devices.sampled_weight([1.0, 1e9])
    assert weights[0] == pytest.approx(0.0, abs=1e-8)
    assert weights[1] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("powers", [{"a": 1.0, "b": 4.0, "c": 2.0, "d": 3.0},
                                    {"d": 3.0, "c": 2.0, "b": 4.0, "a": 1.0}])
def test_largest_devices_in_either_order(powers):
    assert noise_devices.largest(powers) == [("b", 4.0), ("d", 3.0), ("c", 2.0)]


def test_noise_tables_print_the_largest_devices(tmp_path, capsys):
    for name in ("noise_sampling.txt", "noise_reset.txt", "noise_transfer.txt"):
        noise_table(tmp_path / name, {PIXEL: 2e-7, RESISTOR: 1e-7})
    noise_devices.main([str(tmp_path)])
    out = capsys.readouterr().out
    # transfer: sqrt(8e-11) / 2 at the column is 4.5 uV, 80 % of the phase's power
    assert "transfer: 1 xpixel.xm3 4.5 uV, 80.0 % of the phase" in out
    assert "reset: 2 xbias.xr1 2.2 uV, 20.0 % of the phase" in out


@pytest.mark.parametrize("text", ["frequency onoise.m.x1.m1\n1e3 1e-7\n2e3 x\n",
                                  "frequency onoise.m.x1.m1\n1e3 1e-7\n2e3 1m\n",
                                  "frequency onoise.m.x1.m1\n1e3 1e-7\n1e3 1e-7\n",
                                  "frequency onoise.m.x1.m1\n1e3 1e-7\n2e3\n",
                                  "time onoise.m.x1.m1\n1e3 1e-7\n2e3 1e-7\n",
                                  "frequency onoise_spectrum\n1e3 1e-7\n2e3 1e-7\n"])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        frequency, columns = noise_devices.read_spectra(str(path))
        noise_devices.phase_powers(frequency, columns, sampled=True, gain=1.0)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(OSError):
        noise_devices.main([str(tmp_path)])
