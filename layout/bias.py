"""Bias generator layout"""

from layout.comparator import Wiring, columns, drop, fingers, mirror_bar, tie_dummy, to_rail, track, via
from layout.kit import GATE_CONTACT_GAP, IMPLANT, WELL, diffusion_length, grid, label, mim, rect, tap
from layout.sizes import SizeError, schematic

# bias rows and rails
RAIL = 0.34
RAIL_GAP = 0.27
BUS_GAP = 0.27
WELL_GAP = 0.4
ROW_GAP = 1.0
DEVICE_X = 0.5

# met3 spines from the outer edge in, the pump gate lines between their guards
SPINE_PITCH = 0.8
SPINE_NETS = ["guard_vss_outer", "pump_n", "guard_vss_inner", "pump_p", "guard_vdd", "iref", "pbias",
              "pbias_cmp", "nbias", "nbias_cmp", "ncas", "pcas"]
SPINES = {net: grid(-SPINE_PITCH * (len(SPINE_NETS) - index)) for index, net in enumerate(SPINE_NETS)}
GUARDS = {"guard_vss_outer": ("pump_n", "ptap"), "guard_vss_inner": ("pump_n", "ptap"),
          "guard_vdd": ("pump_p", "ntap")}
RAIL_LEFT = grid(min(SPINES.values()) - 0.6)

# met2 track heights within a row, by finger width
TRACKS = {2: [0.25, 0.75, 1.25, 1.75], 1: [0.25, 0.75]}

# Decoupling MIMs from left to right, with the net of each plate. The pbias, ncas, pump_n
# and pcas MIMs follow their mirrors in the pfet rows below them.
MIM_GAP = 3.0
MIM_CLEAR = 1.6
FEED_PITCH = 2.0
MIMS = [("XCpp", "vdd", "pump_p"), ("XCdpb", "pbias", "vdd"), ("XCdnc", "ncas", "vss"),
        ("XCpn", "pump_n", "vss"), ("XCdpc", "pcas", "vdd"), ("XCdnb", "nbias", "vss")]

# schematic devices of the reference array, stack by stack from vss up
STACKS = {"A0": "XMref01 XMref02 XMref03 XMref04", "A1": "XMref11 XMref12 XMref13 XMref14",
          "A2": "XMref21 XMref22 XMref23 XMref24", "A3": "XMref31 XMref32 XMref33 XMref34",
          "B0": "XMpm01 XMpm02 XMpm03 XMpm04", "B1": "XMpm11 XMpm12 XMpm13 XMpm14",
          "C0": "XMqm01 XMqm02 XMqm03 XMqm04", "C1": "XMqm11 XMqm12 XMqm13 XMqm14"}
OUTPUTS = {"A": "iref", "B": "pbias", "C": "pbias_cmp"}

# Rows of two stacks that share their output column, from the bottom. The pbias rows and
# the reference rows have one centroid; the comparator's own row sits below them.
REFERENCE_ROWS = [("C0", "C1"), ("A0", "A1"), ("B0", "B1"), ("A2", "A3")]


class Block:
    """Rails, spines and straps of the bias generator, drawn as its bands go up."""

    def __init__(self, cell):
        self.cell = cell
        self.wiring = Wiring(cell)
        self.rails = []
        self.right = 0.0

    def rail(self, kind, y):
        """A tap rail across the block on met1; returns its box."""
        end = self.right + (1.2 if kind == "ptap" else 0.4)
        tap(self.cell, kind, RAIL_LEFT, y, end, y + RAIL, top="m1", well=False)
        box = rect(self.cell, "m1", RAIL_LEFT, y, end, y + RAIL)
        self.rails.append((kind, box))
        return box

    def band(self, kind, bottom, height):
        """The rail above a band of rows of the given height over bottom, with the band's implant."""
        top = self.rail(kind, grid(bottom.top + RAIL_GAP + height + GATE_CONTACT_GAP + 0.17 + BUS_GAP))
        rect(self.cell, "nsdm" if kind == "ptap" else "psdm", RAIL_LEFT - IMPLANT, bottom.top + IMPLANT,
             self.right + IMPLANT, top.bottom - IMPLANT)
        return top

    def row(self, unit, x, bottom, nets, gate, supply, diodes=(), tracks=(), gate_track=None, lengths=None):
        """One row on its own diffusion from x over the rail bottom, with a dummy finger at each
        end tied to its outer column and every other finger on one gate bar of net gate.
        Columns of diodes tie to the bar, each net of tracks runs on its own met2 track to its
        spine, and the supply columns go down to the rail. The bar runs to its spine at its own
        height, or down over the first finger to the track at gate_track where a row to its
        left holds that height. lengths gives each finger its own gate length where the row
        holds two devices of different lengths."""
        base = grid(bottom.top + RAIL_GAP)
        placed = fingers(self.cell, unit.model, x, base, unit.w, unit.l if lengths is None else lengths, nets,
                         sides=[None] * (len(nets) - 1))
        bar = mirror_bar(self.cell, placed["poly"][1:-1], grid(base + unit.w + GATE_CONTACT_GAP))
        for index in (0, -1):
            tie_dummy(self.cell, placed, "top", index)
        to_rail(self.cell, placed, supply, bottom)

        # land the bar on its spine
        level = grid(bar.center().y)
        start = grid(placed["poly"][1].center().x)
        if gate_track is None:
            via(self.cell, "li", "m2", start, level, long="x")
            height = level
        else:
            height = grid(base + gate_track)
            via(self.cell, "li", "m1", start, level, long="x")
            rect(self.cell, "m1", grid(start - 0.13), height, grid(start + 0.13), level)
            via(self.cell, "m1", "m2", start, height, long="x")
        track(self.cell, height, [start, SPINES[gate]])
        self.wiring.land(gate, SPINES[gate], height)

        # tie the diode columns to the bar's landing on met1
        xs = [start]
        for net in diodes:
            for pad in columns(placed, net):
                rect(self.cell, "m1", pad.left, pad.bottom, pad.right, grid(level + 0.13))
                xs.append(grid(pad.center().x))
        if len(xs) > 1:
            rect(self.cell, "m1", grid(min(xs) - 0.13), grid(level - 0.13), grid(max(xs) + 0.13), grid(level + 0.13))

        # run the other nets to their spines
        heights = TRACKS[int(unit.w)] if unit.w >= 1 else []
        if len(tracks) > len(heights):
            raise ValueError(f"a row of w={unit.w:g} has room for {len(heights)} tracks, not {len(tracks)}")
        for net, height in zip(tracks, heights):
            if net is None:
                continue
            y = grid(base + height)
            xs = drop(self.cell, placed, net, y)
            track(self.cell, y, xs + [SPINES[net]])
            self.wiring.land(net, SPINES[net], y)
        return placed


def stack_nets(name, output, flip):
    """The columns of one series stack from vss up to its output, or the other way."""
    nets = ["vss", f"{name}1", f"{name}2", f"{name}3", output]
    return nets[::-1] if flip else nets


def reference_array(block, devices, bottom):
    """The reference diode and the pbias and comparator mirrors: 32 equal fingers in four rows
    of two stacks, each row dummy, stack, shared output, mirrored stack, dummy."""
    names = [name for stack in STACKS.values() for name in stack.split()]
    unit = devices.unit(names, "nfet_01v8")
    for name in names:
        devices.device(name, "nfet_01v8").drawn_as(1)
    for left, right in REFERENCE_ROWS:
        output = OUTPUTS[left[0]]
        nets = ["vss"] + stack_nets(left, output, False) + stack_nets(right, output, True)[1:] + ["vss"]
        tracks = [] if output == "iref" else [None, output]
        block.row(unit, DEVICE_X, bottom, nets, "iref", "vss", diodes=["iref"] if output == "iref" else [],
                  tracks=tracks)
        bottom = block.band("ptap", bottom, unit.w)
    return bottom


def pairs(pattern, nets, supply):
    """Columns of two-finger units on shared supply columns, a dummy at each end: pattern
    names the drain of each unit by a key of nets."""
    columns = [supply, supply]
    for key in pattern:
        columns += [nets[key], supply]
    return columns + [supply]


def drawn(columns, net):
    """The fingers of a row, dummies left out, with an end on net."""
    return sum(net in ends for ends in zip(columns[1:-2], columns[2:-1]))


def small_nfets(block, devices, bottom):
    """The nbias diode with the pcas mirror beside the ncas diode, then the comparator's
    nbias diode."""
    mirror = devices.unit(["XMnd", "XMcpm"], "nfet_01v8")
    nets = ["vss", "vss", "nbias", "vss", "pcas", "pcas"]
    for name, net in (("XMnd", "nbias"), ("XMcpm", "pcas")):
        devices.device(name, "nfet_01v8").drawn_as(drawn(nets, net))
    placed = block.row(mirror, DEVICE_X, bottom, nets, "nbias", "vss", diodes=["nbias"], tracks=["pcas"])

    cascode = devices.device("XMcnd", "nfet_01v8")
    nets = ["vss", "vss", "ncas", "ncas"]
    cascode.drawn_as(drawn(nets, "ncas"))
    block.row(cascode, grid(placed["diff"].right + ROW_GAP), bottom, nets, "ncas", "vss", diodes=["ncas"])
    bottom = block.band("ptap", bottom, max(mirror.w, cascode.w))

    comparator = devices.device("XMqnd", "nfet_01v8")
    nets = pairs("q", {"q": "nbias_cmp"}, "vss")
    comparator.drawn_as(drawn(nets, "nbias_cmp"))
    block.row(comparator, DEVICE_X, bottom, nets, "nbias_cmp", "vss", diodes=["nbias_cmp"])
    return block.band("ptap", bottom, comparator.w)


def pump_order(units, per_row):
    """Rows of the pump nfet units, each next unit of the device furthest behind its share,
    ties to n in even rows and to p in odd ones, so that equal counts give a checkerboard."""
    placed = {key: 0 for key in units}
    rows = []
    for index in range(sum(units.values())):
        if index % per_row == 0:
            rows.append("")
        first = "n" if len(rows) % 2 == 1 else "p"
        open_keys = [key for key in units if placed[key] < units[key]]
        key = min(open_keys, key=lambda key: (placed[key] / units[key], key != first))
        placed[key] += 1
        rows[-1] += key
    return rows


def pump_nfets(block, devices, bottom):
    """The pump_n diode and the pump_p mirror interdigitated in rows of four two-finger units
    between dummies, the order turned over from row to row (NPNP over PNPN for equal counts).
    Each finger takes its own device's length, and a dummy its neighbour's."""
    diode = devices.device("XMpnd", "nfet_01v8")
    mirror = devices.device("XMppm", "nfet_01v8")
    if diode.w != mirror.w:
        raise SizeError(f"the pump nfet rows draw XMpnd and XMppm at one width, not w={diode.w:g} and "
                         f"w={mirror.w:g}")
    sizes = {"n": diode, "p": mirror}
    units = {}
    for key, device in sizes.items():
        if device.copies % 2:
            raise SizeError(f"the pump nfet rows draw {device.name} in two-finger units, not m={device.copies}")
        units[key] = device.copies // 2
    rows = pump_order(units, 4)
    for key, device in sizes.items():
        device.drawn_as(2 * sum(row.count(key) for row in rows))
    for order in rows:
        nets = pairs(order, {"n": "pump_n", "p": "pump_p"}, "vss")
        lengths = [sizes[key].l for key in order for _ in range(2)]
        lengths = [lengths[0]] + lengths + [lengths[-1]]
        block.row(diode, DEVICE_X, bottom, nets, "pump_n", "vss", diodes=["pump_n"], tracks=["pump_p"],
                  lengths=lengths)
        bottom = block.band("ptap", bottom, diode.w)
    return bottom


def mirror_pfets(block, devices, bottom):
    """The pfet mirrors in two bands: the pbias diode and its nbias mirror in two rows, PN under
    NP, with the ncas mirror and the pump gate stack beside the first and the pcas diode beside
    the second, and the comparator's QN row at the right of the second. Returns the rail over
    them and the x of the QN row, over which the NQ row goes."""
    unit = devices.unit(["XMpd", "XMnm", "XMcnm", "XMpu1", "XMpu2", "XMpu3", "XMpu4", "XMqd", "XMqn"],
                        "pfet_01v8")
    nets = {"P": "pbias", "N": "nbias", "C": "ncas", "Q": "pbias_cmp", "M": "nbias_cmp"}
    rows = {pattern: pairs(pattern, nets, "vdd") for pattern in ("PN", "NP", "C", "QM", "MQ")}
    for name, net in (("XMpd", "pbias"), ("XMnm", "nbias"), ("XMcnm", "ncas"), ("XMqd", "pbias_cmp"),
                      ("XMqn", "nbias_cmp")):
        devices.device(name, "pfet_01v8").drawn_as(sum(drawn(row, net) for row in rows.values()))
    for name in ("XMpu1", "XMpu2", "XMpu3", "XMpu4"):
        devices.device(name, "pfet_01v8").drawn_as(1)

    # the PN row, the ncas mirror and the pump gate stack, vdd at left
    placed = block.row(unit, DEVICE_X, bottom, rows["PN"], "pbias", "vdd", diodes=["pbias"],
                       tracks=["nbias"])
    x = grid(placed["diff"].right + ROW_GAP)
    placed = block.row(unit, x, bottom, rows["C"], "pbias", "vdd", tracks=[None, "ncas"])
    stack = ["vdd", "vdd", "pu1", "pu2", "pu3", "pump_n", "pump_n"]
    block.row(unit, grid(placed["diff"].right + ROW_GAP), bottom, stack, "pbias", "vdd",
              tracks=[None, None, "pump_n"])
    bottom = block.band("ntap", bottom, unit.w)

    # the NP row, the pcas diode and the QN row
    placed = block.row(unit, DEVICE_X, bottom, rows["NP"], "pbias", "vdd", diodes=["pbias"],
                       tracks=["nbias"])
    cascode = devices.device("XMcpd", "pfet_01v8")
    nets = ["vdd", "vdd", "pcas", "pcas"]
    cascode.drawn_as(drawn(nets, "pcas"))
    block.row(cascode, grid(placed["diff"].right + ROW_GAP), bottom, nets, "pcas", "vdd", diodes=["pcas"])
    x = grid(block.right - 2.0 - diffusion_length(unit.l, 6))
    block.row(unit, x, bottom, rows["QM"], "pbias_cmp", "vdd", diodes=["pbias_cmp"],
              tracks=[None, None, None, "nbias_cmp"], gate_track=1.25)
    return block.band("ntap", bottom, unit.w), x, rows["MQ"]


def pump_pfets(block, devices, bottom, comparator_x, comparator_row):
    """The pump_p diode in two rows between dummies, with the comparator's NQ row beside the first."""
    unit = devices.device("XMppd", "pfet_01v8")
    mirror = devices.device("XMqd", "pfet_01v8")
    rows = 2
    per_row = unit.copies // rows
    unit.drawn_as(rows * per_row)
    for index in range(rows):
        nets = pairs("p" * (per_row // 2), {"p": "pump_p"}, "vdd")
        placed = block.row(unit, DEVICE_X, bottom, nets, "pump_p", "vdd", diodes=["pump_p"])
        height = unit.w
        if index == 0:
            if placed["diff"].right + ROW_GAP > comparator_x:
                raise ValueError(f"the pump_p diode reaches x = {placed['diff'].right:g} um, into the NQ row")
            block.row(mirror, comparator_x, bottom, comparator_row, "pbias_cmp", "vdd", diodes=["pbias_cmp"],
                      tracks=["nbias_cmp"])
            height = max(height, mirror.w)
        bottom = block.band("ntap", bottom, height)
    return bottom


def decoupling(block, devices, bottom):
    """The line decoupling MIMs in one row over the top vdd rail, under a vss rail of their own.
    Each top plate is fed on met4 from its spine, and each bottom plate tabs to its rail,
    but the pump_p plate of XCpp, which runs on met3 to its spine."""
    cell = block.cell
    capacitors = [(devices.device(name, "cap_mim_m3_1"), top, plate) for name, top, plate in MIMS]
    low = grid(bottom.top + MIM_CLEAR)
    height = max(device.l for device, _, _ in capacitors)
    vss = block.rail("ptap", grid(low + height + MIM_CLEAR))

    # feed the top plates below the vdd rail, the farthest lowest
    x = DEVICE_X + 1.5
    feeds = 0
    for device, top, plate in capacitors:
        cap = mim(cell, x, low, device.w, device.l)
        middle = grid(cap["capm"].center().x)
        if top == "vdd":
            via(cell, "m1", "m4", middle, grid(bottom.center().y), long="x")
            rect(cell, "m4", middle - 0.4, grid(bottom.center().y - 0.2), middle + 0.4, cap["top"].bottom + 0.4)
        else:
            level = grid(bottom.bottom - 0.8 - FEED_PITCH * feeds)
            feeds += 1
            spine = SPINES[top]
            via(cell, "m3", "m4", spine, level)
            block.wiring.landings.setdefault((top, spine), []).append(level)
            rect(cell, "m4", spine - 0.2, level - 0.2, middle + 0.4, level + 0.2)
            rect(cell, "m4", middle - 0.4, level - 0.2, middle + 0.4, cap["top"].bottom + 0.4)

        # tab the bottom plate to its rail, or to the pump_p spine
        edge = cap["bottom"]
        if plate == "vdd":
            rect(cell, "m3", middle - 0.5, grid(bottom.center().y - 0.17), middle + 0.5, edge.bottom + 0.1)
            via(cell, "m1", "m3", middle, grid(bottom.center().y), long="x")
        elif plate == "vss":
            rect(cell, "m3", middle - 0.5, edge.top - 0.1, middle + 0.5, grid(vss.center().y + 0.17))
            via(cell, "m1", "m3", middle, grid(vss.center().y), long="x")
        else:
            level = grid(edge.center().y)
            spine = SPINES[plate]
            rect(cell, "m3", spine - 0.165, level - 0.4, edge.left + 0.1, level + 0.4)
            block.wiring.landings.setdefault((plate, spine), []).append(level)
        x = grid(x + device.w + MIM_GAP)
    if x - MIM_GAP > block.right:
        raise ValueError(f"the decoupling MIMs reach x = {x - MIM_GAP:g} um, beyond the rails at {block.right:g} um")
    return vss


def guards(block, limit):
    """Guard spines either side of the pump gate lines up to limit, tied to the rails they cross."""
    spines = {}
    for (net, x), ys in block.wiring.landings.items():
        spines.setdefault(net, []).extend(y for y in ys if y < limit)
    for guard, (net, kind) in GUARDS.items():
        low, high = grid(min(spines[net]) - 0.5), grid(max(spines[net]) + 0.5)
        x = SPINES[guard]
        rect(block.cell, "m3", grid(x - 0.165), low, grid(x + 0.165), high)
        for rail_kind, box in block.rails:
            if rail_kind == kind and low <= box.center().y <= high:
                via(block.cell, "m1", "m3", x, grid(box.center().y))


def create(layout):
    """The bias generator in bands of rows between tap rails: the reference array, the small
    nfets and the pump nfets over the substrate, the pfet mirrors and the pump_p diode in one
    well, and the decoupling MIMs on top.

    Every row is one diffusion with a dummy finger at each end at the row's own pitch, so that
    matched fingers see the same distances to its edges. Source and drain columns are on met1,
    met2 tracks run along the rows to met3 spines at the left edge, and the supplies run up
    met2 straps at the right edge. The pump gate lines have the outermost spines, each between
    guard spines on a rail, and no other net's track runs past them."""
    cell = layout.create_cell("bias")
    devices = schematic("bias")
    block = Block(cell)
    reference = devices.device("XMref01", "nfet_01v8")
    block.right = grid(DEVICE_X + diffusion_length(reference.l, 10) + 1.0)

    # draw the nfets over the substrate
    bottom = block.rail("ptap", 0.0)
    top = reference_array(block, devices, bottom)
    top = small_nfets(block, devices, top)
    top = pump_nfets(block, devices, top)

    # draw the pfets in one well
    well_bottom = block.rail("ntap", grid(top.top + WELL_GAP))
    top, comparator_x, comparator_row = mirror_pfets(block, devices, well_bottom)
    top = pump_pfets(block, devices, top, comparator_x, comparator_row)
    rect(cell, "nwell", RAIL_LEFT - WELL, well_bottom.bottom - WELL, block.right + 0.4 + WELL, top.top + WELL)
    decoupling(block, devices, top)

    # draw the spines
    spines = block.wiring.draw()

    # Stop the guards under the MIM row, where the pump_p tab of XCpp crosses the channel.
    guards(block, top.bottom)

    # run the supplies up their straps and label the ports
    for net, (x0, x1) in (("vdd", (block.right, block.right + 0.4)), ("vss", (block.right + 0.8, block.right + 1.2))):
        kind = "ntap" if net == "vdd" else "ptap"
        boxes = [box for rail_kind, box in block.rails if rail_kind == kind]
        low = min(box.bottom for box in boxes)
        high = max(box.top for box in boxes)
        strap = rect(cell, "m2", x0, low, x1, high)
        for box in boxes:
            via(cell, "m1", "m2", grid((x0 + x1) / 2), grid(box.center().y))
        label(cell, "m2", net, strap)
    for (net, _), box in spines.items():
        label(cell, "m3", net, box)
    return cell
