import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL = os.path.join(ROOT, "model", "channel.sv")
AMPLITUDE = os.path.join(ROOT, "model", "amplitude_tb.sv")
NOISE = os.path.join(HERE, "cases", "noise_tb.sv")

PARAMETERS = {
    "gain_mv_fc": 100.0,
    "tpeak_ns": 90.0,
    "tail_pct": 0.5,
    "tail_tau_ns": 1000.0,
    "enc_e": 0.0,
    "trip_down_mv": -1.0,
    "trip_up_mv": 2.0,
}


def write_parameters(folder, **changes):
    values = dict(PARAMETERS, **changes)
    path = folder / "model.params"
    path.write_text("# test parameters\n" + "".join(f"{name} {value}\n" for name, value in values.items()
                                                     if value is not None))
    return path


def simulate(folder, bench, *plusargs):
    executable = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), MODEL, bench], check=True)
    return subprocess.run(["vvp", "-n", str(executable), *plusargs], capture_output=True, text=True)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


def test_peak_is_charge_times_gain(tmp_path):
    path = write_parameters(tmp_path)
    result = simulate(tmp_path, AMPLITUDE, f"+params={path}", "+seed=1", "+charge_fc=2")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "peak_mv") == pytest.approx(200.0, rel=0.002)


def test_peak_follows_gain(tmp_path):
    path = write_parameters(tmp_path, gain_mv_fc=140.0, tpeak_ns=70.0, tail_pct=-0.8)
    result = simulate(tmp_path, AMPLITUDE, f"+params={path}", "+seed=1", "+charge_fc=3")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "peak_mv") == pytest.approx(420.0, rel=0.002)


def test_noise_rms_follows_enc(tmp_path):
    path = write_parameters(tmp_path, enc_e=700.0)
    result = simulate(tmp_path, NOISE, f"+params={path}", "+seed=3")
    assert result.returncode == 0, result.stderr
    expected = 700.0 / 6241.5 * 100.0
    assert figure(result.stdout, "rms_mv") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("changes", [{"enc_e": None}, {"trip_up_mv": -3.0}, {"gain_mv_fc": -100.0}])
def test_bad_parameters_fail(tmp_path, changes):
    path = write_parameters(tmp_path, **changes)
    result = simulate(tmp_path, AMPLITUDE, f"+params={path}", "+seed=1", "+charge_fc=2")
    assert result.returncode != 0
    assert "peak_mv" not in result.stdout


def test_missing_parameter_file_fails(tmp_path):
    result = simulate(tmp_path, AMPLITUDE, f"+params={tmp_path / 'none'}", "+seed=1", "+charge_fc=2")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("gain_mv_fc\n")
    result = simulate(tmp_path, AMPLITUDE, f"+params={path}", "+seed=1", "+charge_fc=2")
    assert result.returncode != 0
