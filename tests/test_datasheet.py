"""Datasheet readers."""

import pytest

from isolevelstore import datasheet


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
