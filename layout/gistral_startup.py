#!/usr/bin/env python3
"""Gistral start-up layout."""

from draw import (CONTACT, HEAD, IMPLANT_MARGIN, NWELL_MARGIN, TAP_W, Canvas, cell_main, gate_pads, mos, mos_span,
                  pins_and_outline, require, resistor, resistor_markers, snap, strip, tap_ring)

# Replica leg, oriented like the mirror's units
# Narrow pfet fingers carry more current for their width (W 6 about 27% more than the unit's W 40 in weak
# inversion, W 12 about 8%), so the replica is drawn in few wide fingers.
REPLICA_W = 24.0
REPLICA_FINGERS = 2
UNIT_L = 0.75
CASCODE_L = 1.0

# Sense row: a dummy, 20 PG copies and 12 enable copies, the diode, the mirror image, a dummy
SENSE_W = 0.42
SENSE_L = 1.0
PGON_COPIES = 20
ENABLE_COPIES = 12

# Pull-up stacks, nine L 15 devices each, folded three to a row
PULLUP_W = 0.42
PULLUP_L = 15.0
PULLUP_FINGERS = 3
PULLUP_PITCH = 1.6
STACK_GAP = 0.8

# Lower row: name, W per finger, L, fingers, strip nets left to right, gate net, (left, right) overhang
LOWER_ROW = [
    ("xngok", 5.0, 1.0, 16, ["VSS", "sn"] * 8 + ["VSS"], "NG", (0.6, 0.2)),
    ("xdgb", 0.42, 1.0, 1, ["VSS", "enable"], "enable", (0.6, 0.2)),
    ("xlksink", 0.42, 4.0, 1, ["VSS", "lok"], "enable", (0.6, 0.2)),
    ("xdga", 0.42, 8.0, 1, ["VSS", "pgon"], "pgon", (0.2, 0.6)),
    ("clamps", 0.42, 1.0, 2, ["enable", "VSS", "pgon"], "HOLD", (0.2, 0.6)),
    ("xpcpull", 4.0, 1.0, 6, ["VSS", "PC"] * 3 + ["VSS"], "enable", (0.6, 0.2)),
    ("xpgser", 4.0, 0.5, 1, ["PG", "pl"], "lok", (0.6, 0.2)),
    ("xpgpull", 5.0, 1.0, 2, ["pl", "ps", "pl"], "pgon", (0.6, 0.2)),
]
# Lower channel track of each net, bottom up
LOWER_TRACK = {"sn": 0, "PC": 0, "ps": 0, "enable": 1, "PG": 1, "pl": 1, "pgon": 2, "lok": 3}
# Upper channel tracks, under the sense row
UPPER_TRACK = {"sn": 0, "pgon": 1, "enable": 2, "sense": 3}

# PG degeneration, 200 um of res_high_po in twenty strips
STRIP_W = 0.35
STRIP_BODY = 10.0
STRIPS = 20
STRIP_PITCH = 1.2

EDGE = 0.3
RING_GAP = 0.8
DEVICE_GAP = 1.6
BAR = 0.53
CLEAR = 0.35
TRACK_PITCH = 0.8
TRUNK = 0.4
PIN = 0.5
RISER = 0.4


def stack(canvas, x, y):
    """Via1 and via2 on one 0.4 um square, from a met1 strip to a met3 riser."""
    canvas.via1(x - 0.13, y, x + 0.13, y + TRUNK)
    canvas.via2(x - RISER / 2, y, x + RISER / 2, y + TRUNK)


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


def pad_via2(canvas, x, bar):
    """A via2 onto the met2 over a gate pad centred on x, from a riser."""
    canvas.via2(x - RISER / 2, bar[1] - 0.04, x + RISER / 2, bar[1] + 0.37)


def gistral_startup(canvas):
    """NMOS rows in a substrate ring at the bottom, the PMOS in a well above them beside the resistor."""
    pins = {}
    risers = []

    def riser(net, x, y1, y2):
        canvas.box("met3", x - RISER / 2, y1, x + RISER / 2, y2)
        risers.append((net, x, y1, y2))

    def top_pin(net, x, y1):
        riser(net, x, y1, height - 0.5)
        canvas.via2(x - RISER / 2, height - 0.9, x + RISER / 2, height - 0.5)
        canvas.box("met2", x - PIN / 2, height - 0.9, x + PIN / 2, height)
        pins[net] = ("met2", x - PIN / 2, height - PIN, x + PIN / 2, height)

    # Lay out the sense row along x, which sets the width
    first = EDGE + TAP_W + RING_GAP
    block_fingers = PGON_COPIES + ENABLE_COPIES
    dummy_span = mos_span(SENSE_L)
    block_span = mos_span(SENSE_L, block_fingers)
    segments = []
    x = first
    for kind, span, gap in (("dummy", dummy_span, 0.6), ("left", block_span, 0.8), ("diode", dummy_span, 0.8),
                            ("right", block_span, 0.6), ("dummy", dummy_span, 0.0)):
        segments.append((kind, x))
        x += span + gap
    width = snap(x + RING_GAP + TAP_W + EDGE)

    # Set the heights of the substrate region, bottom up
    ptap_bottom = 0.125
    lower_y = ptap_bottom + TAP_W + RING_GAP
    lower_top = lower_y + max(item[1] for item in LOWER_ROW) + BAR
    lower = [snap(lower_top + 0.45 + TRACK_PITCH * k) for k in range(4)]
    upper = [lower[-1] + TRACK_PITCH * (k + 1) for k in range(4)]
    sense_y = upper[-1] + TRUNK + CLEAR + BAR
    ptap_top = sense_y + SENSE_W + BAR + CLEAR + TAP_W

    # Place the lower row, the clamps right under the cut devices in the well
    pullup_x = EDGE + TAP_W + 0.45 + 0.7
    pullup_right = pullup_x + mos_span(PULLUP_L, PULLUP_FINGERS)
    cut_x = pullup_right + 1.3
    hold_x = cut_x - 0.4
    placed = {}
    x = first + 0.2
    for name, finger_w, length, fingers, nets, gate, overhang in LOWER_ROW:
        span = mos_span(length, fingers)
        if name == "clamps":
            require(cut_x - 0.8 - span >= x, "the clamps overlap the device on their left")
            x = cut_x - 0.8 - span
        finger, bar = mos(canvas, "n", x, lower_y, finger_w, length, fingers, "top", overhang)
        pads = gate_pads(canvas, bar, x, x + span, gate in ("NG", "HOLD"))
        placed[name] = (finger, bar, pads, nets, gate)
        x += span + DEVICE_GAP

    # Take sources down to the ring and every other strip and gate up to its track
    spans = {}
    for name, (finger, bar, pads, nets, gate) in placed.items():
        for strip_x, net in zip(finger.strips, nets):
            if net == "VSS":
                strip(canvas, strip_x, ptap_bottom, lower_y + 0.4)
                continue
            track = lower[LOWER_TRACK[net]]
            strip(canvas, strip_x, lower_y + 0.1, track + TRUNK)
            canvas.via1(strip_x - 0.13, track, strip_x + 0.13, track + TRUNK)
            spans.setdefault(net, []).append(strip_x)
        if gate in ("NG", "HOLD"):
            continue
        for x1, x2 in pads:
            middle = (x1 + x2) / 2
            track = lower[LOWER_TRACK[gate]]
            strip(canvas, middle, bar[1], track + TRUNK)
            canvas.via1(middle - 0.13, track, middle + 0.13, track + TRUNK)
            spans.setdefault(gate, []).append(middle)

    # Draw the sense row, the diode's drain tied to the gate bar
    bars = []
    upper_spans = {"sn": [], "pgon": [], "enable": [], "sense": []}
    for kind, x in segments:
        if kind == "dummy":
            # Tie a dummy's gate, source and drain to VSS, so that LVS drops it
            finger, bar = mos(canvas, "n", x, sense_y, SENSE_W, SENSE_L, 1, "top", 0.2)
            for strip_x in finger.strips:
                strip(canvas, strip_x, sense_y + 0.1, ptap_top)
            tie_to_bar(canvas, finger.strips[0], bar)
            continue
        fingers = 1 if kind == "diode" else block_fingers
        finger, bar = mos(canvas, "n", x, sense_y, SENSE_W, SENSE_L, fingers, "bottom", 0.3)
        bars.append(bar)
        if kind == "diode":
            tie_to_bar(canvas, finger.strips[1], bar)
            nets = ["sn", "sense"]
        else:
            drains = ["pgon"] * (PGON_COPIES // 2) + ["enable"] * (ENABLE_COPIES // 2)
            if kind == "right":
                drains.reverse()
            nets = [net for drain in drains for net in ("sn", drain)] + ["sn"]
        for strip_x, net in zip(finger.strips, nets):
            track = upper[UPPER_TRACK[net]]
            strip(canvas, strip_x, track, sense_y + 0.4)
            canvas.via1(strip_x - 0.13, track, strip_x + 0.13, track + TRUNK)
            upper_spans[net].append(strip_x)

    # Join the gate bars in poly, under one NPC band, and merge the row's implant
    _, bar_y1, _, bar_y2 = bars[0]
    canvas.box("poly", bars[0][0], bar_y1, bars[-1][2], bar_y2)
    canvas.box("npc", bars[0][0] - 0.1, bar_y1 - 0.1, bars[-1][2] + 0.1, bar_y2 + 0.1)
    canvas.box("nsdm", first - IMPLANT_MARGIN, sense_y - IMPLANT_MARGIN, segments[-1][1] + dummy_span + IMPLANT_MARGIN,
               sense_y + SENSE_W + IMPLANT_MARGIN)

    # Ring the NMOS with substrate taps, the bottom side down to the edge as the VSS pin
    tap_ring(canvas, "p", EDGE, ptap_bottom, width - EDGE, ptap_top)
    canvas.box("met1", EDGE, 0.0, width - EDGE, ptap_bottom + TAP_W)
    pins["VSS"] = ("met1", EDGE, 0.0, width - EDGE, ptap_bottom + TAP_W)

    # Set the heights of the n-well, bottom up
    ntap_bottom = ptap_top + 0.7
    well_floor = ntap_bottom + TAP_W
    rows = [well_floor + 1.2 + PULLUP_PITCH * k + (STACK_GAP if k >= 3 else 0.0) for k in range(6)]
    sense_trunk = well_floor + 0.8
    rp_trunk = sense_trunk + TRACK_PITCH
    band_y = rp_trunk + TRUNK + 0.6
    replica_finger_w = REPLICA_W / REPLICA_FINGERS
    bar_top = band_y + replica_finger_w + BAR
    detector_y = rows[-1] + 2.0
    ntap_top = max(bar_top + 0.67, detector_y + 2.0) + TAP_W
    height = snap(ntap_top + NWELL_MARGIN + 0.12)

    # Draw the pull-up rows, the first stack up from the well's floor and the second down from its roof
    ends = []
    for y in rows:
        finger, bar = mos(canvas, "p", pullup_x, y, PULLUP_W, PULLUP_L, PULLUP_FINGERS, "bottom", (0.7, 0.2))
        (strap_x, _), = gate_vias(canvas, bar, pullup_x, pullup_right)
        for strip_x in finger.strips:
            strip(canvas, strip_x, y, y + 0.45)
        ends.append((finger.strips[0], finger.strips[-1]))
    strip(canvas, ends[0][0], ntap_bottom, rows[0] + 0.45)
    strip(canvas, ends[5][0], rows[5], ntap_top)
    for low, side in ((0, 1), (1, 0), (3, 0), (4, 1)):
        strip(canvas, ends[low][side], rows[low], rows[low + 1] + 0.45)

    # Tie the pull-up gates to the substrate ring
    canvas.box("met2", strap_x, ptap_top - TAP_W, strap_x + 0.4, rows[-1] - 0.2)
    canvas.via1(strap_x, ptap_top - TAP_W, strap_x + 0.4, ptap_top)

    # Draw the cut devices at the stacks' feet, gates on HOLD, the lower cut's bar reaching over the upper's pad
    cuts = {}
    for name, row, offset, side, overhang in (("xcuta", 2, 0.0, "top", (0.6, 0.2)),
                                              ("xcutb", 3, 1.0, "bottom", (1.6, 0.2))):
        x = cut_x + offset
        finger, bar = mos(canvas, "p", x, rows[row], 0.42, 1.0, 1, side, overhang)
        gate_vias(canvas, bar, x, x + mos_span(1.0))
        pad_via2(canvas, hold_x, bar)
        y = rows[row]
        canvas.box("met1", ends[row][1] - 0.13, y + 0.065, finger.strips[0] + 0.13, y + 0.355)
        cuts[name] = (finger.strips[1], bar)
    pgon_x, _ = cuts["xcuta"]
    strip(canvas, pgon_x, rows[2] - 0.9, rows[2] + 0.4)
    stack(canvas, pgon_x, rows[2] - 0.9)
    enable_x, _ = cuts["xcutb"]
    strip(canvas, enable_x, rows[3], rows[3] + 1.3)
    stack(canvas, enable_x, rows[3] + 0.9)
    riser("HOLD", hold_x, 0.05, cuts["xcutb"][1][1] + 0.37)
    riser("pgon", pgon_x, lower[LOWER_TRACK["pgon"]], rows[2] - 0.5)
    riser("enable", enable_x, lower[LOWER_TRACK["enable"]], rows[3] + 1.3)
    spans["pgon"].append(pgon_x)
    spans["enable"].append(enable_x)
    upper_spans["pgon"].append(pgon_x)
    upper_spans["enable"].append(enable_x)
    canvas.via2(hold_x - RISER / 2, 0.05, hold_x + RISER / 2, 0.45)
    canvas.box("met2", hold_x - PIN / 2, 0.0, hold_x + PIN / 2, 0.45)
    pins["HOLD"] = ("met2", hold_x - PIN / 2, 0.0, hold_x + PIN / 2, PIN)
    pad_via2(canvas, hold_x, placed["clamps"][1])

    # Draw the replica unit and cascode side by side, right of the cut devices
    # The cascode's drains are its outer strips, so that sense keeps the junction to the VDD well that the netlist
    # gives it (ad 6.96, pd 48.58). That junction lifts sense during a fast ramp. With a drain strip shared
    # between two fingers, the power-up peak at ff, 0 C, 1.98 V, res high was 5.2 times the final current.
    unit_span = mos_span(UNIT_L, REPLICA_FINGERS)
    cascode_span = mos_span(CASCODE_L, REPLICA_FINGERS)
    unit_x = snap(enable_x + 0.2 + 0.3 + 0.8 + 0.35)
    cascode_x = unit_x + unit_span + 3.2
    unit, unit_bar = mos(canvas, "p", unit_x, band_y, replica_finger_w, UNIT_L, REPLICA_FINGERS, "top", 0.8)
    cascode, cascode_bar = mos(canvas, "p", cascode_x, band_y, replica_finger_w, CASCODE_L, REPLICA_FINGERS, "top",
                               0.8)
    gate_vias(canvas, unit_bar, unit_x, unit_x + unit_span)
    gate_vias(canvas, cascode_bar, cascode_x, cascode_x + cascode_span)
    well_right = cascode_x + cascode_span + 0.8 + CLEAR + TAP_W

    # Join unit drains and cascode sources on rp, cascode drains on sense
    for strip_x in unit.strips[0::2]:
        strip(canvas, strip_x, band_y + replica_finger_w - 0.5, ntap_top)
    for strips, trunk in ((unit.strips[1::2] + cascode.strips[1::2], rp_trunk), (cascode.strips[0::2], sense_trunk)):
        for strip_x in strips:
            strip(canvas, strip_x, trunk, band_y + 0.5)
            canvas.via1(strip_x - 0.13, trunk, strip_x + 0.13, trunk + TRUNK)
        canvas.box("met2", min(strips) - 0.2, trunk, max(strips) + 0.2, trunk + TRUNK)
    sense_x = cascode.strips[1]
    canvas.box("met2", cascode.strips[0] - 0.2, sense_trunk, sense_x + RISER / 2, sense_trunk + TRUNK)
    canvas.via2(sense_x - RISER / 2, sense_trunk, sense_x + RISER / 2, sense_trunk + TRUNK)
    riser("sense", sense_x, upper[UPPER_TRACK["sense"]], sense_trunk + TRUNK)
    upper_spans["sense"].append(sense_x)

    # Take PG and PC from their drivers past the replica's gate pads to the top edge
    stubs = {"PG": unit_x + unit_span + 0.5, "PC": cascode_x - 0.5}
    for net, bar in (("PG", unit_bar), ("PC", cascode_bar)):
        pad_via2(canvas, stubs[net], bar)
        top_pin(net, stubs[net], lower[LOWER_TRACK[net]])
        spans[net].append(stubs[net])

    # Draw the PC detector above the pull-ups, drain down to lok, gate across to PC
    detector_x = hold_x - 2.0 - mos_span(2.0)
    finger, bar = mos(canvas, "p", detector_x, detector_y, 0.42, 2.0, 1, "top", (0.2, 0.6))
    (pad_x1, _), = gate_vias(canvas, bar, detector_x, detector_x + mos_span(2.0))
    strip(canvas, finger.strips[0], detector_y, ntap_top)
    lok_x = finger.strips[1]
    strip(canvas, lok_x, detector_y - 0.7, detector_y + 0.4)
    stack(canvas, lok_x, detector_y - 0.7)
    riser("lok", lok_x, lower[LOWER_TRACK["lok"]], detector_y - 0.3)
    spans["lok"].append(lok_x)
    pc_line = (bar[1] - 0.04, bar[1] + 0.37)
    canvas.box("met2", pad_x1, pc_line[0], stubs["PC"] + RISER / 2, pc_line[1])
    canvas.via2(stubs["PC"] - RISER / 2, pc_line[0], stubs["PC"] + RISER / 2, pc_line[1])

    # Ring the n-well with taps, and bring VDD to the left edge
    tap_ring(canvas, "n", EDGE, ntap_bottom, well_right, ntap_top)
    canvas.box("nwell", EDGE - NWELL_MARGIN, ntap_bottom - NWELL_MARGIN, well_right + NWELL_MARGIN,
               ntap_top + NWELL_MARGIN)
    vdd_y = rows[3]
    canvas.via1(EDGE, vdd_y, EDGE + TAP_W, vdd_y + 1.0)
    canvas.box("met2", 0.0, vdd_y, EDGE + TAP_W, vdd_y + 1.0)
    pins["VDD"] = ("met2", 0.0, vdd_y, EDGE + TAP_W, vdd_y + 1.0)

    # Draw the resistor strips right of the well, joined head to head from ps to VSS
    body_y = ptap_top + 0.8 + HEAD + 0.08
    strip_xs = [snap(well_right + NWELL_MARGIN + 3.0 + STRIP_PITCH * k) for k in range(STRIPS)]
    heads = [resistor(canvas, x, body_y, STRIP_BODY, STRIP_W) for x in strip_xs]
    for k in range(STRIPS - 1):
        side = 1 if k % 2 == 0 else 0
        first_head, second_head = heads[k][side], heads[k + 1][side]
        canvas.box("met1", first_head[0], first_head[1], second_head[2], first_head[3])
    resistor_markers(canvas, strip_xs[0] - STRIP_W / 2, body_y - HEAD - 0.08, strip_xs[-1] + STRIP_W / 2,
                     body_y + STRIP_BODY + HEAD + 0.08)
    require(strip_xs[-1] + 1.0 < width - EDGE, "the resistor overruns the substrate ring")
    head = heads[-1][0]
    canvas.box("met1", head[0], ptap_top - 0.2, head[2], head[3])
    ps_x = strip_xs[0]
    head = heads[0][0]
    stack(canvas, ps_x, head[1] + 0.3)
    riser("ps", ps_x, lower[LOWER_TRACK["ps"]], head[1] + 0.7)
    spans["ps"].append(ps_x)

    # Take NG from its gate pad straight up to its pin
    ng_x = sum(placed["xngok"][2][0]) / 2
    pad_via2(canvas, ng_x, placed["xngok"][1])
    top_pin("NG", ng_x, placed["xngok"][1][1] - 0.04)

    # Join sn across the channel, and land every riser on its tracks
    sn_x = (spans["sn"][3] + spans["sn"][4]) / 2
    riser("sn", sn_x, lower[LOWER_TRACK["sn"]], upper[UPPER_TRACK["sn"]] + TRUNK)
    spans["sn"].append(sn_x)
    upper_spans["sn"].append(sn_x)
    for net, x, y1, y2 in risers:
        for tracks, index in ((lower, LOWER_TRACK), (upper, UPPER_TRACK)):
            if net in index and y1 - 1e-6 <= tracks[index[net]] < y2:
                canvas.via2(x - RISER / 2, tracks[index[net]], x + RISER / 2, tracks[index[net]] + TRUNK)

    # Draw the channel tracks, where lower nets share a track in segments
    runs = []
    for tracks, index, net_spans in ((lower, LOWER_TRACK, spans), (upper, UPPER_TRACK, upper_spans)):
        for net, xs in net_spans.items():
            y = tracks[index[net]]
            canvas.box("met2", min(xs) - 0.2, y, max(xs) + 0.2, y + TRUNK)
            runs.append((net, y, min(xs) - 0.2, max(xs) + 0.2))
    for net in ("pgon", "enable"):
        y = upper[UPPER_TRACK[net]]
        canvas.label("met2", net, (upper_spans[net][0] + upper_spans[net][1]) / 2, y + TRUNK / 2)

    # Check that no two tracks or risers of different nets come too close
    for index, (net, y, x1, x2) in enumerate(runs):
        for other, y_other, x1_other, x2_other in runs[index + 1:]:
            require(net == other or abs(y - y_other) > 1e-6 or x2 + 0.3 < x1_other or x2_other + 0.3 < x1,
                    f"tracks of {net} and {other} overlap")
    for index, (net, x, y1, y2) in enumerate(risers):
        for other, x_other, y1_other, y2_other in risers[index + 1:]:
            require(net == other or abs(x - x_other) >= RISER + 0.3 or y2 + 0.3 < y1_other or y2_other + 0.3 < y1,
                    f"met3 risers of {net} and {other} collide at x {x:.2f}")

    # Label the pins and mark the outline
    pins_and_outline(canvas, pins, width, height)
    return width, height, pins


def main():
    pins = cell_main("gistral_startup", lambda layout: gistral_startup(Canvas(layout, "gistral_startup")))
    for net, (layer, x1, y1, x2, y2) in pins.items():
        print(f"layout: pin {net} on {layer} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")


if __name__ == "__main__":
    main()
