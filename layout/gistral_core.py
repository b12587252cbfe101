#!/usr/bin/env python3
"""Gistral core layout."""

import pathlib
import sys

import klayout.db as db

# Layers, GDS layer and datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# Rule values from the kit's DRC deck, in um
GRID = 0.005
CONTACT = 0.17          # licon and mcon
VIA = 0.15              # via1
VIA2 = 0.20
GATE_TO_CONTACT = 0.055
DIFF_BEYOND_GATE = 0.29  # 0.06 enclosure past a contact placed 0.06 from the gate
POLY_ENDCAP = 0.13
BAR_GAP = 0.2
HEAD = 2.0               # res_high_po contact, 0.19 by 2.0 um
IMPLANT_MARGIN = 0.125
NWELL_MARGIN = 0.18


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One cell and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, x1=None, y1=None, x2=None, y2=None):
        label = self.layout.layer(*LABELS[layer])
        self.cell.shapes(label).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if x1 is not None:
            pin = self.layout.layer(*PINS[layer])
            self.cell.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    # Cut arrays
    def cuts(self, layer, size, space, x1, y1, x2, y2, margin_x, margin_y):
        """Fill a box with square cuts, keeping a margin inside it."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin_x + space) / pitch + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * margin_y + space) / pitch + 1e-6))
        left = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space

    def via1(self, x1, y1, x2, y2):
        """Via1 cuts in a box, with met1 and met2 over them."""
        self.cuts("via", VIA, 0.17, x1, y1, x2, y2, 0.055, 0.085)
        self.box("met1", x1, y1, x2, y2)
        self.box("met2", x1, y1, x2, y2)

    def via2(self, x1, y1, x2, y2):
        """Via2 cuts in a box, with met2 and met3 over them."""
        self.cuts("via2", VIA2, 0.20, x1, y1, x2, y2, 0.085, 0.085)
        self.box("met2", x1, y1, x2, y2)
        self.box("met3", x1, y1, x2, y2)

    def li_to_met1(self, x1, y1, x2, y2):
        """A li strip tied to met1 through mcons along its length."""
        self.box("li", x1, y1, x2, y2)
        self.cuts("mcon", CONTACT, 0.19, x1, y1, x2, y2, 0.0, 0.06)
        self.box("met1", x1 - 0.03, y1, x2 + 0.03, y2)


class Finger:
    """Where a MOS finger's diffusion strips lie, for wiring after the device is drawn."""

    def __init__(self, strips, gates):
        self.strips = strips    # x centre of every source and drain strip, left to right
        self.gates = gates      # (x1, x2) of every gate


def mos(canvas, kind, x0, y0, width, length, fingers, bar="bottom", overhang=0.8):
    """A multi-finger MOS with vertical gates joined by a poly bar above or below the diffusion.

    The bar carries licons and li along its whole length, so source and drain met1 strips can
    cross it, and it overhangs the diffusion at both ends for the gate's met1 pads. Strip 0 is a
    source, and the strips alternate source and drain. Returns the strip positions and the li
    bar's extent.
    """
    pitch = length + DIFF_BEYOND_GATE
    span = fingers * pitch + DIFF_BEYOND_GATE
    canvas.box("diff", x0, y0, x0 + span, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x0 + span + IMPLANT_MARGIN,
               y0 + width + IMPLANT_MARGIN)

    # Gates and their bar
    gates = []
    for finger in range(fingers):
        left = x0 + DIFF_BEYOND_GATE + finger * pitch
        gates.append((left, left + length))
    # Keep the bar's li 0.17 um from the source and drain li
    if bar == "bottom":
        bar_y1, bar_y2 = y0 - BAR_GAP - 0.33, y0 - BAR_GAP
        for left, right in gates:
            canvas.box("poly", left, bar_y2, right, y0 + width + POLY_ENDCAP)
    else:
        bar_y1, bar_y2 = y0 + width + BAR_GAP, y0 + width + BAR_GAP + 0.33
        for left, right in gates:
            canvas.box("poly", left, y0 - POLY_ENDCAP, right, bar_y1)
    bar_x1, bar_x2 = x0 - overhang, x0 + span + overhang
    canvas.box("poly", bar_x1, bar_y1, bar_x2, bar_y2)
    canvas.box("npc", bar_x1 - 0.1, bar_y1 - 0.1, bar_x2 + 0.1, bar_y2 + 0.1)
    canvas.cuts("licon", CONTACT, 0.17, bar_x1, bar_y1, bar_x2, bar_y2, 0.08, 0.08)
    canvas.box("li", bar_x1, bar_y1, bar_x2, bar_y2)

    # Source and drain contacts
    strips = []
    for index in range(fingers + 1):
        centre = x0 + DIFF_BEYOND_GATE / 2 + index * pitch
        strips.append(centre)
        _, bottom, _, top = canvas.cuts("licon", CONTACT, 0.17, centre - 0.085, y0, centre + 0.085, y0 + width,
                                        0.0, 0.06)
        canvas.box("li", centre - 0.085, bottom - 0.08, centre + 0.085, top + 0.08)
        _, bottom, _, top = canvas.cuts("mcon", CONTACT, 0.19, centre - 0.085, bottom, centre + 0.085, top, 0.0, 0.0)
        strip(canvas, centre, bottom - 0.06, top + 0.06)
    return Finger(strips, gates), (bar_x1, bar_y1, bar_x2, bar_y2)


def strip(canvas, x, y1, y2):
    """A met1 strip 0.26 um wide over a source or drain, wide enough for a via1 anywhere along it."""
    canvas.box("met1", x - 0.13, y1, x + 0.13, y2)


def resistor(canvas, x, y0, body, width=0.69):
    """One res_high_po strip, centred on x, body from y0 up, a 2 um contact head at each end.

    Returns the met1 boxes of the bottom and top heads. The marker layers (rpm, psdm, npc) are
    left to the caller, which draws them once over a whole array.
    """
    half = width / 2
    canvas.box("polyres", x - half, y0, x + half, y0 + body)
    canvas.box("poly", x - half, y0 - HEAD - 0.08, x + half, y0 + body + HEAD + 0.08)
    heads = []
    for low, high in ((y0 - HEAD, y0), (y0 + body, y0 + body + HEAD)):
        canvas.box("licon", x - 0.095, low, x + 0.095, high)
        canvas.box("li", x - half, low - 0.08, x + half, high + 0.08)
        canvas.cuts("mcon", CONTACT, 0.19, x - half, low, x + half, high, 0.08, 0.04)
        canvas.box("met1", x - half + 0.05, low - 0.055, x + half - 0.05, high + 0.05)
        heads.append((x - half + 0.05, low - 0.055, x + half - 0.05, high + 0.05))
    return heads


def resistor_markers(canvas, x1, y1, x2, y2):
    """Marker layers over a resistor array, given the extent of its poly."""
    canvas.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    canvas.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    canvas.box("rpm", x1 - 0.29, y1 - 0.2, x2 + 0.29, y2 + 0.2)


def tap(canvas, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tap, licons and li along it, met1 over it."""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x1 - IMPLANT_MARGIN, y1 - IMPLANT_MARGIN, x2 + IMPLANT_MARGIN, y2 + IMPLANT_MARGIN)
    horizontal = x2 - x1 > y2 - y1
    if horizontal:
        canvas.cuts("licon", CONTACT, 0.17, x1, y1, x2, y2, 0.12, 0.12)
        canvas.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        canvas.cuts("mcon", CONTACT, 0.19, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04, 0.06, 0.0)
        canvas.box("met1", x1, y1, x2, y2)
    else:
        canvas.cuts("licon", CONTACT, 0.17, x1, y1, x2, y2, 0.12, 0.12)
        canvas.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        canvas.cuts("mcon", CONTACT, 0.19, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04, 0.0, 0.06)
        canvas.box("met1", x1, y1, x2, y2)


def write(layout, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"layout: wrote {path}")


# PMOS rows
PMOS_ORDER = ["dummy", "1", "2", "A", "B", "3", "4", "4", "3", "B", "A", "2", "1", "dummy"]
PMOS_FINGERS = 6
PMOS_FINGER_W = 40.0
PMOS_PITCH = 9.6
UNIT_L = 0.75
CASCODE_L = 1.0
TRUNK = 0.4             # met2 trunk width
TRUNK_PITCH = 0.8
LEG_DRAIN = {"1": "p1", "2": "p2", "3": "p3", "4": "p4", "A": "pa", "B": "pb"}
LEG_OUTPUT = {"1": "IOUT1", "2": "IOUT2", "3": "IOUT3", "4": "IOUT4", "A": "NG", "B": "PG"}
TAP_W = 0.41


def gate_pads(canvas, finger, bar, span_left, span_right, trunk_net, gap=0.3):
    """Met1 pads on both overhangs of a gate bar, each with a via1 up to the met2 trunk over the bar."""
    bar_x1, bar_y1, bar_x2, bar_y2 = bar
    pads = []
    for x1, x2 in ((bar_x1, span_left - 0.2), (span_right + 0.2, bar_x2)):
        canvas.li_to_met1(x1, bar_y1, x2, bar_y2)
        pads.append((x1, x2))
        if trunk_net:
            canvas.cuts("via", VIA, 0.17, x1, bar_y1, x2, bar_y2, 0.055, 0.085)
    return pads


def pmos_rows(canvas, x0, y0):
    """Unit row and cascode row of the six PMOS legs, in one n-well with a tap ring."""
    unit_span = PMOS_FINGERS * (UNIT_L + DIFF_BEYOND_GATE) + DIFF_BEYOND_GATE
    cascode_span = PMOS_FINGERS * (CASCODE_L + DIFF_BEYOND_GATE) + DIFF_BEYOND_GATE
    columns = len(PMOS_ORDER)
    left = x0 + 3.0
    right = left + columns * PMOS_PITCH

    # Set the heights, bottom up
    tap_bottom = y0 + 0.6
    unit_y = tap_bottom + TAP_W + 1.2
    middle = [unit_y + PMOS_FINGER_W + 0.8 + TRUNK_PITCH * k for k in range(6)]
    cascode_y = middle[-1] + TRUNK + 0.8
    pc_bar_y = cascode_y + PMOS_FINGER_W + BAR_GAP
    upper = [pc_bar_y + 0.33 + 0.8 + TRUNK_PITCH * k for k in range(6)]
    tap_top = upper[-1] + TRUNK + 1.0
    middle_net = dict(zip(["p1", "p2", "pa", "pb", "p3", "p4"], middle))
    upper_net = dict(zip(["IOUT1", "IOUT2", "NG", "PG", "IOUT3", "IOUT4"], upper))

    # Draw every column
    unit_bar = cascode_bar = None
    for column, leg in enumerate(PMOS_ORDER):
        centre = left + (column + 0.5) * PMOS_PITCH
        half_overhang_unit = (PMOS_PITCH - unit_span) / 2 - 0.15
        half_overhang_cascode = (PMOS_PITCH - cascode_span) / 2 - 0.15
        ux = centre - unit_span / 2
        cx = centre - cascode_span / 2
        unit, unit_bar = mos(canvas, "p", ux, unit_y, PMOS_FINGER_W, UNIT_L, PMOS_FINGERS, "bottom",
                             half_overhang_unit)
        cascode, cascode_bar = mos(canvas, "p", cx, cascode_y, PMOS_FINGER_W, CASCODE_L, PMOS_FINGERS, "top",
                                   half_overhang_cascode)
        if leg == "dummy":
            # Tie the dummy's gates, sources and drains to VDD at both taps
            for x in unit.strips:
                strip(canvas, x, tap_bottom, unit_y + 1)
            for x in cascode.strips:
                strip(canvas, x, cascode_y + PMOS_FINGER_W - 1, tap_top + TAP_W)
            for x1, x2 in gate_pads(canvas, unit, unit_bar, ux, ux + unit_span, None):
                canvas.box("met1", x1 - 0.03, tap_bottom, x2 + 0.03, unit_bar[3])
            for x1, x2 in gate_pads(canvas, cascode, cascode_bar, cx, cx + cascode_span, None):
                canvas.box("met1", x1 - 0.03, cascode_bar[1], x2 + 0.03, tap_top + TAP_W)
            continue
        gate_pads(canvas, unit, unit_bar, ux, ux + unit_span, "PG")
        gate_pads(canvas, cascode, cascode_bar, cx, cx + cascode_span, "PC")

        # Join the unit drains and cascode sources at the leg's own middle trunk
        trunk = middle_net[LEG_DRAIN[leg]]
        for index, x in enumerate(unit.strips):
            if index % 2:
                strip(canvas, x, unit_y + 1, trunk + TRUNK)
            else:
                strip(canvas, x, tap_bottom, unit_y + 1)
        for index, x in enumerate(cascode.strips):
            if index % 2 == 0:
                strip(canvas, x, trunk, cascode_y + 1)
        low = min(unit.strips[1], cascode.strips[0]) - 0.13
        high = max(unit.strips[-2], cascode.strips[-1]) + 0.13
        canvas.via1(low, trunk, high, trunk + TRUNK)

        # Take the cascode drains up to the leg's output trunk
        trunk = upper_net[LEG_OUTPUT[leg]]
        for index, x in enumerate(cascode.strips):
            if index % 2:
                strip(canvas, x, cascode_y + PMOS_FINGER_W - 1, trunk + TRUNK)
        canvas.via1(cascode.strips[1] - 0.13, trunk, cascode.strips[-2] + 0.13, trunk + TRUNK)

    # Run the trunks along the rows, PG past both ends to the met3 links
    ports = {}
    for net, y in list(middle_net.items()) + list(upper_net.items()):
        canvas.box("met2", left, y, right, y + TRUNK)
    canvas.box("met2", left - 1.6, unit_bar[1], right + 1.1, unit_bar[3])
    canvas.box("met2", left - 1.6, upper_net["PG"], right + 1.1, upper_net["PG"] + TRUNK)
    canvas.box("met2", left, cascode_bar[1], right + 2.0, cascode_bar[3])
    for bar in (unit_bar, cascode_bar):
        canvas.box("npc", left, bar[1] - 0.1, right, bar[3] + 0.1)
    ports["PC"] = ("met2", right + 1.5, cascode_bar[1], right + 2.0, cascode_bar[3])

    # Join the two PG trunks with met3 at both ends
    for x in (left - 1.6, right + 0.6):
        canvas.via2(x, unit_bar[1] - 0.02, x + 0.5, unit_bar[3] + 0.02)
        canvas.via2(x, upper_net["PG"], x + 0.5, upper_net["PG"] + TRUNK)
        canvas.box("met3", x, unit_bar[1] - 0.02, x + 0.5, upper_net["PG"] + TRUNK)

    # Ring the well with taps
    ring_left, ring_right = x0 + 0.6, right + 2.6
    tap(canvas, "n", ring_left, tap_bottom, ring_right, tap_bottom + TAP_W)
    tap(canvas, "n", ring_left, tap_top, ring_right, tap_top + TAP_W)
    tap(canvas, "n", ring_left, tap_bottom + TAP_W + 0.3, ring_left + TAP_W, tap_top - 0.3)
    tap(canvas, "n", ring_right - TAP_W, tap_bottom + TAP_W + 0.3, ring_right, tap_top - 0.3)
    for x in (ring_left, ring_right - TAP_W):
        canvas.box("met1", x, tap_bottom, x + TAP_W, tap_top + TAP_W)
        canvas.box("nsdm", x - IMPLANT_MARGIN, tap_bottom, x + TAP_W + IMPLANT_MARGIN, tap_top + TAP_W)

    # Tap the well between columns, strapped to the ring on met3, since no p-diffusion may lie
    # 15 um or more from an n-tap
    for column in range(1, columns):
        x = left + column * PMOS_PITCH - TAP_W / 2
        for y in (unit_y, cascode_y):
            tap(canvas, "n", x, y, x + TAP_W, y + PMOS_FINGER_W)
            canvas.via1(x, y + PMOS_FINGER_W / 2 - 0.2, x + TAP_W, y + PMOS_FINGER_W / 2 + 0.2)
            canvas.via2(x, y + PMOS_FINGER_W / 2 - 0.2, x + TAP_W, y + PMOS_FINGER_W / 2 + 0.2)
        for y in (tap_bottom, tap_top):
            canvas.via1(x, y, x + TAP_W, y + TAP_W)
            canvas.via2(x, y, x + TAP_W, y + TAP_W)
        canvas.box("met3", x, tap_bottom, x + TAP_W, tap_top + TAP_W)
    canvas.box("nwell", ring_left - NWELL_MARGIN, tap_bottom - NWELL_MARGIN, ring_right + NWELL_MARGIN,
               tap_top + TAP_W + NWELL_MARGIN)

    # Bring the outputs and NG out on met2
    for net in ("IOUT1", "IOUT2", "IOUT3", "IOUT4", "NG"):
        y = upper_net[net]
        canvas.box("met2", left, y, ring_right + 1.0, y + TRUNK)
        ports[net] = ("met2", ring_right + 0.5, y, ring_right + 1.0, y + TRUNK)
    ports["PG"] = ("met3", left - 1.6, unit_bar[1] - 0.02, left - 1.1, upper_net["PG"] + TRUNK)
    ports["VDD"] = ("met1", ring_left, tap_top, ring_right, tap_top + TAP_W)
    ports["bbox"] = (ring_left - NWELL_MARGIN, tap_bottom - NWELL_MARGIN, ring_right + 1.0,
                     tap_top + TAP_W + NWELL_MARGIN)
    return ports
