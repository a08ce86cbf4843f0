"""Readout buffer core layout"""

import klayout.db as db

from layout.comparator import Wiring, drop, fingers, gate_contact, tie_dummy, to_rail, track, via
from layout.kit import (GATE_CONTACT_GAP, IMPLANT, LAYERS, POLY_ENDCAP, SD_INNER, WELL, diffusion_length, grid, label,
                        mim, rect, stack, tap)
from layout.sizes import SPICE, SizeError, Subcircuit, kind

# bands, rails and tracks
RAIL = 0.34
RAIL_GAP = 0.27
BUS_GAP = 0.27
WELL_GAP = 0.4
WELL_SPACE = 1.7
DEVICE_X = 0.5
ROW_GAP = 1.0
TRACK_PITCH = 0.5
CHANNEL_FIRST = 0.4
BAR = GATE_CONTACT_GAP + 0.17

# the pfet pair's drain columns, widened for the contact tongue below the poly ends
WIDEN = 0.2
POLY_TO_DIFF = 0.075
TAB_CLEAR = 0.1

# Met3 spines at the left edge, from the outer edge in. gate_p lies innermost between nets that
# follow vdd, and inn beside out, because gate_p beside out and gate_n cost about 1 dB of the buffer's
# supply rejection at ss.
SPINE_PITCH = 0.8
SPINE_NETS = ["nbias", "pbias", "ncas", "pcas", "tail_n", "drain_nr", "drain_nl", "switch", "track",
              "source_bias", "ab_n", "ab_p", "stack_n", "mirror", "tail_p", "fold_nl", "fold_nr", "gate_n",
              "out", "inn", "stack_p", "top_l", "fold_pl", "fold_pr", "gate_p"]
SPINES = {net: grid(-SPINE_PITCH * (len(SPINE_NETS) - index)) for index, net in enumerate(SPINE_NETS)}
RAIL_LEFT = grid(min(SPINES.values()) - 0.6)
RAIL_START = 0.6

# the store input's spine and its vss guards, right of the input rows
GUARD = 0.8
STRAP = 0.4
STRAP_GAP = 0.8

# inner nets that the loop bench seeds by name
NAMED = ["ab_n", "ab_p", "fold_nl", "fold_nr", "fold_pl", "fold_pr", "gate_n", "gate_p", "mirror", "top_l",
         "tail_n", "tail_p"]
PORTS = ["vdd", "vss", "inp", "inn", "out", "nbias", "pbias", "ncas", "pcas"]

# MIMs over the output row
MIM_CLEAR = 1.6
MIM_GAP = 3.0
MIM_X = 2.0
MIMS = ["XCmn", "XCgp"]


def diffusion(columns, devices, gap=ROW_GAP, wide=()):
    nets = columns.split()
    widen = {index: WIDEN for index, net in enumerate(nets) if net in wide and 0 < index < len(nets) - 1}
    return {"columns": nets, "devices": [None if name == "-" else name for name in devices.split()],
            "gap": gap, "widen": widen}


# Bands from the bottom: the rail tap and net, then the diffusions of the band's row, left to
# right. Each diffusion gives its columns and the device of each finger, "-" for a dummy,
# whose gate and both columns share the net of its outer column. Gates come from the
# schematic; sides puts a gate net's contacts below the row (top by default), exits runs a
# gate net to the right, tracks lists the met2 tracks from the bottom of the diffusion up,
# channel puts them all under the row.
BANDS = [
    ("ptap", "vss", {"diffusions": [diffusion("vss vss fold_nl vss fold_nr vss fold_nr vss fold_nl vss vss",
                                              "- XMml XMml XMmr XMmr XMmr XMmr XMml XMml -")],
                     "tracks": ["fold_nl", "fold_nr"]}),
    ("ptap", "vss", {"diffusions": [diffusion("mirror mirror fold_nl mirror mirror", "- XMcnl XMcnl -"),
                                    diffusion("gate_n gate_n fold_nr gate_n gate_n", "- XMcnr XMcnr -")],
                     "tracks": ["mirror", "fold_nl", "gate_n", "fold_nr"]}),
    ("ptap", "vss", {"diffusions": [diffusion("vss vss tail_n vss switch vss track vss vss",
                                              "- XMtn XMtn XMsd XMsd XMtc XMtc -")],
                     "tracks": ["tail_n", "switch", "track"]}),
    ("ptap", "vss", {"diffusions": [diffusion("ab_p ab_p vss sink_mid source_bias source_bias",
                                              "- XMnsnk XMbs1 XMbs2 -")],
                     "tracks": ["ab_p", "source_bias"]}),
    ("ptap", "vss", {"diffusions": [diffusion("ab_n ab_n stack_n", "- XMdn2"),
                                    diffusion("gate_p gate_n gate_n", "XMabn -")],
                     "tracks": ["ab_n", "stack_n", "gate_p", "gate_n"]}),
    ("ptap", "vss", {"diffusions": [diffusion("vss vss " + "out vss " * 8 + "stack_n stack_n",
                                              "- " + "XMno " * 16 + "XMdn1 -")],
                     "sides": {"stack_n": "bottom"}, "tracks": ["out", "stack_n"]}),
    ("ptap", "vss", {"diffusions": [diffusion("drain_nr drain_nr tail_n drain_nl tail_n drain_nr drain_nr",
                                              "- XMin1 XMin2 XMin2 XMin1 -")],
                     "sides": {"inn": "bottom"}, "exits": ["inp"], "tracks": ["tail_n", "drain_nr", "drain_nl"]}),
    ("ptap", "vss", {"diffusions": [diffusion("fold_pr fold_pr drain_nr", "- XMcin1"),
                                    diffusion("drain_nl fold_pl fold_pl", "XMcin2 -")],
                     "sides": {"inn": "bottom"}, "exits": ["inp"], "land": {"inn": -1.0},
                     "tracks": ["fold_pr", "drain_nr", "drain_nl", "fold_pl"], "channel": True}),
    ("ntap", "tail_p", {"diffusions": [diffusion("tail_p tail_p switch tail_p tail_p", "- XMsw XMsw -"),
                                       diffusion("tail_p tail_p fold_nr tail_p fold_nl tail_p fold_nl tail_p fold_nr "
                                                 "tail_p tail_p", "- XMip1 XMip1 XMip2 XMip2 XMip2 XMip2 XMip1 XMip1 -",
                                                 wide=("fold_nr", "fold_nl"))],
                        "sides": {"inn": "bottom"}, "exits": ["inp"], "tracks": ["switch", "fold_nr", "fold_nl"],
                        "channel": True, "short": ["fold_nl"], "tab": ["fold_nr"], "shield": True}),
    ("ntap", "top_l", {"diffusions": [diffusion("top_l top_l mirror mirror", "- XMfp -")], "tracks": ["mirror"]}),
    ("ntap", "gate_p", {"diffusions": [diffusion("gate_p gate_p gate_n gate_n", "- XMabp -")],
                        "tracks": ["gate_n"]}),
    ("ntap", "stack_p", {"diffusions": [diffusion("stack_p stack_p ab_p ab_p", "- XMdp2 -")], "tracks": ["ab_p"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd tail_p vdd tail_p vdd ab_n ab_n",
                                              "- XMtp1 XMtp2 XMtp3 XMtp4 XMpsrc -")],
                     "tracks": ["tail_p", "ab_n"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("top_l top_l fold_pl top_l top_l", "- XMcpl XMcpl -"),
                                    diffusion("gate_p gate_p fold_pr gate_p gate_p", "- XMcpr XMcpr -")],
                     "tracks": ["top_l", "fold_pl", "gate_p", "fold_pr"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd track_mid_l fold_pl", "- XMtl1 XMtl2"),
                                    diffusion("fold_pr track_mid_r vdd vdd", "XMtr2 XMtr1 -")],
                     "tracks": ["fold_pl", "fold_pr"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd track_mid_a track track_mid_b vdd vdd",
                                              "- XMta1 XMta2 XMtb2 XMtb1 -")],
                     "tracks": ["track"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd left_mid fold_pl", "- XMsl1 XMsl2"),
                                    diffusion("fold_pr right_mid vdd vdd", "XMsr2 XMsr1 -")],
                     "tracks": ["fold_pl", "fold_pr"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd source_mid source_bias source_bias", "- XMbd1 XMbd2 -")],
                     "tracks": ["source_bias"]}),
    ("ntap", "vdd", {"diffusions": [diffusion("vdd vdd stack_p vdd " + "out vdd " * 4 + "vdd",
                                              "- XMdp1 XMdp1 " + "XMpo " * 8 + "-")],
                     "sides": {"stack_p": "bottom"}, "tracks": ["stack_p", "out"]}),
]

# the store input's rows, which its spine and guards span
INPUT_BANDS = (6, 7, 8)


def schematic():
    return Subcircuit(SPICE / "buffer_core.spice", "buffer_core")


def resolve(devices):
    """Every finger of every band with its device, model, gate, width and length. A device drawn as
    n fingers takes 1/n of its width in each; a dummy takes its neighbour's size."""
    counts = {}
    for _, _, row in BANDS:
        for part in row["diffusions"]:
            for name in part["devices"]:
                if name:
                    counts[name] = counts.get(name, 0) + 1
    transistors = [name for name, device in devices.devices.items() if device.model.startswith("sky130_fd_pr__") and
                   kind(device.model).startswith(("nfet", "pfet"))]
    missing = sorted(set(transistors) - set(counts))
    if missing:
        raise SizeError(f"the layout of buffer_core draws no {' '.join(missing)}")

    bands = []
    for rail_kind, supply, row in BANDS:
        parts = []
        for part in row["diffusions"]:
            nets, names = part["columns"], part["devices"]
            if len(nets) != len(names) + 1:
                raise ValueError(f"{len(nets)} columns for {len(names)} fingers")
            real = [devices.devices[name] for name in names if name]
            for device in real:
                device.drawn_as(1)
            model = kind(real[0].model)
            widths = {device.split(counts[device.name]) for device in real}
            if len(widths) > 1 or any(kind(device.model) != model for device in real):
                raise SizeError(f"the diffusion of {' '.join(device.name for device in real)} holds fingers of "
                                f"more than one model or width")
            finger_list = []
            for index, name in enumerate(names):
                if name:
                    device = devices.devices[name]
                    drain, gate, source = device.nets[:3]
                    if {nets[index], nets[index + 1]} != {drain, source}:
                        raise SizeError(f"{device.where}: {name} joins {drain} and {source}, but its finger lies "
                                        f"between {nets[index]} and {nets[index + 1]}")
                    finger_list.append({"device": name, "gate": gate, "l": device.l})
                else:
                    if index not in (0, len(names) - 1) or nets[index] != nets[index + 1]:
                        raise ValueError(f"a dummy lies between {nets[index]} and {nets[index + 1]}, not at an end")
                    neighbour = devices.devices[names[1] if index == 0 else names[-2]]
                    finger_list.append({"device": None, "gate": nets[index], "l": neighbour.l})
            parts.append({"model": model, "w": widths.pop(), "nets": nets, "fingers": finger_list, "gap": part["gap"],
                          "widen": part["widen"]})
        bands.append((rail_kind, supply, row, parts))
    return bands


def span(parts):
    """The x of each diffusion's left edge and the right edge of the last."""
    x, lefts = DEVICE_X, []
    for part in parts:
        lefts.append(x)
        right = grid(x + diffusion_length([finger["l"] for finger in part["fingers"]], len(part["fingers"]),
                                          part["widen"]))
        x = grid(right + part["gap"])
    return lefts, right


def shorten(cell, row, net, tab=False):
    """Contact net's columns of row with one cut at the lower end of the diffusion, or with tab on
    a tongue of diffusion past the gates' ends.

    A column contacted along its whole width lies beside the gate on each side, and in the pfet
    pair that put about 1.2 fF between inp and fold_nr in the extraction. One cut at the end of
    the column still left 0.13 fF, from its li and met1 beside the poly, so fold_nr is contacted
    on a tongue below the poly ends instead. The drains carry tens of nA, so one cut is enough."""
    layout = cell.layout()
    diff = row["diff"]
    for index, (name, pad) in enumerate(row["columns"]):
        if name != net:
            continue
        area = db.DBox(pad.left + 0.01, diff.bottom + 0.01, pad.right - 0.01, diff.top - 0.01)
        for layer in ("licon", "li", "mcon", "m1"):
            shapes = cell.shapes(layout.layer(*LAYERS[layer]))
            for shape in list(shapes.each_overlapping(area.to_itype(layout.dbu))):
                shapes.erase(shape)
        middle = grid(pad.center().x)
        if tab:
            # keep the poly spacing to the tongue and the cut clear of the poly ends
            half = grid((SD_INNER + WIDEN - 2 * POLY_TO_DIFF) / 2)
            low = grid(diff.bottom - POLY_ENDCAP - TAB_CLEAR - 0.17 - 0.06)
            rect(cell, "diff", middle - half, low, middle + half, diff.bottom + 0.1)
            cut_low = grid(low + 0.06)
        else:
            cut_low = grid(diff.bottom + 0.06)
        box = db.DBox(grid(middle - 0.085), cut_low, grid(middle + 0.085), grid(cut_low + 0.17))
        row["columns"][index] = (name, stack(cell, "diff", "m1", box, long="x" if tab else "y")["m1"])


class Block:
    """Rails, spines and the store input's wiring of the buffer core, drawn as its bands go up."""

    def __init__(self, cell, vss_end, vdd_end, input_x):
        self.cell = cell
        self.wiring = Wiring(cell)
        self.rails = []
        self.ends = {"vss": vss_end, "vdd": vdd_end}
        self.input_x = input_x

    def rail(self, rail_kind, net, y, end):
        """A tap rail on met1 to end, from the left edge for the supplies and from its spine for other
        nets, which land there.

        A well on an inner net starts at its own spine, because its junction to the substrate loads
        that net to vss. From the left edge, gate_p had 20.7 fF to vss in the extraction, and 10.3 fF
        from its spine."""
        end = self.ends.get(net, end)
        start = grid(SPINES[net] - RAIL_START) if net in SPINES else RAIL_LEFT
        tap(self.cell, rail_kind, start, y, end, y + RAIL, top="m1", well=False)
        box = rect(self.cell, "m1", start, y, end, y + RAIL)
        self.rails.append((net, box))
        if net in SPINES:
            self.wiring.land(net, SPINES[net], grid(y + RAIL / 2), bottom="m1")
        return box

    def band(self, rail_kind, supply, row, parts, bottom):
        """One row over the rail bottom; returns the rail above it."""
        cell = self.cell
        sides = row.get("sides", {})
        exits = row.get("exits", [])

        # find the fingers that each gate bus covers, counted across the row
        covered = {}
        flat = [finger for part in parts for finger in part["fingers"]]
        for position, finger in enumerate(flat):
            if finger["device"]:
                key = (sides.get(finger["gate"], "top"), finger["gate"])
                low, high = covered.get(key, (position, position))
                covered[key] = (min(low, position), max(high, position))
        for key in list(covered):
            if key[1] in exits:
                covered[key] = (covered[key][0], len(flat))

        # tie each dummy on a side that no bus of another net covers
        dummy_sides = {}
        for position, finger in enumerate(flat):
            if finger["device"]:
                continue
            for side in ("top", "bottom"):
                if all(not (low <= position <= high) or net == finger["gate"]
                       for (bus_side, net), (low, high) in covered.items() if bus_side == side):
                    dummy_sides[position] = side
                    break
            else:
                raise ValueError(f"no side is free to tie the dummy on {finger['gate']}")
        bottom_used = any(side == "bottom" for side, _ in covered) or "bottom" in dummy_sides.values()

        # stack the channel, the lower gate contacts, the diffusion and the upper contacts
        width = max(part["w"] for part in parts)
        tracks = row["tracks"]
        inside = 0 if row.get("channel") else int(min(part["w"] for part in parts) / TRACK_PITCH + 1e-6)
        heights = {}
        cursor = bottom.top
        below = tracks[inside:]
        for index, net in enumerate(below):
            heights[net] = grid(cursor + CHANNEL_FIRST + TRACK_PITCH * index)
        if below:
            cursor = grid(heights[below[-1]] + 0.14)
        if bottom_used:
            base = grid(cursor + BUS_GAP + BAR)
        else:
            base = grid(cursor + RAIL_GAP)
        for index, net in enumerate(tracks[:inside]):
            heights[net] = grid(base + 0.25 + TRACK_PITCH * index)
        top_y = grid(base + width + BAR + BUS_GAP)

        # draw the diffusions and their gate contacts
        lefts, right = span(parts)
        placed, pads, position = [], {}, 0
        for part, left in zip(parts, lefts):
            lengths = [finger["l"] for finger in part["fingers"]]
            model = "sky130_fd_pr__" + part["model"]
            drawn = fingers(cell, model, left, base, part["w"], lengths, part["nets"],
                            sides=[None] * len(part["fingers"]), widen=part["widen"])
            placed.append(drawn)
            for index, finger in enumerate(part["fingers"]):
                if finger["device"]:
                    side = sides.get(finger["gate"], "top")
                    pad = gate_contact(cell, drawn["poly"][index], base, part["w"], side)
                    pads.setdefault((side, finger["gate"]), []).append(pad)
                else:
                    tie_dummy(cell, drawn, dummy_sides[position], 0 if index == 0 else -1)
                position += 1
            for net in row.get("short", []):
                shorten(cell, drawn, net)
            for net in row.get("tab", []):
                shorten(cell, drawn, net, tab=True)

        # join each gate net's contacts and land them on its spine
        land = row.get("land", {})
        for (side, net), group in pads.items():
            level = grid(group[0].center().y)
            x0, x1 = min(pad.left for pad in group), max(pad.right for pad in group)
            if net in exits:
                rect(cell, "li", x0, group[0].bottom, grid(self.input_x + 0.1), group[0].top)
                self.wiring.land(net, self.input_x, level, bottom="li")
                continue
            if net in land:
                start = grid(min(pad.left for pad in group) + land[net])
                x0 = min(x0, grid(start - 0.15))
            else:
                start = grid(group[0].center().x)
            rect(cell, "li", x0, group[0].bottom, x1, group[0].top)
            via(cell, "li", "m2", start, level, long="x")
            track(cell, level, [start, SPINES[net]])
            self.wiring.land(net, SPINES[net], level)

        # run the columns to their tracks and the supply columns to the rail
        for net in tracks:
            xs = []
            for drawn in placed:
                xs += drop(cell, drawn, net, heights[net])
            track(cell, heights[net], xs + [SPINES[net]])
            self.wiring.land(net, SPINES[net], heights[net])
        for drawn in placed:
            to_rail(cell, drawn, supply, bottom)

        # cover the two rails below on met2 to shield the tracks from the store input's bus there
        if row.get("shield"):
            x0, x1 = grid(DEVICE_X - 0.2), grid(right + 0.5)
            for _, box in self.rails[-2:]:
                rect(cell, "m2", x0, box.bottom, x1, box.top)
                for x in (grid(x0 + 0.2), grid(x1 - 0.2)):
                    via(cell, "m1", "m2", x, grid(box.center().y), long="x")

        top = self.rail(rail_kind, supply, top_y, grid(right + 1.0))
        end = min(bottom.right, top.right)
        implant = "nsdm" if rail_kind == "ptap" else "psdm"
        rect(cell, implant, RAIL_LEFT - IMPLANT, bottom.top + IMPLANT, grid(end + IMPLANT), top.bottom - IMPLANT)
        return top, right

    def guards(self):
        """vss guard spines either side of the store input's spine, tied to the rails they cross."""
        levels = self.wiring.landings[("inp", self.input_x)]
        low, high = grid(min(levels) - 0.5), grid(max(levels) + 0.5)
        for x in (grid(self.input_x - GUARD), grid(self.input_x + GUARD)):
            rect(self.cell, "m3", grid(x - 0.165), low, grid(x + 0.165), high)
            for net, box in self.rails:
                if net == "vss" and low <= box.center().y <= high:
                    via(self.cell, "m1", "m3", x, grid(box.center().y))


def capacitors(block, devices, top):
    """The Miller MIM and gate_p's decoupling MIM in one row over the output row. Each top plate is
    fed on met4 from its spine, the farther one lower; the Miller MIM's bottom plate runs on met3 to
    the out spine, and XCgp's drops to the vdd rail below it."""
    cell = block.cell
    low = grid(top.top + MIM_CLEAR)
    x = MIM_X
    for index, name in enumerate(MIMS):
        device = devices.device(name, "cap_mim_m3_1")
        plate_net, bottom_net = device.nets[:2]
        cap = mim(cell, x, low, device.w, device.l)
        middle = grid(cap["capm"].center().x)

        # feed the top plate from its spine
        level = grid(top.bottom - 1.0 - 2.0 * index)
        spine = SPINES[plate_net]
        via(cell, "m3", "m4", spine, level)
        block.wiring.landings.setdefault((plate_net, spine), []).append(level)
        rect(cell, "m4", spine - 0.2, level - 0.2, middle + 0.4, level + 0.2)
        rect(cell, "m4", middle - 0.4, level - 0.2, middle + 0.4, cap["top"].bottom + 0.4)

        # tab the bottom plate to its spine or its rail
        edge = cap["bottom"]
        if bottom_net in SPINES:
            level = grid(edge.center().y)
            spine = SPINES[bottom_net]
            rect(cell, "m3", spine - 0.165, level - 0.4, edge.left + 0.1, level + 0.4)
            block.wiring.landings.setdefault((bottom_net, spine), []).append(level)
        else:
            if bottom_net != "vdd":
                raise SizeError(f"{device.where}: {name} has its bottom plate on {bottom_net}, which has no rail here")
            side = grid(middle + 2.0)
            rect(cell, "m3", side - 0.5, grid(top.center().y - 0.17), side + 0.5, edge.bottom + 0.1)
            via(cell, "m1", "m3", side, grid(top.center().y), long="x")
        x = grid(x + device.w + MIM_GAP)


def name_net(cell, layer, text, box):
    """A text on layer's metal that names an inner net, with no pin."""
    centre = box.center()
    cell.shapes(cell.layout().layer(LAYERS[layer][0], 5)).insert(db.DText(text, centre.x, centre.y))


def create(layout):
    """The buffer core in bands of rows between tap rails: the nfets over the substrate, the pfet
    input pair and its switch in a well on tail_p, the three low-Vt level shifts each in a well on
    its own source, the vdd pfets in one well, and the MIMs on top.

    The matched devices lie on their own diffusion with a dummy finger at each end at the row's
    pitch. The input pairs are common-centroid (ABBA), the mirror and cascodes interdigitated or
    mirrored about the row. Source and drain columns are on met1, met2 tracks run along the rows
    to met3 spines at the left edge, and the supplies run up met2 straps at the right edge. The
    store input leaves its three rows to the right, on li in the substrate and the tail_p well,
    up one met3 spine between vss guards that no other net's track reaches."""
    cell = layout.create_cell("buffer_core")
    devices = schematic()
    bands = resolve(devices)

    # place the input spine and the straps right of every row
    rights = [span(parts)[1] for _, _, _, parts in bands]
    input_x = grid(max(rights[index] for index in INPUT_BANDS) + 1.5)
    vss_strap = grid(max(max(rights) + 1.0, input_x + 2 * GUARD))
    vdd_strap = grid(vss_strap + STRAP + STRAP_GAP)
    block = Block(cell, grid(vss_strap + STRAP), grid(vdd_strap + STRAP), input_x)

    # draw the bands, a new rail where a well begins
    top = block.rail("ptap", "vss", 0.0, 0.0)
    wells, previous = [], None
    for rail_kind, supply, row, parts in bands:
        if (rail_kind, supply) != previous:
            if previous is not None:
                gap = WELL_GAP if previous[0] == "ptap" else WELL_SPACE
                top = block.rail(rail_kind, supply, grid(top.top + gap), grid(span(parts)[1] + 1.0))
            if rail_kind == "ntap":
                wells.append([top, None])
        top, _ = block.band(rail_kind, supply, row, parts, top)
        if rail_kind == "ntap":
            wells[-1][1] = top
        previous = (rail_kind, supply)
    for low, high in wells:
        rect(cell, "nwell", grid(min(low.left, high.left) - WELL), low.bottom - WELL,
             grid(max(low.right, high.right) + WELL), high.top + WELL)

    capacitors(block, devices, top)
    spines = block.wiring.draw()
    block.guards()

    # run the supplies up their straps
    for net, x0 in (("vss", vss_strap), ("vdd", vdd_strap)):
        boxes = [box for rail_net, box in block.rails if rail_net == net]
        strap = rect(cell, "m2", x0, min(box.bottom for box in boxes), grid(x0 + STRAP), max(box.top for box in boxes))
        for box in boxes:
            via(cell, "m1", "m2", grid(x0 + STRAP / 2), grid(box.center().y))
        label(cell, "m2", net, strap)

    # label the ports and name the seeded nets
    for (net, _), box in spines.items():
        if net in PORTS:
            label(cell, "m3", net, box)
        elif net in NAMED:
            name_net(cell, "m3", net, box)
    return cell
