"""Gistral macro bench helpers."""

import pathlib
import re
import subprocess

from gistral.network import SEGMENT_UNITS

ROOT = pathlib.Path(__file__).resolve().parent.parent

FLOOR_NA = 125.0
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|^Undefined parameter|Unable to open input file|failed!")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class Refused(Exception):
    pass


def subcircuits(text):
    """{name: the cells that it instantiates} of every subcircuit in a netlist."""
    found = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b", text):
        found[name.lower()] = {[word for word in line.split() if "=" not in word][-1].lower()
                               for line in body.splitlines() if line[:1].lower() == "x"}
    return found


def macro_cells(folder, netlist):
    """The top cell of cells/gistral.spice over the blocks that the netlist defines."""
    defined = subcircuits(netlist.read_text())
    if "gistral" in defined:
        raise Refused("the netlist already defines the top cell gistral")
    top = (ROOT / "cells" / "gistral.spice").read_text()
    missing = sorted(cell for cell in subcircuits(top)["gistral"] if cell not in defined)
    if missing:
        raise Refused(f"the netlist lacks {', '.join(missing)}; list every block in the bench's cell key")
    lines = [f".include {netlist}"]
    lines += [line for line in top.splitlines() if not re.match(r"(?i)\.include\s", line)]
    cells = folder / "macro.spice"
    cells.write_text("\n".join(lines) + "\n")
    return cells


def pin_sources(code, high="pwl(0 0 10u {vdd})"):
    """Trim pin drive, a 1 kOhm source impedance on each pin, high pins rising with the supply by default."""
    lines = []
    for bit in reversed(range(len(SEGMENT_UNITS))):
        level = high if code >> bit & 1 else "0"
        lines += [f"vt{bit} t{bit}s 0 {level}", f"rt{bit} t{bit}s trim{bit} 1k"]
    return lines


def load(name, node):
    """Next-stage load of one output."""
    return [f"xl{name} {node} vss next_stage"]


def simulate(folder, name, deck):
    """Run one deck and return what it printed, or refuse on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or found:
        raise Refused(f"ngspice failed in {name}: {found[0] if found else f'exit code {done.returncode}'}, see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}
