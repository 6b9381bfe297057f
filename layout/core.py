import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]
CUTS = {"Cont": (0.16, 0.18, 0.07), "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05),
        "Via3": (0.19, 0.22, 0.05), "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42),
        "TopVia2": (0.9, 1.06, 0.5)}  # size, space, inset from the metal edge
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}

# FLOORPLAN
# Every switch sits with the inner bottom of its well at y = 0. Buses run 3 um past the well, and
# the resistor channels, MIMs and horizontal Metal3 tracks lie below the row.
PITCH = 0.83  # nmosHV finger pitch at L 0.45
MARGIN_X, MARGIN_Y = 1.49, 1.45  # device to inner well edge
RING = 1.05  # isolbox ring outside the inner box
WELL_GAP = 2.4  # between the rings of two wells, for 3.2 um between their nBuLay
CHANNEL = 5.5  # ring, body and gate resistors beside one switch
COLUMNS = {"ring": 1.0, "body": 2.4, "gate": 3.8}  # resistor from the ring's outer edge
REACH = 3.0  # bus past the well
TRACK = {name: -17.0 - 1.6 * index for index, name in enumerate(
    ["vss", "vddh", "t2", "t3", "t4", "t5", "t6", "t7"])}

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")


# DRAWING
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    core.shapes(layout.layer(*LAYERS[layer])).insert(box)


def device(name, x, y, rotation=0, **params):
    """Place one kit PCell with its origin at (x, y) and return its box in core coordinates."""
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
    core.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell.dbbox().transformed(transform)


def cuts(kind, x1, y1, x2, y2):
    """Fill a box with contacts or vias at the minimum pitch, centred."""
    size, space, _ = CUTS[kind]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(kind, x, y, x + size, y + size)


def grid_cuts(kind, x1, y1, x2, y2):
    """Vias on a pitch fixed to the origin, so that the arrays of overlapping stacks coincide."""
    size = CUTS[kind][0]
    pitch = size + ARRAY_SPACE[kind]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    for column in range(int(-(-x1 // pitch)), int((x2 - size) // pitch) + 1):
        for row in range(int(-(-y1 // pitch)), int((y2 - size) // pitch) + 1):
            x, y = snap(column * pitch), snap(row * pitch)
            if x >= x1 - 1e-6 and x + size <= x2 + 1e-6 and y >= y1 - 1e-6 and y + size <= y2 + 1e-6:
                rect(kind, x, y, x + size, y + size)


def stack(bottom, top, x1, y1, x2, y2):
    """Metals from bottom to top over one box, joined by via arrays."""
    for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
        if layer in CUTS:
            inset = CUTS[layer][2]
            pitch = CUTS[layer][0] + ARRAY_SPACE[layer]
            if min(abs(x2 - x1), abs(y2 - y1)) - 2 * inset >= 2 * pitch:
                grid_cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
            else:
                cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        else:
            rect(layer, x1, y1, x2, y2)


def label(net, metal, x1, y1, x2, y2):
    """Port of core: a pin box and its text on one metal."""
    number = LAYERS[metal][0]
    core.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    core.shapes(layout.layer(number, 25)).insert(db.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def name(net, metal, x, y):
    """Text that names an inner net without making it a port."""
    core.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(net, snap(x), snap(y)))


def tap(x1, y1, x2, y2):
    """Substrate tie: p+ Activ with contacts under Metal1."""
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("Metal1", x1, y1, x2, y2)
    cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)


def track(name, x1, x2):
    y = TRACK[name]
    rect("Metal3", x1, y - 0.5, x2, y + 0.5)


def jog(x, y, name):
    """Metal2 from a resistor head at (x, y) down to a track, with Via1 on the head and Via2 on the track."""
    cuts("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    bottom = TRACK[name]
    rect("Metal2", x - 0.15, bottom - 0.3, x + 0.15, y + 0.15)
    cuts("Via2", x - 0.095, bottom - 0.25, x + 0.095, bottom + 0.25)


def port(net, x1, y1, x2, y2):
    """RF port pad on TopMetal2 over a Metal5 bus, where the line inductor lands."""
    stack("Metal5", "TopMetal2", x1, y1, x2, y2)
    label(net, "TopMetal2", x1, y1, x2, y2)


def rhigh(x, top, length):
    """Vertical rhigh of 0.5 um with its top head centred at `top`; returns the bottom head's centre."""
    length = snap(length)
    device("rhigh", x, top - length - 0.28, w="0.5u", l=f"{length:g}u", b="0")
    return x + 0.25, top - length - 0.56


def rppd(x, y, width, length, rotation=0):
    """rppd with its body corner at (x, y); heads of 0.3 um below and above the body."""
    return device("rppd", x, y, rotation, w=f"{width:g}u", l=f"{snap(length):g}u", b="0")


def mim(x, y, width, height, node_top):
    """cap_cmim whose bottom plate reaches the vss track below and whose top plate runs up to node_top.

    x, y is the lower left corner of the MIM, width its w along x and height its l along y. A
    TopMetal1 strap joins the top plate to the Metal5 of the node's bus, which must lie under the
    strap at node_top."""
    vss = TRACK["vss"]
    device("cmim", x, y, w=f"{width:g}u", l=f"{height:g}u")
    rect("Metal5", x - 0.6, vss - 0.5, x + width + 0.6, y)
    rect("Metal4", x - 0.6, vss - 0.5, x + width + 0.6, vss + 0.5)
    cuts("Via3", x - 0.5, vss - 0.4, x + width + 0.5, vss + 0.4)
    cuts("Via4", x - 0.5, vss - 0.4, x + width + 0.5, vss + 0.4)
    middle = x + width / 2
    if width < 3.0:
        # The strap covers the whole of a small top plate, which would otherwise be a neck under 1.64 um.
        rect("TopMetal1", middle - 0.82, y + 0.3, middle + 0.82, node_top)
    else:
        rect("TopMetal1", middle - 1.0, y + height / 2, middle + 1.0, node_top)
    cuts("TopVia1", middle - 0.6, node_top - 2.2, middle + 0.6, node_top - 0.6)


# SWITCH IN ITS ISOLATED WELL
class Switch:
    """hv NMOS in an isolbox, drawn from the outer left edge x of its ring.

    Even diffusion strips join bus a below the device and odd strips bus b above it. The gate, body
    and ring leads leave on `side`, where the switch's resistor channel lies."""

    def __init__(self, x, width, fingers, side, isolated=True, y=0.0):
        self.isolated = isolated
        self.y0 = y
        self.finger = snap(width / fingers)
        self.active = PITCH * fingers + 0.3
        self.inner_x = snap(self.active + 2 * MARGIN_X)
        self.inner_y = snap(self.finger + 2 * MARGIN_Y)
        self.outer = (x, y - RING, x + self.inner_x + 2 * RING, y + self.inner_y + RING)
        self.side = side
        self.x0 = x + RING
        self.edge = x if side == "left" else self.outer[2]
        self.out = -1 if side == "left" else 1
        if isolated:
            device("isolbox", self.x0, y, l=f"{self.inner_x + 2 * RING:.3f}u",
                   w=f"{self.inner_y + 2 * RING:.3f}u", cont_ring="U")
        device("nmosHV", self.x0 + MARGIN_X, y + MARGIN_Y, w=f"{width:g}u", l="0.45u", ng=str(fingers))
        self.draw(fingers)

    def x(self, u):
        return self.x0 + u if self.side == "left" else self.x0 + self.inner_x - u

    def box(self, layer, u1, v1, u2, v2):
        rect(layer, self.x(u1), self.y0 + v1, self.x(u2), self.y0 + v2)

    def cut(self, kind, u1, v1, u2, v2):
        cuts(kind, min(self.x(u1), self.x(u2)), self.y0 + v1, max(self.x(u1), self.x(u2)), self.y0 + v2)

    def draw(self, fingers):
        inner_x, inner_y, active = self.inner_x, self.inner_y, self.active
        left, bottom, top = MARGIN_X, MARGIN_Y, MARGIN_Y + self.finger

        # body tap
        for u in (0.6, inner_x - 0.95):
            self.box("Activ", u, 0.6, u + 0.35, inner_y - 0.6)
            self.box("pSD", u - 0.03, 0.57, u + 0.38, inner_y - 0.57)
            self.box("Metal1", u, 0.1, u + 0.35, inner_y - 0.6)
            self.cut("Cont", u + 0.07, 0.67, u + 0.28, inner_y - 0.67)
        self.box("Metal1", 0.6, 0.1, inner_x - 0.6, 0.4)

        # gate bar and lead
        self.gate_y = inner_y + 1.44
        self.box("GatPoly", left + 0.34, top + 0.18, left + active - 0.34, top + 0.6)
        self.box("ThickGateOx", left - 0.27, bottom - 0.52, left + active + 0.27, top + 0.94)
        self.box("Metal1", 1.17, top + 0.25, left + active - 0.34, top + 0.53)
        self.cut("Cont", left + 0.41, top + 0.32, left + active - 0.41, top + 0.46)
        self.box("Metal1", 1.17, top + 0.25, 1.45, self.gate_y + 0.14)

        # The ring is drawn open at the top so that the gate lead leaves on Metal1. Its top side gets
        # contacts of its own, since an ntap may not run more than 6 um past its last contact.
        self.ring_y = inner_y + 0.525
        if self.isolated:
            self.box("Metal1", -0.68, self.ring_y - 0.14, 0.77, self.ring_y + 0.14)
            self.cut("Cont", 0.3, self.ring_y - 0.08, 0.47, self.ring_y + 0.08)
            self.box("Metal1", 1.85, self.ring_y - 0.14, inner_x + 0.68, self.ring_y + 0.14)
            self.cut("Cont", 2.15, self.ring_y - 0.08, inner_x - 0.3, self.ring_y + 0.08)

        # drain and source combs
        self.gate_lead = (self.x(1.17), self.y0 + top + 0.25, self.x(1.45), self.y0 + self.gate_y + 0.14)
        self.a = (self.x(left), self.x(left + active))
        last_b = fingers - 1 if fingers % 2 == 0 else fingers
        self.b = (self.x(left + PITCH), self.x(left + PITCH * last_b + 0.3))
        # Each strip is strapped on Metal2 over the half nearest its bus only, so that no two
        # fingers of opposite nets run side by side on Metal2 (40 fF across a 300 um switch).
        half = bottom + self.finger / 2
        for strip in range(fingers + 1):
            centre = left + 0.15 + PITCH * strip
            low, high = (bottom, half - 0.15) if strip % 2 == 0 else (half + 0.15, top)
            if self.finger < 2.0:
                low, high = bottom, top
            self.box("Metal1", centre - 0.11, low, centre + 0.11, high)
            self.cut("Via1", centre - 0.095, low + 0.1, centre + 0.095, high - 0.1)
            if strip % 2 == 0:
                self.box("Metal2", centre - 0.15, -0.9, centre + 0.15, high)
            else:
                self.box("Metal2", centre - 0.15, low, centre + 0.15, inner_y + 0.9)
        self.box("Metal2", left, -0.9, left + active, 1.2)
        self.box("Metal2", left + PITCH, inner_y - 1.2, left + PITCH * last_b + 0.3, inner_y + 0.9)

        # body lead
        self.body_y = self.y0 + inner_y / 2
        self.cut("Via1", 0.68, inner_y / 2 - 0.3, 0.87, inner_y / 2 + 0.3)
        self.box("Metal2", -RING, inner_y / 2 - 0.35, 0.95, inner_y / 2 + 0.35)

    def span(self, which):
        return min(which), max(which)

    def bus(self, which, bottom, top, metals=("Metal2", "Metal5")):
        """Widen bus a or b into a stack of metals from bottom to top."""
        x1, x2 = self.span(self.a if which == "a" else self.b)
        stack(metals[0], metals[1], x1, bottom, x2, top)
        return x1, x2

    def column(self, name):
        """Left edge of the channel column `name`."""
        distance = COLUMNS[name]
        return self.edge - distance - 0.5 if self.out < 0 else self.edge + distance

    def resistors(self, gate_length, gate_track, gate_net):
        """Ring, body and gate rhigh in the channel, with their leads and their jogs to the tracks. The
        gate node behind the rhigh is named gate_net."""
        ring_x, body_x, gate_x = self.column("ring"), self.column("body"), self.column("gate")

        rect("Metal1", self.x(-0.68), self.ring_y - 0.14, ring_x + 0.25, self.ring_y + 0.14)
        jog(*rhigh(ring_x, self.ring_y, 16), "vddh")

        centre = body_x + 0.25
        rect("Metal2", self.x(-RING), self.body_y - 0.35, centre - 0.15 * self.out, self.body_y + 0.35)
        rect("Metal2", centre - 0.15, self.body_y - 0.35, centre + 0.15, self.ring_y + 0.15)
        cuts("Via1", centre - 0.095, self.ring_y - 0.095, centre + 0.095, self.ring_y + 0.095)
        jog(*rhigh(body_x, self.ring_y, 16), "vss")

        rect("Metal1", self.x(1.45), self.gate_y - 0.14, gate_x + 0.25, self.gate_y + 0.14)
        name(gate_net, "Metal1", self.x(1.31), self.gate_y)
        jog(*rhigh(gate_x, self.gate_y, gate_length), gate_track)


def substrate(switch):
    """Substrate tie under the vss bus of a switch whose bus a is vss."""
    x1, x2 = switch.span(switch.a)
    y = TRACK["vss"]
    tap(x1, y - 0.3, x2, y + 0.3)
    cuts("Via1", x1 + 0.1, y - 0.2, x2 - 0.1, y + 0.2)


# SECTIONS
class Section:
    def __init__(self, x):
        self.left = x
        self.right = x

    def tracks(self, *names):
        for name in names:
            track(name, self.left, self.right)


def t_bit(x, instance, ports, gates, shunt, series, shunt_arm, gate_lengths, mims):
    """Switched-path T bit: pad_in, thru_in, thru_shunt, thru_out and pad_out in one row.

    The in and out buses lie below the row and carry the ports, mid and the pad taps lie above it. The
    T-pad's series arms sit over their own pad switches where both fit, with the shunt arm over the first,
    and are stacked otherwise. The gate nets are named after the schematic's, behind `instance`."""
    section = Section(x)
    gt, gp, gp_sh = gate_lengths
    pad_in = Switch(x + CHANNEL, 300, 30, "left")
    thru_in = Switch(pad_in.outer[2] + WELL_GAP, 300, 30, "right")
    thru_shunt = Switch(thru_in.outer[2] + 2 * CHANNEL, shunt[0], shunt[1], "left")
    thru_out = Switch(thru_shunt.outer[2] + CHANNEL, 300, 30, "left")
    series_w, series_l = series
    shunt_w, shunt_l = shunt_arm
    tier = pad_in.outer[0]
    pad_out_x = thru_out.outer[2] + WELL_GAP
    beside = tier + 2 * series_w + 1.5 <= pad_out_x + thru_out.outer[2] - thru_out.outer[0]
    if not beside:
        strap = tier + shunt_w + 1.5 + series_w + 1.5
        pad_out_x = max(pad_out_x, strap - 21.9)
    pad_out = Switch(pad_out_x, 300, 30, "right")
    if not beside:
        strap = max(strap, min(pad_out.b) + 0.5)
    section.right = pad_out.outer[2] + CHANNEL

    thru_g, pad_g = gates
    pad_in.resistors(gp, pad_g, f"{instance}_gp_in")
    thru_in.resistors(gt, thru_g, f"{instance}_gt_in")
    thru_shunt.resistors(gp_sh, pad_g, f"{instance}_gp_sh")
    thru_out.resistors(gt, thru_g, f"{instance}_gt_out")
    pad_out.resistors(gp, pad_g, f"{instance}_gp_out")

    # in and out
    low = -REACH
    for first, second, net in ((pad_in, thru_in, ports[0]), (thru_out, pad_out, ports[1])):
        x1 = min(first.a)
        x2 = max(second.a)
        stack("Metal2", "Metal5", x1, low, x2, 1.2)
        middle = (first.outer[2] + second.outer[0]) / 2
        port(net, middle - 2.5, low, middle + 2.5, 1.2)

    # mid and vss of the through path
    top = thru_in.inner_y
    for switch in (thru_in, thru_shunt, thru_out):
        switch.bus("b", top - 1.2, top + REACH)
    stack("Metal4", "Metal5", min(thru_in.b), top - 1.2, max(thru_out.b), top + REACH)
    thru_shunt.bus("a", TRACK["vss"] - 0.5, 1.2, ("Metal2", "Metal3"))
    substrate(thru_shunt)

    # pad taps
    pad_a_low = top + REACH + 1.0
    first = pad_a_low + 3.13
    second = first + series_l + 3.5
    pad_in.bus("b", top - 1.2, top + REACH)
    pad_in.bus("b", top + REACH, pad_a_low + 3.0, ("Metal2", "Metal4"))
    pad_out.bus("b", top - 1.2, top + REACH)
    stack("Metal2", "Metal4", tier, pad_a_low, tier + series_w, first - 0.13)
    rppd(tier, first, series_w, series_l)
    cuts("Via1", tier + 0.1, first - 0.38, tier + series_w - 0.1, first - 0.18)
    cuts("Via1", tier + 0.1, first + series_l + 0.18, tier + series_w - 0.1, first + series_l + 0.38)
    rppd(tier, second, shunt_w, shunt_l)
    cuts("Via1", tier + 0.1, second - 0.38, tier + shunt_w - 0.1, second - 0.18)
    shunt_head = second + shunt_l + 0.13

    if beside:
        # The second series arm sits over pad_out, so pad_b is no longer than pad_a. The long run
        # is pad_c, on TopMetal1, where the T's low impedance makes its capacitance cheap in phase.
        out_x = pad_out.outer[2] - series_w
        pad_out.bus("b", top + REACH, pad_a_low + 3.0, ("Metal2", "Metal4"))
        stack("Metal2", "Metal4", out_x, pad_a_low, out_x + series_w, first - 0.13)
        rppd(out_x, first, series_w, series_l)
        cuts("Via1", out_x + 0.1, first - 0.38, out_x + series_w - 0.1, first - 0.18)
        cuts("Via1", out_x + 0.1, first + series_l + 0.18, out_x + series_w - 0.1, first + series_l + 0.38)
        band = (first + series_l + 0.13, second - 0.13)
        stack("Metal2", "Metal4", tier, band[0], tier + max(series_w, shunt_w), band[1])
        stack("Metal2", "Metal4", out_x, band[0], out_x + series_w, band[1])
        rect("TopMetal1", tier, band[0] + 0.3, out_x + series_w, band[1] - 0.3)
        for end in (tier, out_x + series_w - 4.0):
            stack("Metal4", "TopMetal1", end, band[0] + 0.3, end + 4.0, band[1] - 0.3)
        vss_low = shunt_head + 4.0
    else:
        out_x = tier + shunt_w + 1.5
        stack("Metal2", "Metal4", tier, first + series_l + 0.13, max(tier + series_w, out_x + series_w), second - 0.13)
        rppd(out_x, second, series_w, series_l)
        cuts("Via1", out_x + 0.1, second - 0.38, out_x + series_w - 0.1, second - 0.18)
        pad_b_low = second + series_l + 0.13
        cuts("Via1", out_x + 0.1, pad_b_low + 0.05, out_x + series_w - 0.1, pad_b_low + 0.25)
        stack("Metal2", "Metal4", out_x, pad_b_low, strap + 4.0, pad_b_low + 3.0)
        stack("Metal2", "Metal4", strap, top + REACH, strap + 4.0, pad_b_low + 3.0)
        vss_low = max(pad_b_low, shunt_head) + 4.0

    # shunt arm to the top vss rail
    cuts("Via1", tier + 0.1, shunt_head + 0.05, tier + shunt_w - 0.1, shunt_head + 0.25)
    stack("Metal2", "Metal3", tier, shunt_head, tier + shunt_w, vss_low + 2.0)
    stack("Metal2", "Metal3", x - 1.0, vss_low, section.right, vss_low + 2.0)
    rect("Metal3", x - 1.0, TRACK["vss"] - 0.5, x, vss_low + 2.0)

    # DC return
    bleed_under = thru_in if mims.get("pad_a") else pad_in
    bleed_x = min(bleed_under.a) + 1.0
    device("rhigh", bleed_x + 16.0, -5.0, 90, w="0.5u", l="16u", b="0")
    rect("Metal1", bleed_x - 0.48, -4.98, bleed_x - 0.08, -4.52)
    cuts("Via1", bleed_x - 0.375, -4.845, bleed_x - 0.185, -4.655)
    rect("Metal2", bleed_x - 0.43, -4.9, bleed_x - 0.13, low)
    rect("Metal1", bleed_x + 16.08, -4.98, bleed_x + 16.48, -4.52)
    jog(bleed_x + 16.28, -4.75, "vss")

    # MIMs under the row, strapped up to their node
    for node, (width, height) in mims.items():
        under = {"mid": thru_in, "pad_a": pad_in, "pad_b": pad_out}[node]
        corner = max(under.a) - width - 2.0 if node != "pad_a" else min(under.a) + 1.0
        mim(corner, TRACK["vss"] + 1.4, width, height, top + REACH)

    section.tracks(thru_g, pad_g)
    return section


def shunt_leg(x, switch_width, fingers, leg, gate_length, gate, gate_net):
    """Shunt leg: rppd from the node to a switch whose other side is vss. Returns the switch and
    the box of the leg's top head."""
    switch = Switch(x + CHANNEL, switch_width, fingers, "left")
    switch.resistors(gate_length, gate, gate_net)
    top = switch.inner_y
    switch.bus("a", TRACK["vss"] - 0.5, 1.2, ("Metal2", "Metal3"))
    substrate(switch)
    width, length = leg
    centre = (switch.outer[0] + switch.outer[2]) / 2
    x1, x2 = min(min(switch.b), centre - width / 2), max(max(switch.b), centre + width / 2)
    stack("Metal2", "Metal4", x1, top - 1.2, x2, top + REACH)
    body = top + REACH + 0.13
    rppd(centre - width / 2, body, width, length)
    cuts("Via1", centre - width / 2 + 0.1, body - 0.38, centre + width / 2 - 0.1, body - 0.18)
    head = body + length + 0.13
    cuts("Via1", centre - width / 2 + 0.1, head + 0.05, centre + width / 2 - 0.1, head + 0.25)
    return switch, (centre - width / 2, head, centre + width / 2, head + 0.3)


def shunt_bit(x, instance, node, gate, switch_width, fingers, leg, gate_length):
    section = Section(x)
    switch, head = shunt_leg(x, switch_width, fingers, leg, gate_length, gate, f"{instance}_g_int")
    section.right = switch.outer[2] + 1.0
    middle = (head[0] + head[2]) / 2
    stack("Metal2", "Metal4", head[0], head[1], head[2], head[3] + 0.5)
    stack("Metal2", "Metal5", middle - 2.5, head[3] + 0.5, middle + 2.5, head[3] + 5.0)
    port(node, middle - 2.5, head[3] + 0.5, middle + 2.5, head[3] + 5.0)
    section.tracks(gate)
    return section


def comp_section(x, legs):
    """Four shunt legs on one node. Each leg is (switch width, fingers, rppd width, rppd length,
    gate resistor, gate track)."""
    section = Section(x)
    heads = []
    cursor = x
    for index, (width, fingers, leg_w, leg_l, gate_l, gate) in enumerate(legs):
        switch, head = shunt_leg(cursor, width, fingers, (leg_w, leg_l), gate_l, gate, f"xcomp_g{index}")
        heads.append(head)
        cursor = switch.outer[2]
    section.right = cursor + 1.0
    section.tracks(*(leg[-1] for leg in legs))
    node = max(head[3] for head in heads) + 1.0
    for head in heads:
        stack("Metal2", "Metal4", head[0], head[1], head[2], node + 3.0)
    stack("Metal2", "Metal5", heads[0][0], node, heads[-1][2], node + 3.0)
    return section, (heads[0][0], node, heads[-1][2], node + 3.0)


# CALIBRATION REPLICA
def head_via(x, y, across=True):
    """Resistor head (Metal1) to a Metal2 pad; a head turned on its side takes one via on a Metal1 pad."""
    if across:
        rect("Metal2", x - 0.6, y - 0.2, x + 0.6, y + 0.2)
        cuts("Via1", x - 0.5, y - 0.095, x + 0.5, y + 0.095)
    else:
        rect("Metal1", x - 0.2, y - 0.23, x + 0.2, y + 0.23)
        rect("Metal2", x - 0.2, y - 0.23, x + 0.2, y + 0.23)
        cuts("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad_via(x, y):
    """Resistor head (Metal1) up to a Metal3 stub."""
    head_via(x, y)
    cuts("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stub(x, y1, y2):
    """Metal3 line 0.5 um wide from y1 that lands on a Metal2 track at y2."""
    rect("Metal3", x - 0.25, min(y1, y2) - 0.2, x + 0.25, max(y1, y2) + 0.2)
    cuts("Via2", x - 0.25, y2 - 0.095, x + 0.25, y2 + 0.095)


def bus_stub(x, y_bus, y_track):
    """Stub from a Metal2 bus to a Metal2 track, with Via2 at both ends."""
    stub(x, y_bus, y_track)
    cuts("Via2", x - 0.25, y_bus - 0.095, x + 0.25, y_bus + 0.095)


def free(x1, x2, taken, count):
    """`count` stub positions between x1 and x2, spread out and at least 1.2 um from every taken one."""
    step = 0.1
    candidates = [x1 + step * index for index in range(int((x2 - x1) / step) + 1)]
    candidates = [x for x in candidates if all(abs(x - other) >= 1.2 for other in taken)]
    if len(candidates) < count:
        raise SystemExit(f"core: no room for {count} stubs between {x1:.2f} and {x2:.2f}")
    picks = [candidates[round(index * (len(candidates) - 1) / max(count - 1, 1))] for index in range(count)]
    return sorted(set(picks))


def hline(y, x1, x2):
    rect("Metal2", min(x1, x2) - 0.6, y - 0.25, max(x1, x2) + 0.6, y + 0.25)


UNIT = 19.0  # length of every arm resistor half
GATE_RETURN = -66.0  # g_on under the comp copy, to the always-on leg
DUMMY = 10.0
PAIRS = [  # name, width, net at the head of the lower half, net at the head of the upper half
    ("src_rep", 10.015, "rep_in", "supply"),
    ("ser_in", 19.41, "rep_a", "rep_c"),
    ("shunt", 7.835, "vss", "rep_c"),
    ("ser_out", 20.175, "rep_b", "rep_c"),
    ("load", 10.015, "rep_tap", "vss"),
    ("upper", 13.84, "ref_a", "ref_b"),
    ("lower", 22.015, "vss", "ref_tap"),
    ("src_ref", 10.015, "ref_in", "supply"),
]
ROWS = (15.5, 44.3)  # bottom of the lower and upper row of halves
SOUTH = {net: 7.5 + index for index, net in enumerate(["rep_in", "ref_in", "rep_a", "rep_b", "rep_tap", "ref_a",
                                                        "vss"])}
NORTH = {net: 64.6 + index for index, net in enumerate(["supply", "rep_c", "vss", "ref_b", "ref_tap"])}
MIDDLE = {name: 35.8 + index for index, (name, *_) in enumerate(PAIRS)}


def array(x):
    """Common-centroid array: the lower half of each pair in the lower row, and its upper half in the
    upper row at the point reflected through the array's centre. Dummies end both rows. Returns the x
    of each head stub by net, for the tracks, and the array's right edge."""
    lower, upper = ROWS
    widths = [DUMMY] + [pair[1] for pair in PAIRS] + [DUMMY]
    total = sum(widths) + 1.0 * (len(widths) - 1)
    taps = {("south", net): [] for net in SOUTH} | {("north", net): [] for net in NORTH}
    cursor = x
    for index, width in enumerate(widths):
        if index in (0, len(widths) - 1):
            name, south_net, north_net = None, "vss", "vss"
        else:
            name, _, south_net, north_net = PAIRS[index - 1]
        mirror = x + total - (cursor - x) - width
        rppd(cursor, lower, width, UNIT)
        rppd(mirror, upper, width, UNIT)
        centre, reflected = cursor + width / 2, mirror + width / 2
        pad_via(centre, lower - 0.28)
        stub(centre, lower - 0.28, SOUTH[south_net])
        taps["south", south_net].append(centre)
        pad_via(reflected, upper + UNIT + 0.28)
        stub(reflected, upper + UNIT + 0.28, NORTH[north_net])
        taps["north", north_net].append(reflected)
        if name is None:
            head_via(centre, lower + UNIT + 0.28)
            head_via(reflected, upper - 0.28)
            rect("Metal2", centre - 0.6, lower - 0.28, centre + 0.6, lower + UNIT + 0.28)
            rect("Metal2", reflected - 0.6, upper - 0.28, reflected + 0.6, upper + UNIT + 0.28)
        else:
            near, far = cursor + 1.2, mirror + width - 1.2
            pad_via(near, lower + UNIT + 0.28)
            stub(near, lower + UNIT + 0.28, MIDDLE[name])
            pad_via(far, upper - 0.28)
            stub(far, upper - 0.28, MIDDLE[name])
            hline(MIDDLE[name], near, far)
        cursor += width + 1.0
    return taps, x + total


def pmos(x, y, width, fingers):
    """hv PMOS with its own n-well tie; strips of source (bus a, below) and drain (bus b, above)."""
    pitch, finger = 0.88, snap(width / fingers)
    active = pitch * fingers + 0.3
    device("pmosHV", x, y, w=f"{width:g}u", l="0.5u", ng=str(fingers))
    top = y + finger
    rect("NWell", x - 2.8, y - 1.6, x + active + 1.6, top + 1.6)
    rect("ThickGateOx", x - 2.8, y - 1.6, x + active + 1.6, top + 1.6)
    rect("Activ", x - 2.0, y, x - 1.5, top)
    rect("Metal1", x - 2.0, y, x - 1.5, top)
    cuts("Cont", x - 1.9, y + 0.1, x - 1.6, top - 0.1)
    rect("GatPoly", x + 0.34, top + 0.18, x + active - 0.34, top + 0.6)
    rect("Metal1", x + 0.34, top + 0.25, x + active - 0.34, top + 0.53)
    cuts("Cont", x + 0.41, top + 0.32, x + active - 0.41, top + 0.46)
    half = y + finger / 2
    for strip in range(fingers + 1):
        centre = x + 0.15 + pitch * strip
        low, high = (y, half - 0.15) if strip % 2 == 0 else (half + 0.15, top)
        rect("Metal1", centre - 0.11, low, centre + 0.11, high)
        cuts("Via1", centre - 0.095, low + 0.1, centre + 0.095, high - 0.1)
        if strip % 2 == 0:
            rect("Metal2", centre - 0.15, y - 2.1, centre + 0.15, high)
        else:
            rect("Metal2", centre - 0.15, low, centre + 0.15, top + 2.1)
    a = (x, y - 2.1, x + active, y - 0.25)
    b = (x + pitch, top + 0.25, x + pitch * (fingers - 1) + 0.3, top + 2.1)
    rect("Metal2", *a)
    rect("Metal2", *b)
    return a, b, (x + 0.34, top + 0.25, x + active - 0.34, top + 0.53), (x - 2.0, y, x - 1.5, top)


def comp_copy(x, rep_in, ref_in, straps):
    """Comp legs of the replica and its always-on leg, under the tracks: each rppd leg runs from its
    arm's first node to a small switch whose gate comes through rhigh from the core's comp line."""
    rep_drop = min(rep_in.a) + 1.0
    ref_drop = min(ref_in.a) + 1.0
    legs = [(rep_drop, 89.84, 0.5, "t5"), (rep_drop, 38.17, 1.0, "t6"), (rep_drop, 17.93, 2.0, "t7"),
            (ref_drop, 32.2, 2.0, None)]
    ground = x + 175.0
    lowest = 0.0
    for index, (drop, length, width, line) in enumerate(legs):
        y = -31.5 - 8.0 * index
        start = drop + 0.28
        rppd(start, y, 0.5, length, 270)
        rect("Metal1", drop - 0.6, y - 0.7, drop + 0.6, y + 0.2)
        stack("Metal1", "Metal4", drop - 0.4, y - 0.5, drop + 0.4, y)
        end = start + snap(length) + 0.28
        small = Switch(end + 1.5, width, 1, "left", isolated=False, y=y - 0.8 - (width + 2.9) - 0.9)
        small_top = small.y0 + small.inner_y
        x1, x2 = small.bus("b", small_top - 1.2, small_top + 0.9, ("Metal2", "Metal2"))
        head_via(end, y - 0.25, across=False)
        rect("Metal2", end - 0.3, small_top + 0.5, x2, y - 0.05)
        x1, x2 = small.bus("a", small.y0 - 0.9, small.y0 + 1.2, ("Metal2", "Metal2"))
        rect("Metal2", small.x(-RING) - 0.6, small.y0 - 0.9, ground + 0.4, small.y0 - 0.3)
        rect("Metal2", small.x(-RING) - 0.6, small.y0 - 0.9, small.x(-RING), small.body_y + 0.35)
        stack("Metal2", "Metal4", ground - 0.4, small.y0 - 0.9, ground + 0.4, small.y0 - 0.3)
        lowest = min(lowest, small.y0 - 0.9)
        lead_y = small.gate_lead[3] - 0.14
        pull = small.outer[2] + 1.5
        if line:
            rect("Metal1", small.gate_lead[0], lead_y - 0.14, pull - 0.13, lead_y + 0.14)
            name(f"xreplica_g{index}", "Metal1", (small.gate_lead[0] + small.gate_lead[2]) / 2, lead_y)
            device("rhigh", pull, lead_y + 0.25, 270, w="0.5u", l="24u", b="0")
            far = pull + 24.28
            stack("Metal1", "Metal4", far - 0.4, lead_y - 0.23, far + 0.4, lead_y + 0.23)
            rect("Metal4", far - 0.4, lead_y, far + 0.4, TRACK[line])
            stack("Metal3", "Metal4", far - 0.4, TRACK[line] - 0.5, far + 0.4, TRACK[line] + 0.5)
        else:
            stack("Metal1", "Metal4", pull - 0.4, lead_y - 0.14, pull + 0.4, lead_y + 0.14)
            rect("Metal1", small.gate_lead[0], lead_y - 0.14, pull, lead_y + 0.14)
            rect("Metal4", pull - 0.4, GATE_RETURN - 0.4, pull + 0.4, lead_y)
            rect("Metal4", straps["g_on"] - 0.5, GATE_RETURN - 0.4, pull + 0.4, GATE_RETURN + 0.4)
    rect("Metal4", ground - 0.4, lowest, ground + 0.4, TRACK["vss"] + 0.5)
    stack("Metal3", "Metal4", ground - 0.4, TRACK["vss"] - 0.5, ground + 0.4, TRACK["vss"] + 0.5)
    rect("Metal4", rep_drop - 0.4, -9.4, rep_drop + 0.4, -31.5 - 16.5)
    stack("Metal2", "Metal4", rep_drop - 0.4, -9.4, rep_drop + 0.4, -7.3)
    rect("Metal4", ref_drop - 0.4, -9.4, ref_drop + 0.4, -31.5 - 24.5)
    stack("Metal2", "Metal4", ref_drop - 0.4, -9.4, ref_drop + 0.4, -7.3)


def replica(x):
    section = Section(x)
    straps = {"vddh": x + 1.0, "g_replica_off": x + 3.0, "g_on": x + 5.0, "vss": x + 7.0}
    taps, right = array(x + 10.0)
    section.right = right + 12.0

    south_stubs = [x for (side, _), xs in taps.items() if side == "south" for x in xs]
    north_stubs = [x for (side, _), xs in taps.items() if side == "north" for x in xs]

    # switches under the array
    rep_in = Switch(x + 12.0, 200, 20, "left", isolated=False, y=-8.5)
    ref_in = Switch(rep_in.outer[2] + 6.0, 200, 20, "left", isolated=False, y=-8.5)
    rep_out = Switch(ref_in.outer[2] + 6.0, 50, 5, "left", isolated=False, y=-8.5)
    top = -8.5 + rep_in.inner_y
    for switch, upper_net, lower_net in ((rep_in, "rep_a", "rep_in"), (ref_in, "ref_a", "ref_in"),
                                         (rep_out, "rep_b", "rep_tap")):
        x1, x2 = switch.bus("b", top - 1.2, top + 0.9, ("Metal2", "Metal2"))
        for xs in free(x1 + 0.5, x2 - 0.5, south_stubs, 3):
            bus_stub(xs, top + 0.6, SOUTH[upper_net])
            taps["south", upper_net].append(xs)
            south_stubs.append(xs)
        x1, x2 = switch.bus("a", -9.4, -7.3, ("Metal2", "Metal2"))
        rect("Metal2", x2, -9.4, switch.outer[2] + 4.3, -8.4)
        riser = free(switch.outer[2] + 0.9, switch.outer[2] + 4.0, south_stubs, 1)[0]
        bus_stub(riser, -8.9, SOUTH[lower_net])
        taps["south", lower_net].append(riser)
        south_stubs.append(riser)
        body = switch.x(-RING) - 0.5
        rect("Metal2", body - 0.3, switch.body_y - 0.35, switch.x(-RING), switch.body_y + 0.35)
        cuts("Via2", body - 0.25, switch.body_y - 0.25, body + 0.25, switch.body_y + 0.25)
        rect("Metal3", body - 0.3, TRACK["vss"] - 0.5, body + 0.3, switch.body_y + 0.35)
        rect("Metal1", switch.gate_lead[0], switch.gate_lead[3] - 0.28, straps["g_on"], switch.gate_lead[3])

    # power switch and the divider's mid switch over the array
    power_a, power_b, power_gate, power_tap = pmos(x + 14.0, 72.0, 200, 20)
    for xs in free(power_a[0] + 0.5, power_a[2] - 0.5, north_stubs, 3):
        bus_stub(xs, power_a[1] + 0.3, NORTH["supply"])
        taps["north", "supply"].append(xs)
        north_stubs.append(xs)
    rect("Metal1", straps["g_replica_off"] - 0.25, power_gate[1], power_gate[0] + 0.5, power_gate[3])
    mid = Switch(power_a[2] + 8.0, 50, 5, "left", isolated=False, y=71.0)
    mid_top = 71.0 + mid.inner_y
    x1, x2 = mid.bus("a", 70.1, 72.2, ("Metal2", "Metal2"))
    for xs in free(x1 + 0.5, x2 - 0.5, north_stubs, 2):
        bus_stub(xs, 70.4, NORTH["ref_b"])
        taps["north", "ref_b"].append(xs)
        north_stubs.append(xs)
    x1, x2 = mid.bus("b", mid_top - 1.2, mid_top + 0.9, ("Metal2", "Metal2"))
    rect("Metal2", x2, mid_top - 0.2, mid.outer[2] + 4.3, mid_top + 0.9)
    riser = free(mid.outer[2] + 0.9, mid.outer[2] + 4.0, north_stubs, 1)[0]
    bus_stub(riser, mid_top + 0.35, NORTH["ref_tap"])
    taps["north", "ref_tap"].append(riser)
    body = mid.x(-RING) - 0.5
    rect("Metal2", body - 0.3, mid.body_y - 0.35, mid.x(-RING), mid.body_y + 0.35)
    cuts("Via2", body - 0.25, mid.body_y - 0.25, body + 0.25, mid.body_y + 0.25)
    rect("Metal3", body - 0.3, NORTH["vss"] - 0.3, body + 0.3, mid.body_y + 0.35)
    cuts("Via2", body - 0.25, NORTH["vss"] - 0.1, body + 0.25, NORTH["vss"] + 0.1)
    taps["north", "vss"].append(body)
    gate_y = mid.gate_lead[3] - 0.14
    rect("Metal1", straps["g_on"] - 0.25, gate_y - 0.14, mid.gate_lead[2], gate_y + 0.14)

    # gate pull-up of the replica switches
    pull_y = gate_y + 3.0
    device("rhigh", x + 9.0, pull_y, 270, w="0.5u", l="24u", b="0")
    rect("Metal1", straps["vddh"] - 0.4, pull_y - 0.48, x + 8.87, pull_y - 0.02)
    rect("Metal1", x + 33.13, gate_y - 0.14, x + 33.43, pull_y - 0.02)
    rect("Metal2", straps["vddh"] - 0.4, power_b[3] - 0.8, power_b[0], power_b[3])
    rect("Metal1", power_tap[0], power_tap[1] - 1.0, power_tap[2], power_tap[1])
    cuts("Via1", power_tap[0] + 0.05, power_tap[1] - 0.8, power_tap[2] - 0.05, power_tap[1] - 0.3)
    rect("Metal2", straps["vddh"] - 0.4, power_tap[1] - 0.9, power_tap[2], power_tap[1] - 0.2)
    rect("Metal1", straps["g_replica_off"] - 0.4, power_gate[1], power_gate[0] + 0.5, power_gate[3])

    # straps down the left side
    reach = {"vddh": (TRACK["vddh"], pull_y), "g_replica_off": (TRACK["t2"], power_gate[3]),
             "g_on": (GATE_RETURN, gate_y + 0.14), "vss": (TRACK["vss"], NORTH["vss"])}
    for net, (low, high) in reach.items():
        xs = straps[net]
        rect("Metal4", xs - 0.5, low - 0.5, xs + 0.5, high + 0.5)
    for net, y in (("vddh", TRACK["vddh"]), ("g_replica_off", TRACK["t2"]), ("vss", TRACK["vss"])):
        stack("Metal3", "Metal4", straps[net] - 0.5, y - 0.5, straps[net] + 0.5, y + 0.5)
    for net, y in (("vddh", pull_y - 0.25), ("g_replica_off", (power_gate[1] + power_gate[3]) / 2),
                   ("g_on", gate_y), ("g_on", rep_in.gate_lead[3] - 0.14)):
        stack("Metal1", "Metal4", straps[net] - 0.4, y - 0.14, straps[net] + 0.4, y + 0.14)
    for net, y in (("vddh", power_b[3] - 0.4), ("vddh", power_tap[1] - 0.55)):
        stack("Metal2", "Metal4", straps[net] - 0.4, y - 0.3, straps[net] + 0.4, y + 0.3)
    for side, rows in (("north", NORTH), ("south", SOUTH)):
        stack("Metal2", "Metal4", straps["vss"] - 0.4, rows["vss"] - 0.25, straps["vss"] + 0.4, rows["vss"] + 0.25)
        taps[side, "vss"].append(straps["vss"])

    comp_copy(x, rep_in, ref_in, straps)

    # tracks
    for (side, net), xs in taps.items():
        if xs:
            y = (SOUTH if side == "south" else NORTH)[net]
            hline(y, min(xs), max(xs))
    for side, net, rows in (("south", "rep_tap", SOUTH), ("north", "ref_tap", NORTH)):
        start = min(taps[side, net])
        label(net, "Metal2", start - 0.6, rows[net] - 0.25, start + 2.0, rows[net] + 0.25)
    return section, straps


# CORE
def draw():
    gap = 2.0
    bits = {}
    bits["16"] = t_bit(0, "x16", ("n16_in", "n16_out"), ("t2", "t3"), (150, 15), (20, 3.24), (40, 2.945),
                       (4.762, 4.762, 9.524), {"pad_a": (3.275, 3.275), "pad_b": (3.275, 3.275)})
    bits["05"] = shunt_bit(bits["16"].right + gap, "x05", "n05", "t2", 40, 4, (4, 4.415), 24)
    bits["2"] = t_bit(bits["05"].right + gap, "x2", ("n2_in", "n2_out"), ("t2", "t3"), (50, 5), (150, 4.03), (8, 9.605),
                      (4.762, 4.762, 24), {"mid": (17.9, 10.0)})
    bits["1"] = shunt_bit(bits["2"].right + gap, "x1", "n1", "t2", 80, 8, (6, 2.86), 17.857)
    bits["4"] = t_bit(bits["1"].right + gap, "x4", ("n4_in", "n4_out"), ("t2", "t3"), (50, 5), (60, 2.427), (10, 3.59),
                      (4.762, 4.762, 24), {"mid": (9.305, 9.305)})
    comp, node = comp_section(bits["4"].right + gap, [(8, 1, 2, 11.33, 24, "t5"), (16, 2, 2, 5.745, 24, "t6"),
                                                      (30, 3, 2, 2.685, 24, "t7"), (60, 6, 3, 1.785, 23.81, "t4")])
    middle = (node[0] + node[2]) / 2
    port("ncomp", middle - 2.5, node[1], middle + 2.5, node[3])
    bits["8"] = t_bit(comp.right + gap, "x8", ("n8_in", "n8_out"), ("t2", "t3"), (100, 10), (40, 3.865), (20, 4.305),
                      (4.762, 4.762, 14.286), {"mid": (5.395, 5.395)})
    replica_section, straps = replica(bits["8"].right + gap)
    right = replica_section.right
    track("t2", replica_section.left, straps["g_replica_off"] + 0.5)
    label("g_replica_off", "Metal3", replica_section.left, TRACK["t2"] - 0.5, replica_section.left + 1.0,
          TRACK["t2"] + 0.5)
    for name in ("t5", "t6", "t7"):
        track(name, comp.right, replica_section.left + 140.0)

    # gate ports
    names = {"16": ("g_thru16", "g_pad16"), "2": ("g_thru2", "g_pad2"), "4": ("g_thru4", "g_pad4"),
             "8": ("g_thru8", "g_pad8"), "05": ("g_shunt05",), "1": ("g_shunt1",)}
    for bit, nets in names.items():
        for net, name in zip(nets, ("t2", "t3")):
            y = TRACK[name]
            label(net, "Metal3", bits[bit].left, y - 0.5, bits[bit].left + 2.0, y + 0.5)
    for index, name in enumerate(("t5", "t6", "t7", "t4")):
        y = TRACK[name]
        label(f"g_comp{index}", "Metal3", comp.left, y - 0.5, comp.left + 2.0, y + 0.5)

    # supplies
    track("vss", -1.0, right)
    track("vddh", -1.0, right)
    for net in ("vss", "vddh"):
        y = TRACK[net]
        label(net, "Metal3", -1.0, y - 0.5, 1.0, y + 0.5)
    return right


def main():
    draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = core.dbbox()
    print(f"core: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
