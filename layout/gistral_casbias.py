#!/usr/bin/env python3
"""Gistral cascode bias layout."""

from draw import (BAR_GAP, NWELL_MARGIN, TAP_W, Canvas, cell_main, gate_pads, mos, mos_span,
                  pins_and_outline, require, snap, strip, tap_ring)

EDGE = 0.3              # rings and inner metal keep this far inside the outline
RING_GAP = 0.8          # ring to the first diffusion
DEVICE_GAP = 0.8        # diffusion to diffusion in a row
OVERHANG = 0.6
DUMMY_OVERHANG = 0.45
BAR = BAR_GAP + 0.33    # diffusion edge to the far side of the gate bar
CLEAR = 0.35            # gate bar to a ring
TRUNK = 0.4
PIN = 0.5
RISER = 0.4

# Rows left to right: name, W, L, bar side. The bars alternate so that no overhang faces a neighbour's bar.
PMOS_ROW = [("dummy", 40.0, 0.75, "bottom"), ("xpnc", 40.0, 0.75, "top"), ("dummy", 40.0, 0.75, "bottom"),
            ("dummy", 40.0, 1.0, "top"), ("xppc", 40.0, 1.0, "bottom"), ("dummy", 40.0, 1.0, "top")]
NMOS_ROW = [("xnnc", 10.0, 1.0, "bottom"), ("dummy", 10.0, 2.0, "top"), ("xnpc", 10.0, 2.0, "bottom"),
            ("dummy", 10.0, 2.0, "top")]
FINGERS = {"xpnc": 3, "xppc": 3}
XNNB_W, XNNB_L = 0.5, 16.0
XPPT_W, XPPT_L = 0.5, 3.0


def row(canvas, kind, devices, x0, y, rail):
    """A row of devices from x0, with every dummy tied to the rail at height rail. Returns the other devices."""
    placed = {}
    x = x0
    for name, width, length, side in devices:
        fingers = FINGERS.get(name, 1)
        if name == "dummy":
            finger, bar = mos(canvas, kind, x, y, width, length, 1, side, DUMMY_OVERHANG)
            gate_pads(canvas, bar, x, x + mos_span(length), False)
            canvas.box("met1", bar[0] - 0.03, bar[1], bar[2] + 0.03, bar[3])
            for centre in finger.strips:
                strip(canvas, centre, min(bar[1], rail, y + width / 2), max(bar[3], rail, y + width / 2))
        else:
            finger, bar = mos(canvas, kind, x, y, width, length, fingers, side, OVERHANG)
            gate_pads(canvas, bar, x, x + mos_span(length, fingers), True)
            placed[name] = (finger, bar)
        x += mos_span(length, fingers) + DEVICE_GAP
    return placed


def via_stack(canvas, x, y1, y2):
    """Via1 and via2 on a met1 strip centred on x, up to a met3 riser."""
    canvas.via1(x - 0.13, y1, x + 0.13, y2)
    canvas.via2(x - RISER / 2, y1, x + RISER / 2, y2)


def gistral_casbias(canvas):
    """NMOS devices in a substrate ring at the bottom, the PMOS devices in their well above."""
    ring_inner = EDGE + TAP_W
    first = ring_inner + RING_GAP
    pmos_right = first + sum(mos_span(length, FINGERS.get(name, 1)) for name, _, length, _ in PMOS_ROW) \
        + DEVICE_GAP * (len(PMOS_ROW) - 1)
    xnnb_right = first + mos_span(XNNB_L) + OVERHANG
    width = snap(max(pmos_right + RING_GAP, xnnb_right + CLEAR) + TAP_W + EDGE)

    # Set the heights, bottom up
    nmos_y = EDGE + TAP_W + CLEAR + BAR
    xnnb_y = nmos_y + NMOS_ROW[0][1] + BAR + 0.47
    substrate_top = xnnb_y + XNNB_W + BAR + CLEAR + TAP_W
    well_ring = substrate_top + 0.4 + NWELL_MARGIN
    xppt_y = well_ring + TAP_W + CLEAR + BAR
    trunk_y = xppt_y + XPPT_W + CLEAR
    pmos_y = trunk_y + TRUNK + 0.25 + BAR
    well_top = pmos_y + PMOS_ROW[0][1] + BAR + CLEAR + TAP_W
    height = snap(well_top + EDGE)
    pins = {}

    # Rings
    tap_ring(canvas, "p", EDGE, EDGE, width - EDGE, substrate_top)
    tap_ring(canvas, "n", EDGE, well_ring, width - EDGE, well_top)
    canvas.box("nwell", EDGE - NWELL_MARGIN, well_ring - NWELL_MARGIN, width - EDGE + NWELL_MARGIN,
               well_top + NWELL_MARGIN)

    # NMOS row, xnnb above it
    nmos = row(canvas, "n", NMOS_ROW, first, nmos_y, EDGE + TAP_W / 2)
    xnnb, xnnb_bar = mos(canvas, "n", first, xnnb_y, XNNB_W, XNNB_L, 1, "top", OVERHANG)
    gate_pads(canvas, xnnb_bar, first, first + mos_span(XNNB_L), True)
    canvas.box("met2", xnnb_bar[0], xnnb_bar[1], xnnb_bar[2], xnnb_bar[3])
    strip(canvas, xnnb.strips[1], xnnb_y + XNNB_W / 2, substrate_top - TAP_W / 2)

    # xnnc, drain onto its gate bar, source up to xnnb
    xnnc, bar = nmos["xnnc"]
    canvas.box("met2", bar[0], bar[1], bar[2], bar[3])
    strip(canvas, xnnc.strips[0], nmos_y + 1, xnnb_y + XNNB_W / 2)
    strip(canvas, xnnc.strips[1], bar[1], nmos_y + 1)
    canvas.via1(xnnc.strips[1] - 0.13, bar[1], xnnc.strips[1] + 0.13, bar[3])
    nc_x = bar[0]
    canvas.box("met2", nc_x, 0.0, nc_x + PIN, bar[3])
    pins["NC"] = ("met2", nc_x, 0.0, nc_x + PIN, PIN)

    # xnpc, gate out to the bottom edge, source to the ring
    xnpc, bar = nmos["xnpc"]
    canvas.box("met2", bar[0], bar[1], bar[2], bar[3])
    ng_x = bar[0]
    canvas.box("met2", ng_x, 0.0, ng_x + PIN, bar[3])
    pins["NG"] = ("met2", ng_x, 0.0, ng_x + PIN, PIN)
    strip(canvas, xnpc.strips[0], EDGE + TAP_W / 2, nmos_y + 1)
    pc_x = xnpc.strips[1]
    via_stack(canvas, pc_x, nmos_y + NMOS_ROW[2][1] / 2 - 0.3, nmos_y + NMOS_ROW[2][1] / 2 + 0.3)

    # PMOS row
    pmos = row(canvas, "p", PMOS_ROW, first, pmos_y, well_top - TAP_W / 2)
    trunk_top = trunk_y + TRUNK

    # xpnc, sources up to the ring, drains down to the NC trunk, gate out to the right edge on PG
    xpnc, bar = pmos["xpnc"]
    for index, centre in enumerate(xpnc.strips):
        if index % 2:
            strip(canvas, centre, trunk_y, pmos_y + 1)
            canvas.via1(centre - 0.13, trunk_y, centre + 0.13, trunk_top)
        else:
            strip(canvas, centre, pmos_y + 1, well_top - TAP_W / 2)
    canvas.box("met2", nc_x, trunk_y, xpnc.strips[-1] + 0.13, trunk_top)
    pg = (bar[1] - 0.135, bar[3] + 0.135)
    canvas.box("met2", bar[0], pg[0], width, pg[1])
    pins["PG"] = ("met2", width - PIN, pg[0], width, pg[1])

    # xppc, drains onto its gate bar, sources down to px
    xppc, bar = pmos["xppc"]
    for index, centre in enumerate(xppc.strips):
        if index % 2:
            strip(canvas, centre, bar[1], pmos_y + 1)
            canvas.via1(centre - 0.13, bar[1], centre + 0.13, bar[3])
        else:
            strip(canvas, centre, trunk_y, pmos_y + 1)
    canvas.box("met1", xppc.strips[0] - 0.13, trunk_y, xppc.strips[-2] + 0.13, trunk_top)
    pc = (bar[1] - 0.135, bar[3] + 0.135)
    canvas.box("met2", pc_x - RISER / 2, pc[0], width, pc[1])
    pins["PC"] = ("met2", width - PIN, pc[0], width, pc[1])

    # xppt under xppc, drain up to px, source down to the ring
    xppt_x = pc_x - RISER / 2 + OVERHANG
    xppt, xppt_bar = mos(canvas, "p", xppt_x, xppt_y, XPPT_W, XPPT_L, 1, "bottom", OVERHANG)
    gate_pads(canvas, xppt_bar, xppt_x, xppt_x + mos_span(XPPT_L), True)
    canvas.box("met2", pc_x - RISER / 2, xppt_bar[1], xppt_bar[2], xppt_bar[3])
    strip(canvas, xppt.strips[0], well_ring + TAP_W / 2, xppt_y + XPPT_W / 2)
    strip(canvas, xppt.strips[1], xppt_y + XPPT_W / 2, trunk_top)
    require(xppc.strips[0] < xppt.strips[1] < xppc.strips[-2], "xppt's drain must land on px")

    # Risers for PC and NC, with a via2 at every level they join
    xnnc_bar = nmos["xnnc"][1]
    risers = ((pc_x, nmos_y + NMOS_ROW[2][1] / 2 - 0.3, [(xppt_bar[1], xppt_bar[3]), pc]),
              (nc_x + PIN / 2, xnnc_bar[1], [(xnnc_bar[1], xnnc_bar[3]), (xnnb_bar[1], xnnb_bar[3]),
                                             (trunk_y, trunk_top)]))
    for x, bottom, stops in risers:
        canvas.box("met3", x - RISER / 2, bottom, x + RISER / 2, stops[-1][1])
        for low, high in stops:
            canvas.via2(x - RISER / 2, low, x + RISER / 2, high)

    # Supply pins on the left edge
    for net, y in (("VSS", EDGE + 5.0), ("VDD", (well_ring + well_top) / 2)):
        canvas.via1(EDGE, y, EDGE + TAP_W, y + 1.0)
        canvas.box("met2", 0.0, y, EDGE + TAP_W, y + 1.0)
        pins[net] = ("met2", 0.0, y, EDGE + TAP_W, y + 1.0)

    # Label the ports
    pins_and_outline(canvas, pins, width, height)
    return width, height, pins


def main():
    pins = cell_main("gistral_casbias", lambda layout: gistral_casbias(Canvas(layout, "gistral_casbias")))
    for net, (layer, x1, y1, x2, y2) in pins.items():
        print(f"layout: pin {net} on {layer} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")


if __name__ == "__main__":
    main()
