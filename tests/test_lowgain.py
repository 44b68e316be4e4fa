import os
import shutil
import subprocess
import sys

import pytest

import lowgain
from test_pulse import BASE, CASES, SUPPLY, bump, cr_rc2, grid, write
from wrdata import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "lowgain.py")


def write_run(folder, height=0.48, tau=45e-9, undershoot=0.0, tail=0.0):
    time = grid(4e-6)
    shaper = [BASE + cr_rc2(t, height, tau) - bump(t, 2.5e-6, undershoot, 100e-9)
              + bump(t, 2.1e-6, tail, 300e-9) for t in time]
    write(os.path.join(folder, "lowgain_6fc.txt"), {
        "time": time,
        "v(xdut.sho)": shaper,
        "v(hit)": [0.0 for _ in time],
        "v(vdd)": [SUPPLY for _ in time],
    })


def test_known_undershoot(tmp_path):
    # 9.6 mV below the baseline after a 480 mV peak is 2 %
    write_run(tmp_path, undershoot=9.6e-3)
    figures = lowgain.from_folder(str(tmp_path))
    assert figures["undershoot_6fc_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["undershoot_6fc_mv"] == pytest.approx(9.6, rel=0.01)


def test_clean_pulse_has_none(tmp_path):
    write_run(tmp_path)
    figures = lowgain.from_folder(str(tmp_path))
    assert figures["undershoot_6fc_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tail_6fc_1us_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("tail", [4.8e-3, -4.8e-3])
def test_tail_keeps_its_sign(tmp_path, tail):
    # the bump is centred 1 us after the 90 ns peak: 1 % of the peak either way
    write_run(tmp_path, tail=tail)
    figures = lowgain.from_folder(str(tmp_path))
    assert figures["tail_6fc_1us_pct"] == pytest.approx(tail / 0.48 * 100, rel=0.02)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        lowgain.from_folder(str(tmp_path))


def test_garbled_run_fails_from_the_command_line(tmp_path):
    shutil.copy(os.path.join(CASES, "lowgain_garbled", "lowgain_6fc.txt"), tmp_path / "lowgain_6fc.txt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "undershoot_6fc_pct" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    write_run(tmp_path, undershoot=9.6e-3)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "undershoot_6fc_pct = 2" in result.stdout
