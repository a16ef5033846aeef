import math

from measure import crossings
from measure.crossings import Limit, Run


def test_parse_figures():
    text = (
        "detect ss_0c_300mv: t_up=0.0032773, rise_v=0.67634, hyst_mv=122.71, ready_low_mv=0.96277\n"
        "Not a sign-off. Schematic of cs_detect, cs_core; runs in build/x/spec\n"
    )
    figures, reason = crossings.parse_output(text, "detect", "ss_0c_300mv")
    assert reason == ""
    assert figures["rise_v"] == 0.67634
    assert figures["hyst_mv"] == 122.71


def test_parse_message_and_absence():
    text = "ring ff_70c_400mv: no line 'name = number' was printed\n"
    figures, reason = crossings.parse_output(text, "ring", "ff_70c_400mv")
    assert figures == {}
    assert reason == "no line 'name = number' was printed"

    figures, reason = crossings.parse_output(text, "ring", "ss_0c_300mv")
    assert figures == {}
    assert "no line" in reason


def test_log_reason():
    log = "No. of Data Rows : 1\nring: 3 rises after the edge, twelve needed, so no frequency\nNote: done\n"
    assert crossings.log_reason(log, "ring").startswith("ring: 3 rises")
    assert crossings.log_reason("Error: no such vector v(x)\n", "ring") == "Error: no such vector v(x)"
    assert crossings.log_reason("all fine\n", "ring") == ""


def test_bench_corners_one_per_group():
    corners = [
        {"name": "ss_0c_300mv", "process": "ss", "temp": 0, "vdd": 0.3, "cap": "wcs"},
        {"name": "ss_0c_400mv", "process": "ss", "temp": 0, "vdd": 0.4, "cap": "wcs"},
        {"name": "sf_70c_400mv", "process": "sf", "temp": 70, "vdd": 0.4},
        {"name": "ss_0c_300mv_bcscap", "process": "ss", "temp": 0, "vdd": 0.3, "cap": "bcs"},
    ]
    assert crossings.bench_corners("detect", corners) == ["ss_0c_300mv", "sf_70c_400mv", "ss_0c_300mv_bcscap"]
    assert len(crossings.bench_corners("ring", corners)) == 4


def test_load_limits(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(
        '[[spec]]\nname = "gap"\nfigure = "phase.gap_pct"\nmin = 2\n'
        '[[spec]]\nname = "gap_mismatch"\nfigure = "phase.gap_pct"\nmin = 2\nsamples = 20\n'
        '[[spec]]\nname = "leak"\nfigure = "leak.core_leak_na"\nmax = 10\ncorners = ["tt"]\n'
    )
    limits = crossings.load_limits([path])
    assert [limit.row for limit in limits["phase.gap_pct"]] == ["gap"]
    assert limits["leak.core_leak_na"][0].info


def test_judge_marks_misses_and_failures():
    limits = {
        "detect.rise_v": [Limit("ready_threshold", 0.6, 0.9, False)],
        "detect.hyst_mv": [Limit("hysteresis", 40, 150, False)],
        "leak.core_leak_na": [Limit("core_leak", None, 10, True)],
    }
    runs = [
        Run("detect", "a", {"rise_v": 0.95, "fall_v": 0.8, "hyst_mv": 150.0, "slope_error_pct": 1.0,
                            "ready_low_mv": 2.0}),
        Run("leak", "a", {"core_leak_na": 25.0}),
        Run("leak", "b", {"core_leak_na": math.nan}, reason="timed out"),
    ]
    cells, misses, failures = crossings.judge(runs, limits)
    assert cells[("detect", "a")][:3] == ["0.9500 MISS", "0.8000", "150.0"]
    assert cells[("leak", "a")] == ["25.00"]
    assert cells[("leak", "b")] == ["no figure"]
    assert misses == ["detect.rise_v at a: 0.9500, limit ready_threshold, 0.6 to 0.9"]
    assert failures == ["leak.core_leak_na at b: no figure, timed out"]


def test_number():
    assert crossings.number(1.00036) == "1.000"
    assert crossings.number(548.38) == "548.4"
    assert crossings.number(0.0094991) == "0.009499"
    assert crossings.number(0) == "0"


def test_simple_table():
    lines = crossings.simple_table(["A", "Long"], [["x", "1"], ["yy", "22"]])
    assert lines == ["==  ====", "A   Long", "==  ====", "x   1", "yy  22", "==  ===="]
