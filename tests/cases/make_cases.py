"""Synthetic waveforms for the measurement tests."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isolevelstore.waveform import write_table  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 1.8
SLOPE = 37.5e-3 / 1e-6
PERIOD = 1e-6

# cell, code and distance above the level's stable point, one slot each
QUANTIZER_SLOTS = [(0, 0, 4.0e-3), (1, 11, -4.0e-3), (2, 20, 2.5e-3), (3, 31, -1.0e-3)]


def logic(time, edges):
    """A 0/1 waveform with 1 ns edges, high between each pair of times in edges."""
    value = np.zeros_like(time)
    for start, stop in zip(edges[::2], edges[1::2]):
        value += np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - stop) / 1e-9, 0, 1)
    return VDD * value


def quantizer_case():
    """Four slots of the shared quantizer with known cells, codes and errors."""
    slot = 50 * PERIOD
    span = len(QUANTIZER_SLOTS) * slot

    clock_edges = []
    for cycle in range(int(span / PERIOD)):
        clock_edges += [(cycle + 0.5) * PERIOD, (cycle + 1.0) * PERIOD]

    reset_edges = [0.0]
    compare_edges = []
    ramp_windows = []
    selects = {f"sel{cell}": [] for cell in range(4)}
    for index, (cell, code, error) in enumerate(QUANTIZER_SLOTS):
        base = index * slot
        ramp_start = base + 4.5 * PERIOD + 0.5e-9
        ramp_stop = base + 45.5 * PERIOD + 0.5e-9
        reset_edges += [ramp_start, ramp_stop]
        ramp_windows.append((ramp_start, ramp_stop))
        selects[f"sel{cell}"] += [base + 0.6 * PERIOD, base + 49.9 * PERIOD]

        # Trip where the ramp passes the level's edge voltage plus the error
        level_time = base + (4.5 + 8 + code) * PERIOD
        trip = level_time + error / SLOPE
        compare_edges += [trip, ramp_stop + 0.2e-6]
    reset_edges.append(span + 1.0)

    # Sample sparsely, with a point at each corner of every edge
    corners = np.array(clock_edges + reset_edges[:-1] + compare_edges + sum(selects.values(), []))
    time = np.unique(np.concatenate([np.arange(0, span, 250e-9), corners, corners + 1e-9]))
    time = time[time < span]

    ramp = np.zeros_like(time)
    for ramp_start, ramp_stop in ramp_windows:
        inside = (time >= ramp_start) & (time < ramp_stop)
        ramp[inside] = SLOPE * (time[inside] - ramp_start)

    columns = {"time": time, "clk": logic(time, clock_edges), "ramp_reset": logic(time, reset_edges),
               "cmp": logic(time, compare_edges)}
    for name, edges in selects.items():
        columns[name] = logic(time, edges)
    columns["ramp"] = ramp
    return columns


def pump_case(first, second):
    """A held store voltage stepped by two pulses of known size, in the given order."""
    time = np.arange(0, 40e-6, 100e-9)
    store = np.full_like(time, 0.9)
    columns = {"time": time, "inc": np.zeros_like(time), "dec": np.zeros_like(time)}
    for (line, step), start in zip((first, second), (5e-6, 25e-6)):
        stop = start + 8e-6
        fraction = np.clip((time - start) / (stop - start), 0, 1)
        store += step * fraction
        columns[line] = columns[line] + logic(time, [start, stop])
    columns["store"] = store
    return columns


def droop_case():
    """100 fA leaking out of 1 pF for 10 ms."""
    time = np.linspace(0, 10e-3, 201)
    return {"time": time, "store": 1.0 - 100e-15 / 1e-12 * time}


def powerup_case():
    """Two frames of pump pulses: cells 0 and 1 pulsed up, cell 2 down, cell 3 up then missing."""
    frame = 200e-6
    time = np.arange(0, 2 * frame + 20e-6, 0.5e-6)
    plan = {("inc", 0): [0, 1], ("inc", 1): [0, 1], ("dec", 2): [0, 1], ("inc", 3): [0]}
    columns = {"time": time}
    for line in ("inc", "dec"):
        for cell in range(4):
            edges = []
            for index in plan.get((line, cell), []):
                start = index * frame + (cell * 50 + 46) * 1e-6
                edges += [start, start + 8e-6]
            columns[f"{line}{cell}"] = logic(time, edges)
    return columns


def trim_log(levels_mv, codes):
    """The lines of a trim search's log that the whole-circuit benches read."""
    lines = ["levels: trim code 64, level spacing 36.2 mV", "level24_untrimmed_mv = 1170.0"]
    lines += [f"trim_code = {code}" for code in codes]
    lines += ["levels: free ramp"]
    lines += [f"levels: free ramp level {index} at {value:.3f} mV" for index, value in enumerate(levels_mv)]
    return "\n".join(lines) + "\n"


def main(folder=HERE):
    folder = Path(folder)
    write_table(folder / "quantizer.txt", quantizer_case())
    write_table(folder / "steps_up_first.txt", pump_case(("inc", 1.2e-3), ("dec", -0.8e-3)))
    write_table(folder / "steps_down_first.txt", pump_case(("dec", -0.8e-3), ("inc", 1.2e-3)))
    write_table(folder / "droop.txt", droop_case())
    write_table(folder / "powerup.txt", powerup_case())

    # Trim searches: a good one, one with two codes and one that lost a level
    levels = [300.0 + 37.5 * index for index in range(32)]
    (folder / "trim_search.log").write_text(trim_log(levels, [71]))
    (folder / "trim_two_codes.log").write_text(trim_log(levels, [71, 72]))
    (folder / "trim_lost_level.log").write_text(trim_log(levels[:17] + levels[18:], [71]))

    # Damage a good file in the ways a killed run does
    good = (folder / "droop.txt").read_text().splitlines()
    (folder / "empty.txt").write_text("")
    (folder / "header_only.txt").write_text(good[0] + "\n")
    (folder / "truncated.txt").write_text("\n".join(good[:50]) + "\n" + good[50][:20])
    (folder / "garbled.txt").write_text("\n".join(good[:10] + [good[10].replace("e-", "x-")] + good[11:20]) + "\n")
    print("cases written to", folder)


if __name__ == "__main__":
    main(*sys.argv[1:])
