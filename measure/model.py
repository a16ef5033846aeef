import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .waveform import MeasureError, emit, run_folder

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TOP = "coldstart_tb"

SCALARS = ["period_us", "c_store_pf", "det_pf", "rise_v", "fall_v", "det_high_na",
           "delay_tau0_us", "delay_knee_v_per_us", "stop_us"]
TABLES = ["pump_v", "pump_na", "det_na"]
FIGURES = ["startup_ms", "slope_v_per_us", "delay_us"]

# as in model/coldstart.sv
MAX_POINTS = 64
# one step is half a ring period, and a million steps take about 11 s
MAX_STEPS = 5_000_000
LOAD_NA = 0.5

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def checked(params, preset_v):
    """The block parameters as plain floats and lists, or MeasureError where the model can't use them."""
    missing = [name for name in SCALARS + TABLES if name not in params]
    if missing:
        raise MeasureError(f"no model parameter {', '.join(missing)}")
    try:
        values = {name: float(params[name]) for name in SCALARS}
        values.update({name: [float(value) for value in params[name]] for name in TABLES})
    except (TypeError, ValueError) as error:
        raise MeasureError(f"model parameter is not a number ({error})") from None

    numbers = [values[name] for name in SCALARS] + [value for name in TABLES for value in values[name]]
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("a model parameter is not finite")
    lengths = {len(values[name]) for name in TABLES}
    if len(lengths) != 1:
        raise MeasureError(f"pump_v, pump_na and det_na differ in length: {[len(values[name]) for name in TABLES]}")
    points = lengths.pop()
    if not 2 <= points <= MAX_POINTS:
        raise MeasureError(f"{points} pump points, where 2 to {MAX_POINTS} are allowed")
    voltages = np.array(values["pump_v"])
    if np.any(np.diff(voltages) <= 0):
        raise MeasureError(f"pump_v does not ascend: {values['pump_v']}")

    # Below the first point the first segment is extended, by at most 0.1 V: the pump can't be held at
    # 0 V at ff_hot, where its third stage output then forward-biases the isolation box diode, and VOUT
    # crosses that first 0.1 V within a few percent of the start-up time. Above rise_v only the
    # overshoot is extrapolated.
    if voltages[0] > preset_v + 0.1 or voltages[-1] < values["rise_v"]:
        raise MeasureError(f"pump points from {voltages[0]:.4g} to {voltages[-1]:.4g} V do not cover "
                           f"the preset {preset_v:.4g} V and the rising threshold {values['rise_v']:.4g} V")
    if not preset_v < values["rise_v"]:
        raise MeasureError(f"preset {preset_v:.4g} V is not below the rising threshold {values['rise_v']:.4g} V")
    if not values["fall_v"] < values["rise_v"]:
        raise MeasureError(f"falling threshold {values['fall_v']:.4g} V is not below the rising one")

    # Held above the rising threshold the detector has READY high, and near it its supply peaks while the
    # comparator balances (77 nA at 0.85 V at ff_hot against 28 nA at 0.75 V), which is no current of
    # READY low. The model uses det_high_na once READY is high, so the READY-low table holds its last
    # point below the threshold there.
    below = np.nonzero(voltages < values["rise_v"])[0]
    if not below.size:
        raise MeasureError("no pump point lies below the rising threshold")
    last = below[-1]
    values["det_na"] = values["det_na"][:last + 1] + [values["det_na"][last]] * (points - last - 1)

    for name in ["period_us", "c_store_pf", "delay_knee_v_per_us"]:
        if values[name] <= 0:
            raise MeasureError(f"{name} is {values[name]:.4g}, not positive")
    for name in ["det_pf", "delay_tau0_us", "stop_us", "det_high_na"]:
        if values[name] < 0:
            raise MeasureError(f"{name} is {values[name]:.4g}, negative")
    return values


def plusargs(values, load_na, preset_v, limit_ms, hold_ms):
    # repr keeps every digit, and Icarus reads a malformed real as zero without failing
    pairs = [(name, values[name]) for name in SCALARS]
    pairs += [("load_na", load_na), ("preset_v", preset_v), ("limit_ms", limit_ms), ("hold_ms", hold_ms)]
    for index in range(len(values["pump_v"])):
        pairs += [(f"{name}_{index}", values[name][index]) for name in TABLES]
    arguments = [f"+{name}={float(value)!r}" for name, value in pairs]
    return arguments + [f"+points={len(values['pump_v'])}"]


def parse(text):
    """The "name = number" figures of the model's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise MeasureError(f"model printed an unknown figure: {line.strip()}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"model figure not parsed: {line.strip()}") from None
        if not np.isfinite(figures[name]):
            raise MeasureError(f"model figure not finite: {line.strip()}")
    return figures


def execute(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "a") as handle:
        handle.write(" ".join(str(part) for part in command) + "\n" + output)
    if result.returncode != 0:
        last = output.strip().splitlines()[-2:] or ["no output"]
        raise MeasureError(f"{command[0]} exited {result.returncode}: {' '.join(last)}, see {log}")
    for line in output.splitlines():
        if re.search(r"warning|error|fatal", line, re.IGNORECASE):
            raise MeasureError(f"{command[0]}: {line.strip()}, see {log}")
    return result.stdout


def run_model(params, folder, load_na=LOAD_NA, preset_v=0.0, limit_ms=1000, hold_ms=0.0):
    """Start-up of the model from preset_v: startup_ms (limit_ms where READY never rose), the slope at
    the rising threshold and the delay used there (None where READY never rose).

    With hold_ms the model runs on after the first rise, and the result holds its trace
    (time_us, vout, ready, running at every step).
    """
    values = checked(params, preset_v)
    steps = (limit_ms + hold_ms) * 1e3 / (values["period_us"] / 2)
    if steps > MAX_STEPS:
        raise MeasureError(f"{steps:.3g} model steps, more than the {MAX_STEPS} allowed")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model.log"
    log.write_text("")
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    sources = sorted(MODEL.glob("*.sv"))
    if not sources:
        raise MeasureError(f"no model source in {MODEL}")

    execute(["iverilog", "-g2012", "-s", TOP, "-o", "coldstart.vvp", *sources], folder, log)
    command = ["vvp", "-n", "coldstart.vvp", *plusargs(values, load_na, preset_v, limit_ms, hold_ms)]
    if hold_ms > 0:
        command.append("+trace")
    figures = parse(execute(command, folder, log))

    if "startup_ms" not in figures:
        raise MeasureError(f"model printed no startup_ms, see {log}")
    rose = "slope_v_per_us" in figures and "delay_us" in figures
    if not rose and not np.isclose(figures["startup_ms"], limit_ms, rtol=1e-6, atol=0):
        raise MeasureError(f"model printed startup_ms = {figures['startup_ms']:g} without its slope "
                           f"and delay, see {log}")
    result = {"startup_ms": figures["startup_ms"], "slope_v_per_us": figures.get("slope_v_per_us"),
              "delay_us": figures.get("delay_us")}

    if hold_ms > 0 and rose:
        if not trace.is_file():
            raise MeasureError(f"{trace}: no such file")
        table = np.loadtxt(trace, skiprows=1, ndmin=2)
        if table.shape[0] < 2 or table.shape[1] != 4:
            raise MeasureError(f"{trace}: fewer than two rows of four columns")
        result.update(time_us=table[:, 0], vout=table[:, 1], ready=table[:, 2], running=table[:, 3])
    return result


def startup_by_load(params, folder, loads_na, preset_v=0.0, limit_ms=1000):
    """run_model at each load on one parameter set, with load_na added to each result."""
    return [{"load_na": load, **run_model(params, folder, load, preset_v, limit_ms)} for load in loads_na]


def main():
    folder = run_folder()
    params = blocks.measure(folder)
    values = checked(params, 0.0)
    (folder / "params.json").write_text(json.dumps(values, indent=1) + "\n")
    result = run_model(values, folder, load_na=LOAD_NA)

    emit("startup_ms", result["startup_ms"])
    if result["slope_v_per_us"] is None:
        print(f"model: READY never rose within {result['startup_ms']:g} ms", file=sys.stderr)
    else:
        emit("slope_v_per_us", result["slope_v_per_us"])
        emit("delay_us", result["delay_us"])
    for name in SCALARS:
        emit(name, values[name])
    for name in TABLES:
        for index, value in enumerate(values[name]):
            emit(f"{name}_{index}", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
