#!/usr/bin/env python3
"""Gistral start-up layout."""

from draw import (CONTACT, DIFF_BEYOND_GATE, IMPLANT_MARGIN, NWELL_MARGIN, TAP_W, Canvas, cell_main, gate_pads, mos,
                  mos_span, pins_and_outline, snap, strip, tap_ring)

# Replica leg, oriented like the mirror's units
# Narrow pfet fingers carry more current for their width (W 6 about 27% more than the unit's W 40 in weak
# inversion, W 12 about 8%), so the replica is drawn in few wide fingers.
REPLICA_W = 24.0
REPLICA_FINGERS = 2
UNIT_L = 0.75
CASCODE_L = 1.0

# Sense diode and its copies
SENSE_W = 0.5
SENSE_L = 2.0
SENSE_HALF = 6          # copies on each side of the diode

# Enable pull-up, eighteen devices folded into rows
PULLUP_W = 0.42
PULLUP_L = 15.0
PULLUP_ROWS = [5, 5, 4, 4]
PULLUP_PITCH = 1.6

# Enable capacitor, W/L 8/8 as two fingers
CAP_FINGERS = 2
CAP_W = 4.0
CAP_L = 8.0

# Injection and pulls: name, width, length, left strip net, right strip net
PULLS = [("nginj", 0.42, 8.0, "NG", "VDD"), ("pgpull", 0.42, 9.0, "VSS", "PG"), ("pcpull", 0.7, 8.0, "PC", "VSS")]
PULL_GAP = 1.6

RING_X = 0.3
TRUNK = 0.4
TRACK = 0.8
PIN = 0.5


def stack(canvas, x, y):
    """Via1 and via2 on one 0.4 um square, from a met1 strip to a met3 riser."""
    canvas.via1(x - 0.13, y, x + 0.13, y + TRUNK)
    canvas.via2(x - 0.2, y, x + 0.2, y + TRUNK)


def riser(canvas, x, y1, y2):
    canvas.box("met3", x - 0.2, y1, x + 0.2, y2)


def tie_to_bar(canvas, x, bar):
    """A met1 strip across a gate bar, contacted to the bar's li."""
    _, y1, _, y2 = bar
    middle = (y1 + y2) / 2
    canvas.box("mcon", x - CONTACT / 2, middle - CONTACT / 2, x + CONTACT / 2, middle + CONTACT / 2)
    strip(canvas, x, y1 - 0.015, y2 + 0.015)


def gate_vias(canvas, bar, left, right):
    """Gate pads at both ends of a bar, each with via1 and a met2 cover."""
    pads = gate_pads(canvas, bar, left, right, True)
    for x1, x2 in pads:
        canvas.box("met2", x1, bar[1], x2, bar[3])
    return pads


def gistral_startup(canvas):
    """NMOS row in a p-tap ring at the bottom, the PMOS in one n-well above it."""
    pins = {}
    pullup_x = RING_X + TAP_W + 0.45 + 0.7
    pullup_span = mos_span(PULLUP_L, max(PULLUP_ROWS))
    width = snap(pullup_x + pullup_span + 0.7 + 0.45 + TAP_W + RING_X)
    enable_x = pullup_x + DIFF_BEYOND_GATE / 2

    # Set the heights of the NMOS region, bottom up
    ptap_bottom = 0.125
    nmos_y = ptap_bottom + TAP_W + 1.06
    enable_y = nmos_y + 1.4
    sense_y = enable_y + TRACK
    ptap_top = sense_y + TRUNK + 0.5 + TAP_W

    # Draw the injection and the pulls on one gate net
    x = enable_x + 1.5
    landings = {}
    pull_bars = []
    for _, pull_w, pull_l, left_net, right_net in PULLS:
        finger, bar = mos(canvas, "n", x, nmos_y, pull_w, pull_l, 1, "bottom", 0.6)
        gate_vias(canvas, bar, x, x + mos_span(pull_l))
        pull_bars.append(bar)
        for strip_x, net in zip(finger.strips, (left_net, right_net)):
            if net == "VSS":
                strip(canvas, strip_x, ptap_bottom, nmos_y + 0.4)
            else:
                strip(canvas, strip_x, nmos_y + 0.1, sense_y + TRUNK)
                landings[net] = strip_x
        x += mos_span(pull_l) + PULL_GAP
    _, bar_y1, _, bar_y2 = pull_bars[0]
    canvas.box("met2", pull_bars[0][0], bar_y1, pull_bars[-1][2], bar_y2)
    canvas.box("npc", pull_bars[0][0] - 0.1, bar_y1 - 0.1, pull_bars[-1][2] + 0.1, bar_y2 + 0.1)
    canvas.box("met2", pull_bars[0][0], bar_y1, pull_bars[0][0] + 0.4, enable_y + TRUNK)

    # Draw the sense row: dummy, six copies, the diode, six copies, dummy
    segments = [("dummy", 1), ("copies", SENSE_HALF), ("diode", 1), ("copies", SENSE_HALF), ("dummy", 1)]
    row_x1 = x
    bars = []
    for number, (kind, fingers) in enumerate(segments):
        span = mos_span(SENSE_L, fingers)
        if kind == "dummy":
            # Tie a dummy's gate, source and drain to VSS, so that LVS drops it
            finger, bar = mos(canvas, "n", x, nmos_y, SENSE_W, SENSE_L, 1, "top", 0.2)
            for strip_x in finger.strips:
                strip(canvas, strip_x, ptap_bottom, nmos_y + 0.4)
            tie_to_bar(canvas, finger.strips[0], bar)
            strip(canvas, finger.strips[0], nmos_y + 0.1, bar[3] + 0.015)
            x += span + 0.6
            continue
        finger, bar = mos(canvas, "n", x, nmos_y, SENSE_W, SENSE_L, fingers, "bottom", 0.3)
        bars.append(bar)
        for index, strip_x in enumerate(finger.strips):
            if index % 2 == 0:
                strip(canvas, strip_x, ptap_bottom, nmos_y + 0.4)
            elif kind == "copies":
                strip(canvas, strip_x, nmos_y + 0.1, enable_y + TRUNK)
                canvas.via1(strip_x - 0.13, enable_y, strip_x + 0.13, enable_y + TRUNK)
                last_drain = strip_x
            else:
                tie_to_bar(canvas, strip_x, bar)
                strip(canvas, strip_x, bar[1], sense_y + TRUNK)
                landings["sense"] = strip_x
        x += span + (0.6 if segments[number + 1][0] == "dummy" else 0.8)
    row_x2 = x - 0.6

    # Join the three gate bars in poly, under one NPC band, and merge the row's implant
    canvas.box("poly", bars[0][0], bar_y1, bars[-1][2], bar_y2)
    canvas.box("npc", bars[0][0] - 0.1, bar_y1 - 0.1, bars[-1][2] + 0.1, bar_y2 + 0.1)
    canvas.box("nsdm", row_x1 - IMPLANT_MARGIN, nmos_y - IMPLANT_MARGIN, row_x2 + IMPLANT_MARGIN,
               nmos_y + SENSE_W + IMPLANT_MARGIN)

    # Run enable along the row, and lift PG, PC, NG and sense to met3
    canvas.box("met2", enable_x - 0.2, enable_y, last_drain + 0.13, enable_y + TRUNK)
    canvas.via2(enable_x - 0.2, enable_y, enable_x + 0.2, enable_y + TRUNK)
    for net in ("PG", "PC", "NG", "sense"):
        stack(canvas, landings[net], sense_y)

    # Ring the NMOS with substrate taps, the bottom side down to the edge as the VSS pin
    tap_ring(canvas, "p", RING_X, ptap_bottom, width - RING_X, ptap_top)
    canvas.box("met1", RING_X, 0.0, width - RING_X, ptap_bottom + TAP_W)
    pins["VSS"] = ("met1", RING_X, 0.0, width - RING_X, ptap_bottom + TAP_W)

    # Set the heights of the n-well, bottom up
    ntap_bottom = ptap_top + 0.7
    rows = [ntap_bottom + TAP_W + 1.2 + PULLUP_PITCH * k for k in range(len(PULLUP_ROWS))]
    replica_sense_y = rows[-1] + 0.45 + 0.2
    rp_y = replica_sense_y + TRACK
    band_y = rp_y + TRUNK + 0.6
    replica_finger_w = REPLICA_W / REPLICA_FINGERS
    bar_top = band_y + max(replica_finger_w, CAP_W) + 0.53
    ntap_top = bar_top + 0.67 + TAP_W
    height = snap(ntap_top + NWELL_MARGIN + 0.12)

    # Draw the pull-up rows, joined end to end from VDD to enable
    ends = []
    for y, count in zip(rows, PULLUP_ROWS):
        finger, bar = mos(canvas, "p", pullup_x, y, PULLUP_W, PULLUP_L, count, "bottom", 0.7)
        gate_vias(canvas, bar, pullup_x, pullup_x + mos_span(PULLUP_L, count))
        for strip_x in finger.strips:
            strip(canvas, strip_x, y, y + 0.45)
        ends.append((finger.strips[0], finger.strips[-1]))
    strip(canvas, ends[0][0], ntap_bottom, rows[0] + 0.45)
    for row in range(len(rows) - 1):
        side = 1 if row % 2 == 0 else 0
        strip(canvas, ends[row][side], rows[row], rows[row + 1] + 0.45)
    stack(canvas, enable_x, rows[-1] + 0.05)

    # Tie the pull-up gates to the substrate ring
    strap_x = pullup_x - 0.7
    canvas.box("met2", strap_x, ptap_top - TAP_W, strap_x + 0.4, rows[-1] - 0.2)
    canvas.via1(strap_x, ptap_top - TAP_W, strap_x + 0.4, ptap_top)

    # Draw the enable capacitor, its gate on the enable riser
    cap_x = enable_x + 0.5
    finger, bar = mos(canvas, "p", cap_x, band_y, CAP_W, CAP_L, CAP_FINGERS, "bottom", 0.8)
    gate_vias(canvas, bar, cap_x, cap_x + mos_span(CAP_L, CAP_FINGERS))
    canvas.box("met2", enable_x - 0.2, bar[1] - 0.45, enable_x + 0.2, bar[3])
    canvas.via2(enable_x - 0.2, bar[1] - 0.45, enable_x + 0.2, bar[1] - 0.05)
    for strip_x in finger.strips:
        strip(canvas, strip_x, band_y + CAP_W - 1.0, ntap_top)
    riser(canvas, enable_x, enable_y, bar[1] - 0.05)

    # Draw the replica unit and cascode side by side, the cascode's first drain right above the diode
    # The cascode's drains are its outer strips, so that sense keeps the junction to the VDD well that the netlist
    # gives it (ad 6.96, pd 48.58). That junction lifts sense during a fast ramp. With a drain strip shared
    # between two fingers, the power-up peak at ff, 0 C, 1.98 V, res high was 5.2 times the final current.
    unit_span = mos_span(UNIT_L, REPLICA_FINGERS)
    cascode_span = mos_span(CASCODE_L, REPLICA_FINGERS)
    cascode_x = landings["sense"] - DIFF_BEYOND_GATE / 2
    unit_x = cascode_x - 3.2 - unit_span
    unit, unit_bar = mos(canvas, "p", unit_x, band_y, replica_finger_w, UNIT_L, REPLICA_FINGERS, "top", 0.8)
    cascode, cascode_bar = mos(canvas, "p", cascode_x, band_y, replica_finger_w, CASCODE_L, REPLICA_FINGERS, "top",
                               0.8)
    gate_vias(canvas, unit_bar, unit_x, unit_x + unit_span)
    gate_vias(canvas, cascode_bar, cascode_x, cascode_x + cascode_span)

    # Join unit drains and cascode sources on rp, cascode drains on sense
    for strip_x in unit.strips[0::2]:
        strip(canvas, strip_x, band_y + replica_finger_w - 0.5, ntap_top)
    rp_strips = unit.strips[1::2] + cascode.strips[1::2]
    sense_strips = cascode.strips[0::2]
    for strips, trunk in ((rp_strips, rp_y), (sense_strips, replica_sense_y)):
        for strip_x in strips:
            strip(canvas, strip_x, trunk, band_y + 0.5)
            canvas.via1(strip_x - 0.13, trunk, strip_x + 0.13, trunk + TRUNK)
        canvas.box("met2", min(strips) - 0.2, trunk, max(strips) + 0.2, trunk + TRUNK)
    canvas.via2(landings["sense"] - 0.2, replica_sense_y, landings["sense"] + 0.2, replica_sense_y + TRUNK)
    riser(canvas, landings["sense"], sense_y, replica_sense_y + TRUNK)

    # Run PG and PC across the band on met3 to stubs beside the replica's gate pads
    # PC takes the lower track, since its riser stands under the PG track.
    stubs = {"PG": unit_x + unit_span + 0.5, "PC": cascode_x - 0.5}
    for net, track_y in (("PC", band_y + 1.0), ("PG", band_y + 2.0)):
        x = stubs[net]
        canvas.box("met2", x - PIN / 2, min(track_y, unit_bar[1]), x + PIN / 2, height)
        canvas.via2(x - 0.2, track_y, x + 0.2, track_y + TRUNK)
        riser(canvas, landings[net], sense_y, track_y + TRUNK)
        canvas.box("met3", landings[net] - 0.2, track_y, x + 0.2, track_y + TRUNK)
        pins[net] = ("met2", x - PIN / 2, height - PIN, x + PIN / 2, height)

    # Take NG straight up to its pin
    x = landings["NG"]
    canvas.box("met2", x - PIN / 2, bar_top + 0.3, x + PIN / 2, height)
    canvas.via2(x - 0.2, bar_top + 0.3, x + 0.2, bar_top + 0.7)
    riser(canvas, x, sense_y, bar_top + 0.7)
    pins["NG"] = ("met2", x - PIN / 2, height - PIN, x + PIN / 2, height)

    # Ring the n-well with taps, and bring VDD to the left edge
    tap_ring(canvas, "n", RING_X, ntap_bottom, width - RING_X, ntap_top)
    canvas.box("nwell", RING_X - NWELL_MARGIN, ntap_bottom - NWELL_MARGIN, width - RING_X + NWELL_MARGIN,
               ntap_top + NWELL_MARGIN)
    vdd_y = band_y + 1.0
    canvas.via1(RING_X, vdd_y, RING_X + TAP_W, vdd_y + 1.0)
    canvas.box("met2", 0.0, vdd_y, RING_X + TAP_W, vdd_y + 1.0)
    pins["VDD"] = ("met2", 0.0, vdd_y, RING_X + TAP_W, vdd_y + 1.0)

    # Feed the injection's drain from the n-well ring
    vdd_x = landings["VDD"]
    canvas.via1(vdd_x - 0.13, sense_y, vdd_x + 0.13, sense_y + TRUNK)
    canvas.box("met2", vdd_x - 0.2, sense_y, vdd_x + 0.2, ntap_bottom + TAP_W)
    canvas.via1(vdd_x - 0.2, ntap_bottom, vdd_x + 0.2, ntap_bottom + TAP_W)

    # Label the pins and mark the outline
    pins_and_outline(canvas, pins, width, height)
    return width, height, pins


def main():
    cell_main("gistral_startup", lambda layout: gistral_startup(Canvas(layout, "gistral_startup")))


if __name__ == "__main__":
    main()
