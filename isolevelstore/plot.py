"""Plot of the four cells converging on their levels in the refresh bench."""

import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def simulated_as(netlist):
    """Blocks of a bench's cell netlist that ran extracted, and those that ran from their schematics."""
    extracted, schematic = [], []
    label = ""
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("*"):
            label = line.lstrip("*").strip()
        elif len(fields) > 1 and fields[0].lower() == ".subckt":
            name = label.split(",")[0].strip()
            if name == fields[1]:
                (extracted if "extracted" in label else schematic).append(name)
    if not extracted and not schematic:
        raise ValueError("the cell netlist names no block")
    return extracted, schematic


def subtitle(netlist):
    extracted, schematic = simulated_as(netlist)
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " from schematics")
    return textwrap.fill("; ".join(parts), 90)


def main(folder, output):
    folder = Path(folder)
    record_path = folder / "decisions.json"
    netlist_path = folder / "cells.spice"
    for path in (record_path, netlist_path):
        if not path.is_file():
            sys.exit(f"error: {path} is missing: run the refresh bench first")
    record = json.loads(record_path.read_text())
    try:
        simulated = subtitle(netlist_path.read_text())
    except ValueError as error:
        sys.exit(f"error: {netlist_path}: {error}")

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for cell, code in enumerate(record["codes"]):
        errors = [decision["error_mv"] for decision in record["decisions"] if decision["cell"] == cell]
        axes.plot(range(1, len(errors) + 1), errors, marker="o", label=f"cell {cell}, code {code}")

    # Mark the specification's window after four frames
    axes.axhspan(-2.5, 2.5, color="0.9", zorder=0, label="within 2.5 mV")
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlabel("frame")
    axes.set_ylabel("distance from level (mV)")
    axes.set_title(f"Refresh from 4 mV off, corner {record['corner']}\n{simulated}", fontsize=8)
    axes.set_xticks(range(1, 6))
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot written to {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
