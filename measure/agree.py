import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks, model, spice
from .waveform import MeasureError, average, crossings, emit, load_raw, raw_variables, run_folder

BENCH = spice.ROOT / "benches" / "agree.sp"
NAMES = ["v(vin)", "v(vout)", "v(ready)", "v(rel)", "v(hold)", "v(xdut.xchain.ph1)"]

PRESET = 0.5
HOLD_PERIODS = 50
# VIN's edge ends at 10 us
SETTLE_US = 20.0
STEP_US = 0.5
# the bench switch opens at vt - vh of its model
OPEN_LEVEL = 0.4
READY_BAND = 0.05
PHASE_BAND = 0.02
# the run ends at the startup row's 30 ms, or earlier at the point budget where READY never rises;
# a run to READY took 12000 to 18000 points
LIMIT_MS = 30.0
BUDGET = 40000


def release_time(time, hold):
    """Time at which the hold switch's control falls through its opening level."""
    falls = crossings(time, hold, OPEN_LEVEL, "fall")
    if not falls.size:
        raise MeasureError("the hold switch never opened in the record")
    return falls[0]


def ready_rise(time, ready, vout, release):
    """First rise of READY through half of VOUT after the release; none may come before it."""
    rises = crossings(time, ready - 0.5 * vout, 0.0, "rise", READY_BAND)
    early = rises[rises <= release]
    if early.size:
        raise MeasureError(f"READY rose at {early[0] * 1e3:.4g} ms, during the hold")
    if not rises.size:
        raise MeasureError(f"READY never rose in the {(time[-1] - release) * 1e3:.4g} ms after the release")
    return rises[0]


def slope_at(time, values, level, start, span):
    """First rising crossing of level after start, and the slope there.

    The slope is the change of the mean over the span after the crossing from the mean over the
    span before it, so that a ripple of period span averages out exactly.
    """
    rises = crossings(time, values, level, "rise")
    rises = rises[rises > start]
    if not rises.size:
        raise MeasureError(f"no rise through {level:.4g} V after {start * 1e3:.4g} ms")
    cross = rises[0]
    if cross - span < start or cross + span > time[-1]:
        raise MeasureError(f"the rise through {level:.4g} V at {cross * 1e3:.4g} ms has less than "
                           f"{span * 1e6:.4g} us of record on one side, so its slope is not measured")
    before = average(time, values, cross - span, cross)
    after = average(time, values, cross, cross + span)
    return cross, (after - before) / span


def ring_period(time, phase, vin, start, stop):
    """Mean period of the phase's rises through half of VIN from start to stop."""
    rises = crossings(time, phase - 0.5 * vin, 0.0, "rise", PHASE_BAND)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} phase rises from {start * 1e3:.4g} to {stop * 1e3:.4g} ms, "
                           "so the ring did not run through the hold")
    return np.mean(np.diff(rises)), rises.size


def read_record(raw):
    """The saved vectors of the run, which must be exactly those of the .save list."""
    variables = raw_variables(raw)
    # an unhonoured .save list writes every node
    if len(variables) != len(NAMES) + 1:
        raise MeasureError(f"{raw}: {len(variables)} vectors where {len(NAMES) + 1} were saved")
    return load_raw(raw, NAMES)


def record_figures(columns, params, hold_periods=HOLD_PERIODS):
    """Time from the release to READY, and the detector's delay and VOUT's slope at the rising threshold."""
    period = params["period_us"] * 1e-6
    time, vout, ready = columns["time"], columns["v(vout)"], columns["v(ready)"]

    released = release_time(time, columns["v(hold)"])
    held_period, held_rises = ring_period(time, columns["v(xdut.xchain.ph1)"], columns["v(vin)"],
                                          released - hold_periods * period / 2, released)
    if held_rises < 0.8 * hold_periods / 2:
        raise MeasureError(f"{held_rises} phase rises in the second half of the hold, "
                           f"where {hold_periods / 2:.0f} periods were expected")

    rise = ready_rise(time, ready, vout, released)
    cross, slope = slope_at(time, vout, params["rise_v"], released, held_period)
    if cross > rise:
        raise MeasureError(f"READY rose at {rise * 1e3:.4g} ms, before VOUT reached {params['rise_v']:.4g} V")
    return {"t_ms": (rise - released) * 1e3, "delay_us": (rise - cross) * 1e6,
            "slope_v_per_us": slope * 1e-6, "hold_period_us": held_period * 1e6}


def transistor_run(folder, params, hold_periods=HOLD_PERIODS, step_us=STEP_US):
    """The whole circuit from the held preset to READY, with its figures and CPU time."""
    release = SETTLE_US * 1e-6 + hold_periods * params["period_us"] * 1e-6
    substitutions = {"release": f"{release:.6e}", "stop": f"{release + LIMIT_MS * 1e-3:.6e}",
                     "step": f"{step_us}u", "budget": BUDGET}
    deck = spice.write_deck(folder, "agree", BENCH.read_text(), levels=["cs_chain", "coldstart"],
                            substitutions=substitutions)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, minutes=10)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    columns = read_record(Path(folder) / "agree.raw")
    figures = record_figures(columns, params, hold_periods)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["points"] = columns["time"].size
    return figures


def main():
    folder = run_folder()
    params = blocks.measure(folder)
    predicted = model.run_model(params, folder, preset_v=PRESET)
    measured = transistor_run(folder, params)

    t_model = predicted["startup_ms"]
    t_transistor = measured["t_ms"]
    emit("error_pct", 100.0 * abs(t_model - t_transistor) / t_transistor)
    emit("t_model_ms", t_model)
    emit("t_transistor_ms", t_transistor)
    if predicted["slope_v_per_us"] is None:
        print(f"agree: the model's READY never rose within {t_model:g} ms", file=sys.stderr)
    else:
        emit("model_delay_us", predicted["delay_us"])
        emit("model_slope_v_per_us", predicted["slope_v_per_us"])
    emit("delay_us", measured["delay_us"])
    emit("slope_v_per_us", measured["slope_v_per_us"])
    emit("hold_period_us", measured["hold_period_us"])
    print(f"agree: transistor run of {measured['points']} points in {measured['cpu_s']:.1f} CPU-seconds",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"agree: {error}")
