"""Mux layout"""

import klayout.db as db

from layout.kit import IMPLANT, WELL, ceil_grid, label, mosfet, rect, snap, stack, tap
from layout.sizes import schematic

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


def create(layout):
    """Four transmission gates, each with its own select inverter, in identical slices.

    A slice holds a tap column, the select inverter and the gate. The last slice is
    followed by one more tap column, so every gate sees the same surroundings."""
    cell = layout.create_cell("mux")
    devices = schematic("mux")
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
            mux_slice(cell, devices, index, x)

    # run the output bus over every slice
    bus = rect(cell, "m3", 0, COLUMN_Y - 0.1, width, COLUMN_Y + 0.27)
    label(cell, "m3", "out", bus)
    return cell


def mux_slice(cell, devices, index, x):
    """One slice of the mux: the select inverter XMiNn and XMiNp at left, the gate XMtNn and
    XMtNp at right, for slice N."""
    # read the slice's devices
    inverter_n = devices.device(f"XMi{index}n", "nfet_01v8")
    inverter_p = devices.device(f"XMi{index}p", "pfet_01v8")
    gate_n = devices.device(f"XMt{index}n", "nfet_01v8")
    gate_p = devices.device(f"XMt{index}p", "pfet_01v8")

    inverter = x + TAP_WIDTH + 0.27
    switch = inverter + 1.0

    # fill the implants between the tap columns
    left = x + TAP_WIDTH + IMPLANT
    right = x + SLICE - IMPLANT
    rect(cell, "nsdm", left, VSS_RAIL[1] + IMPLANT, right, N_STRIPE[0])
    rect(cell, "psdm", left, N_STRIPE[1], right, VDD_RAIL[0] - IMPLANT)

    # draw the select inverter and contact its gate over the source column
    invn = mosfet(cell, inverter_n.model, inverter, NFET_Y, inverter_n.w, inverter_n.l, gate=None)
    invp = mosfet(cell, inverter_p.model, inverter, PFET_Y, inverter_p.w, inverter_p.l, gate=None, well=False)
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
    tgn = mosfet(cell, gate_n.model, switch, NFET_Y, gate_n.w, gate_n.l, gate="bottom", gate_layer="m1")
    tgp = mosfet(cell, gate_p.model, switch, PFET_Y, gate_p.w, gate_p.l, gate="top", gate_layer="m1",
                 well=False)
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
