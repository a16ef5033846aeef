import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from .spice import ROOT, run, write_deck
from .waveform import MeasureError, average, crossings, load_raw, whole_period_average

PUMP_DECK = ROOT / "benches" / "model_pump.sp"
DETECT_DECK = ROOT / "benches" / "model_detect.sp"

# held output levels, V, up to past the highest rising threshold and its delay at ff_hot
# no level at 0 V: held there at ff_hot, the stage 3 output falls to -0.2 V, forward-biases the
# isolbox's n-well diode, whose model is for reverse bias only, and ngspice stops
LEVELS = [0.1, 0.3, 0.5, 0.65, 0.75, 0.85, 0.925, 1.0]
# periods on each level: a ramp of half a period, settling, then whole periods averaged
# ten settling periods read the pump up to 2 % low at tt and 3.5 % at ss_cold against twenty, which
# would double the run
SETTLE_PERIODS = 10
AVERAGE_PERIODS = 3
PROBE_RISES = 4
PROBE_DOUBLINGS = 8

# rising ramps from 0 V, V/us, a factor of 2.5 apart, from the slowest start-up (250 mV input and
# 5 nA load at ss_cold) to past the fastest (400 mV at ff_hot)
SLOPES = [2e-5, 5e-5, 1.2e-4, 3e-4, 7.5e-4, 1.9e-3, 4.7e-3, 1.2e-2, 3e-2]
# the fit takes the lowest four slopes and every slope up to twice the loop's slope at the threshold
FIT_LEAST = 4
FIT_MARGIN = 2.0
# at 4.7 V/ms, the fastest slope fitted at 400 mV at tt, 5 mV of trip level is 1 us of a 40 us delay
FIT_TOLERANCE = 5e-3
# knee search range, V/us
KNEE_RANGE = (1e-5, 1.0)
# capacitances read between these levels, where READY is low at every corner
STORE_SPAN = (0.2, 0.5)
DETECT_LEVEL = 0.5
TOP = 1.1
# falling edge: the detect bench's ramp, quickly to 0.45 V, 100 V/s to 1.0 V, 0.5 ms there, 100 V/s down
TURN = 1.0
TURN_HOLD = 0.5e-3
FALL_RATE = 100.0
# hold at mid-hysteresis with READY high; the supply is averaged over its second half
HIGH_HOLD = 1e-3
# periods run after the stop edge; the phases must be still over the last half of them
STOP_PERIODS = 4

NAMES = ["period_us", "pump_v", "pump_na", "det_na", "det_high_na", "c_store_pf", "det_pf", "rise_v", "fall_v",
         "delay_tau0_us", "delay_knee_v_per_us", "stop_us"]


class Runner:
    """Writes and runs the decks of one corner and keeps the CPU time of each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}

    def __call__(self, template, name, substitutions, vectors, levels=(), minutes=10):
        deck = write_deck(self.folder, name, template.read_text(), levels, {**substitutions, "name": name})
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run(deck, minutes)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        return load_raw(self.folder / f"{name}.raw", vectors)


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def staircase(levels, starts, ramp):
    """PWL points that hold each level from its start, with a ramp of ramp seconds from the last."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + ramp, level)]
    return points


def schedule(first_rise, period, count, settle, whole):
    """Start of each level and the window averaged on it.

    The first level holds from t = 0 and settles from the ring's first rise. Each window is one
    period longer than the periods it must hold, since it need not begin on a rise.
    """
    ramp = period / 2
    length = (settle + whole + 1) * period
    starts, windows = [0.0], [(first_rise + settle * period, first_rise + (settle + whole + 1) * period)]
    for _ in range(1, count):
        start = windows[-1][1]
        starts.append(start)
        windows.append((start + ramp + settle * period, start + ramp + length))
    return starts, windows, ramp


def level_currents(time, current, clock, level, windows):
    """Average of current over the whole clock periods inside each window."""
    values = []
    for start, stop in windows:
        keep = (time >= start) & (time <= stop)
        mean, _ = whole_period_average(time[keep], current[keep], clock[keep], level)
        values.append(mean)
    return np.array(values)


def window_means(time, values, windows):
    return np.array([average(time, values, start, stop) for start, stop in windows])


def phase_rises(columns):
    level = np.median(columns["v(vin)"]) / 2
    return crossings(columns["time"], columns["v(xdut.ph1)"], level, "rise"), level


def pump_substitutions(levels_pwl, finish, limit, stop=None):
    """Pump deck keys; with no stop edge STOP stays low past the end of the run."""
    stop_at, rise, swing = stop if stop else (2 * finish, 1e-6, 0.0)
    return {"staircase": pwl(levels_pwl), "stop_at": f"{stop_at:.9g}", "stop_end": f"{stop_at + rise:.9g}",
            "stop_v": f"{swing:.6g}", "step": f"{limit:.6g}", "finish": f"{finish:.9g}", "limit": f"{limit:.6g}"}


def probe(runner):
    """Ring period and first rise, from short runs on the lowest level doubled until the ring runs."""
    vectors = ["i(vhold)", "v(xdut.ph1)", "v(vin)"]
    span = 20e-6
    for _ in range(PROBE_DOUBLINGS):
        # a step of a thousandth of the run, as in the pump bench
        columns = runner(PUMP_DECK, "model_probe", pump_substitutions([(0.0, LEVELS[0])], span, span / 1000),
                         vectors, ["cs_chain"])
        rises, _ = phase_rises(columns)
        if rises.size >= PROBE_RISES:
            return float(np.mean(np.diff(rises[1:]))), float(rises[0])
        span *= 2
    raise MeasureError(f"the ring made {rises.size} rises in {span / 2e-3:.3g} ms, so it has no period")


def pump(runner, period, first_rise):
    starts, windows, ramp = schedule(first_rise, period, len(LEVELS), SETTLE_PERIODS, AVERAGE_PERIODS)
    points = staircase(LEVELS, starts, ramp)
    finish = windows[-1][1] + period / 2
    columns = runner(PUMP_DECK, "model_pump", pump_substitutions(points, finish, period / 100),
                     ["i(vhold)", "v(xdut.ph1)", "v(vin)"], ["cs_chain"], minutes=15)
    rises, level = phase_rises(columns)
    rises = rises[rises > first_rise + period]
    if rises.size < 10:
        raise MeasureError(f"{rises.size} phase rises in the staircase run")
    currents = level_currents(columns["time"], columns["i(vhold)"], columns["v(xdut.ph1)"], level, windows)
    return {"period_us": float(np.mean(np.diff(rises))) * 1e6, "pump_na": list(currents * 1e9)}, points, windows


def detector_supply(runner, points, windows, period):
    """Detector supply on its own copy of the pump's staircase, averaged over the same windows."""
    finish = windows[-1][1] + period / 2
    columns = runner(DETECT_DECK, "model_supply", {
        "drive": pwl(points), "source_ohm": "1k", "stop": "", "step": f"{period / 20:.6g}",
        "finish": f"{finish:.9g}", "limit": f"{min(period / 4, 10e-6):.6g}"}, ["v(vout)", "i(vsense)"])
    return window_means(columns["time"], columns["i(vsense)"], windows) * 1e9


def ready_relative(columns):
    return columns["v(ready)"] - 0.5 * columns["v(vout)"]


def ready_cross(columns, edge, after=0.0):
    """First time after after that READY passes half of VOUT, and VOUT there."""
    time = columns["time"]
    times = crossings(time, ready_relative(columns), 0.0, edge, 0.05)
    times = times[times > after]
    if not times.size:
        raise MeasureError(f"READY made no {edge} across half of VOUT after {after * 1e3:.4g} ms")
    return float(times[0]), float(np.interp(times[0], time, columns["v(vout)"]))


def ramp_slope(columns, moment, span=0.02):
    """Slope of VOUT, V/us, over the span of VOUT below its level at moment."""
    time, vout = columns["time"], columns["v(vout)"]
    level = np.interp(moment, time, vout)
    below = crossings(time, vout, level - span, "rise")
    if not below.size or below[0] >= moment:
        raise MeasureError(f"VOUT never rose through {level - span:.4g} V before {moment * 1e3:.4g} ms")
    return span / (moment - below[0]) * 1e-6


def ready_rise_time(columns, moment):
    """10 to 90 % rise of READY as a share of VOUT, around the crossing at moment."""
    time = columns["time"]
    share = columns["v(ready)"] / np.maximum(columns["v(vout)"], 0.1)
    low = crossings(time, share, 0.1, "rise", 0.02)
    high = crossings(time, share, 0.9, "rise", 0.02)
    low, high = low[low <= moment], high[high >= moment]
    if not low.size or not high.size:
        raise MeasureError("READY does not pass 10 and 90 % of VOUT around its rise")
    return float(high[0] - low[-1])


def rising_ramps(runner):
    """One run a slope: from 0 V at the slope until READY is near the top of its swing."""
    records = []
    for index, slope in enumerate(SLOPES):
        rate = slope * 1e6
        finish = TOP / rate
        # 0.5 mV of ramp a step, at most 10 us: 0.5 us steps moved the trip level by 0.04 mV or less
        limit = min(0.5e-3 / rate, 10e-6)
        columns = runner(DETECT_DECK, f"model_rise_{index}", {
            "drive": pwl([(0.0, 0.0), (finish, TOP)]), "source_ohm": "100", "stop": "stop when v(high) > 0",
            "step": f"{limit:.6g}", "finish": f"{finish:.9g}", "limit": f"{limit:.6g}"},
            ["v(vout)", "v(ready)", "i(vsense)", "i(vstore)"])
        moment, trip = ready_cross(columns, "rise")
        records.append({"slope": ramp_slope(columns, moment), "trip": trip, "moment": moment, "columns": columns})
    return records


def trip_level(slope, rise_v, tau0, knee):
    """VOUT at READY's rise on a ramp of slope V/us: the threshold plus the travel over the delay."""
    return rise_v + slope * tau0 / (1 + slope / knee)


def fit_delay(slopes, trips):
    """rise_v, tau0 (us) and knee (V/us) of trip_level, and the residual at each slope.

    For a given knee the levels are linear in rise_v and tau0, so the knee alone is searched.
    """
    slopes, trips = np.asarray(slopes, float), np.asarray(trips, float)
    if slopes.size < FIT_LEAST or np.unique(slopes).size != slopes.size:
        raise MeasureError(f"{slopes.size} distinct slopes, {FIT_LEAST} are needed for a fit with a residual")

    def solve(log_knee):
        basis = slopes / (1 + slopes / np.exp(log_knee))
        matrix = np.column_stack([np.ones_like(slopes), basis])
        (rise_v, tau0), *_ = np.linalg.lstsq(matrix, trips, rcond=None)
        return rise_v, tau0, trips - matrix @ [rise_v, tau0]

    bounds = np.log(KNEE_RANGE)
    result = minimize_scalar(lambda value: np.sum(solve(value)[2] ** 2), bounds=bounds, method="bounded",
                             options={"xatol": 1e-4})
    rise_v, tau0, residual = solve(result.x)
    knee = float(np.exp(result.x))
    table = ", ".join(f"{trip:.4f} V at {slope * 1e3:.3g} V/ms" for slope, trip in zip(slopes, trips))
    if tau0 <= 0:
        raise MeasureError(f"the delay fit gives tau0 = {tau0:.4g} us ({table})")
    # A knee at the top of its range is a delay that does not fall over the fitted slopes, as where a
    # weak pump leaves only the slowest ramps in the fit. At the bottom it would be a delay without a
    # DC part, which the detector's tail rules out.
    if abs(result.x - bounds[0]) < 0.01:
        raise MeasureError(f"the delay fit puts the knee at the bottom of its range, {knee:.4g} V/us ({table})")
    worst = float(np.max(np.abs(residual)))
    if worst > FIT_TOLERANCE:
        raise MeasureError(f"the delay fit misses a trip level by {worst * 1e3:.2f} mV ({table})")
    if rise_v > trips.min() + FIT_TOLERANCE:
        raise MeasureError(f"the fitted threshold {rise_v:.4f} V lies above the slowest trip level ({table})")
    return float(rise_v), float(tau0), knee, residual


def fit_subset(slopes, loop_slope):
    """Indices of the slopes fitted: the lowest few and all up to a margin above the loop's slope."""
    order = np.argsort(slopes)
    chosen = [index for rank, index in enumerate(order)
              if rank < FIT_LEAST or slopes[index] <= FIT_MARGIN * loop_slope]
    return sorted(chosen)


def crossing_current(columns, name, level):
    """A current where VOUT first rises through level."""
    moment = crossings(columns["time"], columns["v(vout)"], level, "rise")
    if not moment.size:
        raise MeasureError(f"VOUT never rose through {level} V")
    return float(np.interp(moment[0], columns["time"], columns[name]))


def store_capacitance(record):
    """Charge into the capacitor's branch over its voltage change on one ramp."""
    columns = record["columns"]
    time, vout = columns["time"], columns["v(vout)"]
    start, stop = (crossings(time, vout, level, "rise") for level in STORE_SPAN)
    if not start.size or not stop.size:
        raise MeasureError(f"VOUT does not pass {STORE_SPAN} V on the ramp of {record['slope']:.3g} V/us")
    charge = average(time, columns["i(vstore)"], start[0], stop[0]) * (stop[0] - start[0])
    return charge / (STORE_SPAN[1] - STORE_SPAN[0])


def detector_capacitance(records, loop_slope):
    """Supply against slope at DETECT_LEVEL, from the two ramps around the loop's slope."""
    slopes = np.array([record["slope"] for record in records])
    upper = int(np.clip(np.searchsorted(slopes, loop_slope), 1, len(slopes) - 1))
    pair = records[upper - 1], records[upper]
    for record in pair:
        if record["trip"] <= DETECT_LEVEL:
            raise MeasureError(f"READY is high at {DETECT_LEVEL} V on the ramp of {record['slope']:.3g} V/us")
    supplies = [crossing_current(record["columns"], "i(vsense)", DETECT_LEVEL) for record in pair]
    return (supplies[1] - supplies[0]) / ((pair[1]["slope"] - pair[0]["slope"]) * 1e6), [r["slope"] for r in pair]


def falling_runs(runner, middle_of):
    """Falling threshold after the turn, then the supply held at mid-hysteresis with READY high."""
    up = 1e-3 + (TURN - 0.45) / FALL_RATE
    down = up + TURN_HOLD
    end = down + (TURN - 0.45) / FALL_RATE
    vectors = ["v(vout)", "v(ready)", "i(vsense)"]
    # the detect bench's source and step limit
    keys = {"source_ohm": "100k", "stop": "", "step": "2u", "limit": "2u"}
    points = [(0.0, 0.0), (1e-3, 0.45), (up, TURN), (down, TURN)]
    fall = runner(DETECT_DECK, "model_fall", {**keys, "drive": pwl(points + [(end, 0.45)]), "finish": f"{end:.9g}"},
                  vectors)
    _, fall_v = ready_cross(fall, "fall", down)

    middle = middle_of(fall_v)
    reach = down + (TURN - middle) / FALL_RATE
    finish = reach + HIGH_HOLD
    high = runner(DETECT_DECK, "model_high", {
        **keys, "drive": pwl(points + [(reach, middle), (finish, middle)]), "finish": f"{finish:.9g}"}, vectors)
    if np.min(ready_relative(high)[high["time"] >= reach]) <= 0:
        raise MeasureError(f"READY fell in the hold at {middle:.4f} V")
    end = high["time"][-1]
    if end < finish - HIGH_HOLD / 4:
        raise MeasureError(f"the hold run ended at {end * 1e3:.4g} ms, short of {finish * 1e3:.4g} ms")
    supply = average(high["time"], high["i(vsense)"], end - HIGH_HOLD / 2, end)
    return fall_v, supply


def stop_delay(runner, period, first_rise, swing, rise_time):
    """From STOP crossing half of VIN to the last edge of either phase, VOUT held at the threshold.

    The edge is fired a quarter period after a rise of PH1, three periods into the ring's run.
    """
    fire = first_rise + 3.25 * period
    edge = rise_time / 0.8
    finish = fire + edge + STOP_PERIODS * period
    columns = runner(PUMP_DECK, "model_stop", pump_substitutions([(0.0, swing)], finish, period / 100,
                                                                 (fire, edge, swing)),
                     ["v(xdut.ph1)", "v(xdut.ph2)", "v(vin)", "v(stop)"], ["cs_chain"])
    return stopping_delay(columns, fire, period)


def stopping_delay(columns, fire, period):
    time = columns["time"]
    level = np.median(columns["v(vin)"]) / 2
    stop = crossings(time, columns["v(stop)"], level, "rise")
    stop = stop[stop >= fire]
    if not stop.size:
        raise MeasureError("STOP never rose through half of VIN")
    edges = np.concatenate([crossings(time, columns[name], level, edge)
                            for name in ("v(xdut.ph1)", "v(xdut.ph2)") for edge in ("rise", "fall")])
    if edges.size < 4:
        raise MeasureError(f"{edges.size} phase edges, so the ring never ran")
    if edges.max() > time[-1] - STOP_PERIODS * period / 2:
        raise MeasureError("the phases still switch at the end of the run, so the ring did not stop")
    return max(float(edges.max() - stop[0]), 0.0)


def measure(folder):
    """Every parameter of the model at the corner of this run."""
    runner = Runner(folder)
    period, first_rise = probe(runner)
    params, points, windows = pump(runner, period, first_rise)
    params["pump_v"] = list(LEVELS)
    params["det_na"] = list(detector_supply(runner, points, windows, period))

    records = rising_ramps(runner)
    params["c_store_pf"] = store_capacitance(records[len(records) // 2]) * 1e12
    slopes = np.array([record["slope"] for record in records])
    trips = np.array([record["trip"] for record in records])

    # the loop's slope just below the thresholds, with neither load nor detector
    capacitance = params["c_store_pf"] * 1e-12
    near = [current for level, current in zip(LEVELS, params["pump_na"]) if 0.6 <= level <= 1.0]
    loop_slope = max(near) * 1e-9 / capacitance * 1e-6
    chosen = fit_subset(slopes, loop_slope)
    rise_v, tau0, knee, residual = fit_delay(slopes[chosen], trips[chosen])
    params.update({"rise_v": rise_v, "delay_tau0_us": tau0, "delay_knee_v_per_us": knee})

    at_level = float(np.interp(DETECT_LEVEL, LEVELS, np.array(params["pump_na"]) - np.array(params["det_na"])))
    det_c, pair = detector_capacitance(records, at_level * 1e-9 / capacitance * 1e-6)
    params["det_pf"] = det_c * 1e12

    fall_v, high = falling_runs(runner, lambda fall: (rise_v + fall) / 2)
    params["fall_v"] = fall_v
    params["det_high_na"] = high * 1e9

    nearest = records[int(np.argmin(np.abs(np.log(slopes / loop_slope))))]
    rise_time = ready_rise_time(nearest["columns"], nearest["moment"])
    params["stop_us"] = stop_delay(runner, period, first_rise, nearest["trip"], rise_time) * 1e6

    notes = ["trip levels, V: " + ", ".join(f"{trip:.5f} at {slope * 1e3:.4g} V/ms" for slope, trip in
                                              zip(slopes, trips)),
             "fitted slopes, V/ms: " + ", ".join(f"{slopes[index] * 1e3:.4g} (residual {value * 1e3:+.2f} mV)"
                                                   for index, value in zip(chosen, residual)),
             f"loop slope near the threshold {loop_slope * 1e3:.4g} V/ms, at {DETECT_LEVEL} V "
             f"{at_level * 1e-9 / capacitance:.4g} V/s, detector capacitance from "
             f"{pair[0] * 1e3:.4g} and {pair[1] * 1e3:.4g} V/ms",
             f"READY 10 to 90 % in {rise_time * 1e6:.3g} us at {nearest['slope'] * 1e3:.4g} V/ms",
             "CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in runner.cpu.items())
             + f", in all {sum(runner.cpu.values()):.1f}"]
    for note in notes:
        print(note, file=sys.stderr)
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {name: params[name] for name in NAMES}
