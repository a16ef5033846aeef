import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def load_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {header}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    return _checked({name: data[:, header.index(name)] for name in ["time", *names]}, path)


def _raw_header(path):
    """Bytes, variable names, point count and data offset of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        variables = [line.split()[1].lower() for line in header[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: header without variable or point count") from None
    if len(variables) != count:
        raise MeasureError(f"{path}: {len(variables)} variables where {count} were announced")
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise MeasureError(f"{path}: complex data")
    return blob, variables, points, marker + len(b"Binary:\n")


def load_raw(path, names):
    """Read the named vectors of an ngspice binary raw file of one real transient plot."""
    blob, variables, points, offset = _raw_header(path)
    count = len(variables)
    values = np.frombuffer(blob[offset:], dtype="<f8")
    if values.size < count * points:
        raise MeasureError(f"{path}: {values.size} values where {count * points} were announced")
    table = values[:count * points].reshape(points, count)
    missing = [name for name in ["time", *names] if name.lower() not in variables]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    columns = {name: table[:, variables.index(name.lower())] for name in ["time", *names]}
    columns["time"] = np.abs(columns["time"])
    return _checked(columns, path)


def raw_variables(path):
    return _raw_header(path)[1]


def _checked(columns, path):
    time = columns["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} is not finite everywhere")
    return columns


def crossings(time, values, level, edge, band=0.0):
    """Times at which values pass level upward (edge 'rise') or downward ('fall').

    A crossing counts only after the signal has been beyond level by band on the other side,
    so that ripple near the level is not taken for an edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    sign = 1.0 if edge == "rise" else -1.0
    offset = sign * (np.asarray(values, dtype=float) - level)
    times = []
    armed = offset[0] < -band
    for index in range(1, offset.size):
        if offset[index] < -band:
            armed = True
        elif armed and offset[index] >= 0.0 > offset[index - 1]:
            share = -offset[index - 1] / (offset[index] - offset[index - 1])
            times.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(times)


def window(columns, start, stop=None):
    """The part of every column from start to stop."""
    time = columns["time"]
    keep = (time >= start) & (time <= (time[-1] if stop is None else stop))
    return {name: values[keep] for name, values in columns.items()}


def average(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average from {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def whole_period_average(time, values, clock, level):
    """Average of values over the whole clock periods in the record."""
    edges = crossings(time, clock, level, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} clock rises, so fewer than two whole periods")
    return average(time, values, edges[0], edges[-1]), edges


def phase_gap(time, phase1, phase2, level):
    """Smallest non-overlap gap as a share of the period, and the frequency.

    Each falling crossing of one phase is paired with the nearest rising crossing of the other.
    A negative gap means that the phases overlap.
    """
    rises1 = crossings(time, phase1, level, "rise")
    falls1 = crossings(time, phase1, level, "fall")
    rises2 = crossings(time, phase2, level, "rise")
    falls2 = crossings(time, phase2, level, "fall")
    if min(rises1.size, falls1.size, rises2.size, falls2.size) < 3:
        raise MeasureError("fewer than three edges of each kind, so no whole period to judge")
    period = np.mean(np.diff(rises1))
    gaps = []
    for falls, rises in ((falls1, rises2), (falls2, rises1)):
        inner = falls[(falls > rises[0]) & (falls < rises[-1])]
        for fall in inner:
            nearest = rises[np.argmin(np.abs(rises - fall))]
            gaps.append(nearest - fall)
    if not gaps:
        raise MeasureError("no falling edge lies between two rising edges of the other phase")
    return 100.0 * min(gaps) / period, 1.0 / period


def ready_cycles(time, ready, vout, level, band=0.0, drop=0.04):
    """Rises of READY that start a hysteresis cycle, the other rises, and the falls.

    The first rise always counts. A later rise counts only when READY has fallen since the last
    counted rise and VOUT has sagged by at least drop from its value at that rise, so chatter
    near a threshold is not taken for a cycle.
    """
    rises = crossings(time, ready, level, "rise", band)
    falls = crossings(time, ready, level, "fall", band)
    counted = []
    for rise in rises:
        if counted:
            last = counted[-1]
            fell = np.any((falls > last) & (falls < rise))
            inside = vout[(time > last) & (time < rise)]
            lowest = min(np.min(inside, initial=np.inf), np.interp(rise, time, vout))
            if not fell or np.interp(last, time, vout) - lowest < drop:
                continue
        counted.append(rise)
    return np.array(counted), rises.size - len(counted), falls


def emit(name, value):
    print(f"{name} = {value:.6g}")
