"""Drawn trim network tests."""

import collections
import pathlib

from gistral.network import FIXED_UNITS, SEGMENT_UNITS, UNIT_LENGTH_UM, UNIT_WIDTH_UM

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "gistral_core.spice"


def parameters(fields):
    """The name=value fields of a device line, as floats where they parse."""
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            try:
                values[name.lower()] = float(value)
            except ValueError:
                values[name.lower()] = value
    return values


def read_devices(path):
    """Resistor strips and switch fingers of a flat extracted netlist."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    strips, switches = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xmr":
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes = fields[1:fields.index(model)]
        if "res_high_po" in model:
            values = parameters(fields)
            # Magic names the fixed-width device by its width (res_high_po_0p69) and gives no w
            if "w" not in values and "_0p" in model:
                values["w"] = float("0." + model.rsplit("_0p", 1)[1])
            strips.append((nodes[0], nodes[1], values))
        elif "nfet_01v8" in model:
            switches.append((nodes[0], nodes[1], nodes[2]))
    return strips, switches


def chains(strips, terminals):
    """Walk the resistor graph from every terminal to the next, counting the strips passed."""
    neighbours = collections.defaultdict(list)
    for index, (a, b, _) in enumerate(strips):
        neighbours[a].append((index, b))
        neighbours[b].append((index, a))
    found = collections.Counter()
    used = set()
    for start in sorted(terminals):
        for index, node in neighbours[start]:
            if index in used:
                continue
            used.add(index)
            count = 1
            while node not in terminals:
                step = [(i, n) for i, n in neighbours[node] if i not in used]
                assert len(step) == 1, f"node {node} branches or ends inside a resistor string"
                index, node = step[0]
                used.add(index)
                count += 1
            found[tuple(sorted((start, node))), count] += 1
    return found


def test_extracted_strips_match_the_trim_counts():
    print(f"reading {EXTRACTED.relative_to(ROOT)}")
    assert EXTRACTED.is_file(), "no extracted netlist: run make layout and signoff extract first"
    strips, devices = read_devices(EXTRACTED)
    print(f"{len(strips)} res_high_po strips")

    # Check each strip's size
    for _, _, values in strips:
        assert abs(values["w"] - UNIT_WIDTH_UM) < 1e-3 and abs(values["l"] - UNIT_LENGTH_UM) < 1e-3, values

    # Find the nodes that each switch shorts
    shorted = {}
    for drain, gate, source in devices:
        if gate.upper().startswith("TRIM"):
            shorted.setdefault(gate.upper(), set()).update((drain, source))
    assert sorted(shorted) == [f"TRIM{bit}" for bit in range(len(SEGMENT_UNITS))]
    for pin, nodes in shorted.items():
        assert len(nodes) == 2, f"{pin} switch joins {sorted(nodes)}"

    # Walk the strings between RT, VSS and the switch nodes
    terminals = {"RT", "VSS"}.union(*shorted.values())
    found = chains(strips, terminals)
    for (ends, count), times in sorted(found.items()):
        print(f"  {ends[0]} to {ends[1]}: {count} strips, {times} string(s)")
    segments = [tuple(sorted(shorted[f"TRIM{bit}"])) for bit in range(len(SEGMENT_UNITS))]
    for bit, units in enumerate(SEGMENT_UNITS):
        assert found[segments[bit], units] == 1, f"segment {bit} should hold {units} strips"
    fixed_end = [node for node in segments[0] if node not in segments[1]]
    assert found[tuple(sorted(("RT", fixed_end[0]))), FIXED_UNITS] == 1, f"fixed string should hold {FIXED_UNITS}"

    # Allow only the dummies beyond the counted strings
    counted = FIXED_UNITS + sum(SEGMENT_UNITS)
    dummies = sum(count * times for (ends, count), times in found.items() if ends == ("VSS", "VSS"))
    assert len(strips) == counted + dummies, f"{len(strips) - counted - dummies} strips lie outside every string"
