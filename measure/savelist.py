import sys
from pathlib import Path

from .netlist import flatten, parse

BLOCKS = ("xdut.xchain.xpump.", "xdut.xdetect.")
TOP = ["vin", "vout", "ready", "teg"]


def stress_nodes(cells):
    """Every node of the pump and detector devices in the closed-loop bench, top nodes first."""
    text = "\n".join(path.read_text() for path in sorted(Path(cells).glob("*.spice")))
    subcircuits, _ = parse(text.replace(".include", "* include"))
    devices = flatten(subcircuits, [("xdut", ["vin", "vout", "ready", "0"], "coldstart")])
    nodes = {node for path, _, terminals in devices if path.startswith(BLOCKS) for node in terminals}
    inner = sorted(node for node in nodes - set(TOP) - {"0"})
    return TOP + inner


def save_lines(nodes, width=6):
    words = [f"v({node})" for node in nodes]
    lines = [".save " + " ".join(words[:width])]
    lines += ["+ " + " ".join(words[start:start + width]) for start in range(width, len(words), width)]
    return lines + [".save i(vteg)"]


if __name__ == "__main__":
    print("* written by python3 -m measure.savelist cells; do not edit")
    print("\n".join(save_lines(stress_nodes(sys.argv[1] if len(sys.argv) > 1 else "cells"))))
