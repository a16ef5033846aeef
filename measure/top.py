import sys

import numpy as np

from .closedloop import input_power, ready_edges, saved_voltages, stress
from .waveform import MeasureError, average, emit, load_raw, raw_variables, run_folder


def main():
    folder = run_folder()
    raw = folder / "top.raw"
    names = sorted(set(saved_voltages(raw_variables(raw))) | {"v(vin)", "v(vout)", "v(ready)", "i(vteg)"})
    columns = load_raw(raw, names)
    time = columns["time"]

    rises, chatter, _ = ready_edges(columns)
    emit("ready_cycles", max(rises.size - 1, 0))
    emit("ready_chatter", chatter)
    emit("peak_v", np.max(columns["v(vout)"]))
    worst, device = stress(folder, columns)
    print(f"stress device: {device}")
    emit("stress_v", worst)
    if rises.size:
        emit("t_ready_ms", rises[0] * 1e3)
    if rises.size >= 3:
        emit("hold_power_nw", average(time, input_power(columns), rises[0], rises[2]) * 1e9)
    else:
        print(f"hold power not measured: {rises.size} counted READY rises, three needed", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"top: {error}")
