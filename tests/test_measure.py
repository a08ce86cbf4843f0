"""Waveform measurements against inputs with known answers."""

import filecmp
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import measure  # noqa: E402
from isolevelstore.waveform import MeasurementError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

VDD = make_cases.VDD


@pytest.fixture(scope="module")
def quantizer():
    table = read_table(CASES / "quantizer.txt")
    return table, measure.find_ramps(table, VDD)


def test_cases_match_their_generator(tmp_path):
    make_cases.main(tmp_path)
    for path in sorted(CASES.glob("*.txt")):
        assert filecmp.cmp(path, tmp_path / path.name, shallow=False), f"{path.name} differs from make_cases.py"


def test_ramps_find_each_cell(quantizer):
    _, ramps = quantizer
    assert [ramp.cell for ramp in ramps] == [cell for cell, _, _ in make_cases.QUANTIZER_SLOTS]


def test_codes_read_from_falling_edges(quantizer):
    _, ramps = quantizer
    assert [ramp.code for ramp in ramps] == [code for _, code, _ in make_cases.QUANTIZER_SLOTS]


def test_level_errors_are_known(quantizer):
    table, ramps = quantizer
    for ramp, (_, code, error) in zip(ramps, make_cases.QUANTIZER_SLOTS):
        assert measure.level_error(table, ramp, code) == pytest.approx(error, abs=2e-6)


def test_direction_follows_the_clock_level(quantizer):
    _, ramps = quantizer
    for ramp, (_, _, error) in zip(ramps, make_cases.QUANTIZER_SLOTS):
        assert ramp.q == int(error > 0)
        assert ramp.step_up == (error < 0)


def test_levels_from_the_ramp(quantizer):
    table, ramps = quantizer
    levels = measure.ramp_levels(table, ramps[0])
    expected = 0.3 + 37.5e-3 * np.arange(32)
    assert np.max(np.abs(levels - expected)) < 0.1e-3


def test_level_of_the_wrong_code_is_a_level_away(quantizer):
    table, ramps = quantizer
    _, code, error = make_cases.QUANTIZER_SLOTS[1]
    assert measure.level_error(table, ramps[1], code - 1) == pytest.approx(error + 37.5e-3, abs=2e-6)


def test_ramp_without_a_comparator_edge_fails(quantizer):
    table, _ = quantizer
    silent = dict(table, cmp=np.zeros_like(table["cmp"]))
    ramps = measure.find_ramps(silent, VDD)
    assert all(ramp.compare is None for ramp in ramps)
    assert ramps[0].read_code == 31 and not ramps[0].step_up
    with pytest.raises(MeasurementError, match="never tripped"):
        measure.level_error(silent, ramps[0], 0)


def test_missing_column_fails(quantizer):
    table, _ = quantizer
    partial = {name: values for name, values in table.items() if name != "sel2"}
    with pytest.raises(MeasurementError, match="sel2"):
        measure.find_ramps(partial, VDD)


def test_two_cells_selected_fails(quantizer):
    table, _ = quantizer
    both = dict(table, sel1=np.maximum(table["sel0"], table["sel1"]))
    with pytest.raises(MeasurementError, match="2 cells selected"):
        measure.find_ramps(both, VDD)


def test_converging_cells_make_no_wrong_move():
    errors = {0: np.array([4.0, 3.0, 2.0, 1.0, 0.0]) * 1e-3, 1: np.array([-4.0, -3.0, -2.0, -1.0, 0.0]) * 1e-3}
    assert measure.wrong_moves(errors) == 0


def test_dithering_within_one_step_is_allowed():
    errors = {0: np.array([2.0, 1.0, 0.0, 1.0, 0.0]) * 1e-3}
    assert measure.wrong_moves(errors) == 0


def test_move_away_is_wrong_in_either_direction():
    away_up = {0: np.array([4.0, 5.0, 4.0, 3.0, 2.0]) * 1e-3}
    away_down = {0: np.array([-4.0, -5.0, -4.0, -3.0, -2.0]) * 1e-3}
    assert measure.wrong_moves(away_up) == 1
    assert measure.wrong_moves(away_down) == 1


def test_stall_after_a_large_move_is_wrong():
    errors = {0: np.array([-4.1, -3.4, -1.55, -1.56, -0.15]) * 1e-3}
    assert measure.wrong_moves(errors) == 1


def test_stuck_cell_is_wrong_every_frame():
    assert measure.wrong_moves({0: np.full(5, 4e-3)}) == 4


def test_final_error_takes_the_worst_in_either_order():
    first = {0: np.array([4e-3, 2.1e-3]), 1: np.array([-4e-3, -1.0e-3])}
    second = {0: np.array([-4e-3, -1.0e-3]), 1: np.array([4e-3, -2.1e-3])}
    assert measure.final_error(first) == pytest.approx(2.1e-3)
    assert measure.final_error(second) == pytest.approx(2.1e-3)


@pytest.mark.parametrize("name", ["steps_up_first.txt", "steps_down_first.txt"])
def test_steps_and_ratio_in_both_orders(name):
    table = read_table(CASES / name)
    up = measure.steps(table["time"], table["store"], measure.pulses(table, "inc", VDD), 1e-6)
    down = measure.steps(table["time"], table["store"], measure.pulses(table, "dec", VDD), 1e-6)
    assert up == pytest.approx([1.2e-3], abs=1e-6)
    assert down == pytest.approx([-0.8e-3], abs=1e-6)
    assert measure.step_ratio(up[0], down[0]) == pytest.approx(1.5, rel=1e-3)


def test_swapped_steps_fail():
    with pytest.raises(MeasurementError, match="wrong sign"):
        measure.step_ratio(-0.8e-3, 1.2e-3)


def test_droop_of_100_fa_into_1_pf_is_100_mv_per_s():
    table = read_table(CASES / "droop.txt")
    droop = measure.droop_mv_s(table["time"], table["store"], 0.0, 10e-3)
    assert droop == pytest.approx(-100.0, rel=1e-6)


def test_read_bits_most_significant_first():
    time = np.array([0.0, 1.0])
    table = {"time": time, "b1": np.full(2, VDD), "b0": np.zeros(2)}
    assert measure.read_bits(table, ["b1", "b0"], 0.5, VDD) == 2
    assert measure.read_bits(table, ["b0", "b1"], 0.5, VDD) == 1


def test_read_bits_between_levels_fails():
    table = {"time": np.array([0.0, 1.0]), "b0": np.full(2, VDD / 2)}
    with pytest.raises(MeasurementError, match="neither 0 nor 1"):
        measure.read_bits(table, ["b0"], 0.5, VDD)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "fewer than two"),
    ("truncated.txt", "middle of a line"),
    ("garbled.txt", "could not convert"),
    ("no_such_file.txt", "no such waveform"),
])
def test_damaged_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name)


def test_sample_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_pulses_sorted_into_frames():
    table = read_table(CASES / "powerup.txt")
    directions = measure.pulse_directions(table, VDD, range(4), 0.0, 200e-6)
    assert directions[0] == {0: [1], 1: [1]}
    assert directions[2] == {0: [-1], 1: [-1]}
    assert directions[3] == {0: [1]}


def test_wrong_directions_count_away_and_missing_pulses():
    table = read_table(CASES / "powerup.txt")
    directions = measure.pulse_directions(table, VDD, range(4), 0.0, 200e-6)
    assert measure.wrong_directions(directions, {0: 1, 1: 1, 2: -1}, 2) == 0
    assert measure.wrong_directions(directions, {0: -1, 1: 1, 2: -1}, 2) == 2
    assert measure.wrong_directions(directions, {3: -1}, 2) == 2
    assert measure.wrong_directions(directions, {3: 1}, 2) == 1


def test_wrong_directions_of_an_unrecorded_cell_fail():
    with pytest.raises(MeasurementError, match="no pulse record"):
        measure.wrong_directions({0: {}}, {1: 1}, 2)


def test_explicit_clock_edges_give_the_same_ramps(quantizer):
    table, ramps = quantizer
    rises, falls = measure.clock_edges(table, VDD / 2)
    digital = {name: values for name, values in table.items() if name != "clk"}
    digital["clock_rises"], digital["clock_falls"] = rises, falls
    again = measure.find_ramps(digital, VDD)
    assert [(ramp.cell, ramp.code, ramp.q) for ramp in again] == [(ramp.cell, ramp.code, ramp.q) for ramp in ramps]
    for ramp, (_, code, error) in zip(again, make_cases.QUANTIZER_SLOTS):
        assert measure.level_error(digital, ramp, code) == pytest.approx(error, abs=2e-6)


def kick_table(kicks=((1, 54e-6, 2e-3),)):
    """Two slots of four pins: cell 0 pulsed up by 1 mV, and pins kicked at given times."""
    time = np.arange(0.0, 120e-6, 0.1e-6)
    high = lambda start, stop: np.where((time >= start) & (time < stop), VDD, 0.0)  # noqa: E731
    table = {"time": time, "ramp_reset": high(0, 5e-6) + high(47e-6, 55e-6)}
    for cell in range(4):
        table[f"sel{cell}"] = np.zeros_like(time)
        table[f"inc{cell}"] = np.zeros_like(time)
        table[f"dec{cell}"] = np.zeros_like(time)
        table[f"out{cell}"] = np.full_like(time, 0.5 + 0.1 * cell)
    table["sel0"] = high(1e-6, 46e-6)
    table["sel1"] = high(51e-6, 96e-6)
    table["inc0"] = high(47e-6, 55e-6)
    table["out0"] = table["out0"] + 1e-3 * np.clip((time - 47e-6) / 8e-6, 0, 1)
    for cell, at, volts in kicks:
        table[f"out{cell}"] = table[f"out{cell}"] + np.where((time >= at) & (time < at + 2e-6), volts, 0.0)
    return table


def test_line_kick_found_after_a_select():
    assert measure.line_kicks(kick_table(), VDD, start=0.0) == pytest.approx(2e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3), (5e-3, 2e-3)])
def test_line_kick_is_the_largest_of_unequal_kicks(first, second):
    table = kick_table(((2, 52e-6, first), (3, 98e-6, second)))
    assert measure.line_kicks(table, VDD, start=0.0) == pytest.approx(5e-3, abs=1e-9)


def test_own_pulse_is_no_kick():
    assert measure.line_kicks(kick_table(()), VDD, start=0.0) == pytest.approx(0.0, abs=1e-9)


def test_kick_during_own_pulse_is_left_out():
    table = kick_table(((0, 54e-6, 2e-3),))
    assert measure.line_kicks(table, VDD, start=0.0) == pytest.approx(0.0, abs=1e-9)


def test_kick_leaves_out_edges_before_the_start():
    table = kick_table(((2, 2e-6, 5e-3), (3, 98e-6, 2e-3)))
    assert measure.line_kicks(table, VDD, start=0.0) == pytest.approx(5e-3, abs=1e-9)
    assert measure.line_kicks(table, VDD, start=10e-6) == pytest.approx(2e-3, abs=1e-9)


def test_kick_needs_an_edge_and_every_pin():
    table = kick_table()
    with pytest.raises(MeasurementError):
        measure.line_kicks(table, VDD, start=115e-6)
    del table["out3"]
    with pytest.raises(MeasurementError):
        measure.line_kicks(table, VDD, start=0.0)


def test_pulse_cut_by_the_run_end():
    table = kick_table(((2, 105e-6, 3e-3), (2, 112e-6, 5e-3)))
    table["inc2"] = np.where(table["time"] >= 111e-6, VDD, 0.0)
    with pytest.raises(MeasurementError):
        measure.pulses(table, "inc2", VDD)
    assert measure.pulses(table, "inc2", VDD, cut_at_end=True)[-1][1] == pytest.approx(table["time"][-1])
    table["sel2"] = np.where((table["time"] >= 101e-6) & (table["time"] < 109e-6), VDD, 0.0)
    assert measure.line_kicks(table, VDD, start=0.0) == pytest.approx(3e-3, abs=1e-9)


def test_kick_on_a_switched_line_is_left_out():
    table = kick_table(((2, 52e-6, 5e-3), (3, 98e-6, 2e-3)))
    assert measure.line_kicks(table, VDD, start=0.0, switching=[(2, 40e-6, 60e-6)]) == pytest.approx(2e-3, abs=1e-9)
    assert measure.line_kicks(table, VDD, start=0.0, switching=[(3, 40e-6, 60e-6)]) == pytest.approx(5e-3, abs=1e-9)


def switching_table(edges):
    """One line's controls over 100 us, each high between the pairs of times in edges."""
    time = np.arange(0.0, 100e-6, 0.1e-6)
    table = {"time": time}
    for name in ("line_clamp", "line_soft", "line_on"):
        table[f"{name}1"] = make_cases.logic(time, edges.get(name, []))
    return table


def test_line_switching_times_in_order():
    table = switching_table({"line_clamp": [20e-6, 40e-6], "line_soft": [40e-6, 60e-6],
                             "line_on": [0.0, 20e-6, 60e-6, 99.9e-6]})
    opened, softened, closed = measure.line_switching(table, VDD, 1)
    assert opened == pytest.approx(20e-6, abs=0.1e-6)
    assert softened == pytest.approx(40e-6, abs=0.1e-6)
    assert closed == pytest.approx(60e-6, abs=0.1e-6)


@pytest.mark.parametrize("edges, message", [
    ({"line_clamp": [20e-6, 30e-6, 50e-6, 60e-6]}, "clamped 2 times"),
    ({"line_clamp": [20e-6, 40e-6], "line_on": [60e-6, 80e-6]}, "soft path"),
    ({"line_clamp": [20e-6, 40e-6], "line_soft": [40e-6, 60e-6], "line_on": [0.0, 20e-6]}, "never closed its switch"),
])
def test_line_switching_needs_each_edge(edges, message):
    with pytest.raises(MeasurementError, match=message):
        measure.line_switching(switching_table(edges), VDD, 1)


def shifted_readings(monkeypatch, moved):
    """Two cells read four times, their stores falling 1 mV a frame, cell 1 read moved after 250 us."""
    time = np.arange(0.0, 400e-6, 1e-6)
    table = {"time": time, "store0": 0.5 - 10.0 * time, "store1": 0.9 - 10.0 * time}
    ramps = [measure.Ramp(cell=cell, start=start, stop=start + 40e-6, edges=np.array([]), falls=np.array([]),
                          compare=start + 20e-6)
             for start in (0.0, 100e-6, 200e-6, 300e-6) for cell in (0, 1)]
    readings = {(ramp.cell, ramp.start): -10.0 * ramp.compare + (moved if ramp.cell == 1 and ramp.start > 250e-6 else 0.0)
                for ramp in ramps}
    monkeypatch.setattr(measure, "level_error", lambda table, ramp, code: readings[(ramp.cell, ramp.start)])
    return table, ramps


def test_readings_that_follow_their_stores_do_not_shift(monkeypatch):
    table, ramps = shifted_readings(monkeypatch, 0.0)
    assert measure.reading_shifts(table, ramps, [0, 11], [0, 1], before=150e-6, after=150e-6) == pytest.approx(
        0.0, abs=1e-12)


def test_reading_moved_against_its_store_shifts(monkeypatch):
    table, ramps = shifted_readings(monkeypatch, -0.3e-3)
    assert measure.reading_shifts(table, ramps, [0, 11], [0, 1], before=150e-6, after=150e-6) == pytest.approx(
        0.3e-3, abs=1e-12)


def test_reading_shift_needs_a_reading_on_each_side(monkeypatch):
    table, ramps = shifted_readings(monkeypatch, 0.0)
    with pytest.raises(MeasurementError, match="no reading"):
        measure.reading_shifts(table, ramps, [0, 11], [0, 1], before=10e-6, after=10e-6)


def test_line_switching_leaves_out_the_reset():
    table = switching_table({"line_clamp": [0.05e-6, 10e-6, 20e-6, 40e-6], "line_soft": [40e-6, 60e-6],
                             "line_on": [60e-6, 99.9e-6]})
    opened, _, _ = measure.line_switching(table, VDD, 1, start=1e-6)
    assert opened == pytest.approx(20e-6, abs=0.1e-6)


def test_placement_moves_follow_the_store(monkeypatch):
    table, ramps = shifted_readings(monkeypatch, -0.3e-3)
    stables = [0.5, 0.9]
    moves = measure.placement_moves(table, ramps, [0, 11], stables)
    assert np.allclose(moves[0], [0.0] * 4, atol=1e-12)
    assert np.allclose(moves[1], [0.0, 0.0, 0.0, -0.3e-3], atol=1e-12)
