"""Model bench: slip and write loss from the blocks at this corner."""

import numpy as np

from . import blocks, model
from .circuit import SimulationError, fail, signoff_environment
from .waveform import MeasurementError

LEVEL_ZERO = 0.3
LEVELS = 32
NOISE_FACTOR = 2.0
SWEEP_FACTORS = [1, 3, 4, 6]
BANK_FRAME = 800e-6
POINTS = 10
FIRST_LEVEL_CLOCKS = 8
CLOCK = 1e-6


def cells_on_levels(steps, holds, sigmas, frame=model.FRAME):
    """Model cells on the 32 levels, with steps and drift interpolated from the block runs."""
    volts = LEVEL_ZERO + model.SPACING * np.arange(LEVELS)
    up = 1e-3 * steps.at("up", volts)
    down = 1e-3 * steps.at("down", volts)
    drift = 1e-3 * holds.at("rate", volts) * frame
    return volts, [model.Cell(up=u, down=d, drift=x, sigma=sigma) for u, d, x, sigma in zip(up, down, drift, sigmas)]


def decision_noise(compare, buffer, ramp):
    """Noise of each level's decision (V rms, an estimate): comparator, buffer and ramp added in power.

    The ramp's current noise is integrated on the ramp capacitor from its
    release to the level's clock edge, with the capacitance that gives the
    trimmed slope of one level a clock at the measured current.
    """
    current, frequency, density = ramp
    capacitance = current * CLOCK / model.SPACING
    comparator = 1e-6 * float(np.max(compare.values["noise"]))
    line = 1e-6 * float(np.max(buffer.values["noise"]))
    ramps = np.array([blocks.integrated_noise(frequency, density, (FIRST_LEVEL_CLOCKS + code) * CLOCK, capacitance)
                      for code in range(LEVELS)])
    return np.sqrt(comparator ** 2 + line ** 2 + ramps ** 2), comparator, line, ramps


def worst_slip(cells):
    """Highest slip probability over the levels, as -log10, and its level."""
    values = [-model.slip_log10(cell) for cell in cells]
    level = int(np.argmin(values))
    return values[level], level


def main():
    try:
        environment = signoff_environment()
        vdd = environment["vdd"]
        top = 1.65 if vdd > 1.9 else 1.4625
        volts = np.linspace(0.25, top, POINTS)
        ends = [LEVEL_ZERO, 0.5 * (LEVEL_ZERO + 1.4625), 1.4625]

        # Simulate the blocks
        steps = blocks.pump_steps(environment, volts)
        holds = blocks.drift(environment, volts)
        compare = blocks.comparator(environment, ends)
        buffer = blocks.buffer_noise(environment, ends)
        ramp = blocks.ramp_noise(environment)

        for index, volt in enumerate(steps.volts):
            print(f"at {volt:.4f} V: up {steps.values['up'][index]:.4f} mV, down {steps.values['down'][index]:.4f} mV, "
                  f"drift {holds.values['rate'][index]:+.3f} mV/s", flush=True)
        for index, volt in enumerate(compare.volts):
            print(f"comparator at {volt:.4f} V: trip {1e3 * (compare.values['trip'][index] - volt):+.3f} mV, "
                  f"gain {compare.values['gain'][index]:.3g}, noise estimate {compare.values['noise'][index]:.1f} uV, "
                  f"delay {compare.values['delay'][index]:.1f} ns", flush=True)

        # The noise of a clocked circuit is only estimated by .noise
        estimates, comparator_noise, line_noise, ramp_noises = decision_noise(compare, buffer, ramp)
        print(f"noise estimates: comparator {1e6 * comparator_noise:.1f} uV, buffer {1e6 * line_noise:.1f} uV, "
              f"ramp {1e6 * ramp_noises[0]:.1f} to {1e6 * ramp_noises[-1]:.1f} uV rms", flush=True)
        print(f"noise_uv = {1e6 * float(np.max(estimates)):.2f}")
        print(f"ramp_noise_uv = {1e6 * ramp_noises[-1]:.2f}")
        print(f"model noise: twice the estimates, {2e6 * estimates[0]:.1f} to {2e6 * estimates[-1]:.1f} uV rms",
              flush=True)

        # Slip per refresh on every level
        level_volts, cells = cells_on_levels(steps, holds, NOISE_FACTOR * estimates)
        slip, level = worst_slip(cells)
        print(f"worst level {level} at {level_volts[level]:.4f} V", flush=True)
        print(f"slip_nlog10 = {slip:.3f}")

        # Slip with the sixteen-cell frame, at the worst level and where the drift is largest
        _, bank_cells = cells_on_levels(steps, holds, NOISE_FACTOR * estimates, frame=BANK_FRAME)
        drifting = int(np.argmax([abs(cell.drift) for cell in bank_cells]))
        bank_slip, bank_level = worst_slip([bank_cells[level], bank_cells[drifting]])
        print(f"sixteen cells: worst of levels {level} and {drifting}", flush=True)
        print(f"slip16_nlog10 = {bank_slip:.3f}")

        # Slip against the noise factor at the worst level
        for factor in SWEEP_FACTORS:
            cell = cells[level]
            scaled = model.Cell(up=cell.up, down=cell.down, drift=cell.drift, sigma=factor * estimates[level])
            print(f"slip_nlog10_x{factor} = {-model.slip_log10(scaled):.3f}")

        # Writes lost for a neighbouring level
        losses = [-model.write_loss_log10(cells[index]) for index in (0, LEVELS - 1)]
        print(f"write_loss_nlog10 = {min(losses):.3f}")

        for index, volt in enumerate(compare.volts):
            print(f"delay_ns = {compare.values['delay'][index]:.2f}")
        for index, volt in enumerate(buffer.volts):
            print(f"buffer noise at {volt:.4f} V: {buffer.values['noise'][index]:.1f} uV rms (estimate)", flush=True)
        print(f"buffer_noise_uv = {float(np.max(buffer.values['noise'])):.2f}")
        print(f"comparator_noise_uv = {float(np.max(compare.values['noise'])):.2f}")
    except (SimulationError, MeasurementError, model.ModelError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
