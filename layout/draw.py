"""Drawn blocks of IsoLevelStore on SKY130."""

import math
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44),
}

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut above each conductor: name, size, spacing
CUT_ABOVE = {
    "diff": ("licon", 0.17, 0.17), "tap": ("licon", 0.17, 0.17), "poly": ("licon", 0.17, 0.17),
    "li": ("mcon", 0.17, 0.19), "m1": ("via", 0.15, 0.17), "m2": ("via2", 0.2, 0.2),
    "m3": ("via3", 0.2, 0.2), "m4": ("via4", 0.8, 0.8),
}

# enclosure of a cut by a conductor: on every side, and on both ends of the long axis
ENCLOSURE = {
    ("poly", "licon"): (0.05, 0.08), ("li", "licon"): (0.0, 0.08),
    ("li", "mcon"): (0.0, 0.0), ("m1", "mcon"): (0.03, 0.06),
    ("m1", "via"): (0.055, 0.085), ("m2", "via"): (0.055, 0.085),
    ("m2", "via2"): (0.04, 0.085), ("m3", "via2"): (0.065, 0.065),
    ("m3", "via3"): (0.06, 0.09), ("m4", "via3"): (0.065, 0.065),
    ("m4", "via4"): (0.19, 0.19), ("m5", "via4"): (0.31, 0.31),
}

MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24, "m5": 4.0}
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

# device rules
SD_END = 0.29          # outer source or drain, contact to diffusion edge
SD_INNER = 0.28        # shared source or drain between two gates
CONTACT_TO_GATE = 0.055
POLY_ENDCAP = 0.13
GATE_CONTACT_GAP = 0.235   # poly contact to p diffusion, also used for n
IMPLANT = 0.125
WELL = 0.18
NWELL_WIDTH = 0.84
LVT = 0.18
NPC = 0.1
TAP_LENGTH = 0.41

# MIM rules, as the kit's own cell draws them
MIM_TOP_INSET = 0.195
MIM_BOTTOM = 0.2


def snap(value):
    """Round down to the manufacturing grid."""
    return math.floor(round(value / GRID, 6)) * GRID


def ceil_grid(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-6


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle in um; every edge must lie on the 5 nm grid."""
    for value in (x0, y0, x1, y1):
        if not on_grid(value):
            raise ValueError(f"{layer} edge {value} is off the 5 nm grid")
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def draw(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def nwell(cell, box):
    """Draw nwell over box, at least the well's minimum width across."""
    dx = ceil_grid(max(0.0, NWELL_WIDTH - box.width()) / 2)
    dy = ceil_grid(max(0.0, NWELL_WIDTH - box.height()) / 2)
    return draw(cell, "nwell", grow(box, dx, dy))


def cuts(cell, name, size, space, box):
    """Fill box with as many cuts as fit, centred; one cut at the centre if none fits."""
    def axis(low, high):
        count = max(1, int((high - low + space + 1e-9) // (size + space)))
        span = count * size + (count - 1) * space
        return count, snap(low + (high - low - span) / 2)

    nx, x0 = axis(box.left, box.right)
    ny, y0 = axis(box.bottom, box.top)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(cell, name, round(x, 4), round(y, 4), round(x + size, 4), round(y + size, 4))
    return db.DBox(x0, y0, x0 + nx * size + (nx - 1) * space, y0 + ny * size + (ny - 1) * space)


def enclose(box, conductor, cut, long):
    side, end = ENCLOSURE[(conductor, cut)]
    return grow(box, end, side) if long == "x" else grow(box, side, end)


def fill_area(box, layer, long):
    """Stretch a pad along its long axis until it meets the layer's minimum area and width."""
    width = max(box.width(), MIN_WIDTH.get(layer, 0))
    height = max(box.height(), MIN_WIDTH.get(layer, 0))
    area = MIN_AREA.get(layer, 0) * 1.02
    if width * height < area:
        if long == "x":
            width = area / height
        else:
            height = area / width
    dx = ceil_grid((width - box.width()) / 2)
    dy = ceil_grid((height - box.height()) / 2)
    return grow(box, dx, dy)


def stack(cell, bottom, top, box, long=None):
    """Contacts from bottom ("diff", "tap", "poly", "li" or a metal) up to top over box.

    The cuts of every level fill box, and each conductor above bottom gets a pad that
    encloses its cuts, with the larger enclosure at both ends of the long axis ("x" or
    "y", by default the longer side of box). Diffusion and taps are the caller's; poly
    gets its pad and NPC. Returns the pads by layer."""
    long = long or ("x" if box.width() > box.height() + 1e-6 else "y")
    if bottom in ("diff", "tap", "poly"):
        conductors = [bottom] + METALS[:METALS.index(top) + 1]
    else:
        conductors = METALS[METALS.index(bottom):METALS.index(top) + 1]

    arrays = []
    for lower in conductors[:-1]:
        name, size, space = CUT_ABOVE[lower]
        arrays.append((name, cuts(cell, name, size, space, box)))

    pads = {}
    for index, conductor in enumerate(conductors):
        if conductor in ("diff", "tap"):
            continue
        pad = box.dup()
        for name, array in arrays[max(0, index - 1):index + 1]:
            if (conductor, name) in ENCLOSURE:
                pad = pad + enclose(array, conductor, name, long)
        pad = fill_area(pad, conductor, long)
        pads[conductor] = draw(cell, conductor, pad)
        if conductor == "poly":
            draw(cell, "npc", grow(arrays[0][1], NPC))
    return pads


def mosfet(cell, model, x, y, w, l, fingers=1, gate="top", gate_layer="li", sd_layer="li", well=True):
    """A MOSFET with its diffusion's lower-left corner at (x, y), gates vertical, W along y.

    model is nfet_01v8, pfet_01v8 or their _lvt variant (the sky130_fd_pr__ prefix is
    optional), w is the width of one finger and l the gate length, in um. Every source
    and drain column is contacted up to sd_layer. gate is "top", "bottom", "both" or
    None, and a gate contact joins all fingers in a poly bar 0.235 um from the
    diffusion, contacted up to gate_layer. The implant is drawn 0.125 um around the
    diffusion, and a pfet gets nwell 0.18 um around it unless well is False (draw one
    well over neighbouring pfets instead). Returns diff, poly (the gates), sd (the
    column pads at sd_layer, left to right, so source and drain alternate) and gate
    (the pads at gate_layer by side)."""
    kind = model.replace("sky130_fd_pr__", "")
    if kind not in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        raise ValueError(f"no layout for {model}")
    pmos = kind.startswith("pfet")

    length = 2 * SD_END + fingers * l + (fingers - 1) * SD_INNER
    diff = rect(cell, "diff", x, y, x + length, y + w)
    draw(cell, "psdm" if pmos else "nsdm", grow(diff, IMPLANT))
    if pmos and well:
        nwell(cell, grow(diff, WELL))

    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], None: []}[gate]
    bar_low = y - GATE_CONTACT_GAP - 0.17
    bar_high = y + w + GATE_CONTACT_GAP
    poly_low = bar_low if "bottom" in sides else y - POLY_ENDCAP
    poly_high = bar_high + 0.17 if "top" in sides else y + w + POLY_ENDCAP

    gates = []
    columns = []
    left = x + SD_END
    for _ in range(fingers):
        gates.append(rect(cell, "poly", left, poly_low, left + l, poly_high))
        left += l + SD_INNER
    columns.append(x + SD_END - CONTACT_TO_GATE - 0.17)
    for poly in gates:
        columns.append(poly.right + CONTACT_TO_GATE)

    sd = []
    for column in columns:
        box = db.DBox(column, y + 0.06, column + 0.17, y + w - 0.06)
        sd.append(stack(cell, "diff", sd_layer, box, long="y")[sd_layer])

    pads = {}
    for side in sides:
        bottom = bar_high if side == "top" else bar_low
        box = db.DBox(gates[0].left, bottom, gates[-1].right, bottom + 0.17)
        pads[side] = stack(cell, "poly", gate_layer, box, long="x")[gate_layer]

    if kind.endswith("_lvt"):
        marker = diff + db.DBox(diff.left, poly_low, diff.right, poly_high)
        draw(cell, "lvtn", grow(marker, LVT))
    return {"diff": diff, "poly": gates, "sd": sd, "gate": pads}


def tap(cell, kind, x0, y0, x1, y1, top="li", well=True):
    """A substrate ("ptap") or nwell ("ntap") tie over the box, contacted up to top.

    An ntap gets nwell around it unless well is False. A tap shorter than 0.41 um on both sides is
    lengthened along x, as its contact needs 0.12 um of tap at two opposite ends.
    Returns the pads by layer."""
    if max(abs(x1 - x0), abs(y1 - y0)) < TAP_LENGTH - 1e-6:
        extra = ceil_grid((TAP_LENGTH - abs(x1 - x0)) / 2)
        x0, x1 = min(x0, x1) - extra, max(x0, x1) + extra
    box = rect(cell, "tap", x0, y0, x1, y1)
    draw(cell, "nsdm" if kind == "ntap" else "psdm", grow(box, IMPLANT))
    if kind == "ntap" and well:
        nwell(cell, grow(box, WELL))
    long = "x" if box.width() > box.height() + 1e-6 else "y"
    inner = grow(box, -0.12, -0.04) if long == "x" else grow(box, -0.04, -0.12)
    pads = stack(cell, "tap", top, inner, long=long)

    # cover the whole tap on every level, so that a wire ending at its edge connects
    for layer in pads:
        pads[layer] = draw(cell, layer, pads[layer] + box)
    return pads


def mim(cell, x, y, w, l):
    """A sky130_fd_pr__cap_mim_m3_1 of w by l um with its capm's lower-left corner at (x, y).

    Returns capm, top (the met4 plate, 0.195 um inside the capm and filled with via3)
    and bottom (the met3 plate, 0.2 um around the capm). Extend the met3 plate beyond
    it to contact the bottom. Other met3 must keep 1.34 um from the capm."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = draw(cell, "m3", grow(capm, MIM_BOTTOM))
    plate = grow(capm, -MIM_TOP_INSET)
    top = draw(cell, "m4", plate)
    cuts(cell, "via3", 0.2, 0.2, grow(plate, -0.09))
    return {"top": top, "bottom": bottom, "capm": capm}


def label(cell, layer, name, box):
    """Mark a port: a pin shape over box and its name at the centre, on layer's metal."""
    number = LAYERS[layer][0]
    layout = cell.layout()
    cell.shapes(layout.layer(number, 16)).insert(box)
    centre = box.center()
    for purpose in (5, 16):
        cell.shapes(layout.layer(number, purpose)).insert(db.DText(name, centre.x, centre.y))


# mux rows, bottom up
VSS_RAIL = (0.0, 0.34)
NFET_Y = 1.0
SELECT_Y = 1.75
COLUMN_Y = 1.92
WELL_BOTTOM = 2.18
PFET_Y = 2.36
VDD_RAIL = (4.65, 4.99)
SLICE = 2.61
TAP_WIDTH = 0.34

# The n implant runs across the block between the rows, so that no two implant
# regions of one kind meet at a corner. The substrate tap columns stop below it.
N_STRIPE = (1.85, PFET_Y - IMPLANT)


def mux(layout):
    """Four transmission gates, each with its own select inverter, in identical slices.

    A slice holds a tap column, the select inverter and the gate. The last slice is
    followed by one more tap column, so every gate sees the same surroundings."""
    cell = layout.create_cell("mux")
    slices = 4
    width = slices * SLICE + TAP_WIDTH

    # draw the rails, the well and the n implant stripe
    tap(cell, "ptap", 0, VSS_RAIL[0], width, VSS_RAIL[1], top="m1")
    tap(cell, "ntap", 0, VDD_RAIL[0], width, VDD_RAIL[1], top="m1", well=False)
    rect(cell, "nwell", -WELL, WELL_BOTTOM, width + WELL, VDD_RAIL[1] + WELL)
    rect(cell, "nsdm", -IMPLANT, N_STRIPE[0], width + IMPLANT, N_STRIPE[1])
    label(cell, "m1", "vss", db.DBox(0, VSS_RAIL[0], width, VSS_RAIL[1]))
    label(cell, "m1", "vdd", db.DBox(0, VDD_RAIL[0], width, VDD_RAIL[1]))

    # place the slices between tap columns
    for index in range(slices + 1):
        x = index * SLICE
        tap(cell, "ptap", x, VSS_RAIL[1], x + TAP_WIDTH, N_STRIPE[0] - IMPLANT)
        tap(cell, "ntap", x, WELL_BOTTOM + WELL, x + TAP_WIDTH, VDD_RAIL[0], well=False)
        if index < slices:
            mux_slice(cell, index, x)

    # run the output bus over every slice
    bus = rect(cell, "m3", 0, COLUMN_Y - 0.1, width, COLUMN_Y + 0.27)
    label(cell, "m3", "out", bus)
    return cell


def mux_slice(cell, index, x):
    """One slice of the mux: the select inverter at left, the gate at right."""
    inverter = x + TAP_WIDTH + 0.27
    switch = inverter + 1.0

    # fill the implants between the tap columns
    left = x + TAP_WIDTH + IMPLANT
    right = x + SLICE - IMPLANT
    rect(cell, "nsdm", left, VSS_RAIL[1] + IMPLANT, right, N_STRIPE[0])
    rect(cell, "psdm", left, N_STRIPE[1], right, VDD_RAIL[0] - IMPLANT)

    # draw the select inverter and contact its gate over the source column
    invn = mosfet(cell, "nfet_01v8", inverter, NFET_Y, 0.42, 0.15, gate=None)
    invp = mosfet(cell, "pfet_01v8", inverter, PFET_Y, 0.84, 0.15, gate=None, well=False)
    poly = invn["poly"][0]
    rect(cell, "poly", poly.left, poly.top, poly.right, invp["poly"][0].bottom)
    source = invn["sd"][0]
    box = db.DBox(source.left, SELECT_Y, source.right, SELECT_Y + 0.17)
    select = stack(cell, "poly", "m2", box, long="x")
    rect(cell, "poly", select["poly"].left, select["poly"].bottom, poly.right, select["poly"].top)

    # tie the inverter sources to the rails and join the drains
    rect(cell, "li", source.left, VSS_RAIL[0], source.right, source.top)
    source = invp["sd"][0]
    rect(cell, "li", source.left, source.bottom, source.right, VDD_RAIL[0])
    drain = invn["sd"][1]
    rect(cell, "li", drain.left, drain.bottom, drain.right, invp["sd"][1].top)
    box = db.DBox(drain.left, SELECT_Y, drain.right, SELECT_Y + 0.17)
    complement = stack(cell, "li", "m1", box)["m1"]

    # draw the transmission gate and join its columns
    tgn = mosfet(cell, "nfet_01v8", switch, NFET_Y, 0.84, 0.15, gate="bottom", gate_layer="m1")
    tgp = mosfet(cell, "pfet_01v8", switch, PFET_Y, 1.68, 0.15, gate="top", gate_layer="m1", well=False)
    for n_column, p_column in zip(tgn["sd"], tgp["sd"]):
        rect(cell, "li", n_column.left, n_column.bottom, n_column.right, p_column.top)

    # route the select to the nfet gate
    pad = select["m1"]
    low = tgn["gate"]["bottom"]
    rect(cell, "m1", pad.left + 0.03, low.bottom, pad.right - 0.03, pad.top)
    rect(cell, "m1", pad.left + 0.03, low.bottom, low.right, low.top)

    # route the complement to the pfet gate
    high = tgp["gate"]["top"]
    rect(cell, "m1", complement.left, complement.bottom, complement.right, high.top)
    rect(cell, "m1", complement.left, high.bottom, high.right, high.top)

    # take the input up to its pin and the output up to the bus
    column_in, column_out = tgn["sd"]
    stack(cell, "li", "m2", db.DBox(column_in.left, COLUMN_Y, column_in.right, COLUMN_Y + 0.17))
    stack(cell, "li", "m3", db.DBox(column_out.left, COLUMN_Y, column_out.right, COLUMN_Y + 0.17))

    # run the pins across the block
    for name, column in ((f"sel{index}", pad), (f"in{index}", column_in)):
        centre = column.center().x
        strip = rect(cell, "m2", snap(centre - 0.13), VSS_RAIL[0], ceil_grid(centre + 0.13), VDD_RAIL[1])
        label(cell, "m2", name, strip)


# storage cell rows, bottom up
STORE_WIDTH = 23.8
STORE_RAIL = 0.34
STORE_TAP_INSET = 0.18
STORE_NFET_Y = 1.2
STORE_PFET_Y = 3.8
STORE_VDD_Y = 5.0

# met1 tracks between the rows, and the track of each driver net
STORE_TRACKS = {"hold": 1.95, "local": 2.45, "edge": 2.95, "late": 3.45}
STORE_NETS = {"hold": "hold", "switch": "local", "enable": "local", "bar": "local",
              "edge": "edge", "late": "late"}

STORE_PITCH = 1.0
STORE_DRAIN_EXTRA = 0.13
STORE_DRIVER_X = 0.6
STORE_CAP = 22.2
STORE_CAP_X = 0.8
STORE_CAP_Y = 0.55

# jogs under the MIM
STORE_FOLLOW_Y = 7.0
STORE_SOURCE_P_Y = 8.0


def storage_cell(layout):
    """The 1 pF store over its two source drivers, with the pump devices above it.

    The drivers sit in one row under the MIM, whose bottom plate at vss shields the
    store's top plate from their edges. The pump nfet and the half-length pump pfet sit
    one above the other, with their drains at the right joined by one short strip to the
    top plate. vdd, vss, pump_n and pump_p run across the cell on met1, so that cells
    placed side by side share them. follow, inc and dec leave at the bottom on met2."""
    cell = layout.create_cell("storage_cell")
    width = STORE_WIDTH

    # draw the rails and the well of the driver row
    vss = storage_rail(cell, "ptap", 0, width)
    storage_rail(cell, "ntap", STORE_VDD_Y, width)
    rect(cell, "nwell", 0, STORE_PFET_Y - WELL, width, STORE_VDD_Y + STORE_RAIL + WELL)

    # place the drivers, dec at left
    dec = storage_driver(cell, STORE_DRIVER_X, "dec")
    inc = storage_driver(cell, dec["end"] + 0.27, "inc")
    rect(cell, "nsdm", STORE_DRIVER_X - IMPLANT, STORE_NFET_Y - IMPLANT,
         inc["end"] + IMPLANT, STORE_NFET_Y + 0.42 + IMPLANT)
    rect(cell, "psdm", STORE_DRIVER_X - IMPLANT, STORE_PFET_Y - IMPLANT,
         inc["end"] + IMPLANT, STORE_PFET_Y + 0.84 + IMPLANT)

    # draw the store and tie its bottom plate down to the vss rail
    cap = mim(cell, STORE_CAP_X, STORE_CAP_Y, STORE_CAP, STORE_CAP)
    plate = cap["bottom"]
    rect(cell, "m3", plate.left, 0, plate.right, plate.bottom)
    for x0, x1 in ((2.0, 5.5), (8.5, 16.0), (19.5, 22.5)):
        stack(cell, "m1", "m3", db.DBox(x0, 0.07, x1, 0.27), long="x")

    # place the pump devices above the store, sources over the dec source column
    top = cap["capm"].top
    nfet_y = round(top + 0.3, 3)
    pfet_y = round(nfet_y + 1.6, 3)
    pump_x = round(dec["column"].left - 0.065, 3)
    pump_n = mosfet(cell, "nfet_01v8", pump_x, nfet_y, 1.0, 16.0, gate="bottom", gate_layer="m1")
    # Draw the pfet at half the length with its drain over the nfet's, and run its drain
    # diffusion further, so that its junction leakage into the store cancels the nfet
    # drain's out of it at 70 C.
    pump_p = mosfet(cell, "pfet_01v8", pump_x + 8.0, pfet_y, 1.0, 8.0, gate="top", gate_layer="m1", well=False)
    diff = pump_p["diff"]
    extra = rect(cell, "diff", diff.right, diff.bottom, diff.right + STORE_DRAIN_EXTRA, diff.top)
    draw(cell, "psdm", grow(extra, IMPLANT))
    for name, pad in (("pump_n", pump_n["gate"]["bottom"]), ("pump_p", pump_p["gate"]["top"])):
        label(cell, "m1", name, rect(cell, "m1", 0, pad.bottom, width, pad.top))

    # draw the pump pfet's well and tap, which is the vdd pin
    rail_y = round(pfet_y + 1.75, 3)
    vdd = storage_rail(cell, "ntap", rail_y, width)
    rect(cell, "nwell", 0, pfet_y - WELL, width, rail_y + STORE_RAIL + WELL)

    # The row's well stops the latchup reach of the vss rail, so the pump nfet gets a
    # substrate tap of its own, tied to the bottom plate just above the MIM.
    tie_y = round(nfet_y - 1.1, 3)
    storage_rail(cell, "ptap", tie_y, width)
    rect(cell, "m3", 19.6, plate.top - 0.1, 20.4, top + 0.5)
    up = stack(cell, "m2", "m3", db.DBox(19.9, top + 0.15, 20.1, top + 0.35), long="y")["m2"]
    down = stack(cell, "m1", "m2", db.DBox(19.9, tie_y + 0.07, 20.1, tie_y + 0.27), long="y")["m2"]
    rect(cell, "m2", up.left, down.bottom, up.right, up.top)

    # join the drains and take them up to the top plate
    drain_n, drain_p = pump_n["sd"][1], pump_p["sd"][1]
    rect(cell, "li", drain_n.left, drain_n.bottom, drain_n.right, drain_p.top)
    x = snap(drain_n.center().x - 0.1)
    y = snap((nfet_y + 1.0 + pfet_y) / 2 - 0.1)
    pads = stack(cell, "li", "m4", db.DBox(x, y, x + 0.2, y + 0.2), long="x")
    if pads["m3"].bottom < top + 1.34 - 1e-6:
        raise ValueError("store pad on met3 is too close to the MIM")
    strap = rect(cell, "m4", pads["m4"].left, cap["top"].top - 0.4, pads["m4"].right, pads["m4"].top)
    label(cell, "m4", "store", strap)

    # take source_n straight up to the pump nfet
    column = pump_n["sd"][0]
    y = nfet_y + 0.5
    end = stack(cell, "li", "m2", db.DBox(column.left, y - 0.085, column.right, y + 0.085), long="y")["m2"]
    start = dec["source"]
    rect(cell, "m2", start.left, start.bottom, start.right, end.top)

    # take source_p up beside the pumps, over to the pump pfet
    start = inc["source"]
    riser = round(pump_x - 0.5, 3)
    near = storage_via(cell, start.center().x, STORE_SOURCE_P_Y)
    far = storage_via(cell, riser, STORE_SOURCE_P_Y)
    rect(cell, "m2", start.left, start.bottom, start.right, near.top)
    rect(cell, "m1", far.left, STORE_SOURCE_P_Y - 0.13, near.right, STORE_SOURCE_P_Y + 0.13)
    column = pump_p["sd"][0]
    y = pfet_y + 0.5
    end = stack(cell, "li", "m2", db.DBox(column.left, y - 0.085, column.right, y + 0.085), long="y")["m2"]
    rect(cell, "m2", far.left, far.bottom, far.right, y + 0.13)
    rect(cell, "m2", far.left, y - 0.13, end.right, y + 0.13)

    # join the follow columns of both drivers and bring follow out at the bottom
    left, right = dec["follow"], inc["follow"]
    near = storage_via(cell, left.center().x, STORE_FOLLOW_Y)
    far = storage_via(cell, right.center().x, STORE_FOLLOW_Y)
    rect(cell, "m2", left.left, 0, left.right, near.top)
    rect(cell, "m2", right.left, far.bottom, right.right, right.top)
    rect(cell, "m1", near.left, STORE_FOLLOW_Y - 0.13, far.right, STORE_FOLLOW_Y + 0.13)
    label(cell, "m2", "follow", db.DBox(left.left, 0, left.right, 0.8))

    # bring inc and dec out at the bottom
    for name, driver in (("dec", dec), ("inc", inc)):
        pad = storage_via(cell, driver["pin"], STORE_TRACKS["edge"])
        label(cell, "m2", name, rect(cell, "m2", pad.left, 0, pad.right, pad.top))

    # strap the row's vdd rail to the vdd pin
    x = width - 0.4
    low = storage_via(cell, x, STORE_VDD_Y + STORE_RAIL / 2)
    high = storage_via(cell, x, rail_y + STORE_RAIL / 2)
    rect(cell, "m2", low.left, low.bottom, low.right, high.top)

    label(cell, "m1", "vdd", vdd)
    label(cell, "m1", "vss", vss)
    return cell


def storage_rail(cell, kind, y, width):
    """A tap rail across the cell on met1, its implant reaching both edges so that cells abut."""
    tap(cell, kind, STORE_TAP_INSET, y, width - STORE_TAP_INSET, y + STORE_RAIL, top="m1", well=False)
    rect(cell, "nsdm" if kind == "ntap" else "psdm", 0, y - IMPLANT, width, y + STORE_RAIL + IMPLANT)
    return rect(cell, "m1", 0, y, width, y + STORE_RAIL)


def storage_via(cell, x, y):
    """One via from met1 to met2 centred at (x, y); returns the met2 pad."""
    x0, y0 = round(x - 0.085, 3), round(y - 0.085, 3)
    return stack(cell, "m1", "m2", db.DBox(x0, y0, x0 + 0.17, y0 + 0.17), long="y")["m2"]


def storage_driver(cell, x, side):
    """One source driver from x, left to right: the transmission gate to follow, the
    source switch (after a sink inverter for dec), the enable NAND of the edge and its
    late copy, the delay and edge inverters, and the hold NOR with its inverter.

    side is "dec", whose switch pulls the nfet source to vss, or "inc", whose switch
    pulls the pfet source to vdd. Gate inputs are contacted between the rows on their
    net's met1 track. Returns the gate's follow and source pads on met2, its source
    column on li, the x of the edge pin and the x where the driver ends."""
    dec = side == "dec"
    nets = {}

    def pair(x, length=0.15, n_width=0.42, p_width=0.84):
        n = mosfet(cell, "nfet_01v8", x, STORE_NFET_Y, n_width, length, gate=None)
        p = mosfet(cell, "pfet_01v8", x, STORE_PFET_Y, p_width, length, gate=None, well=False)
        poly = n["poly"][0]
        rect(cell, "poly", poly.left, poly.top, poly.right, p["poly"][0].bottom)
        return n["sd"], p["sd"], n

    def column(pad, low, high):
        rect(cell, "li", pad.left, min(low, pad.bottom), pad.right, max(high, pad.top))

    def strip(low, high):
        column(low, low.bottom, high.top)

    def to_rail(pad):
        if pad.bottom < STORE_PFET_Y:
            column(pad, STORE_RAIL - 0.1, pad.top)
        else:
            column(pad, pad.bottom, STORE_VDD_Y + 0.1)

    def join(a, b):
        rect(cell, "li", min(a.left, b.left), max(a.bottom, b.bottom), max(a.right, b.right), min(a.top, b.top))

    def box(pad, net):
        y = STORE_TRACKS[STORE_NETS[net]]
        return db.DBox(pad.left, round(y - 0.085, 3), pad.right, round(y + 0.085, 3))

    def reach(pad, net):
        area = box(pad, net)
        column(pad, area.bottom - 0.085, area.top + 0.085)
        nets.setdefault(net, []).append(stack(cell, "li", "m1", area, long="y")["m1"])
        return nets[net][-1]

    def gate(device, index, net):
        pads = stack(cell, "poly", "m1", box(device["sd"][index], net), long="y")
        contact, poly = pads["poly"], device["poly"][0]
        rect(cell, "poly", min(contact.left, poly.left), contact.bottom, max(contact.right, poly.right), contact.top)
        rect(cell, "poly", poly.left, min(poly.bottom, contact.bottom), poly.right, max(poly.top, contact.top))
        nets.setdefault(net, []).append(pads["m1"])
        return pads["m1"]

    start = x

    # transmission gate to follow, follow at left
    gate_n = mosfet(cell, "nfet_01v8", x, STORE_NFET_Y, 0.42, 0.15, gate="bottom", gate_layer="m1")
    gate_p = mosfet(cell, "pfet_01v8", x, STORE_PFET_Y, 0.42, 0.15, gate="top", gate_layer="m1", well=False)
    for low, high in zip(gate_n["sd"], gate_p["sd"]):
        strip(low, high)
    ends = [stack(cell, "li", "m2", box(pad, "enable"), long="y")["m2"] for pad in gate_n["sd"]]
    x += STORE_PITCH

    # source switch
    if dec:
        switch = mosfet(cell, "nfet_01v8", x, STORE_NFET_Y, 0.42, 0.15, gate=None)
        join(gate_n["sd"][1], switch["sd"][0])
    else:
        switch = mosfet(cell, "pfet_01v8", x, STORE_PFET_Y, 0.42, 0.15, gate=None, well=False)
        join(gate_p["sd"][1], switch["sd"][0])
    to_rail(switch["sd"][1])
    gate(switch, 1, "switch" if dec else "enable")
    x += STORE_PITCH

    # sink inverter
    if dec:
        n, p, device = pair(x)
        strip(n[0], p[0])
        to_rail(n[1])
        to_rail(p[1])
        reach(n[0], "switch")
        gate(device, 1, "enable")
        x += STORE_PITCH

    # enable NAND, output at left
    n1, p1, first = pair(x)
    n2, p2, second = pair(x + STORE_PITCH)
    strip(n1[0], p1[0])
    join(n1[1], n2[0])
    for pad in (p1[1], n2[1], p2[1]):
        to_rail(pad)
    reach(n1[0], "enable")
    reach(p2[0], "enable")
    gate(first, 1, "edge")
    gate(second, 1, "late")
    x += 2 * STORE_PITCH

    # delay inverter
    n, p, device = pair(x, 2.0, 0.42, 0.42)
    strip(n[0], p[0])
    to_rail(n[1])
    to_rail(p[1])
    reach(n[0], "late")
    gate(device, 1, "bar")
    pin = snap(device["poly"][0].center().x)
    x = round(device["diff"].right + 0.27, 3)

    # edge inverter
    n, p, device = pair(x)
    strip(n[0], p[0])
    to_rail(n[1])
    to_rail(p[1])
    reach(n[0], "bar")
    gate(device, 1, "edge")
    x += STORE_PITCH

    # hold NOR, output at right
    n1, p1, first = pair(x)
    n2, p2, second = pair(x + STORE_PITCH)
    for pad in (n1[0], p1[0], n2[0]):
        to_rail(pad)
    join(p1[1], p2[0])
    strip(n2[1], p2[1])
    reach(n1[1], "hold")
    reach(n2[1], "hold")
    gate(first, 0, "edge")
    gate(second, 0, "late")
    x += 2 * STORE_PITCH

    # hold inverter
    n, p, device = pair(x)
    to_rail(n[0])
    to_rail(p[0])
    strip(n[1], p[1])
    hold = gate(device, 0, "hold")
    area = box(n[1], "late")
    hold_bar = stack(cell, "li", "m1", area, long="y")["m1"]
    end = device["diff"].right

    # run each net along its track
    for net, pads in nets.items():
        y = STORE_TRACKS[STORE_NETS[net]]
        rect(cell, "m1", min(pad.left for pad in pads), round(y - 0.115, 3),
             max(pad.right for pad in pads), round(y + 0.115, 3))
    rect(cell, "npc", start, STORE_TRACKS["hold"] - 0.185, end, STORE_TRACKS["late"] + 0.185)

    # route hold under the row to the nfet gate, and its complement over the row to the pfet gate
    low = gate_n["gate"]["bottom"]
    rect(cell, "m1", hold.left, low.bottom, hold.right, hold.top)
    rect(cell, "m1", low.left, low.bottom, hold.right, low.top)
    high = gate_p["gate"]["top"]
    rect(cell, "m1", hold_bar.left, hold_bar.bottom, hold_bar.right, high.top)
    rect(cell, "m1", high.left, high.bottom, hold_bar.right, high.top)

    return {"follow": ends[0], "source": ends[1], "column": gate_n["sd"][1], "pin": pin, "end": end}


# comparator rows, tracks and spines
TRACK = 0.14
SPINE = 0.165
RAIL = 0.34
RAIL_GAP = 0.27
BUS_GAP = 0.27
WELL_GAP = 0.4
BAR_STEP = 2 * GATE_CONTACT_GAP + 0.17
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


def grid(value):
    """Round to the nearest grid point."""
    return round(round(value / GRID) * GRID, 3)


def point(x, y, size=0.2):
    x0, y0 = grid(x - size / 2), grid(y - size / 2)
    return db.DBox(x0, y0, x0 + size, y0 + size)


def via(cell, bottom, top, x, y, long="y"):
    """A contact stack from bottom up to top centred at (x, y); returns the pads by layer."""
    return stack(cell, bottom, top, point(x, y), long=long)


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


def fingers(cell, model, x, y, w, l, columns, sides=None, bar=None):
    """Fingers on one diffusion from (x, y), every column contacted on met1.

    columns names the net of each column, left to right. bar ("top", "bottom" or "both")
    joins all gates in a poly bar on li; otherwise sides gives the side of each finger's
    own gate contact. Returns the diffusion, the columns as (net, pad) and the gate pads
    on li by side."""
    device = mosfet(cell, model, x, y, w, l, len(columns) - 1, gate=bar, gate_layer="li",
                    sd_layer="m1", well=False)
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


def slots(cell, wiring, bottom, model, length, rows, kind):
    """Single-finger slots either side of the middle with their drains towards it, in pairs
    of rows that share one gate bar. rows gives the drain nets (left, right) of each row
    from the bottom, None for an empty slot; the sources go to the rails. Drains on a spine
    run to it, the left one on the lower track. Returns the rails, the bars joined across
    the middle on li, and the slots as (row, net, track)."""
    supply = "vss" if kind == "ptap" else "vdd"
    size = 2 * SD_END + length
    rails = [bottom]
    bars, placed = [], []
    for index in range(0, len(rows), 2):
        low = grid(rails[-1].top + RAIL_GAP)
        pair = []
        for offset, nets in enumerate(rows[index:index + 2]):
            side = ("top", "bottom")[offset]
            row_y = grid(low + offset * (1 + BAR_STEP))
            for net, x, order, height in ((nets[0], -CHANNEL - size, [supply, nets[0]], 0.25),
                                         (nets[1], CHANNEL, [nets[1], supply], 0.75)):
                if net is None:
                    continue
                row = fingers(cell, model, x, row_y, 1, length, order, bar=side)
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


def kick_filter(cell, wiring, x, y, size, net, supply_rail, side):
    """A kick filter MIM with its capm's inner edge at x (mirrored for side -1), its top plate
    run on met4 to net's spine and its bottom plate dropped to a rail."""
    left = x if side > 0 else grid(x - size)
    cap = mim(cell, left, y, size, size)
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


def inverters(cell, wiring, model, y, supply_rail):
    """The output inverter chain at the right edge, z to out, one finger each. Each output
    column carries its net's spine, and each gate bar runs out on li to the spine of its
    input; the middle inverter has its bar below so that the bars do not meet."""
    supply = "vss" if model.startswith("nfet") else "vdd"
    width = 0.42 if supply == "vss" else 0.84
    spine = SPINES["z"]
    x = INVERTER_X
    for index, (source, output) in enumerate((("z", "z1"), ("z1", "z2"), ("z2", "out"))):
        side = "bottom" if index == 1 else "top"
        row = fingers(cell, model, x, y, width, 0.15, [supply, output], bar=side)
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


def comparator_sinks(cell, wiring, bottom):
    """The fb sinks in three rows of two diffusions, each diffusion two fingers on a shared vss
    column, all on the bd bars. Each row runs fb1 on its lower track and fb2 on its upper one.

    The bd diode and a dummy unit share the inner left column, in the first and last rows, so
    the five fb1 and five fb2 units have one centroid. The rows keep one pitch, because that
    centroid needs the middle row halfway between the others."""
    size = 2 * SD_END + 2 * 10 + SD_INNER
    pitch = 1 + 2 * RAIL_GAP + RAIL
    rows = [("fb1", "bd", "fb2", "fb1"), ("fb2", "fb2", "fb1", "fb2"), ("fb1", "vss", "fb2", "fb1")]
    none = [None, None]
    placed = []
    low = grid(bottom.top + RAIL_GAP)

    # Run fb2 further along the first and last rows, where fb1 reaches both outer columns and
    # fb2 only one inner column. The lengths match the extracted fb1 and fb2 within 1 fF.
    outer = grid(-CHANNEL - size + SD_END - CONTACT_TO_GATE - 0.085)
    longer = {0: [outer, -outer], 2: [-9.8]}
    middle = rail(cell, "ptap", grid(low + pitch + 1 + RAIL_GAP))
    for index, nets in enumerate(rows):
        row_y = grid(low + index * pitch)
        left = fingers(cell, "nfet_01v8", -CHANNEL - size, row_y, 1, 10, [nets[0], "vss", nets[1]], sides=none)
        right = fingers(cell, "nfet_01v8", CHANNEL, row_y, 1, 10, [nets[2], "vss", nets[3]], sides=none)
        placed.append((left, right, row_y))
        for net, height in (("fb1", 0.25), ("fb2", 0.75)):
            connect_rows(cell, wiring, [left, right], net, grid(row_y + height),
                         extend=longer.get(index, []) if net == "fb2" else [])
    top = rail(cell, "ptap", grid(placed[2][2] + 1 + BAR_STEP + BUS_GAP))
    for row in placed[0][:2]:
        to_rail(cell, row, "vss", bottom)
    for row in placed[1][:2]:
        to_rail(cell, row, "vss", middle)
    for row in placed[2][:2]:
        to_rail(cell, row, "vss", middle)

    # join the bd bars and tie the bd diode to the lower one
    levels = [grid(placed[0][2] + 1 + GATE_CONTACT_GAP), grid(placed[2][2] + 1 + GATE_CONTACT_GAP)]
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
    for side, net in ((-1, "fb1"), (1, "fb2")):
        kick_filter(cell, wiring, side * 3.4, low, 5.0, net, bottom, side)
    return top


def comparator_p_pair(cell, wiring, bottom):
    """The p input pair in one row (AABBAABB) between dummies on its own diffusion, inp gates
    above and inn gates below, with two rows of tail units at each side. The steering device
    and the bd sources sit at the outer ends of the tail rows on the right."""
    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    a, b = "top", "bottom"
    pair = fingers(cell, "pfet_01v8_lvt", -11.55, base, 4, 2,
                   ["tp", "tp", "fb1", "tp", "fb2", "tp", "fb1", "tp", "fb2", "tp", "tp"],
                   sides=[None, a, a, b, b, a, a, b, b, None])
    top = rail(cell, "ntap", grid(pair["gates"]["top"][0].top + BUS_GAP))
    for side, index in ((b, 0), (a, -1)):
        tie_dummy(cell, pair, side, index)

    input_buses(cell, wiring, pair)

    # draw the tail units and the steering device
    lower, upper = grid(base - 0.32), grid(base + 2.32)
    none = [None] * 4
    rows = [fingers(cell, "pfet_01v8", -19.53, lower, 2, 2, ["vdd", "tp", "vdd", "tp"], sides=none),
            fingers(cell, "pfet_01v8", 11.82, lower, 2, 2, ["tp", "vdd", "tp", "vdd"], sides=none),
            fingers(cell, "pfet_01v8", -21.81, upper, 2, 2, ["bd", "vdd", "tp", "vdd", "tp"], sides=none),
            fingers(cell, "pfet_01v8", 12.39, upper, 2, 2, ["tp", "vdd", "tp", "vdd", "bd"], sides=none)]
    steer = fingers(cell, "pfet_01v8_lvt", 19.23, lower, 0.42, 2, ["tp", "sd"], bar="top")
    level = grid(lower + 2 + GATE_CONTACT_GAP)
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


def comparator_n_pair(cell, wiring, bottom):
    """The n input pair in one row (AABB) between dummies on its own diffusion, inp gates
    above and inn below."""
    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    a, b = "top", "bottom"
    pair = fingers(cell, "nfet_01v8", -6.99, base, 2, 2, ["tn", "tn", "fa1", "tn", "fa2", "tn", "tn"],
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


def comparator_n_tail(cell, wiring, bottom):
    """The sd diode, the n tail and the bd source in one row on the sd bar."""
    base = grid(bottom.top + RAIL_GAP)
    row = fingers(cell, "nfet_01v8", -21.55, base, 1, 4,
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


def comparator_mirror(cell, wiring, bottom):
    """The fb mirror in one row (AABB) on the y1 bar, between dummies on its own diffusion."""
    base = grid(bottom.top + RAIL_GAP)
    row = fingers(cell, "nfet_01v8", -12.99, base, 1, 4, ["vss", "vss", "fb1", "vss", "fb2", "vss", "vss"],
                  sides=[None] * 6)
    bar = mirror_bar(cell, row["poly"][1:-1], grid(base + 1 + GATE_CONTACT_GAP))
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


def cascode_rows(cell, model, base, source, bar, rail_box):
    """Three cascode diffusions in ABBA order, source1 outside and source2 in the middle, between
    two dummies whose gates face away from the bars and tie to rail_box."""
    away = "top" if bar == "bottom" else "bottom"
    rows = [fingers(cell, model, -3.28, base, 1, 1, ["y1", f"{source}1"], bar=bar),
            fingers(cell, model, -1.43, base, 1, 1, [f"{source}2", "y2", f"{source}2"], bar=bar),
            fingers(cell, model, 1.70, base, 1, 1, [f"{source}1", "y1"], bar=bar)]
    dummy(cell, model, -5.13, base, 1, 1, away, rail_box)
    dummy(cell, model, 3.55, base, 1, 1, away, rail_box)
    return rows


def comparator_n_cascodes(cell, wiring, bottom):
    """The n cascodes (ABBA over three diffusions) between dummies, with the nc bias and the
    pt and pc sinks at the left, and the y2 clamp, gain stage and inverters at the right."""
    base = grid(bottom.top + BUS_GAP + 0.17 + GATE_CONTACT_GAP)
    side_y = grid(bottom.top + RAIL_GAP)
    top = rail(cell, "ptap", grid(side_y + 2 + BAR_STEP + BUS_GAP))
    model = "nfet_01v8"
    rows = cascode_rows(cell, model, base, "fb", "bottom", top)
    bar = rows[1]["gates"]["bottom"][0]
    rect(cell, "li", grid(SPINES["nc"] - 0.1), bar.bottom, rows[2]["gates"]["bottom"][0].right, bar.top)
    wiring.land("nc", SPINES["nc"], grid(bar.center().y), bottom="li")

    # join the cascode outputs and sources
    y2 = grid(base + 0.25)
    connect(cell, wiring, rows[1], "fb2", grid(base + 0.75), extend=[-1.85, 1.85])
    connect_rows(cell, wiring, [rows[0], rows[2]], "fb1", grid(base + 1.25))
    connect_rows(cell, wiring, [rows[0], rows[2]], "y1", grid(base + 1.75))

    # draw the nc diodes
    lower = fingers(cell, "nfet_01v8_lvt", -13.82, side_y, 2, 1, ["vss", "nc1", "vss", "nc1", "vss"], bar="top")
    upper = fingers(cell, model, -7.8, side_y, 0.5, 1, ["nc1", "nc"], bar="top")
    diode(cell, lower, "nc1")
    diode(cell, upper, "nc")
    to_rail(cell, lower, "vss", bottom)
    xs = drop(cell, lower, "nc1", grid(side_y + 0.25)) + drop(cell, upper, "nc1", grid(side_y + 0.25))
    track(cell, grid(side_y + 0.25), xs)
    connect(cell, wiring, upper, "nc", grid(bar.center().y))

    # draw the pt and pc sinks
    sinks = fingers(cell, model, -19.3, side_y, 1, 2, ["pt", "vss", "pc"], bar="top")
    to_rail(cell, sinks, "vss", bottom)
    connect(cell, wiring, sinks, "pt", grid(side_y + 0.5))
    connect(cell, wiring, sinks, "pc", grid(side_y + 0.5))
    nbias = sinks["gates"]["top"][0]
    wiring.land("nbias", grid(sinks["poly"][0].center().x), grid(nbias.center().y), bottom="li")

    # draw the y2 clamp, its replica diodes and the gain stage
    clamp = fingers(cell, "nfet_01v8_lvt", 5.6, side_y, 0.42, 1, ["y2", "vdd"], bar="top")
    gain = fingers(cell, model, 7.5, side_y, 1, 1, ["z", "vss"], bar="top")
    replica = fingers(cell, "nfet_01v8_lvt", 9.4, side_y, 2, 0.5, ["qm", "vq", "qm", "vq", "qm"], bar="top")
    mirror = fingers(cell, model, 13.2, side_y, 1, 4, ["vss", "qm"], bar="top")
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
    inverters(cell, wiring, model, grid(level - 0.42 - GATE_CONTACT_GAP - 0.085), bottom)

    # run the clamp drain to the vdd strap
    level = grid(y2 + 1.5)
    track(cell, level, drop(cell, clamp, "vdd", level) + [STRAPS["vdd"][0]])
    band_implant(cell, "nsdm", bottom, top)
    return top


def comparator_p_cascodes(cell, wiring, bottom):
    """The p cascodes (ABBA over three diffusions) between dummies, with the nc source and
    the pc bias at the left, and the vq and z sources and the inverters at the right."""
    side_y = grid(bottom.top + RAIL_GAP)
    top = rail(cell, "ntap", grid(side_y + 2 + BAR_STEP + BUS_GAP))
    base = grid(top.bottom - BUS_GAP - BAR_STEP - 1)
    model = "pfet_01v8_lvt"
    rows = cascode_rows(cell, model, base, "fa", "top", bottom)
    bar = rows[1]["gates"]["top"][0]
    rect(cell, "li", rows[0]["gates"]["top"][0].left, bar.bottom, rows[2]["gates"]["top"][0].right, bar.top)

    # join the cascode outputs and sources
    connect(cell, wiring, rows[1], "fa2", grid(base + 0.25), extend=[-1.85, 1.85])
    connect_rows(cell, wiring, [rows[0], rows[2]], "fa1", grid(base + 0.75))
    connect(cell, wiring, rows[1], "y2", grid(base - 0.25))
    connect_rows(cell, wiring, [rows[0], rows[2]], "y1", grid(base - 0.75))

    # draw the nc source and the pc diodes
    source = fingers(cell, "pfet_01v8", -18.5, side_y, 2, 2, ["vdd", "nc", "vdd"], bar="top")
    upper = fingers(cell, model, -13.0, side_y, 1, 4, ["vdd", "pc1"], bar="top")
    lower = fingers(cell, model, -7.8, side_y, 0.5, 1, ["pc1", "pc"], bar="top")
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
    sources = fingers(cell, "pfet_01v8", 5.6, side_y, 2, 2, ["vdd", "vq", "vdd", "z", "vdd", "z"], bar="top")
    to_rail(cell, sources, "vdd", bottom)
    connect(cell, wiring, sources, "vq", grid(side_y + 1.0))
    connect(cell, wiring, sources, "z", grid(side_y + 1.0))

    # run pbias out to its spines on li
    for row, x in ((source, PBIAS_X[0]), (sources, PBIAS_X[1])):
        pad = row["gates"]["top"][0]
        rect(cell, "li", min(pad.left, grid(x - 0.1)), pad.bottom, max(pad.right, grid(x + 0.1)), pad.top)
        wiring.land("pbias", x, grid(pad.center().y), bottom="li")

    inverters(cell, wiring, "pfet_01v8", grid(bottom.top + BUS_GAP + BAR_STEP), bottom)
    band_implant(cell, "psdm", bottom, top)
    return top


def comparator_loads(cell, wiring, bottom):
    """The n pair loads, common-centroid in six rows, with the pt diode in a seventh."""
    load_rows = [("fa1", "fa2"), ("fa2", "fa1"), ("fa1", "fa2"), ("fa2", "fa1"), ("fa1", "fa2"), ("fa2", "fa1"),
                 ("pt", None)]
    rails, bars, placed = slots(cell, wiring, bottom, "pfet_01v8", 20, load_rows, "ntap")
    for bar in bars:
        rect(cell, "li", min(bar.left, -0.1), bar.bottom, max(bar.right, 0.1), bar.top)
        wiring.land("pt", 0.0, grid(bar.center().y), bottom="li")
    row, _, level = next(slot for slot in placed if slot[1] == "pt")
    track(cell, level, [grid(columns(row, "pt")[0].center().x), 0.0])
    wiring.land("pt", 0.0, level)
    middle = grid((rails[1].top + rails[-2].bottom) / 2 - 1.9)
    for side, net in ((-1, "fa1"), (1, "fa2")):
        kick_filter(cell, wiring, side * 2.8, middle, 3.8, net, rails[1], side)
    return rails[-1]


def comparator(layout):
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
    wiring = Wiring(cell)

    # draw the sinks, then the p input pair and its tail in a well of their own
    top = comparator_sinks(cell, wiring, rail(cell, "ptap", 0.0))
    top = comparator_p_pair(cell, wiring, rail(cell, "ntap", grid(top.top + WELL_GAP)))

    # draw the n input pair, tail, mirror and n cascodes
    top = comparator_n_pair(cell, wiring, rail(cell, "ptap", grid(top.top + WELL_GAP)))
    top = comparator_n_tail(cell, wiring, top)
    top = comparator_mirror(cell, wiring, top)
    top = comparator_n_cascodes(cell, wiring, top)

    # draw the p cascodes and loads in one well
    bottom = rail(cell, "ntap", grid(top.top + WELL_GAP))
    top = comparator_loads(cell, wiring, comparator_p_cascodes(cell, wiring, bottom))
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


BLOCKS = {"mux": mux, "storage_cell": storage_cell, "comparator": comparator}


def main(arguments):
    if not arguments:
        sys.exit("usage: draw.py OUTDIR [CELL ...]")
    out = Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    names = arguments[1:] or list(BLOCKS)
    for name in names:
        if name not in BLOCKS:
            sys.exit(f"draw.py: no block {name}; known: {' '.join(BLOCKS)}")
        layout = db.Layout()
        layout.dbu = 0.001
        BLOCKS[name](layout)
        path = out / f"{name}.gds"
        layout.write(str(path))
        print(f"draw.py: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
