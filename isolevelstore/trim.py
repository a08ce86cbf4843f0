"""Ramp trim of a whole-circuit bench, from the levels bench's own search."""

import re
from dataclasses import dataclass

import numpy as np

from .circuit import ROOT, SimulationError, simulate
from .measure import LEVELS

DECK = ROOT / "benches" / "levels.sp"


@dataclass
class Trim:
    """Trim code of the ramp and the free ramp's voltage at each level's clock edge."""

    code: int
    levels: np.ndarray


def search_deck(header, netlist):
    """The levels bench set to stop after its trim search and free ramp."""
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith('.include "$ROOT/')]
    if ".csparam search_only=0" not in body:
        raise SimulationError(f"{DECK} has no search_only switch")
    body = [".csparam search_only=1" if line == ".csparam search_only=0" else line for line in body]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def parse(log):
    """Trim code and free-ramp levels from the search's log."""
    codes = re.findall(r"^trim_code = (\d+)\s*$", log, re.MULTILINE)
    levels = {int(index): float(value) * 1e-3 for index, value in
              re.findall(r"^levels: free ramp level (\d+) at ([-+0-9.e]+) mV\s*$", log, re.MULTILINE)}
    if len(codes) != 1:
        raise SimulationError(f"trim search printed {len(codes)} trim codes, not one")
    if sorted(levels) != list(range(LEVELS)):
        raise SimulationError(f"trim search printed {len(levels)} of the {LEVELS} free-ramp levels")
    return Trim(code=int(codes[0]), levels=np.array([levels[index] for index in range(LEVELS)]))


def find(environment, minutes=10):
    """Search the trim at the bench's own corner and sample, in its own folder."""
    folder = environment["folder"] / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(search_deck(environment["header"], environment["netlist"]))
    print(f"trim: searching at {environment['corner']}", flush=True)
    trim = parse(simulate(folder, "trim", minutes))
    print(f"trim: code {trim.code}, levels from {1e3 * trim.levels[0]:.1f} to {1e3 * trim.levels[-1]:.1f} mV",
          flush=True)
    return trim
