"""Reading the output of the logic bench and its reset test."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import logic  # noqa: E402
from isolevelstore.logic import LogicError  # noqa: E402


def bench_output(cells=4, results=None, gap=1890.0, finished=True):
    """Output of a bench run in the testbench's own format, every case passing unless results says otherwise."""
    results = results or {}
    lines = [f"bench with {cells} cells, seed 20240611"]
    for name in logic.CASES:
        lines.append(f"case {name}")
        if name == "refresh_gap":
            lines.append(f"  refresh gap for {cells} cells: {gap:.1f} us")
        mismatches, checks = results.get(name, (0, 0))
        if mismatches or checks:
            lines.append(f"case {name}: FAIL ({mismatches} mismatches, {checks} failed checks)")
        else:
            lines.append(f"case {name}: pass")
    lines.append(f"mismatches: {sum(counts[0] for counts in results.values())}")
    lines.append(f"failed checks: {sum(counts[1] for counts in results.values())}")
    lines.append(f"longest refresh gap: {gap:.1f} us")
    if finished:
        lines.append("bench finished at 501.5 ms")
    return "\n".join(lines) + "\n"


def reset_output(cells=16, unknowns=0, samples=20623):
    return (f"reset test with {cells} cells\n"
            "  reset released at 9.20 us\n"
            f"reset test: {unknowns} unknown output bits in {samples} samples\n"
            "reset test finished at 10.3 ms\n")


def test_passing_run_is_read():
    result = logic.parse_bench(bench_output(), 4)
    assert len(result.cases) == len(logic.CASES)
    assert result.failures == 0
    assert result.refresh_gap_us == pytest.approx(1890.0)


@pytest.mark.parametrize("first, second", [((3, 0), (0, 2)), ((0, 2), (3, 0))])
def test_failed_cases_add_up(first, second):
    text = bench_output(16, {"early_cmp": first, "random": second}, gap=1970.0)
    result = logic.parse_bench(text, 16)
    assert result.mismatches == 3
    assert result.failed_checks == 2
    assert result.failures == 5
    assert result.cases["early_cmp"] == first
    assert result.refresh_gap_us == pytest.approx(1970.0)


def test_cases_match_the_bench():
    started = re.findall(r'start_case\("(\w+)"\)', (ROOT / "rtl" / "bench" / "bench.sv").read_text())
    assert sorted(started) == sorted(logic.CASES)
    assert len(set(started)) == len(started)


@pytest.mark.parametrize("name", ["line_refresh", "line_write", "line_confirm", "line_rising", "line_off_refresh",
                                  "line_off_write", "line_write_latency"])
def test_failed_line_case_is_read(name):
    result = logic.parse_bench(bench_output(4, {name: (2, 5)}), 4)
    assert result.cases[name] == (2, 5)
    assert result.failures == 7


def test_missing_case_fails():
    text = bench_output().replace("case same_code: pass\n", "")
    with pytest.raises(LogicError, match="same_code"):
        logic.parse_bench(text, 4)


def test_case_reported_twice_fails():
    text = bench_output().replace("case random: pass\n", "case random: pass\ncase random: pass\n")
    with pytest.raises(LogicError, match="twice"):
        logic.parse_bench(text, 4)


def test_totals_that_differ_from_the_cases_fail():
    text = bench_output(results={"write_latch": (4, 0)}).replace("mismatches: 4", "mismatches: 0")
    with pytest.raises(LogicError, match="mismatch total"):
        logic.parse_bench(text, 4)


def test_unfinished_run_fails():
    with pytest.raises(LogicError, match="bench end"):
        logic.parse_bench(bench_output(finished=False), 4)


def test_truncated_run_fails():
    text = bench_output()
    with pytest.raises(LogicError):
        logic.parse_bench(text[:len(text) // 2], 4)


def test_timed_out_run_fails():
    text = bench_output() + "bench timed out at 5000.0 ms\n"
    with pytest.raises(LogicError, match="timed out"):
        logic.parse_bench(text, 4)


def test_wrong_size_fails():
    with pytest.raises(LogicError, match="16 cells, expected 4"):
        logic.parse_bench(bench_output(16), 4)


def test_garbled_gap_fails():
    text = bench_output().replace("refresh gap for 4 cells: 1890.0 us", "refresh gap for 4 cells: nan us")
    with pytest.raises(LogicError, match="refresh gap"):
        logic.parse_bench(text, 4)


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.parse_bench("", 4)


def test_reset_count_is_read():
    assert logic.parse_reset(reset_output(), 16) == 0
    assert logic.parse_reset(reset_output(unknowns=13), 16) == 13


def test_reset_without_samples_fails():
    with pytest.raises(LogicError, match="no samples"):
        logic.parse_reset(reset_output(samples=0), 16)


@pytest.mark.parametrize("line", ["reset test: 0 unknown output bits in 20623 samples\n",
                                  "reset test finished at 10.3 ms\n"])
def test_reset_with_a_line_missing_fails(line):
    with pytest.raises(LogicError):
        logic.parse_reset(reset_output().replace(line, ""), 16)


def test_missing_tool_fails():
    with pytest.raises(LogicError, match="not installed"):
        logic.tool("iverilog-not-installed")
