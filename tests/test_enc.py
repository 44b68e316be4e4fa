import math
import os
import subprocess
import sys

import pytest

import enc
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "enc.py")


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def cr_rc_white(frequency, density, tau):
    """White density through CR-RC: |H| = w tau / (1 + (w tau)^2)."""
    result = []
    for f in frequency:
        x = 2 * math.pi * f * tau
        result.append(density * x / (1 + x * x))
    return result


def write_folder(folder, frequency, spectrum, peak):
    with open(os.path.join(folder, "noise_spectrum.txt"), "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, s in zip(frequency, spectrum):
            handle.write(f" {f:.8e} {s:.8e}\n")
    with open(os.path.join(folder, "noise_peak.txt"), "w") as handle:
        handle.write("peak_1fc %.8e\n" % peak)


def test_cr_rc_white_noise_known_answer(tmp_path):
    # rms^2 = S^2 / (8 tau); 1 uV/rtHz at 50 ns is 1.5811 mV rms, over a 10 mV peak 986.8 e
    tau, density, peak = 50e-9, 1e-6, 10e-3
    frequency = log_grid(1.0, 1e11, 20)
    write_folder(tmp_path, frequency, cr_rc_white(frequency, density, tau), peak)
    value, rms, _ = enc.from_folder(str(tmp_path))
    assert rms == pytest.approx(density / math.sqrt(8 * tau), rel=0.01)
    assert value == pytest.approx(986.8, rel=0.01)


def test_enc_scales_inversely_with_peak(tmp_path):
    frequency = log_grid(1.0, 1e11, 20)
    spectrum = cr_rc_white(frequency, 1e-6, 50e-9)
    small = enc.enc_electrons(frequency, spectrum, 5e-3)
    large = enc.enc_electrons(frequency, spectrum, 10e-3)
    assert small == pytest.approx(2 * large, rel=1e-9)


def test_flat_spectrum_integrates_exactly():
    # 1e-8 V/rtHz flat over 1 MHz: 1e-16 * 1e6 = 1e-10 V2
    frequency = [1.0 + index * 1e4 for index in range(101)]
    assert enc.integrate(frequency, [1e-8] * 101) == pytest.approx(1e-10, rel=1e-9)


def test_script_prints_figure(tmp_path):
    frequency = log_grid(1.0, 1e11, 20)
    write_folder(tmp_path, frequency, cr_rc_white(frequency, 1e-6, 50e-9), 10e-3)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["enc_e"]) == pytest.approx(986.8, rel=0.01)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "enc_e" not in result.stdout


def test_missing_peak_fails():
    with pytest.raises(DataError, match="cannot read"):
        enc.from_folder(os.path.join(HERE, "cases", "noise_no_peak"))


def test_garbled_spectrum_fails():
    folder = os.path.join(HERE, "cases", "noise_garbled")
    with pytest.raises(DataError, match="not a number"):
        enc.from_folder(folder)
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    assert result.returncode != 0
    assert "enc_e" not in result.stdout


def test_negative_peak_fails():
    with pytest.raises(DataError, match="not positive"):
        enc.enc_electrons([1.0, 2.0], [1e-8, 1e-8], -0.1)


def test_falling_frequency_fails():
    with pytest.raises(DataError, match="do not rise"):
        enc.integrate([2.0, 1.0], [1e-8, 1e-8])


def test_garbled_peak_fails(tmp_path):
    frequency = log_grid(1.0, 1e11, 20)
    write_folder(tmp_path, frequency, cr_rc_white(frequency, 1e-6, 50e-9), 10e-3)
    (tmp_path / "noise_peak.txt").write_text("peak_1fc 0.0l15\n")
    with pytest.raises(DataError, match="not a number"):
        enc.from_folder(str(tmp_path))
