"""Parallel transistors merged from an extraction"""

import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.sizes import parse_device  # noqa: E402

SCRIPT = ROOT / "layout" / "reduce.py"
CASES = ROOT / "tests" / "cases" / "reduce"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# Monte Carlo runs of the mismatch deck, and the two-sided level of its F-tests
RUNS = 300
LEVEL = 0.001


def run_reduce(name, tmp_path, python=sys.executable, options=()):
    source = CASES / f"{name}.spice"
    target = tmp_path / f"{name}.spice"
    result = subprocess.run([python, str(SCRIPT), str(source), str(target), *options], capture_output=True,
                            text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    return result, target


def reduced(name, tmp_path):
    """The lines that reduce.py writes for a case, and its devices by name."""
    result, target = run_reduce(name, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    devices = {}
    for number, line in enumerate(lines, 1):
        if line.startswith("X"):
            device = parse_device(line, f"{target}:{number}")
            devices[device.name] = device
    return lines, devices


def junctions(device):
    return {key: device.parameters[key] for key in ("ad", "as", "pd", "ps")}


# Fingers that merge

def test_fingers_merge_into_first(tmp_path):
    lines, devices = reduced("fingers", tmp_path)
    assert list(devices) == ["XM1", "XC1", "XD1", "XM4"]
    merged = devices["XM1"]
    assert merged.nets == ("out", "in", "vss", "vss")
    assert merged.model == "sky130_fd_pr__nfet_01v8"
    assert (merged.w, merged.l) == (1, 2)
    assert (merged.parameters["m"], merged.parameters["mult"]) == (3, 3)


def test_swapped_finger_junctions_on_their_terminals(tmp_path):
    # XM2 has its drain on vss, so its ad joins the merged device's as
    merged = reduced("fingers", tmp_path)[1]["XM1"]
    assert junctions(merged) == pytest.approx({"ad": (0.14 + 0.2 + 0.06) / 3, "as": (0.29 + 0.1 + 0.12) / 3,
                                               "pd": (1.28 + 2.4 + 0.6) / 3, "ps": (2.58 + 1.2 + 1.2) / 3})


def test_shorted_dummies_merge(tmp_path):
    dummy = reduced("fingers", tmp_path)[1]["XD1"]
    assert dummy.nets == ("out", "out", "out", "vss")
    assert (dummy.parameters["m"], dummy.parameters["mult"]) == (3, 3)
    assert junctions(dummy) == pytest.approx({"ad": (0.29 + 0.14 + 0.1) / 3, "as": 4.5 / 3,
                                              "pd": (2.58 + 1.28 + 1) / 3, "ps": 40 / 3})


def test_device_on_one_net_dropped(tmp_path):
    # XE1 has every terminal on vss, so it carries no current and no charge
    lines, devices = reduced("fingers", tmp_path)
    assert "XE1" not in devices
    assert not [line for line in lines if line.startswith("XE1")]


def test_dummies_dropped_on_request(tmp_path):
    # with --dummies, XD1 to XD3 (drain, gate and source on out, bulk on vss) are left out too
    result, target = run_reduce("fingers", tmp_path, options=("--dummies",))
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert not [line for line in lines if line.startswith(("XD", "XE1"))]
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["XM1", "XC1", "XM4"]
    expected = "reduce: fingers, 9 devices into 3 (8 transistors into 2, 4 of them dummies or on one net dropped)"
    assert result.stdout.startswith(expected)


def test_options_with_signals(tmp_path):
    result, target = run_reduce("couplings", tmp_path, options=("--dummies", "--signals", "ramp,vdd"))
    assert result.returncode == 0, result.stderr
    assert "Cw0_a mid vss 2e-16" in target.read_text().splitlines()


@pytest.mark.parametrize("options", [("--dummies", "--dummies"), ("--signals",), ("--other",)])
def test_bad_options_refused(tmp_path, options):
    result, target = run_reduce("fingers", tmp_path, options=options)
    assert result.returncode != 0
    assert "usage: reduce.py" in result.stderr
    assert not target.exists()


def test_merged_device_counts_its_copies(tmp_path):
    # XM1 stands for three fingers, and XM3 has its drain on vss
    merged = reduced("copies", tmp_path)[1]["XM1"]
    assert (merged.parameters["m"], merged.parameters["mult"]) == (5, 5)
    assert junctions(merged) == pytest.approx({"ad": (3 * 0.1 + 0.3 + 0.6) / 5, "as": (3 * 0.2 + 0.4 + 0.5) / 5,
                                               "pd": (3 * 1 + 3 + 6) / 5, "ps": (3 * 2 + 4 + 5) / 5})


def test_progress_line(tmp_path):
    result, _ = run_reduce("fingers", tmp_path)
    assert result.stdout.startswith("reduce: fingers, 9 devices into 4 (8 transistors into 3, 1 of them on one net dropped)")


# Couplings between static nets

def test_static_coupling_split_to_vss(tmp_path):
    # mid and trim hold their levels, ramp and vdd are listed as signals
    result, target = run_reduce("couplings", tmp_path, options=("--signals", "ramp,vdd"))
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert "Cw0_a mid vss 2e-16" in lines and "Cw0_b trim vss 2e-16" in lines
    assert not [line for line in lines if line.startswith("Cw0 ")]
    for kept in ("Cw1 mid ramp 3e-16", "Cw2 mid vss 4e-16", "Cw3 trim vdd 5e-16"):
        assert kept in lines
    assert "1 couplings between static nets split to vss" in result.stdout


def test_couplings_kept_without_signals(tmp_path):
    lines = reduced("couplings", tmp_path)[0]
    assert "Cw0 mid trim 2e-16" in lines


# Lines that are kept

def test_other_lines_kept_in_order(tmp_path):
    lines = reduced("fingers", tmp_path)[0]
    source = (CASES / "fingers.spice").read_text().splitlines()
    kept = [line for line in source if not re.match(r"X[MDE]|\+", line)]
    assert [line for line in lines if not re.match(r"X[MD]", line)] == kept
    assert lines[-1] == ".ends cell"


def test_single_device_unchanged(tmp_path):
    lines = reduced("fingers", tmp_path)[0]
    assert "XM4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1" in lines


def test_devices_that_differ_stay_apart(tmp_path):
    lines = reduced("apart", tmp_path)[0]
    assert lines == (CASES / "apart.spice").read_text().splitlines()


@pytest.mark.parametrize("python", ["python3", "/opt/eda/bin/python3"])
def test_runs_under_other_pythons(tmp_path, python):
    assert shutil.which(python), f"{python} is not installed"
    expected = "\n".join(reduced("fingers", tmp_path)[0]) + "\n"
    result, target = run_reduce("fingers", tmp_path, python)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == expected


# Netlists that must stop the script

@pytest.mark.parametrize("name, line, message", [
    ("garbled", 4, r"ad=\{0.14\} is not a key and a plain number"),
    ("truncated", 4, r"as= is not a key and a plain number"),
    ("three_nets", 4, r"XM2 has 3 nets, but a transistor has 4"),
    ("bad_capacitor", 4, r"can't parse 'Cw0 out vss' as a capacitor between two nets"),
    ("no_ends", 4, r"the file ends inside subcircuit cell, with no .ends"),
    ("stray_continuation", 5, r"a continuation line that follows no statement"),
    ("shared_draw", 3, r"XM1 has m=2 and mult=1, which is no whole count of fingers"),
])
def test_broken_netlist_fails(tmp_path, name, line, message):
    result, target = run_reduce(name, tmp_path)
    assert result.returncode != 0
    assert re.search(re.escape(f"{CASES / name}.spice:{line}: ") + ".*" + message, result.stderr)
    assert not target.exists()


# Mismatch of the merged device against its fingers

MISMATCH_DECK = """\
* Drain current of eight fingers, their merged device, and eight copies under one draw
.lib {library} tt_mm
.include {fingers}
.include merged.spice
.include shared.spice
vg g 0 0.7
vfingers dfingers 0 0.9
vmerged dmerged 0 0.9
vshared dshared 0 0.9
xfingers dfingers g 0 0 fingers
xmerged dmerged g 0 0 merged
xshared dshared g 0 0 shared
.control
set num_threads=1
set numdgt=12
let run = 1
while run <= {runs}
  setseed $&run
  reset
  op
  let ifingers = -i(vfingers)
  let imerged = -i(vmerged)
  let ishared = -i(vshared)
  print ifingers imerged ishared
  let run = run + 1
end
quit
.endc
.end
"""


def renamed(text, name):
    return re.sub(r"^(\.subckt|\.ends) fingers", rf"\1 {name}", text, flags=re.MULTILINE)


def test_merged_mismatch_matches_fingers(tmp_path):
    # Each run draws afresh after setseed and reset, with seeds from 1 because ngspice ignores
    # a seed of 0. The 300 runs take about 15 s.
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"

    # reduce the fingers, and keep a copy with its copies under one draw
    result, target = run_reduce("eight_fingers", tmp_path)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "m=8 mult=8" in text
    (tmp_path / "merged.spice").write_text(renamed(text, "merged"))
    (tmp_path / "shared.spice").write_text(renamed(text, "shared").replace("mult=8", "mult=1"))

    # simulate the three arms over every seed
    deck = tmp_path / "mismatch.sp"
    deck.write_text(MISMATCH_DECK.format(library=LIBRARY, fingers=CASES / "eight_fingers.spice", runs=RUNS))
    print(f"simulating {RUNS} mismatch draws")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    currents = {"fingers": [], "merged": [], "shared": []}
    for name, value in re.findall(r"^i(fingers|merged|shared) = (\S+)$", run.stdout, re.MULTILINE):
        currents[name].append(float(value))
    counts = [len(arm) for arm in currents.values()]
    assert run.returncode == 0 and counts == [RUNS] * 3, run.stdout[-2000:] + run.stderr[-2000:]
    fingers, merged, shared = currents.values()

    # require a fresh draw in every run
    for arm in (fingers, merged, shared):
        assert len(set(arm)) == RUNS

    # compare the means and the variances with their sampling bounds
    spread = {name: statistics.stdev(arm) for name, arm in currents.items()}
    mean_fingers, mean_merged = statistics.mean(fingers), statistics.mean(merged)
    print(f"mean {mean_fingers:.4e} A over the fingers, {mean_merged:.4e} A merged; "
          + ", ".join(f"{name} sigma {value:.3e} A" for name, value in spread.items()))
    error = ((spread["fingers"] ** 2 + spread["merged"] ** 2) / RUNS) ** 0.5
    assert abs(mean_merged - mean_fingers) < 4 * error
    low, high = stats.f.ppf([LEVEL / 2, 1 - LEVEL / 2], RUNS - 1, RUNS - 1)
    assert low < (spread["merged"] / spread["fingers"]) ** 2 < high

    # show that the test can tell, since copies under one draw spread sqrt(8) times wider
    ratio = (spread["shared"] / spread["fingers"]) ** 2
    assert ratio > high
    assert low < ratio / 8 < high
