"""Flow bench figures"""

import json

import pytest

from isolevelstore import flow

FIGURES = {
    "setup_slack_slow": "94.85",
    "hold_slack_slow": "0.39",
    "setup_slack_fast": "98.36",
    "hold_slack_fast": "0.18",
    "cell_area_um2": "6607.6",
    "cell_count": "700",
    "power_typical_w": "3.1e-06",
    "power_default_w": "1.1e-05",
}
ROUTED = {"detailedroute__route__drc_errors__iter:0": 159, "detailedroute__route__drc_errors": 0}


def write_run(folder, figures=None, metrics=None, **changes):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if figures is None:
        figures = "".join(f"{name} {value}\n" for name, value in {**FIGURES, **changes}.items())
    if figures is not False:
        (reports / "figures.txt").write_text(figures)
    if metrics is None:
        metrics = ROUTED
    if metrics is not False:
        (logs / "5_2_route.json").write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return reports, logs


def test_figures(tmp_path):
    bench, _ = flow.results(*write_run(tmp_path))
    assert bench["setup_slack_ns"] == pytest.approx(94.85)
    assert bench["hold_slack_ns"] == pytest.approx(0.18)
    assert bench["route_violations"] == 0
    assert bench["cell_area_um2"] == pytest.approx(6607.6)
    assert bench["power_uw"] == pytest.approx(3.1)


def test_worst_slack_in_either_order(tmp_path):
    swapped = {"setup_slack_slow": "98.36", "setup_slack_fast": "94.85",
               "hold_slack_slow": "-0.02", "hold_slack_fast": "0.39"}
    bench, _ = flow.results(*write_run(tmp_path, **swapped))
    assert bench["setup_slack_ns"] == pytest.approx(94.85)
    assert bench["hold_slack_ns"] == pytest.approx(-0.02)


def test_final_violation_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 0, "detailedroute__route__drc_errors": 3}
    bench, _ = flow.results(*write_run(tmp_path, metrics=metrics))
    assert bench["route_violations"] == 3


@pytest.mark.parametrize("changes", [
    {"hold_slack_fast": "0.18 ns"},
    {"hold_slack_fast": "abc"},
    {"hold_slack_fast": "nan"},
    {"setup_slack_fast": "1e+30"},
    {"power_typical_w": "0.0"},
    {"power_default_w": "0.0"},
    {"cell_area_um2": "-1"},
])
def test_garbled_figure_fails(tmp_path, changes):
    with pytest.raises(flow.FlowError):
        flow.results(*write_run(tmp_path, **changes))


@pytest.mark.parametrize("figures", [False, "", "setup_slack_slow 94.85\nhold_slack_slow 0.3"])
def test_missing_figures_fail(tmp_path, figures):
    with pytest.raises(flow.FlowError):
        flow.results(*write_run(tmp_path, figures=figures))


@pytest.mark.parametrize("metrics", [
    False,
    "",
    '{"detailedroute__route__drc_errors": ',
    "[0]",
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
])
def test_bad_route_metrics_fail(tmp_path, metrics):
    with pytest.raises(flow.FlowError):
        flow.results(*write_run(tmp_path, metrics=metrics))


def test_power_is_the_recorded_figure_not_the_default(tmp_path):
    bench, figures = flow.results(*write_run(tmp_path, power_typical_w="2.5e-06", power_default_w="9.0e-06"))
    assert bench["power_uw"] == pytest.approx(2.5)
    assert figures["power_default_w"] == pytest.approx(9.0e-06)


def test_missing_default_power_fails(tmp_path):
    figures = "".join(f"{name} {value}\n" for name, value in FIGURES.items() if name != "power_default_w")
    with pytest.raises(flow.FlowError, match="power_default_w"):
        flow.results(*write_run(tmp_path, figures=figures))
