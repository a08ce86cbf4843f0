"""Datasheet plots from the run folders of a signoff run."""

import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .waveform import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = (6.0, 3.6)
DPI = 100


class DataError(Exception):
    """A run folder that lacks what a plot needs."""


def log_text(spec, bench, folder, name):
    path = Path(spec) / bench / folder / name
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text()


def matches(pattern, text, where, least=1):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) < least:
        raise DataError(f"{where}: {len(found)} lines match, {least} needed")
    return found


# Readers of the benches' logs

def levels(spec, corner):
    """Stable level voltages (V) against code, from the levels bench."""
    text = log_text(spec, "levels", corner, "run.log")
    found = matches(rf"^levels: level (\d+) at ({NUMBER}) mV, delay", text, f"levels {corner}", 32)
    values = {int(code): 1e-3 * float(volts) for code, volts in found}
    if sorted(values) != list(range(32)):
        raise DataError(f"levels {corner}: codes {sorted(values)} are not 0 to 31")
    return np.array([values[code] for code in range(32)])


def following(text, start, value, count, where, heads=1):
    """Rows of a start line's heads numbers and the count values printed after it."""
    rows = []
    for line in text.splitlines():
        head = re.match(start, line)
        if head:
            rows.append([float(head.group(index)) for index in range(1, heads + 1)])
            continue
        figure = re.match(value, line)
        if figure:
            if not rows or len(rows[-1]) == heads + count:
                raise DataError(f"{where}: a value without its sweep point")
            rows[-1].append(float(figure.group(1)))
    if not rows or any(len(row) != heads + count for row in rows):
        raise DataError(f"{where}: sweep points without {count} values each")
    return np.array(rows)


def steps(spec, corner):
    """Cell voltage (V) and up and down steps (mV), from the pump bench."""
    text = log_text(spec, "pump", corner, "run.log")
    table = following(text, rf"^level ({NUMBER}) V$", rf"^step_mv = ({NUMBER})$", 2, f"pump {corner}")
    return table[:, 0], table[:, 1], table[:, 2]


def droop(spec, corner):
    """Cell voltage (V) and signed drift (mV/s, positive upward) at 70 C, from the hold bench."""
    text = log_text(spec, "hold", f"{corner}_temp_70", "run.log")
    found = matches(rf"^level ({NUMBER}) V: leakage ({NUMBER}) fA into ({NUMBER}) pF", text, f"hold {corner}")
    table = np.array(found, dtype=float)
    return table[:, 0], table[:, 1] / table[:, 2]


def margins(spec, corner, state):
    """Output voltage (V) and phase margin (degrees) with the line switch on (1) or in hold (0), from the loop bench."""
    text = log_text(spec, "loop", corner, "run.log")
    table = following(text, rf"^loop at ({NUMBER}) V, line switch state ([01]) \(1 on, 0 hold\)$",
                      rf"^pm_deg = ({NUMBER})$", 1, f"loop {corner}", heads=2)
    chosen = table[table[:, 1] == state]
    if len(chosen) == 0:
        raise DataError(f"loop {corner}: no sweep with the line switch in state {state}")
    return chosen[:, 0], chosen[:, 2]


def curves(path, scale):
    """Column names and rows of a table that ngspice's wrdata wrote with one scale."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise DataError(f"{path}: no header of {scale} and curves")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise DataError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise DataError(f"{path}: rows do not match the header's {len(names)} columns")
    return names, table


def rejection(spec, corner):
    """Frequency (Hz) and the buffer's least supply rejection (dB) over its outputs and loads, from the psrr bench."""
    _, table = curves(Path(spec) / "psrr" / corner / "psrr_curve.txt", "frequency")
    return table[:, 0], table[:, 1:].min(axis=1)


def switch_on(spec, corner, name):
    """Time (s) and the pin, inner node and gate_n (V) of a line switch-on at 1.2 V, from the clamp bench."""
    names, table = curves(Path(spec) / "clamp" / f"{corner}_switch_on_1" / name, "time")
    wanted = ["pin_v", "inner_v", "gate_n_v"]
    if any(column not in names for column in wanted):
        raise DataError(f"clamp {corner} {name}: columns {names}, expected {wanted}")
    return table[:, 0], {column: table[:, names.index(column)] for column in wanted}


def convergence(spec, corner):
    """Each cell's distance from its level (mV) in every frame, transistors and model."""
    text = log_text(spec, "refresh", corner, "command.log")
    measured = matches(r"^cell (\d) errors: (.*) mV$", text, f"refresh {corner}", 4)
    modelled = matches(r"^cell (\d) model: (.*) mV$", text, f"refresh {corner}", 4)
    return ({int(cell): [float(value) for value in row.split()] for cell, row in measured},
            {int(cell): [float(value) for value in row.split()] for cell, row in modelled})


def slips(spec, corner):
    """Noise factor and slip probability per refresh (-log10), from the model bench."""
    text = log_text(spec, "model", corner, "command.log")
    points = [(2.0, float(value)) for value in matches(rf"^slip_nlog10 = ({NUMBER})$", text, f"model {corner}")]
    points += [(float(factor), float(value))
               for factor, value in matches(rf"^slip_nlog10_x(\d+) = ({NUMBER})$", text, f"model {corner}", 4)]
    return np.array(sorted(points))


# Plots

def trim_currents(spec, corner):
    """Charging current (nA) at every trim code 0 to 127, from the trim bench."""
    text = log_text(spec, "trim", corner, "run.log")
    found = matches(rf"^trim: code (\d+) at ({NUMBER}) nA$", text, f"trim {corner}", 128)
    values = {int(code): float(current) for code, current in found}
    if sorted(values) != list(range(128)):
        raise DataError(f"trim {corner}: codes {sorted(values)[:3]}... are not 0 to 127")
    return np.array([values[code] for code in range(128)])


def best_fit_residual(volts):
    codes = np.arange(len(volts))
    slope, offset = np.polyfit(codes, volts, 1)
    return volts - (offset + slope * codes)


def save(figure, folder, name, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    path = Path(folder) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path}", flush=True)


def plot_levels(spec, folder, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        volts = levels(spec, corner)
        left.plot(np.arange(32), volts, marker=".", label=corner)
        right.plot(np.arange(32), 1e3 * best_fit_residual(volts), marker=".", label=corner)
    left.set_xlabel("code")
    left.set_ylabel("stable level (V)")
    right.set_xlabel("code")
    right.set_ylabel("distance from best-fit line (mV)")
    right.axhspan(-9, 9, color="0.92", zorder=0)
    left.legend(fontsize=7)
    figure.suptitle("Levels after trim, drawn blocks extracted", fontsize=9)
    save(figure, folder, "levels.png", run)


def plot_trim(spec, folder, run):
    # The trim bench runs in the ramp's own configuration, whose spec folder lies beside the memory's.
    trim_spec = Path(spec).parent.parent / "ramp" / "spec"
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner in CORNERS:
        current = trim_currents(trim_spec, corner)
        mean_step = (current[-1] - current[0]) / 127
        left.plot(np.arange(128), current, label=corner)
        right.plot(np.arange(1, 128), np.diff(current) / mean_step, marker=".", markersize=2, linewidth=0.6,
                   label=corner)
    left.set_xlabel("trim code")
    left.set_ylabel("charging current (nA)")
    right.set_xlabel("trim code")
    right.set_ylabel("step over the mean step")
    right.axhline(0, color="0.5", linewidth=0.6)
    right.axhspan(0, 1.5, color="0.94", zorder=0)
    left.legend(fontsize=7)
    figure.suptitle("Ramp current against trim code, ramp at 0.9 V, drawn ramp extracted", fontsize=9)
    save(figure, folder, "trim.png", run)


def plot_steps(spec, folder, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        volts, up, down = steps(spec, corner)
        color = f"C{index}"
        axes.plot(volts, up, color=color, label=f"{corner} up")
        axes.plot(volts, down, color=color, linestyle="--", label=f"{corner} down")
    axes.axhspan(0.5, 2.0, color="0.94", zorder=0)
    axes.set_xlabel("cell voltage (V)")
    axes.set_ylabel("step (mV)")
    axes.set_title("Pump step of one 8 us pulse, drawn blocks extracted", fontsize=9)
    axes.legend(fontsize=6, ncol=5)
    save(figure, folder, "steps.png", run)


def plot_curves(spec, folder, run, reader, name, labels, mark=None, logarithmic=False, log_x=False):
    """One curve a corner, from a reader that gives x and y, with an optional limit line.

    logarithmic draws y on a log scale, log_x draws x on one.
    """
    xlabel, ylabel, title = labels
    figure, axes = plt.subplots(figsize=SIZE)
    draw = axes.semilogy if logarithmic else axes.semilogx if log_x else axes.plot
    for corner in CORNERS:
        x, y = reader(spec, corner)
        draw(x, y, marker=".", label=corner)
    if mark is not None:
        axes.axhline(mark, color="0.4", linewidth=0.8, linestyle=":")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    save(figure, folder, name, run)


def plot_droop(spec, folder, run):
    plot_curves(spec, folder, run, droop, "droop.png",
                ("cell voltage (V)", "drift at 70 C (mV/s, up positive)", "Hold drift at 70 C, drawn blocks extracted"),
                mark=0)


def plot_margins(spec, folder, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        for state, style, label in ((1, "-", corner), (0, "--", None)):
            x, y = margins(spec, corner, state)
            axes.plot(x, y, marker=".", linestyle=style, color=f"C{index}", label=label)
    axes.axhline(55, color="0.4", linewidth=0.8, linestyle=":")
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("phase margin (degrees)")
    axes.set_title("Buffer loop into the mux and 20 pF (solid) or with the line in hold (dashed), drawn blocks extracted",
                   fontsize=8)
    axes.legend(fontsize=7)
    save(figure, folder, "phase_margin.png", run)


def plot_rejection(spec, folder, run):
    plot_curves(spec, folder, run, rejection, "supply_rejection.png",
                ("supply frequency (Hz)", "rejection (dB)",
                 "Buffer supply rejection, least of 0.3, 0.9 and 1.4 V, with and without 20 pF"),
                mark=20, log_x=True)


def plot_switch_on(spec, folder, run, corner="ff"):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    cases = (("direct_on.txt", "switch closed straight onto the pin"),
             ("switch_on.txt", "soft path for a frame, then the switch"))
    for panel, (name, title) in zip(axes, cases):
        time, nodes = switch_on(spec, corner, name)
        for column, label in (("pin_v", "pin"), ("inner_v", "inner node"), ("gate_n_v", "buffer gate_n")):
            panel.plot(1e6 * time, nodes[column], label=label)
        panel.axhline(0, color="0.4", linewidth=0.8, linestyle=":")
        panel.set_xlim(0, 250)
        panel.set_xlabel("time (us)")
        panel.set_title(title, fontsize=8)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Line coming up onto a 20 pF pin at 0 V with the cell at 1.2 V, {corner}", fontsize=9)
    save(figure, folder, "switch_on.png", run)


def plot_slips(spec, folder, run):
    def reader(spec, corner):
        points = slips(spec, corner)
        return points[:, 0], points[:, 1]

    plot_curves(spec, folder, run, reader, "slip.png",
                ("comparator, buffer and ramp noise over their .noise estimates", "-log10 slip probability per refresh",
                 "Slip at the worst level, error model (noise an estimate)"), mark=9, logarithmic=True)


def plot_convergence(spec, folder, run):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(SIZE[0] * 1.6, SIZE[1]), sharey=True)
    for panel, corner in zip(axes, CORNERS):
        measured, modelled = convergence(spec, corner)
        for cell in sorted(measured):
            frames = np.arange(1, len(measured[cell]) + 1)
            panel.plot(frames, measured[cell], marker="o", markersize=3, color=f"C{cell}")
            panel.plot(frames, modelled[cell], linestyle=":", color=f"C{cell}")
        panel.axhspan(-2.5, 2.5, color="0.92", zorder=0)
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("frame")
    axes[0].set_ylabel("distance from level (mV)")
    figure.suptitle("Refresh from 4 mV off: transistors (dots) and model (dotted)", fontsize=9)
    save(figure, folder, "refresh.png", run)


def summary(spec):
    """Least and greatest value of every row, over the corners and over the mismatch samples."""
    path = Path(spec) / "values.csv"
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DataError(f"{path}: unreadable record {record}") from None
            kind = "samples" if "sample" in record["where"] else "corners"
            rows.setdefault((record["row"], kind, record["unit"], record["netlist"]), []).append(value)
    if not rows:
        raise DataError(f"{path} holds no values")
    print("| row | over | least | greatest | unit | netlist |")
    print("|---|---|---|---|---|---|")
    for (row, kind, unit, netlist), values in rows.items():
        print(f"| {row} | {kind} | {min(values):.4g} | {max(values):.4g} | {unit} | {netlist} |")


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python -m isolevelstore.datasheet SPEC_FOLDER OUTPUT_FOLDER RUN_NAME")
    spec, folder, run = arguments
    if not Path(spec).is_dir():
        sys.exit(f"error: there is no run folder {spec} to draw from: run make check first")
    if not (Path(spec) / "values.csv").is_file():
        sys.exit(f"error: {spec} holds no values.csv, so it is not the spec folder of a signoff run")
    try:
        for plot in (plot_levels, plot_trim, plot_steps, plot_droop, plot_margins, plot_rejection, plot_convergence, plot_slips,
                     plot_switch_on):
            plot(spec, folder, run)
        summary(spec)
    except (DataError, MeasurementError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
