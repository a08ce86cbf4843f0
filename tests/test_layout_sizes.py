"""Device sizes read from the schematics"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.sizes import SizeError, Subcircuit, schematic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout_sizes"

# devices that a layout of the test cell would draw, with their models
DRAWN = {"XMn": "nfet_01v8", "XMp": "pfet_01v8", "XMta": "pfet_01v8_lvt", "XMtb": "pfet_01v8_lvt",
         "XMs": "nfet_01v8", "XCf": "cap_mim_m3_1"}


def read_drawn(name):
    path = CASES / f"{name}.spice"
    print(f"reading {path.name}")
    cell = Subcircuit(path, "cell")
    return {device: cell.device(device, model) for device, model in DRAWN.items()}


# A subcircuit with known sizes

def test_known_sizes_read_back():
    devices = read_drawn("known_sizes")
    sizes = {name: (device.w, device.l) for name, device in devices.items()}
    print(sizes)
    assert sizes == {"XMn": (0.42, 0.15), "XMp": (0.84, 0.15), "XMta": (2, 2), "XMtb": (2, 2),
                     "XMs": (8, 0.5), "XCf": (3.8, 3.8)}


def test_models_and_nets_read_back():
    devices = read_drawn("known_sizes")
    assert devices["XMta"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["XMta"].nets == ("tail", "bias", "vdd", "vdd")
    assert devices["XCf"].nets == ("out", "vss")


def test_continued_line_keeps_its_parameters():
    pfet = read_drawn("known_sizes")["XMp"]
    assert pfet.parameter("ad") == 0.2436
    assert pfet.parameter("ps") == 2.26


def test_units_share_one_size():
    cell = Subcircuit(CASES / "known_sizes.spice", "cell")
    unit = cell.unit(["XMta", "XMtb"], "pfet_01v8_lvt")
    assert (unit.w, unit.l) == (2, 2)


def test_device_splits_into_fingers():
    cell = Subcircuit(CASES / "known_sizes.spice", "cell")
    assert cell.device("XMs", "nfet_01v8").split(4) == 2


def test_project_schematics_read():
    for block in ("storage_cell", "mux", "comparator", "bias"):
        devices = schematic(block).devices
        print(f"{block}: {len(devices)} devices")
        assert devices


# Schematics that a layout can't be drawn from

def test_missing_device_fails():
    with pytest.raises(SizeError, match="subcircuit cell has no XMtb, which its layout draws"):
        read_drawn("missing_device")


def test_changed_model_fails():
    with pytest.raises(SizeError, match="XMta is sky130_fd_pr__pfet_01v8, but the layout draws it as "
                                        "sky130_fd_pr__pfet_01v8_lvt"):
        read_drawn("changed_model")


def test_garbled_line_fails():
    with pytest.raises(SizeError, match=r"garbled_line.spice:21: can't parse .*l=0\.\.5 is not a key and a plain number"):
        read_drawn("garbled_line")


def test_unequal_units_fail():
    cell = Subcircuit(CASES / "known_sizes.spice", "cell")
    with pytest.raises(SizeError, match="draws XMn XMs as equal fingers, but XMs w=8 l=0.5 differs from XMn"):
        cell.unit(["XMn", "XMs"], "nfet_01v8")


def test_uneven_split_fails():
    cell = Subcircuit(CASES / "known_sizes.spice", "cell")
    with pytest.raises(SizeError, match="does not split into 3 fingers"):
        cell.device("XMs", "nfet_01v8").split(3)


def test_missing_subcircuit_fails():
    with pytest.raises(SizeError, match="has no subcircuit comparator"):
        Subcircuit(CASES / "known_sizes.spice", "comparator")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizeError, match="is missing"):
        Subcircuit(tmp_path / "cell.spice", "cell")


# Copy counts

def read_copies():
    path = CASES / "copies.spice"
    print(f"reading {path.name}")
    return Subcircuit(path, "cell")


def test_copies_read_back():
    cell = read_copies()
    counts = {name: cell.device(name, "nfet_01v8").copies for name in ("XMd", "XMm", "XMs")}
    print(counts)
    assert counts == {"XMd": 4, "XMm": 2, "XMs": 1}


def test_matching_finger_count_passes():
    assert read_copies().device("XMd", "nfet_01v8").drawn_as(4) == 4


def test_other_finger_count_fails():
    with pytest.raises(SizeError, match=r"copies.spice:5: XMd has m=4, but the layout draws 2 fingers of it"):
        read_copies().device("XMd", "nfet_01v8").drawn_as(2)


def test_fractional_copies_fail():
    with pytest.raises(SizeError, match="XMh has m=2.5, which is not a whole number of copies"):
        read_copies().device("XMh", "pfet_01v8").copies
