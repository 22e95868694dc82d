#!/usr/bin/env python3
"""Views of the synthesised sequencer for ngspice.

  seq_views.py spice CELLS.spice seq.v seq.spice
      The gate-level netlist (Yosys write_verilog -noattr -noexpr) as `.subckt seq <ports> VDDL VSS`,
      one instance of the kit's cell subcircuit per cell: the cell's Verilog pins in the order of its
      .subckt line in CELLS.spice, then VDD (tied to VDDL) and VSS. Each net carries its estimated
      wiring capacitance by the rule of scripts/wirecap.py, each cell pin one terminal. The kit's
      cell file is not included: the deck includes it.

  seq_views.py cosim seq.v seq_core.v VVP CELLS.lib seq_cosim.spice
      `.subckt seq_cosim <ports of seq> VDDL VSS`: the netlist less its output cells (seq_core.v,
      whose ports must be seq's, in the same order) runs in Icarus (d_cosim, file VVP); adc_bridge at
      VDDL/2 on the inputs; each output comes back through a dac_bridge scaled by V(VDDL) into its
      own output cell (sg13g2_buf_2), the kit's transistors. Each input keeps the load it has in the
      transistor view: the input capacitance (CELLS.lib, the Liberty file) of the cell pins it drives
      and its wiring capacitance by the same rule.

Standard library only.
"""
import re
import sys

from wirecap import cap_lines, wire_caps

OUT_CELL = "sg13g2_buf_2"


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def read_netlist(path):
    """Ports (in order, with direction) and cell instances of the single module in a Yosys netlist."""
    text = open(path).read()
    mod = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not mod:
        sys.exit(f"{path}: no module")
    name, header, body = mod.group(1), mod.group(2), mod.group(3)
    order = [p.strip() for p in header.replace("\n", " ").split(",")]
    direction = {}
    cells, aliases = [], []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt:
            continue
        m = re.match(r"(input|output|inout|wire)\b\s*(\[[^\]]*\])?\s*(.*)", stmt, re.S)
        if m:
            if m.group(2) and m.group(1) != "wire":
                sys.exit(f"{path}: vector port {stmt!r}; seq has scalar ports")
            if m.group(1) != "wire":
                for port in m.group(3).split(","):
                    direction[port.strip()] = m.group(1)
            continue
        m = re.match(r"assign\s+(.*?)\s*=\s*(.*)", stmt, re.S)
        if m:
            aliases.append((norm(m.group(1)), norm(m.group(2))))
            continue
        m = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", stmt, re.S)
        if not m:
            sys.exit(f"{path}: cannot read {stmt!r}")
        conns = dict((pin, norm(net)) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", m.group(3), re.S))
        cells.append((m.group(1), m.group(2), conns))
    ports = [(p, direction[p]) for p in order]
    return name, ports, cells, aliases


def norm(net):
    """One net name as ngspice takes it: escaped names and bit selects flattened."""
    net = net.strip()
    if re.fullmatch(r"\d+'[bh][01]", net):
        sys.exit(f"constant {net} left in the netlist: map it to a tie cell")
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"[^\w]", "_", re.sub(r"\s+", "", net))
    return net if re.match(r"[A-Za-z]", net) else "n" + net  # never a bare number (0 is ground)


class Nets:
    """Aliases from `assign` merged into one name, a port's name where there is one."""

    def __init__(self, ports, aliases):
        self.parent = {}
        self.ports = {p for p, _ in ports}
        for a, b in aliases:
            self.union(a, b)

    def find(self, n):
        while self.parent.get(n, n) != n:
            n = self.parent[n]
        return n

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        if ra in self.ports and rb in self.ports:
            sys.exit(f"ports {ra} and {rb} are joined: the output cells must keep them apart")
        if rb in self.ports:
            ra, rb = rb, ra
        self.parent[rb] = ra


def spice(cells_spice, netlist, out):
    pins = read_cell_pins(cells_spice)
    name, ports, cells, aliases = read_netlist(netlist)
    nets = Nets(ports, aliases)
    lines = [f"* {name}: the self-test sequencer as the kit's standard cells ({len(cells)} cells).",
             f"* Written by scripts/seq_views.py from {netlist} (Yosys on sg13g2_stdcell).",
             "* Cell subcircuits: ports are the Verilog pins in order, then VDD (= VDDL) and VSS.",
             f".subckt {name} {' '.join(p for p, _ in ports)} VDDL VSS"]
    count = {}
    for ctype, inst, conns in cells:
        if ctype not in pins:
            sys.exit(f"{ctype} is not a cell of {cells_spice}")
        order = pins[ctype][:-2]
        if pins[ctype][-2:] != ["VDD", "VSS"] or set(order) != set(conns):
            sys.exit(f"{inst}: pins {sorted(conns)} do not match {ctype} {pins[ctype]}")
        lines.append(f"X{norm(inst)} {' '.join(nets.find(conns[p]) for p in order)} VDDL VSS {ctype}")
        count[ctype] = count.get(ctype, 0) + 1
    caps = wire_caps([[nets.find(conns[p]) for p in conns] + ["VDDL", "VSS"] for _, _, conns in cells])
    lines.append("* Estimated wiring capacitance (scripts/wirecap.py): 1 fF + 0.3 fF per cell pin")
    lines.extend(cap_lines(caps))
    lines.append(f".ends {name}")
    # SPICE reads names without case: two nets that differ only in case would be one node.
    seen = {}
    for net in {nets.find(n) for _, _, conns in cells for n in conns.values()} | nets.ports:
        if seen.setdefault(net.lower(), net) != net:
            sys.exit(f"nets {seen[net.lower()]} and {net} differ only in case: SPICE would join them")
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"{out}: {len(cells)} cells, {sum(1 for c in cells if 'df' in c[0])} flops")


def liberty_pin_caps(path):
    """{(cell, pin): capacitance in farads} of every input pin of a Liberty file (unit pF)."""
    with open(path) as f:
        text = f.read()
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(1).lower() not in ("pf", "ff"):
        sys.exit(f"{path}: no capacitive_load_unit of 1 pf or 1 ff")
    scale = 1e-12 if unit.group(1).lower() == "pf" else 1e-15
    caps = {}
    for cell in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)(.*?)(?=\bcell\s*\(|\Z)", text, re.S):
        for pin in re.split(r"\bpin\s*\(", cell.group(2))[1:]:
            head = re.match(r"\s*\"?(\w+)\"?\s*\)", pin)
            cap = re.search(r"(?<![\w_])capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin)
            if head and cap and re.search(r"direction\s*:\s*\"?input\"?\s*;", pin):
                caps[(cell.group(1), head.group(1))] = float(cap.group(1)) * scale
    if not caps:
        sys.exit(f"{path}: no input pin capacitance found")
    return caps


def input_loads(cells, inputs, pin_caps):
    """{input port: farads}: the Liberty capacitance of the cell pins each input drives, plus its
    wiring capacitance by the rule (one terminal a pin)."""
    loads = {}
    for port in inputs:
        pins = [(ctype, pin) for ctype, _, conns in cells for pin, net in conns.items() if net == port]
        if not pins:
            sys.exit(f"input {port} drives no cell")
        missing = [p for p in pins if p not in pin_caps]
        if missing:
            sys.exit(f"no Liberty capacitance for {missing}")
        loads[port] = sum(pin_caps[p] for p in pins) + wire_caps([[port] * len(pins)])[port]
    return loads


def cosim(netlist, core, vvp, liberty, out):
    name, ports, cells, _ = read_netlist(netlist)
    if read_netlist(core)[1] != ports:
        sys.exit(f"{core} has other ports than {netlist}, or in another order")
    ins = [p for p, d in ports if d == "input"]
    outs = [p for p, d in ports if d == "output"]
    obufs = [(inst, conns) for ctype, inst, conns in cells if ctype == OUT_CELL and conns.get("X") in outs]
    if sorted(c["X"] for _, c in obufs) != sorted(outs):
        sys.exit(f"{netlist}: not every output has its own {OUT_CELL}")
    d_in = [f"di_{p}" for p in ins]
    d_out = [f"do_{p}" for p in outs]
    u = [f"u_{p}" for p in outs]
    lines = [
        f"* {name}_cosim: the self-test sequencer for long benches (same ports as {name}, then VDDL VSS).",
        f"* Written by scripts/seq_views.py from {netlist}. The synthesised netlist less its output",
        "* cells runs in Icarus through d_cosim (ports in the order of module seq_core: inputs, then",
        "* outputs); each output leaves through its own sg13g2_buf_2 as the kit's transistors, supplied",
        "* from VDDL, so what drives the level shifters is the real cell. Needs .param vddl (the",
        "* corner's VDDL) for the input thresholds, and the kit's cell netlist included by the deck.",
        f".subckt {name}_cosim {' '.join(p for p, _ in ports)} VDDL VSS",
        f"aseqin [{' '.join(ins)}] [{' '.join(d_in)}] seq_cosim_in",
        ".model seq_cosim_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1e-11 fall_delay=1e-11)",
        f"aseqcore [{' '.join(d_in)}] [{' '.join(d_out)}] seq_cosim_core",
        f'.model seq_cosim_core d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=1e-11)',
        f"aseqout [{' '.join(d_out)}] [{' '.join(u)}] seq_cosim_out",
        "* 0/1 V from the bridge, scaled by the VDDL port below, so the cell inputs follow VDDL's ramp.",
        ".model seq_cosim_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)",
    ]
    lines.append("* Each input's load in the transistor view: its cells' input pins (Liberty) and wiring.")
    for p, farads in input_loads(cells, ins, liberty_pin_caps(liberty)).items():
        lines.append(f"Cin_{p} {p} VSS {farads * 1e15:.2f}f")
    for p in outs:
        lines.append(f"B_{p} a_{p} VSS V=v(u_{p})*v(VDDL,VSS)")
    for inst, conns in obufs:
        p = conns["X"]
        lines.append(f"X{norm(inst)} {p} a_{p} VDDL VSS {OUT_CELL}")
    lines.append(f".ends {name}_cosim")
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"{out}: d_cosim of {vvp} with {len(obufs)} output cells")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "spice":
        spice(*sys.argv[2:])
    elif len(sys.argv) == 7 and sys.argv[1] == "cosim":
        cosim(*sys.argv[2:])
    else:
        sys.exit(__doc__)
