#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


# KIT VIEWS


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


def read_pin_directions(path):
    """Pin directions of each cell in a Verilog model file."""
    with open(path) as handle:
        text = strip_comments(handle.read())
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, flags=re.S):
        pins = directions.setdefault(match.group(1), {})
        for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", match.group(2)):
            for name in names.replace(",", " ").split():
                pins[name] = kind
    if not directions:
        raise NetlistError(f"{path}: no modules")
    return directions


# WIRE CAPACITANCE
SPEF_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}
SPEF_KEYWORD = re.compile(r"\*[A-Z_]+\b")


def spef_name(name, name_map):
    if name.startswith("*") and name[1:].isdigit():
        if name not in name_map:
            raise NetlistError(f"{name} is not in the name map")
        name = name_map[name]
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total wire capacitance of each net in fF, from the *D_NET lines."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]

    unit = None
    pin_cap = None
    name_map = {}
    totals = {}
    position = 0
    while position < len(lines):
        line = lines[position]
        fields = line.split()
        position += 1
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]

        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{path}: unreadable {line!r}")
            unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif keyword == "*DESIGN_FLOW":
            match = re.search(r'"PIN_CAP\s+(\w+)"', line)
            if match:
                pin_cap = match.group(1)
        elif keyword == "*NAME_MAP":
            while position < len(lines) and not SPEF_KEYWORD.match(lines[position]):
                entry = lines[position].split()
                position += 1
                if not entry:
                    continue
                if len(entry) != 2 or not re.fullmatch(r"\*\d+", entry[0]):
                    raise NetlistError(f"{path}: unreadable name map line {' '.join(entry)!r}")
                name_map[entry[0]] = entry[1]
        elif keyword == "*D_NET":
            if unit is None:
                raise NetlistError(f"{path}: *D_NET before *C_UNIT")
            if len(fields) < 3:
                raise NetlistError(f"{path}: unreadable {line!r}")
            net = spef_name(fields[1], name_map)
            try:
                total = float(fields[2])
            except ValueError:
                raise NetlistError(f"{path}: unreadable capacitance in {line!r}") from None

            # The *CAP entries must add up to the total, which also catches a cut section.
            section = None
            summed = 0.0
            while True:
                if position >= len(lines):
                    raise NetlistError(f"{path}: net {net} has no *END")
                entry = lines[position].split()
                position += 1
                if not entry:
                    continue
                if entry[0] == "*END":
                    break
                if entry[0].startswith("*") and not entry[0][1:2].isdigit():
                    section = entry[0]
                    continue
                if section == "*CAP":
                    try:
                        summed += float(entry[-1])
                    except ValueError:
                        raise NetlistError(f"{path}: unreadable capacitor in net {net}") from None
            if abs(summed - total) > 1e-4 * total + 1e-9:
                raise NetlistError(f"{path}: net {net} totals {total} but its capacitors add to {summed:.6g}")
            if net in totals:
                raise NetlistError(f"{path}: net {net} appears twice")
            totals[net] = total * unit

    if unit is None:
        raise NetlistError(f"{path}: no *C_UNIT")
    # OpenROAD writes PIN_CAP NONE, so each total is the net's own wire, ground and coupling
    # capacitance. The kit's transistor netlists carry the pin loads, so nothing else is added.
    if pin_cap != "NONE":
        raise NetlistError(f"{path}: PIN_CAP is {pin_cap or 'not given'}; the totals must hold wire capacitance only")
    if not totals:
        raise NetlistError(f"{path}: no *D_NET")
    return totals


# NETLIST
def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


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


def convert(text, cell_pins, port_order=None, directions=None, wire_caps=None):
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
    elements = set()
    open_nets = set()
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
            elif directions is not None and directions.get(cell, {}).get(pin) == "output":
                # The flow leaves the outputs of its clock tree dummy loads open.
                own = spice_name(f"{instance}_{pin}_open")
                if own in names:
                    raise NetlistError(f"{instance}: net {own} for open pin {pin} already exists")
                names[own] = own
                open_nets.add(own)
                nets.append(own)
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
        element = f"X{spice_name(instance)}"
        elements.add(element)
        lines.append(f"{element} {' '.join(nets)} {cell}")

    if wire_caps is not None:
        lines += wire_loads(wire_caps, names, root, elements, open_nets)
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def wire_loads(wire_caps, names, root, elements, open_nets):
    """One kit wire load from each net to VSS, for every net of the netlist but the open outputs."""
    wired = {}
    for net, capacitance in wire_caps.items():
        if net in SUPPLIES:
            continue
        merged = root(net)
        if spice_name(merged) not in names or names[spice_name(merged)] != merged:
            raise NetlistError(f"net {net} of the SPEF is not in the netlist")
        if merged in wired:
            raise NetlistError(f"nets {wired[merged][0]} and {net} of the SPEF are one net in the netlist")
        wired[merged] = (net, capacitance)

    lines = []
    for name, net in sorted(names.items()):
        if net in open_nets:
            continue
        if net not in wired:
            raise NetlistError(f"net {net} has no capacitance in the SPEF")
        element = f"Xwire_{name}"
        if element in elements:
            raise NetlistError(f"wire load {element} has the name of an instance")
        lines.append(f"{element} {name} VSS cparasitic c={wired[net][1]:.4g}f")
    return lines


def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    parser = argparse.ArgumentParser(description="Convert a flat gate netlist into a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=os.path.join(kit, "spice/sg13g2_stdcell.spice"),
                        help="SPICE file whose .subckt lines give the pin order")
    parser.add_argument("--models", default=os.path.join(kit, "verilog/sg13g2_stdcell.v"),
                        help="Verilog models whose pin directions let open outputs have nets of their own")
    parser.add_argument("--ports", help="subcircuit pin order, supplies included")
    parser.add_argument("--spef", help="SPEF whose net totals become wire loads to VSS")
    args = parser.parse_args(argv)

    try:
        with open(args.verilog) as handle:
            text = handle.read()
        result = convert(text, read_cell_pins(args.cells), args.ports.split() if args.ports else None,
                         directions=read_pin_directions(args.models),
                         wire_caps=read_spef(args.spef) if args.spef else None)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
