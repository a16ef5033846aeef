import numpy as np
import pytest

from measure import agree
from measure.waveform import MeasureError
from test_measure import write_raw

PERIOD = 10e-6
PARAMS = {"period_us": PERIOD * 1e6, "rise_v": 0.72}
RELEASE = agree.SETTLE_US * 1e-6 + agree.HOLD_PERIODS * PERIOD
SLOPE = 1e3
DELAY = 30e-6
CROSS = RELEASE + (PARAMS["rise_v"] - agree.PRESET) / SLOPE
# the control falls over 100 ns and the switch opens at 0.4 of it
OPENED = RELEASE + 60e-9


def record(ready_start=CROSS + DELAY - 0.5e-6, ready_fall=None, stop=None, ring_stop=None):
    """VOUT held at the preset, released at RELEASE and ramped at SLOPE, READY following VOUT
    from ready_start over 1 us (so at half of VOUT 0.5 us later) and falling from ready_fall."""
    stop = stop if stop is not None else ready_start + 40e-6
    time = np.arange(0.0, stop, 0.05e-6)
    hold = np.interp(time, [0, RELEASE, RELEASE + 100e-9], [1, 1, 0])
    vin = np.full_like(time, 0.3)
    running = (time > 20e-6) & (time < (ring_stop if ring_stop is not None else np.inf))
    phase = np.where(running & ((time % PERIOD) < PERIOD / 2), 0.3, 0.0)
    vout = agree.PRESET + SLOPE * np.clip(time - RELEASE, 0, None)
    share = np.clip((time - ready_start) / 1e-6, 0, 1)
    if ready_fall is not None:
        share = np.minimum(share, np.clip(1 - (time - ready_fall) / 1e-6, 0, 1))
    ready = vout * share
    return {"time": time, "v(vin)": vin, "v(vout)": vout, "v(ready)": ready, "v(rel)": ready - 0.5 * vout,
            "v(hold)": hold, "v(xdut.xchain.ph1)": phase}


# release

def test_release_at_the_switch_opening_level():
    time = np.linspace(0, 2e-3, 20001)
    hold = np.interp(time, [0, 0.5e-3, 1.5e-3], [1, 1, 0])
    assert agree.release_time(time, hold) == pytest.approx(0.5e-3 + 0.6e-3, abs=1e-9)


def test_release_is_the_fall_of_the_control():
    time = np.linspace(0, 1e-3, 10001)
    hold = np.interp(time, [0, 0.1e-3, 0.1001e-3, 0.6e-3, 0.6001e-3], [0, 0, 1, 1, 0])
    assert agree.release_time(time, hold) == pytest.approx(0.6e-3 + 0.06e-6, abs=1e-8)


def test_no_release_raises():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        agree.release_time(time, np.ones_like(time))


# ready

def test_ready_rise_against_half_of_vout():
    columns = record(ready_fall=CROSS + DELAY + 10e-6)
    rise = agree.ready_rise(columns["time"], columns["v(ready)"], columns["v(vout)"], RELEASE)
    assert rise == pytest.approx(CROSS + DELAY, abs=1e-9)


def test_ready_rise_in_the_hold_raises():
    columns = record(ready_start=RELEASE - 100e-6, ready_fall=RELEASE - 50e-6)
    with pytest.raises(MeasureError, match="hold"):
        agree.ready_rise(columns["time"], columns["v(ready)"], columns["v(vout)"], RELEASE)


def test_ready_that_never_rises_raises():
    columns = record(ready_start=np.inf, stop=CROSS + 100e-6)
    with pytest.raises(MeasureError, match="never"):
        agree.ready_rise(columns["time"], columns["v(ready)"], columns["v(vout)"], RELEASE)


# slope

def test_slope_of_a_staircase_is_its_mean_rate():
    # two 5 mV steps a period, so 1 mV/us, whatever the phase of the crossing
    time = np.arange(0, 400e-6, 0.01e-6)
    vout = 0.5 + 5e-3 * np.floor(time / (PERIOD / 2))
    cross, slope = agree.slope_at(time, vout, 0.7225, 0.0, PERIOD)
    assert cross == pytest.approx(225e-6, abs=0.02e-6)
    assert slope == pytest.approx(1e3, rel=1e-6)


def test_slope_of_a_ramp_after_the_start():
    time = np.arange(0, 1e-3, 0.1e-6)
    vout = np.where(time < 0.3e-3, 0.8, 0.5 + 2e3 * np.clip(time - 0.3e-3, 0, None))
    cross, slope = agree.slope_at(time, vout, 0.72, 0.3e-3, PERIOD)
    assert cross == pytest.approx(0.3e-3 + 0.11e-3, abs=1e-9)
    assert slope == pytest.approx(2e3, rel=1e-6)


def test_slope_without_a_whole_span_after_the_crossing_raises():
    time = np.arange(0, 225e-6, 0.1e-6)
    vout = 0.5 + 1e3 * time
    with pytest.raises(MeasureError, match="record"):
        agree.slope_at(time, vout, 0.72, 0.0, PERIOD)


def test_slope_without_a_crossing_raises():
    time = np.arange(0, 200e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        agree.slope_at(time, 0.5 + 1e3 * time, 0.8, 0.0, PERIOD)


# ring

def test_ring_period_in_the_hold():
    columns = record()
    period, rises = agree.ring_period(columns["time"], columns["v(xdut.xchain.ph1)"], columns["v(vin)"],
                                      RELEASE - 250e-6, RELEASE)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert rises == 25


# whole record

def test_record_figures():
    figures = agree.record_figures(record(ready_fall=CROSS + DELAY + 10e-6), PARAMS)
    assert figures["t_ms"] == pytest.approx((CROSS + DELAY - OPENED) * 1e3, rel=1e-6)
    assert figures["delay_us"] == pytest.approx(DELAY * 1e6, rel=1e-4)
    assert figures["slope_v_per_us"] == pytest.approx(SLOPE * 1e-6, rel=1e-6)
    assert figures["hold_period_us"] == pytest.approx(PERIOD * 1e6, rel=1e-6)


def test_ring_stopped_in_the_hold_raises():
    with pytest.raises(MeasureError, match="phase rises"):
        agree.record_figures(record(ring_stop=RELEASE - 150e-6), PARAMS)


def test_record_ending_before_ready_raises():
    with pytest.raises(MeasureError):
        agree.record_figures(record(stop=CROSS + 5e-6), PARAMS)


# raw file

def test_read_record(tmp_path):
    columns = record()
    names = ["time", *agree.NAMES]
    write_raw(tmp_path / "agree.raw", names, np.column_stack([columns[name] for name in names]))
    loaded = agree.read_record(tmp_path / "agree.raw")
    assert np.allclose(loaded["v(vout)"], columns["v(vout)"])


def test_record_with_unsaved_vectors_raises(tmp_path):
    columns = record()
    names = ["time", *agree.NAMES]
    table = np.column_stack([columns[name] for name in names] + [columns["v(vout)"]])
    write_raw(tmp_path / "agree.raw", names + ["v(xdut.xdetect.tap)"], table)
    with pytest.raises(MeasureError, match="saved"):
        agree.read_record(tmp_path / "agree.raw")


def test_missing_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        agree.read_record(tmp_path / "agree.raw")


def test_short_record_raises(tmp_path):
    columns = record()
    names = ["time", *agree.NAMES]
    write_raw(tmp_path / "agree.raw", names, np.column_stack([columns[name] for name in names])[:1])
    with pytest.raises(MeasureError):
        agree.read_record(tmp_path / "agree.raw")
