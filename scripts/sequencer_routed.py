#!/usr/bin/env python3
"""Types the routed sequencer out as a SPICE subcircuit of sky130_fd_sc_hd cells with its wire capacitance."""

import argparse
import hashlib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sequencer_spice import SUPPLIES, kit_ports, port_list  # noqa: E402

TOP = "plumwell_sequencer"
# output pins of the kit's cells, which the router may leave open (a latch's Q_N, a tie cell's other side)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


def _statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    body = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise SystemExit("sequencer_routed: no module in the routed netlist")
    return body[1], body[3]


def _net(expression):
    """A net as written in the netlist (name, escaped name or bus bit), or None when left open."""
    expression = expression.strip()
    if not expression:
        return None
    if expression.startswith("\\"):
        return expression[1:].strip()
    if re.fullmatch(r"[\w$]+(\[\d+\])?", expression):
        return expression
    raise SystemExit(f"sequencer_routed: cannot read the net '{expression}' in the routed netlist")


def read_netlist(text):
    """(module name, {port: width}, [(instance, cell, {pin: net})], [(left, right)] from assigns)."""
    name, body = _statements(text)
    ports, instances, assigns = {}, [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", statement)
        if declaration:
            if declaration[1] != "wire":
                width = abs(int(declaration[3]) - int(declaration[4])) + 1 if declaration[2] else 1
                for port in declaration[5].split(","):
                    ports[port.strip().lstrip("\\")] = width
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if assign:
            assigns.append((_net(assign[1]), _net(assign[2])))
            continue
        instance = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement)
        if not instance:
            raise SystemExit(f"sequencer_routed: cannot read '{statement[:60]}' in the routed netlist")
        pins = {pin: _net(net) for pin, net in re.findall(r"\.(\w+)\s*\(((?:\\\S+\s)?[^()]*)\)", instance[3])}
        instances.append((instance[2].lstrip("\\"), instance[1], pins))
    return name, ports, instances, assigns


def read_spef(text):
    """Total capacitance of each net in farads, by the net's name in the netlist."""
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(PF|FF|F)\b", text, re.M)
    if not unit:
        raise SystemExit("sequencer_routed: the SPEF has no *C_UNIT line")
    scale = float(unit[1]) * {"PF": 1e-12, "FF": 1e-15, "F": 1.0}[unit[2]]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\b(?!\d))", text, re.M | re.S)
    if section:
        for line in section[1].splitlines():
            parts = line.split()
            if len(parts) == 2:
                names[parts[0]] = parts[1]
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        net = names.get(key, key).replace("\\", "")
        caps[net] = float(value) * scale
    if not caps:
        raise SystemExit("sequencer_routed: the SPEF has no *D_NET section")
    return caps


def read_def_components(text):
    """[(instance, cell)] of every placed component in the DEF, physical-only cells included."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise SystemExit("sequencer_routed: the DEF has no COMPONENTS section")
    return [(name.replace("\\", ""), cell) for name, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section[1], re.M)]


def device_counts(spice_path):
    counts, current = {}, None
    for line in Path(spice_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            counts[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].upper() in "XMRCD":
            counts[current] += 1
    return counts


def node_name(net, ports):
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit and bit[1] in ports:
        return f"{bit[1]}{bit[2]}" if ports[bit[1]] > 1 else bit[1]
    return _flat(net)


def to_spice(netlist_text, spef_text, def_text, kit_spice, rtl_text, run_label):
    name, ports, instances, assigns = read_netlist(netlist_text)
    if name != TOP:
        raise SystemExit(f"sequencer_routed: the routed netlist's module is {name}, not {TOP}")
    ports_of = kit_ports(kit_spice)
    devices = device_counts(kit_spice)
    caps = read_spef(spef_text)
    order = port_list({"ports": ports}, rtl_text)

    # ports first, so that an inner net whose flat name matches a port's moves aside
    nodes = {}
    for port, width in ports.items():
        for index in range(width):
            net = f"{port}[{index}]" if width > 1 else port
            nodes[net] = node_name(net, ports)

    used = set()

    def node(net):
        used.add(net)
        if net not in nodes:
            candidate = node_name(net, ports)
            while candidate in set(nodes.values()) | {"VDD", "VSS"}:
                candidate += "_"
            nodes[net] = candidate
        return nodes[net]

    cells = []
    for instance, cell, pins in sorted(instances):
        if cell not in ports_of:
            raise SystemExit(f"sequencer_routed: {cell} ({instance}) is not a sky130_fd_sc_hd cell in the kit netlist")
        terminals = []
        for pin in ports_of[cell]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif pins.get(pin):
                terminals.append(node(pins[pin]))
            elif pin in OUTPUT_PINS:
                terminals.append(f"open_{_flat(instance)}_{pin}")
            else:
                raise SystemExit(f"sequencer_routed: input {pin} of {instance} ({cell}) is not connected")
        cells.append(f"X{_flat(instance)} {' '.join(terminals)} {cell}")

    # physical cells, which the netlist leaves out: decaps have devices, taps and fillers none
    logical = {instance for instance, _, _ in instances}
    physical = [(instance, cell) for instance, cell in read_def_components(def_text) if instance not in logical]
    skipped, decaps = {}, []
    for instance, cell in sorted(physical):
        if cell not in ports_of:
            raise SystemExit(f"sequencer_routed: {cell} ({instance}) is not in the kit netlist")
        if devices.get(cell, 0) == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        if any(pin not in SUPPLIES for pin in ports_of[cell]):
            raise SystemExit(f"sequencer_routed: {instance} ({cell}) is missing from the routed netlist")
        decaps.append(f"X{_flat(instance)} {' '.join(SUPPLIES[pin] for pin in ports_of[cell])} {cell}")

    links = [f"V_alias_{node(left)} {node(left)} {node(right)} 0" for left, right in assigns]
    names = [line.split()[0] for line in cells + decaps]
    if len(set(names)) != len(names):
        raise SystemExit("sequencer_routed: two instances have the same flat name")

    # a port that the netlist assigns from another net has its wire in that net's capacitance
    aliases = {left for left, _ in assigns}
    missing = [net for net in nodes if net not in caps and net not in aliases]
    if missing:
        raise SystemExit(f"sequencer_routed: no SPEF capacitance for {', '.join(sorted(missing)[:5])}")
    wires = [f"C_{nodes[net]} {nodes[net]} VSS {caps[net] * 1e15:.4f}f"
             for net in sorted(nodes, key=lambda net: nodes[net]) if caps.get(net, 0) > 0]
    for net in nodes:
        if net not in used:
            raise SystemExit(f"sequencer_routed: port {net} is not connected in the routed netlist")

    rtl_sum = hashlib.sha1(rtl_text.encode()).hexdigest()[:12]
    skipped_text = ", ".join(f"{count} {cell.split('__')[-1]}" for cell, count in sorted(skipped.items())) or "none"
    lines = [f"* {TOP}: generated by scripts/sequencer_routed.py from {run_label} on the RTL with sha1 {rtl_sum}; do not edit",
             f"* {len(cells)} cells and {len(decaps)} decaps; skipped as cells without devices: {skipped_text}",
             "* each net carries its extracted wire capacitance (ground and coupling, lumped to VSS)",
             f".subckt {TOP} {' '.join(order)} VDD VSS",
             *cells, *decaps, *links, *wires,
             f".ends {TOP}", ""]
    return "\n".join(lines)


def _flat(name):
    return re.sub(r"\W", "_", name)




def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="the flow's results folder (6_final.v, 6_final.spef, 6_final.def)")
    parser.add_argument("kit_spice")
    parser.add_argument("rtl")
    parser.add_argument("output")
    parser.add_argument("--run", default="the OpenROAD flow run of scripts/sequencer_flow.sh (flow/config.mk)")
    args = parser.parse_args(argv)
    results = Path(args.results)
    text = to_spice((results / "6_final.v").read_text(), (results / "6_final.spef").read_text(),
                    (results / "6_final.def").read_text(), args.kit_spice, Path(args.rtl).read_text(), args.run)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
