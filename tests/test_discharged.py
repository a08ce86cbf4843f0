"""Power-up from discharged stores: pulses, pace and current from a made-up table."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import circuit, discharged, measure  # noqa: E402

VDD = 1.8
FRAME_S = circuit.FRAME_US * 1e-6


def made_up_table(signs, moves=None):
    """Cells pulsed once a frame at the sequencer's times, each store stepping by a move at its pulse's end."""
    moves = [1e-3] * len(signs) if moves is None else moves
    time = np.arange(0.0, 1e-6 * (circuit.CLOCK_START_US + len(signs) * circuit.FRAME_US + discharged.TAIL_US),
                     0.5e-6)
    table = {"time": time, "supply": np.full_like(time, 5e-6)}
    for cell in range(discharged.CELLS):
        inc = np.zeros_like(time)
        dec = np.zeros_like(time)
        store = np.full_like(time, 0.05)
        for frame, (sign, move) in enumerate(zip(signs, moves)):
            start = 1e-6 * (circuit.CLOCK_START_US + frame * circuit.FRAME_US + cell * circuit.SLOT_US + 46)
            end = start + 8e-6
            inside = (time > start) & (time < end)
            (inc if sign > 0 else dec)[inside] = VDD
            store[time >= end] += sign * move
        table.update({f"inc{cell}": inc, f"dec{cell}": dec, f"store{cell}": store})
    return table


def test_stores_are_read_around_each_pulse():
    print("reading four up pulses of 1 mV", flush=True)
    pulses = discharged.cell_pulses(made_up_table([1, 1, 1, 1]), 2, VDD, 4)
    assert pulses.signs == [1, 1, 1, 1]
    assert np.allclose(pulses.moves, 1e-3) and np.allclose(pulses.rises, 1e-3)
    assert pulses.starts[0] == pytest.approx(1e-6 * (circuit.CLOCK_START_US + 2 * circuit.SLOT_US + 46), abs=1e-6)
    assert pulses.first_full() == 0


def test_a_down_pulse_is_kept_with_its_sign():
    print("reading a down pulse among up pulses", flush=True)
    pulses = discharged.cell_pulses(made_up_table([-1, 1, 1, 1]), 0, VDD, 4)
    assert pulses.signs == [-1, 1, 1, 1]
    assert pulses.before[1] == pytest.approx(0.049)
    assert pulses.first_full() == 0


def test_the_pump_is_full_from_its_first_lasting_full_pulse():
    print("reading weak, full, weak, full and full pulses", flush=True)
    table = made_up_table([1, 1, 1, 1, 1], [0.1e-3, 1e-3, 0.2e-3, 1e-3, 1e-3])
    pulses = discharged.cell_pulses(table, 3, VDD, 5)
    assert pulses.first_full() == 3
    weak = discharged.cell_pulses(made_up_table([1, 1, 1], [1e-3, 1e-3, 0.1e-3]), 3, VDD, 3)
    assert weak.first_full() is None


def test_a_missing_pulse_fails():
    print("reading three frames of pulses where four are due", flush=True)
    with pytest.raises(measure.MeasurementError, match="3 pump pulses"):
        discharged.cell_pulses(made_up_table([1, 1, 1]), 1, VDD, 4)


def test_level_time_extrapolates_from_the_last_pulse():
    print("extrapolating 250 mV at 1 mV a frame", flush=True)
    pulses = discharged.cell_pulses(made_up_table([1, 1, 1, 1]), 0, VDD, 4)
    last = pulses.starts[-1] - discharged.SETTLE_S
    assert pulses.before[-1] == pytest.approx(0.053)
    assert discharged.level_time(pulses, 1e-3, 0.303) == pytest.approx(last + 250 * FRAME_S)


def test_currents_are_averaged_frame_by_frame():
    print("averaging a steady 5 uA over four frames", flush=True)
    assert np.allclose(discharged.frame_currents(made_up_table([1, 1, 1, 1]), 4), 5e-6)


def test_writing_pulses_are_told_from_refresh_pulses():
    print("reading a refresh pulse and eight writing pulses of 10 mV", flush=True)
    time = np.arange(0.0, 1250e-6, 0.5e-6)
    inc = np.zeros_like(time)
    store = np.zeros_like(time)
    windows = [(46.5e-6, 54.5e-6)] + [(250.5e-6 + 130e-6 * step, 330.5e-6 + 130e-6 * step) for step in range(8)]
    for start, end in windows:
        inc[(time > start) & (time < end)] = VDD
        store[time >= end] += 10e-3 if end - start > 40e-6 else 1e-3
    table = {"time": time, "inc0": inc, "dec0": np.zeros_like(time), "store0": store}
    pulses = discharged.writing_pulses(table, VDD)
    assert pulses.starts[0] == pytest.approx(250.5e-6, abs=1e-6)
    assert np.allclose(pulses.moves, 10e-3) and np.allclose(pulses.rises, 10e-3)
    table["inc0"] = np.where(time > 1100e-6, 0.0, inc)
    with pytest.raises(measure.MeasurementError, match="7 writing pulses"):
        discharged.writing_pulses(table, VDD)
