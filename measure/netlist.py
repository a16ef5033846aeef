import re

import numpy as np

from .waveform import MeasureError

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "isolbox"}
KIT_SUBCIRCUITS = {"cparasitic"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip().lower() for line in lines]


def parse(text):
    """Subcircuits and the top-level instances of a SPICE netlist."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no open subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            instance = (plain[0], plain[1:-1], plain[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} is never closed")
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", mapping=None):
    """Every kit device below instances, as (path, model, full node names)."""
    mapping = mapping or {}
    devices = []
    for name, nodes, model in instances:
        full = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
        path = prefix + name
        if model in DEVICES:
            devices.append((path, model, full))
        elif model in subcircuits:
            ports, children = subcircuits[model]
            if len(ports) != len(full):
                raise MeasureError(f"{path}: {len(full)} nodes for the {len(ports)} ports of {model}")
            devices += flatten(subcircuits, children, path + ".", dict(zip(ports, full)))
        elif model not in KIT_SUBCIRCUITS:
            raise MeasureError(f"{path}: unknown subcircuit {model}")
    return devices


def device_stress(devices, voltages, bounded):
    """Largest voltage between two terminals of any device, and that device.

    voltages maps a full node name to its waveform. A node that was not saved must be granted
    bounds by bounded(node), a (low, high) pair or None; None fails.
    """
    worst, worst_path = -1.0, None
    for path, _, nodes in devices:
        traces, bounds = [], []
        for node in nodes:
            if node == "0":
                bounds.append((0.0, 0.0))
            elif node in voltages:
                traces.append(voltages[node])
            else:
                limit = bounded(node)
                if limit is None:
                    raise MeasureError(f"{path}: node {node} was not saved")
                bounds.append(limit)
        high = np.max(traces, axis=0) if traces else -np.inf
        low = np.min(traces, axis=0) if traces else np.inf
        for lower, upper in bounds:
            high = np.maximum(high, upper)
            low = np.minimum(low, lower)
        stress = float(np.max(high - low))
        if stress > worst:
            worst, worst_path = stress, path
    if worst_path is None:
        raise MeasureError("no device to judge")
    return worst, worst_path

