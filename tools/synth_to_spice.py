#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}

WIRE_BASE_FF = 2.0
WIRE_PER_PIN_FF = 1.0


class NetlistError(ValueError):
    pass


# KIT FILES

def read_cell_ports(spice_text):
    """Port order of every .subckt in the kit's SPICE netlist."""
    ports = {}
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError("no .subckt found in the cell SPICE netlist")
    return ports


def read_pin_directions(liberty_text):
    """Signal pin directions of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    for line in liberty_text.splitlines():
        match = cell_re.match(line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = pin_re.match(line)
        if match and cell:
            pin = match.group(1)
            continue
        match = dir_re.match(line)
        if match and cell and pin and pin not in directions[cell]:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError("no cell found in the Liberty file")
    return directions


# GATE NETLIST

def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _bits(name, msb, lsb):
    if msb is None:
        return [name]
    step = 1 if lsb >= msb else -1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def _net_name(expression):
    expression = expression.strip()
    if re.fullmatch(r"\\\S+", expression):
        return expression[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*(\[\s*\d+\s*\])?", expression)
    if not match:
        raise NetlistError(f"unsupported net expression '{expression}'")
    return match.group(1) + (match.group(2) or "").replace(" ", "")


def parse_gate_netlist(text):
    """Ports, cell instances and aliases of the single module in a Yosys netlist."""
    text = _strip_comments(text)
    modules = re.findall(r"\bmodule\s+([\w$\\]+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    name, header, body = modules[0]
    header_ports = [p.strip() for p in header.split(",") if p.strip()]

    directions = {}
    widths = {}
    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement)
        if match:
            kind = match.group(1)
            msb = int(match.group(3)) if match.group(2) else None
            lsb = int(match.group(4)) if match.group(2) else None
            for signal in match.group(5).split(","):
                signal = signal.strip()
                widths[signal] = (msb, lsb)
                if kind != "wire":
                    directions[signal] = kind
            continue
        match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if match:
            left, right = match.group(1), match.group(2)
            if re.search(r"'[bhdo]|^\d", right) or re.search(r"'[bhdo]", left):
                raise NetlistError(f"constant in '{statement}', map constants to tie cells first")
            aliases.append((_net_name(left), _net_name(right)))
            continue
        match = re.fullmatch(r"([\w$]+)\s+(\\\S+|[\w$]+)\s*\((.*)\)", statement)
        if match:
            cell, instance, connections = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
                if pin in pins:
                    raise NetlistError(f"pin {pin} of {instance} connected twice")
                if re.search(r"'[bhdo]", net):
                    raise NetlistError(f"constant on {instance}.{pin}, map constants to tie cells first")
                pins[pin] = _net_name(net) if net.strip() else None
            leftover = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", connections).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"cannot read the connections of {instance}: '{leftover}'")
            instances.append((cell, instance.lstrip("\\"), pins))
            continue
        raise NetlistError(f"cannot read statement '{statement[:60]}'")

    ports = []
    for port in header_ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        msb, lsb = widths[port]
        for bit in sorted(_bits(port, msb, lsb), key=_bit_index):
            ports.append((bit, directions[port]))
    if not instances:
        raise NetlistError(f"module {name} has no cells")
    return name, ports, instances, aliases


def _bit_index(bit):
    match = re.search(r"\[(\d+)\]$", bit)
    return int(match.group(1)) if match else 0


# NET RESOLUTION

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(name):
    name = re.sub(r"[^\w]", "_", name.replace("[", "_").replace("]", ""))
    name = re.sub(r"_+", "_", name).strip("_")
    return name if name[:1].isalpha() else "n" + name


# CONVERSION

def convert(netlist_text, cell_ports, pin_directions, renames=None, supply="vdd", ground="vss",
            source="the gate netlist", wire_base_ff=WIRE_BASE_FF, wire_per_pin_ff=WIRE_PER_PIN_FF):
    renames = dict(renames or {})
    module, ports, instances, aliases = parse_gate_netlist(netlist_text)
    port_bits = [bit for bit, _ in ports]
    unknown = set(renames) - set(port_bits)
    if unknown:
        raise NetlistError(f"renamed ports not in the module: {sorted(unknown)}")

    nets = Nets()
    for left, right in aliases:
        nets.join(left, right)
    port_of = {}
    for bit, direction in ports:
        root = nets.find(bit)
        if root in port_of:
            raise NetlistError(f"ports {port_of[root][0]} and {bit} are the same net")
        port_of[root] = (bit, direction)

    drivers = {}
    loads = {}
    lines = []
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} ({instance}) is not in the kit's SPICE netlist")
        if cell not in pin_directions:
            raise NetlistError(f"cell {cell} ({instance}) is not in the Liberty file")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin in POWER_PINS:
                raise NetlistError(f"{instance} connects pin {pin}, which {cell} does not have as a signal pin")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(supply if POWER_PINS[pin] == "supply" else ground)
                continue
            direction = pin_directions[cell].get(pin)
            if direction is None:
                raise NetlistError(f"pin {pin} of {cell} has no direction in the Liberty file")
            net = pins.get(pin)
            if net is None:
                if direction != "output":
                    raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
                nodes.append(spice_name(f"{instance}_{pin}_open"))
                continue
            root = nets.find(net)
            if direction == "output":
                if root in drivers:
                    raise NetlistError(f"net {net} is driven by {drivers[root]} and {instance}")
                drivers[root] = instance
            else:
                loads[root] = loads.get(root, 0) + 1
            nodes.append(root)
        lines.append((instance, nodes, cell))

    # NODE NAMES
    names = {}
    used = {supply, ground}
    for bit in port_bits:
        root = nets.find(bit)
        names[root] = renames.get(bit, spice_name(bit))
    for _, nodes, _ in lines:
        for node in nodes:
            if node in names or node in used:
                continue
            candidate = spice_name(node)
            while candidate in used or candidate in names.values():
                candidate += "_n"
            names[node] = candidate
    if len(set(names.values())) != len(names):
        raise NetlistError("two nets map to one SPICE node name")
    used.update(names.values())

    for root, (bit, direction) in port_of.items():
        if direction == "input" and root in drivers:
            raise NetlistError(f"input port {bit} is driven by {drivers[root]}")
        if direction == "output" and root not in drivers:
            raise NetlistError(f"output port {bit} has no driver")
    for root in loads:
        if root not in drivers and port_of.get(root, (None, None))[1] != "input":
            raise NetlistError(f"net {root} has loads but no driver")

    # TEXT
    header_ports = [names[nets.find(bit)] for bit in port_bits] + [supply, ground]
    out = [
        f"* Generated by tools/synth_to_spice.py from {source}. Do not edit.",
        "* Cells are the kit's sky130_fd_sc_hd subcircuits, pins in the kit's order.",
        f"* Wire load on every driven net: {wire_base_ff:g} fF plus {wire_per_pin_ff:g} fF per cell input",
        "* on the net, for the short local routing of a block of a few tens of cells.",
        "",
        f".subckt {module} {' '.join(header_ports)}",
    ]
    for instance, nodes, cell in lines:
        mapped = [names.get(node, node) for node in nodes]
        label = re.sub(r"\W", "_", instance).strip("_")
        out.append(f"X{label} {' '.join(mapped)} {cell}")
    out.append("")
    for root in sorted(drivers, key=lambda r: names[r]):
        capacitance = wire_base_ff + wire_per_pin_ff * loads.get(root, 0)
        out.append(f"Cw_{names[root]} {names[root]} {ground} {capacitance:g}f")
    out.append(f".ends {module}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Type out a flat Yosys gate netlist as a SPICE subcircuit of the kit's standard cells.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--rename", action="append", default=[], metavar="BIT=NODE")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    renames = {}
    for item in args.rename:
        if "=" not in item:
            parser.error(f"--rename needs BIT=NODE, got '{item}'")
        bit, node = item.split("=", 1)
        renames[bit] = node

    try:
        text = convert(args.netlist.read_text(), read_cell_ports(args.cells.read_text()),
                       read_pin_directions(args.liberty.read_text()), renames,
                       args.supply, args.ground, source=str(args.netlist))
    except NetlistError as error:
        print(f"synth_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
