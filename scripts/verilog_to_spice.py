#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(tokens, position):
    """Read a net reference (name or name[bit]) and return it with the next position."""
    name = tokens[position]
    if re.fullmatch(r"\d+'[bhdoBHDO].*", name):
        raise NetlistError(f"constant {name} in the netlist; map it to a tie cell")
    if not (name.startswith("\\") or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name)):
        raise NetlistError(f"expected a net name, found '{name}'")
    name = name.lstrip("\\")
    position += 1
    if position < len(tokens) and tokens[position] == "[":
        if position + 2 >= len(tokens) or not tokens[position + 1].isdigit() or tokens[position + 2] != "]":
            raise NetlistError(f"garbled bit select after '{name}'")
        name = f"{name}[{tokens[position + 1]}]"
        position += 3
    return name, position


def expect(tokens, position, text):
    if position >= len(tokens) or tokens[position] != text:
        found = tokens[position] if position < len(tokens) else "end of file"
        raise NetlistError(f"expected '{text}', found '{found}'")
    return position + 1


def parse(text):
    """Return (module, ports, instances, aliases) of the single module in text."""
    tokens = TOKEN.findall(strip_comments(text))
    if not tokens or tokens[0] != "module":
        raise NetlistError("no module found")
    module = tokens[1]
    position = expect(tokens, 2, "(")
    ports = []
    while tokens[position] != ")":
        name, position = net_name(tokens, position)
        ports.append(name)
        if tokens[position] == ",":
            position += 1
    position = expect(tokens, position + 1, ";")

    instances = []
    aliases = []
    while position < len(tokens) and tokens[position] != "endmodule":
        word = tokens[position]
        if word in ("input", "output", "inout", "wire"):
            while position < len(tokens) and tokens[position] != ";":
                position += 1
            position = expect(tokens, position, ";")
        elif word == "assign":
            left, position = net_name(tokens, position + 1)
            position = expect(tokens, position, "=")
            right, position = net_name(tokens, position)
            position = expect(tokens, position, ";")
            aliases.append((left, right))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", word):
            cell = word
            instance, position = net_name(tokens, position + 1)
            position = expect(tokens, position, "(")
            connections = {}
            while tokens[position] != ")":
                position = expect(tokens, position, ".")
                pin = tokens[position]
                position = expect(tokens, position + 1, "(")
                if tokens[position] == ")":
                    raise NetlistError(f"{instance}: pin {pin} is unconnected")
                net, position = net_name(tokens, position)
                position = expect(tokens, position, ")")
                if pin in connections:
                    raise NetlistError(f"{instance}: pin {pin} connected twice")
                connections[pin] = net
                if tokens[position] == ",":
                    position += 1
            position = expect(tokens, position + 1, ";")
            instances.append((cell, instance, connections))
        else:
            raise NetlistError(f"unexpected '{word}'")
    if position >= len(tokens):
        raise NetlistError("missing endmodule")
    return module, ports, instances, aliases


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", net))


def convert(text, cell_pins, port_order=None):
    module, ports, instances, aliases = parse(text)
    if not instances:
        raise NetlistError("the module has no cell instances")

    # Merge assigned nets, keeping port names.
    rename = {}

    def root(net):
        while net in rename:
            net = rename[net]
        return net

    for left, right in aliases:
        left, right = root(left), root(right)
        if left == right:
            continue
        if right in ports and left in ports:
            raise NetlistError(f"ports {left} and {right} are shorted by an assign")
        if right in ports:
            rename[left] = right
        else:
            rename[right] = left

    if port_order is None:
        port_order = ports + list(SUPPLIES)
    missing = set(ports) - set(port_order)
    unknown = set(port_order) - set(ports) - set(SUPPLIES)
    if missing or unknown:
        raise NetlistError(f"port order does not match the module: missing {sorted(missing)}, unknown {sorted(unknown)}")

    names = {}
    for net in {root(net) for _, _, connections in instances for net in connections.values()} | set(ports):
        other = names.setdefault(spice_name(net), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become {spice_name(net)}")

    lines = [f".subckt {module} {' '.join(port_order)}"]
    for cell, instance, connections in instances:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: unknown cell {cell}")
        pins = cell_pins[cell]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(extra))}")
        nets = []
        for pin in pins:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in connections:
                nets.append(spice_name(root(connections[pin])))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
        lines.append(f"X{spice_name(instance)} {' '.join(nets)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description="Convert a flat gate netlist into a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=kit, help="SPICE file whose .subckt lines give the pin order")
    parser.add_argument("--ports", help="subcircuit pin order, supplies included")
    args = parser.parse_args(argv)

    try:
        with open(args.verilog) as handle:
            text = handle.read()
        result = convert(text, read_cell_pins(args.cells), args.ports.split() if args.ports else None)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
