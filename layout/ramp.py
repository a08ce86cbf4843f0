"""Ramp generator layout"""

import math

import klayout.db as db

from layout.comparator import Wiring, columns, diode, fingers, track, via
from layout.kit import (CONTACT_TO_GATE, GATE_CONTACT_GAP, IMPLANT, LAYERS, SD_END, SD_INNER, WELL, diffusion_length,
                        grid, label, mim, nwell, rect, stack, tap)
from layout.sizes import SizeError, kind, schematic

# rails, channels and rows
RAIL = 0.34
RAIL_GAP = 0.27
TRACK_PITCH = 0.5
CHANNEL_GAP = 0.6
UNIT_GAP = 0.6
ROW_X = 1.0
STRIP = 0.13
POLY_END = 0.46

# met3 spines at the left edge
SPINE_PITCH = 0.8
PORTS = ["vdd", "vss", "nref", "ramp_reset", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "ramp"]

# the gate band of the steering switches and the decode
BAND_GAP = 0.6
BAND_STRIP = 0.07

# the supply hold from the left: columns and the net of a diode's tie
HOLD = {"XMv2": (["vss", "vs"], "vs"), "XMv1": (["vs", "vb"], "vb"), "XMa": (["x", "g"], None),
        "XMst": (["vb", "vdd"], None), "XMdump": (["dump", "vdd"], None)}

# Contact the pfet drains with one contact each, because a contact row along the whole width
# lies beside the gate line and couples the ramp into it. The drains carry nA.
DRAIN_CONTACT = 0.17

# the ramp bus between its vss shields, and the MIM over it
SHIELD_GAP = 0.5
MIM_CLEAR = 1.5
FEED_CLEAR = 2.0
COVER = 1.0


def name_net(cell, layer, text, box):
    """A text on layer's metal that names an inner net, with no pin."""
    centre = box.center()
    cell.shapes(cell.layout().layer(LAYERS[layer][0], 5)).insert(db.DText(text, centre.x, centre.y))


# series chains of the nref devices

def chains(devices, gate, model):
    """The series chains of the devices of model on gate, each a list of (device, near net, far net)
    from one end.

    A chain runs on through every net that joins exactly two of those devices and nothing else in
    the schematic, so a rung of two cells is one chain of four devices."""
    members = [device for device in devices.devices.values()
               if kind(device.model) == model and device.nets[1] == gate]
    touching = {}
    for device in devices.devices.values():
        for net in set(device.nets):
            touching.setdefault(net, []).append(device)
    inner = {net for net, users in touching.items()
             if len(users) == 2 and all(user in members and user.nets[3] != net for user in users)}

    found, used = [], set()
    for device in members:
        ends = [net for net in (device.nets[0], device.nets[2]) if net not in inner]
        if device.name in used or not ends:
            continue
        chain, near, current = [], ends[0], device
        while True:
            far = current.nets[2] if current.nets[0] == near else current.nets[0]
            chain.append((current, near, far))
            used.add(current.name)
            if far not in inner:
                break
            current, near = next(user for user in touching[far] if user is not current), far
        found.append(chain)
    loose = [device.name for device in members if device.name not in used]
    if loose:
        raise SizeError(f"{' '.join(loose)} on {gate} form a loop with no end")
    return found


def cells_of(chain, size):
    """The cells of a chain, size devices each, as (names, nets from the chain's start)."""
    if len(chain) % size:
        names = " ".join(device.name for device, _, _ in chain)
        raise SizeError(f"the ladder draws cells of {size} devices in series, but the chain {names} has "
                        f"{len(chain)}")
    cells = []
    for index in range(0, len(chain), size):
        part = chain[index:index + size]
        cells.append(([device.name for device, _, _ in part], [part[0][1]] + [far for _, _, far in part]))
    return cells


def ladder_row(devices, gate):
    """The columns of the ladder row from left to right, each (names, width, nets bottom to top),
    None for a dummy, and the number of devices in a cell.

    The chain that reaches x is the base sink, split into two columns at the centre. The rest are
    placed outwards in the schematic's order, each to mirror positions either side: the two legs
    of a pair of parallel chains, or the halves of a chain of several cells. Cells of chains that
    join others only at their ends follow in pairs, and an odd one left over goes at the centre.
    A cell's net inside its chain is drawn at the bottom, and vss at the bottom of a single cell."""
    found = chains(devices, gate, "nfet_01v8")
    base = [chain for chain in found if any("x" in (start, end) for _, start, end in chain)]
    if len(base) != 1:
        raise SizeError(f"the ladder row needs one chain on x for the base sink, not {len(base)}")
    base = base[0]
    rest = [chain for chain in found if chain is not base]
    size = math.gcd(*[len(chain) for chain in rest])
    width = devices.unit([device.name for chain in rest for device, _, _ in chain], "nfet_01v8").w

    def columns_of(chain):
        """The chain's cells as columns, each with its chain-inner net at the bottom."""
        cells = cells_of(chain, size)
        inner = {nets[-1] for _, nets in cells[:-1]}
        placed = []
        for names, nets in cells:
            if nets[-1] in inner or nets[-1] == "vss":
                names, nets = names[::-1], nets[::-1]
            placed.append((names, width, nets))
        return placed

    # split the base sink at the centre
    half = len(base) // 2
    if len(base) % 2 or half > size:
        raise SizeError(f"the ladder row draws the base sink as two columns of at most {size} devices, not "
                        f"{len(base)} devices")
    base_width = devices.unit([device.name for device, _, _ in base], "nfet_01v8").w
    left_base = ([device.name for device, _, _ in base[:half]][::-1], base_width,
                 [far for _, _, far in base[:half]][::-1] + [base[0][1]])
    right_base = ([device.name for device, _, _ in base[half:]], base_width,
                  [base[half][1]] + [far for _, _, far in base[half:]])
    left, right = [left_base], [right_base]

    # group the chains by their ends
    groups = {}
    for chain in rest:
        groups.setdefault(frozenset((chain[0][1], chain[-1][2])), []).append(chain)
    waiting = []
    for group in groups.values():
        if len(group) == 1 and len(group[0]) == size:
            waiting.extend(columns_of(group[0]))
            continue
        if len(group) == 1:
            cells = columns_of(group[0])
            left += cells[:len(cells) // 2][::-1]
            right += cells[len(cells) // 2:]
        else:
            for index, chain in enumerate(group):
                (left if index % 2 == 0 else right).extend(columns_of(chain))
        while len(waiting) >= 2:
            left.append(waiting.pop(0))
            right.append(waiting.pop(0))
    if len(left) != len(right) or len(waiting) > 1:
        raise SizeError("the ladder row's cells do not fall into mirrored pairs")
    return [None] + left[::-1] + waiting + right + [None], size


# rows of units under shared gates

def unit_row(cell, model, x, y, units, lengths, gap, contact="left", drain=None):
    """Units side by side from (x, y), each on its own diffusion under gates that run across the
    whole row, W along x and L along y.

    units gives each unit's width and the nets of its columns from the bottom up, None for a
    dummy of the given width, whose columns are joined on met1, or "empty" for a gap of that
    width. The outer columns are contacted up to met1 and the inner ones on li. The gates meet beyond the row's end given by contact
    ("left", "right" or "both") in one poly contact up to met1. Returns the units as dicts of
    diff, columns (net and pad) and x, and the gate contacts by side. drain, where given, is the
    length of the top column's contacts on every unit that is no dummy, centred on the unit."""
    pmos = kind(model).startswith("pfet")
    height = 2 * SD_END + sum(lengths) + (len(lengths) - 1) * SD_INNER
    gates, low = [], grid(y + SD_END)
    for length in lengths:
        gates.append((low, grid(low + length)))
        low = grid(low + length + SD_INNER)

    placed, left = [], x
    for width, nets in units:
        if nets == "empty":
            placed.append(None)
            left = grid(left + width + gap)
            continue
        diff = rect(cell, "diff", left, y, grid(left + width), grid(y + height))
        levels = [grid(y + SD_END - CONTACT_TO_GATE - 0.17)] + [grid(top + CONTACT_TO_GATE) for _, top in gates]
        pads = []
        for index, level in enumerate(levels):
            outer = index in (0, len(levels) - 1)
            inset = 0.06
            if drain is not None and index == len(levels) - 1 and nets is not None:
                inset = grid((width - drain) / 2)
            box = db.DBox(grid(left + inset), level, grid(left + width - inset), grid(level + 0.17))
            layer = "m1" if outer or nets is None else "li"
            pads.append(stack(cell, "diff", layer, box, long="x")[layer])
        if nets is None:
            centre = grid(diff.center().x)
            rect(cell, "m1", grid(centre - STRIP), pads[0].bottom, grid(centre + STRIP), pads[-1].top)
            names = ["gate"] * len(pads)
        else:
            names = nets
            for net, pad in list(zip(names, pads))[1:-1]:
                name_net(cell, "li", net, pad)
        placed.append({"diff": diff, "columns": list(zip(names, pads)), "x": grid(diff.center().x)})
        left = grid(left + width + gap)
    right = grid(left - gap)
    rect(cell, "psdm" if pmos else "nsdm", grid(x - IMPLANT), grid(y - IMPLANT), grid(right + IMPLANT),
         grid(y + height + IMPLANT))

    # run the gates across the row and join them beyond its ends
    sides = {"left": ["left"], "right": ["right"], "both": ["left", "right"]}[contact]
    x0 = grid(x - POLY_END) if "left" in sides else grid(x - 0.13)
    x1 = grid(right + POLY_END) if "right" in sides else grid(right + 0.13)
    for low, high in gates:
        rect(cell, "poly", x0, low, x1, high)
    pads = {}
    for side in sides:
        edge = x if side == "left" else right
        sign = -1 if side == "left" else 1
        outer, inner = grid(edge + sign * POLY_END), grid(edge + sign * 0.13)
        rect(cell, "poly", min(outer, inner), gates[0][0], max(outer, inner), gates[-1][1])
        near = grid(edge + sign * GATE_CONTACT_GAP)
        far = grid(near + sign * 0.17)
        box = db.DBox(min(near, far), grid(gates[0][0] + 0.08), max(near, far), grid(gates[-1][1] - 0.08))
        pads[side] = stack(cell, "poly", "m1", box, long="y")["m1"]

    # Tie each dummy's columns to the gate beside it, so that all its terminals share one net
    # and the comparison drops it.
    for unit in (placed[0], placed[-1]):
        if unit["columns"][0][0] != "gate":
            continue
        side = "left" if unit is placed[0] else "right"
        if side not in pads:
            raise ValueError(f"the dummy at the {side} end of the row has no gate contact beside it")
        gate = pads[side]
        level = grid(gate.center().y)
        rect(cell, "m1", min(gate.left, unit["x"]), grid(level - STRIP), max(gate.right, unit["x"]), grid(level + STRIP))
    return {"units": placed, "gates": pads, "left": x, "right": right, "top": grid(y + height)}


def strip(cell, pad, y, half=STRIP):
    """A met1 strip from a column pad to the met2 track at y; returns its x."""
    x = grid(pad.center().x)
    rect(cell, "m1", grid(x - half), min(pad.bottom, grid(y - 0.13)), grid(x + half), max(pad.top, grid(y + 0.13)))
    via(cell, "m1", "m2", x, y, long="x")
    return x


def to_rail(cell, pad, rail_box):
    """A met1 strip from a column pad to a rail."""
    x = grid(pad.center().x)
    rect(cell, "m1", grid(x - STRIP), min(pad.bottom, rail_box.bottom), grid(x + STRIP), max(pad.top, rail_box.top))


def riser(cell, x, start, end):
    """A met3 strip at x from a met1 pad at height start to the met2 track at height end."""
    via(cell, "m1", "m3", x, start)
    rect(cell, "m3", grid(x - 0.15), grid(min(start, end) - 0.15), grid(x + 0.15), grid(max(start, end) + 0.15))
    via(cell, "m2", "m3", x, end, long="x")


class Channel:
    """Met2 tracks over a band, each drawn once its ends are known. A lane is a net, or a tuple of
    nets that share one height on parts of the band apart from each other."""

    def __init__(self, cell, lanes, bottom):
        self.cell = cell
        self.heights, self.xs = {}, {}
        for index, lane in enumerate(lanes):
            for net in (lane,) if isinstance(lane, str) else lane:
                self.heights[net] = grid(bottom + CHANNEL_GAP + TRACK_PITCH * index)
                self.xs[net] = []
        self.top = grid(bottom + 2 * CHANNEL_GAP + TRACK_PITCH * (len(lanes) - 1)) if lanes else bottom

    def reach(self, net, x):
        """Take net's track to x; returns its height."""
        self.xs[net].append(x)
        return self.heights[net]

    def draw(self, named=()):
        boxes = {}
        for net, xs in self.xs.items():
            if xs:
                boxes[net] = track(self.cell, self.heights[net], xs)
                if net in named:
                    name_net(self.cell, "m2", net, boxes[net])

        # check that the nets of a shared lane keep apart
        for net, box in boxes.items():
            for other, near in boxes.items():
                if net < other and self.heights[net] == self.heights[other] and box.left < near.right + 0.14 \
                        and near.left < box.right + 0.14:
                    raise ValueError(f"the tracks of {net} and {other} meet in one lane of the channel")
        return boxes


def pfet_order(sources, inputs, replica):
    """The pfet row: the charging copies and the mirror input common-centroid in ABBA groups
    either side of the replica, the diode nearest it on the right, and a dummy at each end."""
    if len(sources) != len(inputs) or len(sources) % 2:
        raise SizeError(f"the pfet row draws an even number of charging copies and as many input copies, not "
                        f"{len(sources)} and {len(inputs)}")
    half = len(sources) // 2
    pattern = []
    for index in range(half):
        pattern += ["c", "i"] if index % 2 == 0 else ["i", "c"]
    pools = {"c": list(sources), "i": inputs[1:half + 1] + inputs[:1] + inputs[half + 1:]}
    names = [pools[key].pop(0) for key in pattern[::-1] + ["v"] + pattern if key != "v"]
    middle = len(pattern)
    return [None] + names[:middle] + [replica] + names[middle:] + [None]


def band_rows(devices, names):
    """The gate band's devices as two rows of diffusions, each (devices, columns): the nfets that
    steer a ladder node into x, each with an nfet partner from the node on the same diffusion,
    then the other nfets, and in the upper row a pfet partner above its nfet, then the other
    pfets. Every other steering diffusion is mirrored, so that x columns face x columns and the
    partners' columns face each other. Returns the rows and the steering nodes."""
    band = [devices.devices[name] for name in names]
    steering = [device for device in band if kind(device.model) == "nfet_01v8" and "x" in (device.nets[0],
                                                                                          device.nets[2])]
    lower, upper, nodes, used = [], [], [], set()
    for device in steering:
        node = device.nets[2] if device.nets[0] == "x" else device.nets[0]
        partners = [other for other in band if other is not device and node in (other.nets[0], other.nets[2])]
        if len(partners) != 1:
            raise SizeError(f"{device.where}: {device.name} steers {node}, which needs one switch beside it, not "
                            f"{len(partners)}")
        partner = partners[0]
        far = partner.nets[2] if partner.nets[0] == node else partner.nets[0]
        nodes.append(node)
        used.update((device.name, partner.name))
        if kind(partner.model) == "nfet_01v8" and len(lower) % 2:
            lower.append(([partner, device], [far, node, "x"]))
        elif kind(partner.model) == "nfet_01v8":
            lower.append(([device, partner], ["x", node, far]))
        else:
            lower.append(([device], ["x", node]))
            upper.append(([partner], [far, node], len(lower) - 1))
    for device in band:
        if device.name in used:
            continue
        ends = [device.nets[0], device.nets[2]]
        if "vss" in ends[1:] or "vdd" in ends[1:]:
            ends = ends[::-1]
        if kind(device.model) == "nfet_01v8":
            lower.append(([device], ends))
        elif kind(device.model) == "pfet_01v8":
            upper.append(([device], ends, None))
        else:
            raise SizeError(f"{device.where}: the gate band draws no {device.model}")
    return lower, upper, nodes


def band_row(cell, items, x, y, side, gap):
    """One row of the gate band from (x, y), each item on its own diffusion with a gate contact on
    side of every finger; returns the drawn rows with their devices."""
    drawn = []
    for item in items:
        members, nets = item[0], item[1]
        width = {device.w for device in members}
        if len(width) != 1:
            raise SizeError(f"{members[0].where}: {' '.join(device.name for device in members)} share a diffusion but "
                            f"not a width")
        for device in members:
            device.drawn_as(1)
        if len(item) > 2 and item[2] is not None:
            x = item[2]
        row = fingers(cell, members[0].model, x, y, members[0].w, [device.l for device in members], nets,
                      sides=[side] * len(members))
        drawn.append((row, members))
        x = grid(row["diff"].right + gap)

    # Cover the row with one implant, because the gaps are narrower than its spacing.
    if drawn:
        pmos = kind(drawn[0][1][0].model).startswith("pfet")
        diffs = [row["diff"] for row, _ in drawn]
        rect(cell, "psdm" if pmos else "nsdm", grid(min(diff.left for diff in diffs) - IMPLANT),
             grid(min(diff.bottom for diff in diffs) - IMPLANT), grid(max(diff.right for diff in diffs) + IMPLANT),
             grid(max(diff.top for diff in diffs) + IMPLANT))
    return drawn


def gate_band(cell, devices, names, left, y, ends, upper, drawn, fed=()):
    """The steering switches and the trim decode from (left, y) between a vss rail and a vdd rail of
    their own, which run to ends: the nfets in one row, the gate channel over them and the pfets
    above it. Every gate and every column of a net of neither a supply nor the upper channel runs
    on met1 to the gate channel; columns of the upper channel's nets go up to it on met3, except
    those of the nets in fed, which are returned by net for the caller to join below the band.
    Returns the channel, the two rails and those columns."""
    rail_box = band_rail(cell, "ptap", left, y, ends[0])
    feeds = {net: [] for net in fed}
    lower_items, upper_items, _ = band_rows(devices, names)
    nets = []
    for items in (lower_items, upper_items):
        for item in items:
            for device in item[0]:
                drawn.add(device.name)
                for net in (device.nets[1], device.nets[0], device.nets[2]):
                    if net not in ("vss", "vdd") and net not in upper.heights and net not in nets:
                        nets.append(net)
    nets.sort(key=lambda net: (not net.startswith("trim"), not net[-1].isdigit(), net))

    # draw the nfets
    y = grid(rail_box.top + RAIL_GAP)
    lower = band_row(cell, lower_items, left, y, "top", BAND_GAP)
    height = max(device.w for item in lower_items for device in item[0])
    channel = Channel(cell, nets, grid(y + height + GATE_CONTACT_GAP + 0.17))

    # draw the pfets over the channel, a partner above its nfet
    pfet_y = grid(channel.top + GATE_CONTACT_GAP + 0.17 + 0.1)
    for index, item in enumerate(upper_items):
        if item[2] is not None:
            upper_items[index] = (item[0], item[1], lower[item[2]][0]["diff"].left)
    # Start the other pfets right of the last nfet, because their met1 strips come down through the
    # channel where the nfets' strips go up.
    start = grid(max(row["diff"].right for row, _ in lower) + 1.0)
    higher = band_row(cell, upper_items, start, pfet_y, "bottom", BAND_GAP) if upper_items else []
    top = grid(max([pfet_y + device.w for item in upper_items for device in item[0]] + [pfet_y]) + 0.4)

    # run the columns and the gates
    for rows, side in ((lower, "top"), (higher, "bottom")):
        for row, members in rows:
            for net, pad in row["columns"]:
                x = grid(pad.center().x)
                if net == "vss":
                    to_rail(cell, pad, rail_box)
                elif net == "vdd":
                    rect(cell, "m1", pad.left, pad.bottom, pad.right, grid(top + 0.1))
                elif net in feeds:
                    feeds[net].append(pad)
                elif net in upper.heights:
                    riser(cell, x, grid(pad.center().y), upper.reach(net, x))
                else:
                    strip(cell, pad, channel.reach(net, x), BAND_STRIP)
            for poly, pad, device in zip(row["poly"], row["gates"][side], members):
                x = grid(poly.center().x)
                via(cell, "li", "m1", x, grid(pad.center().y), long="y")
                box = db.DBox(grid(x - 0.1), pad.bottom, grid(x + 0.1), pad.top)
                strip(cell, box, channel.reach(device.nets[1], x), BAND_STRIP)
    vdd = band_rail(cell, "ntap", left, top, ends[1])
    rect(cell, "nwell", grid(left - 1.0 - WELL), grid(pfet_y - WELL), grid(ends[1] + WELL), grid(vdd.top + WELL))
    return channel, rail_box, vdd, feeds


def feed(cell, pads, y, end, layer):
    """Join column pads on a bus of layer (met3 or met4) at height y and run it to end, where a
    met4 riser starts."""
    xs = [end]
    for pad in pads:
        x, level = grid(pad.center().x), grid(pad.center().y)
        via(cell, "m1", layer, x, level)
        rect(cell, layer, grid(x - 0.15), grid(y - 0.15), grid(x + 0.15), grid(level + 0.15))
        xs.append(x)
    rect(cell, layer, grid(min(xs) - 0.15), grid(y - 0.15), grid(max(xs) + 0.15), grid(y + 0.15))
    if layer == "m3":
        via(cell, "m3", "m4", end, y)


def band_rail(cell, kind_, left, y, end):
    """A tap rail on met1 from just left of the gate band to end."""
    x = grid(left - 1.0)
    tap(cell, kind_, x, y, end, grid(y + RAIL), top="m1", well=False)
    return rect(cell, "m1", x, y, end, grid(y + RAIL))


def gate_strip(cell, row, y):
    """Bring a row's top gate bar down over its first finger to the met2 track at y."""
    bar = row["gates"]["top"][0]
    x = grid(row["poly"][0].center().x)
    via(cell, "li", "m1", x, grid(bar.center().y), long="x")
    strip(cell, db.DBox(grid(x - 0.1), bar.bottom, grid(x + 0.1), bar.top), y)


def supply_hold(cell, devices, x, y, channel, drawn, end, lifted):
    """The supply hold beside the pfet row from (x, y): XMv2 and XMv1 as diodes, XMa, the start-up
    device XMst and the dump's copy of XMa where the schematic has one, each on its own diffusion
    under a tap rail of their own, which runs to end. The columns and gates of the lifted net join
    on met1 and go over the rail on met2 to the lifted pad, which keeps that net out of the channel.
    A vss column also feeds the channel's vss lane. Every other column and gate goes down to the
    channel. Returns the rail."""
    lifted_net, lifted_pad = lifted
    lifted_columns, lifted_gates = [], []
    parts = [(name, *HOLD[name]) for name in HOLD if name in devices.devices]
    sizes = [devices.device(name, "nfet_01v8") for name, _, _ in parts]
    height = max(device.w for device in sizes)
    rail_y = grid(y + height + GATE_CONTACT_GAP + 0.17 + 0.27)
    tap(cell, "ptap", x, rail_y, end, grid(rail_y + RAIL), top="m1", well=False)
    rail_box = rect(cell, "m1", x, rail_y, end, grid(rail_y + RAIL))

    left = grid(x + 0.3)
    for (name, nets, tie), device in zip(parts, sizes):
        device.drawn_as(1)
        drawn.add(name)
        drain, gate, source = device.nets[:3]
        if {drain, source} != set(nets):
            raise SizeError(f"{device.where}: {name} joins {drain} and {source}, but its layout joins {' '.join(nets)}")
        row = fingers(cell, device.model, left, y, device.w, device.l, nets, bar="top")
        if tie:
            if gate != tie:
                raise SizeError(f"{device.where}: {name} is drawn as a diode on {tie}, but its gate is {gate}")
            diode(cell, row, tie)
        elif gate == lifted_net:
            bar = row["gates"]["top"][0]
            lifted_gates.append((grid(row["poly"][0].center().x), grid(bar.center().y)))
            via(cell, "li", "m1", *lifted_gates[-1], long="x")
        else:
            gate_strip(cell, row, channel.reach(gate, grid(row["poly"][0].center().x)))
        for net, pad in row["columns"]:
            if net == "vss":
                to_rail(cell, pad, rail_box)
                if "vss" in channel.heights:
                    strip(cell, pad, channel.reach("vss", grid(pad.center().x)))
            elif net == lifted_net:
                lifted_columns.append(pad)
            else:
                strip(cell, pad, channel.reach(net, grid(pad.center().x)))
        left = grid(row["diff"].right + 0.6)
    rect(cell, "nsdm", grid(x + 0.3 - IMPLANT), grid(y - IMPLANT), grid(left - 0.6 + IMPLANT),
         grid(y + height + IMPLANT))

    # join the lifted columns to the gate bar on met1
    if len(lifted_gates) != 1:
        raise SizeError(f"the supply hold lifts {lifted_net} from one gate, not {len(lifted_gates)}")
    gate_x, level = lifted_gates[0]
    xs = [gate_x]
    for pad in lifted_columns:
        if not pad.bottom + 0.13 <= level <= pad.top - 0.13:
            raise ValueError(f"a column of {lifted_net} in the supply hold ends below its gate bar")
        xs.append(grid(pad.center().x))
    rect(cell, "m1", grid(min(xs) - 0.13), grid(level - 0.13), grid(max(xs) + 0.13), grid(level + 0.13))

    # take the net over the rail to the lifted pad
    route = grid(rail_box.top + 1.0)
    if not lifted_pad.bottom + 0.2 <= route <= lifted_pad.top - 0.2:
        raise ValueError(f"the met2 route of {lifted_net} misses its pad")
    pad_x = grid(lifted_pad.center().x)
    via(cell, "m1", "m2", gate_x, level, long="x")
    rect(cell, "m2", grid(gate_x - 0.14), level, grid(gate_x + 0.14), grid(route + 0.14))
    track(cell, route, [pad_x, gate_x])
    via(cell, "m1", "m2", pad_x, route, long="x")
    return rail_box


def reset_switch(cell, devices, x, y, feed_x, shield, drawn):
    """XMr beside the ramp feed from (x, y): its drain on met3 to the feed, its source and a tap
    on the upper shield, and its gate out to the right on met1 as the ramp_reset pin."""
    device = devices.device("XMr", "nfet_01v8")
    device.drawn_as(1)
    drawn.add("XMr")
    drain, gate, source = device.nets[:3]
    if {drain, source} != {"ramp", "vss"} or gate != "ramp_reset":
        raise SizeError(f"{device.where}: XMr is drawn from ramp to vss on ramp_reset")
    row = fingers(cell, device.model, x, y, device.w, device.l, ["ramp", "vss"], bar="top")
    pad = columns(row, "ramp")[0]
    level = grid(pad.center().y)
    via(cell, "m1", "m3", grid(pad.center().x), level)
    rect(cell, "m3", grid(feed_x - 0.15), grid(level - 0.15), grid(pad.center().x + 0.15), grid(level + 0.15))

    # tie the source and a tap beside it to the shield
    pad = columns(row, "vss")[0]
    diff = row["diff"]
    tie = tap(cell, "ptap", grid(diff.right + 0.3), diff.bottom, grid(diff.right + 0.71), diff.top, top="m1")
    rect(cell, "m1", pad.left, pad.bottom, tie["m1"].right, pad.top)
    strip(cell, db.DBox(pad.left, grid(shield.center().y), pad.right, pad.top), grid(shield.center().y))

    # run the gate out on met1 as the pin
    bar = row["gates"]["top"][0]
    via(cell, "li", "m1", grid(bar.center().x), grid(bar.center().y), long="x")
    pin = rect(cell, "m1", grid(bar.center().x - 0.13), grid(bar.center().y - 0.13), grid(bar.center().x + 3.0),
               grid(bar.center().y + 0.13))
    label(cell, "m1", "ramp_reset", pin)


def ladder(cell, device, units, size, dummy_width, y, rail, rail_end):
    """The ladder row from height y in size rows of devices, the first device of every cell in the
    lowest, each device on its own diffusion, with a tap rail between the rows and each cell's
    inner nets joined across it. Returns the columns with their outer pads, the gate contact at the
    left end and the top of the row."""
    rows = []
    for part in range(size):
        specs = []
        for unit in units:
            if unit is None:
                specs.append((dummy_width, None))
            elif part < len(unit[0]):
                specs.append((unit[1], unit[2][part:part + 2]))
            else:
                specs.append((unit[1], "empty"))
        rows.append(unit_row(cell, device.model, ROW_X, y, specs, [device.l], UNIT_GAP, contact="both"))
        if part < size - 1:
            between = rail("ptap", grid(rows[-1]["top"] + RAIL_GAP), rail_end, top="li")
            y = grid(between.top + RAIL_GAP)
    for side in ("left", "right"):
        rect(cell, "m1", rows[0]["gates"][side].left, rows[0]["gates"][side].bottom, rows[-1]["gates"][side].right,
             rows[-1]["gates"][side].top)

    placed = []
    for index, unit in enumerate(units):
        column = [row["units"][index] for row in rows]
        if unit is not None:
            for part in range(len(unit[0]) - 1):
                (net, pad), (_, upper) = column[part]["columns"][1], column[part + 1]["columns"][0]
                x = grid(column[part]["x"])
                name_net(cell, "m1", net, rect(cell, "m1", grid(x - STRIP), pad.bottom, grid(x + STRIP), upper.top))
            top = column[len(unit[0]) - 1]
        else:
            top = column[-1]
        placed.append({"columns": [column[0]["columns"][0], top["columns"][-1]], "x": column[0]["x"]})
    return {"units": placed, "gates": rows[-1]["gates"], "top": rows[-1]["top"], "base": rows[0]["units"][0]["diff"].bottom}


def create(layout):
    """The ramp generator in bands from the bottom: the ladder row between its channels, the gate
    band of the steering switches and the trim decode, the charging source and its replicas in
    one row with the supply hold beside it, and the ramp bus between vss shields under the ramp
    MIM and its reset switch, with vb's MIM beyond the bus's end.

    The ladder's devices and the base sink are units on their own diffusions, in rows under gates
    that run across each row, so every unit sees the same diffusion edges, and a cell's devices
    lie in one column. The pfet row is drawn alike under one gate. Met2 tracks run along the
    channels, met3 spines at the left edge carry the ports and the nets that join two channels,
    and the supplies run up met2 straps at the right edge."""
    cell = layout.create_cell("ramp")
    devices = schematic("ramp")
    wiring = Wiring(cell)
    drawn = set()
    rails = []

    # read the ladder row and the pfet row
    units, size = ladder_row(devices, "nref")
    unit_device = devices.device(units[1][0][0], "nfet_01v8")
    for unit in units:
        for name in unit[0] if unit else []:
            devices.device(name, "nfet_01v8").drawn_as(1)
            drawn.add(name)
    sources = sorted((name for name in devices.devices if name.startswith("XMc")), key=lambda name: int(name[3:]))
    inputs = ["XMi"] + sorted((name for name in devices.devices if name.startswith("XMy")), key=lambda name: int(name[3:]))
    pfet = devices.unit(sources + inputs + ["XMv"], "pfet_01v8")
    for name in sources + inputs + ["XMv"]:
        devices.device(name, "pfet_01v8").drawn_as(1)
        drawn.add(name)
    order = pfet_order(sources, inputs, "XMv")

    # read the gate band
    band = [name for name, device in devices.devices.items() if kind(device.model) in ("nfet_01v8", "pfet_01v8")
            and name not in drawn and name not in HOLD and name != "XMr"]
    lower_items, upper_items, nodes = band_rows(devices, band)
    band_nets = {net for items in (lower_items, upper_items) for item in items for device in item[0]
                 for net in device.nets[:3]}
    hold_nets = {net for name in HOLD if name in devices.devices for net in devices.devices[name].nets[:3]}

    # place the spines
    ladder_nets = {net for unit in units if unit for net in unit[2]}
    fed = [net for net in ("x", "dump") if net in hold_nets | {"x"} and net in ladder_nets | band_nets]
    trims = sorted((net for net in band_nets if net.startswith("trim") and net in PORTS), reverse=True)
    spine_nets = ["nref"] + trims
    spines = {net: grid(-SPINE_PITCH * (len(spine_nets) - index)) for index, net in enumerate(spine_nets)}
    rail_left = grid(min(spines.values()) - 0.6)

    def rail(kind_, y, end, top="m1"):
        tap(cell, kind_, rail_left, y, end, grid(y + RAIL), top=top, well=False)
        box = rect(cell, top, rail_left, y, end, grid(y + RAIL))
        rails.append(("vss" if kind_ == "ptap" else "vdd", box, top))
        return box

    # size the block from its rows
    dummy_width = min(unit[1] for unit in units if unit)
    ladder_width = sum(unit[1] if unit else dummy_width for unit in units) + UNIT_GAP * (len(units) - 1)
    band_left = grid(ROW_X + ladder_width + 2.0)
    band_width = sum(diffusion_length([device.l for device in item[0]], len(item[0])) + BAND_GAP
                     for item in lower_items + [item for item in upper_items if item[2] is None]) + 1.0
    pfet_width = len(order) * (pfet.w + UNIT_GAP) - UNIT_GAP
    hold_x = grid(ROW_X + pfet_width + POLY_END + 0.2 + 1.0)
    hold_width = sum(diffusion_length(devices.device(name, "nfet_01v8").l) + 0.6 for name in HOLD
                     if name in devices.devices)
    vdd_strap = grid(max(hold_x + hold_width, band_left + band_width) + 1.5)
    vss_strap = grid(vdd_strap + 1.2)
    rail_end = grid(vss_strap + 0.4)

    # draw the ladder row
    bottom = rail("ptap", 0.0, rail_end)
    local = [unit[2][0] for unit in units if unit and unit[2][0] != "vss"]
    tops = {unit[2][-1] for unit in units if unit}
    lower = Channel(cell, list(dict.fromkeys(net for net in local if local.count(net) > 1 and net not in tops)),
                    bottom.top)
    row = ladder(cell, unit_device, units, size, dummy_width, lower.top, rail, rail_end)
    for unit, spec in zip(row["units"], units):
        net, pad = unit["columns"][0]
        if spec is None:
            continue
        if net == "vss":
            to_rail(cell, pad, bottom)
        elif net in lower.heights:
            strip(cell, pad, lower.reach(net, unit["x"]))
    lower.draw(named=lower.heights)

    # gather the upper channel's nets
    upper_nets = []
    for unit in units:
        for net in (unit[2][-1], unit[2][0]) if unit else ():
            if net not in ("vss", "x", "vdd") and net not in lower.heights and net not in upper_nets:
                upper_nets.append(net)
    upper_nets += [node for node in nodes if node not in upper_nets]

    # Put the dump on the top lane under the vss rail, since the vdd lane reaches only the strap
    # and so keeps the dump a lane away from the rung outputs.
    upper_nets = ["x"] + [net for net in upper_nets if net != "dump"] + [net for net in ("vdd", "dump")
                                                                        if net in ladder_nets | band_nets]
    upper = Channel(cell, upper_nets, row["top"])

    # draw the gate band beside the ladder
    channel, band_vss, band_vdd, feeds = gate_band(cell, devices, band, band_left, row["base"],
                                                   (rail_end, grid(vdd_strap + 0.4)), upper, drawn, fed)
    rails += [("vss", band_vss, "m1"), ("vdd", band_vdd, "m1")]
    if band_vdd.top + WELL > row["base"] + unit_device.l + 2 * SD_END:
        raise ValueError("the gate band is taller than the ladder's lowest row")
    for trim in trims:
        channel.reach(trim, spines[trim])
        wiring.land(trim, spines[trim], channel.heights[trim])
    channel.draw(named=[net for net in channel.heights if net not in PORTS])
    middle = rail("ptap", upper.top, rail_end)

    # run the ladder's columns up
    for unit, spec in zip(row["units"], units):
        high_net, high_pad = unit["columns"][-1]
        low_net, low_pad = unit["columns"][0]
        if spec is None:
            continue
        if high_net == "vss":
            to_rail(cell, high_pad, middle)
        else:
            strip(cell, high_pad, upper.reach(high_net, unit["x"]))
        if low_net in upper.heights:
            x = grid(unit["x"] + 0.3)
            riser(cell, x, grid(low_pad.center().y), upper.reach(low_net, x))

    # Tie the ladder's gates to the nref spine from the top row, since the trim tracks cross the
    # lowest one.
    pad = row["gates"]["left"]
    level = grid(pad.center().y)
    via(cell, "m1", "m2", grid(pad.center().x), level, long="x")
    track(cell, level, [grid(pad.center().x), spines["nref"]])
    wiring.land("nref", spines["nref"], level)

    # Join the steering columns of x and of the dump below the band, x on met3 and the dump on
    # met4 under it, and take each net up on one met4 riser at its own end of the band, so that
    # neither runs beside the rung outputs' risers. The first ramp after an operating point runs
    # about 0.01 mV faster for every femtofarad on x, so x also keeps out of the upper channel
    # and the base sink reaches the pfet channel on a riser of its own.
    ends = [grid(pad.center().x) for pads in feeds.values() for pad in pads]
    risers = {"x": grid(band_left - 0.8), "dump": grid(max(ends) + 1.2)}
    buses = {"x": ("m3", grid(band_vss.bottom - 0.6)), "dump": ("m4", grid(band_vss.bottom - 3.6))}
    for net in feeds:
        layer, level = buses[net]
        feed(cell, feeds[net], level, risers[net], layer)
        if net != "x":
            via(cell, "m2", "m4", risers[net], upper.reach(net, risers[net]), long="x")
    base_riser = grid(max(upper.xs["x"]) + 0.6)
    via(cell, "m2", "m4", base_riser, upper.reach("x", base_riser), long="x")
    if "vdd" in upper.heights:
        upper.reach("vdd", grid(vdd_strap + 0.2))
    upper.draw(named=[net for net in upper.heights if net != "vdd"])
    top = grid(middle.top + 0.6)

    # draw the well's vdd rail, the pfet channel and the pfet row
    well_rail = rail("ntap", top, grid(vdd_strap + 0.4))
    pfet_nets = ["x", "g"] + [devices.device(name, "pfet_01v8").nets[0] for name in order if name] + sorted(hold_nets)
    pfet_nets = [net for net in dict.fromkeys(pfet_nets) if net not in ("ramp", "vss", "g", "vdd", "vs")]
    if set(pfet_nets) - {"x", "vb", "dump"}:
        raise SizeError(f"the pfet channel has no lane for {' '.join(sorted(set(pfet_nets) - {'x', 'vb', 'dump'}))}")

    # Run the gate line on the top lane over a vss lane, because the x, vb and dump tracks below it
    # step with every ramp and would kick it. vdd reaches only the supply hold, so it shares the
    # vss lane. The dump and vs reach only the hold too, so their lanes keep vb two lanes away
    # from x along the row. A vss shield beside x would add more to x than it takes from vb.
    pfet_channel = Channel(cell, ["x", "dump", "vs", "vb", ("vss", "vdd"), "g"], well_rail.top)
    pfet_y = grid(pfet_channel.top)
    row_units = [(pfet.w, None) if name is None else (pfet.w, ["vdd", devices.device(name, "pfet_01v8").nets[0]])
                 for name in order]
    pfets = unit_row(cell, pfet.model, ROW_X, pfet_y, row_units, [pfet.l], UNIT_GAP, contact="both",
                     drain=DRAIN_CONTACT)
    well_top = grid(pfets["top"] + WELL)
    nwell(cell, db.DBox(grid(rail_left - WELL), grid(well_rail.bottom - WELL), grid(vdd_strap + 0.4 + WELL),
                        grid(well_rail.top + WELL)))
    rect(cell, "nwell", grid(rail_left - WELL), grid(well_rail.top), grid(pfets["right"] + POLY_END + 0.2), well_top)

    # run the pfet columns
    ramp_pads = []
    for unit, name in zip(pfets["units"], order):
        (_, low_pad), (net, high_pad) = unit["columns"]
        if name is None:
            continue
        to_rail(cell, low_pad, well_rail)
        if net == "ramp":
            ramp_pads.append(high_pad)
        else:
            x = grid(unit["x"])
            riser(cell, x, grid(high_pad.center().y), pfet_channel.reach(net, x))

    # Cover the gates of the row on met1 from the source pads, so that the risers and tracks over
    # and beside the gate line see vdd instead. The dummies stay open, as their columns are g. The
    # cover keeps 0.28 um from the drain pads, the spacing of wide met1.
    copies = [unit for unit, name in zip(pfets["units"], order) if name is not None]
    low_pads = [unit["columns"][0][1] for unit in copies]
    high_pads = [unit["columns"][-1][1] for unit in copies]
    rect(cell, "m1", grid(copies[0]["diff"].left - UNIT_GAP / 2), min(pad.bottom for pad in low_pads),
         grid(copies[-1]["diff"].right + UNIT_GAP / 2), grid(min(pad.center().y for pad in high_pads) - 0.45))

    # Join the mirror gate at the right end only, since its poly joins both ends. The vss lane
    # starts a little left of the gate line's track.
    pad = pfets["gates"]["right"]
    strip(cell, pad, pfet_channel.reach("g", grid(pad.center().x)))
    pfet_channel.reach("vss", grid(min(pfet_channel.xs["g"]) - 1.0))

    # draw the supply hold beside the row, clear of the well
    hold_rail = supply_hold(cell, devices, hold_x, pfet_y, pfet_channel, drawn, rail_end, ("g", pad))
    rails.append(("vss", hold_rail, "m1"))

    # finish the risers of x and the dump
    for net in feeds:
        level = pfet_channel.reach(net, risers[net])
        via(cell, "m2", "m4", risers[net], level, long="x")
        rect(cell, "m4", grid(risers[net] - 0.15), grid(buses[net][1] - 0.15), grid(risers[net] + 0.15),
             grid(level + 0.15))
    level = pfet_channel.reach("x", base_riser)
    via(cell, "m2", "m4", base_riser, level, long="x")
    rect(cell, "m4", grid(base_riser - 0.15), grid(upper.heights["x"] - 0.15), grid(base_riser + 0.15),
         grid(level + 0.15))
    if pfet_channel.xs.get("vdd"):
        pfet_channel.reach("vdd", grid(vdd_strap + 0.2))

    # Take vb up on a met4 riser beyond the ramp bus's end to its capacitor, which lies there
    # beside the ramp MIM, so that vb crosses neither the bus nor its shields.
    vb_capacitor = devices.device("XCvb", "cap_mim_m3_1")
    if vb_capacitor.nets[:2] != ("vb", "vss"):
        raise SizeError(f"{vb_capacitor.where}: XCvb joins {' '.join(vb_capacitor.nets[:2])}, but its layout has vb "
                        f"on the top plate and vss below")
    drawn.add("XCvb")
    bus_end = grid(pfets["right"] + FEED_CLEAR + 8.0)
    vb_left = grid(bus_end + 1.5)
    vb_riser = grid(vb_left + 1.0)
    vb_level = pfet_channel.reach("vb", vb_riser)
    via(cell, "m2", "m4", vb_riser, vb_level, long="x")
    pfet_channel.draw(named=[net for net in pfet_channel.heights if net not in ("x", "vdd")])

    # draw the ramp bus and its shields
    shield_rail = rail("ptap", grid(well_top + 0.5), rail_end, top="li")
    x0, x1 = grid(ROW_X - 1.0), bus_end
    ramp_y = grid(shield_rail.center().y + SHIELD_GAP + 0.34)
    upper_y = grid(ramp_y + SHIELD_GAP + 0.34)
    rect(cell, "m2", x0, shield_rail.bottom, x1, shield_rail.top)
    shield = rect(cell, "m2", x0, grid(upper_y - 0.17), x1, grid(upper_y + 0.17))
    for x in (x0, grid(x1 - 0.34)):
        rect(cell, "m2", x, shield_rail.bottom, grid(x + 0.34), shield.top)
        via(cell, "li", "m2", grid(x + 0.17), grid(shield_rail.center().y), long="x")
    xs = [strip(cell, pad, ramp_y) for pad in ramp_pads]

    # feed the MIM from the right
    capacitor = devices.device("XC1", "cap_mim_m3_1")
    if capacitor.nets[:2] != ("ramp", "vss"):
        raise SizeError(f"{capacitor.where}: XC1 joins {' '.join(capacitor.nets[:2])}, but its layout has ramp on "
                        f"the top plate and vss below")
    drawn.add("XC1")
    cap = mim(cell, grid(pfets["right"] - capacitor.w), grid(shield.top + MIM_CLEAR), capacitor.w, capacitor.l)
    feed_x = grid(cap["capm"].right + FEED_CLEAR)
    feed_y = grid(cap["capm"].bottom + 1.0)
    rect(cell, "m4", grid(cap["top"].right - 0.5), grid(feed_y - 0.5), grid(feed_x + 0.4), grid(feed_y + 0.5))
    via(cell, "m3", "m4", feed_x, feed_y)
    rect(cell, "m3", grid(feed_x - 0.15), grid(ramp_y - 0.15), grid(feed_x + 0.15), grid(feed_y + 0.15))
    via(cell, "m2", "m3", feed_x, ramp_y, long="x")
    bus = track(cell, ramp_y, xs + [grid(feed_x + 1.0)])
    label(cell, "m2", "ramp", bus)

    # tie the bottom plate to the upper shield
    plate = cap["bottom"]
    middle_x = grid(plate.center().x)
    rect(cell, "m3", grid(middle_x - 0.5), grid(upper_y - 0.15), grid(middle_x + 0.5), grid(plate.bottom + 0.1))
    via(cell, "m2", "m3", middle_x, upper_y, long="x")

    # cover the MIM on met5, tied to vss through a tab of the bottom plate
    tab_x = grid(plate.left - 2.0)
    level = grid(plate.center().y)
    rect(cell, "m3", grid(tab_x - 0.6), grid(level - 0.6), grid(plate.left + 0.1), grid(level + 0.6))
    via(cell, "m3", "m5", tab_x, level)
    rect(cell, "m5", grid(tab_x - 1.0), grid(cap["capm"].bottom - COVER), grid(feed_x + 1.0),
         grid(cap["capm"].top + COVER))

    reset_switch(cell, devices, grid(feed_x + 1.0), grid(shield.top + 0.6), feed_x, shield, drawn)

    # draw the vb capacitor, its top plate on the riser and its bottom plate out to the vss strap
    vb_cap = mim(cell, vb_left, grid(shield.top + MIM_CLEAR), vb_capacitor.w, vb_capacitor.l)
    rect(cell, "m4", grid(vb_riser - 0.15), grid(vb_level - 0.15), grid(vb_riser + 0.15),
         grid(vb_cap["top"].bottom + 0.5))
    plate = vb_cap["bottom"]
    tie_level = grid(plate.center().y)
    rect(cell, "m3", grid(plate.right - 0.1), grid(tie_level - 0.3), grid(vss_strap + 0.4), grid(tie_level + 0.3))
    via(cell, "m2", "m3", grid(vss_strap + 0.2), tie_level)

    # check that every device is drawn
    missing = sorted(name for name, device in devices.devices.items() if device.model.startswith("sky130")
                     and name not in drawn)
    if missing:
        raise SizeError(f"the layout of ramp draws no {' '.join(missing)}")

    # draw the spines and straps
    spines_drawn = wiring.draw()
    for net, x in (("vdd", vdd_strap), ("vss", vss_strap)):
        strap_top = shield_rail.top if net == "vdd" else grid(tie_level + 0.5)
        strap = rect(cell, "m2", x, 0.0, grid(x + 0.4), strap_top)
        for rail_net, box, layer in rails:
            if rail_net == net:
                via(cell, layer, "m2", grid(x + 0.2), grid(box.center().y), long="x")
        label(cell, "m2", net, strap)
    for (net, _), box in spines_drawn.items():
        if net in PORTS:
            label(cell, "m3", net, box)
        else:
            name_net(cell, "m3", net, box)
    return cell
