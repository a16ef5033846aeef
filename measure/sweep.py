import csv
import json
import subprocess
import sys
from pathlib import Path

from .model import run_model
from .waveform import MeasureError

CORNERS = ["tt", "ss_cold", "ff_hot"]
INPUTS = [0.25, 0.3, 0.35, 0.4]
LOADS = [0.5, 1.0, 2.0, 5.0]
LIMIT_MS = 1000.0
RUNS = Path("build/signoff/coldstart.sim.model/spec/model")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("no git commit to name the sweep by")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches", "measure", "model"])
    return result.stdout.strip() + ("+changes" if dirty.returncode else "")


def block_runs(corners):
    """The model bench at every input, so that each run folder holds the parameters of its corner.

    A failed block run is recorded as a point without a time, with the bench's complaint.
    """
    inputs = ",".join(str(value) for value in INPUTS)
    for corner in corners:
        # one corner a call, since each call empties the bench's build folder
        subprocess.run(["signoff", "sim", "signoff/coldstart.toml", "model", "--corner", corner,
                        "--at", f"vdd={inputs}"])
        yield corner, {vin: parameters(corner, vin) for vin in INPUTS}


def parameters(corner, vin):
    folder = RUNS / f"{corner}_vdd_{vin:g}"
    path = folder / "params.json"
    if path.is_file():
        return json.loads(path.read_text())
    log = folder / "command.log"
    lines = [line for line in log.read_text().splitlines() if line.startswith("model:")] if log.is_file() else []
    return lines[-1] if lines else "the model bench left neither parameters nor a complaint"


def plot(rows, path, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        for load in LOADS:
            points = [(row["vin_mv"], row["startup_ms"]) for row in rows
                      if row["corner"] == corner and row["load_na"] == load and row["startup_ms"] < LIMIT_MS]
            if points:
                x, y = zip(*points)
                axes.plot(x, y, styles[corner], marker="o", markersize=3, label=f"{corner}, {load:g} nA")
    axes.axhline(30, color="grey", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("start-up from 0 V to READY (ms)")
    axes.set_title(f"model, block parameters of each corner, commit {name}", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(corners=CORNERS):
    name = commit()
    rows = []
    failed = []
    for corner, runs in block_runs(corners):
        for vin, params in runs.items():
            folder = RUNS / f"{corner}_vdd_{vin:g}"
            if isinstance(params, str):
                failed.append(f"{corner}, {round(vin * 1000)} mV: {params}")
                continue
            for load in LOADS:
                result = run_model(params, folder, load_na=load, preset_v=0.0, limit_ms=LIMIT_MS)
                rows.append({"corner": corner, "vin_mv": round(vin * 1000), "load_na": load,
                             "startup_ms": result["startup_ms"]})

    with open("doc/startup_sweep.csv", "w", newline="") as handle:
        handle.write(f"# written by make sweep (measure/sweep.py) at commit {name}, model with block parameters\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "vin_mv", "load_na", "startup_ms"])
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, "doc/startup_sweep.png", name)

    with open("doc/startup_sweep.csv", "a") as handle:
        for line in failed:
            handle.write(f"# no block parameters at {line}\n")
    for line in failed:
        print(f"no block parameters at {line}")

    never = [row for row in rows if row["startup_ms"] >= LIMIT_MS]
    for row in never:
        print(f"READY never rose: {row['corner']}, {row['vin_mv']} mV, {row['load_na']:g} nA")
    worst = max(rows, key=lambda row: row["startup_ms"])
    print(f"worst point: {worst['startup_ms']:g} ms at {worst['corner']}, {worst['vin_mv']} mV, {worst['load_na']:g} nA")
    if failed:
        raise MeasureError(f"{len(failed)} inputs without block parameters, recorded in doc/startup_sweep.csv")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sweep: {error}")
