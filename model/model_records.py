"""Long records from the readout model: the transfer over 64 levels and the noise by contribution.

python3 model/model_records.py transfer|noise PARAMETERS... reads parameter files that the
model bench wrote, or every one below a folder.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))

import figures  # noqa: E402
from nipcast import parameters, readout  # noqa: E402

LEVELS = 64
ZERO_CELSIUS_K = 273.15
NOISE_LIMIT_UV = 600
NOISE_STRETCH_UV = 400

NOISE_TERMS = (("sampling_ktc", "sampling kT/C of Csig and Crst"),
               ("pixel_and_load", "pixel follower and column load"),
               ("ota_sampling", "OTA thermal frozen on Csig and Crst"),
               ("ota_transfer_thermal", "OTA thermal in the transfer"),
               ("ota_transfer_flicker", "OTA 1/f in the transfer"),
               ("amplifier_reset", "amplifier reset, kT/C and OTA thermal times G1"),
               ("cf_ktc", "Cf far plates at CFR"),
               ("total", "total"))


def parameter_paths(names):
    """Parameter files given, and every parameters.json under a folder given."""
    paths = []
    for name in names:
        if os.path.isdir(name):
            found = [os.path.join(folder, "parameters.json")
                     for folder, _, files in sorted(os.walk(name)) if "parameters.json" in files]
            if not found:
                raise parameters.ParameterError(f"{name}: no parameters.json below it")
            paths += found
        else:
            paths.append(name)
    return paths


def transfer_figures(model, differences, reset_level):
    """Gain, nonlinearity and worst error of uniform rows at each column difference."""
    outputs, errors, judged = [], [], []
    for difference in differences:
        row, _ = model.row([reset_level - difference] * readout.COLUMNS,
                           [reset_level] * readout.COLUMNS)
        outputs.append(row)
        for column, value in enumerate(row):
            judged.append((difference, column))
            errors.append(figures.errors_pct([difference], [value])[0])
    index, error = worst_error(errors)
    slopes, nonlinearity = [], []
    for column in range(readout.COLUMNS):
        column_out = [row[column] for row in outputs]
        slopes.append(figures.fit_line(differences, column_out)[0])
        nonlinearity.append(figures.nonlinearity_pct(differences, column_out))
    return {"gain_min": min(slopes), "gain_max": max(slopes),
            "nl_pct": max(nonlinearity), "max_error_pct": abs(error),
            "worst_difference_v": judged[index][0], "worst_column": judged[index][1]}


def worst_error(errors):
    """Index and value of the error of largest magnitude (figures.worst)."""
    return figures.worst(errors)


def transfer(paths):
    print("corner   gain_min  gain_max  nl_pct  max_error_pct  at_mv  column")
    for path in paths:
        values = parameters.read(path)
        model = readout.Readout(values)
        differences = [figures.COLUMN_SWING_V * step / (LEVELS - 1) for step in range(LEVELS)]
        found = transfer_figures(model, differences, values["column_level"])
        print(f"{values['corner']:8s} {found['gain_min']:8.5f}  {found['gain_max']:8.5f}"
              f"  {found['nl_pct']:6.4f}  {found['max_error_pct']:13.4f}"
              f"  {1e3 * found['worst_difference_v']:5.1f}  {found['worst_column']:6d}   ({path})")


def noise(paths):
    names = "  ".join(f"{name:>20s}" for name, _ in NOISE_TERMS)
    print("uV rms at the temperature of the noise block simulations, referred to the column line")
    print(f"corner    temp_c  {names}  limit  stretch")
    for path in paths:
        values = parameters.read(path)
        temp_c = values["noise_temp_c"]
        parts = readout.Readout(values).noise(temp_c + ZERO_CELSIUS_K)
        row = "  ".join(f"{1e6 * parts[name]:20.1f}" for name, _ in NOISE_TERMS)
        total = 1e6 * parts["total"]
        limit = "met" if total <= NOISE_LIMIT_UV else "missed"
        stretch = "met" if total <= NOISE_STRETCH_UV else "missed"
        print(f"{values['corner']:8s}  {temp_c:6.1f}  {row}  {limit:5s}  {stretch}   ({path})")
    for name, about in NOISE_TERMS:
        print(f"  {name}: {about}")


RECORDS = {"transfer": transfer, "noise": noise}


def main(arguments):
    if not arguments or arguments[0] not in RECORDS:
        raise SystemExit("usage: model_records.py transfer|noise PARAMETERS...")
    if len(arguments) < 2:
        raise SystemExit("model_records.py: no parameter file given; the model bench writes them"
                         " (make signoff, or make model-bench CORNER=...)")
    try:
        RECORDS[arguments[0]](parameter_paths(arguments[1:]))
    except parameters.ParameterError as error:
        raise SystemExit(f"model_records.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
