import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "sweeps" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = [
    {"name": "tune_fast_high", "figure": "tune.fc_mhz", "min": 120, "at": {"vtune": 0.55, "slow": 0}},
    {"name": "tune_slow_high", "figure": "tune.fc_mhz", "min": 30, "at": {"vtune": 0.55, "slow": 1}},
    {"name": "tune_fast_high_stretch", "figure": "tune.fc_mhz", "min": 140, "at": {"vtune": 0.55, "slow": 0},
     "stretch": True},
    {"name": "regulator_phase_margin", "figure": "loop.pm_deg", "min": 45, "at": {"vtune": [0.25, 0.55], "slow": [0, 1]}},
    {"name": "ota_residual_conductance", "figure": "ota.residual_pct", "min": -0.5, "max": 0.5},
    {"name": "ota_g_spread", "figure": "ota.g_ms", "max": 0.015, "statistic": "sigma/mean", "samples": 20},
    {"name": "power", "figure": "power.p_mw", "max": 30, "corners": ["tt"]},
]


# READING signoff sim

def test_parse_figures():
    text = ("tune slow_cold slow=0.0 vdd=1.71 vtune=0.55: fc_mhz=150.2\n"
            "Not a sign-off. Schematic of ota; runs in build/x/spec\n")
    assert crossings.parse_output(text, "tune", "slow_cold") == ({"fc_mhz": 150.2}, None)
    text = "ota fast_hot vdd=1.71: g_ms=0.581, vreg_v=1.04, residual_pct=-0.2, gc_ratio=1.1\n"
    figures, reason = crossings.parse_output(text, "ota", "fast_hot")
    assert figures == {"g_ms": 0.581, "vreg_v": 1.04, "residual_pct": -0.2, "gc_ratio": 1.1} and reason is None


def test_parse_failure():
    text = ('loop slow_cold slow=0.0 vdd=1.71 vtune=0.55: ngspice: Too few parameters for subcircuit type "ota"'
            " (instance: xxnext); see build/x/spec/loop/run.log\n")
    figures, reason = crossings.parse_output(text, "loop", "slow_cold")
    assert figures is None and reason.startswith("ngspice: Too few parameters")
    assert crossings.parse_output("", "loop", "slow_cold") == (None, "signoff sim printed no run of this bench")
    assert crossings.parse_output("tune tt: fc_mhz=nan\n", "tune", "tt")[0] is None


@pytest.mark.parametrize("text", [
    "tune tt: fc_mhz=150.2, half of it\n",
    "tune tt: fc_mhz=15x\n",
    "tune tt: something new\n",
    "tune tt: fc_mhz=1\ntune tt: fc_mhz=2\n",
])
def test_parse_garbled_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(text, "tune", "tt")


# JUDGEMENT

@pytest.mark.parametrize("value, verdicts", [
    (150.0, ["met", "stretch, met"]),
    (119.9, ["missed", "stretch, missed"]),
    (130.0, ["met", "stretch, missed"]),
])
def test_judge_by_range_and_stretch(value, verdicts):
    entries = crossings.judge(ROWS, "tune", {"vdd": 1.71, "vtune": 0.55, "slow": 0}, {"fc_mhz": value})
    assert [entry["row"] for entry in entries] == ["tune_fast_high", "tune_fast_high_stretch"]
    assert [entry["verdict"] for entry in entries] == verdicts


def test_judge_picks_row_by_settings():
    entries = crossings.judge(ROWS, "tune", {"vtune": 0.55, "slow": 1}, {"fc_mhz": 29.0})
    assert [(entry["row"], entry["verdict"]) for entry in entries] == [("tune_slow_high", "missed")]
    entries = crossings.judge(ROWS, "loop", {"vtune": 0.55, "slow": 0}, {"pm_deg": 44.9, "fc_mhz": 3.0})
    assert [(entry["figure"], entry["verdict"]) for entry in entries] == [("pm_deg", "missed"), ("fc_mhz", "no row")]


@pytest.mark.parametrize("value, verdict", [(-0.6, "missed"), (-0.4, "met"), (0.4, "met"), (0.6, "missed")])
def test_judge_two_sided_limit(value, verdict):
    entries = crossings.judge(ROWS, "ota", {"vdd": 1.71}, {"residual_pct": value})
    assert entries[0]["verdict"] == verdict and entries[0]["limit"] == "-0.5 to 0.5"


def test_statistic_and_corner_rows_are_not_judged():
    entries = crossings.judge(ROWS, "ota", {}, {"g_ms": 0.581})
    assert entries[0]["verdict"].startswith("not judged")
    entries = crossings.judge(ROWS, "power", {}, {"p_mw": 40})
    assert entries[0]["verdict"] == "not judged, the row holds at tt only"


def test_project_rows_load():
    rows = crossings.load_rows()
    names = {row["name"] for row in rows}
    assert {"tune_fast_high", "regulator_phase_margin", "ota_residual_conductance"} <= names


# TABLE

def test_missing_bench_is_listed_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "passive_configuration", lambda folder: crossings.CONFIGURATION)
    monkeypatch.setattr(crossings, "BLOCKS", (("qtune", "qloop_not_yet", {"vtune": [0.55]}),))
    table = crossings.run_all(tmp_path, ROWS)
    assert len(table) == len(crossings.CROSSINGS)
    assert all(entry["verdict"].startswith("not run") and entry["block"] == "qtune" for entry in table)
    path = tmp_path / "crossings.rst"
    crossings.write_table(table, path)
    assert path.read_text().count("not run, signoff/haalf.toml has no bench qloop_not_yet") == 4


def test_passive_configuration_keeps_the_drawn_core(tmp_path):
    text = crossings.passive_configuration(tmp_path).read_text()
    assert "[[cell]]" in text and 'layout = "build/gds/lpf_core.gds"' in text
    assert "[[spec]]" not in text and "[[fault]]" not in text


def test_runs_grouped_with_worst_verdict():
    base = {"block": "lpf_core", "bench": "tune", "at": "vtune 0.55, slow 0", "crossing": "slow_cold",
            "command": "signoff sim x", "netlists": ""}
    entries = [dict(base, **entry) for entry in crossings.judge(ROWS, "tune", {"vtune": 0.55, "slow": 0},
                                                                {"fc_mhz": 130.0})]
    (run,) = crossings.group_runs(entries)
    assert run["state"] == "met" and run["figures"] == "fc_mhz 130"
    assert "tune_fast_high_stretch (140 or more) stretch, missed" in run["rows"]
    failed = [dict(base, figure="", value=None, row="", limit="", verdict="failed, no figure")]
    assert crossings.group_runs(failed)[0]["state"] == "failed"


def test_summary_counts_runs():
    runs = [{"state": "met"}, {"state": "met"}, {"state": "missed"}, {"state": "failed"}]
    assert crossings.summary(runs) == "Of the 4 runs, 2 met every row that applies, 1 missed a row and 1 failed to give a figure."
