"""Diffusion-edge matching of the drawn comparator"""

import importlib.util
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "comparator.gds"
CASES = ROOT / "tests" / "cases" / "comparator_layout"

# Distances are drawn on the 5 nm grid, so anything closer is the same distance.
TOLERANCE = 0.0025

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}


class LayoutError(Exception):
    """The layout can't be read or holds a device this check does not understand."""


@dataclass
class Finger:
    """One gate on its diffusion, with its distances to the diffusion's edges along L."""

    kind: str
    x: float
    y: float
    w: float
    l: float
    sa: float
    sb: float
    gate: str
    ends: tuple

    @property
    def edges(self):
        return (round(min(self.sa, self.sb), 3), round(max(self.sa, self.sb), 3), round(self.w, 3), round(self.l, 3))


def read_fingers(path, cell_name=None):
    """Every gate of the layout's top cell (or cell_name), with the nets of its gate and
    both ends. A net takes the name of its label, or a number where it has none."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from error
    cells = [layout.cell(cell_name)] if cell_name else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise LayoutError(f"{path} has no single top cell {cell_name or ''}".rstrip())
    top = cells[0]

    # build the connectivity from diffusion and poly up to met4
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    diff, poly = layers["diff"], layers["poly"]
    gates = diff & poly
    ends = diff - poly
    l2n.register(ends, "ends")
    via3 = layers["via3"] - layers["capm"]
    l2n.register(via3, "via3_m3")
    for name in ("tap", "poly", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3", "via3", "m4"):
        l2n.connect(layers[name])
    l2n.connect(ends)
    l2n.connect(via3)
    for lower, cut, upper in (("ends", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"),
                              ("li", "mcon", "m1"), ("m1", "via", "m2"), ("m2", "via2", "m3")):
        low = ends if lower == "ends" else layers[lower]
        l2n.connect(low, layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["m3"], via3)
    l2n.connect(layers["via3"], layers["m4"])
    for name, spec in TEXTS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*spec), name + "_text"))
    l2n.extract_netlist()

    def net_at(region, x, y):
        net = l2n.probe_net(region, db.DPoint(x, y))
        if net is None:
            raise LayoutError(f"no net at ({x:.3f}, {y:.3f})")
        return net.name or f"net{net.cluster_id}"

    # measure every gate against its own diffusion
    dbu = layout.dbu
    diffusions = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    nplus = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["nsdm"])))
    result = []
    for gate in gates.merged().each():
        box = gate.bbox().to_dtype(dbu)
        owners = [piece for piece in diffusions.each() if piece.bbox().contains(gate.bbox().center())]
        if len(owners) != 1 or not owners[0].is_box():
            raise LayoutError(f"gate at {box.center()} does not sit on one rectangular diffusion")
        area = owners[0].bbox().to_dtype(dbu)
        if abs(box.height() - area.height()) < TOLERANCE:
            sa, sb, w, l = box.left - area.left, area.right - box.right, box.height(), box.width()
            points = [(box.left - 0.01, box.center().y), (box.right + 0.01, box.center().y)]
        elif abs(box.width() - area.width()) < TOLERANCE:
            sa, sb, w, l = box.bottom - area.bottom, area.top - box.top, box.width(), box.height()
            points = [(box.center().x, box.bottom - 0.01), (box.center().x, box.top + 0.01)]
        else:
            raise LayoutError(f"gate at {box.center()} does not cross its diffusion")
        kind = "nfet" if not nplus.interacting(db.Region(gate.bbox())).is_empty() else "pfet"
        centre = box.center()
        result.append(Finger(kind, centre.x, centre.y, w, l, sa, sb, net_at(poly, centre.x, centre.y),
                             tuple(sorted(net_at(ends, *point) for point in points))))
    return result


def matched_groups(fingers):
    """The matched halves of the comparator by their nets: the input pairs by gate, and
    the mirror, sinks and loads by the drain that each half feeds. Fingers whose gate and
    ends share one net are dummies and stay out."""
    active = [finger for finger in fingers if len({finger.gate, *finger.ends}) > 1]
    groups = {}

    # input pairs, and the drains that name each half
    drains = {}
    for kind, name, sides in (("pfet", "p input pair", ("fb1", "fb2")), ("nfet", "n input pair", ("fa1", "fa2"))):
        halves = [[f for f in active if f.kind == kind and f.gate == gate] for gate in ("inp", "inn")]
        if not all(halves):
            continue
        groups[name] = halves
        common = set(halves[0][0].ends) & set(halves[1][0].ends)
        for side, half in zip(sides, halves):
            own = {net for f in half for net in f.ends} - common
            drains[side] = own.pop() if len(own) == 1 else side
    names = {net: net for net in ("fb1", "fb2", "fa1", "fa2")}
    names.update({net: side for side, net in drains.items()})

    # devices from a pair's drains to a rail, one group for each gate net
    diodes = {f.gate for f in active if f.gate in f.ends}
    for kind, rail, sides, label in (("nfet", "vss", ("fb1", "fb2"), "fb"), ("pfet", "vdd", ("fa1", "fa2"), "fa")):
        by_gate = defaultdict(lambda: ([], []))
        for finger in active:
            if finger.kind != kind or rail not in finger.ends:
                continue
            other = [names.get(net) for net in finger.ends if net != rail]
            if len(other) == 1 and other[0] in sides:
                by_gate[finger.gate][sides.index(other[0])].append(finger)
        for gate, halves in by_gate.items():
            if label == "fb":
                name = "fb sinks" if gate in diodes else "fb mirror"
            else:
                name = "n pair loads"
            groups[name if name not in groups else f"{name} on {gate}"] = list(halves)
    return groups


def edge_mismatches(groups):
    """Groups whose halves do not hold the same distances to their diffusion edges."""
    problems = {}
    for name, (first, second) in groups.items():
        left, right = sorted(f.edges for f in first), sorted(f.edges for f in second)
        if len(left) != len(right) or any(max(abs(a - b) for a, b in zip(one, other)) > TOLERANCE
                                          for one, other in zip(left, right)):
            problems[name] = (left, right)
    return problems


def centroid_offset(first, second):
    """Distance in um between the centroids of two halves."""
    ax, ay = (sum(getattr(f, axis) for f in first) / len(first) for axis in "xy")
    bx, by = (sum(getattr(f, axis) for f in second) / len(second) for axis in "xy")
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5


def report(groups):
    for name, (first, second) in sorted(groups.items()):
        print(f"{name}: {len(first)} + {len(second)} fingers, centroids {centroid_offset(first, second):.3f} um apart")
        for label, half in (("  first half ", first), ("  second half", second)):
            print(label, " ".join(f"({a:.2f},{b:.2f})" for a, b, _, _ in sorted(f.edges for f in half)))


def load_generator():
    spec = importlib.util.spec_from_file_location("comparator_layout_cases", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The drawn comparator

EXPECTED = {"p input pair", "n input pair", "fb mirror", "fb sinks", "n pair loads"}


@pytest.fixture(scope="module")
def drawn():
    print(f"reading {GDS}")
    groups = matched_groups(read_fingers(GDS, "comparator"))
    report(groups)
    return groups


def test_drawn_groups_found(drawn):
    assert set(drawn) == EXPECTED


def test_drawn_halves_see_same_edges(drawn):
    assert edge_mismatches(drawn) == {}


def test_drawn_sinks_share_centroid(drawn):
    assert centroid_offset(*drawn["fb sinks"]) < TOLERANCE


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        read_fingers(tmp_path / "comparator.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "comparator.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(LayoutError, match="can't be read"):
        read_fingers(path)


# Generated cases, each listing the groups that must fail

CASE_RESULTS = {
    "separate_dummies": {"p input pair"},
    "dummies_on_row": set(),
    "centroid_two_dummies": {"p input pair"},
    "n_pair_swapped_dummy": {"n input pair"},
    "single_finger_sink": {"fb sinks"},
    "sinks_common_centroid": set(),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_layout")
    written = load_generator().write_cases(folder)
    print(f"generated {len(written)} cases in {folder}")
    return written


def test_every_case_generated(cases):
    assert set(cases) == set(CASE_RESULTS)


@pytest.mark.parametrize("name", sorted(CASE_RESULTS))
def test_case(cases, name):
    groups = matched_groups(read_fingers(cases[name]))
    report(groups)
    assert groups, f"{name} holds no matched group"
    assert set(edge_mismatches(groups)) == CASE_RESULTS[name]


def test_case_sink_centroids(cases):
    single = matched_groups(read_fingers(cases["single_finger_sink"]))["fb sinks"]
    shared = matched_groups(read_fingers(cases["sinks_common_centroid"]))["fb sinks"]
    assert centroid_offset(*single) > 0.1
    assert centroid_offset(*shared) < TOLERANCE
