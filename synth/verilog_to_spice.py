#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RESERVED_NETS = {"vdd", "vss", "0", "gnd"}
DIRECTIONS = ("input", "output", "inout")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?)
  | (?P<based>'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<punct>[()\[\]{},;:.=#])
  | (?P<other>\S)
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind == "other":
            raise NetlistError(f"unexpected character {value!r}")
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return (None, None)
        return self.tokens[self.position]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def take_name(self):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of netlist")
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.position += 1
        return value

    def take_int(self):
        kind, value = self.peek()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an index, found {value!r}")
        self.position += 1
        return int(value)


def parse_module(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = {"name": parser.take_name(), "ports": [], "widths": {},
              "directions": {}, "cells": []}

    # PORT LIST
    parser.take("(")
    if parser.peek()[1] != ")":
        while True:
            module["ports"].append(parser.take_name())
            if parser.take() == ")":
                break
    parser.take(";")

    # BODY
    while True:
        keyword = parser.take_name()
        if keyword == "endmodule":
            break
        if keyword in DIRECTIONS or keyword == "wire":
            parse_declaration(parser, module, keyword)
        elif keyword in ("assign", "always", "initial", "reg", "parameter",
                         "localparam", "module", "generate", "supply0", "supply1"):
            raise NetlistError(f"unsupported construct '{keyword}'")
        else:
            parse_instance(parser, module, keyword)

    if parser.peek()[0] is not None:
        raise NetlistError("text after endmodule (one module a netlist)")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    return module


def parse_declaration(parser, module, keyword):
    width = None
    if parser.peek()[1] == "[":
        parser.take("[")
        msb = parser.take_int()
        parser.take(":")
        lsb = parser.take_int()
        parser.take("]")
        width = (msb, lsb)
    while True:
        name = parser.take_name()
        known = module["widths"].get(name, width)
        if known != width:
            raise NetlistError(f"{name} declared with two widths")
        module["widths"][name] = width
        if keyword in DIRECTIONS:
            module["directions"][name] = keyword
        separator = parser.take()
        if separator == ";":
            return
        if separator != ",":
            raise NetlistError(f"unsupported declaration of {name}")


def parse_instance(parser, module, cell):
    if parser.peek()[1] == "#":
        raise NetlistError(f"parameters on {cell} are not supported")
    instance = parser.take_name()
    parser.take("(")
    pins = {}
    while parser.peek()[1] != ")":
        if parser.peek()[1] != ".":
            raise NetlistError(f"{instance}: only named pin connections are supported")
        parser.take(".")
        pin = parser.take_name()
        parser.take("(")
        if parser.peek()[1] == ")":
            raise NetlistError(f"{instance}: pin {pin} is unconnected")
        kind, value = parser.peek()
        if kind in ("number", "based"):
            raise NetlistError(f"{instance}: constant {value} on pin {pin} has no tie cell")
        if value == "{":
            raise NetlistError(f"{instance}: concatenation on pin {pin} is not supported")
        net = parser.take_name()
        if parser.peek()[1] == "[":
            parser.take("[")
            index = parser.take_int()
            parser.take("]")
            net = f"{net}[{index}]"
        parser.take(")")
        if pin in pins:
            raise NetlistError(f"{instance}: pin {pin} connected twice")
        pins[pin] = net
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    module["cells"].append((cell, instance, pins))


def declared_bit(module, net):
    match = re.fullmatch(r"(.+)\[(\d+)\]", net)
    if net in module["widths"]:
        if module["widths"][net] is not None:
            raise NetlistError(f"whole bus {net} on a single-bit pin")
        return net
    if match and match.group(1) in module["widths"]:
        width = module["widths"][match.group(1)]
        index = int(match.group(2))
        if width is None or not min(width) <= index <= max(width):
            raise NetlistError(f"{net} is outside its declaration")
        return net
    raise NetlistError(f"net {net} is not declared")


def spice_name(name):
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(module, kit):
    names = {}

    def net_name(net):
        safe = spice_name(net)
        if safe.lower() in RESERVED_NETS:
            raise NetlistError(f"net {net} collides with a supply name")
        owner = names.setdefault(safe.lower(), net)
        if owner != net:
            raise NetlistError(f"nets {owner} and {net} both become {safe}")
        return safe

    # SUBCKT PORTS
    port_bits = []
    for port in module["ports"]:
        width = module["widths"][port]
        if width is None:
            port_bits.append(port)
        else:
            low, high = sorted(width)
            port_bits.extend(f"{port}[{i}]" for i in range(low, high + 1))
    header = [net_name(bit) for bit in port_bits] + ["vdd", "vss"]

    # CELLS
    used = set()
    lines = []
    for cell, instance, pins in module["cells"]:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit")
        for pin in pins:
            if pin not in kit[cell]:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: supply pin {pin} is wired in the netlist")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                bit = declared_bit(module, pins[pin])
                used.add(bit)
                nodes.append(net_name(bit))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
        lines.append(wrap(["X" + spice_name(instance)] + nodes + [cell]))

    for bit in port_bits:
        if bit not in used:
            raise NetlistError(f"port {bit} reaches no cell")

    out = [f"* {module['name']}, written from the gate-level netlist by verilog_to_spice.py", ""]
    out.append(wrap([".subckt", module["name"]] + header))
    out.extend(lines)
    out.append(f".ends {module['name']}")
    return "\n".join(out) + "\n"


def wrap(fields, width=100):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > width:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return "\n".join(lines)


def main(argv=None):
    default_kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                               "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    arguments = argparse.ArgumentParser(description="gate-level Verilog to an ngspice subcircuit")
    arguments.add_argument("verilog")
    arguments.add_argument("spice")
    arguments.add_argument("--kit", default=default_kit, help="the standard cells' SPICE")
    options = arguments.parse_args(argv)
    try:
        with open(options.verilog) as handle:
            module = parse_module(handle.read())
        text = convert(module, kit_ports(options.kit))
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {options.verilog}: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(options.spice)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(options.spice, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
