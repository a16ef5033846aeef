import sys

import numpy as np

from .closedloop import ready_edges
from .waveform import MeasureError, crossings, emit, load_raw, run_folder

PRESET = 0.5
FALSE_MARGIN = 0.02


def skip(message):
    print(f"startup: {message}", file=sys.stderr)


def main():
    columns = load_raw(run_folder() / "startup.raw", ["v(vin)", "v(vout)", "v(ready)"])
    time, vout, ready = columns["time"], columns["v(vout)"], columns["v(ready)"]

    # the pump's own figure, printed whatever READY does
    preset = crossings(time, vout, PRESET, "rise")
    if preset.size:
        emit("t_preset_ms", preset[0] * 1e3)
    else:
        skip(f"VOUT never reached {PRESET} V, so t_preset_ms is not measured")

    rises, _, falls = ready_edges(columns)
    if not rises.size:
        skip("READY never rose, so t_ready_ms, ready_false_mv and peak_v are not measured")
    else:
        first = rises[0]
        emit("t_ready_ms", first * 1e3)

        rising = np.interp(first, time, vout)
        below = (time < first) & (vout < rising - FALSE_MARGIN)
        if below.any():
            emit("ready_false_mv", np.max(ready[below]) * 1e3)
        else:
            skip(f"no sample with VOUT below {rising - FALSE_MARGIN:.3f} V before READY rose, "
                 "so ready_false_mv is not measured")

        # the peak is only known once VOUT has sagged far enough to drop READY
        if np.any(falls > first):
            after = time > first
            emit("peak_v", max(np.max(vout[after], initial=-np.inf), rising))
        else:
            skip("READY did not fall after its first rise, so the record may end before the peak "
                 "and peak_v is not measured")

    if not preset.size:
        raise MeasureError("t_preset_ms was not measured")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
