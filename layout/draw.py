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
    store's top plate from their edges. The pump nfet and pfet are drawn alike, one
    above the other, with their drains at the right joined by one short strip to the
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
    pump_p = mosfet(cell, "pfet_01v8", pump_x, pfet_y, 1.0, 16.0, gate="top", gate_layer="m1", well=False)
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


BLOCKS = {"mux": mux, "storage_cell": storage_cell}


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
