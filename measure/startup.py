import sys

import numpy as np

from .closedloop import ready_edges
from .waveform import MeasureError, crossings, emit, load_raw, run_folder

PRESET = 0.5


def main():
    columns = load_raw(run_folder() / "startup.raw", ["v(vin)", "v(vout)", "v(ready)"])
    time, vout, ready = columns["time"], columns["v(vout)"], columns["v(ready)"]

    preset = crossings(time, vout, PRESET, "rise")
    if preset.size:
        emit("t_preset_ms", preset[0] * 1e3)
    _, rises, falls = ready_edges(columns)
    if not rises.size:
        raise MeasureError("READY never rose")
    emit("t_ready_ms", rises[0] * 1e3)

    # the falling threshold is read where READY first falls
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasureError("READY never fell after its first rise, so the falling threshold is unknown")
    falling = np.interp(falls[0], time, vout)
    before = (time < rises[0]) & (vout < falling)
    emit("ready_false_mv", np.max(ready[before]) * 1e3)

    after = time >= rises[0]
    emit("peak_v", np.max(vout[after]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
