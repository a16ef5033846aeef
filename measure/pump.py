import sys

import numpy as np

from .waveform import MeasureError, emit, load_columns, run_folder, whole_period_average, window


def main():
    columns = load_columns(run_folder() / "pump.txt", ["inet", "ph1", "vin"])
    settled = window(columns, columns["time"][-1] / 2)
    level = np.median(settled["vin"]) / 2
    net, _ = whole_period_average(settled["time"], settled["inet"], settled["ph1"], level)
    emit("net_na", net * 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pump: {error}")
