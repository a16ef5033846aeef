import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
HALF_US = 5.25
C_PF = 21.5

# constant pump, no detector current
FLAT = {
    "period_us": 2 * HALF_US, "pump_v": [0.0, 1.0], "pump_na": [100.0, 100.0], "det_na": [0.0, 0.0],
    "det_high_na": 0.0, "c_store_pf": 20.0, "det_pf": 1.5, "rise_v": 0.74, "fall_v": 0.66,
    "delay_tau0_us": 100.0, "delay_knee_v_per_us": 0.0005, "stop_us": 15.0,
}

TYPICAL = {
    "period_us": 10.5, "pump_v": [0, 0.2, 0.4, 0.55, 0.7, 0.8, 0.9, 1.0],
    "pump_na": [420, 330, 240, 180, 140, 120, 100, 80], "det_na": [0.2, 0.5, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3],
    "det_high_na": 1.3, "c_store_pf": 20.1, "det_pf": 1.4, "rise_v": 0.74, "fall_v": 0.66,
    "delay_tau0_us": 100.0, "delay_knee_v_per_us": 0.0005, "stop_us": 15.0,
}


def delay(slope, tau0=100.0, knee=0.0005):
    return tau0 / (1 + slope / knee)


def run(folder, load_na=0.0, preset_v=0.0, limit_ms=1000, hold_ms=0.0, **changes):
    return model.run_model({**FLAT, **changes}, folder, load_na, preset_v, limit_ms, hold_ms)


def figures(captured):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in captured.splitlines() if " = " in line)}


# known answers

@pytest.mark.parametrize("preset_v", [0.0, 0.5])
def test_constant_current(tmp_path, preset_v):
    result = run(tmp_path, preset_v=preset_v)
    slope = 100.0 / C_PF * 1e-3
    expected = C_PF * 1e3 * (0.74 - preset_v) / 100.0 + delay(slope)
    assert abs(result["startup_ms"] * 1e3 - expected) <= HALF_US
    assert result["slope_v_per_us"] == pytest.approx(slope, rel=1e-6)
    assert result["delay_us"] == pytest.approx(delay(slope), rel=1e-6)


@pytest.mark.parametrize("share", [1.0, 3.0])
def test_delay_form(tmp_path, share):
    # knee at a share of the slope: tau0 / (1 + share)
    slope = 100.0 / C_PF * 1e-3
    result = run(tmp_path, delay_knee_v_per_us=slope / share)
    assert result["delay_us"] == pytest.approx(100.0 / (1 + share), rel=1e-6)
    undelayed = run(tmp_path, delay_tau0_us=0.0)
    assert undelayed["delay_us"] == 0.0
    assert (result["startup_ms"] - undelayed["startup_ms"]) * 1e3 == pytest.approx(100.0 / (1 + share), rel=1e-6)


def test_delay_without_knee(tmp_path):
    assert run(tmp_path, delay_knee_v_per_us=1e12)["delay_us"] == pytest.approx(100.0, rel=1e-6)


def test_interpolation(tmp_path):
    # 100 nA to 0.4 V, then falling by 100 nA/V: C dv/dt = 100 - 100 (v - 0.4)
    result = run(tmp_path, pump_v=[0.0, 0.4, 1.0], pump_na=[100.0, 100.0, 40.0], det_na=[0.0, 0.0, 0.0])
    current = 100.0 - 100.0 * (0.74 - 0.4)
    slope = current / C_PF * 1e-3
    expected = C_PF * 1e3 * 0.4 / 100.0 + C_PF * 1e3 / 100.0 * math.log(100.0 / current) + delay(slope)
    assert abs(result["startup_ms"] * 1e3 - expected) <= HALF_US
    assert result["slope_v_per_us"] == pytest.approx(slope, rel=0.03)


def test_points_on_a_line_change_nothing(tmp_path):
    two = run(tmp_path, pump_v=[0.0, 0.4, 1.0], pump_na=[100.0, 100.0, 40.0], det_na=[0.0, 0.0, 0.0])
    more = run(tmp_path, pump_v=[0.0, 0.2, 0.4, 0.5, 0.7, 0.9, 1.0], pump_na=[100, 100, 100, 90, 70, 50, 40],
               det_na=[0] * 7)
    assert more["startup_ms"] == pytest.approx(two["startup_ms"], rel=1e-9)


def test_detector_current(tmp_path):
    # C dv/dt = 100 - 20 v up to 0.73 V, the last point below the threshold
    result = run(tmp_path, pump_v=[0.0, 0.73, 1.0], pump_na=[100.0] * 3, det_na=[0.0, 14.6, 20.0])
    current = 100.0 - 20.0 * 0.74
    expected = C_PF * 1e3 / 20.0 * math.log(100.0 / current) + delay(current / C_PF * 1e-3)
    assert abs(result["startup_ms"] * 1e3 - expected) <= HALF_US


def test_detector_table_held_above_threshold(tmp_path):
    # the 0.8 V point was taken with READY high, and a READY-low current of 60 nA there would stall VOUT
    slow = run(tmp_path, pump_v=[0.0, 0.7, 0.8, 1.0], pump_na=[100.0] * 4, det_na=[0.0, 0.0, 600.0, 0.0])
    assert slow["startup_ms"] < 1000


def test_load_subtracts(tmp_path):
    result = run(tmp_path, load_na=20.0)
    slope = 80.0 / C_PF * 1e-3
    expected = C_PF * 1e3 * 0.74 / 80.0 + delay(slope)
    assert abs(result["startup_ms"] * 1e3 - expected) <= HALF_US
    assert result["slope_v_per_us"] == pytest.approx(slope, rel=1e-6)


def test_time_out(tmp_path):
    result = run(tmp_path, load_na=0.5, pump_na=[0.3, 0.3])
    assert result == {"startup_ms": 1000.0, "slope_v_per_us": None, "delay_us": None}


def test_pump_settles_below_the_threshold(tmp_path):
    # 2 nA at 0 V falling to 0 at 1 V against 1 nA settles at 0.5 V
    result = run(tmp_path, load_na=1.0, pump_na=[2.0, 0.0], limit_ms=50)
    assert result["startup_ms"] == 50.0


def test_limit_before_the_rise(tmp_path):
    assert run(tmp_path, limit_ms=0.1)["startup_ms"] == pytest.approx(0.1)


def test_startup_by_load(tmp_path):
    results = model.startup_by_load(FLAT, tmp_path, [0.0, 20.0])
    assert [result["load_na"] for result in results] == [0.0, 20.0]
    expected = [C_PF * 1e3 * 0.74 / current + delay(current / C_PF * 1e-3) for current in (100.0, 80.0)]
    for result, time in zip(results, expected):
        assert abs(result["startup_ms"] * 1e3 - time) <= HALF_US


# hold

def test_hold(tmp_path):
    # the pump stops stop_us after READY, then 1 nA of load and 1 nA of detector discharge the node
    result = run(tmp_path, load_na=1.0, det_high_na=1.0, hold_ms=5.0)
    time, vout, ready, running = result["time_us"], result["vout"], result["ready"], result["running"]
    rise = result["startup_ms"] * 1e3

    stop = time[np.argmax((time > rise) & (running == 0))]
    assert rise + 15.0 <= stop <= rise + 15.0 + 2 * HALF_US

    falls = time[1:][np.diff(ready) < 0]
    rises = time[1:][np.diff(ready) > 0]
    slope = 99.0 / C_PF * 1e-3
    peak = vout[time < falls[0]].max()
    assert abs(peak - (0.74 + slope * (delay(slope) + 15.0))) <= slope * HALF_US
    droop = 2.0 / C_PF * 1e-3
    assert abs(falls[0] - (stop + (peak - 0.66) / droop)) <= 2 * HALF_US
    assert falls.size >= 2 and rises.size >= 2
    assert np.all(vout[1:][np.diff(ready) < 0] < 0.66)
    assert np.all(vout[1:][np.diff(ready) < 0] > 0.66 - droop * HALF_US - 1e-9)
    assert np.all(running[ready == 0] == 1)


def test_table_extended_above_its_points(tmp_path):
    # the last segment reaches zero at 0.9 V, so VOUT settles there while the pump runs on
    result = run(tmp_path, pump_v=[0.0, 0.7, 0.8], pump_na=[100.0, 100.0, 50.0], det_na=[0.0, 0.0, 0.0],
                 stop_us=2000.0, hold_ms=2.0)
    assert 0.89 < result["vout"].max() <= 0.9


# failures

def test_missing_parameter(tmp_path):
    params = dict(FLAT)
    del params["stop_us"]
    with pytest.raises(MeasureError, match="stop_us"):
        model.run_model(params, tmp_path)


@pytest.mark.parametrize("changes", [
    {"pump_v": [0.0, 0.7]},
    {"pump_v": [0.0, 1.0, 0.9]},
    {"pump_na": [100.0, 100.0, 100.0]},
    {"fall_v": 0.8},
    {"period_us": 0.0},
    {"rise_v": float("nan")},
])
def test_unusable_parameters(tmp_path, changes):
    with pytest.raises(MeasureError):
        model.run_model({**FLAT, **changes}, tmp_path)


def test_too_many_steps(tmp_path):
    with pytest.raises(MeasureError, match="steps"):
        run(tmp_path, period_us=0.01)


def test_compile_failure(tmp_path, monkeypatch):
    source = tmp_path / "source"
    source.mkdir()
    (source / "broken.sv").write_text("module coldstart_tb;\n  real x\nendmodule\n")
    monkeypatch.setattr(model, "MODEL", source)
    with pytest.raises(MeasureError, match="iverilog"):
        run(tmp_path / "run")


def test_simulation_failure(tmp_path, monkeypatch):
    # without +stop_us the bench stops with $fatal
    arguments = model.plusargs
    monkeypatch.setattr(model, "plusargs", lambda *args: [item for item in arguments(*args)
                                                          if not item.startswith("+stop_us=")])
    with pytest.raises(MeasureError, match="vvp"):
        run(tmp_path)


def test_missing_figure(tmp_path, monkeypatch):
    execute = model.execute
    monkeypatch.setattr(model, "execute", lambda command, *args: "" if command[0] == "vvp"
                        else execute(command, *args))
    with pytest.raises(MeasureError, match="startup_ms"):
        run(tmp_path)


@pytest.mark.parametrize("text", ["startup_ms = soon", "startup_ms = 1\npeak_v = 1", "startup_ms = nan"])
def test_unparsed_figure(text):
    with pytest.raises(MeasureError):
        model.parse(text)


def test_parse():
    text = "startup_ms = 0.5\nslope_v_per_us = 0.001\ndelay_us = 2e1\nother line\n"
    assert model.parse(text) == {"startup_ms": 0.5, "slope_v_per_us": 0.001, "delay_us": 20.0}


# bench command

def test_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model.blocks, "measure", lambda folder: TYPICAL)
    model.main()
    printed = figures(capsys.readouterr().out)
    expected = model.run_model(TYPICAL, tmp_path / "again")
    assert printed["startup_ms"] == pytest.approx(expected["startup_ms"], rel=1e-5)
    assert printed["delay_us"] == pytest.approx(expected["delay_us"], rel=1e-5)
    assert printed["pump_na_7"] == 80.0 and printed["pump_v_3"] == 0.55 and printed["det_pf"] == 1.4
    assert json.loads((tmp_path / "params.json").read_text())["pump_na"][0] == 420.0


def test_command_fails_without_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
