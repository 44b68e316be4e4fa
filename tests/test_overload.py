import math
import os
import shutil
import subprocess
import sys

import pytest

import overload
from test_pulse import BASE, CASES, PREAMP_BASE, SUPPLY, bump, grid, write
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "overload.py")

HIT_TIME = overload.HIT_TIME
SMALL_PULSE = 4.00125e-6
VREF_BASE = 0.749


def small_pulse(t, height=0.24, tau=45e-9):
    if t <= SMALL_PULSE:
        return 0.0
    x = (t - SMALL_PULSE) / tau
    return height * (x * x / 4) * math.exp(2 - x)


def write_run(folder, excursion=-0.09, tau=400e-9, bumps=(), vref_kicks=(), preamp_dip=0.5567,
              hits=((4.05e-6, 4.15e-6),), stop=5e-6, leave_out=None):
    time = grid(stop)
    shaper = []
    for t in time:
        value = BASE + small_pulse(t)
        if t > HIT_TIME:
            value += excursion * math.exp(-(t - HIT_TIME) / tau)
        for centre, size in bumps:
            value += bump(t, centre, size, 50e-9)
        shaper.append(value)
    columns = {
        "time": time,
        "v(xdut.sho)": shaper,
        "v(xdut.pre)": [PREAMP_BASE - bump(t, 1.5e-6, preamp_dip, 100e-9) for t in time],
        "v(xdut.vref_pre)": [VREF_BASE + sum(bump(t, centre, size) for centre, size in vref_kicks)
                             for t in time],
        "v(hit)": [SUPPLY if any(rise <= t < fall for rise, fall in hits) else 0.0 for t in time],
    }
    if leave_out:
        del columns[leave_out]
    write(os.path.join(folder, "overload_60fc.txt"), columns)


@pytest.mark.parametrize("excursion", [-0.09, 0.09])
def test_known_recovery(tmp_path, excursion):
    # 90 mV decaying with 400 ns passes 5 mV at 400 ns times ln(18)
    write_run(tmp_path, excursion=excursion)
    figures = overload.from_folder(str(tmp_path))
    assert figures["rest"] == pytest.approx(BASE, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(0.4 * math.log(18), rel=1e-3)


def test_recovery_scales_with_the_decay(tmp_path):
    write_run(tmp_path, tau=800e-9)
    figures = overload.from_folder(str(tmp_path))
    assert figures["recovery_us"] == pytest.approx(0.8 * math.log(18), rel=1e-3)


@pytest.mark.parametrize("excursion", [-0.09, 0.09])
@pytest.mark.parametrize("size", [8e-3, -8e-3])
def test_recovery_takes_the_last_excursion_of_either_sign(tmp_path, excursion, size):
    # an 8 mV bump of 50 ns at 2.5 us falls back inside 5 mV at 50 ns times sqrt(ln(1.6));
    # the faster decay leaves the bump alone
    write_run(tmp_path, excursion=excursion, tau=150e-9, bumps=[(2.5e-6, size)])
    figures = overload.from_folder(str(tmp_path))
    expected = 2.5 + 0.05 * math.sqrt(math.log(1.6)) - HIT_TIME * 1e6
    assert figures["recovery_us"] == pytest.approx(expected, abs=1e-3)


def test_small_bump_is_inside_the_band(tmp_path):
    write_run(tmp_path, bumps=[(2.5e-6, 4e-3), (3.0e-6, -4e-3)])
    figures = overload.from_folder(str(tmp_path))
    assert figures["recovery_us"] == pytest.approx(0.4 * math.log(18), rel=1e-3)


@pytest.mark.parametrize("excursion, minimum", [(-0.09, -90.0), (0.09, 0.0)])
def test_shaper_minimum(tmp_path, excursion, minimum):
    # the 240 mV pulse after 4 us lies outside both windows
    write_run(tmp_path, excursion=excursion)
    figures = overload.from_folder(str(tmp_path))
    assert figures["shaper_min_mv"] == pytest.approx(minimum, abs=0.1)


@pytest.mark.parametrize("hits, count", [
    (((4.05e-6, 4.15e-6),), 1),
    ((), 0),
    (((4.05e-6, 4.15e-6), (4.3e-6, 4.4e-6)), 2),
    (((3.95e-6, 3.97e-6), (4.05e-6, 4.15e-6)), 1),
    (((3.9e-6, 4.1e-6),), 0),
    (((4.7e-6, 4.8e-6),), 0),
])
def test_hits_after_the_small_pulse(tmp_path, hits, count):
    write_run(tmp_path, hits=hits)
    figures = overload.from_folder(str(tmp_path))
    assert figures["fired_after"] == count


@pytest.mark.parametrize("kicks", [
    [(1.5e-6, 1.2e-3), (2.5e-6, -1.9e-3)],
    [(1.5e-6, -1.9e-3), (2.5e-6, 1.2e-3)],
    [(1.5e-6, 1.9e-3), (2.5e-6, -1.2e-3)],
    [(1.5e-6, -1.2e-3), (2.5e-6, 1.9e-3)],
])
def test_vref_kick_takes_the_largest_move_of_either_sign(tmp_path, kicks):
    write_run(tmp_path, vref_kicks=kicks)
    figures = overload.from_folder(str(tmp_path))
    assert figures["vref_rest"] == pytest.approx(VREF_BASE, abs=1e-6)
    assert figures["vref_kick_mv"] == pytest.approx(1.9, rel=0.01)


def test_vref_move_before_the_hit_is_not_a_kick(tmp_path):
    write_run(tmp_path, vref_kicks=[(0.5e-6, 3e-3), (2.0e-6, 1.9e-3)])
    figures = overload.from_folder(str(tmp_path))
    assert figures["vref_kick_mv"] == pytest.approx(1.9, rel=0.01)


def test_preamplifier_swing(tmp_path):
    write_run(tmp_path, preamp_dip=0.5567)
    figures = overload.from_folder(str(tmp_path))
    assert figures["pre_rest"] == pytest.approx(PREAMP_BASE, abs=1e-6)
    assert figures["pre_min"] == pytest.approx(PREAMP_BASE - 0.5567, abs=1e-6)
    assert figures["pre_swing_mv"] == pytest.approx(556.7, rel=1e-4)


def test_shaper_that_never_moves_fails(tmp_path):
    write_run(tmp_path, excursion=0.0)
    with pytest.raises(DataError, match="never leaves"):
        overload.from_folder(str(tmp_path))


def test_short_run_fails(tmp_path):
    write_run(tmp_path, stop=4.3e-6)
    with pytest.raises(DataError, match="run ends"):
        overload.from_folder(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, leave_out="v(xdut.vref_pre)")
    with pytest.raises(DataError, match="no column named v\\(xdut.vref_pre\\)"):
        overload.from_folder(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        overload.from_folder(str(tmp_path))


def test_garbled_run_fails_from_the_command_line(tmp_path):
    shutil.copy(os.path.join(CASES, "overload_garbled", "overload_60fc.txt"), tmp_path / "overload_60fc.txt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "recovery_us" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    write_run(tmp_path, vref_kicks=[(2.0e-6, -1.9e-3)])
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["recovery_us"]) == pytest.approx(0.4 * math.log(18), rel=1e-3)
    assert lines["fired_after"] == "1"
    assert float(lines["vref_kick_mv"]) == pytest.approx(1.9, rel=0.01)
    assert {"rest", "shaper_min_mv", "pre_swing_mv"} <= set(lines)
