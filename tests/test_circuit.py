"""Whole-circuit decks: the bench clock as the sequencer sees it."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import circuit, place  # noqa: E402


def make_deck(cells, columns=None):
    stimulus = circuit.Stimulus(stop_us=10, trim=64, stores=[0.8] * cells, cells=cells)
    columns = place.ramp_columns(cells) if columns is None else columns
    return circuit.deck("header.spice", "cells.spice", 1.8, stimulus, columns)


def test_four_cells_take_a_digital_clock():
    text = make_deck(4)
    assert "d_osc" in text
    assert "Vclock " not in text and "v(clk)" not in text
    inputs = next(line for line in text.splitlines() if line.startswith("Ainputs"))
    sequencer = next(line for line in text.splitlines() if line.startswith("Asequencer"))
    assert " clk " not in inputs and "d_clk" not in inputs
    assert sequencer.startswith("Asequencer [d_clk ")
    assert "r=0.5u" in text


def test_sixteen_cells_save_only_their_columns():
    text = make_deck(16)
    assert "d_osc" in text and "Vclock " not in text
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert "v(clk)" not in saved and "v(ramp_reset)" in saved


def test_clock_edges_fall_on_whole_clocks():
    rises, falls = circuit.clock_edges(10.5e-6)
    assert len(rises) == 10 and len(falls) == 10
    assert rises[0] == pytest.approx(0.5e-6 + circuit.CLOCK_GATE_DELAY_S, abs=1e-15)
    assert np.allclose(np.diff(rises), 1e-6, atol=1e-15)
    assert np.allclose(falls - rises, 0.5e-6, atol=1e-15)


def test_clock_column_is_refused():
    with pytest.raises(circuit.SimulationError, match="clk"):
        make_deck(4, ["ramp_reset", "clk", "ramp"])


def test_line_controls_reach_the_sequencer_only():
    text = make_deck(4)
    sequencer = next(line for line in text.splitlines() if line.startswith("Asequencer"))
    monitors = next(line for line in text.splitlines() if line.startswith("Amonitors"))
    outputs = sequencer.split("] [")[1]
    assert "d_line_on3" in outputs and "d_line_clamp0" in outputs and "d_wr_busy" in outputs
    assert "line_on" not in monitors and "line_clamp" not in monitors and "line_soft" not in monitors
    assert "d_wr_refused" in monitors
    assert (outputs.index("d_dec0") < outputs.index("d_line_on3") < outputs.index("d_line_clamp0")
            < outputs.index("d_line_soft3") < outputs.index("d_rd_code4"))


def test_lines_are_enabled_unless_set():
    text = make_deck(4)
    assert "Vline_en0 line_en0 0 PWL(0 1.8)" in text
    stimulus = circuit.Stimulus(stop_us=10, trim=64, line_en=0)
    assert stimulus.levels("line_en2") == [(0.0, 0)]


def test_whole_circuit_tolerance_is_its_own():
    text = make_deck(4)
    options = next(line for line in text.splitlines() if line.startswith(".options"))
    assert "abstol=1e-12" in options
    assert "itl1=1000" in options


def test_sequencer_image_is_named_in_the_run_folder():
    # ngspice lowercases the model line, so the image's name must not carry a path
    text = make_deck(16)
    model = next(line for line in text.splitlines() if line.startswith(".model sequencer d_cosim"))
    assert 'sim_args=["sequencer.vvp"]' in model
    assert model == model.lower()


def test_a_steady_supply_is_a_constant():
    text = make_deck(4)
    assert "Vdd vdd 0 1.8\n" in text and "Vlogic vlogic 0 1.8\n" in text
    assert "Vtrim6 trim6 0 1.8\n" in text and "Vtrim0 trim0 0 0\n" in text
    assert "chgtol" not in text


def test_supply_steps_move_both_supplies_and_the_high_trim_pins():
    stimulus = circuit.Stimulus(stop_us=10, trim=64, supply=[(200.5, 1.98), (220.5, 1.62)], chgtol=1e-16)
    text = circuit.deck("header.spice", "cells.spice", 1.98, stimulus, place.ramp_columns(4))
    step = "PWL(0 1.98 200500.000n 1.98 220500.000n 1.62)"
    assert f"Vdd vdd 0 {step}" in text and f"Vlogic vlogic 0 {step}" in text
    assert f"Vtrim6 trim6 0 {step}" in text and "Vtrim5 trim5 0 0\n" in text
    options = next(line for line in text.splitlines() if line.startswith(".options"))
    assert options.endswith(" chgtol=1e-16")


def test_a_supply_ramp_starts_at_its_first_point():
    stimulus = circuit.Stimulus(stop_us=10, trim=64, supply=[(0, 0.0), (50, 1.62)])
    text = circuit.deck("header.spice", "cells.spice", 1.62, stimulus, place.ramp_columns(4))
    ramp = "PWL(0 0 50000.000n 1.62)"
    assert f"Vdd vdd 0 {ramp}\n" in text and f"Vlogic vlogic 0 {ramp}\n" in text
    assert f"Vtrim6 trim6 0 {ramp}\n" in text and "Vtrim0 trim0 0 0\n" in text
