#!/usr/bin/env python3
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tia_pair.gds"

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "capm": (89, 44), "rpm": (86, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_BELOW = {  # cut under each metal: layer, size, space, inset from the shared area
    "met1": ("mcon", 0.17, 0.19, 0.06),
    "met2": ("via", 0.15, 0.17, 0.085),
    "met3": ("via2", 0.2, 0.2, 0.085),
    "met4": ("via3", 0.2, 0.2, 0.09),
}

# DEVICE GEOMETRY
COLUMN = 0.48        # contact column pitch across a gate of 0.15
GATE_GAP = 0.2       # gate bar to diffusion
BAR = 0.33           # gate bar height
HEAD = 2.08          # res_high_po head beyond the 66/13 marker
SLOT_PITCH = 0.71
SLOTS = {0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def snap(value):
    return round(value * 200) / 200


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        return x0, y0, x1, y1

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset):
        """Fill a box with a centred array of square cuts, each at least inset from its edges."""
        pitch = size + space
        spots = []
        for low, high in ((x0, x1), (y0, y1)):
            span = high - low - 2 * inset
            count = int((span - size) / pitch + 1e-6) + 1
            if span < size - 1e-6:
                raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            slack = round((span - size - (count - 1) * pitch) * 1000) // 10 * 5
            start = snap(low + inset) + slack / 1000
            spots.append([start + index * pitch for index in range(count)])
        for x in spots[0]:
            for y in spots[1]:
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metals low to high over one box, joined by cut arrays."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x0, y0, x1, y1)
        for metal in METALS[first + 1:last + 1]:
            layer, size, space, inset = CUT_BELOW[metal]
            self.cuts(layer, x0, y0, x1, y1, size, space, inset)

    def label(self, metal, x, y, text):
        layer = LAYER[metal][0]
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), layer=layer, datatype=16))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=5))


# DEVICES
def contact_column(sheet, x, y0, y1, margin, metal=None):
    """licon, li, mcon and a met1 strip on one source or drain column of a diffusion from y0 to y1.

    metal limits the met1 strip and its mcons to part of the column.
    """
    sheet.cuts("licon", x - 0.085, y0 + margin, x + 0.085, y1 - margin, 0.17, 0.17, 0)
    sheet.rect("li", x - 0.085, y0, x + 0.085, y1)
    low, high = metal or (y0, y1)
    sheet.cuts("mcon", x - 0.085, max(low + 0.06, y0 + margin), x + 0.085, min(high - 0.06, y1 - margin), 0.17, 0.19, 0)
    sheet.rect("met1", x - 0.115, low, x + 0.115, high)


def mos(sheet, x, y, width, fingers, gate_side, pad_offset=None, metal=None, length=0.15):
    """Fingers of one MOS in a diffusion from y to y + width; x is the first contact column.

    The gate bar joins the fingers on gate_side, with its contact in the middle, or pad_offset from the
    middle so that both contact columns of a single finger can leave on that side. Returns the contact
    columns and the gate pad (met1). metal gives each column's met1 span where it is not the whole
    column. Implants, wells and Vt layers are drawn by the caller.
    """
    pitch = COLUMN - 0.15 + length
    columns = [snap(x + pitch * index) for index in range(fingers + 1)]
    top = y + width
    sheet.rect("diff", columns[0] - 0.145, y, columns[-1] + 0.145, top)
    margin = 0.2 if width >= 1 else snap((width - 0.17) / 2)
    for index, column in enumerate(columns):
        contact_column(sheet, column, y, top, margin, metal and metal[index])

    # gates and their bar
    if gate_side == "bottom":
        bar = (y - GATE_GAP - BAR, y - GATE_GAP)
        poly_span = (bar[0], top + 0.13)
    else:
        bar = (top + GATE_GAP, top + GATE_GAP + BAR)
        poly_span = (y - 0.13, bar[1])
    for column in columns[:-1]:
        sheet.rect("poly", column + 0.165, poly_span[0], column + 0.165 + length, poly_span[1])
    centre = snap((columns[0] + columns[-1]) / 2 + (pad_offset or 0))
    left = min(columns[0] + 0.165, centre - 0.165)
    right = max(columns[-1] - 0.165, centre + 0.165)
    sheet.rect("poly", left, bar[0], right, bar[1])
    sheet.rect("licon", centre - 0.085, bar[0] + 0.08, centre + 0.085, bar[1] - 0.08)
    sheet.rect("npc", centre - 0.185, bar[0] - 0.02, centre + 0.185, bar[1] + 0.02)
    sheet.rect("li", centre - 0.165, bar[0], centre + 0.165, bar[1])
    sheet.rect("mcon", centre - 0.085, bar[0] + 0.08, centre + 0.085, bar[1] - 0.08)
    pad = sheet.rect("met1", centre - 0.175, bar[0], centre + 0.175, bar[1])
    return {"columns": columns, "pad": pad, "centre": centre, "diff": (columns[0] - 0.145, y, columns[-1] + 0.145, top),
            "gates": (columns[0] + 0.165, y, columns[-1] - 0.165, top)}


def tap_ring(sheet, x0, y0, x1, y1, width, well):
    """Tap ring with li, mcon and met1 over it; well 'p' is a substrate ring, 'n' an n-well ring."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "psdm" if well == "p" else "nsdm"
    for index, (a, b, c, d) in enumerate(sides):
        sheet.rect("tap", a, b, c, d)
        sheet.rect("li", a, b, c, d)
        sheet.rect("met1", a, b, c, d)
        sheet.rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if index >= 2:
            b, d = b + width + 0.2, d - width - 0.2
        sheet.cuts("licon", a, b, c, d, 0.17, 0.17, 0.12)
        sheet.cuts("mcon", a, b, c, d, 0.17, 0.19, 0.12)
    if well == "n":
        sheet.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def resistor(sheet, x, y, width, length):
    """res_high_po body from y to y + length, centred on x; returns the bottom and top head boxes (li and met1).

    rpm, npc and psdm are the row's.
    """
    half = width / 2
    sheet.rect("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    sheet.rect("polyres", x - half, y, x + half, y + length)
    heads = [(x - half, y - HEAD, x + half, y + 0.08), (x - half, y + length - 0.08, x + half, y + length + HEAD)]
    count = SLOTS[width]
    for index in range(count):
        centre = x + (index - (count - 1) / 2) * SLOT_PITCH
        sheet.rect("licon", centre - 0.095, y - 2.0, centre + 0.095, y)
        sheet.rect("licon", centre - 0.095, y + length, centre + 0.095, y + length + 2.0)
    for box in heads:
        sheet.rect("li", *box)
        sheet.rect("met1", *box)
        sheet.cuts("mcon", *box, 0.17, 0.19, 0.06)
    return heads


def mim(sheet, x, y, width, length):
    """cap_mim_m3_1 with capm from (x, y); the met3 plate grows 0.2 around it. Returns the met4 top plate box."""
    sheet.rect("capm", x, y, x + width, y + length)
    sheet.rect("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    sheet.cuts("via3", x, y, x + width, y + length, 0.2, 0.2, 0.4)
    return sheet.rect("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)


# FLOORPLAN
PITCH = 1.6                      # unit to unit in the matched rows
ORDER = "ABBAABBAABBAABBA"       # A main, B replica; both centroids at x = 0
UNITS = ["dummy"] + list(ORDER) + ["dummy"]
CENTRES = [snap((index - (len(UNITS) - 1) / 2) * PITCH) for index in range(len(UNITS))]
LEFT, RIGHT = -18.0, 26.5        # both rings
RING = 0.41
CLAMP_COLUMNS = (15.37, 15.85)   # inner and outer contact columns of the clamps, mirrored for the main copy
CLAMP_IN_W = 4.0

# NMOS rows
IN_Y, CAS_Y, NMOS_W = 0.0, 9.3, 6.0
TIA_IN_BUS = (-1.25, -0.75)
REP_IN_BUS = (-2.05, -1.55)
MAIN_S_BUS = (-3.05, -2.35)      # met2, input sources of each copy
REP_S_BUS = (-4.05, -3.35)
MAIN_X_BUS = (6.3, 6.8)
REP_X_BUS = (7.1, 7.6)
CLAMP_LINE = (7.9, 8.4)          # met2, head_b to the four clamps, then clamp_on from the inverter to the cascode clamp
CAS_G_BUS = (CAS_Y - GATE_GAP - BAR, CAS_Y - GATE_GAP)
REP_OUT_BUS = (15.8, 17.3)
TIA_OUT_BUS = (17.9, 19.4)
NMOS_RING = (-4.75, 20.4)
VSS_BUS = (-7.25, NMOS_RING[0])

# resistors
RES_Y = 23.5
RES_GAP = 0.8
LOAD_W, LOAD_L, RF_W, RF_L = 5.73, 4.3, 1.41, 7.5
BIAS_W, BIAS_X, BIAS_PITCH = 0.69, 15.9, 1.19
R1_SEGMENTS, R1_L, R2_SEGMENTS, R2_L = 5, 9.0, 4, 6.75
LIFT_SEGMENTS, LIFT_L = 4, 5.0   # cascode-bias lift under r2

# gain step: Rstep outside each dummy, switches in their own ring above the resistor row
STEP_W, STEP_L = 2.85, 8.0
SWITCH_RING = (34.2, 43.41)
SWITCH_HALF = 15.0                # ring from -15 to 15 um
SWITCH_Y, SWITCH_W, SWITCH_L, SWITCH_FINGERS = 35.9, 6.0, 0.15, 8
SWITCH_X = -14.0                  # first contact column of the main switch, mirrored for the replica
STEP_RISER = (-13.9, -13.5)       # met2 from the top head of Rstep to the switch
STEP_NODE_BAR = (35.1, 35.5)      # met1, joins the outer strips
FB_BAR = (38.6, 39.2)             # met2, joins the inner strips
HIGH_LINE = (SWITCH_Y + SWITCH_W + GATE_GAP, SWITCH_Y + SWITCH_W + GATE_GAP + BAR)

# guards: one diode-connected lvt device a copy in the switch ring, between the switch and the load trunks
GUARD_X, GUARD_FINGERS = -6.4, 4   # first contact column of the main guard, mirrored for the replica
GUARD_SOURCE_BAR = (36.3, 36.8)    # met2, joins the source strips (gain node)
GUARD_DROP = (-5.3, -4.7)          # met4 from the source bar down to Cf's gain-node strap

# header and clamp release: its line runs on met4 at the right edge
HEAD_B_X = (25.05, 25.55)
HEAD_B_STUB = (16.3, 16.8)        # met2 to met4 at the end of the clamps' gate line
HEAD_B_JOG = (60.3, 60.8)         # met3 from the header gate bus

# PMOS row
LIFT = 9.5                        # room for the switch row
PMOS_RING = (35.5 + LIFT, 51.91 + LIFT)
REP_TOP_BUS = (36.3 + LIFT, 37.8 + LIFT)
MAIN_TOP_BUS = (38.2 + LIFT, 39.7 + LIFT)
HEAD_Y, PMOS_W = 40.2 + LIFT, 10.0
HEAD_B_BUS = (HEAD_Y + PMOS_W + GATE_GAP, HEAD_Y + PMOS_W + GATE_GAP + BAR)
VDD_BUS = (51.91 + LIFT, 54.7 + LIFT)

# capacitors
CF = 2.2
CF_X, CF_Y = -14.5, RES_Y + 2.0
CREP_X, CREP_Y, CREP = 30.0, -1.0, 12.0
CDEC_X, CDEC_Y, CDEC = 30.0, 14.0, 30.0
PDBIAS_TAB = (34.0, -2.6, 38.0, -1.0)   # met3 tab on C_rep's bottom plate for the pin
DEC_PLATE = [(29.8, 12.4, 60.2, 44.2), (43.4, VSS_BUS[0], 60.2, 12.4)]   # vss bottom plate of the decoupling MIM
EXIT = (27.0, 28.0)                 # rep_in and cas_g rise to met4 here, clear of the plate

# high mode: shorts, degeneration and sinks in their own ring under the ground bus, mirrored about x = 0
SHORT_W, SHORT_FINGERS = 12.0, 40
DEG_W, DEG_L = 5.73, 1.0                 # two in parallel a copy
SINK_W, SINK_L, SINK_FINGERS = 5.0, 0.5, 24
SINK_R_W, SINK_R_L, SINK_R_SEGMENTS = 0.69, 30.0, 6
SHORT_DOWN_L = 6.0
HVT_SWITCHES = {"sink_head"}        # off across vdd in the low mode and in power-down
CENTRE_GAP = 0.6                         # diffusion to diffusion across x = 0
MAIN_X_RISER = (-17.2, -16.6)            # met4 from the cascode node down to the main sink, mirrored for the replica
TRACK, TRACK_PITCH = 0.4, 0.8
LIFT_SWITCH = (RIGHT - RING - 3.0, NMOS_RING[1] - RING - 3.0)   # first column and bottom of the lift's switch


def mirror(box):
    x0, y0, x1, y1 = box
    return -x1, y0, -x0, y1


def side(copy, box):
    """A box drawn for the main copy, or its mirror image for the replica."""
    return box if copy == "A" else mirror(box)


def hbar(sheet, metal, xs, band):
    sheet.rect(metal, min(xs), band[0], max(xs), band[1])


def via_pad(sheet, x, band, low="met1", high="met2", half=0.16):
    sheet.stack(x - half, band[0], x + half, band[1], low, high)


# NMOS BLOCK
def nmos_block(sheet):
    pads = {key: [] for key in ("tia_in", "rep_in", "main_x", "rep_x", "tia_out", "rep_out", "main_s", "rep_s")}
    for unit, centre in zip(UNITS, CENTRES):
        first, last = centre - COLUMN, centre + COLUMN
        lower = mos(sheet, first, IN_Y, NMOS_W, 2, "bottom")
        # The cascode's source met1 stops where its drain met1 starts, which keeps main_x off tia_out.
        split = CAS_Y + NMOS_W / 2
        upper = mos(sheet, first, CAS_Y, NMOS_W, 2, "bottom",
                    metal=[(CAS_Y, split), (split, CAS_Y + NMOS_W), (CAS_Y, split)])
        if unit == "dummy":
            sheet.rect("met1", centre - 0.595, NMOS_RING[0] + 0.3, centre + 0.595, CAS_Y + NMOS_W)
            continue
        main = unit == "A"

        # input device: sources to the copy's source bus, gate to its bus, drain up to the cascode node
        source_bus = MAIN_S_BUS if main else REP_S_BUS
        for column in (first, last):
            sheet.rect("met1", column - 0.115, source_bus[0], column + 0.115, IN_Y)
            via_pad(sheet, column, source_bus)
        pads["main_s" if main else "rep_s"] += [first - 0.16, last + 0.16]
        bus = TIA_IN_BUS if main else REP_IN_BUS
        sheet.rect("met1", centre - 0.175, bus[0], centre + 0.175, lower["pad"][3])
        sheet.stack(centre - 0.175, bus[0], centre + 0.175, bus[1], "met1", "met2")
        pads["tia_in" if main else "rep_in"] += [centre - 0.175, centre + 0.175]
        node = MAIN_X_BUS if main else REP_X_BUS
        sheet.rect("met1", centre - 0.115, IN_Y + NMOS_W, centre + 0.115, node[1])
        via_pad(sheet, centre, node)
        # The drain meets the cascode sources on met1, so the unit's current crosses no via;
        # the met2 bus only ties the units together.
        sheet.rect("met1", first - 0.115, node[0], last + 0.115, node[1])

        # cascode: sources down to the same node, gate on cas_g, drain up to the output bus
        for column in (first, last):
            sheet.rect("met1", column - 0.115, node[0], column + 0.115, CAS_Y)
            via_pad(sheet, column, node)
        pads["main_x" if main else "rep_x"] += [first - 0.16, last + 0.16]
        sheet.stack(*upper["pad"], "met1", "met2")
        bus = TIA_OUT_BUS if main else REP_OUT_BUS
        sheet.rect("met1", centre - 0.115, CAS_Y + NMOS_W, centre + 0.115, bus[1])
        via_pad(sheet, centre, bus)
        pads["tia_out" if main else "rep_out"] += [centre - 0.16, centre + 0.16]

    # row implants
    row = (CENTRES[0] - 0.625, CENTRES[-1] + 0.625)
    sheet.rect("nsdm", row[0] - 0.125, IN_Y - 0.125, row[1] + 0.125, CAS_Y + NMOS_W + 0.125)
    sheet.rect("lvtn", row[0] + 0.13, IN_Y - 0.18, row[1] - 0.13, CAS_Y + NMOS_W + 0.18)

    # clamps of both copies, mirrored
    for copy in "AB":
        inner, outer = (-x for x in CLAMP_COLUMNS) if copy == "A" else CLAMP_COLUMNS
        first = min(inner, outer)
        low = mos(sheet, first, IN_Y, CLAMP_IN_W, 1, "top")
        high = mos(sheet, first, 13.5, 1.0, 1, "bottom")
        for device in (low, high):
            x0, y0, x1, y1 = device["diff"]
            sheet.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

        # input clamp: drain to the input bus, source to the ring
        bus = TIA_IN_BUS if copy == "A" else REP_IN_BUS
        sheet.rect("met1", inner - 0.115, bus[0], inner + 0.115, IN_Y)
        via_pad(sheet, inner, bus)
        sheet.rect("met1", outer - 0.115, NMOS_RING[0] + 0.3, outer + 0.115, IN_Y)
        pads["tia_in" if copy == "A" else "rep_in"] += [inner - 0.16, inner + 0.16]

        # gain node clamp: drain to the output bus, source to the dummy's plate
        bus = TIA_OUT_BUS if copy == "A" else REP_OUT_BUS
        sheet.rect("met1", outer - 0.115, 14.5, outer + 0.115, bus[1])
        via_pad(sheet, outer, bus)
        pads["tia_out" if copy == "A" else "rep_out"] += [outer - 0.16, outer + 0.16]
        sheet.rect("met1", inner - 0.115, 13.5, inner + 0.115, 14.0)
        hbar(sheet, "met1", (CENTRES[0] if copy == "A" else CENTRES[-1], inner), (13.6, 14.0))

        # both gates on head_b, over met3 so that cas_g can pass on met2
        gate = low["centre"]
        sheet.rect("met1", gate - 0.2, low["pad"][1], gate + 0.2, low["pad"][3] + 0.07)
        sheet.stack(gate - 0.2, low["pad"][1], gate + 0.2, low["pad"][3] + 0.07, "met1", "met3")
        sheet.rect("met1", gate - 0.2, high["pad"][1] - 0.07, gate + 0.2, high["pad"][3])
        sheet.stack(gate - 0.2, high["pad"][1] - 0.07, gate + 0.2, high["pad"][3], "met1", "met3")
        sheet.rect("met3", gate - 0.2, low["pad"][1], gate + 0.2, high["pad"][3])
        sheet.stack(gate - 0.2, CLAMP_LINE[0], gate + 0.2, CLAMP_LINE[1], "met2", "met3")

    # buses
    for name, band in (("tia_in", TIA_IN_BUS), ("rep_in", REP_IN_BUS), ("main_x", MAIN_X_BUS),
                       ("rep_x", REP_X_BUS), ("tia_out", TIA_OUT_BUS), ("rep_out", REP_OUT_BUS),
                       ("main_s", MAIN_S_BUS), ("rep_s", REP_S_BUS)):
        hbar(sheet, "met2", pads[name], band)
    hbar(sheet, "met2", (CENTRES[-1], EXIT[1]), REP_IN_BUS)
    hbar(sheet, "met2", (MAIN_X_RISER[0], pads["main_x"][0]), MAIN_X_BUS)
    hbar(sheet, "met2", (pads["rep_x"][-1], -MAIN_X_RISER[0]), REP_X_BUS)
    hbar(sheet, "met2", (CENTRES[1] - 0.175, EXIT[1]), CAS_G_BUS)
    hbar(sheet, "met2", (-sum(CLAMP_COLUMNS) / 2 - 0.2, HEAD_B_STUB[1]), CLAMP_LINE)

    # ring and ground
    tap_ring(sheet, LEFT, NMOS_RING[0], RIGHT, NMOS_RING[1], RING, "p")
    sheet.rect("met1", LEFT, VSS_BUS[0], DEC_PLATE[0][2], VSS_BUS[1])


# RESISTOR ROW
def tia_resistors(sheet):
    half = RES_GAP / 2
    load = (-half - LOAD_W, -half)
    rf = (load[0] - RES_GAP - RF_W, load[0] - RES_GAP)
    dummy = (rf[0] - RES_GAP - RF_W, rf[0] - RES_GAP)
    step = (dummy[0] - RES_GAP - STEP_W, dummy[0] - RES_GAP)
    for copy in "AB":
        sign = 1 if copy == "A" else -1
        resistor(sheet, sign * (load[0] + load[1]) / 2, RES_Y, LOAD_W, LOAD_L)
        resistor(sheet, sign * (rf[0] + rf[1]) / 2, RES_Y, RF_W, RF_L)
        dummy_heads = resistor(sheet, sign * (dummy[0] + dummy[1]) / 2, RES_Y, RF_W, RF_L)
        step_heads = resistor(sheet, sign * (step[0] + step[1]) / 2, RES_Y, STEP_W, STEP_L)

        # gain node: Rf and load bottom heads, trunk from the output bus
        sheet.rect("met1", *side(copy, (rf[1], RES_Y - 1.9, load[0], RES_Y - 0.3)))
        trunk = side(copy, (-3.4, RES_Y - 1.9, -1.4, RES_Y - 0.3))
        sheet.stack(*trunk, "met1", "met3")
        bus = TIA_OUT_BUS if copy == "A" else REP_OUT_BUS
        sheet.stack(trunk[0], bus[0], trunk[2], bus[1], "met2", "met3")
        sheet.rect("met3", trunk[0], bus[0], trunk[2], trunk[3])

        # top of the load to the header bus
        trunk = side(copy, (-2.4, RES_Y + LOAD_L - 0.1, -0.4, RES_Y + LOAD_L + 1.7))
        sheet.stack(*trunk, "met1", "met3")
        bus = MAIN_TOP_BUS if copy == "A" else REP_TOP_BUS
        sheet.stack(trunk[0], bus[0], trunk[2], bus[1], "met2", "met3")
        sheet.rect("met3", trunk[0], trunk[1], trunk[2], bus[1])

        # dummy shorted to the ring
        sheet.rect("met1", *side(copy, (dummy[0], NMOS_RING[1] - 0.3, dummy[1], dummy_heads[1][3])))

        # Cf: bottom plate to the top of Rf, top plate down to the gain node
        # its right edge stays at CF_X + 3, where the straps meet it, whatever its size
        cf = side(copy, (CF_X + 3.0 - CF, CF_Y, CF_X + 3.0, CF_Y + CF))
        mim(sheet, cf[0], cf[1], CF, CF)
        head = side(copy, (rf[0], RES_Y + RF_L + 0.1, rf[1], RES_Y + RF_L + 1.1))
        sheet.stack(*head, "met1", "met3")
        sheet.rect("met3", *side(copy, (CF_X + 2.2, CF_Y + CF + 0.2, CF_X + 3.2, head[3])))
        sheet.rect("met3", *side(copy, (CF_X + 2.2, head[1], rf[1], head[3])))
        sheet.rect("met4", *side(copy, (CF_X + 1.8, RES_Y - 1.7, CF_X + 2.8, CF_Y + 0.4)))
        sheet.rect("met4", *side(copy, (CF_X + 1.8, RES_Y - 1.7, -1.4, RES_Y - 0.9)))
        sheet.stack(*side(copy, (-3.4, RES_Y - 1.7, -1.4, RES_Y - 0.9)), "met3", "met4")

        # Rstep: bottom head up to Cf's gain-node strap, top head on to the switch
        sheet.stack(*side(copy, (CF_X + 1.8, RES_Y - 1.7, CF_X + 2.8, RES_Y - 0.9)), "met1", "met4")
        riser = side(copy, (STEP_RISER[0], 0, STEP_RISER[1], 0))
        sheet.stack(riser[0], step_heads[1][1] + 0.3, riser[2], step_heads[1][3] - 0.3, "met1", "met2")
        sheet.rect("met2", riser[0], step_heads[1][1] + 0.3, riser[2], STEP_NODE_BAR[1])

        # dummy top head tied to the switch ring
        sheet.rect("met1", *side(copy, (dummy[0], dummy_heads[1][1], dummy[1], SWITCH_RING[0] + RING)))

    extent = step[0] - 0.2
    top = RES_Y + max(RF_L, STEP_L) + HEAD
    sheet.rect("rpm", extent, RES_Y - HEAD - 0.2, -extent, top + 0.2)
    sheet.rect("psdm", extent, RES_Y - HEAD - 0.2, -extent, SWITCH_RING[0])
    sheet.rect("npc", extent + 0.105, RES_Y - HEAD - 0.095, -extent - 0.105, top + 0.095)


# GAIN STEP SWITCHES
def gain_step(sheet):
    """Both switches in one substrate ring: outer strips to Rstep on met1, inner strips to tia_fb on met2."""
    rf_right = -(RES_GAP / 2 + LOAD_W + RES_GAP)
    rf_head = (rf_right - RF_W, RES_Y + RF_L + 0.1, rf_right, RES_Y + RF_L + 1.1)
    pads = []
    for copy in "AB":
        first = SWITCH_X if copy == "A" else -SWITCH_X - SWITCH_FINGERS * (COLUMN - 0.15 + SWITCH_L)
        device = mos(sheet, first, SWITCH_Y, SWITCH_W, SWITCH_FINGERS, "top", length=SWITCH_L)
        columns = device["columns"]
        x0, y0, x1, y1 = device["diff"]
        sheet.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        gx0, gy0, gx1, gy1 = device["gates"]
        sheet.rect("lvtn", gx0 - 0.18, gy0 - 0.18, gx1 + 0.18, gy1 + 0.18)

        # outer strips (main_step, rep_step) down to their bar, which meets the Rstep riser
        for column in columns[::2]:
            sheet.rect("met1", column - 0.115, STEP_NODE_BAR[0], column + 0.115, SWITCH_Y)
        hbar(sheet, "met1", (columns[0] - 0.115, columns[-1] + 0.115), STEP_NODE_BAR)
        riser = side(copy, (STEP_RISER[0], 0, STEP_RISER[1], 0))
        sheet.stack(riser[0], STEP_NODE_BAR[0], riser[2], STEP_NODE_BAR[1], "met1", "met2")

        # inner strips to the feedback pin: met2 bar, met3 down to the top head of Rf
        for column in columns[1::2]:
            via_pad(sheet, column, FB_BAR)
        drop = side(copy, (rf_head[2] - 0.9, 0, rf_head[2] - 0.1, 0))
        hbar(sheet, "met2", (columns[1] - 0.16, columns[-2] + 0.16, drop[0], drop[2]), FB_BAR)
        sheet.stack(drop[0], FB_BAR[0], drop[2], FB_BAR[1], "met2", "met3")
        sheet.rect("met3", drop[0], rf_head[1], drop[2], FB_BAR[1])

        # gate pad onto the high line
        pad = device["pad"]
        sheet.stack(pad[0], pad[1], pad[2], pad[3], "met1", "met2")
        pads += [pad[0], pad[2]]

    hbar(sheet, "met2", pads, HIGH_LINE)
    tap_ring(sheet, -SWITCH_HALF, SWITCH_RING[0], SWITCH_HALF, SWITCH_RING[1], RING, "p")


def bias_resistors(sheet):
    """Cascode bias string: r1 (cas_top to cas_g), r2 (cas_s to cas_m) and the lift (cas_m to vss) as straight
    segments in series."""
    strips = []
    lengths = [R1_L] * R1_SEGMENTS + [R2_L] * R2_SEGMENTS + [LIFT_L] * LIFT_SEGMENTS
    for index, length in enumerate(lengths):
        x = BIAS_X + index * BIAS_PITCH + BIAS_W / 2
        strips.append((x, resistor(sheet, x, RES_Y, BIAS_W, length)))

    # series joints alternate between the heads; r1 enters at the top, r2 at the bottom
    r2_end = R1_SEGMENTS + R2_SEGMENTS
    for first, last, head in ((0, R1_SEGMENTS, 0), (R1_SEGMENTS, r2_end, 1), (r2_end - 1, len(strips), 0)):
        for index in range(first, last - 1):
            a, b = strips[index][1][head], strips[index + 1][1][head]
            sheet.rect("met1", a[2], a[1] + 0.18, b[0], a[3] - 0.18)
            head = 1 - head

    x0 = BIAS_X - 0.2
    x1 = BIAS_X + (len(strips) - 1) * BIAS_PITCH + BIAS_W + 0.2
    top = RES_Y + R1_L + HEAD + 0.2
    sheet.rect("rpm", x0, RES_Y - HEAD - 0.2, x1, top)
    sheet.rect("psdm", x0, RES_Y - HEAD - 0.2, x1, top)
    sheet.rect("npc", x0 + 0.105, RES_Y - HEAD - 0.095, x1 - 0.105, top - 0.105)
    return strips


# PMOS BLOCK
def pmos_block(sheet):
    drains = {"A": [], "B": []}
    for unit, centre in zip(UNITS, CENTRES):
        first = centre - COLUMN
        device = mos(sheet, first, HEAD_Y, PMOS_W, 2, "top")
        if unit == "dummy":
            sheet.rect("met1", centre - 0.595, HEAD_Y, centre + 0.595, PMOS_RING[1] - 0.3)
            continue
        for column in (first, centre + COLUMN):
            sheet.rect("met1", column - 0.115, HEAD_Y + PMOS_W, column + 0.115, PMOS_RING[1] - 0.3)
        sheet.stack(*device["pad"], "met1", "met2")
        bus = MAIN_TOP_BUS if unit == "A" else REP_TOP_BUS
        sheet.rect("met1", centre - 0.115, bus[0], centre + 0.115, HEAD_Y)
        sheet.rect("met1", centre - 0.25, bus[0], centre + 0.25, HEAD_Y - 0.2)
        via_pad(sheet, centre, bus)
        drains[unit].append(centre)

    row = (CENTRES[0] - 0.625, CENTRES[-1] + 0.625)
    sheet.rect("psdm", row[0] - 0.125, HEAD_Y - 0.125, row[1] + 0.125, HEAD_Y + PMOS_W + 0.125)
    sheet.rect("hvtp", row[0] + 0.13, HEAD_Y - 0.18, row[1] - 0.13, HEAD_Y + PMOS_W + 0.18)
    hbar(sheet, "met2", [x - 0.16 for x in drains["A"]] + [x + 0.16 for x in drains["A"]], MAIN_TOP_BUS)
    hbar(sheet, "met2", [x - 0.16 for x in drains["B"]] + [x + 0.16 for x in drains["B"]], REP_TOP_BUS)
    hbar(sheet, "met2", (CENTRES[1] - 0.175, CENTRES[-2] + 0.175), HEAD_B_BUS)
    tap_ring(sheet, LEFT, PMOS_RING[0], RIGHT, PMOS_RING[1], RING, "n")
    sheet.rect("met1", LEFT, VDD_BUS[0], RIGHT, VDD_BUS[1])


# SHARED BIAS AND CLAMP DRIVE
def shared(sheet, strips):
    en_x, clamp_on_x = 18.98, 19.96

    # clamp drive inverter: pfet in the header ring, nfet by the clamp_on line, joined on met3
    clamp_p = mos(sheet, 19.48, HEAD_Y + 6.0, 1.0, 1, "bottom", pad_offset=-0.74)
    sheet.rect("met1", 19.48 - 0.115, HEAD_Y + 7.0, 19.48 + 0.115, PMOS_RING[1] - 0.3)
    sheet.rect("met1", clamp_on_x - 0.115, HEAD_Y + 4.0, clamp_on_x + 0.115, HEAD_Y + 6.0)
    sheet.stack(clamp_on_x - 0.2, HEAD_Y + 4.0, clamp_on_x + 0.2, HEAD_Y + 4.4, "met1", "met3")
    sheet.rect("met1", en_x - 0.2, HEAD_Y + 5.0, en_x + 0.2, clamp_p["pad"][3])
    sheet.stack(en_x - 0.2, HEAD_Y + 5.0, en_x + 0.2, HEAD_Y + 5.4, "met1", "met3")

    clamp_n = mos(sheet, 17.5, 5.0, 0.42, 1, "bottom", pad_offset=1.24)
    sheet.rect("met1", 17.5 - 0.115, NMOS_RING[0] + 0.3, 17.5 + 0.115, 5.42)
    sheet.rect("met1", 17.98 - 0.115, 5.42, 17.98 + 0.115, CLAMP_LINE[1])
    via_pad(sheet, 17.98, CLAMP_LINE)
    sheet.rect("met1", en_x - 0.2, 4.0, en_x + 0.2, clamp_n["pad"][3])
    sheet.stack(en_x - 0.2, 4.0, en_x + 0.2, 4.4, "met1", "met3")

    sheet.rect("met3", en_x - 0.2, 4.0, en_x + 0.2, HEAD_Y + 5.4)
    sheet.rect("met3", clamp_on_x - 0.2, CLAMP_LINE[0], clamp_on_x + 0.2, HEAD_Y + 4.4)
    sheet.stack(clamp_on_x - 0.2, CLAMP_LINE[0], clamp_on_x + 0.2, CLAMP_LINE[1], "met2", "met3")

    # cascode clamp
    cas_clamp = mos(sheet, 21.0, 9.8, 0.42, 1, "bottom", pad_offset=-0.74)
    sheet.rect("met1", 21.0 - 0.115, NMOS_RING[0] + 0.3, 21.0 + 0.115, 9.8)
    sheet.rect("met1", 21.48 - 0.115, CAS_G_BUS[0], 21.48 + 0.115, 9.8)
    via_pad(sheet, 21.48, CAS_G_BUS)
    gate = cas_clamp["centre"]
    sheet.rect("met1", gate - 0.2, CLAMP_LINE[0], gate + 0.2, cas_clamp["pad"][3])
    sheet.stack(gate - 0.2, CLAMP_LINE[0], gate + 0.2, CLAMP_LINE[1], "met1", "met2")
    hbar(sheet, "met2", (17.98 - 0.16, gate + 0.2), CLAMP_LINE)

    # cascode diode, gate and drain on cas_g, source up to r2
    s_x = strips[R1_SEGMENTS][0]
    diode = mos(sheet, s_x, 11.0, 1.0, 1, "bottom", pad_offset=0.76)
    d_x = s_x + COLUMN
    sheet.rect("met1", d_x - 0.115, diode["pad"][1], diode["pad"][2], diode["pad"][3])
    sheet.rect("met1", d_x - 0.115, CAS_G_BUS[0], d_x + 0.115, 11.0)
    via_pad(sheet, d_x, CAS_G_BUS)
    sheet.rect("met1", s_x - 0.115, 12.0, s_x + 0.115, 14.5)
    sheet.stack(s_x - 0.2, 14.0, s_x + 0.2, 14.5, "met1", "met2")
    sheet.rect("met2", s_x - 0.2, 14.0, s_x + 0.2, RES_Y - 0.8)
    sheet.stack(s_x - 0.2, RES_Y - 1.7, s_x + 0.2, RES_Y - 0.8, "met1", "met2")

    # r1 ends: cas_g at the bottom of its last segment, cas_top at the top of its first
    g_x = strips[R1_SEGMENTS - 1][0]
    sheet.rect("met2", g_x - 0.2, CAS_G_BUS[0], g_x + 0.2, RES_Y - 0.8)
    sheet.stack(g_x - 0.2, RES_Y - 1.7, g_x + 0.2, RES_Y - 0.8, "met1", "met2")

    # lift end to the ring's corner
    heads = strips[-1][1]
    sheet.rect("met1", RIGHT - RING, NMOS_RING[1] - RING, heads[0][2], NMOS_RING[1])
    sheet.rect("met1", heads[0][0], NMOS_RING[1] - RING, heads[0][2], heads[0][1] + 0.5)

    # bias header, its gate pad the en_b pin
    top_x = strips[0][0]
    cas_head = mos(sheet, top_x, HEAD_Y + PMOS_W - 1.0, 1.0, 1, "top", pad_offset=0.74)
    sheet.rect("met1", top_x + COLUMN - 0.115, HEAD_Y + PMOS_W, top_x + COLUMN + 0.115, PMOS_RING[1] - 0.3)
    sheet.stack(*cas_head["pad"], "met1", "met2")
    low = PMOS_RING[0] + 1.0
    sheet.rect("met1", top_x - 0.115, low, top_x + 0.115, HEAD_Y + PMOS_W - 1.0)
    sheet.stack(top_x - 0.2, low, top_x + 0.2, low + 0.5, "met1", "met2")
    top_head = strips[0][1][1]
    sheet.rect("met2", top_x - 0.2, top_head[1] + 0.8, top_x + 0.2, low + 0.5)
    sheet.stack(top_x - 0.2, top_head[1] + 0.8, top_x + 0.2, top_head[1] + 1.7, "met1", "met2")

    # implants and Vt
    for device in (clamp_p, cas_head):
        x0, y0, x1, y1 = device["diff"]
        sheet.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    x0, y0, x1, y1 = clamp_n["diff"]
    sheet.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect("nsdm", cas_clamp["diff"][0] - 0.125, cas_clamp["diff"][1] - 0.125, diode["diff"][2] + 0.125, diode["diff"][3] + 0.125)
    sheet.rect("hvtp", cas_head["gates"][0] - 0.18, clamp_p["gates"][1] - 0.18, clamp_p["gates"][2] + 0.18, cas_head["gates"][3] + 0.18)
    x0, y0, x1, y1 = diode["gates"]
    sheet.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return en_x, cas_head["pad"]


# HEADER AND CLAMP RELEASE
def release(sheet, en_x):
    """head_b's drive (a pfet in the header ring, two nfets in series in the NMOS ring) on a met4 line."""
    line = HEAD_B_X
    middle = sum(line) / 2

    # pull-up: source to the ring, drain over to the line, gate from the en line on met2
    up = mos(sheet, 23.8, PMOS_RING[0] + 1.5, 2.0, 1, "top")
    source, drain = up["columns"]
    sheet.rect("met1", source - 0.115, PMOS_RING[0] + 0.3, source + 0.115, PMOS_RING[0] + 1.5)
    low = PMOS_RING[0] + 1.5
    sheet.rect("met1", drain - 0.115, low, line[1], low + 0.5)
    sheet.stack(line[0], low, line[1], low + 0.5, "met1", "met4")
    pad = up["pad"]
    sheet.stack(pad[0], pad[1], pad[2], pad[3], "met1", "met2")
    sheet.stack(en_x - 0.2, pad[1] - 0.035, en_x + 0.2, pad[3] + 0.035, "met2", "met3")
    sheet.rect("met2", en_x - 0.2, pad[1], pad[2], pad[3])
    x0, y0, x1, y1 = up["diff"]
    sheet.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    gx0, gy0, gx1, gy1 = up["gates"]
    sheet.rect("hvtp", gx0 - 0.18, gy0 - 0.18, gx1 + 0.18, gy1 + 0.18)

    # pull-down: cas_g device to the ring, en device up to the line
    cas = mos(sheet, 23.3, 1.0, 1.0, 1, "top", length=0.5)
    en = mos(sheet, 24.77, 1.0, 1.0, 1, "top", pad_offset=-0.41)
    sheet.rect("met1", cas["columns"][0] - 0.115, NMOS_RING[0] + 0.3, cas["columns"][0] + 0.115, 1.0)
    sheet.rect("met1", cas["columns"][1] - 0.115, 1.0, en["columns"][0] + 0.115, 1.3)
    top = en["columns"][1]
    sheet.rect("met1", top - 0.115, 2.0, top + 0.115, 3.5)
    sheet.stack(line[0], 3.0, line[1], 3.5, "met1", "met4")
    centre = cas["centre"]
    sheet.rect("met1", centre - 0.115, cas["pad"][3], centre + 0.115, CAS_G_BUS[1])
    via_pad(sheet, centre, CAS_G_BUS)
    centre = en["centre"]
    sheet.rect("met1", centre - 0.115, en["pad"][3], centre + 0.115, 4.4)
    via_pad(sheet, centre, (4.0, 4.4))
    sheet.rect("met2", en_x - 0.2, 4.0, centre + 0.16, 4.4)
    sheet.rect("nsdm", cas["diff"][0] - 0.125, cas["diff"][1] - 0.125, en["diff"][2] + 0.125, en["diff"][3] + 0.125)

    # the line, the clamps' gates and the header gates
    sheet.rect("met4", line[0], 3.0, line[1], HEAD_B_JOG[1])
    sheet.stack(HEAD_B_STUB[0], CLAMP_LINE[0], HEAD_B_STUB[1], CLAMP_LINE[1], "met2", "met4")
    sheet.rect("met4", HEAD_B_STUB[0], CLAMP_LINE[0], line[1], CLAMP_LINE[1])
    stub = (CENTRES[-2] + 0.6, CENTRES[-2] + 1.1)
    sheet.rect("met2", CENTRES[-2] - 0.175, HEAD_B_BUS[0], stub[1], HEAD_B_BUS[1])
    sheet.rect("met2", stub[0], HEAD_B_BUS[0], stub[1], HEAD_B_JOG[1])
    sheet.stack(stub[0], HEAD_B_JOG[0], stub[1], HEAD_B_JOG[1], "met2", "met3")
    sheet.rect("met3", stub[0], HEAD_B_JOG[0], line[1], HEAD_B_JOG[1])
    sheet.stack(line[0], HEAD_B_JOG[0], line[1], HEAD_B_JOG[1], "met3", "met4")


# GUARDS ACROSS RF
def guards(sheet):
    """Each guard: drain strips and gate on the feedback bar, source strips on a bar that drops on met4 to the gain node.
    """
    rf_right = -(RES_GAP / 2 + LOAD_W + RES_GAP)
    for copy in "AB":
        span = GUARD_FINGERS * COLUMN
        first = GUARD_X if copy == "A" else -GUARD_X - span
        pad_column = first + (COLUMN if copy == "A" else span - COLUMN)
        device = mos(sheet, first, SWITCH_Y, SWITCH_W, GUARD_FINGERS, "bottom", pad_offset=pad_column - first - span / 2)
        columns = device["columns"]
        x0, y0, x1, y1 = device["diff"]
        sheet.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        gx0, gy0, gx1, gy1 = device["gates"]
        sheet.rect("lvtn", gx0 - 0.18, gy0 - 0.18, gx1 + 0.18, gy1 + 0.18)

        # The outer strips are the sources: on the gain node they cost less bandwidth than on the input.
        drains, sources = columns[1::2], columns[0::2]
        for column in drains:
            via_pad(sheet, column, FB_BAR)
        gate = drains[0] if copy == "A" else drains[-1]
        sheet.rect("met1", gate - 0.115, device["pad"][3], gate + 0.115, SWITCH_Y)
        drop = side(copy, (rf_right - 0.9, 0, rf_right - 0.1, 0))
        hbar(sheet, "met2", (drop[0], drop[2], drains[0] - 0.16, drains[-1] + 0.16), FB_BAR)

        # sources on their bar, then down to the gain node
        for column in sources:
            via_pad(sheet, column, GUARD_SOURCE_BAR)
        hbar(sheet, "met2", (sources[0] - 0.16, sources[-1] + 0.16), GUARD_SOURCE_BAR)
        fall = side(copy, (GUARD_DROP[0], 0, GUARD_DROP[1], 0))
        sheet.stack(fall[0], GUARD_SOURCE_BAR[0], fall[2], GUARD_SOURCE_BAR[1], "met2", "met4")
        sheet.rect("met4", fall[0], RES_Y - 1.7, fall[2], GUARD_SOURCE_BAR[1])


# HIGH MODE
def implant(sheet, device, layer):
    x0, y0, x1, y1 = device["diff"]
    sheet.rect(layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def pitch(length):
    return COLUMN - 0.15 + length


def high_rows():
    """Rows of the high-mode ring, from the ground bus down, and the first columns of the main copy's devices."""
    row = {"top": VSS_BUS[0]}
    row["short_span"] = SHORT_FINGERS * COLUMN
    row["short_first"] = -(CENTRE_GAP / 2 + 0.145 + row["short_span"])
    row["ref_half"] = pitch(SINK_L) / 2
    row["sink_span"] = SINK_FINGERS * pitch(SINK_L)
    row["sink_first"] = -(row["ref_half"] + 0.145 + CENTRE_GAP + 0.145 + row["sink_span"])
    row["half"] = -row["sink_first"] + 0.145 + 1.0
    row["short_bar"] = (row["top"] - 1.4, row["top"] - 0.6)
    row["short_y"] = row["short_bar"][0] - 0.5 - SHORT_W
    row["short_g_line"] = (row["short_y"] - 1.3, row["short_y"] - 0.9)
    row["res_top"] = row["short_g_line"][0] - 0.6
    row["res_y"] = row["res_top"] - HEAD - max(DEG_L, SINK_R_L / SINK_R_SEGMENTS)
    row["deg_x"] = [row["short_first"] - 0.145 + DEG_W / 2 + index * (DEG_W + RES_GAP) for index in range(2)]
    row["drain_bar"] = (row["res_y"] - HEAD - 1.7, row["res_y"] - HEAD - 0.7)
    row["vss_bar"] = (row["drain_bar"][0] - 0.8, row["drain_bar"][0] - 0.3)
    row["sink_y"] = row["vss_bar"][0] - 0.5 - SINK_W
    return row


def riser_landings(copy):
    """Where the cascode-node riser meets the sink's drain bar and the node's bus, wide for the sink's current."""
    row = high_rows()
    riser = side(copy, (MAIN_X_RISER[0] - 0.25, 0, MAIN_X_RISER[1] + 0.45, 0))
    bar = row["drain_bar"]
    node_bus = MAIN_X_BUS if copy == "A" else REP_X_BUS
    return (riser[0], bar[0], riser[2], bar[1]), (riser[0], node_bus[1] - 1.3, riser[2], node_bus[1])


def high_mode(sheet):
    """Shorts, degeneration, sink reference and sinks, and the high-mode switches, below the ground bus.

    Returns the two high_b tracks.
    """
    row = high_rows()
    top, half = row["top"], row["half"]
    short_span, sink_span, ref_half = row["short_span"], row["sink_span"], row["ref_half"]
    short_inner = -row["short_first"] - short_span
    sink_inner = -row["sink_first"] - sink_span
    riser_top = {"A": MAIN_S_BUS[1], "B": REP_S_BUS[1]}

    # shorts: drains on a met2 bar, met3 strap up to the source bus; sources up to the ring
    short_bar, short_y, short_g_line = row["short_bar"], row["short_y"], row["short_g_line"]
    straps = {}
    short_pads = []
    for copy in "AB":
        first = -(short_inner + short_span) if copy == "A" else short_inner
        device = mos(sheet, first, short_y, SHORT_W, SHORT_FINGERS, "bottom")
        sheet.rect("nsdm", 0, short_y - 0.125, first - 0.27 if copy == "A" else first + short_span + 0.27, short_y + SHORT_W + 0.125)
        columns = device["columns"]
        for column in columns[0::2]:
            sheet.rect("met1", column - 0.115, short_y + SHORT_W, column + 0.115, top + 0.3)
        for column in columns[1::2]:
            sheet.rect("met1", column - 0.115, short_y + SHORT_W, column + 0.115, short_bar[1])
            via_pad(sheet, column, short_bar)
        bar = (columns[1] - 0.16, columns[-2] + 0.16)
        sheet.stack(bar[0], short_bar[0], bar[1], short_bar[1], "met2", "met3")
        sheet.rect("met3", bar[0], short_bar[0], bar[1], riser_top[copy])
        bus = MAIN_S_BUS if copy == "A" else REP_S_BUS
        reach = (max(bar[0], -CENTRES[-2] - 0.64), min(bar[1], CENTRES[-2] + 0.64))
        sheet.stack(reach[0], bus[0], reach[1], bus[1], "met2", "met3")
        straps[copy] = bar
        pad = device["pad"]
        sheet.rect("met1", pad[0], short_g_line[0], pad[2], pad[3])
        via_pad(sheet, device["centre"], short_g_line)
        short_pads += [device["centre"] - 0.16, device["centre"] + 0.16]
    hbar(sheet, "met2", short_pads, short_g_line)

    # resistor row: degeneration at the outer ends, sink reference resistor in the middle
    row_top, res_y = row["res_top"], row["res_y"]
    for copy in "AB":
        sign = -1 if copy == "A" else 1
        centres = [-sign * x for x in row["deg_x"]]
        heads = [resistor(sheet, x, res_y, DEG_W, DEG_L) for x in centres]
        for bottom, head in heads:
            sheet.stack(head[0] + 0.2, head[1] + 0.3, head[2] - 0.2, head[3] - 0.2, "met1", "met3")
        xs = [box[0] for box, _ in heads] + [box[2] for box, _ in heads]
        sheet.rect("met3", min(xs), heads[0][1][1] + 0.3, max(xs), short_bar[1])
        low = heads[0][0]
        ring_side = sign * half
        sheet.rect("met1", min(ring_side, *xs), low[1] + 0.3, max(ring_side, *xs), low[3] - 0.3)

    segment = SINK_R_L / SINK_R_SEGMENTS
    strip_x = [(index - (SINK_R_SEGMENTS - 1) / 2) * BIAS_PITCH for index in range(SINK_R_SEGMENTS)]
    strips = [resistor(sheet, x, res_y, SINK_R_W, segment) for x in strip_x]
    head = 1
    for index in range(SINK_R_SEGMENTS - 1):
        a, b = strips[index][head], strips[index + 1][head]
        sheet.rect("met1", a[2], a[1] + 0.18, b[0], a[3] - 0.18)
        head = 1 - head
    ends = [strips[0][0], strips[-1][0]]   # sink_top, sink_g
    for box in ends:
        sheet.stack(box[0], box[1] + 0.3, box[2], box[3] - 0.3, "met1", "met3")
    extent = half - 0.6
    sheet.rect("rpm", -extent, res_y - HEAD - 0.2, extent, row_top + 0.2)
    sheet.rect("psdm", -extent, res_y - HEAD - 0.2, extent, row_top + 0.2)
    sheet.rect("npc", -extent + 0.105, res_y - HEAD - 0.095, extent - 0.105, row_top + 0.095)

    # sinks and their reference: drains and sources up to met2 bars, gates down to the sink_g line
    drain_bar, vss_bar, sink_y = row["drain_bar"], row["vss_bar"], row["sink_y"]
    sink_g_line = (sink_y - 1.3, sink_y - 0.9)
    gate_pads = []
    vss_columns = []
    for copy in "AB":
        first = -(sink_inner + sink_span) if copy == "A" else sink_inner
        device = mos(sheet, first, sink_y, SINK_W, SINK_FINGERS, "bottom", length=SINK_L)
        sheet.rect("nsdm", 0, sink_y - 0.125, first - 0.27 if copy == "A" else first + sink_span + 0.27, sink_y + SINK_W + 0.125)
        columns = device["columns"]
        vss_columns += columns[0::2]
        for column in columns[1::2]:
            sheet.rect("met1", column - 0.115, sink_y + SINK_W, column + 0.115, drain_bar[1])
            via_pad(sheet, column, drain_bar)
        hbar(sheet, "met2", (columns[1] - 0.16, columns[-2] + 0.16), drain_bar)
        riser = side(copy, (MAIN_X_RISER[0], 0, MAIN_X_RISER[1], 0))
        for box in riser_landings(copy):
            sheet.stack(*box, "met2", "met4")
        sheet.rect("met4", riser[0], drain_bar[0], riser[2], riser_landings(copy)[1][3])
        pad = device["pad"]
        sheet.rect("met1", pad[0], sink_g_line[0], pad[2], pad[3])
        via_pad(sheet, device["centre"], sink_g_line)
        gate_pads += [device["centre"] - 0.16, device["centre"] + 0.16]

    reference = mos(sheet, -ref_half, sink_y, SINK_W, 1, "bottom", pad_offset=-0.1, length=SINK_L)
    source, drain = reference["columns"]
    vss_columns.append(source)
    sheet.rect("met1", drain - 0.115, sink_g_line[0], drain + 0.115, sink_y)
    via_pad(sheet, drain, sink_g_line)
    pad = reference["pad"]
    sheet.rect("met1", pad[0], sink_g_line[0], pad[2], pad[3])
    via_pad(sheet, reference["centre"], sink_g_line)
    for column in vss_columns:
        sheet.rect("met1", column - 0.115, sink_y + SINK_W, column + 0.115, vss_bar[1])
        via_pad(sheet, column, vss_bar)
    hbar(sheet, "met2", (-half - RING / 2 - 0.16, half + RING / 2 + 0.16), vss_bar)
    for x in (-half - RING / 2, half + RING / 2):
        via_pad(sheet, x, vss_bar)
    hbar(sheet, "met2", gate_pads + [drain + 0.16], sink_g_line)

    # switches: gates up to their tracks, sources and drains down to theirs
    # li-only tap strip: the short_down gate crosses it on met1
    tie = (sink_g_line[0] - 0.9, sink_g_line[0] - 0.5)
    sheet.rect("tap", -half, tie[0], half, tie[1])
    sheet.rect("li", -half - RING, tie[0], half + RING, tie[1])
    sheet.rect("psdm", -half, tie[0] - 0.125, half, tie[1] + 0.125)
    sheet.cuts("licon", -half, *tie[:1], half, tie[1], 0.17, 0.17, 0.06)
    high_b_g = (tie[0] - 0.5 - TRACK, tie[0] - 0.5)
    high_g = (high_b_g[0] - TRACK_PITCH, high_b_g[0] - TRACK_PITCH + TRACK)
    device_top = high_g[0] - 0.9
    tallest = 2.0
    tracks = {}
    y = device_top - tallest - 0.5
    for name in ("short_g", "high_b", "sink_top", "sink_g", "vdd"):
        tracks[name] = (y - TRACK, y)
        y -= TRACK_PITCH
    bottom = y + TRACK_PITCH - TRACK - 0.5 - RING

    # (name, width, length, kind, gate track, left column net, right column net)
    switches = [
        ("sink_head", 1.0, 0.15, "p", "high_b", "vdd", "sink_top"),
        ("high_p", 1.0, 0.15, "p", "high", "vdd", "high_b"),
        ("short_up", 2.0, 0.15, "p", "high", "vdd", "short_g"),
        ("high_n", 0.42, 0.15, "n", "high", "vss", "high_b"),
        ("sink_off", 0.42, 0.15, "n", "high_b", "vss", "sink_g"),
        ("short_down", 0.42, SHORT_DOWN_L, "n", "sink_g", "vss", "short_g"),
    ]
    gate_tracks = {"high": high_g, "high_b": high_b_g, "sink_g": sink_g_line}
    x = -half + 3.0
    tap_x = x
    x += 1.2
    well = [tap_x - 0.6]
    for name, width, length, kind, gate, left, right in switches:
        if kind == "n" and len(well) == 1:
            well.append(x - 0.89 + 0.145 + 0.3)
            x = well[1] + 0.5 + 0.145
        device = mos(sheet, x, device_top - width, width, 1, "top", length=length)
        implant(sheet, device, "psdm" if kind == "p" else "nsdm")
        if name in HVT_SWITCHES:
            gx0, gy0, gx1, gy1 = device["gates"]
            sheet.rect("hvtp", gx0 - 0.18, gy0 - 0.18, gx1 + 0.18, gy1 + 0.18)
        pad = device["pad"]
        track = gate_tracks[gate]
        sheet.rect("met1", pad[0], pad[1], pad[2], track[1])
        via_pad(sheet, device["centre"], track)
        gate_tracks.setdefault(gate + "_pads", []).append(device["centre"])
        for column, net in zip(device["columns"], (left, right)):
            if net == "vss":
                sheet.rect("met1", column - 0.115, bottom + 0.3, column + 0.115, device_top - width)
            else:
                band = tracks[net]
                sheet.rect("met1", column - 0.115, band[0], column + 0.115, device_top - width)
                via_pad(sheet, column, band)
                tracks.setdefault(net + "_pads", []).append(column)
        x = device["columns"][-1] + 0.145 + 0.8 + 0.145
    sheet.rect("nwell", well[0] - 0.2, device_top - tallest - 0.4, well[1], device_top + 0.2)

    # well tap on vdd
    tap = (tap_x - 0.205, device_top - tallest, tap_x + 0.205, device_top)
    sheet.rect("tap", *tap)
    sheet.rect("li", *tap)
    sheet.rect("nsdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    sheet.cuts("licon", *tap, 0.17, 0.17, 0.12)
    sheet.cuts("mcon", *tap, 0.17, 0.19, 0.12)
    sheet.rect("met1", tap_x - 0.115, tracks["vdd"][0], tap_x + 0.115, tap[3])
    via_pad(sheet, tap_x, tracks["vdd"])
    tracks["vdd_pads"].append(tap_x)

    # sink reference resistor ends, short_g up to its line, high_b to the lift switch
    sink_top_x = (ends[0][0] + ends[0][2]) / 2
    sink_g_x = (ends[1][0] + ends[1][2]) / 2
    sheet.rect("met3", sink_top_x - 0.2, tracks["sink_top"][0], sink_top_x + 0.2, ends[0][3] - 0.3)
    sheet.stack(sink_top_x - 0.2, *tracks["sink_top"][:1], sink_top_x + 0.2, tracks["sink_top"][1], "met2", "met3")
    sheet.rect("met3", sink_g_x - 0.2, tracks["sink_g"][0], sink_g_x + 0.2, ends[1][3] - 0.3)
    for band in (tracks["sink_g"], sink_g_line):
        sheet.stack(sink_g_x - 0.2, band[0], sink_g_x + 0.2, band[1], "met2", "met3")
    for band in (tracks["short_g"], short_g_line):
        sheet.stack(-0.3, band[0] - 0.1, 0.3, band[1] + 0.1, "met2", "met4")
    sheet.rect("met4", -0.3, tracks["short_g"][0] - 0.1, 0.3, short_g_line[1] + 0.1)

    vdd_riser = (-half - RING - 2.0, -half - RING - 1.0)
    high_riser = (-half - RING - 3.2, -half - RING - 2.6)
    lift_gate = LIFT_SWITCH[0] + pitch(0.15) / 2
    reach = {"short_g": 0.0, "sink_top": sink_top_x, "sink_g": sink_g_x, "vdd": vdd_riser[0], "high_b": lift_gate + 0.2}
    for name in ("short_g", "high_b", "sink_top", "sink_g", "vdd"):
        xs = tracks[name + "_pads"] + [reach[name]]
        hbar(sheet, "met2", [min(xs) - 0.2, max(xs) + 0.2], tracks[name])
    reach = {"high": high_riser[0], "high_b": lift_gate + 0.2}
    for name in ("high", "high_b"):
        xs = gate_tracks[name + "_pads"] + [reach[name]]
        hbar(sheet, "met2", [min(xs) - 0.2, max(xs) + 0.2], gate_tracks[name])

    # vdd and high come down the left side
    track = tracks["vdd"]
    sheet.stack(vdd_riser[0], track[0] - 0.3, vdd_riser[1], track[1] + 0.3, "met2", "met4")
    sheet.rect("met4", vdd_riser[0], track[0] - 0.3, vdd_riser[1], VDD_BUS[1])
    sheet.rect("met1", vdd_riser[0], VDD_BUS[0], LEFT, VDD_BUS[1])
    sheet.stack(vdd_riser[0], VDD_BUS[0], vdd_riser[1], VDD_BUS[1], "met1", "met4")
    track = gate_tracks["high"]
    sheet.stack(high_riser[0], track[0] - 0.3, high_riser[1], track[1] + 0.3, "met2", "met3")
    sheet.rect("met3", high_riser[0], track[0] - 0.3, high_riser[1], HIGH_LINE[1] + 0.3)
    sheet.stack(high_riser[0], HIGH_LINE[0] - 0.3, high_riser[1], HIGH_LINE[1] + 0.3, "met2", "met3")
    sheet.rect("met2", high_riser[0], HIGH_LINE[0], SWITCH_X + SWITCH_FINGERS * pitch(SWITCH_L) / 2, HIGH_LINE[1])

    tap_ring(sheet, -half - RING, bottom, half + RING, top + RING, RING, "p")
    return tracks["high_b"], high_b_g


def lift_switch(sheet, high_b_tracks, strips):
    """The lift's switch under the joint of r2 and the lift, cas_m on met2 over the ring; high_b up the right side."""
    # lift switch under the joint of r2 and the lift, cas_m on met2 over the ring
    joint = strips[R1_SEGMENTS + R2_SEGMENTS - 1][1][0][2], strips[R1_SEGMENTS + R2_SEGMENTS][1][0][0]
    switch_x, switch_y = LIFT_SWITCH
    device = mos(sheet, switch_x, switch_y, 1.0, 1, "bottom")
    implant(sheet, device, "nsdm")
    source, drain = device["columns"]
    sheet.rect("met1", source - 0.115, switch_y + 1.0, source + 0.115, NMOS_RING[1] - 0.3)
    middle = sum(joint) / 2
    link = (switch_y + 1.5, switch_y + 1.9)
    sheet.rect("met1", drain - 0.115, switch_y + 1.0, drain + 0.115, link[1])
    via_pad(sheet, drain, link)
    sheet.rect("met2", drain - 0.16, link[0], middle + 0.16, link[1])
    sheet.rect("met2", middle - 0.16, link[0], middle + 0.16, RES_Y - 1.0)
    via_pad(sheet, middle, (RES_Y - 1.5, RES_Y - 1.0))

    gate = device["centre"]
    pad = device["pad"]
    tracks = high_b_tracks
    sheet.stack(gate - 0.2, pad[1] - 0.04, gate + 0.2, pad[3] + 0.04, "met1", "met3")
    low = min(band[0] for band in tracks)
    sheet.rect("met3", gate - 0.2, low, gate + 0.2, pad[3])
    for band in tracks:
        sheet.stack(gate - 0.2, band[0], gate + 0.2, band[1], "met2", "met3")


# DECOUPLING AND REPLICA INPUT CAPACITORS
def capacitors(sheet):
    # C_rep returns to pdbias on its own plate; only the decoupling MIM sits on vss
    for box in DEC_PLATE:
        sheet.rect("met3", *box)
    low = DEC_PLATE[1]
    sheet.stack(low[0] + 0.5, VSS_BUS[0] + 0.2, low[2] - 0.5, VSS_BUS[1] - 0.2, "met1", "met3")
    rep = mim(sheet, CREP_X, CREP_Y, CREP, CREP)
    sheet.rect("met3", *PDBIAS_TAB)
    dec = mim(sheet, CDEC_X, CDEC_Y, CDEC, CDEC)

    # top plates from the met2 buses
    sheet.stack(EXIT[0], REP_IN_BUS[0], EXIT[1], REP_IN_BUS[1], "met2", "met4")
    sheet.rect("met4", EXIT[0], REP_IN_BUS[0], rep[0] + 0.8, rep[1] + 0.3)
    sheet.stack(EXIT[0], CAS_G_BUS[0] - 0.2, EXIT[1], CAS_G_BUS[1] + 0.2, "met2", "met4")
    sheet.rect("met4", EXIT[0], CAS_G_BUS[0] - 0.2, EXIT[1], dec[1] + 0.3)
    sheet.rect("met4", EXIT[0], dec[1] - 0.7, dec[0] + 0.8, dec[1] + 0.3)


# PORTS
def ports(sheet, en_x, en_b_pad):
    sheet.label("met2", -15.0, sum(TIA_IN_BUS) / 2, "tia_in")
    sheet.label("met3", CF_X + 2.7, CF_Y + CF + 1.0, "tia_fb")
    sheet.label("met2", 27.5, sum(REP_IN_BUS) / 2, "rep_in")
    sheet.label("met3", -(CF_X + 2.7), CF_Y + CF + 1.0, "rep_fb")
    sheet.label("met2", -14.0, sum(TIA_OUT_BUS) / 2, "tia_out")
    sheet.label("met2", 14.5, sum(REP_OUT_BUS) / 2, "rep_out")
    sheet.label("met3", en_x, RES_Y + 8.0, "en")
    sheet.label("met2", (en_b_pad[0] + en_b_pad[2]) / 2, (en_b_pad[1] + en_b_pad[3]) / 2, "en_b")
    sheet.label("met1", 0.0, sum(VDD_BUS) / 2, "vdd")
    sheet.label("met1", 0.0, sum(VSS_BUS) / 2, "vss")
    sheet.label("met2", 0.0, sum(HIGH_LINE) / 2, "high")
    sheet.label("met3", (PDBIAS_TAB[0] + PDBIAS_TAB[2]) / 2, (PDBIAS_TAB[1] + PDBIAS_TAB[3]) / 2, "pdbias")


# CURRENT PATHS
def current_paths(copy):
    """Cut arrays that carry a branch's DC current, for the wiring report.

    Each entry names the cut layer, the box in which its cuts are counted, the branch (one unit of
    the matched rows, or the whole copy through its load) and the share of that branch's current
    that passes. The unit drawn first for the copy stands for all of them. An input drain meets its
    cascode's sources on met1, so that current crosses no cut and has no entry.
    """
    centre = CENTRES[UNITS.index(copy)]
    first = centre - COLUMN
    out_bus = TIA_OUT_BUS if copy == "A" else REP_OUT_BUS
    top_bus = MAIN_TOP_BUS if copy == "A" else REP_TOP_BUS
    load_x = -(RES_GAP / 2 + LOAD_W / 2) if copy == "A" else RES_GAP / 2 + LOAD_W / 2
    load_box = (load_x - LOAD_W / 2, load_x + LOAD_W / 2)
    gain_trunk = side(copy, (-3.4, 0, -1.4, 0))
    top_trunk = side(copy, (-2.4, 0, -0.4, 0))

    def column(x, y0, y1):
        return (x - 0.2, y0, x + 0.2, y1)

    # The short carries the whole input current in the low mode and the degeneration at most all of it in the
    # high mode. The sink takes under half of the load current, as its reference tracks the load.
    row = high_rows()
    source_bus = MAIN_S_BUS if copy == "A" else REP_S_BUS
    short = [row["short_first"] + COLUMN * index for index in range(SHORT_FINGERS + 1)]
    sink = [row["sink_first"] + pitch(SINK_L) * index for index in range(SINK_FINGERS + 1)]
    if copy == "B":
        short = [-x for x in short]
        sink = [-x for x in sink]
    short_bar = (min(short) - 0.2, row["short_bar"][0], max(short) + 0.2, row["short_bar"][1])
    reach = (min(short[1], -short[-2]), max(short[1], -short[-2]))
    strap_at_bus = (max(min(short), -CENTRES[-2] - 0.64), source_bus[0], min(max(short), CENTRES[-2] + 0.64), source_bus[1])
    deg_x = row["deg_x"][0] * (1 if copy == "A" else -1)
    deg_top = (deg_x - DEG_W / 2, row["res_y"] + DEG_L - 0.08, deg_x + DEG_W / 2, row["res_y"] + DEG_L + HEAD)
    at_bar, at_bus = riser_landings(copy)
    high = [
        ("input source to source bus", "via", column(first, *source_bus), "unit", 0.5),
        ("source bus to its strap", "via2", strap_at_bus, "copy", 1.0),
        ("short drain contacts, one column", "mcon", column(short[1], row["short_y"], row["short_y"] + SHORT_W), "copy", 1 / (SHORT_FINGERS / 2)),
        ("short drain to its bar, one column", "via", column(short[1], *row["short_bar"]), "copy", 1 / (SHORT_FINGERS / 2)),
        ("short bar to the strap", "via2", short_bar, "copy", 1.0),
        ("short source contacts, one column", "mcon", column(short[0], row["short_y"], row["short_y"] + SHORT_W), "copy", 0.5 / (SHORT_FINGERS / 2)),
        ("degeneration top head, one of two", "mcon", deg_top, "copy", 0.5),
        ("degeneration head to the strap", "via2", deg_top, "copy", 0.5),
        ("sink drain contacts, one column", "mcon", column(sink[1], row["sink_y"], row["sink_y"] + SINK_W), "copy", 0.5 / (SINK_FINGERS / 2)),
        ("sink drain to its bar, one column", "via", column(sink[1], *row["drain_bar"]), "copy", 0.5 / (SINK_FINGERS / 2)),
        ("sink bar to the cascode-node riser", "via2", at_bar, "copy", 0.5),
        ("cascode-node riser, met3 to met4", "via3", at_bar, "copy", 0.5),
        ("cascode-node bus to its riser", "via2", at_bus, "copy", 0.5),
        ("cascode-node riser at its bus, met3 to met4", "via3", at_bus, "copy", 0.5),
    ]

    return high + [
        ("input drain contacts", "mcon", column(centre, IN_Y, IN_Y + NMOS_W), "unit", 1.0),
        ("input source contacts", "mcon", column(first, IN_Y, IN_Y + NMOS_W), "unit", 0.5),
        ("cascode source contacts", "mcon", column(first, CAS_Y, CAS_Y + NMOS_W), "unit", 0.5),
        ("cascode drain contacts", "mcon", column(centre, CAS_Y, CAS_Y + NMOS_W), "unit", 1.0),
        ("cascode drain to output bus", "via", column(centre, *out_bus), "unit", 1.0),
        ("output bus to gain-node trunk", "via2", (gain_trunk[0], out_bus[0], gain_trunk[2], out_bus[1]), "copy", 1.0),
        ("gain-node trunk, met2 to met3", "via2", (gain_trunk[0], RES_Y - 1.9, gain_trunk[2], RES_Y - 0.3), "copy", 1.0),
        ("gain-node trunk, met1 to met2", "via", (gain_trunk[0], RES_Y - 1.9, gain_trunk[2], RES_Y - 0.3), "copy", 1.0),
        ("load bottom head", "mcon", (load_box[0], RES_Y - HEAD, load_box[1], RES_Y + 0.08), "copy", 1.0),
        ("load top head", "mcon", (load_box[0], RES_Y + LOAD_L - 0.08, load_box[1], RES_Y + LOAD_L + HEAD), "copy", 1.0),
        ("load top trunk, met1 to met2", "via", (top_trunk[0], RES_Y + LOAD_L - 0.1, top_trunk[2], RES_Y + LOAD_L + 1.7), "copy", 1.0),
        ("load top trunk, met2 to met3", "via2", (top_trunk[0], RES_Y + LOAD_L - 0.1, top_trunk[2], RES_Y + LOAD_L + 1.7), "copy", 1.0),
        ("header bus to load top trunk", "via2", (top_trunk[0], top_bus[0], top_trunk[2], top_bus[1]), "copy", 1.0),
        ("header drain to header bus", "via", column(centre, *top_bus), "unit", 1.0),
        ("header drain contacts", "mcon", column(centre, HEAD_Y, HEAD_Y + PMOS_W), "unit", 1.0),
        ("header source contacts", "mcon", column(first, HEAD_Y, HEAD_Y + PMOS_W), "unit", 0.5),
    ]


def build():
    sheet = Sheet("tia_pair")
    nmos_block(sheet)
    tia_resistors(sheet)
    gain_step(sheet)
    strips = bias_resistors(sheet)
    pmos_block(sheet)
    en_x, en_b_pad = shared(sheet, strips)
    release(sheet, en_x)
    guards(sheet)
    lift_switch(sheet, high_mode(sheet), strips)
    capacitors(sheet)
    ports(sheet, en_x, en_b_pad)
    return sheet.cell


def main():
    cell = build()
    library = gdstk.Library()
    library.add(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
