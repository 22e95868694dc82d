#!/usr/bin/env python3
"""Estimated wiring capacitance on every net of a schematic's subcircuits (doc/blocks.md, the rule).

  wirecap.py IN.spice OUT.spice

Each net of each .subckt, ports included, gets C = 1 fF + 0.3 fF for every device terminal (or cell
pin) on it, to the subcircuit's VSS; VSS itself gets none. The capacitors are written as Cw_<net>
before the .ends. Standard library only; scripts/seq_views.py uses the same rule on the sequencer.
"""
import sys

BASE_F = 1e-15      # a net's own short wire
PER_PIN_F = 0.3e-15  # each terminal adds a stub and its via stack
GROUND = "VSS"


def instance_nodes(words):
    """The nodes of one instance line (continuations joined): for X, every word before the
    subcircuit's name, which is the last word without '=' ; for R, C, M, D and V, I, the usual
    counts."""
    name = words[0].lower()
    if name[0] == "x":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise ValueError(f"instance {words[0]} has no nodes")
        return plain[:-1]
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3}
    if name[0] not in counts:
        raise ValueError(f"cannot read the nodes of {words[0]}")
    nodes = words[1:1 + counts[name[0]]]
    if len(nodes) < counts[name[0]] or any("=" in n for n in nodes):
        raise ValueError(f"instance {words[0]} has too few nodes")
    return nodes


def wire_caps(nodes_of_instances, ground=GROUND):
    """{net: farads} by the rule, from a list of each instance's nodes."""
    pins = {}
    for nodes in nodes_of_instances:
        for node in nodes:
            pins[node] = pins.get(node, 0) + 1
    return {net: BASE_F + PER_PIN_F * n for net, n in pins.items() if net.upper() != ground and net != "0"}


def cap_lines(caps, ground=GROUND):
    return [f"Cw_{net} {net} {ground} {farads * 1e15:.2f}f" for net, farads in sorted(caps.items())]


def add_wire_caps(text):
    """The netlist text with each subcircuit's wiring capacitors added before its .ends."""
    joined = text.replace("\n+", " ")
    out, inside, instances, ports = [], False, [], []
    for line in joined.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            inside, instances, ports = True, [], words[2:]
            if GROUND not in ports:
                raise ValueError(f"subcircuit {words[1]} has no {GROUND} port")
        elif key == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            out.append("* Estimated wiring capacitance (scripts/wirecap.py): 1 fF + 0.3 fF per terminal")
            out.extend(cap_lines(wire_caps(instances)))
            inside = False
        elif inside and key and key[0] not in "*.":
            instances.append(instance_nodes(words))
        out.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        source = f.read()
    if ".subckt" not in source.lower():
        sys.exit(f"{sys.argv[1]}: no .subckt")
    try:
        result = add_wire_caps(source)
    except ValueError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as f:
        f.write(result)
