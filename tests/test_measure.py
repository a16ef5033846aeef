from pathlib import Path

import numpy as np
import pytest

from measure import netlist, startup, top
from measure.waveform import (
    MeasureError, average, crossings, load_columns, load_raw, phase_gap, ready_cycles,
    whole_period_average,
)


def square_phases(period, gap1, gap2, periods=8, points=2000):
    """P1 high for the first part of each period, P2 after gap1, P1 again after gap2."""
    time = np.linspace(0, periods * period, periods * points + 1)
    share = (time % period) / period
    high = (1 - gap1 - gap2) / 2
    phase1 = (share < high).astype(float)
    phase2 = ((share >= high + gap1) & (share < 2 * high + gap1)).astype(float)
    return time, phase1, phase2


def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


# crossings

def test_crossings_of_a_sine_rise_and_fall():
    time = np.linspace(0, 3e-3, 30001)
    values = np.sin(2 * np.pi * 1e3 * time)
    assert crossings(time, values, 0.0, "rise") == pytest.approx([1e-3, 2e-3], abs=1e-7)
    assert crossings(time, values, 0.0, "fall") == pytest.approx([0.5e-3, 1.5e-3, 2.5e-3], abs=1e-7)


def test_crossings_ignore_ripple_inside_the_band():
    time = np.linspace(0, 1, 1001)
    values = np.where(time < 0.5, 0.0, 1.0) + 0.02 * np.sin(2 * np.pi * 200 * time)
    assert crossings(time, values, 0.5, "rise", band=0.1).size == 1
    assert crossings(time, values, 0.99, "rise").size > 1


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(MeasureError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


# non-overlap gap

@pytest.mark.parametrize("gap1, gap2", [(0.03, 0.05), (0.05, 0.03)])
def test_phase_gap_takes_the_smaller_gap_in_either_order(gap1, gap2):
    time, phase1, phase2 = square_phases(10e-6, gap1, gap2)
    gap, frequency = phase_gap(time, phase1, phase2, 0.5)
    assert gap == pytest.approx(3.0, abs=0.1)
    assert frequency == pytest.approx(100e3, rel=1e-3)


def test_phase_gap_is_negative_when_the_phases_overlap():
    time, phase1, phase2 = square_phases(10e-6, 0.04, 0.04)
    phase2 = np.roll(phase2, -200)
    gap, _ = phase_gap(time, phase1, phase2, 0.5)
    assert gap == pytest.approx(-6.0, abs=0.2)


def test_phase_gap_needs_both_phases():
    time, phase1, _ = square_phases(10e-6, 0.04, 0.04)
    with pytest.raises(MeasureError):
        phase_gap(time, phase1, np.zeros_like(time), 0.5)


# averages

def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, time, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        average(time, time, 0.5, 1.5)


def test_whole_period_average_removes_the_ripple():
    time = np.linspace(0, 10.3e-5, 20001)
    clock = np.sin(2 * np.pi * 1e5 * time)
    current = 2e-9 + 5e-9 * np.sin(2 * np.pi * 1e5 * time + 0.3)
    net, edges = whole_period_average(time, current, clock, 0.0)
    assert net == pytest.approx(2e-9, rel=1e-3)
    assert edges.size == 10


def test_whole_period_average_needs_two_periods():
    time = np.linspace(0, 1.5e-5, 1001)
    with pytest.raises(MeasureError):
        whole_period_average(time, time, np.sin(2 * np.pi * 1e5 * time), 0.0)


# ready cycles

def test_ready_cycles_counts_whole_cycles_after_the_first_rise():
    time = np.linspace(0, 10, 10001)
    ready = (((time > 1) & (time < 2)) | ((time > 4) & (time < 5)) | (time > 7)).astype(float)
    cycles, rises, falls = ready_cycles(time, ready, 0.5)
    assert cycles == 2
    assert rises == pytest.approx([1, 4, 7], abs=2e-3)
    assert falls == pytest.approx([2, 5], abs=2e-3)


def test_ready_that_never_falls_has_no_cycle():
    time = np.linspace(0, 10, 1001)
    assert ready_cycles(time, (time > 1).astype(float), 0.5)[0] == 0


# files

def test_columns_read_and_fail_clearly(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time ph1 \n 0 1\n 1 2\n 2 3\n")
    assert load_columns(good, ["ph1"])["ph1"] == pytest.approx([1, 2, 3])
    with pytest.raises(MeasureError, match="no column"):
        load_columns(good, ["ph2"])
    with pytest.raises(MeasureError, match="no such file"):
        load_columns(tmp_path / "missing.txt", ["ph1"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time ph1\n 0 1\n 1 nonsense\n 2 3\n")
    with pytest.raises(MeasureError, match="unparsed"):
        load_columns(garbled, ["ph1"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" time ph1\n 0 1\n 2 1\n 1 1\n")
    with pytest.raises(MeasureError, match="increase"):
        load_columns(backwards, ["ph1"])


def test_raw_read_and_truncation(tmp_path):
    path = tmp_path / "run.raw"
    table = np.column_stack([np.arange(4.0), 10 * np.arange(4.0)])
    write_raw(path, ["time", "v(out)"], table)
    assert load_raw(path, ["v(out)"])["v(out)"] == pytest.approx([0, 10, 20, 30])
    with pytest.raises(MeasureError, match="no vector"):
        load_raw(path, ["v(in)"])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="announced"):
        load_raw(path, ["v(out)"])
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(MeasureError, match="binary"):
        load_raw(path, ["v(out)"])


# device stress

NETLIST = """
.subckt stage a b vss
xn a b vss vss sg13_lv_nmos w=1u l=1u
xp a b q a sg13_lv_pmos w=1u
+ l=1u
xw a vss cparasitic c=2f
.ends
x1 in mid 0 stage
x2 mid out 0 stage
.control
xignored this is not a netlist line
.endc
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = netlist.flatten(*netlist.parse(NETLIST))
    assert [path for path, _, _ in devices] == ["x1.xn", "x1.xp", "x2.xn", "x2.xp"]
    assert devices[1][2] == ["in", "mid", "x1.q", "in"]
    assert devices[2][2] == ["mid", "out", "0", "0"]


def test_flatten_refuses_unknown_subcircuits_and_port_counts():
    with pytest.raises(MeasureError, match="unknown"):
        netlist.flatten(*netlist.parse("x1 a b mystery\n"))
    with pytest.raises(MeasureError, match="ports"):
        netlist.flatten(*netlist.parse(".subckt s a b\n.ends\nx1 a s\n"))


@pytest.mark.parametrize("high_first", [True, False])
def test_device_stress_finds_the_worst_pair(high_first):
    time = np.linspace(0, 1, 5)
    first, second = 1.3 * np.ones(5), 0.9 * np.ones(5)
    voltages = {"a": first if high_first else second, "b": second if high_first else first}
    devices = [("d1", "cap_cmim", ["a", "0"]), ("d2", "cap_cmim", ["b", "0"])]
    worst, path = netlist.device_stress(devices, voltages, lambda node: None)
    assert worst == pytest.approx(1.3)
    assert path == ("d1" if high_first else "d2")
    assert time.size == 5


def test_device_stress_bounds_or_refuses_unsaved_nodes():
    devices = [("d1", "sg13_lv_nmos", ["a", "core.n", "0", "0"])]
    voltages = {"a": np.array([-0.2, 0.1])}
    worst, _ = netlist.device_stress(devices, voltages, lambda node: (0.0, 0.4))
    assert worst == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="not saved"):
        netlist.device_stress(devices, voltages, lambda node: None)


# closed-loop figures

def test_startup_figures_from_a_known_record(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    vout = np.minimum(time / 8e-3, 0.8)
    vout = np.where(time > 9e-3, 0.8 - (time - 9e-3) * 200, vout)
    ready = np.where(time < 6.4e-3, 0.01 + 0.0 * time, 0.0)
    ready = np.where((time >= 6.4e-3) & (time < 9.6e-3), vout, ready)
    table = np.column_stack([time, 0.3 * np.ones_like(time), vout, ready])
    write_raw(tmp_path / "startup.raw", ["time", "v(vin)", "v(vout)", "v(ready)"], table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_preset_ms"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["t_ready_ms"]) == pytest.approx(6.4, abs=0.01)
    assert float(printed["ready_false_mv"]) == pytest.approx(10.0, abs=0.1)
    assert float(printed["peak_v"]) == pytest.approx(0.8, abs=1e-3)


def test_startup_fails_when_ready_never_rises(tmp_path, monkeypatch):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "startup.raw", ["time", "v(vin)", "v(vout)", "v(ready)"],
              np.column_stack([time, time, time, 0 * time]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="never rose"):
        startup.main()


def test_top_fails_without_its_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file"):
        top.main()


def test_plot_writes_a_png(tmp_path):
    from measure.plot import plot_closed_loop

    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "top.raw", ["time", "v(vout)", "v(ready)"], np.column_stack([time, time, 0 * time]))
    plot_closed_loop(tmp_path / "top.raw", tmp_path / "top.png")
    assert (tmp_path / "top.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_committed_save_list_matches_the_cells():
    from measure.savelist import save_lines, stress_nodes

    root = Path(__file__).resolve().parents[1]
    committed = (root / "benches" / "stress_nodes.inc").read_text().splitlines()
    assert committed[1:] == save_lines(stress_nodes(root / "cells"))
