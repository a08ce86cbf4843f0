"""Logic bench: the sequencer against its reference model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import threading
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SEQUENCER = [RTL / "sequencer.sv", RTL / "clock_gate.sv"]
BENCH_SOURCES = [*SEQUENCER, RTL / "bench" / "reference.sv", RTL / "bench" / "stand_in.sv", RTL / "bench" / "bench.sv"]
RESET_SOURCES = [*SEQUENCER, RTL / "bench" / "stand_in.sv", RTL / "bench" / "reset.sv"]
SIZES = (4, 16)
TIMEOUT_S = 1800

CASES = ("comparator_edges", "early_cmp", "extra_pulse", "largest_step", "write_latch", "write_busy",
         "full_range_write", "unreachable_write", "refresh_gap", "same_code", "write_from_vdd",
         "reset_mid_frame", "first_frame", "line_refresh", "line_write", "confirm_same", "false_match",
         "line_confirm", "line_rising", "line_off_refresh", "line_off_write", "line_write_latency", "random")

CASE_LINE = re.compile(r"^case (\w+): (?:(pass)|FAIL \((\d+) mismatches, (\d+) failed checks\))$")


class LogicError(Exception):
    """A bench that could not be built or run, or whose output could not be read."""


@dataclass
class BenchResult:
    cells: int
    cases: dict = field(default_factory=dict)
    mismatches: int = 0
    failed_checks: int = 0
    refresh_gap_us: float = 0.0

    @property
    def failures(self):
        return self.mismatches + self.failed_checks


def one_match(pattern, text, what):
    """The single line of text that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {what}, expected 1")
    return found[0]


def parse_bench(text, cells):
    """Case results, totals and refresh gap from the output of one bench run."""
    if "timed out" in text:
        raise LogicError(f"the {cells}-cell bench timed out")
    size = int(one_match(r"^bench with (\d+) cells", text, "bench start"))
    if size != cells:
        raise LogicError(f"bench ran with {size} cells, expected {cells}")
    one_match(r"^(bench finished) at", text, "bench end")

    result = BenchResult(cells)
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            name, passed, mismatches, checks = match.groups()
            if name in result.cases:
                raise LogicError(f"case {name} reported twice")
            result.cases[name] = (0, 0) if passed else (int(mismatches), int(checks))
    missing = [name for name in CASES if name not in result.cases]
    if missing:
        raise LogicError(f"no result for case {', '.join(missing)} with {cells} cells")
    unknown = [name for name in result.cases if name not in CASES]
    if unknown:
        raise LogicError(f"unexpected case {', '.join(unknown)} with {cells} cells")

    result.mismatches = int(one_match(r"^mismatches: (\d+)$", text, "mismatch total"))
    result.failed_checks = int(one_match(r"^failed checks: (\d+)$", text, "failed check total"))
    if result.mismatches != sum(counts[0] for counts in result.cases.values()):
        raise LogicError("mismatch total differs from the sum over the cases")
    if result.failed_checks != sum(counts[1] for counts in result.cases.values()):
        raise LogicError("failed check total differs from the sum over the cases")

    gap = one_match(rf"^  refresh gap for {cells} cells: ([0-9.]+) us$", text, "refresh gap")
    result.refresh_gap_us = float(gap)
    return result


def parse_reset(text, cells):
    """Count of unknown output bits from the output of one reset test."""
    size = int(one_match(r"^reset test with (\d+) cells", text, "reset test start"))
    if size != cells:
        raise LogicError(f"reset test ran with {size} cells, expected {cells}")
    unknowns, samples = one_match(r"^reset test: (\d+) unknown output bits in (\d+) samples$", text,
                                  "reset test count")
    if int(samples) == 0:
        raise LogicError("reset test took no samples")
    one_match(r"^(reset test finished) at", text, "reset test end")
    return int(unknowns)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def compile_bench(folder, top, cells, sources, name):
    """Build one testbench with Icarus, for a number of cells."""
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-P", f"{top}.Cells={cells}",
               "-o", str(image)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  iverilog: {line}", flush=True)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on the {name} testbench")
    return image


def simulate(folder, image, name):
    """Run a compiled testbench, echoing its output, and keep its log."""
    started = clock.time()
    lines = []
    with subprocess.Popen([tool("vvp"), "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as process:
        # Kill a run that hangs without printing, which the read loop alone would wait on
        watchdog = threading.Timer(TIMEOUT_S, process.kill)
        watchdog.start()
        try:
            for line in process.stdout:
                lines.append(line.rstrip("\n"))
                print(f"  {lines[-1]}", flush=True)
            process.wait()
        finally:
            watchdog.cancel()
    text = "\n".join(lines) + "\n"
    (folder / f"{name}.log").write_text(text)
    if clock.time() - started >= TIMEOUT_S:
        raise LogicError(f"{name} ran past {TIMEOUT_S} s")
    if process.returncode != 0:
        raise LogicError(f"vvp exited with {process.returncode} on {name}")
    print(f"{name}: {clock.time() - started:.1f} s", flush=True)
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = 0
        unknowns = 0
        gaps = {}
        version = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True).stdout.splitlines()
        print(version[0] if version else "iverilog gave no version", flush=True)
        for cells in SIZES:
            print(f"sequencer bench, {cells} cells", flush=True)
            image = compile_bench(folder, "bench", cells, BENCH_SOURCES, f"bench{cells}")
            result = parse_bench(simulate(folder, image, f"bench{cells}"), cells)
            failures += result.failures
            gaps[cells] = result.refresh_gap_us

            print(f"reset test, {cells} cells", flush=True)
            image = compile_bench(folder, "reset_test", cells, RESET_SOURCES, f"reset{cells}")
            unknowns += parse_reset(simulate(folder, image, f"reset{cells}"), cells)

        for cells, gap in gaps.items():
            print(f"refresh_gap_{cells}_cells_us = {gap:.1f}")
        print(f"failures = {failures}")
        print(f"reset_unknowns = {unknowns}")
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
