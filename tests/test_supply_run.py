"""Judge of the whole-circuit supply-step run."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import supply_run  # noqa: E402

STEP = 1e-3
POINTS = {19: 1.000, 20: 1.037, 21: 1.075}


def test_supply_in_force_and_its_edges():
    assert supply_run.supply_at(100.0) == supply_run.HIGH_V
    assert supply_run.supply_at(supply_run.DOWN_US + 1.0) is None
    assert supply_run.supply_at(supply_run.DOWN_US + supply_run.EDGE_US) == supply_run.LOW_V
    assert supply_run.supply_at(supply_run.UP_US + 5.0) is None
    assert supply_run.supply_at(supply_run.UP_US + supply_run.EDGE_US + 1.0) == supply_run.HIGH_V


def test_neighbours_follow_the_ramp_grid_and_stop_at_the_ends():
    levels = 0.3 + 0.0375 * np.arange(32)
    points = supply_run.neighbour_points(1.05, levels, 20)
    assert sorted(points) == [19, 20, 21]
    assert points[19] == pytest.approx(1.0125) and points[21] == pytest.approx(1.0875)
    assert sorted(supply_run.neighbour_points(0.3, levels, 0)) == [0, 1]
    assert sorted(supply_run.neighbour_points(1.46, levels, 31)) == [30, 31]


@pytest.mark.parametrize("store, sign, wrong", [
    (1.037, 1, False),      # on its level: either way is one step
    (1.040, 1, True),       # 3 mV above and pushed up
    (1.040, -1, False),     # 3 mV above and pulled down
    (1.034, -1, True),      # 3 mV below and pushed down
    (1.0555, 1, False),     # within a step of the boundary to code 21
    (1.0530, 1, True),      # 3 mV short of that boundary: still nearer code 20
    (1.070, 1, False),      # nearer code 21 and moved toward it
    (1.070, -1, True),      # nearer code 21 and moved away from it
])
def test_a_pulse_away_from_the_nearest_level_is_wrong(store, sign, wrong):
    assert supply_run.judge(store, POINTS, sign, STEP) is wrong


def test_pulses_after_the_reads_and_in_the_write_are_left_out():
    time = np.linspace(0.0, 10e-6, 1001)
    high = lambda start, end: np.where((time >= start) & (time < end), 1.8, 0.0)
    table = {"time": time}
    for cell in range(4):
        table[f"inc{cell}"] = np.zeros_like(time)
        table[f"dec{cell}"] = np.zeros_like(time)
    table["inc0"] = high(1e-6, 2e-6) + high(9e-6, 11e-6)
    table["dec1"] = high(3e-6, 4e-6)
    table["inc2"] = high(5e-6, 6e-6)
    pulses = supply_run.judged_pulses(table, 1.8, 2.5e-6, 4.5e-6, 8e-6)
    assert [(cell, sign) for cell, _, _, sign in pulses] == [(0, 1), (2, 1)]
    assert pulses[0][1] == pytest.approx(1e-6, abs=2e-8) and pulses[1][2] == pytest.approx(6e-6, abs=2e-8)


def test_a_judged_pulse_that_never_ends_fails():
    time = np.linspace(0.0, 10e-6, 1001)
    table = {"time": time}
    for cell in range(4):
        table[f"inc{cell}"] = np.zeros_like(time)
        table[f"dec{cell}"] = np.zeros_like(time)
    table["dec3"] = np.where(time >= 7e-6, 1.8, 0.0)
    with pytest.raises(supply_run.measure.MeasurementError, match="never ends"):
        supply_run.judged_pulses(table, 1.8, 2.5e-6, 4.5e-6, 8e-6)
