import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from measure import blocks, spice
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def square(time, period, high=0.3, duty=0.45, delay=0.0):
    return np.where(((time - delay) % period) < duty * period, high, 0.0)


# delay fit

def test_fit_recovers_known_parameters():
    slopes = np.array(blocks.SLOPES[:6])
    trips = blocks.trip_level(slopes, 0.72, 70.0, 1.4e-3)
    rise_v, tau0, knee, residual = blocks.fit_delay(slopes, trips)
    assert rise_v == pytest.approx(0.72, abs=1e-5)
    assert tau0 == pytest.approx(70.0, rel=1e-3)
    assert knee == pytest.approx(1.4e-3, rel=1e-3)
    assert np.max(np.abs(residual)) < 1e-6


def test_fit_travel_is_slope_times_delay():
    # at the knee the delay is half of tau0
    assert blocks.trip_level(2e-3, 0.7, 50.0, 2e-3) == pytest.approx(0.7 + 2e-3 * 25.0)


def test_fit_rejects_trips_that_fall_with_slope():
    slopes = np.array(blocks.SLOPES[:5])
    with pytest.raises(MeasureError, match="tau0"):
        blocks.fit_delay(slopes, 0.75 - blocks.trip_level(slopes, 0.0, 70.0, 1.4e-3))


def test_fit_rejects_a_level_it_misses():
    slopes = np.array(blocks.SLOPES[:6])
    trips = blocks.trip_level(slopes, 0.72, 70.0, 1.4e-3)
    trips[3] += 0.02
    with pytest.raises(MeasureError, match="misses"):
        blocks.fit_delay(slopes, trips)


def test_fit_takes_a_constant_delay():
    slopes = np.array(blocks.SLOPES[:5])
    rise_v, tau0, knee, _ = blocks.fit_delay(slopes, 0.72 + slopes * 40.0)
    assert rise_v == pytest.approx(0.72, abs=1e-4)
    assert tau0 == pytest.approx(40.0, rel=0.01)
    assert knee > 100 * slopes.max()


def test_fit_rejects_a_delay_without_dc_part():
    slopes = np.array(blocks.SLOPES[:5])
    with pytest.raises(MeasureError, match="knee"):
        blocks.fit_delay(slopes, blocks.trip_level(slopes, 0.72, 1e5, 1e-7))


def test_fit_needs_four_slopes():
    slopes = np.array(blocks.SLOPES[:3])
    with pytest.raises(MeasureError, match="slopes"):
        blocks.fit_delay(slopes, blocks.trip_level(slopes, 0.72, 70.0, 1.4e-3))


def test_fit_subset_keeps_the_lowest_and_those_near_the_loop():
    slopes = np.array(blocks.SLOPES)
    assert blocks.fit_subset(slopes, 1e-5) == [0, 1, 2, 3]
    assert blocks.fit_subset(slopes, 2e-3) == [0, 1, 2, 3, 4, 5]


# staircase

def test_staircase_points():
    points = blocks.staircase([0.1, 0.3, 0.5], [0.0, 1e-3, 2e-3], 1e-5)
    assert points == [(0.0, 0.1), (1e-3, 0.1), (1e-3 + 1e-5, 0.3), (2e-3, 0.3), (2e-3 + 1e-5, 0.5)]


def staircase_record(levels, period=10e-6, first_rise=17e-6):
    starts, windows, ramp = blocks.schedule(first_rise, period, len(levels), 10, 3)
    time = np.linspace(0, windows[-1][1] + period, 400001)
    # the ring runs a little slower than the probe said, and carries a pulse in the first tenth of
    # each period, so an average over a window that is not whole periods reads off
    actual = 1.037 * period
    clock = square(time, actual, delay=first_rise)
    pulse = np.where(((time - first_rise) % actual) < 0.1 * actual, 40.0, -40.0 / 9)
    current = np.zeros_like(time)
    for level, start in zip(levels, starts):
        after = time >= start
        # a settling tail of one period after each step
        current[after] = level - 0.5 * level * np.exp(-(time[after] - start) / period)
    return time, (current + pulse) * 1e-9, clock, windows


def test_level_currents_read_each_level():
    levels = [30.0, 27.0, 25.0, 20.0]
    time, current, clock, windows = staircase_record(levels)
    found = blocks.level_currents(time, current, clock, 0.15, windows) * 1e9
    # the tail has decayed to e^-10 of half the level by the end of settling
    assert found == pytest.approx(levels, rel=1e-3)


def test_schedule_windows_follow_settling():
    starts, windows, ramp = blocks.schedule(17e-6, 10e-6, 3, settle=10, whole=3)
    assert windows[0] == pytest.approx((117e-6, 157e-6))
    assert starts[1] == pytest.approx(157e-6)
    assert windows[1][0] == pytest.approx(157e-6 + 5e-6 + 100e-6)
    assert windows[1][1] - windows[1][0] == pytest.approx(40e-6)


def test_window_means():
    time = np.linspace(0, 1e-3, 1001)
    values = np.where(time < 0.5e-3, 1.0, 3.0)
    assert blocks.window_means(time, values, [(0.1e-3, 0.4e-3), (0.6e-3, 0.9e-3)]) == pytest.approx([1.0, 3.0])


# detector

def ramp_record(slope, trip, rise_time=1e-6, capacitance=20e-12, supply=(1e-9, 2e-12), top=1.1):
    """VOUT from 0 V at slope (V/us), READY rising as a linear share of VOUT centred on trip."""
    rate = slope * 1e6
    time = np.linspace(0, top / rate, 200001)
    vout = rate * time
    centre = trip / rate
    share = np.clip(0.5 + (time - centre) / (rise_time / 0.8), 0.0, 1.0)
    return {"time": time, "v(vout)": vout, "v(ready)": share * vout,
            "i(vstore)": np.full_like(time, capacitance * rate),
            "i(vsense)": np.full_like(time, supply[0] + supply[1] * rate)}


def test_ready_cross_and_slope():
    columns = ramp_record(1e-3, 0.74)
    moment, level = blocks.ready_cross(columns, "rise")
    assert level == pytest.approx(0.74, abs=1e-5)
    assert moment == pytest.approx(740e-6, rel=1e-5)
    assert blocks.ramp_slope(columns, moment) == pytest.approx(1e-3, rel=1e-4)


def test_ready_cross_falls_after_the_turn():
    time = np.linspace(0, 2e-3, 20001)
    vout = np.where(time < 1e-3, time * 1e3, 2.0 - time * 1e3)
    ready = np.where(vout > 0.6, vout, 0.0) * (time < 1e-3) + np.where(vout > 0.4, vout, 0.0) * (time >= 1e-3)
    columns = {"time": time, "v(vout)": vout, "v(ready)": ready}
    assert blocks.ready_cross(columns, "rise")[1] == pytest.approx(0.6, abs=1e-3)
    assert blocks.ready_cross(columns, "fall", 1e-3)[1] == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError, match="no fall"):
        blocks.ready_cross(columns, "fall", 1.9e-3)


def test_ready_rise_time():
    columns = ramp_record(1e-3, 0.74, rise_time=2e-6)
    moment, _ = blocks.ready_cross(columns, "rise")
    assert blocks.ready_rise_time(columns, moment) == pytest.approx(2e-6, rel=1e-2)


def test_store_capacitance():
    record = {"slope": 1e-3, "columns": ramp_record(1e-3, 0.74, capacitance=21e-12)}
    assert blocks.store_capacitance(record) == pytest.approx(21e-12, rel=1e-4)


def test_detector_capacitance_from_the_pair_around_the_loop():
    records = []
    for slope in [1e-4, 1e-3, 1e-2]:
        # a supply that is linear in slope only between the two upper ramps
        offset = 0.5e-9 if slope < 5e-4 else 1e-9
        columns = ramp_record(slope, 0.8, supply=(offset, 3e-12))
        records.append({"slope": slope, "trip": 0.8, "columns": columns})
    capacitance, pair = blocks.detector_capacitance(records, 3e-3)
    assert pair == [1e-3, 1e-2]
    assert capacitance == pytest.approx(3e-12, rel=1e-4)


def test_detector_capacitance_needs_ready_low():
    records = [{"slope": slope, "trip": 0.45, "columns": ramp_record(slope, 0.45)} for slope in [1e-4, 1e-3]]
    with pytest.raises(MeasureError, match="READY is high"):
        blocks.detector_capacitance(records, 5e-4)


# stopping delay

def stop_record(delay, period=10e-6, fire=35.5e-6, keep_running=False):
    time = np.linspace(0, fire + 6 * period, 60001)
    stop = np.clip((time - fire) / 1e-6, 0, 1) * 0.75
    cut = fire + 0.2e-6 + delay
    ph1 = square(time, period)
    ph2 = square(time, period, delay=period / 2)
    if not keep_running:
        ph1 = np.where(time < cut, ph1, 0.0)
        ph2 = np.where(time < cut, ph2, 0.0)
    return {"time": time, "v(stop)": stop, "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2, "v(vin)": np.full_like(time, 0.3)}


def test_stopping_delay():
    # PH2 is high when STOP crosses 0.15 V at fire + 0.2 us, and falls 1.3 us later
    columns = stop_record(1.3e-6)
    assert blocks.stopping_delay(columns, 35.5e-6, 10e-6) == pytest.approx(1.3e-6, abs=2e-9)


def test_stopping_delay_needs_a_stopped_ring():
    with pytest.raises(MeasureError, match="did not stop"):
        blocks.stopping_delay(stop_record(0.0, keep_running=True), 35.5e-6, 10e-6)


# files and runs

def test_runner_raises_without_a_raw(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "write_deck", lambda folder, name, *args: Path(folder) / f"{name}.sp")
    monkeypatch.setattr(blocks, "run", lambda deck, minutes: None)
    runner = blocks.Runner(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        runner(blocks.PUMP_DECK, "model_pump", {}, ["i(vhold)"])


def test_runner_raises_on_a_missing_vector(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "write_deck", lambda folder, name, *args: Path(folder) / f"{name}.sp")
    monkeypatch.setattr(blocks, "run", lambda deck, minutes: None)
    write_raw(tmp_path / "model_pump.raw", ["time", "v(vin)"], np.array([[0.0, 0.0], [1e-6, 0.3], [2e-6, 0.3]]))
    runner = blocks.Runner(tmp_path)
    assert runner(blocks.PUMP_DECK, "model_pump", {}, ["v(vin)"])["v(vin)"][-1] == 0.3
    with pytest.raises(MeasureError, match="no vector"):
        runner(blocks.PUMP_DECK, "model_pump", {}, ["i(vhold)"])


def test_runner_raises_on_a_short_raw(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "write_deck", lambda folder, name, *args: Path(folder) / f"{name}.sp")
    monkeypatch.setattr(blocks, "run", lambda deck, minutes: None)
    path = tmp_path / "model_pump.raw"
    write_raw(path, ["time", "v(vin)"], np.array([[0.0, 0.0], [1e-6, 0.3], [2e-6, 0.3]]))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="values where"):
        blocks.Runner(tmp_path)(blocks.PUMP_DECK, "model_pump", {}, ["v(vin)"])


def corner_files(tmp_path, monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* corner\n")
        monkeypatch.setenv(name, str(path))


def test_write_deck_expands_root_and_keys(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    deck = spice.write_deck(tmp_path, "deck", "title\n.include $ROOT/benches/stop_load.inc\nv1 a 0 {level}\n",
                            substitutions={"level": 0.5})
    text = deck.read_text()
    assert text.splitlines()[0] == "title"
    assert f".include {ROOT}/benches/stop_load.inc" in text
    assert "v1 a 0 0.5" in text


def test_write_deck_refuses_cell_includes(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="cells/"):
        spice.write_deck(tmp_path, "deck", "title\n.include $ROOT/cells/cs_detect.spice\n")


def test_write_deck_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        spice.write_deck(tmp_path, "deck", "title\n")


def test_bench_templates_include_no_cells():
    for path in [blocks.PUMP_DECK, blocks.DETECT_DECK, ROOT / "benches" / "stop_load.inc"]:
        assert not spice.CELL_INCLUDE.search(path.read_text()), path


@pytest.mark.parametrize("output, code", [("No. of Data Rows : 10\n", 0),
                                          ("doAnalyses: TRAN:  Timestep too small; time = 1e-5\n", 0),
                                          ("", 1)])
def test_run_raises_on_a_failed_simulation(tmp_path, monkeypatch, output, code):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")
    result = types.SimpleNamespace(returncode=code, stdout=output, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: result)
    if code == 0 and "too small" not in output:
        assert spice.run(deck) == tmp_path / "deck.log"
    else:
        with pytest.raises(MeasureError):
            spice.run(deck)


def test_model_bench_exits_non_zero_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
