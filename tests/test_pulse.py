import math
import os
import shutil
import subprocess
import sys

import pytest

import pulse
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "pulse.py")
CASES = os.path.join(HERE, "cases")

START = pulse.PULSE_MIDDLE
BASE = 0.45
LINE = 0.449
PREAMP_BASE = 0.75
SUPPLY = 1.8


def grid(stop, step=0.5e-9):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def cr_rc2(t, height, tau):
    """Unit-charge CR-RC2 of peak `height` at 2 tau after START."""
    if t <= START:
        return 0.0
    x = (t - START) / tau
    return height * (x * x / 4) * math.exp(2 - x)


def preamp_step(t, step, tau):
    if t <= START:
        return PREAMP_BASE
    return PREAMP_BASE + step * (1 - math.exp(-(t - START) / tau))


def bump(t, centre, size, width=20e-9):
    return size * math.exp(-((t - centre) / width) ** 2)


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def write_runs(folder, height=0.12, tau=45e-9, preamp=-0.01, preamp_tau=10e-9,
               kicks=(), undershoot=0.0, quiet_hit=0.0, firing_hit=SUPPLY, large_hit=0.0):
    time = grid(2e-6)
    shaper = [BASE + cr_rc2(t, height, tau) for t in time]
    write(os.path.join(folder, "pulse_quiet.txt"), {
        "time": time,
        "v(xdut.sho)": shaper,
        "v(xdut.pre)": [preamp_step(t, preamp, preamp_tau) for t in time],
        "v(xdut.vbl_thr)": [LINE for _ in time],
        "v(hit)": [quiet_hit for _ in time],
        "v(vdd)": [SUPPLY for _ in time],
    })
    # the firing run on a coarser, shifted grid, as a second transient would give
    firing_time = [t + 0.13e-9 for t in grid(2e-6 - 1e-9, 0.7e-9)]
    firing = []
    for t in firing_time:
        value = BASE + cr_rc2(t, height, tau)
        for centre, size in kicks:
            value += bump(t, centre, size)
        firing.append(value)
    write(os.path.join(folder, "pulse_firing.txt"), {
        "time": firing_time,
        "v(xdut.sho)": firing,
        "v(hit)": [firing_hit if 1.05e-6 < t < 1.15e-6 else 0.0 for t in firing_time],
        "v(vdd)": [SUPPLY for _ in firing_time],
    })
    large_time = grid(4e-6)
    large = [BASE + cr_rc2(t, 4 * height, tau) - bump(t, 2.5e-6, undershoot, 100e-9) for t in large_time]
    write(os.path.join(folder, "pulse_4fc.txt"), {
        "time": large_time,
        "v(xdut.sho)": large,
        "v(hit)": [large_hit if 1.05e-6 < t < 1.3e-6 else 0.0 for t in large_time],
        "v(vdd)": [SUPPLY for _ in large_time],
    })


def test_known_pulse(tmp_path):
    # peak 120 mV at 2 tau = 90 ns; preamplifier 10 to 90 % of a 10 ns exponential is 21.97 ns
    write_runs(tmp_path)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(120.0, rel=0.002)
    assert figures["tpeak_ns"] == pytest.approx(90.0, abs=0.3)
    assert figures["rise_ns"] == pytest.approx(10 * math.log(9), rel=0.01)
    assert figures["preamp_step_mv"] == pytest.approx(-10.0, rel=0.01)
    assert figures["baseline_offset_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["kick_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_4fc_mv_fc"] == pytest.approx(120.0, rel=0.002)


def test_gain_and_peaking_scale(tmp_path):
    write_runs(tmp_path, height=0.24, tau=22.5e-9, preamp_tau=20e-9)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(240.0, rel=0.002)
    assert figures["tpeak_ns"] == pytest.approx(45.0, abs=0.3)
    assert figures["rise_ns"] == pytest.approx(20 * math.log(9), rel=0.01)


def test_kick_known_share(tmp_path):
    # a 2.4 mV bump on a 120 mV peak is 2 %
    write_runs(tmp_path, kicks=[(1.3e-6, 2.4e-3)])
    figures = pulse.from_folder(str(tmp_path))
    assert figures["kick_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["kick_mv"] == pytest.approx(2.4, rel=0.01)


@pytest.mark.parametrize("kicks", [
    [(1.2e-6, 1.2e-3), (1.6e-6, -3.6e-3)],
    [(1.2e-6, -3.6e-3), (1.6e-6, 1.2e-3)],
    [(1.2e-6, 3.6e-3), (1.6e-6, -1.2e-3)],
])
def test_kick_takes_the_largest_difference_of_either_sign(tmp_path, kicks):
    write_runs(tmp_path, kicks=kicks)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["kick_pct"] == pytest.approx(3.0, rel=0.01)
    largest = max(kicks, key=lambda kick: abs(kick[1]))[1]
    assert figures["kick_mv"] == pytest.approx(largest * 1e3, rel=0.01)


def test_undershoot_known_share(tmp_path):
    # 24 mV below the baseline after a 480 mV peak is 5 %; the pulse has decayed to
    # well under a microvolt where the undershoot lobe sits
    write_runs(tmp_path, undershoot=24e-3)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["undershoot_pct"] == pytest.approx(5.0, rel=0.01)
    assert figures["undershoot_mv"] == pytest.approx(24.0, rel=0.01)


def test_overshoot_is_no_undershoot(tmp_path):
    write_runs(tmp_path, undershoot=-24e-3)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["undershoot_mv"] < 1e-6


@pytest.mark.parametrize("large_hit, fired", [(0.0, 0), (SUPPLY, 1)])
def test_large_pulse_may_fire_and_says_so(tmp_path, large_hit, fired):
    write_runs(tmp_path, large_hit=large_hit)
    figures = pulse.from_folder(str(tmp_path))
    assert figures["fired_4fc"] == fired
    assert figures["gain_4fc_mv_fc"] == pytest.approx(120.0, rel=0.002)


def test_negative_pulse_fails(tmp_path):
    write_runs(tmp_path, height=-0.12)
    with pytest.raises(DataError):
        pulse.from_folder(str(tmp_path))


def test_rising_preamplifier_fails(tmp_path):
    write_runs(tmp_path, preamp=0.01)
    with pytest.raises(DataError, match="step down"):
        pulse.from_folder(str(tmp_path))


def test_comparator_that_never_fires_fails(tmp_path):
    write_runs(tmp_path, firing_hit=0.0)
    with pytest.raises(DataError, match="did not fire"):
        pulse.from_folder(str(tmp_path))


def test_comparator_firing_in_the_quiet_run_fails(tmp_path):
    write_runs(tmp_path, quiet_hit=SUPPLY)
    with pytest.raises(DataError, match="fired in the quiet run"):
        pulse.from_folder(str(tmp_path))


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    os.remove(tmp_path / "pulse_4fc.txt")
    with pytest.raises(DataError, match="cannot read"):
        pulse.from_folder(str(tmp_path))


def test_garbled_run_fails_from_the_command_line(tmp_path):
    write_runs(tmp_path)
    shutil.copy(os.path.join(CASES, "pulse_garbled", "pulse_firing.txt"), tmp_path / "pulse_firing.txt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "gain_mv_fc" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    write_runs(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["gain_mv_fc"]) == pytest.approx(120.0, rel=0.002)
    assert {"tpeak_ns", "rise_ns", "kick_pct", "undershoot_pct", "baseline_offset_mv"} <= set(lines)
