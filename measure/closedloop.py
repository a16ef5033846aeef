import numpy as np

from .netlist import device_stress, flatten, parse
from .waveform import MeasureError, ready_cycles

# ready is judged against half of VOUT, which supplies the detector
READY_BAND = 0.05
CORE = "xdut.xchain.xcore."


def ready_edges(columns):
    """Counted READY rises, the number of chatter rises, and the falls."""
    relative = columns["v(ready)"] - 0.5 * columns["v(vout)"]
    return ready_cycles(columns["time"], relative, columns["v(vout)"], 0.0, READY_BAND)


def input_power(columns):
    return -columns["v(vin)"] * columns["i(vteg)"]


def stress(folder, raw_columns):
    """Largest terminal-to-terminal voltage of any device in the run's netlist.

    Nodes inside the clock core that were not saved run from VIN, so they are taken as lying
    between VSS and the highest VIN of the run.
    """
    paths = [folder / name for name in ("cells.spice", "run.sp")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)}: no such file, so the devices are unknown")
    text = "\n".join(path.read_text() for path in paths)
    subcircuits, top = parse(text)
    devices = flatten(subcircuits, top)
    voltages = {name[2:-1]: values for name, values in raw_columns.items() if name.startswith("v(")}
    highest_input = float(np.max(raw_columns["v(vin)"]))

    def bounded(node):
        return (0.0, highest_input) if node.startswith(CORE) else None

    return device_stress(devices, voltages, bounded)


def saved_voltages(variables):
    return [name for name in variables if name.startswith("v(") and "#" not in name]


def require(condition, message):
    if not condition:
        raise MeasureError(message)
