"""Park layout"""

import klayout.db as db

from layout.kit import IMPLANT, WELL, diffusion_length, grid, label, mosfet, rect, stack, tap
from layout.sizes import schematic

# park rows and contact levels, bottom up
VSS_RAIL = (0.0, 0.34)
NFET_Y = 1.0
NFET_CONTACTS = (2.16, 2.71)
IMPLANT_EDGE = 3.0
PFET_Y = 3.6
RAIL_GAP = 0.28
MARGIN = 0.4
PARK_GAP = 0.8


def point(x, y, size=0.17):
    x0, y0 = grid(x - size / 2), grid(y - size / 2)
    return db.DBox(x0, y0, x0 + size, y0 + size)


def finger_contact(cell, poly, y, top):
    """Contact one finger on li at height y, the poly run out to it; returns the pads by layer."""
    pads = stack(cell, "poly", top, point(poly.center().x, y), long="y")
    contact = pads["poly"]
    rect(cell, "poly", poly.left, min(poly.bottom, contact.bottom), poly.right, max(poly.top, contact.top))
    return pads


def column_via(cell, pad, y, top="m1"):
    """A contact stack from a column's li up to top at height y."""
    return stack(cell, "li", top, point(pad.center().x, y), long="y")


def via(cell, x, y):
    """One via from met1 to met2 at (x, y); returns the met2 pad."""
    return stack(cell, "m1", "m2", point(x, y, 0.15), long="y")["m2"]


def create(layout):
    """The NOR of the selects over the park nfet, which holds the comparator input at vss.

    The pfet series chain lies on one diffusion under the vdd rail, the four nfets of the
    NOR on one diffusion above the vss rail, and the park nfet beside them. Each select
    runs down the block on met2 over its pfet's gate and jogs on met1 to its nfet's gate,
    the nfets' contacts on two levels, because their pitch is too close for one."""
    cell = layout.create_cell("park")
    devices = schematic("park")
    pfets = devices.unit([f"XMq{index}" for index in range(4)], "pfet_01v8")
    nfets = devices.unit([f"XMr{index}" for index in range(4)], "nfet_01v8")
    holder = devices.device("XMpark", "nfet_01v8")

    # place the pfet chain, then the nfets under its middle and the park nfet at right
    chain = mosfet(cell, pfets.model, MARGIN, PFET_Y, pfets.w, pfets.l, fingers=4, gate=None, well=False)
    middle = chain["diff"].center().x
    left = grid(middle - diffusion_length(nfets.l, 4) / 2)
    nor = mosfet(cell, nfets.model, left, NFET_Y, nfets.w, nfets.l, fingers=4, gate=None)
    park_x = grid(chain["diff"].right + PARK_GAP)
    parker = mosfet(cell, holder.model, park_x, NFET_Y, holder.w, holder.l, gate="top", gate_layer="m1")
    width = grid(parker["diff"].right + MARGIN)

    # draw the rails, the well and the implants between them
    rail_y = grid(chain["diff"].top + RAIL_GAP)
    vdd_rail = (rail_y, grid(rail_y + 0.34))
    tap(cell, "ptap", 0, VSS_RAIL[0], width, VSS_RAIL[1], top="m1")
    tap(cell, "ntap", 0, vdd_rail[0], width, vdd_rail[1], top="m1", well=False)
    rect(cell, "nwell", -WELL, IMPLANT_EDGE, width + WELL, vdd_rail[1] + WELL)
    rect(cell, "nsdm", -IMPLANT, VSS_RAIL[1] + IMPLANT, width + IMPLANT, IMPLANT_EDGE)
    rect(cell, "psdm", -IMPLANT, IMPLANT_EDGE, width + IMPLANT, vdd_rail[0] - IMPLANT)
    label(cell, "m1", "vss", db.DBox(0, VSS_RAIL[0], width, VSS_RAIL[1]))
    label(cell, "m1", "vdd", db.DBox(0, vdd_rail[0], width, vdd_rail[1]))

    # tie the chain's top and the nfet sources to the rails
    column = chain["sd"][0]
    rect(cell, "li", column.left, column.bottom, column.right, vdd_rail[0] + 0.1)
    for column in nor["sd"][0::2] + parker["sd"][:1]:
        rect(cell, "li", column.left, VSS_RAIL[1] - 0.1, column.right, column.top)

    # run each select down its pfet gate on met2 and over to its nfet gate on met1
    level = grid(PFET_Y - 0.235 - 0.085)
    for index in range(4):
        poly = chain["poly"][index]
        x = grid(poly.center().x)
        finger_contact(cell, poly, level, "m2")
        y = NFET_CONTACTS[index % 2]
        pad = finger_contact(cell, nor["poly"][index], y, "m1")["m1"]
        end = via(cell, x, y)
        rect(cell, "m1", min(pad.left, end.left), grid(y - 0.115), max(pad.right, end.right), grid(y + 0.115))
        strip = rect(cell, "m2", grid(x - 0.13), VSS_RAIL[0], grid(x + 0.13), vdd_rail[1])
        label(cell, "m2", f"sel{index}", strip)

    # cover the contact levels with one nitride cut, as separate ones would sit too close
    rect(cell, "npc", 0, grid(NFET_CONTACTS[0] - 0.185), chain["diff"].right, grid(level + 0.185))

    # join the NOR output: the nfet drains, the chain's end and the park nfet's gate
    y = grid(NFET_Y + nfets.w / 2)
    pads = [column_via(cell, column, y)["m1"] for column in nor["sd"][1::2]]
    end = chain["sd"][-1]
    top = column_via(cell, end, grid(PFET_Y + pfets.w / 2))["m1"]
    gate = parker["gate"]["top"]
    rect(cell, "m1", pads[0].left, grid(y - 0.115), top.right, grid(y + 0.115))
    rect(cell, "m1", top.left, grid(y - 0.115), top.right, top.top)
    rect(cell, "m1", top.left, gate.bottom, gate.right, gate.top)

    # take the parked node up to its pin
    column = parker["sd"][1]
    stack(cell, "li", "m2", point(column.center().x, grid(NFET_Y + holder.w / 2)), long="y")
    x = column.center().x
    label(cell, "m2", "node", rect(cell, "m2", grid(x - 0.13), VSS_RAIL[0], grid(x + 0.13), vdd_rail[1]))
    return cell
