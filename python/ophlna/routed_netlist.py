import argparse
import math
import re
import sys
from pathlib import Path

CAP_UNITS = {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}


class NetlistError(ValueError):
    pass


def unescape(name):
    return name.replace("\\", "")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# CDL FROM OPENROAD

def _statements(text):
    statements = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not statements:
                raise NetlistError("continuation line before any statement")
            statements[-1] += " " + raw[1:]
        else:
            statements.append(raw)
    return [line.split() for line in statements if line.strip() and not line.lstrip().startswith("*")]


def read_cdl(text):
    """Name, ports and instances (name, nets, master) of the one subcircuit in a CDL netlist."""
    top = ports = None
    ended = False
    instances = []
    for words in _statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if top is not None:
                raise NetlistError("more than one .SUBCKT in the CDL netlist")
            if len(words) < 3:
                raise NetlistError("the .SUBCKT line has no ports")
            top, ports = words[1], [unescape(word) for word in words[2:]]
        elif keyword == ".ends":
            if top is None or ended:
                raise NetlistError(".ENDS without its .SUBCKT")
            ended = True
        elif keyword.startswith("x"):
            if top is None or ended:
                raise NetlistError(f"instance outside the subcircuit: {' '.join(words)}")
            if len(words) < 3:
                raise NetlistError(f"instance without nets: {' '.join(words)}")
            instances.append((unescape(words[0][1:]), [unescape(word) for word in words[1:-1]], words[-1]))
        else:
            raise NetlistError(f"unexpected line in the CDL netlist: {' '.join(words)}")
    if top is None or not ended:
        raise NetlistError("no complete .SUBCKT in the CDL netlist")
    if not instances:
        raise NetlistError(f"subcircuit {top} has no instances")
    return top, ports, instances


# SPEF FROM OPENROAD

def read_spef_caps(text):
    """Total capacitance of every net in a SPEF file, in farads, keyed by unescaped name."""
    unit = None
    names = {}
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise NetlistError(f"unreadable capacitance unit: {line}")
            unit = float(words[1]) * CAP_UNITS[words[2].upper()]
        elif re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = unescape(words[1])
        elif words[0] == "*D_NET":
            if len(words) != 3:
                raise NetlistError(f"unreadable net header: {line}")
            if words[1].startswith("*"):
                if words[1] not in names:
                    raise NetlistError(f"net {words[1]} is not in the name map")
                name = names[words[1]]
            else:
                name = unescape(words[1])
            try:
                value = float(words[2])
            except ValueError:
                raise NetlistError(f"unreadable net capacitance: {line}") from None
            if not math.isfinite(value) or value < 0:
                raise NetlistError(f"impossible net capacitance: {line}")
            if name in caps:
                raise NetlistError(f"net {name} appears twice in the SPEF")
            caps[name] = value
    if unit is None:
        raise NetlistError("the SPEF has no *C_UNIT")
    if not caps:
        raise NetlistError("the SPEF has no *D_NET")
    return {name: value * unit for name, value in caps.items()}


# SPICE SUBCIRCUIT

def _unique_names(names, kind):
    mapped = {}
    seen = {}
    for name in names:
        spice = spice_name(name)
        other = seen.setdefault(spice.lower(), name)
        if other != name:
            raise NetlistError(f"{kind} {other} and {name} both become {spice} in SPICE")
        mapped[name] = spice
    return mapped


def convert(cdl_text, spef_text, ports, supply, ground, source="the routed layout"):
    top, layout_ports, instances = read_cdl(cdl_text)
    if sorted(ports) != sorted(layout_ports):
        raise NetlistError(f"ports {' '.join(ports)} differ from the layout's {' '.join(layout_ports)}")
    for rail in (supply, ground):
        if rail not in ports:
            raise NetlistError(f"supply {rail} is not a port")
    caps = read_spef_caps(spef_text)

    # Nets with two or more connections, a port counting as one, carry wire.
    connections = {port: 1 for port in layout_ports}
    for _, nets, _ in instances:
        for net in nets:
            connections[net] = connections.get(net, 0) + 1
    missing = sorted(net for net, count in connections.items()
                     if count > 1 and net not in (supply, ground) and net not in caps)
    if missing:
        raise NetlistError(f"no SPEF capacitance for nets {' '.join(missing)}")
    unknown = sorted(set(caps) - set(connections))
    if unknown:
        raise NetlistError(f"SPEF nets missing from the CDL netlist: {' '.join(unknown)}")

    nets = _unique_names(sorted(connections), "nets")
    names = _unique_names([name for name, _, _ in instances], "instances")

    lines = [
        f"* Generated by python/ophlna/routed_netlist.py from {source}. Do not edit.",
        "* Every cell of the layout, fill and tap cells included, as the kit's subcircuits,",
        "* and each routed net's total capacitance from the SPEF as one capacitor to ground.",
        "",
        f".subckt {top} " + " ".join(nets[port] for port in ports),
    ]
    for name, pins, master in instances:
        lines.append(f"X{names[name]} " + " ".join(nets[net] for net in pins) + f" {master}")
    lines.append("")
    for net in sorted(caps):
        if caps[net] > 0:
            lines.append(f"Cw_{nets[net]} {nets[net]} {nets[ground]} {caps[net] * 1e15:.5g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit from OpenROAD's CDL and SPEF")
    parser.add_argument("cdl", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--ports", nargs="+", required=True, help="ports in the subcircuit's order")
    parser.add_argument("--supply", required=True)
    parser.add_argument("--ground", required=True)
    args = parser.parse_args(argv)
    try:
        text = convert(args.cdl.read_text(), args.spef.read_text(), args.ports, args.supply, args.ground,
                       source=f"{args.cdl.name} and {args.spef.name}")
    except (OSError, NetlistError) as error:
        print(f"routed_netlist: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
