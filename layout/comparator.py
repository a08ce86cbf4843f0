"""Comparator layout"""

import klayout.db as db

from layout.kit import (CONTACT_TO_GATE, GATE_CONTACT_GAP, IMPLANT, LVT, SD_END, WELL, diffusion_length,
                        draw, grid, grow, label, mim, mosfet, rect, snap, stack, tap)
from layout.sizes import kind, schematic

# comparator rows, tracks and spines
TRACK = 0.14
SPINE = 0.165
RAIL = 0.34
RAIL_GAP = 0.27
BUS_GAP = 0.27
WELL_GAP = 0.4
BAR_STEP = 2 * GATE_CONTACT_GAP + 0.17
ROW_GAP = 0.27
CHANNEL = 0.6
CMP_LEFT = -23.2
CMP_RIGHT = 23.2

# spine of each net, the differential ones in the middle
SPINES = {"y1": -0.35, "y2": 0.35, "fa1": -1.05, "fa2": 1.05, "fb1": -1.75, "fb2": 1.75,
          "tn": 0.0, "inp": -8.4, "inn": 8.4, "nc": -5.8, "pc": -14.59, "pt": -19.15,
          "sd": 20.9, "vq": 8.03, "z": 18.2, "qm": 15.5}
BD_X = 12.0
PBIAS_X = (-20.5, 22.0)
INVERTER_X = 18.5
STRAPS = {"vss": (22.9, 23.2), "vdd": (22.45, 22.75)}

# schematic devices that the matched rows and arrays draw as one finger each
P_PAIR = "XMp1a XMp1b XMp1c XMp1d XMp2a XMp2b XMp2c XMp2d".split()
P_TAIL = "XMpta XMptb XMptc XMptd XMpte XMptf XMptg XMpth XMpti XMptj XMptk XMptl".split()
BD_FEEDS = ["XMbfa", "XMbfb"]
N_PAIR = "XMn1a XMn1b XMn2a XMn2b".split()
N_TAIL = "XMbs XMsda XMsdb XMsdc XMsdd XMsde XMnta XMntb XMntc XMntd".split()
MIRROR = "XMm1a XMm1b XMm2a XMm2b".split()
SINKS = "XMk1a XMk1b XMk1c XMk1d XMk1e XMk2a XMk2b XMk2c XMk2d XMk2e XMbd XMkd".split()
LOADS = "XMt1a XMt1b XMt1c XMt1d XMt1e XMt1f XMt2a XMt2b XMt2c XMt2d XMt2e XMt2f XMtd".split()


def point(x, y, size=0.2):
    x0, y0 = grid(x - size / 2), grid(y - size / 2)
    return db.DBox(x0, y0, x0 + size, y0 + size)


def via(cell, bottom, top, x, y, long="y"):
    """A contact stack from bottom up to top centred at (x, y); returns the pads by layer."""
    return stack(cell, bottom, top, point(x, y), long=long)


def centred(l, count):
    """The left edge of a diffusion of count fingers centred on the middle."""
    return grid(-diffusion_length(l, count) / 2)


class Wiring:
    """The met3 spines, each drawn once all its landings are known."""

    def __init__(self, cell):
        self.cell = cell
        self.landings = {}

    def land(self, net, x, y, bottom="m2"):
        """A via2 onto net's spine at (x, y), from bottom up. Its met3 pad is not stretched to
        the minimum area, which the spine gives."""
        if bottom != "m2":
            via(self.cell, bottom, "m2", x, y, long="x")
        box = point(x, y)
        rect(self.cell, "via2", box.left, box.bottom, box.right, box.top)
        draw(self.cell, "m2", grow(box, 0.085, 0.04))
        draw(self.cell, "m3", grow(box, 0.065))
        self.landings.setdefault((net, x), []).append(y)

    def draw(self):
        """Draw every spine over its landings, at least 0.8 um long for met3's minimum area."""
        spines = {}
        for (net, x), ys in self.landings.items():
            low, high = grid(min(ys) - 0.165), grid(max(ys) + 0.165)
            if high - low < 0.8:
                low, high = grid((low + high) / 2 - 0.4), grid((low + high) / 2 + 0.4)
            spines[(net, x)] = rect(self.cell, "m3", grid(x - SPINE), low, grid(x + SPINE), high)
        return spines


def fingers(cell, model, x, y, w, l, columns, sides=None, bar=None, widen=None):
    """Fingers on one diffusion from (x, y), every column contacted on met1.

    columns names the net of each column, left to right. bar ("top", "bottom" or "both")
    joins all gates in a poly bar on li; otherwise sides gives the side of each finger's
    own gate contact. Returns the diffusion, the columns as (net, pad) and the gate pads
    on li by side."""
    device = mosfet(cell, model, x, y, w, l, len(columns) - 1, gate=bar, gate_layer="li",
                    sd_layer="m1", well=False, widen=widen)
    gates = {"top": [], "bottom": []}
    if bar:
        for side, pad in device["gate"].items():
            gates[side].append(pad)
    else:
        for poly, side in zip(device["poly"], sides):
            if side:
                gates[side].append(gate_contact(cell, poly, y, w, side))
    return {"diff": device["diff"], "poly": device["poly"], "gates": gates,
            "columns": list(zip(columns, device["sd"]))}


def place(cell, device, x, y, columns, split=1, **options):
    """Fingers of device's model and length from (x, y), each 1/split of its width, for a
    device drawn as split fingers or for one copy of several."""
    return fingers(cell, device.model, x, y, device.split(split), device.l, columns, **options)


def gate_contact(cell, poly, y, w, side):
    """Contact one finger on li above or below its diffusion."""
    width = max(0.17, snap(poly.width() - 0.2))
    x0 = grid(poly.center().x - width / 2)
    if side == "top":
        y0 = grid(y + w + GATE_CONTACT_GAP)
        rect(cell, "poly", poly.left, poly.top, poly.right, y0 + 0.17)
    else:
        y0 = grid(y - GATE_CONTACT_GAP - 0.17)
        rect(cell, "poly", poly.left, y0, poly.right, poly.bottom)
    return stack(cell, "poly", "li", db.DBox(x0, y0, x0 + width, y0 + 0.17), long="x")["li"]


def bus(cell, pads, left=None, right=None):
    """Join gate pads of one side on li, stretched to left and right where given."""
    x0 = min([pad.left for pad in pads] + ([left] if left is not None else []))
    x1 = max([pad.right for pad in pads] + ([right] if right is not None else []))
    return rect(cell, "li", x0, pads[0].bottom, x1, pads[0].top)


def columns(row, net):
    """The column pads of row on net."""
    return [pad for name, pad in row["columns"] if name == net]


def track(cell, y, xs):
    """A met2 track at y over the via centres xs."""
    return rect(cell, "m2", grid(min(xs) - 0.19), grid(y - TRACK), grid(max(xs) + 0.19), grid(y + TRACK))


def drop(cell, row, net, y):
    """Via every column of net up to the met2 track at y, lengthening the column if needed;
    returns their x."""
    xs = []
    for pad in columns(row, net):
        x = grid(pad.center().x)
        if not pad.bottom + 0.13 <= y <= pad.top - 0.13:
            rect(cell, "m1", pad.left, min(pad.bottom, grid(y - 0.13)), pad.right, max(pad.top, grid(y + 0.13)))
        via(cell, "m1", "m2", x, y, long="x")
        xs.append(x)
    return xs


def connect(cell, wiring, row, net, y, x=None, extend=()):
    """Run net's columns of row along the track at y to its spine at x."""
    x = SPINES[net] if x is None else x
    xs = drop(cell, row, net, y) + [x] + list(extend)
    track(cell, y, xs)
    wiring.land(net, x, y)


def rail(cell, kind, y, x0=CMP_LEFT, x1=CMP_RIGHT):
    """A tap rail across the block on met1, tied to its strap at both edges."""
    tap(cell, kind, x0, y, x1, y + RAIL, top="m1", well=False)
    box = rect(cell, "m1", x0, y, x1, y + RAIL)
    net = "vss" if kind == "ptap" else "vdd"
    low, high = STRAPS[net]
    for x in (-(low + high) / 2, (low + high) / 2):
        via(cell, "m1", "m2", x, y + RAIL / 2)
    return box


def to_rail(cell, row, net, rail_box):
    """Run net's columns of row on met1 to a rail."""
    for pad in columns(row, net):
        rect(cell, "m1", pad.left, min(pad.bottom, rail_box.top), pad.right, max(pad.top, rail_box.bottom))


def dummy(cell, model, x, y, w, l, side, rail_box):
    """One finger with its gate and both columns on the rail's net, joined on li."""
    device = mosfet(cell, model, x, y, w, l, 1, gate=side, gate_layer="li", sd_layer="li", well=False)
    gate = device["gate"][side]
    for pad in device["sd"]:
        rect(cell, "li", pad.left, min(pad.bottom, gate.bottom, rail_box.top), pad.right,
             max(pad.top, gate.top, rail_box.bottom))
        rect(cell, "li", min(pad.left, gate.left), gate.bottom, max(pad.right, gate.right), gate.top)
    return device


def diode(cell, row, net, side="top"):
    """Tie net's columns to the row's gate bar."""
    bar = row["gates"][side][0]
    y = grid(bar.center().y)
    for pad in columns(row, net):
        x = grid(pad.center().x)
        rect(cell, "m1", pad.left, min(pad.bottom, y), pad.right, max(pad.top, y))
        via(cell, "li", "m1", x, y, long="x")
        rect(cell, "li", min(bar.left, grid(x - 0.1)), bar.bottom, max(bar.right, grid(x + 0.1)), bar.top)


def common_bar(cell, rows, y):
    """One poly bar from y across every finger of rows, contacted on li; the fingers are
    drawn without bars and reach it from above or below."""
    polys = [poly for row in rows for poly in row["poly"]]
    bar = db.DBox(min(poly.left for poly in polys), y, max(poly.right for poly in polys), grid(y + 0.17))
    for poly in polys:
        if poly.bottom > bar.top:
            rect(cell, "poly", poly.left, bar.bottom, poly.right, poly.bottom)
        else:
            rect(cell, "poly", poly.left, poly.top, poly.right, bar.top)
    return stack(cell, "poly", "li", bar, long="x")["li"]


def band_implant(cell, kind, low, high, x0=CMP_LEFT, x1=CMP_RIGHT):
    """One implant over every device between two rails, so that no two regions of one kind
    leave a gap."""
    rect(cell, kind, x0 - IMPLANT, low.top + IMPLANT, x1 + IMPLANT, high.bottom - IMPLANT)


def slots(cell, wiring, bottom, unit, rows, kind):
    """Single-finger slots either side of the middle with their drains towards it, in pairs
    of rows that share one gate bar. rows gives the drain nets (left, right) of each row
    from the bottom, None for an empty slot; the sources go to the rails. Drains on a spine
    run to it, the left one on the lower track. Returns the rails, the bars joined across
    the middle on li, and the slots as (row, net, track). Every slot is one finger of the
    size of unit."""
    supply = "vss" if kind == "ptap" else "vdd"
    size = diffusion_length(unit.l)
    rails = [bottom]
    bars, placed = [], []
    for index in range(0, len(rows), 2):
        low = grid(rails[-1].top + RAIL_GAP)
        pair = []
        for offset, nets in enumerate(rows[index:index + 2]):
            side = ("top", "bottom")[offset]
            row_y = grid(low + offset * (unit.w + BAR_STEP))
            for net, x, order, height in ((nets[0], -CHANNEL - size, [supply, nets[0]], 0.25),
                                         (nets[1], CHANNEL, [nets[1], supply], 0.75)):
                if net is None:
                    continue
                row = fingers(cell, unit.model, x, row_y, unit.w, unit.l, order, bar=side)
                pair.append((row, side))
                placed.append((row, net, grid(row_y + height)))
                if net in SPINES:
                    connect(cell, wiring, row, net, grid(row_y + height))
        lower = [row for row, side in pair if side == "top"]
        bar = lower[0]["gates"]["top"][0]
        if len(rows[index:index + 2]) == 1:
            rails.append(rail(cell, kind, grid(bar.top + BUS_GAP)))
        else:
            rails.append(rail(cell, kind, grid(max(row["diff"].top for row, _ in pair) + RAIL_GAP)))
        for row, side in pair:
            to_rail(cell, row, supply, rails[-2] if side == "top" else rails[-1])
        x0 = min(row["gates"]["top"][0].left for row in lower)
        x1 = max(row["gates"]["top"][0].right for row in lower)
        bars.append(rect(cell, "li", x0, bar.bottom, x1, bar.top))
        band_implant(cell, "nsdm" if kind == "ptap" else "psdm", rails[-2], rails[-1])
    return rails, bars, placed


def kick_filter(cell, wiring, x, y, capacitor, net, supply_rail, side):
    """A kick filter MIM with its capm's inner edge at x (mirrored for side -1), its top plate
    run on met4 to net's spine and its bottom plate dropped to a rail."""
    left = x if side > 0 else grid(x - capacitor.w)
    cap = mim(cell, left, y, capacitor.w, capacitor.l)
    spine = SPINES[net]
    centre = grid(cap["top"].center().y)
    pad = via(cell, "m3", "m4", spine, centre)["m4"]
    edge = cap["top"].left if side > 0 else cap["top"].right
    rect(cell, "m4", min(edge, pad.left), grid(centre - 0.4), max(edge, pad.right), grid(centre + 0.4))
    wiring.landings.setdefault((net, spine), []).append(centre)

    # tab the bottom plate down or up to its rail
    plate = cap["bottom"]
    middle = grid(plate.center().x)
    low, high = sorted((supply_rail.center().y, plate.center().y))
    rect(cell, "m3", middle - 0.5, grid(low - 0.17), middle + 0.5, grid(high))
    via(cell, "m1", "m3", middle, supply_rail.center().y, long="x")
    return cap


def connect_rows(cell, wiring, rows, net, y, x=None, extend=()):
    """Run net's columns of several rows along one track to its spine."""
    x = SPINES[net] if x is None else x
    xs = [x] + list(extend)
    for row in rows:
        xs += drop(cell, row, net, y)
    track(cell, y, xs)
    wiring.land(net, x, y)


def bar_drop(cell, row, y, side="top"):
    """Bring a row's gate bar down or up to the met2 track at y over its first finger;
    returns the x."""
    bar = row["gates"][side][0]
    x = grid(row["poly"][0].center().x)
    level = grid(bar.center().y)
    pad = via(cell, "li", "m1", x, level, long="x")["m1"]
    rect(cell, "m1", grid(x - 0.13), min(pad.bottom, grid(y - 0.16)), grid(x + 0.13), max(pad.top, grid(y + 0.16)))
    via(cell, "m1", "m2", x, y, long="x")
    return x


def inverters(cell, wiring, stages, y, supply_rail):
    """The output inverter chain at the right edge, z to out, one finger each for the nfets
    or the pfets of stages. Each output column carries its net's spine, and each gate bar
    runs out on li to the spine of its input; the middle inverter has its bar below so that
    the bars do not meet."""
    spine = SPINES["z"]
    x = INVERTER_X
    for index, (source, output) in enumerate((("z", "z1"), ("z1", "z2"), ("z2", "out"))):
        device = stages[index]
        supply = "vss" if kind(device.model).startswith("nfet") else "vdd"
        width = device.w
        side = "bottom" if index == 1 else "top"
        row = fingers(cell, device.model, x, y, width, device.l, [supply, output], bar=side)
        to_rail(cell, row, supply, supply_rail)
        bar = row["gates"][side][0]
        rect(cell, "li", grid(spine - 0.1), bar.bottom, bar.right, bar.top)
        wiring.land(source, spine, grid(bar.center().y), bottom="li")
        spine = grid(columns(row, output)[0].center().x)
        via(cell, "m1", "m2", spine, grid(y + width / 2))
        wiring.land(output, spine, grid(y + width / 2))
        x = grid(row["diff"].right + 0.32)


def input_buses(cell, wiring, pair):
    """Run inp out to the left above an input pair and inn to the right below it, each bus
    the other's image turned half a turn, so that both have one length."""
    inp = pair["gates"]["top"]
    end = max(pad.right for pad in inp)
    top = bus(cell, inp, left=SPINES["inp"] - 0.1)
    low = bus(cell, pair["gates"]["bottom"], left=-end, right=SPINES["inn"] + 0.1)
    wiring.land("inp", SPINES["inp"], grid(top.center().y), bottom="li")
    wiring.land("inn", SPINES["inn"], grid(low.center().y), bottom="li")


def comparator_sinks(cell, wiring, devices, bottom):
    """The fb sinks in three rows of two diffusions, each diffusion two fingers on a shared vss
    column, all on the bd bars. Each row runs fb1 on its lower track and fb2 on its upper one.

    The bd diode and a dummy unit share the inner left column, in the first and last rows, so
    the five fb1 and five fb2 units have one centroid. The rows keep one pitch, because that
    centroid needs the middle row halfway between the others. The array draws the sinks,
    the bd diode and the dummy unit of SINKS."""
    unit = devices.unit(SINKS, "nfet_01v8")
    size = diffusion_length(unit.l, 2)
    pitch = unit.w + 2 * RAIL_GAP + RAIL
    rows = [("fb1", "bd", "fb2", "fb1"), ("fb2", "fb2", "fb1", "fb2"), ("fb1", "vss", "fb2", "fb1")]
    none = [None, None]
    placed = []
    low = grid(bottom.top + RAIL_GAP)

    # Run fb2 further along the first and last rows, where fb1 reaches both outer columns and
    # fb2 only one inner column. The lengths match the extracted fb1 and fb2 within 1 fF.
    outer = grid(-CHANNEL - size + SD_END - CONTACT_TO_GATE - 0.085)
    longer = {0: [outer, -outer], 2: [-9.8]}
    middle = rail(cell, "ptap", grid(low + pitch + unit.w + RAIL_GAP))
    for index, nets in enumerate(rows):
        row_y = grid(low + index * pitch)
        left = fingers(cell, unit.model, -CHANNEL - size, row_y, unit.w, unit.l, [nets[0], "vss", nets[1]],
                       sides=none)
        right = fingers(cell, unit.model, CHANNEL, row_y, unit.w, unit.l, [nets[2], "vss", nets[3]], sides=none)
        placed.append((left, right, row_y))
        for net, height in (("fb1", 0.25), ("fb2", 0.75)):
            connect_rows(cell, wiring, [left, right], net, grid(row_y + height),
                         extend=longer.get(index, []) if net == "fb2" else [])
    top = rail(cell, "ptap", grid(placed[2][2] + unit.w + BAR_STEP + BUS_GAP))
    for row in placed[0][:2]:
        to_rail(cell, row, "vss", bottom)
    for row in placed[1][:2]:
        to_rail(cell, row, "vss", middle)
    for row in placed[2][:2]:
        to_rail(cell, row, "vss", middle)

    # join the bd bars and tie the bd diode to the lower one
    levels = [grid(placed[0][2] + unit.w + GATE_CONTACT_GAP), grid(placed[2][2] + unit.w + GATE_CONTACT_GAP)]
    groups = [[placed[0][0], placed[1][0]], [placed[0][1], placed[1][1]], [placed[2][0]], [placed[2][1]]]
    for index, group in enumerate(groups):
        common_bar(cell, group, levels[index // 2])
    for level in levels:
        rect(cell, "li", -BD_X - 0.1, level, BD_X + 0.1, grid(level + 0.17))
        for x in (-BD_X, BD_X):
            wiring.land("bd", x, grid(level + 0.085), bottom="li")
    bd = columns(placed[0][0], "bd")[0]
    rect(cell, "m1", bd.left, bd.bottom, bd.right, grid(levels[0] + 0.17))
    via(cell, "li", "m1", grid(bd.center().x), grid(levels[0] + 0.085), long="x")
    band_implant(cell, "nsdm", bottom, middle)
    band_implant(cell, "nsdm", middle, top)

    # lay the kick filters over the array
    capacitor = devices.unit(["XCkb1", "XCkb2"], "cap_mim_m3_1")
    for side, net in ((-1, "fb1"), (1, "fb2")):
        kick_filter(cell, wiring, side * 3.4, low, capacitor, net, bottom, side)
    return top


def comparator_p_pair(cell, wiring, devices, bottom):
    """The p input pair in one row (AABBAABB) between dummies on its own diffusion, inp gates
    above and inn gates below, with two rows of tail units at each side. The steering device
    and the bd sources sit at the outer ends of the tail rows on the right. The pair draws
    P_PAIR, and the tail rows P_TAIL and BD_FEEDS."""
    unit = devices.unit(P_PAIR, "pfet_01v8_lvt")
    tail = devices.unit(P_TAIL + BD_FEEDS, "pfet_01v8")
    steering = devices.device("XMs", "pfet_01v8_lvt")
    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    a, b = "top", "bottom"
    pair = fingers(cell, unit.model, centred(unit.l, 10), base, unit.w, unit.l,
                   ["tp", "tp", "fb1", "tp", "fb2", "tp", "fb1", "tp", "fb2", "tp", "tp"],
                   sides=[None, a, a, b, b, a, a, b, b, None])
    top = rail(cell, "ntap", grid(pair["gates"]["top"][0].top + BUS_GAP))
    for side, index in ((b, 0), (a, -1)):
        tie_dummy(cell, pair, side, index)

    input_buses(cell, wiring, pair)

    # Draw the tail units 0.84 um clear of the pair, but the lower right row only a row gap
    # from it, which leaves room for the steering device at the block's edge.
    lower, upper = grid(base - 0.32), grid(base + unit.w - tail.w + 0.32)
    inner = grid(pair["diff"].right + 0.84)
    none = [None] * 4
    rows = [fingers(cell, tail.model, grid(-inner - diffusion_length(tail.l, 3)), lower, tail.w, tail.l,
                    ["vdd", "tp", "vdd", "tp"], sides=none),
            fingers(cell, tail.model, grid(pair["diff"].right + ROW_GAP), lower, tail.w, tail.l,
                    ["tp", "vdd", "tp", "vdd"], sides=none),
            fingers(cell, tail.model, grid(-inner - diffusion_length(tail.l, 4)), upper, tail.w, tail.l,
                    ["bd", "vdd", "tp", "vdd", "tp"], sides=none),
            fingers(cell, tail.model, inner, upper, tail.w, tail.l, ["tp", "vdd", "tp", "vdd", "bd"], sides=none)]
    steer = fingers(cell, steering.model, grid(rows[1]["diff"].right + ROW_GAP), lower, steering.w, steering.l,
                    ["tp", "sd"], bar="top")
    level = grid(lower + tail.w + GATE_CONTACT_GAP)
    bars = [common_bar(cell, [rows[0], rows[2]], level), common_bar(cell, [rows[1], rows[3]], level)]
    for row in rows[:2]:
        to_rail(cell, row, "vdd", bottom)
    for row in rows[2:]:
        to_rail(cell, row, "vdd", top)

    # join the drains of the pair and the tail
    connect(cell, wiring, pair, "fb1", grid(base + 0.85))
    connect(cell, wiring, pair, "fb2", grid(base + 3.15))
    xs = drop(cell, pair, "tp", grid(base + 1.35)) + drop(cell, steer, "tp", grid(base + 1.35))
    for row in rows[:2]:
        xs += drop(cell, row, "tp", grid(base + 1.35))
    track(cell, grid(base + 1.35), xs)
    xs = drop(cell, pair, "tp", grid(base + 2.65))
    for row in rows[2:]:
        xs += drop(cell, row, "tp", grid(base + 2.65))
    track(cell, grid(base + 2.65), xs)
    connect(cell, wiring, steer, "sd", grid(base + 0.35))
    connect(cell, wiring, rows[2], "bd", grid(base + 3.65), x=-BD_X)
    connect(cell, wiring, rows[3], "bd", grid(base + 3.65), x=BD_X)

    # take the steering gate up to the qm spine
    pad = steer["gates"]["top"][0]
    x = grid(pad.center().x)
    via(cell, "li", "m1", x, grid(pad.center().y), long="x")
    level = grid(base + 0.85)
    rect(cell, "m1", grid(x - 0.13), grid(pad.center().y - 0.1), grid(x + 0.13), grid(level + 0.16))
    via(cell, "m1", "m2", x, level, long="x")
    track(cell, level, [x, SPINES["qm"]])
    wiring.land("qm", SPINES["qm"], level)

    # take the pbias bars out to the spines at the edges
    level = grid(bars[0].center().y)
    for row, x in zip(rows[:2], PBIAS_X):
        start = grid(row["poly"][0].center().x)
        via(cell, "li", "m2", start, level, long="x")
        track(cell, level, [start, x])
        wiring.land("pbias", x, level)

    band_implant(cell, "psdm", bottom, top)
    rect(cell, "nwell", CMP_LEFT - WELL, bottom.bottom - WELL, CMP_RIGHT + WELL, top.top + WELL)
    return top


def tie_dummy(cell, row, side, index):
    """Contact the dummy finger at index on side and tie its gate on li to its outer column,
    so that gate, source and drain share one net."""
    poly = row["poly"][index]
    pad = gate_contact(cell, poly, row["diff"].bottom, row["diff"].height(), side)
    column = row["columns"][0 if index == 0 else -1][1]
    low, high = (column.top - 0.1, pad.top) if side == "top" else (pad.bottom, column.bottom + 0.1)
    rect(cell, "li", column.left, grid(low), column.right, grid(high))
    rect(cell, "li", min(column.left, pad.left), pad.bottom, max(column.right, pad.right), pad.top)


def comparator_n_pair(cell, wiring, devices, bottom):
    """The n input pair N_PAIR in one row (AABB) between dummies on its own diffusion, inp
    gates above and inn below."""
    unit = devices.unit(N_PAIR, "nfet_01v8")
    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    a, b = "top", "bottom"
    pair = place(cell, unit, centred(unit.l, 6), base, ["tn", "tn", "fa1", "tn", "fa2", "tn", "tn"],
                 sides=[None, a, a, b, b, None])
    top = rail(cell, "ptap", grid(pair["gates"]["top"][0].top + BUS_GAP))
    for side, index in ((b, 0), (a, -1)):
        tie_dummy(cell, pair, side, index)

    input_buses(cell, wiring, pair)

    # join the drains and sources
    connect(cell, wiring, pair, "fa1", grid(base + 0.4))
    connect(cell, wiring, pair, "tn", grid(base + 1.0))
    connect(cell, wiring, pair, "fa2", grid(base + 1.6))
    band_implant(cell, "nsdm", bottom, top)
    return top


def comparator_n_tail(cell, wiring, devices, bottom):
    """The sd diode, the n tail and the bd source in one row on the sd bar, the devices of
    N_TAIL."""
    unit = devices.unit(N_TAIL, "nfet_01v8")
    base = grid(bottom.top + RAIL_GAP)
    row = place(cell, unit, centred(unit.l, 10), base,
                ["bd", "vss", "sd", "vss", "tn", "vss", "tn", "vss", "sd", "vss", "sd"], bar="top")
    bar = row["gates"]["top"][0]
    top = rail(cell, "ptap", grid(bar.top + BUS_GAP))
    to_rail(cell, row, "vss", bottom)
    connect(cell, wiring, row, "tn", grid(base + 0.25))
    connect(cell, wiring, row, "bd", grid(base + 0.75), x=-BD_X)
    diode(cell, row, "sd")
    wiring.land("sd", SPINES["sd"], grid(bar.center().y), bottom="li")
    band_implant(cell, "nsdm", bottom, top)
    return top


def comparator_mirror(cell, wiring, devices, bottom):
    """The fb mirror MIRROR in one row (AABB) on the y1 bar, between dummies on its own
    diffusion."""
    unit = devices.unit(MIRROR, "nfet_01v8")
    base = grid(bottom.top + RAIL_GAP)
    row = place(cell, unit, centred(unit.l, 6), base, ["vss", "vss", "fb1", "vss", "fb2", "vss", "vss"],
                sides=[None] * 6)
    bar = mirror_bar(cell, row["poly"][1:-1], grid(base + unit.w + GATE_CONTACT_GAP))
    top = rail(cell, "ptap", grid(bar.top + BUS_GAP))
    for index in (0, -1):
        tie_dummy(cell, row, "top", index)
    to_rail(cell, row, "vss", bottom)
    connect(cell, wiring, row, "fb1", grid(base + 0.25))
    connect(cell, wiring, row, "fb2", grid(base + 0.75))
    wiring.land("y1", SPINES["y1"], grid(bar.center().y), bottom="li")
    band_implant(cell, "nsdm", bottom, top)
    return top


def mirror_bar(cell, polys, y):
    """A gate bar over polys whose contact pad stays within the outer fingers, so that it
    keeps the poly spacing to the dummies' contacts at the row's own pitch."""
    bar = rect(cell, "poly", polys[0].left, y, polys[-1].right, grid(y + 0.17))
    for poly in polys:
        rect(cell, "poly", poly.left, poly.top, poly.right, bar.top)
    inner = db.DBox(grid(bar.left + 0.1), bar.bottom, grid(bar.right - 0.1), bar.top)
    return stack(cell, "poly", "li", inner, long="x")["li"]


def cascode_rows(cell, unit, base, source, bar, rail_box):
    """Three cascode diffusions in ABBA order, source1 outside and source2 in the middle, between
    two dummies whose gates face away from the bars and tie to rail_box. Each cascode, of the
    size of unit, is two fingers: one on each outer diffusion, or both on the middle one."""
    away = "top" if bar == "bottom" else "bottom"
    width = unit.split(2)
    single = diffusion_length(unit.l)
    middle = centred(unit.l, 2)
    left, right = grid(middle - ROW_GAP - single), grid(ROW_GAP - middle)
    rows = [place(cell, unit, left, base, ["y1", f"{source}1"], split=2, bar=bar),
            place(cell, unit, middle, base, [f"{source}2", "y2", f"{source}2"], split=2, bar=bar),
            place(cell, unit, right, base, [f"{source}1", "y1"], split=2, bar=bar)]
    dummy(cell, unit.model, grid(left - ROW_GAP - single), base, width, unit.l, away, rail_box)
    dummy(cell, unit.model, grid(right + single + ROW_GAP), base, width, unit.l, away, rail_box)
    return rows


def comparator_n_cascodes(cell, wiring, devices, bottom):
    """The n cascodes (ABBA over three diffusions) between dummies, with the nc bias and the
    pt and pc sinks at the left, and the y2 clamp, gain stage and inverters at the right."""

    # read the band's devices, and make the band as high as its tallest side row
    cascode = devices.unit(["XMd1", "XMd2"], "nfet_01v8")
    nc1_diode = devices.device("XMdd1", "nfet_01v8_lvt")
    nc_diode = devices.device("XMdd2", "nfet_01v8")
    sink = devices.unit(["XMtb", "XMcb"], "nfet_01v8")
    clamp_device = devices.device("XMq", "nfet_01v8_lvt")
    gain_device = devices.device("XMg", "nfet_01v8")
    replica_device = devices.device("XMqd", "nfet_01v8_lvt")
    qm_diode = devices.device("XMqm", "nfet_01v8")
    stages = [devices.device(name, "nfet_01v8") for name in ("XMi1n", "XMi2n", "XMon")]
    height = max(nc1_diode.split(4), nc_diode.w, sink.w, clamp_device.w, gain_device.w, replica_device.split(4),
                 qm_diode.w)

    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    side_y = grid(bottom.top + RAIL_GAP)
    top = rail(cell, "ptap", grid(side_y + height + BAR_STEP + BUS_GAP))
    rows = cascode_rows(cell, cascode, base, "fb", "bottom", top)
    bar = rows[1]["gates"]["bottom"][0]
    rect(cell, "li", grid(SPINES["nc"] - 0.1), bar.bottom, rows[2]["gates"]["bottom"][0].right, bar.top)
    wiring.land("nc", SPINES["nc"], grid(bar.center().y), bottom="li")

    # join the cascode outputs and sources
    y2 = grid(base + 0.25)
    connect(cell, wiring, rows[1], "fb2", grid(base + 0.75), extend=[-1.85, 1.85])
    connect_rows(cell, wiring, [rows[0], rows[2]], "fb1", grid(base + 1.25))
    connect_rows(cell, wiring, [rows[0], rows[2]], "y1", grid(base + 1.75))

    # draw the nc diodes
    lower = place(cell, nc1_diode, -13.82, side_y, ["vss", "nc1", "vss", "nc1", "vss"], split=4, bar="top")
    upper = place(cell, nc_diode, -7.8, side_y, ["nc1", "nc"], bar="top")
    diode(cell, lower, "nc1")
    diode(cell, upper, "nc")
    to_rail(cell, lower, "vss", bottom)
    xs = drop(cell, lower, "nc1", grid(side_y + 0.25)) + drop(cell, upper, "nc1", grid(side_y + 0.25))
    track(cell, grid(side_y + 0.25), xs)
    connect(cell, wiring, upper, "nc", grid(bar.center().y))

    # draw the pt and pc sinks
    sinks = place(cell, sink, -19.3, side_y, ["pt", "vss", "pc"], bar="top")
    to_rail(cell, sinks, "vss", bottom)
    connect(cell, wiring, sinks, "pt", grid(side_y + 0.5))
    connect(cell, wiring, sinks, "pc", grid(side_y + 0.5))
    nbias = sinks["gates"]["top"][0]
    wiring.land("nbias", grid(sinks["poly"][0].center().x), grid(nbias.center().y), bottom="li")

    # draw the y2 clamp, its replica diodes and the gain stage
    clamp = place(cell, clamp_device, 5.6, side_y, ["y2", "vdd"], bar="top")
    gain = place(cell, gain_device, 7.5, side_y, ["z", "vss"], bar="top")
    replica = place(cell, replica_device, 9.4, side_y, ["qm", "vq", "qm", "vq", "qm"], split=4, bar="top")
    mirror = place(cell, qm_diode, 13.2, side_y, ["vss", "qm"], bar="top")
    diode(cell, replica, "vq")
    diode(cell, mirror, "qm")
    to_rail(cell, gain, "vss", bottom)
    to_rail(cell, mirror, "vss", bottom)
    xs = [0.35] + drop(cell, rows[1], "y2", y2) + drop(cell, clamp, "y2", y2) + [bar_drop(cell, gain, y2)]
    track(cell, y2, xs)
    wiring.land("y2", SPINES["y2"], y2)
    level = grid(y2 + 0.5)
    xs = drop(cell, replica, "vq", level) + [bar_drop(cell, clamp, level)]
    track(cell, level, xs + [SPINES["vq"]])
    wiring.land("vq", SPINES["vq"], level)
    xs = drop(cell, replica, "qm", grid(side_y + 0.5)) + drop(cell, mirror, "qm", grid(side_y + 0.5))
    track(cell, grid(side_y + 0.5), xs)
    wiring.land("qm", SPINES["qm"], grid(side_y + 0.5))
    level = grid(y2 + 1.0)
    connect(cell, wiring, gain, "z", level)

    # place the inverters so that the first bar lands on the z track
    inverters(cell, wiring, stages, grid(level - stages[0].w - GATE_CONTACT_GAP - 0.085), bottom)

    # run the clamp drain to the vdd strap
    level = grid(y2 + 1.5)
    track(cell, level, drop(cell, clamp, "vdd", level) + [STRAPS["vdd"][0]])
    band_implant(cell, "nsdm", bottom, top)
    return top


def comparator_p_cascodes(cell, wiring, devices, bottom):
    """The p cascodes (ABBA over three diffusions) between dummies, with the nc source and
    the pc bias at the left, and the vq and z sources and the inverters at the right."""

    # read the band's devices, and make the band as high as its tallest side row
    cascode = devices.unit(["XMc1", "XMc2"], "pfet_01v8_lvt")
    nc_source = devices.unit(["XMdfa", "XMdfb"], "pfet_01v8")
    pc1_diode = devices.device("XMcd1", "pfet_01v8_lvt")
    pc_diode = devices.device("XMcd2", "pfet_01v8_lvt")
    load = devices.unit(["XMqfa", "XMqfb", "XMgla", "XMglb", "XMglc"], "pfet_01v8")
    stages = [devices.device(name, "pfet_01v8") for name in ("XMi1p", "XMi2p", "XMop")]
    height = max(nc_source.w, pc1_diode.w, pc_diode.w, load.w)

    side_y = grid(bottom.top + RAIL_GAP)
    top = rail(cell, "ntap", grid(side_y + height + BAR_STEP + BUS_GAP))
    base = grid(top.bottom - BUS_GAP - BAR_STEP - cascode.split(2))
    rows = cascode_rows(cell, cascode, base, "fa", "top", bottom)
    bar = rows[1]["gates"]["top"][0]
    rect(cell, "li", rows[0]["gates"]["top"][0].left, bar.bottom, rows[2]["gates"]["top"][0].right, bar.top)

    # join the cascode outputs and sources
    connect(cell, wiring, rows[1], "fa2", grid(base + 0.25), extend=[-1.85, 1.85])
    connect_rows(cell, wiring, [rows[0], rows[2]], "fa1", grid(base + 0.75))
    connect(cell, wiring, rows[1], "y2", grid(base - 0.25))
    connect_rows(cell, wiring, [rows[0], rows[2]], "y1", grid(base - 0.75))

    # draw the nc source and the pc diodes
    source = place(cell, nc_source, -18.5, side_y, ["vdd", "nc", "vdd"], bar="top")
    upper = place(cell, pc1_diode, -13.0, side_y, ["vdd", "pc1"], bar="top")
    lower = place(cell, pc_diode, -7.8, side_y, ["pc1", "pc"], bar="top")
    rect(cell, "lvtn", upper["diff"].left - LVT, side_y - 0.13 - LVT, lower["diff"].right + LVT,
         upper["gates"]["top"][0].top + LVT)
    for row in (source, upper):
        to_rail(cell, row, "vdd", bottom)
    diode(cell, upper, "pc1")
    diode(cell, lower, "pc")
    xs = drop(cell, upper, "pc1", grid(side_y + 0.25)) + drop(cell, lower, "pc1", grid(side_y + 0.25))
    track(cell, grid(side_y + 0.25), xs)
    connect(cell, wiring, source, "nc", grid(side_y + 1.5), extend=[SPINES["nc"]])
    level = grid(bar.center().y)
    via(cell, "li", "m2", -2.48, level, long="x")
    xs = drop(cell, lower, "pc", level) + [-2.48]
    track(cell, level, xs + [SPINES["pc"]])
    wiring.land("pc", SPINES["pc"], level)

    # draw the vq and z sources
    sources = place(cell, load, 5.6, side_y, ["vdd", "vq", "vdd", "z", "vdd", "z"], bar="top")
    to_rail(cell, sources, "vdd", bottom)
    connect(cell, wiring, sources, "vq", grid(side_y + 1.0))
    connect(cell, wiring, sources, "z", grid(side_y + 1.0))

    # run pbias out to its spines on li
    for row, x in ((source, PBIAS_X[0]), (sources, PBIAS_X[1])):
        pad = row["gates"]["top"][0]
        rect(cell, "li", min(pad.left, grid(x - 0.1)), pad.bottom, max(pad.right, grid(x + 0.1)), pad.top)
        wiring.land("pbias", x, grid(pad.center().y), bottom="li")

    inverters(cell, wiring, stages, grid(bottom.top + BUS_GAP + BAR_STEP), bottom)
    band_implant(cell, "psdm", bottom, top)
    return top


def comparator_loads(cell, wiring, devices, bottom):
    """The n pair loads, common-centroid in six rows, with the pt diode in a seventh, the
    devices of LOADS."""
    unit = devices.unit(LOADS, "pfet_01v8")
    capacitor = devices.unit(["XCka1", "XCka2"], "cap_mim_m3_1")
    load_rows = [("fa1", "fa2"), ("fa2", "fa1"), ("fa1", "fa2"), ("fa2", "fa1"), ("fa1", "fa2"), ("fa2", "fa1"),
                 ("pt", None)]
    rails, bars, placed = slots(cell, wiring, bottom, unit, load_rows, "ntap")
    for bar in bars:
        rect(cell, "li", min(bar.left, -0.1), bar.bottom, max(bar.right, 0.1), bar.top)
        wiring.land("pt", 0.0, grid(bar.center().y), bottom="li")
    row, _, level = next(slot for slot in placed if slot[1] == "pt")
    track(cell, level, [grid(columns(row, "pt")[0].center().x), 0.0])
    wiring.land("pt", 0.0, level)
    middle = grid((rails[1].top + rails[-2].bottom) / 2 - capacitor.l / 2)
    for side, net in ((-1, "fa1"), (1, "fa2")):
        kick_filter(cell, wiring, side * 2.8, middle, capacitor, net, rails[1], side)
    return rails[-1]


def create(layout):
    """The folded-cascode comparator in bands of rows between tap rails, symmetric about
    its middle.

    Every matched pair lies in rows centred on the middle. The input pairs and the mirror are
    interdigitated on one diffusion a row, with a dummy finger at each end at the row's pitch,
    so that both halves see the same distances to the diffusion edges. The loads and sinks are
    common-centroid, each unit alike on its diffusion. Source and drain columns are on met1,
    met2 tracks run along the rows and met3 spines up the block, those of fa, fb and y in
    pairs mirrored about the middle. The kick filter MIMs lie over the load and sink
    arrays."""
    cell = layout.create_cell("comparator")
    devices = schematic("comparator")
    wiring = Wiring(cell)

    # draw the sinks, then the p input pair and its tail in a well of their own
    top = comparator_sinks(cell, wiring, devices, rail(cell, "ptap", 0.0))
    top = comparator_p_pair(cell, wiring, devices, rail(cell, "ntap", grid(top.top + WELL_GAP)))

    # draw the n input pair, tail, mirror and n cascodes
    top = comparator_n_pair(cell, wiring, devices, rail(cell, "ptap", grid(top.top + WELL_GAP)))
    top = comparator_n_tail(cell, wiring, devices, top)
    top = comparator_mirror(cell, wiring, devices, top)
    top = comparator_n_cascodes(cell, wiring, devices, top)

    # draw the p cascodes and loads in one well
    bottom = rail(cell, "ntap", grid(top.top + WELL_GAP))
    top = comparator_loads(cell, wiring, devices, comparator_p_cascodes(cell, wiring, devices, bottom))
    rect(cell, "nwell", CMP_LEFT - WELL, bottom.bottom - WELL, CMP_RIGHT + WELL, top.top + WELL)

    # join the two pbias spines over the top rail
    level = grid(top.center().y)
    for x in PBIAS_X:
        wiring.landings[("pbias", x)].append(level)
        via(cell, "m3", "m4", x, level, long="x")
    rect(cell, "m4", PBIAS_X[0] - 0.2, level - 0.2, PBIAS_X[1] + 0.2, level + 0.2)

    # draw the straps and spines and label the ports
    spines = wiring.draw()
    for net, (low, high) in STRAPS.items():
        for sign in (-1, 1):
            x0, x1 = sorted((sign * low, sign * high))
            strap = rect(cell, "m2", x0, 0, x1, top.top)
        label(cell, "m2", net, strap)
    for net in ("inp", "inn", "nbias", "out"):
        label(cell, "m3", net, next(box for (name, _), box in spines.items() if name == net))
    label(cell, "m3", "pbias", spines[("pbias", PBIAS_X[1])])
    return cell

