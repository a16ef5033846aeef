import sys

import numpy as np

from .waveform import MeasureError, emit, load_columns, phase_gap, run_folder, window


def main():
    columns = load_columns(run_folder() / "phase.txt", ["ph1", "ph2", "vin"])
    settled = window(columns, columns["time"][-1] / 2)
    level = np.median(settled["vin"]) / 2
    gap, frequency = phase_gap(settled["time"], settled["ph1"], settled["ph2"], level)
    emit("gap_pct", gap)
    emit("freq_khz", frequency / 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"phase: {error}")
