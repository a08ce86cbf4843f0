"""Datasheet readers and the bias line kick."""

import numpy as np
import pytest

from isolevelstore import datasheet

TIME = np.linspace(0, 20e-6, 20001)


def line_with_kicks(heights, at):
    line = np.full_like(TIME, 0.9)
    for height, edge in zip(heights, at):
        after = TIME >= edge
        line[after] += height * np.exp(-(TIME[after] - edge) / 1e-6)
    return line


def control_rising_at(at):
    control = np.zeros_like(TIME)
    for edge in at:
        control[TIME >= edge] = 1.8
        control[TIME >= edge + 2e-6] = 0.0
    return control


@pytest.mark.parametrize("heights", [(2e-3, 5e-3), (5e-3, 2e-3), (-5e-3, 2e-3)])
def test_kick_is_the_largest_move_after_an_edge(heights):
    at = (4e-6, 12e-6)
    kick = datasheet.edge_kicks(TIME, line_with_kicks(heights, at), control_rising_at(at), 0.9)
    assert kick == pytest.approx(5e-3, rel=0.01)


def test_kick_leaves_out_edges_before_the_start():
    at = (4e-6, 12e-6)
    line = line_with_kicks((5e-3, 2e-3), at)
    kick = datasheet.edge_kicks(TIME, line, control_rising_at(at), 0.9, start=8e-6)
    assert kick == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(datasheet.DataError):
        datasheet.edge_kicks(TIME, line, control_rising_at(at), 0.9, start=15e-6)


def test_kick_needs_an_edge():
    with pytest.raises(datasheet.DataError):
        datasheet.edge_kicks(TIME, np.full_like(TIME, 0.9), np.zeros_like(TIME), 0.9)


def test_following_pairs_values_with_their_sweep_point():
    text = "level 0.25 V\nstep_mv = 0.9\nnoise\nstep_mv = 0.8\nlevel 0.3 V\nstep_mv = 0.91\nstep_mv = 0.81\n"
    table = datasheet.following(text, r"^level ([0-9.]+) V$", r"^step_mv = ([0-9.]+)$", 2, "pump")
    assert table.tolist() == [[0.25, 0.9, 0.8], [0.3, 0.91, 0.81]]


@pytest.mark.parametrize("text", [
    "",
    "step_mv = 0.9\nlevel 0.25 V\nstep_mv = 0.9\nstep_mv = 0.8\n",
    "level 0.25 V\nstep_mv = 0.9\n",
    "level 0.25 V\nstep_mv = 0.9\nstep_mv = 0.8\nstep_mv = 0.7\n",
])
def test_following_fails_on_missing_or_extra_values(text):
    with pytest.raises(datasheet.DataError):
        datasheet.following(text, r"^level ([0-9.]+) V$", r"^step_mv = ([0-9.]+)$", 2, "pump")


def test_levels_fail_without_a_log(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.levels(tmp_path, "tt")
