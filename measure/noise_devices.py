"""Largest noise sources of each phase of the noise bench, from its per-device .noise tables.

Run by the sign-off tool after the noise deck: python3 measure/noise_devices.py reads
noise_sampling.txt, noise_reset.txt and noise_transfer.txt in $SIGNOFF_DIR (or the folder
given as the argument) and prints each phase's three largest devices.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import figures  # noqa: E402

SAMPLE_GAP_S = 8e-6
POINTS_PER_DECADE = 20
TRANSFER_GAIN = 2.0
SHOWN = 3

# phase, table, whether the two samples 8 us apart weigh the density, gain to the column
PHASES = [("sampling", "noise_sampling.txt", True, 1.0),
          ("reset", "noise_reset.txt", False, TRANSFER_GAIN),
          ("transfer", "noise_transfer.txt", False, TRANSFER_GAIN)]
PREFIXES = ("onoise.", "onoise_")
TOTALS = ("onoise_spectrum", "inoise_spectrum")


def read_spectra(path):
    """Frequency and every output noise density (V/sqrt(Hz)) of a wrdata table."""
    columns = figures.read_table(path, scale="frequency", short_names=False)
    return columns.pop("frequency"), columns


def device_spectra(columns):
    """Each device's own density, grouped by instance; the parts that ngspice also lists
    (thermal, 1overf, id and the like) are left out so nothing counts twice."""
    names = [name for name in columns if name.startswith(PREFIXES) and name not in TOTALS]
    whole = set(names)
    devices = {}
    for name in names:
        if any(name[:cut] in whole and name[cut] in "._" for cut in range(len(name))):
            continue
        # m.xpixel.xm3.msky130_fd_pr__nfet_01v8_lvt and r.xbias.xr1.rbody in a subcircuit,
        # rdark at the top level
        parts = name[len("onoise."):].split(".")
        instance = ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]
        if not instance:
            raise ValueError(f"noise vector {name} names no instance")
        devices.setdefault(instance, []).append(columns[name])
    if not devices:
        raise ValueError("no device noise in the table")
    return devices


def sampled_weight(frequency):
    """2 (1 - cos 2 pi f T), the cosine averaged over each point's share of the decade."""
    step = 10 ** (1 / (2 * POINTS_PER_DECADE))
    weights = []
    for value in frequency:
        low, high = value / step, value * step
        mean_cos = ((math.sin(2 * math.pi * SAMPLE_GAP_S * high)
                     - math.sin(2 * math.pi * SAMPLE_GAP_S * low))
                    / (2 * math.pi * SAMPLE_GAP_S * (high - low)))
        weights.append(2 * (1 - mean_cos))
    return weights


def integrate(frequency, density):
    return sum((density[k] + density[k + 1]) / 2 * (frequency[k + 1] - frequency[k])
               for k in range(len(frequency) - 1))


def phase_powers(frequency, columns, sampled, gain):
    """Noise power of each instance (V2 at the column) and their sum."""
    weights = sampled_weight(frequency) if sampled else [1.0] * len(frequency)
    powers = {}
    for instance, spectra in device_spectra(columns).items():
        power = sum(integrate(frequency, [w * value ** 2 for w, value in zip(weights, spectrum)])
                    for spectrum in spectra)
        powers[instance] = power / gain ** 2
    return powers


def largest(powers, count=SHOWN):
    """The count largest entries, largest first; names in order break a tie."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]


def main(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: noise_devices.py [FOLDER]")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    for phase, table, sampled, gain in PHASES:
        frequency, columns = read_spectra(os.path.join(folder, table))
        powers = phase_powers(frequency, columns, sampled, gain)
        summed = sum(powers.values())
        print(f"{phase}: devices together {1e6 * math.sqrt(summed):.1f} uV at the column")
        for rank, (instance, power) in enumerate(largest(powers), start=1):
            print(f"{phase}: {rank} {instance} {1e6 * math.sqrt(power):.1f} uV,"
                  f" {100 * power / summed:.1f} % of the phase")


if __name__ == "__main__":
    main(sys.argv[1:])
