import math
import os
import shutil
import subprocess
import sys

import pytest

import startup
from test_pulse import BASE, CASES, SUPPLY, bump, grid, write
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "startup.py")

FIRST = startup.FIRST_PULSE
PERIOD = startup.PERIOD
PULSES = startup.PULSES
STEP = 10e-9


def pulse_response(t, height=0.24, tau=45e-9):
    """The last 2 fC pulse's CR-RC2 shape at the shaper, gone well before the next pulse."""
    if t <= FIRST:
        return 0.0
    since = (t - FIRST) % PERIOD
    if since > 2e-6:
        return 0.0
    x = since / tau
    return height * (x * x / 4) * math.exp(2 - x)


def write_run(folder, first_firing=0, missed=(), late=(), drift=None, bumps=(), ramp=100e-6,
              operating_rest=BASE, stop=260e-6, leave_out=None):
    """A supply ramp to SUPPLY over `ramp`, and a 2 fC train whose pulses fire from `first_firing` on.

    Pulses in `missed` do not fire, those in `late` fire 2.5 us after the charge. `drift` is a
    size in volts that decays with 20 us from the first pulse.
    """
    time = grid(stop, STEP)
    rises = []
    for index in range(first_firing, PULSES):
        if index in missed:
            continue
        delay = 2.5e-6 if index in late else 60e-9
        rises.append(FIRST + index * PERIOD + delay)

    shaper, hit = [], []
    for t in time:
        value = BASE + pulse_response(t)
        if drift:
            value += drift * math.exp(-max(t - FIRST, 0.0) / 20e-6)
        for centre, size in bumps:
            value += bump(t, centre, size, 200e-9)
        shaper.append(value)
        high = any(rise <= t < rise + 100e-9 for rise in rises if rise - 1e-6 < t)
        hit.append(SUPPLY if high else 0.0)

    columns = {
        "time": time,
        "v(vdd)": [SUPPLY * min(t / ramp, 1.0) for t in time],
        "v(xdut.sho)": shaper,
        "v(hit)": hit,
    }
    if leave_out:
        del columns[leave_out]
    write(os.path.join(folder, "startup_run.txt"), columns)
    with open(os.path.join(folder, "startup_op.txt"), "w") as handle:
        handle.write(f"rest = {operating_rest:.6g}\n")


def ready_us(index, t90=90e-6):
    return (FIRST + index * PERIOD - t90) * 1e6


@pytest.mark.parametrize("first_firing", [0, 6, 14])
def test_ready_from_the_first_pulse_that_fires(tmp_path, first_firing):
    write_run(tmp_path, first_firing=first_firing)
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == first_firing
    assert figures["pulses_fired"] == PULSES - first_firing
    assert figures["ready_us"] == pytest.approx(ready_us(first_firing), abs=1e-3)


def test_late_missed_pulse_pushes_the_ready_time_out(tmp_path):
    write_run(tmp_path, first_firing=6, missed={20})
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 21
    assert figures["pulses_fired"] == PULSES - 6 - 1
    assert figures["ready_us"] == pytest.approx(107.0, abs=1e-3)


def test_hit_after_its_window_is_a_miss(tmp_path):
    write_run(tmp_path, late={20})
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 21
    assert figures["ready_us"] == pytest.approx(ready_us(21), abs=1e-3)


def test_last_pulse_missing_fails(tmp_path):
    write_run(tmp_path, missed={PULSES - 1})
    with pytest.raises(DataError, match="not ready"):
        startup.from_folder(str(tmp_path))


@pytest.mark.parametrize("drift", [20e-3, -20e-3])
def test_settling_baseline_holds_the_ready_time(tmp_path, drift):
    # 20 mV decaying with 20 us from 92 us is 6.0 mV at 116 us and 4.7 mV at 121 us,
    # so the pulse at 122 us is the first with the shaper at rest
    write_run(tmp_path, drift=drift)
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 6
    assert figures["pulses_fired"] == PULSES - 6
    assert figures["ready_us"] == pytest.approx(32.0, abs=1e-3)


@pytest.mark.parametrize("size", [6e-3, -6e-3])
def test_late_baseline_drift_pushes_the_ready_time_out(tmp_path, size):
    # a 6 mV bump in the microsecond before the pulse at 197 us
    write_run(tmp_path, bumps=[(196.5e-6, size)])
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 22
    assert figures["pulses_fired"] == PULSES - 1
    assert figures["ready_us"] == pytest.approx(112.0, abs=1e-3)


@pytest.mark.parametrize("centre", [194.0e-6, 197.5e-6])
def test_drift_away_from_the_quiet_window_is_ignored(tmp_path, centre):
    write_run(tmp_path, bumps=[(centre, 6e-3)])
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 0


def test_small_drift_is_at_rest(tmp_path):
    write_run(tmp_path, bumps=[(196.5e-6, 4e-3), (201.5e-6, -4e-3)])
    figures = startup.from_folder(str(tmp_path))
    assert figures["first_ready"] == 0


@pytest.mark.parametrize("ramp, t90", [(100e-6, 90e-6), (50e-6, 45e-6)])
def test_ready_time_counts_from_the_supply_at_90_percent(tmp_path, ramp, t90):
    write_run(tmp_path, first_firing=2, ramp=ramp)
    figures = startup.from_folder(str(tmp_path))
    assert figures["ready_us"] == pytest.approx(ready_us(2, t90), abs=1e-3)


@pytest.mark.parametrize("operating_rest, shift", [(0.4535, -3.5), (0.4465, 3.5)])
def test_rest_shift_against_the_operating_point(tmp_path, operating_rest, shift):
    write_run(tmp_path, operating_rest=operating_rest)
    figures = startup.from_folder(str(tmp_path))
    assert figures["rest_train"] == pytest.approx(BASE, abs=1e-6)
    assert figures["rest_shift_mv"] == pytest.approx(shift, abs=1e-3)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, stop=250e-6)
    with pytest.raises(DataError, match="run ends"):
        startup.from_folder(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, leave_out="v(hit)")
    with pytest.raises(DataError, match="no column named v\\(hit\\)"):
        startup.from_folder(str(tmp_path))


@pytest.mark.parametrize("name", ["startup_run.txt", "startup_op.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(DataError, match="cannot read"):
        startup.from_folder(str(tmp_path))


def test_operating_point_without_the_rest_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "startup_op.txt").write_text("intended = 0.066\n")
    with pytest.raises(DataError, match="no value named rest"):
        startup.from_folder(str(tmp_path))


@pytest.mark.parametrize("name, message", [
    ("startup_run.txt", "not a number"),
    ("startup_op.txt", "not a name = number line"),
])
def test_garbled_file_fails_from_the_command_line(tmp_path, name, message):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "startup_garbled", name), tmp_path / name)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "ready_us" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    write_run(tmp_path, first_firing=14, operating_rest=0.4535)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["ready_us"] == "72"
    assert lines["pulses_fired"] == "19"
    assert float(lines["rest_shift_mv"]) == pytest.approx(-3.5, abs=1e-3)
