"""Line switch layout"""

import klayout.db as db

from layout.kit import IMPLANT, WELL, diffusion_length, grid, label, mosfet, rect, stack, tap
from layout.sizes import schematic

# rows of the switch tier, bottom up
RAIL = 0.34
RAIL_GAP = 0.28
NFET_TOP = 1.65
TRACKS = (2.0, 2.5, 3.0, 3.5)
PFET_Y = 3.82
PITCH = 1.0
GAP = 0.27
LEFT = 0.5

# track of each net in the switch tier's channel
NET_TRACK = {"soft": 0, "soft_l": 0, "on_b": 0, "open_h": 0, "gate_n": 0,
             "soft_b": 1, "on": 1, "close": 1, "open_l": 1, "gate_p": 1,
             "soft_h": 2, "clamp_b": 2,
             "clamp": 3, "hold": 3}

# soft path tier above the shared vdd rail: tracks above the pfet row, from the bottom
SOFT_TRACKS = (0.32, 0.82, 1.32)

# schematic devices of each inverter and NOR, nfet before pfet; a NOR's first pair holds the
# pfet next to its output
INVERTERS = {"soft": ("XMsfn", "XMsfp"), "soft_h": ("XMsln", "XMslp"), "on": ("XMonn", "XMonp"),
             "clamp": ("XMcln", "XMclp"), "close": ("XMan", "XMap"), "open_h": ("XMbn", "XMbp")}
SOFT_NOR = (("XMse2", "XMse4"), ("XMse1", "XMse3"))
CLOSE_NOR = (("XMen2", "XMen4"), ("XMen1", "XMen3"))
HOLD_NOR = (("XMkn2", "XMkp2"), ("XMkn1", "XMkp1"))

# starved drivers: switching pair and limiters
DRIVERS = {"gate_p": ("XMhn", "XMhp", "XMhsn", "XMhsp"), "gate_n": ("XMln", "XMlp", "XMlsn", "XMlsp")}


def point(x, y, size=0.17):
    x0, y0 = grid(x - size / 2), grid(y - size / 2)
    return db.DBox(x0, y0, x0 + size, y0 + size)


def via(cell, x, y, bottom="m1", top="m2"):
    """A contact stack from bottom to top centred at (x, y); returns the pads by layer."""
    size = 0.15 if bottom == "m1" else 0.17
    return stack(cell, bottom, top, point(x, y, size), long="y")


def finger_contact(cell, poly, x, y, top="m1"):
    """Contact a gate at (x, y), the poly run out from the finger to it; returns the top pad."""
    pads = stack(cell, "poly", top, point(x, y), long="y")
    contact = pads["poly"]
    rect(cell, "poly", min(poly.left, contact.left), contact.bottom, max(poly.right, contact.right), contact.top)
    rect(cell, "poly", poly.left, min(poly.bottom, contact.bottom), poly.right, max(poly.top, contact.top))
    return pads[top]


def bar_contact(cell, poly, y):
    """Contact a long gate along its whole length at height y, the poly run out to it; returns
    the met1 pad."""
    box = db.DBox(poly.left, grid(y - 0.085), poly.right, grid(y + 0.085))
    rect(cell, "poly", poly.left, min(poly.bottom, box.bottom), poly.right, max(poly.top, box.top))
    return stack(cell, "poly", "m1", box, long="x")["m1"]


class Channel:
    """The met1 tracks between two rows, each net drawn once all its pads are known."""

    def __init__(self, cell, levels, tracks):
        self.cell = cell
        self.levels = levels
        self.tracks = tracks
        self.pads = {}

    def y(self, net):
        return self.levels[self.tracks[net]]

    def add(self, net, pad):
        self.pads.setdefault(net, []).append(pad)

    def draw(self):
        for net, pads in self.pads.items():
            y = self.y(net)
            rect(self.cell, "m1", min(pad.left for pad in pads), grid(y - 0.115), max(pad.right for pad in pads),
                 grid(y + 0.115))


class Rows:
    """The switch tier: nfets hung from NFET_TOP, pfets standing on PFET_Y, and the channel."""

    def __init__(self, cell, devices, vdd_rail):
        self.cell = cell
        self.devices = devices
        self.vdd_rail = vdd_rail
        self.channel = Channel(cell, TRACKS, NET_TRACK)
        self.end = 0.0
        self.contacts = {}
        self.reaches = {}

    def fet(self, name, model, x):
        device = self.devices.device(name, model)
        y = grid(NFET_TOP - device.w) if model.startswith("nfet") else PFET_Y
        placed = mosfet(self.cell, device.model, x, y, device.w, device.l, gate=None, well=False)
        self.end = max(self.end, placed["diff"].right)
        return placed

    def pair(self, x, names, offset=0.0):
        """An nfet at x and a pfet above it on one gate line; a longer pfet is centred on it."""
        n_name, p_name = names
        n = self.fet(n_name, "nfet_01v8", x)
        p = self.fet(p_name, "pfet_01v8", grid(x - offset))
        low, high = n["poly"][0], p["poly"][0]
        rect(self.cell, "poly", low.left, low.top, low.right, high.bottom)
        return n, p

    def column(self, pad, low, high):
        rect(self.cell, "li", pad.left, min(low, pad.bottom), pad.right, max(high, pad.top))

    def strip(self, low, high):
        self.column(low, low.bottom, high.top)

    def to_rail(self, pad):
        if pad.bottom < PFET_Y:
            self.column(pad, RAIL - 0.1, pad.top)
        else:
            self.column(pad, pad.bottom, self.vdd_rail + 0.1)

    def join(self, a, b):
        rect(self.cell, "li", min(a.left, b.left), max(a.bottom, b.bottom), max(a.right, b.right),
             min(a.top, b.top))

    def reach(self, pad, net):
        y = self.channel.y(net)
        self.column(pad, grid(y - 0.17), grid(y + 0.17))
        self.channel.add(net, via(self.cell, pad.center().x, y, "li", "m1")["m1"])
        self.reaches.setdefault(net, []).append(grid(pad.center().x))

    def gate(self, device, index, net):
        """Contact device's gate in the channel over its column index, which must not enter it."""
        column = device["sd"][index]
        pad = finger_contact(self.cell, device["poly"][0], column.center().x, self.channel.y(net))
        self.channel.add(net, pad)
        self.contacts.setdefault(net, []).append(grid(column.center().x))
        return pad

    def inverter(self, x, names, source, output):
        n, p = self.pair(x, names)
        self.to_rail(n["sd"][0])
        self.to_rail(p["sd"][0])
        self.strip(n["sd"][1], p["sd"][1])
        self.gate(n, 0, source)
        self.reach(n["sd"][1], output)
        return x + PITCH

    def nor(self, x, stages, inputs, output, offset=0.0, pitch=PITCH):
        """A NOR of two pairs: the first pair's left columns are the output, its pfet in series
        with the second's, and each gate is contacted over its right column."""
        n1, p1 = self.pair(x, stages[0], offset)
        n2, p2 = self.pair(grid(x + pitch), stages[1], offset)
        # A longer pfet stands off its nfet's columns, so one wide strip joins the two outputs.
        if offset:
            low, high = n1["sd"][0], p1["sd"][0]
            rect(self.cell, "li", min(low.left, high.left), low.top - 0.1, max(low.right, high.right),
                 high.bottom + 0.1)
        else:
            self.strip(n1["sd"][0], p1["sd"][0])
        self.reach(n1["sd"][0], output)
        self.reach(n2["sd"][0], output)
        self.join(p1["sd"][1], p2["sd"][0])
        for pad in (n1["sd"][1], n2["sd"][1], p2["sd"][1]):
            self.to_rail(pad)
        self.gate(n1, 1, inputs[0])
        self.gate(n2, 1, inputs[1])
        return grid(x + 2 * pitch)

    def driver(self, x, output, source):
        """A current-starved inverter: the limiters at left, the switching pair at right."""
        n_name, p_name, n_limit, p_limit = DRIVERS[output]
        n_size = self.devices.device(n_limit, "nfet_01v8")
        p_size = self.devices.device(p_limit, "pfet_01v8")
        pair_x = grid(x + diffusion_length(n_size.l) + GAP)
        limit_n = self.fet(n_limit, "nfet_01v8", x)
        limit_p = self.fet(p_limit, "pfet_01v8", grid(pair_x - GAP - diffusion_length(p_size.l)))
        n, p = self.pair(pair_x, (n_name, p_name))
        self.join(limit_n["sd"][1], n["sd"][0])
        self.join(limit_p["sd"][1], p["sd"][0])
        self.to_rail(limit_n["sd"][0])
        self.to_rail(limit_p["sd"][0])
        self.strip(n["sd"][1], p["sd"][1])
        self.gate(n, 0, source)
        self.reach(n["sd"][1], output)

        # tie the limiter gates across the rows: the nfet's to vdd, the pfet's to vss
        poly = limit_n["poly"][0]
        x_n = grid(poly.center().x)
        low = finger_contact(self.cell, poly, x_n, grid(limit_n["diff"].bottom - 0.32), top="m2")
        via(self.cell, x_n, grid(self.vdd_rail + RAIL / 2))
        rect(self.cell, "m2", grid(x_n - 0.13), low.bottom, grid(x_n + 0.13), grid(self.vdd_rail + RAIL))
        poly = limit_p["poly"][0]
        x_p = grid(poly.center().x)
        high = finger_contact(self.cell, poly, x_p, grid(limit_p["diff"].top + 0.32), top="m2")
        via(self.cell, x_p, RAIL / 2)
        rect(self.cell, "m2", grid(x_p - 0.13), 0, grid(x_p + 0.13), high.top)
        return grid(p["diff"].right + GAP)


def create(layout):
    """The switch tier with the soft path tier above it, sharing one vdd rail.

    The switch tier holds, from the left, the soft path's logic, the control logic, the two
    matched starved drivers side by side, the transmission gate between its dummies, the
    clamp and its NOR. The pfet row of the gate sits one slot left of the nfet row, so that
    each shared gate line carries one net: the inner dummy nfet with the switch pfet on
    gate_p, and the switch nfet with the outer dummy pfet on gate_n. The soft path tier holds
    the two long chains, each a switch between its two half-length dummies on one diffusion,
    centred over the gate. inner runs on the left and out on the right of both tiers."""
    cell = layout.create_cell("line_switch")
    devices = schematic("line_switch")
    largest = max(devices.device(name, "pfet_01v8").w for name in ("XMsp", "XMyp", "XMxp", "XMonp"))
    vdd_rail = grid(PFET_Y + largest + RAIL_GAP)
    rows = Rows(cell, devices, vdd_rail)

    # draw the soft path's logic and the control logic
    x = rows.inverter(LEFT, INVERTERS["soft"], "soft", "soft_b")
    x = rows.nor(x, SOFT_NOR, ("clamp", "soft_b"), "soft_h")
    x = rows.inverter(x, INVERTERS["soft_h"], "soft_h", "soft_l")
    x = rows.inverter(x, INVERTERS["on"], "on", "on_b")
    x = rows.inverter(x, INVERTERS["clamp"], "clamp", "clamp_b")
    x = rows.nor(x, CLOSE_NOR, ("clamp", "on_b"), "close")
    x = rows.inverter(x, INVERTERS["close"], "close", "open_h")
    x = rows.inverter(x, INVERTERS["open_h"], "open_h", "open_l")

    # The inputs leave over their first gate contact, and the soft path's gates rise over
    # the last column that reaches them.
    pins = {net: rows.contacts[net][0] for net in ("soft", "on", "clamp")}
    rises = {net: rows.reaches[net][-1] for net in ("soft_h", "soft_l")}

    # place the two starved drivers side by side
    x = rows.driver(grid(rows.end + GAP), "gate_p", "open_l")
    x = rows.driver(x, "gate_n", "open_h")

    # draw the transmission gate and its dummies
    slot = grid(x + PITCH)
    gate = transmission_gate(cell, rows, devices, slot)

    # draw the clamp and its NOR
    pull = rows.fet("XMpull", "nfet_01v8", grid(slot + 3 * PITCH))
    rows.to_rail(pull["sd"][1])
    poly = pull["poly"][0]
    rows.channel.add("hold", finger_contact(cell, poly, grid(poly.center().x), rows.channel.y("hold")))
    column = pull["sd"][0]
    pad = via(cell, column.center().x, gate["bar"], "li", "m1")["m1"]
    rect(cell, "m1", gate["out_n"].left, grid(gate["bar"] - 0.115), pad.right, grid(gate["bar"] + 0.115))
    offset = (devices.device("XMkp1", "pfet_01v8").l - devices.device("XMkn1", "nfet_01v8").l) / 2
    pitch = grid(diffusion_length(devices.device("XMkp1", "pfet_01v8").l) + GAP)
    end = rows.nor(grid(pull["diff"].right + GAP), HOLD_NOR, ("gate_n", "clamp_b"), "hold", offset, pitch)

    # draw the soft path tier
    soft = soft_path(cell, devices, vdd_rail, gate)
    width = grid(max(end, soft["right"]) + 0.6)
    top_rail = soft["rail"]

    # draw the rails, wells and implants
    tap(cell, "ptap", 0, 0, width, RAIL, top="m1")
    tap(cell, "ntap", 0, vdd_rail, width, vdd_rail + RAIL, top="m1", well=False)
    tap(cell, "ptap", 0, top_rail, width, top_rail + RAIL, top="m1")
    rect(cell, "nwell", -WELL, PFET_Y - WELL, width + WELL, soft["pfet_top"] + WELL)
    rect(cell, "nsdm", -IMPLANT, RAIL + IMPLANT, width + IMPLANT, NFET_TOP + IMPLANT)
    rect(cell, "psdm", -IMPLANT, PFET_Y - IMPLANT, width + IMPLANT, vdd_rail - IMPLANT)
    rect(cell, "psdm", -IMPLANT, vdd_rail + RAIL + IMPLANT, width + IMPLANT, soft["pfet_top"] + IMPLANT)
    rect(cell, "nsdm", -IMPLANT, soft["nfet_bottom"] - IMPLANT, width + IMPLANT, top_rail - IMPLANT)
    rect(cell, "npc", 0, grid(TRACKS[0] - 0.185), width, grid(TRACKS[-1] + 0.185))
    rect(cell, "npc", 0, grid(soft["tracks"][0] - 0.185), width, grid(soft["tracks"][-1] + 0.185))

    # strap the two vss rails together at the right edge
    x = grid(width - 0.3)
    via(cell, x, RAIL / 2)
    via(cell, x, grid(top_rail + RAIL / 2))
    rect(cell, "m2", grid(x - 0.13), 0, grid(x + 0.13), top_rail + RAIL)

    # bring the inputs out at the bottom and the soft path's gates up to their tier
    for net, x in pins.items():
        pads = via(cell, grid(x), rows.channel.y(net))
        pad = pads["m2"]
        label(cell, "m2", net, rect(cell, "m2", pad.left, 0, pad.right, pad.top))
        rows.channel.add(net, pads["m1"])
    for net, x in rises.items():
        pads = via(cell, grid(x), rows.channel.y(net))
        pad = pads["m2"]
        rows.channel.add(net, pads["m1"])
        end = soft["landings"][net](grid(x))
        rect(cell, "m2", pad.left, pad.bottom, pad.right, end.top)
    rows.channel.draw()
    soft["channel"].draw()

    label(cell, "m1", "vss", db.DBox(0, 0, width, RAIL))
    label(cell, "m1", "vdd", db.DBox(0, vdd_rail, width, vdd_rail + RAIL))
    label(cell, "m2", "inner", gate["inner"])
    label(cell, "m2", "out", gate["out"])
    return cell


def transmission_gate(cell, rows, devices, slot):
    """The switch between its half-size dummies, inner dummy at left, in both rows, the pfet row
    one slot to the left. The dummies' two columns and the switch's column on their side are
    joined on met1 across each row; inner and out rise on met2 where the rows overlap."""
    nfets = [rows.fet(name, "nfet_01v8", grid(slot + index * PITCH)) for index, name in
             enumerate(("XMyn", "XMsn", "XMxn"))]
    pfets = [rows.fet(name, "pfet_01v8", grid(slot + (index - 1) * PITCH)) for index, name in
             enumerate(("XMyp", "XMsp", "XMxp"))]

    # contact each gate line once, on its net's track
    for low, high in ((nfets[0], pfets[1]), (nfets[1], pfets[2])):
        rect(cell, "poly", low["poly"][0].left, low["poly"][0].top, low["poly"][0].right, high["poly"][0].bottom)
    for device, net in ((nfets[0], "gate_p"), (nfets[1], "gate_n"), (nfets[2], "gate_p"), (pfets[0], "gate_n")):
        poly = device["poly"][0]
        rows.channel.add(net, finger_contact(cell, poly, grid(poly.center().x), rows.channel.y(net)))

    # join each side across each row, at half the narrowest device's width, the clamp's included
    narrowest_n = min(devices.device(name, "nfet_01v8").w for name in ("XMyn", "XMsn", "XMxn", "XMpull"))
    narrowest_p = min(devices.device(name, "pfet_01v8").w for name in ("XMyp", "XMsp", "XMxp"))
    bar_n = grid(NFET_TOP - narrowest_n / 2)
    bar_p = grid(PFET_Y + narrowest_p / 2)
    ends = []
    for row, y in ((nfets, bar_n), (pfets, bar_p)):
        columns = [pad for device in row for pad in device["sd"]]
        pads = [via(cell, pad.center().x, y, "li", "m1")["m1"] for pad in columns]
        for group in (pads[:3], pads[3:]):
            rect(cell, "m1", group[0].left, grid(y - 0.115), group[-1].right, grid(y + 0.115))
        ends.append(pads[3])

    # rise on met2 where the two rows' sides overlap
    inner_x = grid(nfets[0]["sd"][0].center().x)
    out_x = grid(nfets[1]["sd"][1].center().x)
    for x in (inner_x, out_x):
        via(cell, x, bar_n)
        via(cell, x, bar_p)
    return {"inner_x": inner_x, "out_x": out_x, "bar": bar_n, "out_n": ends[0]}


def width(devices, names, model):
    """The one width of devices that share a diffusion."""
    widths = {devices.device(name, model).w for name in names}
    if len(widths) != 1:
        raise ValueError(f"{' '.join(names)} share one diffusion, so their widths must match")
    return widths.pop()


def soft_path(cell, devices, vdd_rail, gate):
    """The soft path's pfet chain over the vdd rail and its nfet chain under the top vss rail,
    each the switch between its two dummies on one diffusion, centred between the gate's
    risers. Their gates are contacted along their length on three tracks between the chains:
    soft_h to the nfet switch on the top one and to the pfet dummies on the bottom one, and
    soft_l to the other three on the middle one."""
    middle = (gate["inner_x"] + gate["out_x"]) / 2
    pfet_names, nfet_names = ["XMryp", "XMrp", "XMrxp"], ["XMryn", "XMrn", "XMrxn"]
    pfet_w = width(devices, pfet_names, "pfet_01v8_lvt")
    nfet_w = width(devices, nfet_names, "nfet_01v8_lvt")
    pfet_y = grid(vdd_rail + RAIL + RAIL_GAP)
    levels = [grid(pfet_y + pfet_w + y) for y in SOFT_TRACKS]
    nfet_y = grid(levels[2] + 0.32)

    def chain(names, model, y):
        sizes = [devices.device(name, model) for name in names]
        length = sum(diffusion_length(size.l) for size in sizes) - 0.3 * (len(sizes) - 1)
        x = grid(middle - length / 2)
        placed = []
        for size in sizes:
            placed.append(mosfet(cell, size.model, x, y, size.w, size.l, gate=None, well=False))

            # start the next device 0.3 um inside this one, so that their facing columns coincide
            x = grid(placed[-1]["diff"].right - 0.3)
        return placed

    pfets = chain(pfet_names, "pfet_01v8_lvt", pfet_y)
    nfets = chain(nfet_names, "nfet_01v8_lvt", nfet_y)

    # contact the gates on their tracks
    channel = Channel(cell, levels, {track: track for track in range(len(levels))})
    for device, track in ((pfets[0], 0), (pfets[1], 1), (pfets[2], 0), (nfets[0], 1), (nfets[1], 2), (nfets[2], 1)):
        channel.add(track, bar_contact(cell, device["poly"][0], levels[track]))

    # join each side's columns on met1 over its chain, out to the gate's risers
    risers = {}
    for row, w in ((pfets, pfet_w), (nfets, nfet_w)):
        y = grid(row[0]["diff"].bottom + w / 2)
        columns = [row[0]["sd"][0], row[0]["sd"][1], row[2]["sd"][0], row[2]["sd"][1]]
        pads = [via(cell, pad.center().x, y, "li", "m1")["m1"] for pad in columns]
        rect(cell, "m1", pads[0].left, grid(y - 0.115), grid(gate["inner_x"] + 0.2), grid(y + 0.115))
        rect(cell, "m1", grid(gate["out_x"] - 0.2), grid(y - 0.115), pads[3].right, grid(y + 0.115))
        for side, x in (("inner", gate["inner_x"]), ("out", gate["out_x"])):
            risers.setdefault(side, []).append(via(cell, x, y)["m2"])

    # run inner and out up from the gate to the nfet chain
    for side in ("inner", "out"):
        pad = risers[side][-1]
        gate[side] = rect(cell, "m2", pad.left, grid(gate["bar"] - 0.16), pad.right, pad.top)

    # join the two soft_h tracks
    x = grid(pfets[0]["poly"][0].center().x)
    low, high = via(cell, x, levels[0]), via(cell, x, levels[2])
    rect(cell, "m2", high["m2"].left, low["m2"].bottom, high["m2"].right, high["m2"].top)
    channel.add(0, low["m1"])
    channel.add(2, high["m1"])

    def landing(track):
        def land(x):
            pads = via(cell, x, levels[track])
            channel.add(track, pads["m1"])
            return pads["m2"]
        return land

    rail = grid(nfets[0]["diff"].top + RAIL_GAP)
    return {"right": max(pfets[-1]["diff"].right, nfets[-1]["diff"].right), "rail": rail,
            "pfet_top": grid(pfet_y + pfet_w), "nfet_bottom": nfet_y, "tracks": levels,
            "channel": channel, "landings": {"soft_h": landing(0), "soft_l": landing(1)}}
