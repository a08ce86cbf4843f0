"""Pump nfet rows of the bias generator layout"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.bias import Block, pump_nfets, pump_order  # noqa: E402
from layout.kit import diffusion_length, mosfet  # noqa: E402
from layout.sizes import SizeError, Subcircuit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bias_layout"


def draw_pump_rows(name):
    print(f"drawing the pump nfet rows of {name}.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias")
    block = Block(cell)
    block.right = 200.0
    bottom = block.rail("ptap", 0.0)
    pump_nfets(block, Subcircuit(CASES / f"{name}.spice", "bias"), bottom)
    return layout, cell


# Unit orders

def test_equal_counts_give_a_checkerboard():
    rows = pump_order({"n": 16, "p": 16}, 4)
    print("rows:", " ".join(rows))
    assert rows == ["npnp", "pnpn"] * 4


def test_unequal_counts_keep_every_unit():
    for counts in ({"n": 4, "p": 16}, {"n": 16, "p": 5}, {"n": 3, "p": 1}):
        rows = pump_order(counts, 4)
        print(counts, "rows:", " ".join(rows))
        joined = "".join(rows)
        assert joined.count("n") == counts["n"]
        assert joined.count("p") == counts["p"]
        assert all(len(row) == 4 for row in rows[:-1])


def test_the_scarce_device_is_spread_over_the_rows():
    rows = pump_order({"n": 4, "p": 16}, 4)
    print("rows:", " ".join(rows))
    assert sum("n" in row for row in rows) == 4


# Fingers of their own lengths

def test_fingers_take_their_own_lengths():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    lengths = [16, 1.6, 1.6, 16]
    device = mosfet(cell, "nfet_01v8", 0, 0, 1, lengths, fingers=4, gate=None)
    drawn = [round(poly.width(), 3) for poly in device["poly"]]
    print("drawn lengths:", drawn)
    assert drawn == lengths
    assert device["diff"].width() == pytest.approx(diffusion_length(lengths, 4))
    # two end columns of 0.29 um, 35.2 um of gates and three inner columns of 0.28 um
    assert diffusion_length(lengths, 4) == pytest.approx(36.62)


def test_a_length_list_of_the_wrong_size_fails():
    with pytest.raises(ValueError, match="3 gate lengths for 4 fingers"):
        diffusion_length([1, 2, 3], 4)


# Rows that follow the schematic

def test_rows_follow_unequal_counts_and_lengths():
    layout, cell = draw_pump_rows("quarter_diode")
    poly = layout.layer(66, 20)
    widths = sorted(round(shape.dbox.width(), 3) for shape in cell.shapes(poly).each()
                    if shape.dbox.height() < 5)
    print("gate lengths drawn:", sorted(set(widths)))
    assert widths.count(1.6) >= 32
    assert 16.0 in widths


def test_an_odd_copy_count_fails():
    with pytest.raises(SizeError, match="XMpnd in two-finger units, not m=7"):
        draw_pump_rows("odd_copies")


def test_unequal_widths_fail():
    with pytest.raises(SizeError, match="at one width, not w=1 and w=2"):
        draw_pump_rows("unequal_widths")
