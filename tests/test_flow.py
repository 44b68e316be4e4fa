import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = ROOT / "flow" / "flow.py"
CASES = HERE / "cases"

specification = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)

MET = {
    "violations": 0,
    "period_ns": 25.0,
    "derate_pct": 5.0,
    "setup_slack_slow_ns": 15.895,
    "hold_slack_slow_ns": 0.883488,
    "setup_slack_fast_ns": 18.6194,
    "hold_slack_fast_ns": 0.0939835,
}

# drc 3 and 2 antenna nets, clk after hit, derate 6 % late and 4 % early, two slacks negative
MISS = {
    "violations": 5,
    "period_ns": 30.0,
    "derate_pct": 4.0,
    "setup_slack_slow_ns": -0.412,
    "hold_slack_slow_ns": 0.351,
    "setup_slack_fast_ns": 2.3,
    "hold_slack_fast_ns": -0.027,
}

BROKEN = [
    ("flow_empty", "empty"),
    ("flow_garbled", "not JSON"),
    ("flow_garbled_period", "not a number"),
    ("flow_scoped_derate", "not a derate of every path"),
    ("flow_no_corner", "no metric finish__timing__setup__ws__corner:slow"),
    ("flow_corner_mismatch", "worst hold slack of the corners"),
    ("flow_slack_text", "not a finite number"),
]


def case(name, tmp_path, over="flow_met"):
    """A folder holding the files of `over`, then those of `name` on top."""
    folder = tmp_path / name
    shutil.copytree(CASES / over, folder)
    if name != over:
        for path in (CASES / name).iterdir():
            shutil.copy(path, folder / path.name)
    return folder


def build_folder(source, tmp_path):
    """A build folder laid out as the flow leaves it, with the case's files in it."""
    build = tmp_path / "build"
    logs = build / "logs" / flow.DESIGN
    results = build / "results" / flow.DESIGN
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for path in source.iterdir():
        shutil.copy(path, (results if path.suffix == ".sdc" else logs) / path.name)
    return build


def read(folder):
    return flow.figures(folder, folder)


def check(found, expected):
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name
    assert isinstance(found["violations"], int)


def test_met(tmp_path):
    check(read(case("flow_met", tmp_path)), MET)


def test_miss(tmp_path):
    check(read(case("flow_miss", tmp_path, over="flow_miss")), MISS)


@pytest.mark.parametrize("name", [flow.ROUTE_METRICS, flow.FINAL_METRICS, flow.FINAL_SDC])
def test_missing(tmp_path, name):
    folder = case("flow_met", tmp_path)
    (folder / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        read(folder)


@pytest.mark.parametrize("name, message", BROKEN)
def test_broken(tmp_path, name, message):
    with pytest.raises(flow.FlowError, match=message):
        read(case(name, tmp_path))


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    done = run(str(build_folder(CASES / "flow_miss", tmp_path)), "--report-only")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines == [
        "violations = 5",
        "period_ns = 30",
        "derate_pct = 4",
        "setup_slack_slow_ns = -0.412",
        "hold_slack_slow_ns = 0.351",
        "setup_slack_fast_ns = 2.3",
        "hold_slack_fast_ns = -0.027",
    ]


def test_command_fails_on_missing_report(tmp_path):
    build = build_folder(CASES / "flow_met", tmp_path)
    (build / "logs" / flow.DESIGN / flow.FINAL_METRICS).unlink()
    done = run(str(build), "--report-only")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_command_refuses_the_sources():
    done = run(str(ROOT / "flow" / "work"), "--report-only")
    assert done.returncode != 0
    assert "outside the sources" in done.stderr
    assert not (ROOT / "flow" / "work").exists()
