import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that void a run although it exits 0
FAILURES = re.compile(r"timestep too small|singular matrix|error|aborted|no such vector|cannot open", re.IGNORECASE)
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*cells/", re.IGNORECASE | re.MULTILINE)


def signoff_files():
    """Corner header and cell netlist that signoff gives a command bench."""
    files = []
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise MeasureError(f"{name} is not set or names no file, so the corner and cells are unknown")
        files.append(Path(path))
    return files


def level(name):
    """A hierarchy level of cells/ without its .include lines, since the netlist holds the leaf cells."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def write_deck(folder, name, body, levels=(), substitutions=None):
    """Deck of one block run: title, corner header, cells, hierarchy levels, then the bench body."""
    header, netlist = signoff_files()
    text = body.replace("$ROOT", str(ROOT))
    for key, value in (substitutions or {}).items():
        text = text.replace("{" + key + "}", str(value))
    # the netlist holds the leaf cells already, and a second copy would shadow the extracted core
    if CELL_INCLUDE.search(text):
        raise MeasureError(f"{name}: the body includes a file of cells/, which the netlist already holds")
    title, _, rest = text.partition("\n")
    parts = [title, f".include {header}", f".include {netlist}", *(level(item) for item in levels), rest]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def run(deck, minutes=10):
    """Run ngspice in batch mode on one thread; any failure raises, since a failed run is no figure."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURES.search(line) and "warning" not in line.lower():
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return log
