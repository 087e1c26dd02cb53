#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# verilog_to_spice.py   gate netlist to SPICE subcircuit of kit cells
# ------------------------------------------------------------------------------
"""Convert a flat Yosys gate netlist (write_verilog -noattr -noexpr) into a
SPICE subcircuit that instantiates standard cells by name.

Cell port orders come from the .subckt lines of the cell library. VPWR and VPB
go to VDD, VGND and VNB to VSS. Nets joined by assign statements become one
node, named after the port if one of them is a port. Anything that cannot be
resolved stops the conversion with an error.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = r"%s(?:\s*\[\s*\d+\s*\])?" % IDENTIFIER
CONSTANT = r"1'[bhd][01]"


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# cell library
# ------------------------------------------------------------------------------
def read_cell_ports(path):
    """Return {cell name: [pins in .subckt order]} from a SPICE library."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise ConversionError("no .subckt lines in %s" % path)
    return cells


# ------------------------------------------------------------------------------
# Verilog parsing
# ------------------------------------------------------------------------------
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bit_name(token):
    """Name of one bit, or a supply for a constant."""
    token = token.strip()
    constant = re.fullmatch(CONSTANT, token)
    if constant:
        return CONSTANTS[token[-1]]
    if not re.fullmatch(BIT, token):
        raise ConversionError("cannot resolve net '%s'" % token)
    if token.startswith("\\"):
        token = token[1:]
    match = re.fullmatch(r"(.+?)\s*\[\s*(\d+)\s*\]", token)
    if match:
        return "%s[%s]" % (match.group(1), match.group(2))
    return token


def parse_module(text, top):
    text = strip_comments(text)
    header = re.search(r"\bmodule\s+(%s)\s*\((.*?)\)\s*;(.*?)\bendmodule\b" % IDENTIFIER, text, flags=re.S)
    if not header:
        raise ConversionError("no complete module in the netlist")
    name, port_list, body = header.group(1), header.group(2), header.group(3)
    if top and name != top:
        raise ConversionError("module is %s, expected %s" % (name, top))
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    widths = {}
    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"(\w+)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(%s)" % IDENTIFIER, statement)
            if not match:
                raise ConversionError("cannot parse declaration '%s'" % statement)
            if keyword != "wire":
                high, low = match.group(2), match.group(3)
                widths[match.group(4)] = (int(high), int(low)) if high is not None else None
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(%s)\s*=\s*(%s|%s)" % (BIT, BIT, CONSTANT), statement)
            if not match:
                raise ConversionError("cannot parse '%s'" % statement)
            assigns.append((bit_name(match.group(1)), bit_name(match.group(2))))
            continue
        match = re.fullmatch(r"(%s)\s+(%s)\s*\((.*)\)" % (IDENTIFIER, IDENTIFIER), statement)
        if not match:
            raise ConversionError("cannot parse '%s'" % statement)
        connections = {}
        for pin in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", match.group(3)):
            if pin[0] in connections:
                raise ConversionError("pin %s of %s connected twice" % (pin[0], match.group(2)))
            connections[pin[0]] = bit_name(pin[1])
        leftover = re.sub(r"\.\s*\w+\s*\([^()]*\)", "", match.group(3)).replace(",", "").strip()
        if leftover:
            raise ConversionError("cannot parse connections of %s: '%s'" % (match.group(2), leftover))
        instances.append((match.group(1), match.group(2).lstrip("\\"), connections))

    missing = [port for port in ports if port not in widths]
    if missing:
        raise ConversionError("ports without direction: %s" % ", ".join(missing))
    port_bits = []
    for port in ports:
        if widths[port] is None:
            port_bits.append(port)
        else:
            high, low = widths[port]
            step = -1 if high >= low else 1
            port_bits += ["%s[%d]" % (port, index) for index in range(high, low + step, step)]
    return name, port_bits, instances, assigns


# ------------------------------------------------------------------------------
# net aliases
# ------------------------------------------------------------------------------
def resolve_aliases(port_bits, assigns):
    """Map every aliased bit to one node name."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        if net in ("VDD", "VSS"):
            return 0
        if net in port_bits:
            return 1
        if not re.fullmatch(r"_\d+_", net):
            return 2
        return 3

    for left, right in assigns:
        root_left, root_right = find(left), find(right)
        if root_left == root_right:
            continue
        fixed = [root for root in (root_left, root_right) if rank(root) <= 1]
        if len(fixed) == 2:
            raise ConversionError("assign joins %s and %s, which would need a source between them"
                                  % (root_left, root_right))
        keep, drop = sorted((root_left, root_right), key=lambda net: (rank(net), net))
        parent[drop] = keep
    return find


def spice_node(net):
    match = re.fullmatch(r"(.+)\[(\d+)\]", net)
    if match:
        return "%s_%s" % (match.group(1), match.group(2))
    return net


# ------------------------------------------------------------------------------
# conversion
# ------------------------------------------------------------------------------
def convert(verilog_text, cell_ports, top=None):
    name, port_bits, instances, assigns = parse_module(verilog_text, top)
    find = resolve_aliases(port_bits, assigns)

    nodes = {}

    def node(net):
        root = find(net)
        spice = spice_node(root)
        if nodes.setdefault(spice, root) != root:
            raise ConversionError("nets %s and %s both map to node %s" % (nodes[spice], root, spice))
        return spice

    for port in port_bits:
        if find(port) != port:
            raise ConversionError("port %s is tied to %s" % (port, find(port)))
        node(port)
    if "VDD" in port_bits or "VSS" in port_bits:
        raise ConversionError("the module already has a VDD or VSS port")

    lines = [".subckt %s %s VDD VSS" % (name, " ".join(spice_node(port) for port in port_bits))]
    for cell, instance, connections in instances:
        if cell not in cell_ports:
            raise ConversionError("cell %s (%s) is not in the cell library" % (cell, instance))
        pins = cell_ports[cell]
        unknown = [pin for pin in connections if pin not in pins or pin in SUPPLY_PINS]
        if unknown:
            raise ConversionError("%s (%s) has no signal pin %s" % (cell, instance, ", ".join(unknown)))
        terminals = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in connections:
                terminals.append(node(connections[pin]))
            else:
                raise ConversionError("pin %s of %s (%s) is not connected" % (pin, cell, instance))
        instance_name = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append("X%s %s %s" % (instance_name, " ".join(terminals), cell))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="gate netlist from Yosys write_verilog")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="SPICE library with the cell .subckt lines")
    parser.add_argument("--top", help="expected module name")
    args = parser.parse_args(argv)

    try:
        cell_ports = read_cell_ports(args.cells)
        text, count = convert(Path(args.verilog).read_text(), cell_ports, args.top)
    except (ConversionError, OSError) as error:
        print("verilog_to_spice: %s" % error, file=sys.stderr)
        return 1

    rule = "* " + "-" * 78
    banner = "%s\n* %s   gate netlist of kit cells\n%s\n" % (rule, Path(args.spice).name, rule)
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(banner + text)
    print("verilog_to_spice: %d cells written to %s" % (count, args.spice))
    return 0


if __name__ == "__main__":
    sys.exit(main())
