"""Reading the trim search's log."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isolevelstore import trim  # noqa: E402
from isolevelstore.circuit import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_code_and_levels_are_read():
    result = trim.parse((CASES / "trim_search.log").read_text())
    assert result.code == 71
    assert len(result.levels) == 32
    assert result.levels[0] == pytest.approx(0.300)
    assert result.levels[31] == pytest.approx(1.4625)


@pytest.mark.parametrize("name, message", [
    ("trim_two_codes.log", "2 trim codes"),
    ("trim_lost_level.log", "31 of the 32"),
])
def test_damaged_searches_fail(name, message):
    with pytest.raises(SimulationError, match=message):
        trim.parse((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(SimulationError, match="0 trim codes"):
        trim.parse("")


def test_search_deck_stops_after_the_free_ramp():
    text = trim.search_deck("header.spice", "netlist.spice")
    assert ".csparam search_only=1" in text
    assert '$ROOT' not in text
    assert text.splitlines()[1] == '.include "header.spice"'
