"""SKY130 rules and drawing helpers"""

import math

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


def grid(value):
    """Round to the nearest grid point."""
    return round(round(value / GRID) * GRID, 3)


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


def lengths_of(l, fingers=1):
    """The gate length of each finger, from one length or a list of one per finger."""
    if isinstance(l, (list, tuple)):
        if len(l) != fingers:
            raise ValueError(f"{len(l)} gate lengths for {fingers} fingers")
        return list(l)
    return [l] * fingers


def diffusion_length(l, fingers=1, widen=None):
    """Length along L of a diffusion holding fingers gates of length l (or of the lengths in l),
    with the inner columns widened by the extra lengths in widen, keyed by column index."""
    return 2 * SD_END + sum(lengths_of(l, fingers)) + (fingers - 1) * SD_INNER + sum((widen or {}).values())


def mosfet(cell, model, x, y, w, l, fingers=1, gate="top", gate_layer="li", sd_layer="li", well=True, widen=None):
    """A MOSFET with its diffusion's lower-left corner at (x, y), gates vertical, W along y.

    model is nfet_01v8, pfet_01v8 or their _lvt variant (the sky130_fd_pr__ prefix is
    optional), w is the width of one finger and l the gate length, or a list of one
    length a finger, in um. Every source and drain column is contacted up to sd_layer.
    gate is "top", "bottom", "both" or None, and a gate contact joins all fingers in a
    poly bar 0.235 um from the diffusion, contacted up to gate_layer. The implant is
    drawn 0.125 um around the diffusion, and a pfet gets nwell 0.18 um around it unless
    well is False (draw one well over neighbouring pfets instead). widen gives inner columns,
    by index from the left, extra length with their contact centred. Returns diff, poly
    (the gates), sd (the column pads at sd_layer, left to right, so source and drain
    alternate) and gate (the pads at gate_layer by side)."""
    kind = model.replace("sky130_fd_pr__", "")
    if kind not in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        raise ValueError(f"no layout for {model}")
    pmos = kind.startswith("pfet")

    widen = widen or {}
    diff = rect(cell, "diff", x, y, x + diffusion_length(l, fingers, widen), y + w)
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
    for index, length in enumerate(lengths_of(l, fingers)):
        gates.append(rect(cell, "poly", left, poly_low, left + length, poly_high))
        left += length + SD_INNER + widen.get(index + 1, 0)
    columns.append(x + SD_END - CONTACT_TO_GATE - 0.17)
    for index, poly in enumerate(gates):
        columns.append(poly.right + CONTACT_TO_GATE + widen.get(index + 1, 0) / 2)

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

