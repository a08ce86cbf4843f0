"""Storage cell layout"""

import klayout.db as db

from layout.kit import IMPLANT, SD_END, WELL, draw, grid, grow, label, mim, mosfet, rect, snap, stack, tap
from layout.sizes import schematic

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
STORE_CAP_X = 0.8
STORE_CAP_Y = 0.55

# jogs under the MIM
STORE_FOLLOW_Y = 7.0
STORE_SOURCE_P_Y = 8.0

# schematic devices of each driver stage, nfet before pfet, and of each gate of the
# enable NAND and the hold NOR
DRIVERS = {
    "dec": {"gate": ("XMtgnn", "XMtgnp"), "switch": "XMsink", "sink": ("XMsinkin", "XMsinkip"),
            "enable": (("XMsinkn1", "XMsinkp1"), ("XMsinkn2", "XMsinkp2")), "delay": ("XMdecln", "XMdeclp"),
            "edge": ("XMdecbn", "XMdecbp"), "hold": (("XMholdnn1", "XMholdnp1"), ("XMholdnn2", "XMholdnp2")),
            "hold_bar": ("XMholdnin", "XMholdnip")},
    "inc": {"gate": ("XMtgpn", "XMtgpp"), "switch": "XMsource",
            "enable": (("XMsrcn1", "XMsrcp1"), ("XMsrcn2", "XMsrcp2")), "delay": ("XMincln", "XMinclp"),
            "edge": ("XMincbn", "XMincbp"), "hold": (("XMholdpn1", "XMholdpp1"), ("XMholdpn2", "XMholdpp2")),
            "hold_bar": ("XMholdpin", "XMholdpip")},
}


def create(layout):
    """The 1 pF store over its two source drivers, with the pump devices above it.

    The drivers sit in one row under the MIM, whose bottom plate at vss shields the
    store's top plate from their edges. The pump nfet and the half-length pump pfet sit
    one above the other, with their drains at the right joined by one short strip to the
    top plate. vdd, vss, pump_n and pump_p run across the cell on met1, so that cells
    placed side by side share them. follow, inc and dec leave at the bottom on met2."""
    cell = layout.create_cell("storage_cell")

    # read the store and the pumps
    devices = schematic("storage_cell")
    store = devices.device("XCstore", "cap_mim_m3_1")
    pump_nfet = devices.device("XMpumpn", "nfet_01v8")
    pump_pfet = devices.device("XMpumpp", "pfet_01v8")

    width = STORE_WIDTH

    # draw the rails and the well of the driver row
    vss = storage_rail(cell, "ptap", 0, width)
    storage_rail(cell, "ntap", STORE_VDD_Y, width)
    rect(cell, "nwell", 0, STORE_PFET_Y - WELL, width, STORE_VDD_Y + STORE_RAIL + WELL)

    # place the drivers, dec at left
    dec = storage_driver(cell, devices, STORE_DRIVER_X, "dec")
    inc = storage_driver(cell, devices, dec["end"] + 0.27, "inc")
    rect(cell, "nsdm", STORE_DRIVER_X - IMPLANT, STORE_NFET_Y - IMPLANT,
         inc["end"] + IMPLANT, max(dec["n_top"], inc["n_top"]) + IMPLANT)
    rect(cell, "psdm", STORE_DRIVER_X - IMPLANT, STORE_PFET_Y - IMPLANT,
         inc["end"] + IMPLANT, max(dec["p_top"], inc["p_top"]) + IMPLANT)

    # draw the store and tie its bottom plate down to the vss rail
    cap = mim(cell, STORE_CAP_X, STORE_CAP_Y, store.w, store.l)
    plate = cap["bottom"]
    rect(cell, "m3", plate.left, 0, plate.right, plate.bottom)
    for x0, x1 in ((2.0, 5.5), (8.5, 16.0), (19.5, 22.5)):
        stack(cell, "m1", "m3", db.DBox(x0, 0.07, x1, 0.27), long="x")

    # place the pump devices above the store, sources over the dec source column
    top = cap["capm"].top
    nfet_y = round(top + 0.3, 3)
    pfet_y = round(nfet_y + pump_nfet.w + 0.6, 3)
    pump_x = round(dec["column"].left - 0.065, 3)
    pump_n = mosfet(cell, pump_nfet.model, pump_x, nfet_y, pump_nfet.w, pump_nfet.l, gate="bottom",
                    gate_layer="m1")
    # Draw the shorter pfet with its drain over the nfet's, and run its drain diffusion
    # out to the drain area (ad) of the schematic, so that its junction leakage into the
    # store cancels the nfet drain's out of it at 70 C.
    pump_p = mosfet(cell, pump_pfet.model, pump_x + pump_nfet.l - pump_pfet.l, pfet_y, pump_pfet.w, pump_pfet.l,
                    gate="top", gate_layer="m1", well=False)
    diff = pump_p["diff"]
    drain_extra = grid(pump_pfet.parameter("ad") / pump_pfet.w - SD_END)
    if drain_extra < 0:
        raise ValueError(f"XMpumpp: ad={pump_pfet.parameter('ad'):g} is under the drawn drain's own area")
    extra = rect(cell, "diff", diff.right, diff.bottom, diff.right + drain_extra, diff.top)
    draw(cell, "psdm", grow(extra, IMPLANT))
    for name, pad in (("pump_n", pump_n["gate"]["bottom"]), ("pump_p", pump_p["gate"]["top"])):
        label(cell, "m1", name, rect(cell, "m1", 0, pad.bottom, width, pad.top))

    # draw the pump pfet's well and tap, which is the vdd pin
    rail_y = round(pfet_y + pump_pfet.w + 0.75, 3)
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
    y = snap((nfet_y + pump_nfet.w + pfet_y) / 2 - 0.1)
    pads = stack(cell, "li", "m4", db.DBox(x, y, x + 0.2, y + 0.2), long="x")
    if pads["m3"].bottom < top + 1.34 - 1e-6:
        raise ValueError("store pad on met3 is too close to the MIM")
    strap = rect(cell, "m4", pads["m4"].left, cap["top"].top - 0.4, pads["m4"].right, pads["m4"].top)
    label(cell, "m4", "store", strap)

    # take source_n straight up to the pump nfet
    column = pump_n["sd"][0]
    y = nfet_y + pump_nfet.w / 2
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
    y = pfet_y + pump_pfet.w / 2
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


def storage_driver(cell, devices, x, side):
    """One source driver from x, left to right: the transmission gate to follow, the
    source switch (after a sink inverter for dec), the enable NAND of the edge and its
    late copy, the delay and edge inverters, and the hold NOR with its inverter.

    side is "dec", whose switch pulls the nfet source to vss, or "inc", whose switch
    pulls the pfet source to vdd. Gate inputs are contacted between the rows on their
    net's met1 track. Returns the gate's follow and source pads on met2, its source
    column on li, the x of the edge pin, the x where the driver ends and the tops of its
    two rows."""
    dec = side == "dec"
    names = DRIVERS[side]
    nets = {}
    tops = {"nfet_01v8": [], "pfet_01v8": []}

    def fet(name, model, x, **options):
        device = devices.device(name, model)
        y = STORE_NFET_Y if model == "nfet_01v8" else STORE_PFET_Y
        placed = mosfet(cell, device.model, x, y, device.w, device.l, **options)
        tops[model].append(placed["diff"].top)
        return placed

    def pair(x, stage):
        n_name, p_name = stage
        if devices.device(n_name, "nfet_01v8").l != devices.device(p_name, "pfet_01v8").l:
            raise ValueError(f"{n_name} and {p_name} share one gate line, so their lengths must match")
        n = fet(n_name, "nfet_01v8", x, gate=None)
        p = fet(p_name, "pfet_01v8", x, gate=None, well=False)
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

    def inverter(x, stage, input_net, output_net):
        """An inverter with its output on the left pads and both sources on their rails;
        returns the nfet."""
        n, p, device = pair(x, stage)
        strip(n[0], p[0])
        to_rail(n[1])
        to_rail(p[1])
        reach(n[0], output_net)
        gate(device, 1, input_net)
        return device

    start = x

    # transmission gate to follow, follow at left
    gate_n = fet(names["gate"][0], "nfet_01v8", x, gate="bottom", gate_layer="m1")
    gate_p = fet(names["gate"][1], "pfet_01v8", x, gate="top", gate_layer="m1", well=False)
    for low, high in zip(gate_n["sd"], gate_p["sd"]):
        strip(low, high)
    ends = [stack(cell, "li", "m2", box(pad, "enable"), long="y")["m2"] for pad in gate_n["sd"]]
    x += STORE_PITCH

    # source switch
    if dec:
        switch = fet(names["switch"], "nfet_01v8", x, gate=None)
        join(gate_n["sd"][1], switch["sd"][0])
    else:
        switch = fet(names["switch"], "pfet_01v8", x, gate=None, well=False)
        join(gate_p["sd"][1], switch["sd"][0])
    to_rail(switch["sd"][1])
    gate(switch, 1, "switch" if dec else "enable")
    x += STORE_PITCH

    # sink inverter
    if dec:
        inverter(x, names["sink"], "enable", "switch")
        x += STORE_PITCH

    # enable NAND, output at left
    n1, p1, first = pair(x, names["enable"][0])
    n2, p2, second = pair(x + STORE_PITCH, names["enable"][1])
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
    device = inverter(x, names["delay"], "bar", "late")
    pin = snap(device["poly"][0].center().x)
    x = round(device["diff"].right + 0.27, 3)

    # edge inverter
    inverter(x, names["edge"], "edge", "bar")
    x += STORE_PITCH

    # hold NOR, output at right
    n1, p1, first = pair(x, names["hold"][0])
    n2, p2, second = pair(x + STORE_PITCH, names["hold"][1])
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
    n, p, device = pair(x, names["hold_bar"])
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

    return {"follow": ends[0], "source": ends[1], "column": gate_n["sd"][1], "pin": pin, "end": end,
            "n_top": max(tops["nfet_01v8"]), "p_top": max(tops["pfet_01v8"])}
