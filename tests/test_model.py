"""Error model: slip, refresh comparison and write loss."""

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from isolevelstore import blocks, model
from isolevelstore.waveform import MeasurementError

STEP = 1e-3


def two_state_slip(sigma):
    """Slip of a cell dithering at +-STEP/2 with levels 2*STEP apart: the chance of a wrong step."""
    spacing = 2 * STEP
    wrong = 0.0
    for level in range(-3, 4):
        centre = level * spacing
        wrong += norm.cdf((centre - STEP / 2) / sigma) - norm.cdf((centre - 1.5 * STEP) / sigma)
    return wrong


# Slip against a closed form

@pytest.mark.parametrize("sigma", [0.2 * STEP, 0.3 * STEP])
def test_slip_two_states(sigma):
    cell = model.Cell(up=STEP, down=STEP, sigma=sigma, spacing=2 * STEP)
    slip = model.slip_log10(cell, divisions=2)
    assert slip == pytest.approx(np.log10(two_state_slip(sigma)), abs=0.01)


def test_slip_far_tail():
    # 2 Q(10) is about 1.5e-23, which only a log-space chain resolves next to a unit mass
    sigma = 0.05 * STEP
    cell = model.Cell(up=STEP, down=STEP, sigma=sigma, spacing=2 * STEP)
    expected = np.log10(2.0) + norm.logsf(10.0) / np.log(10.0)
    assert model.slip_log10(cell, divisions=2) == pytest.approx(expected, abs=0.01)


def test_slip_falls_with_noise():
    quiet = model.Cell(up=STEP, down=0.9 * STEP, sigma=0.4e-3)
    noisy = model.Cell(up=STEP, down=0.9 * STEP, sigma=0.8e-3)
    assert model.slip_log10(noisy) > model.slip_log10(quiet) + 10


# Unequal steps in both orders

def test_slip_mirrors_unequal_steps():
    larger_up = model.Cell(up=1.0e-3, down=0.8e-3, sigma=1e-3)
    larger_down = model.Cell(up=0.8e-3, down=1.0e-3, sigma=1e-3)
    assert model.slip_log10(larger_up) == pytest.approx(model.slip_log10(larger_down), abs=0.01)


def test_write_loss_mirrors_unequal_steps():
    larger_up = model.Cell(up=1.0e-3, down=0.8e-3, sigma=2e-3)
    larger_down = model.Cell(up=0.8e-3, down=1.0e-3, sigma=2e-3)
    first = model.write_loss_log10(larger_up, phases=4)
    assert first == pytest.approx(model.write_loss_log10(larger_down, phases=4), abs=0.01)


def test_write_loss_falls_with_noise():
    quiet = model.write_loss_log10(model.Cell(up=1e-3, down=1e-3, sigma=0.7e-3), phases=4)
    noisy = model.write_loss_log10(model.Cell(up=1e-3, down=1e-3, sigma=1.4e-3), phases=4)
    assert quiet < noisy - 20


def test_write_loss_with_noise_near_half_a_level():
    # With noise of about half of half a level the reads go astray often enough
    # that a sizeable share of writes ends on a neighbour
    loss = model.write_loss_log10(model.Cell(up=1e-3, down=1e-3, sigma=10e-3), phases=4)
    assert -3 < loss < 0


# Settling pulses at the largest step

def test_settling_pulses_stay_inside_the_smallest_code():
    # 2 mV is the specification's largest step and 37.125 mV the smallest trimmed spacing
    assert max(model.SETTLE_PULSE_STEPS) * 2.0e-3 < 37.125e-3 / 2
    assert list(model.SETTLE_PULSE_STEPS) == sorted(model.SETTLE_PULSE_STEPS, reverse=True)
    assert max(model.SETTLE_PULSE_STEPS) < model.WRITE_PULSE_STEPS


def test_write_loss_at_the_largest_step(monkeypatch):
    # A first settling pulse of ten steps (20 mV) pushes a match near the level out of its code,
    # as the three pulses of ten, five and two and a half steps before did
    cell = model.Cell(up=2e-3, down=2e-3, sigma=0.3e-3, spacing=37.125e-3)
    settled = model.write_loss_log10(cell, phases=4)
    monkeypatch.setattr(model, "SETTLE_PULSE_STEPS", (10, 5, 2.5))
    pushed_out = model.write_loss_log10(cell, phases=4)
    assert settled < -100
    assert pushed_out > settled + 50


# Recorded figures of the log-space model

CASES = json.loads((Path(__file__).parent / "cases" / "model_cells.json").read_text())


@pytest.mark.parametrize("case", CASES, ids=[f"{case['function']} {case['log10']:.3f} {case['run']}" for case in CASES])
def test_model_keeps_recorded_figures(case):
    figure = getattr(model, case["function"])(model.Cell(**case["cell"]))
    assert figure == pytest.approx(case["log10"], abs=1e-6)


# Write loss in linear and in log space

@pytest.mark.parametrize("cell, divisions, phases", [
    (model.Cell(up=1.0e-3, down=0.8e-3, sigma=0.45e-3), 40, 4),
    (model.Cell(up=2e-3, down=2e-3, sigma=0.2e-3, spacing=37.125e-3), 40, 4),
    # Up steps five times the down steps keep writing through every step, as the pump mirror fault does
    (model.Cell(up=5e-3, down=0.9e-3, drift=0.2e-6, sigma=1e-3), 10, 1),
])
def test_write_loss_linear_matches_log_space(cell, divisions, phases):
    sequence = model.WriteSequence(cell, divisions=divisions)
    linear = np.log(sequence.losses(phases=phases))
    assert linear == pytest.approx(sequence.log_losses(phases=phases), rel=1e-9)


def test_write_loss_below_the_floor_in_log_space(monkeypatch):
    cell = model.Cell(up=1e-3, down=1e-3, sigma=1.4e-3)
    linear = model.write_loss_log10(cell, phases=4)
    monkeypatch.setattr(model, "LINEAR_FLOOR", 1.0)
    assert model.write_loss_log10(cell, phases=4) == pytest.approx(linear, abs=1e-9)


# Refresh against the transistors, with ties

@pytest.mark.parametrize("up, down", [(1.0e-3, 1.333e-3), (1.333e-3, 1.0e-3)])
@pytest.mark.parametrize("tie_up", [True, False])
def test_refresh_tie_takes_recorded_decision(up, down, tie_up):
    cell = model.Cell(up=up, down=down)
    start = 3 * down + 0.05e-3 if down > up else -(3 * up + 0.05e-3)
    recorded = [start < 0] * 3 + [tie_up]
    positions, borrowed = model.refresh_positions(start, cell, 5, recorded)
    assert borrowed == 1
    assert abs(positions[3]) < model.TIE
    assert positions[4] == pytest.approx(positions[3] + (up if tie_up else -down))


def test_refresh_comparison_in_both_tie_outcomes():
    cell = model.Cell(up=1.333e-3, down=1.0e-3)
    start = -4.0e-3
    steps = [start + 1.333e-3 * frame for frame in range(4)]
    for tie_up in (True, False):
        recorded = [True, True, True, tie_up]
        measured = steps + [steps[-1] + (1.333e-3 if tie_up else -1.0e-3)]
        difference, borrowed = model.compare_refresh([start], [measured], [recorded], [cell])
        assert borrowed == 1
        assert difference == pytest.approx(0.0, abs=1e-9)
    wrong = [True, True, True, False]
    measured = steps + [steps[-1] + 1.333e-3]
    difference, _ = model.compare_refresh([start], [measured], [wrong], [cell])
    assert abs(difference) == pytest.approx((1.333e-3 + 1.0e-3) / 2)


def test_refresh_tie_without_record_fails():
    cell = model.Cell(up=1.0e-3, down=1.0e-3)
    with pytest.raises(model.ModelError):
        model.refresh_positions(2.0e-3, cell, 5, None)


# Missing or garbled block results

def test_parse_reads_block_lines():
    log = "pump 0.300000 up 0.95 down 0.85\nnoise\npump 0.900000 up 0.93 down 0.86\n"
    table = blocks.parse(log, "pump", ["up", "down"], 2)
    assert table.at("down", 0.6) == pytest.approx(0.855)


@pytest.mark.parametrize("log", [
    "",
    "pump 0.300000 up 0.95 down 0.85\n",
    "pump 0.300000 up 0.95 down\npump 0.900000 up 0.93 down 0.86\n",
    "pump 0.300000 up nan down 0.85\npump 0.900000 up 0.93 down 0.86\n",
    "pump 0.900000 up 0.95 down 0.85\npump 0.300000 up 0.93 down 0.86\n",
])
def test_parse_fails_on_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        blocks.parse(log, "pump", ["up", "down"], 2)


def test_table_refuses_voltages_outside_its_range():
    table = blocks.parse("hold 0.3 rate 1.0 farad 1e-12\nhold 1.4 rate 2.0 farad 1e-12\n",
                         "hold", ["rate", "farad"], 2)
    with pytest.raises(MeasurementError):
        table.at("rate", 1.5)


@pytest.mark.parametrize("up, down, sigma", [(0.0, 1e-3, 1e-3), (1e-3, -1e-3, 1e-3), (1e-3, 1e-3, 0.0)])
def test_cell_refuses_bad_parameters(up, down, sigma):
    with pytest.raises(model.ModelError):
        model.slip_log10(model.Cell(up=up, down=down, sigma=sigma))
