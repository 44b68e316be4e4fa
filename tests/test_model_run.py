import math
import os
import shutil
import subprocess
import sys

import pytest

import pulse
import run
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")

MIDDLE = pulse.PULSE_MIDDLE
STEP = 1e-9


def shaped(gain_mv, tpeak_ns, tail_weight, tail_tau_ns, preamp_tau_ns, sign=1.0):
    """A CR-RC2 pulse with a slow tail, and a decaying preamplifier step, sampled every ns."""
    tau = tpeak_ns / 2 * 1e-9
    slow = tail_tau_ns * 1e-9
    time, shaper, preamp = [], [], []
    for index in range(3500):
        t = index * STEP
        after = t - MIDDLE
        value = 0.0
        step = 0.0
        if after > 0:
            x = after / tau
            value = 0.5 * x * x * math.exp(-x) / (2 * math.exp(-2)) + tail_weight * math.exp(-after / slow)
            step = -math.exp(-after / (preamp_tau_ns * 1e-9))
        time.append(t)
        shaper.append(0.45 + sign * gain_mv * 1e-3 * value)
        preamp.append(0.75 + 0.009 * step)
    return time, shaper, preamp


def tail_expected(gain_mv, tpeak_ns, tail_weight, tail_tau_ns):
    time, shaper, _ = shaped(gain_mv, tpeak_ns, tail_weight, tail_tau_ns, 1000)
    top = max(shaper)
    t_top = time[shaper.index(top)]
    later = shaper[time.index(min(time, key=lambda t: abs(t - t_top - 1e-6)))]
    return (later - 0.45) / (top - 0.45) * 100


# pulse parameters

def test_pulse_parameters_known_answer():
    time, shaper, preamp = shaped(120.0, 90.0, 0.0, 1000.0, 800.0)
    figures, height = run.pulse_parameters(time, shaper, preamp)
    assert figures["gain_mv_fc"] == pytest.approx(120.0, rel=0.01)
    assert figures["tpeak_ns"] == pytest.approx(90.0, abs=1.5)
    assert figures["tail_tau_ns"] == pytest.approx(800.0, rel=0.01)
    assert abs(figures["tail_pct"]) < 0.01
    assert height == pytest.approx(0.120, rel=0.01)


def test_pulse_parameters_tail_sign():
    for weight in (0.02, -0.02):
        time, shaper, preamp = shaped(100.0, 100.0, weight, 600.0, 800.0)
        figures, _ = run.pulse_parameters(time, shaper, preamp)
        assert figures["tail_pct"] == pytest.approx(tail_expected(100.0, 100.0, weight, 600.0), abs=0.02)
        assert math.copysign(1, figures["tail_pct"]) == math.copysign(1, weight)


def test_pulse_parameters_negative_pulse_fails():
    time, shaper, preamp = shaped(120.0, 90.0, 0.0, 1000.0, 800.0, sign=-1.0)
    with pytest.raises(DataError):
        run.pulse_parameters(time, shaper, preamp)


def test_pulse_parameters_growing_preamplifier_fails():
    time, shaper, preamp = shaped(120.0, 90.0, 0.0, 1000.0, 800.0)
    preamp = [0.75 - (value - 0.75) * (t > MIDDLE) * (t - MIDDLE) * 1e6 for t, value in zip(time, preamp)]
    with pytest.raises(DataError):
        run.pulse_parameters(time, shaper, preamp)


# trip points

def ramp(trip_down_mv, trip_up_mv, rising_on_down=True):
    time, hit, threshold = [], [], []
    state = False
    for index in range(7200):
        t = index * STEP
        if t < 1e-6:
            level = 15.0
        elif t < 4e-6:
            level = 15.0 - (t - 1e-6) * 1e7
        elif t < 7e-6:
            level = -15.0 + (t - 4e-6) * 1e7
        else:
            level = 15.0
        if not state and level < trip_down_mv:
            state = True
        elif state and level > trip_up_mv:
            state = False
        time.append(t)
        threshold.append(level * 1e-3)
        high = state if rising_on_down else not state
        hit.append(1.8 if high else 0.0)
    return time, hit, threshold


def test_trip_points_known_answer():
    time, hit, threshold = ramp(-2.0, 1.0)
    down, up = run.trip_points(time, hit, threshold, 1.8)
    assert down == pytest.approx(-2.0, abs=0.02)
    assert up == pytest.approx(1.0, abs=0.02)


def test_trip_points_both_orders():
    time, hit, threshold = ramp(3.0, 5.0)
    down, up = run.trip_points(time, hit, threshold, 1.8)
    assert (down, up) == (pytest.approx(3.0, abs=0.02), pytest.approx(5.0, abs=0.02))


def test_trip_points_swapped_edges_fail():
    time, hit, threshold = ramp(-2.0, 1.0, rising_on_down=False)
    with pytest.raises(DataError):
        run.trip_points(time, hit, threshold, 1.8)


def test_trip_points_no_trip_fails():
    time, hit, threshold = ramp(-40.0, -30.0)
    with pytest.raises(DataError):
        run.trip_points(time, hit, threshold, 1.8)


# the model's peak and the agreement

def test_model_peak_read():
    assert run.model_peak("x\npeak_mv = 352.34\n") == pytest.approx(352.34)


@pytest.mark.parametrize("output", ["", "peak_mv = abc\n", "peak_mv = -3\n", "peak = 352\n"])
def test_model_peak_missing_or_garbled_fails(output):
    with pytest.raises(DataError):
        run.model_peak(output)


def test_agreement_sign_and_size():
    assert run.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert run.agreement_pct(100.0, 110.0) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(DataError):
        run.agreement_pct(100.0, 0.0)


# whole folders

def test_missing_files_fail(tmp_path):
    with pytest.raises(DataError):
        run.transistor_figures(str(tmp_path), 1.8)


def test_garbled_file_fails(tmp_path):
    for name in ("model_1fc.txt", "model_noise.txt", "model_trip.txt", "model_3fc.txt"):
        shutil.copy(os.path.join(CASES, "model_garbled"), tmp_path / name)
    with pytest.raises(DataError):
        run.transistor_figures(str(tmp_path), 1.8)


def test_command_without_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
