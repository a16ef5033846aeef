import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/crossings.toml")
LIMIT_FILES = [Path("signoff/coldstart.limits.toml"), Path("signoff/coldstart.toml")]
OUTPUT = Path("doc/crossings.rst")
RUNS = Path("build/signoff/crossings")
PARALLEL = int(os.environ.get("JOBS", "2"))

BENCHES = {
    "ring": ["freq_khz", "freq_ratio_30mv"],
    "phase": ["gap_pct"],
    "pump": ["net_na"],
    "detect": ["rise_v", "fall_v", "hyst_mv", "slope_error_pct", "ready_low_mv"],
    "leak": ["core_leak_na"],
}

# the detector is supplied by VOUT, so the input voltage does not reach it
ONE_VDD = {"detect"}

NOTES = {
    "pump": "The pump_current row is held at both input voltages.",
    "detect": "The detector is supplied by VOUT, so the input voltage does not reach it. Its bench runs once "
              "for each process, temperature and set of passives, at the lowest input voltage there.",
    "leak": "The core_leak row is held at tt only, so these figures are info and judge nothing.",
}

TITLES = {
    "ring": "Ring oscillator (cs_core)",
    "phase": "Phase generator (cs_core)",
    "pump": "Pump (cs_pump)",
    "detect": "Detector (cs_detect)",
    "leak": "Core leakage with STOP high (cs_chain)",
}


@dataclass
class Limit:
    row: str
    low: float | None
    high: float | None
    info: bool
    unit: str = ""

    def text(self):
        if self.low is not None and self.high is not None:
            bound = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            bound = f"at least {self.low:g}"
        else:
            bound = f"at most {self.high:g}"
        unit = f" {self.unit}" if self.unit else ""
        return f"{self.row}, {bound}{unit}" + (", info" if self.info else "")

    def misses(self, value):
        if self.info:
            return False
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    reason: str = ""
    seconds: float = 0.0


def load_limits(paths):
    """Rows that judge one figure at every corner from a plain run, keyed by figure.

    Mismatch and stretch rows are left out. A row that names its own corners is kept as info."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            if row.get("samples") or row.get("stretch"):
                continue
            limit = Limit(row["name"], row.get("min"), row.get("max"), "corners" in row, row.get("unit", ""))
            limits.setdefault(row["figure"], []).append(limit)
    return limits


def load_corners(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def bench_corners(bench, corners):
    """Corner names for a bench, one per process, temperature and passives where vdd does not matter."""
    if bench not in ONE_VDD:
        return [corner["name"] for corner in corners]
    chosen = {}
    for corner in sorted(corners, key=lambda corner: corner["vdd"]):
        key = tuple(corner.get(name) for name in ("process", "temp", "res", "cap", "hbt"))
        chosen.setdefault(key, corner["name"])
    wanted = set(chosen.values())
    return [corner["name"] for corner in corners if corner["name"] in wanted]


def parse_output(text, bench, corner):
    """Figures and message of one `signoff sim` run from its printed output."""
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        body = line[len(prefix):].strip()
        pairs = [part.split("=", 1) for part in body.split(", ")]
        if pairs and all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0].strip()) for pair in pairs):
            figures = {}
            for name, value in pairs:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    figures[name.strip()] = math.nan
            return figures, ""
        return {}, body
    return {}, "signoff printed no line for the run"


def log_reason(log_text, bench):
    """The bench's own complaint or the first error line of its ngspice log."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(f"{bench}:"):
            return line
    for line in lines:
        if "error" in line.lower() or "too small" in line.lower():
            return line
    return ""


def run_bench(bench, corner):
    folder = RUNS / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    run = Run(bench, corner, seconds=time.monotonic() - start)
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(output)
    run.figures, run.reason = parse_output(output, bench, corner)

    wanted = BENCHES[bench]
    if not all(math.isfinite(run.figures.get(name, math.nan)) for name in wanted):
        log = folder / "spec" / bench / corner / "run.log"
        extra = log_reason(log.read_text(errors="replace"), bench) if log.is_file() else ""
        if not run.reason:
            run.reason = "some figures missing or not a number"
        if extra and extra not in run.reason:
            run.reason = f"{run.reason} (log: {extra})"
    print(f"{bench} {corner}: {run.seconds:.0f} s {run.reason or 'done'}", flush=True)
    return run


def number(value):
    """Four significant digits in fixed notation."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def judge(runs, limits):
    """Cells of each run and the lists of misses and failures."""
    cells, misses, failures = {}, [], []
    for run in runs:
        row = []
        for name in BENCHES[run.bench]:
            value = run.figures.get(name, math.nan)
            if not math.isfinite(value):
                row.append("no figure")
                failures.append(f"{run.bench}.{name} at {run.corner}: no figure, {run.reason}")
                continue
            text = number(value)
            for limit in limits.get(f"{run.bench}.{name}", []):
                if limit.misses(value):
                    text += " MISS"
                    misses.append(f"{run.bench}.{name} at {run.corner}: {number(value)}, limit {limit.text()}")
                    break
            row.append(text)
        cells[(run.bench, run.corner)] = row
    return cells, misses, failures


def simple_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def render(runs, limits, corners, commit, minutes):
    cells, misses, failures = judge(runs, limits)
    by_name = {corner["name"]: corner for corner in corners}
    judged = sorted({limit.text() + f" ({figure})" for figure, rows in limits.items()
                     if figure.split(".")[0] in BENCHES and figure.split(".")[1] in BENCHES[figure.split(".")[0]]
                     for limit in rows})

    lines = [
        "Crossings",
        "=========",
        "",
        f"This page is generated by ``make crossings`` (``python3 -m measure.crossings``) from commit {commit}.",
        "The core (ring, phase generator and drivers) is simulated as extracted from its layout, with",
        "its wiring capacitance, and the pump and the detector as schematics.",
        "",
        "Each block's shortest testbench is run once with ``signoff sim signoff/crossings.toml BENCH",
        "--corner NAME --samples 0`` at the crossings of the operating ranges, outside the sign-off.",
        "The ss and ff corners cross 0 and 70 C with 300 and 400 mV input, with wcs passives at ss",
        "and bcs at ff. The sf and fs corners run at 0 C with 300 mV and at 70 C with 400 mV, with",
        "typical passives. One more corner takes ss devices at 0 C and 300 mV with bcs capacitors.",
        "The detector is supplied by the storage node, so the input voltage does not reach it, and",
        "its bench runs once for each process, temperature and set of passives, at the lowest input",
        "voltage that the crossings hold there.",
        "",
        "A figure is judged by the sign-off rows that use it, and MISS marks one outside a limit.",
        "A row that the sign-off holds at named corners only is shown as info and judges nothing.",
        "The pump row is held at 400 mV as well as at 300 mV. Figures without a row are shown unjudged.",
        "",
    ]
    lines += [f"- {text}" for text in judged]
    lines += ["", f"The {len(runs)} runs took {minutes:.1f} minutes, {PARALLEL} at a time.", ""]

    header_corner = ["Corner", "Process", "Temp (C)", "VIN (V)", "Passives"]
    for bench, names in BENCHES.items():
        bench_runs = [run for run in runs if run.bench == bench]
        if not bench_runs:
            continue
        rows = []
        for run in bench_runs:
            corner = by_name[run.corner]
            passives = "/".join(corner.get(name, "typ") for name in ("res", "cap", "hbt"))
            rows.append([run.corner, corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}", passives,
                         *cells[(bench, run.corner)], f"{run.seconds:.0f}"])
        title = TITLES[bench]
        lines += [title, "-" * len(title), ""]
        if bench in NOTES:
            lines += [NOTES[bench], ""]
        lines += simple_table(header_corner + names + ["Run (s)"], rows)
        lines.append("")

    lines += ["Misses and failed runs", "----------------------", ""]
    if not misses and not failures:
        lines.append("Every figure is within its limits and every run printed its figures.")
    lines += [f"- MISS {item}" for item in misses]
    lines += [f"- FAILED {item}" for item in failures]
    lines.append("")
    return "\n".join(lines)


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "measure", "signoff"],
                            capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}" + (" with uncommitted changes" if status else "")


def main():
    corners = load_corners(CONFIG)
    limits = load_limits(LIMIT_FILES)
    jobs = [(bench, corner) for bench in BENCHES for corner in bench_corners(bench, corners)]
    if len(sys.argv) > 1:
        jobs = [job for job in jobs if job[0] in sys.argv[1:]]

    start = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(lambda job: run_bench(*job), jobs))
    minutes = (time.monotonic() - start) / 60

    OUTPUT.write_text(render(runs, limits, corners, commit_text(), minutes))
    print(f"{OUTPUT}: {len(runs)} runs in {minutes:.1f} minutes")


if __name__ == "__main__":
    main()
