import cmath
import math
import os
import subprocess
import sys

import pytest

import loopgain
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "loopgain.py")


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def probe_readings(gain, z_out, z_in, frequency):
    """Probe readings of an inverting amplifier -A(f) with output impedance z_out driving z_in."""
    vx, iy = [], []
    for f in frequency:
        a = gain(f)
        vy = -1 / (1 + a + z_out / z_in)
        vx.append(1 + vy)
        v = 1 / (1 / z_in + (1 + a) / z_out)
        iy.append(v / z_in)
    return vx, iy


def analytic_margin(loop, frequency):
    low, high = frequency[0], frequency[-1]
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


def write_probe(path, frequency, vx, iy):
    with open(path, "w") as handle:
        handle.write(" frequency vx vx iy iy\n")
        for f, x, y in zip(frequency, vx, iy):
            handle.write(f" {f:.10e} {x.real:.12e} {x.imag:.12e} {y.real:.12e} {y.imag:.12e}\n")


FREQUENCY = [10 ** (3 + index / 50) for index in range(351)]


@pytest.mark.parametrize("z_out, z_in", [(1.0, 1e6), (1e5, 1e5), (1e6, 1e5)])
def test_two_pole_loop_known_margin(z_out, z_in):
    # a0 = 1000, poles at 100 kHz and 20 MHz; the divider z_in / (z_in + z_out) is part of T
    gain = two_pole(1000.0, 1e5, 2e7)
    share = z_in / (z_in + z_out)
    vx, iy = probe_readings(gain, z_out, z_in, FREQUENCY)
    gains = loopgain.loop_gain(vx, iy)
    for f, t in zip(FREQUENCY[::50], gains[::50]):
        assert t == pytest.approx(gain(f) * share, rel=1e-6)
    crossings = loopgain.margins(FREQUENCY, gains)
    expected = analytic_margin(lambda f: gain(f) * share, FREQUENCY)
    assert len(crossings) == 1
    assert crossings[0][1] == pytest.approx(expected, abs=0.5)


def test_margin_of_known_loop_is_not_its_supplement():
    # a0 = 1000, poles at 100 kHz and 100 MHz: crossover near 79 MHz, margin about 52, supplement 128
    gain = two_pole(1000.0, 1e5, 1e8)
    vx, iy = probe_readings(gain, 1.0, 1e6, FREQUENCY)
    margin = loopgain.margins(FREQUENCY, loopgain.loop_gain(vx, iy))[0][1]
    assert margin == pytest.approx(analytic_margin(gain, FREQUENCY), abs=0.5)
    assert 45 < margin < 60


def test_positive_feedback_fails():
    gain = two_pole(-1000.0, 1e5, 2e7)
    vx, iy = probe_readings(gain, 1.0, 1e6, FREQUENCY)
    gains = loopgain.loop_gain(vx, iy)
    assert gains[0].real < 0
    with pytest.raises(DataError, match="not negative"):
        loopgain.margins(FREQUENCY, gains)


def test_phase_past_plus_180_wraps():
    # a crossing reached with the phase rising to +239 degrees is -121, so 59 degrees of margin
    frequency = [1e6, 2e6, 4e6, 8e6]
    magnitudes = [4.0, 2.0, 1.0 / 1.5, 0.5]
    phases = [10.0, 120.0, 239.0, 260.0]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    (crossing,) = loopgain.margins(frequency, gains)
    share = math.log(2.0) / (math.log(2.0) - math.log(1 / 1.5))
    expected_phase = 120.0 + share * (239.0 - 120.0)
    assert crossing[1] == pytest.approx(180 - abs(expected_phase - 360), abs=1e-9)
    assert crossing[1] < 90


def test_lagging_phase_past_minus_180_is_small_margin():
    frequency = [1e6, 2e6, 4e6]
    gains = [10.0 + 0j, 2.0 * cmath.exp(-1j * math.radians(170)), 0.5 * cmath.exp(-1j * math.radians(200))]
    (crossing,) = loopgain.margins(frequency, gains)
    assert 0 <= crossing[1] < 20


def run_script(folder, *names):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *names], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_of_two_stages_in_either_order(tmp_path, order):
    wide = two_pole(1000.0, 1e5, 1e9)
    narrow = two_pole(1000.0, 1e5, 5e7)
    for name, gain in (("first", wide), ("second", narrow)):
        write_probe(tmp_path / f"{name}_probe.txt", FREQUENCY, *probe_readings(gain, 1.0, 1e6, FREQUENCY))
    result = run_script(tmp_path, *order)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(analytic_margin(narrow, FREQUENCY), abs=0.5)
    assert float(figures["first_pm_deg"]) > float(figures["second_pm_deg"])


def test_no_crossing_fails():
    gain = two_pole(0.5, 1e5, 2e7)
    vx, iy = probe_readings(gain, 1.0, 1e6, FREQUENCY)
    with pytest.raises(DataError, match="never falls"):
        loopgain.margins(FREQUENCY, loopgain.loop_gain(vx, iy))


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path, "loop")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "pm_deg" not in result.stdout


def test_garbled_file_fails():
    result = run_script(os.path.join(HERE, "cases", "loop_garbled"), "loop")
    assert result.returncode != 0
    assert "fields" in result.stderr
    assert "pm_deg" not in result.stdout
