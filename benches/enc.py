#!/usr/bin/env python3
"""Equivalent noise charge from the noise bench's .noise spectrum and its 1 fC peak.

ENC = sqrt(integral of the output noise density squared over frequency) / (peak per electron).
"""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, read  # noqa: E402

ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19
SPECTRUM = "noise_spectrum.txt"
PEAK = "noise_peak.txt"


def integrate(frequency, density):
    """Trapezoidal integral of density squared over frequency, in V2."""
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise DataError("frequencies do not rise")
    if frequency[0] <= 0:
        raise DataError("frequencies must be positive")
    total = 0.0
    for index in range(1, len(frequency)):
        step = frequency[index] - frequency[index - 1]
        total += 0.5 * step * (density[index] ** 2 + density[index - 1] ** 2)
    return total


def enc_electrons(frequency, density, peak_volts, charge_fc=1.0):
    if not peak_volts > 0:
        raise DataError(f"peak of {peak_volts} V for {charge_fc} fC is not positive")
    if any(value < 0 for value in density):
        raise DataError("negative noise density")
    rms = integrate(frequency, density) ** 0.5
    return rms / (peak_volts / (charge_fc * ELECTRONS_PER_FC))


def read_peak(path):
    """The deck's one line `peak_1fc VALUE`, in volts."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "peak_1fc":
        raise DataError(f"{path}: expected one line 'peak_1fc VALUE'")
    try:
        return float(lines[0][1])
    except ValueError:
        raise DataError(f"{path}: not a number: {lines[0][1]}") from None


def from_folder(folder):
    frequency, spectrum = read(os.path.join(folder, SPECTRUM), ["onoise_spectrum"])
    peak = read_peak(os.path.join(folder, PEAK))
    density = spectrum["onoise_spectrum"]
    rms = integrate(frequency, density) ** 0.5
    return enc_electrons(frequency, density, peak), rms, peak


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        enc, rms, peak = from_folder(folder)
    except DataError as error:
        print(f"enc.py: {error}", file=sys.stderr)
        return 1
    print(f"noise_rms_uv = {rms * 1e6:.4g}")
    print(f"enc_e = {enc:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
