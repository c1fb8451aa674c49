import argparse
import dataclasses
import os
from itertools import combinations
from pathlib import Path

import klayout.db as db

# DEVICE WIDTHS
# Gate widths in um, copied from cells/rhbd10t.spice. Every gate is 0.13 um long.
WIDTH = {
    "P1": 4.0, "P2": 7.0, "P3": 4.0, "P4": 4.0,
    "N1": 1.5, "N2": 2.0, "N3": 1.5, "N4": 1.5,
    "N5": 3.0, "N6": 3.0,
}
P_FINGERS = 2  # folded, so the four P devices fit a 6 um pitch
ACCESS_FINGERS = 2  # folded around a shared bitline contact, which cuts the N row and the bitline junction
ROWS = 16
COLUMNS = 16
REPLICA_ROWS = 16  # the rows at the far end of the dummy bitline that open on RWL
NODES = ("I1", "I2", "I3", "I4")

# LAYERS
ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
BOUNDARY = (189, 4)
PIN, TEXT = 2, 25

# RULES AND SIZES IN NM
GRID = 5
GATE = 130
CONTACT = 160
CONTACT_PITCH = 340
ACTIV_CONTACT = 70
CONTACT_GATE = 110
END = ACTIV_CONTACT + CONTACT + CONTACT_GATE
MIDDLE = 2 * CONTACT_GATE + CONTACT
ACTIV_SPACE = 210
ENDCAP = 180
POLY_SPACE = 180
POLY_ACTIV = 70
PAD = CONTACT + 2 * 70  # poly or tap square around one contact
STRAP = 220  # Metal1 over a contact column, wide enough for Via1
STRAP_LENGTH = 420  # shortest strap that holds a via and the 0.09 um2 minimum area
METAL_END = 50
METAL1_SPACE = 180
METAL2_SPACE = 210
METAL3_SPACE = 210
RAIL_SPACE = 300
VIA = 190
VIA_PAD = (260, 560)  # Metal2 landing, sized for the 0.144 um2 minimum area
BITLINE = 220
STRAP4 = 500
NWELL_P = 310  # NWell enclosure of P+ Activ
NWELL_TAP = 240
PSD_GATE = 300
PSD_TAP = 30
TAP_LENGTH = 420  # 0.3 um taps need this length for the 0.122 um2 minimum Activ area
PIN_LENGTH = 400


def nm(um):
    return round(um * 1000)


def snap(value):
    return value // GRID * GRID


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def pin(self, layer, text, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(layer[0], PIN)).insert(db.Box(left, bottom, right, top))
        self.cell.shapes(self.layout.layer(layer[0], TEXT)).insert(db.Text(text, (left + right) // 2, (bottom + top) // 2))


@dataclasses.dataclass
class Terminal:
    net: str
    x: int  # centre of its contact column
    bottom: int  # ends of its Metal1 strap
    top: int
    devices: tuple  # the gates on either side
    contacts: db.Region


def strip(canvas, left, bottom, nets, widths, devices):
    """A diffusion with a gate between each pair of terminals. Where two gates of unequal
    width share a terminal, the wider part steps back from the narrower gate."""
    terminals, gates, x = [], [], left
    for index, net in enumerate(nets):
        first, last = index == 0, index == len(nets) - 1
        length = END if first or last else MIDDLE
        sides = [i for i in (index - 1, index) if 0 <= i < len(widths)]
        beside = [widths[i] for i in sides]
        low, high = min(beside), max(beside)
        canvas.box(ACTIV, x, bottom, x + length, bottom + low)
        if high > low:
            step_left = x + POLY_ACTIV if widths[index - 1] < high else x
            step_right = x + length - POLY_ACTIV if widths[index] < high else x + length
            canvas.box(ACTIV, step_left, bottom, step_right, bottom + high)

        # Contacts go only where both gates are, because the step is too close for their enclosure.
        count = max(1, (low - 2 * ACTIV_CONTACT + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
        span = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
        start = snap(bottom + ACTIV_CONTACT + (low - 2 * ACTIV_CONTACT - span) // 2)
        contact_left = x + (ACTIV_CONTACT if first else CONTACT_GATE)
        contacts = db.Region()
        for row in range(count):
            y = start + row * CONTACT_PITCH
            canvas.box(CONT, contact_left, y, contact_left + CONTACT, y + CONTACT)
            contacts.insert(db.Box(contact_left, y, contact_left + CONTACT, y + CONTACT))
        centre = contact_left + CONTACT // 2
        extra = snap(max(0, STRAP_LENGTH - span - 2 * METAL_END) // 2 + GRID - 1)
        terminal = Terminal(net, centre, start - METAL_END - extra, start + span + METAL_END + extra,
                            tuple(devices[i] for i in sides), contacts)
        canvas.box(METAL1, centre - STRAP // 2, terminal.bottom, centre + STRAP // 2, terminal.top)
        terminals.append(terminal)

        x += length
        if not last:
            canvas.box(ACTIV, x, bottom, x + GATE, bottom + widths[index])
            gates.append(x)
            x += GATE
    return terminals, gates


def gate(canvas, x, bottom, top):
    canvas.box(GATPOLY, x, bottom, x + GATE, top)


def bus(canvas, left, right, y):
    canvas.box(GATPOLY, left, y - PAD // 2, right, y + PAD // 2)


def poly_contact(canvas, x, y):
    canvas.centred(GATPOLY, x, y, PAD, PAD)
    canvas.centred(CONT, x, y, CONTACT, CONTACT)


def via_stack(canvas, x, y):
    canvas.centred(VIA1, x, y, VIA, VIA)
    canvas.centred(METAL2, x, y, *VIA_PAD)
    canvas.centred(VIA2, x, y, VIA, VIA)


def node(canvas, lower, upper, bottom, top, jog):
    """Metal1 from a terminal in the N row to one in the P row, with a horizontal jog between the rows."""
    half = STRAP // 2
    canvas.box(METAL1, lower - half, bottom, lower + half, jog + half)
    canvas.box(METAL1, min(lower, upper) - half, jog - half, max(lower, upper) + half, jog + half)
    canvas.box(METAL1, upper - half, jog - half, upper + half, top)


def tie(canvas, terminals, net):
    """Metal1 from a node's strap to the next strap of its strip."""
    index = [t.net for t in terminals].index(net)
    node, supply = terminals[index], terminals[index + 1]
    middle = (max(node.bottom, supply.bottom) + min(node.top, supply.top)) // 2
    canvas.box(METAL1, node.x, middle - STRAP // 2, supply.x, middle + STRAP // 2)


def riser(canvas, x, y):
    """Vias from a Metal1 track up to a Metal4 strap, with landings laid along the track."""
    canvas.centred(VIA1, x, y, VIA, VIA)
    canvas.centred(METAL2, x, y, *reversed(VIA_PAD))
    canvas.centred(VIA2, x, y, VIA, VIA)
    canvas.centred(METAL3, x, y, *reversed(VIA_PAD))
    canvas.centred(VIA3, x, y, VIA, VIA)


def draw_cell(layout, replica=False):
    canvas = Canvas(layout, "replica_cell" if replica else "rhbd10t")
    width = {name: nm(value) for name, value in WIDTH.items()}
    fingers = {name: P_FINGERS if name.startswith("P") else ACCESS_FINGERS if name in ("N5", "N6") else 1
               for name in width}
    finger = {name: width[name] // count for name, count in fingers.items()}
    for name, count in fingers.items():
        if finger[name] * count != width[name] or finger[name] % GRID:
            raise SystemExit(f"{name}: {WIDTH[name]} um does not split into {count} fingers on the {GRID} nm grid")

    # VERTICAL PLAN
    # Rows mirror about the bottom edge, so the wordline contacts of two rows face each other there.
    wl_contact = 250
    wl_track = (wl_contact - 120, wl_contact + 120)
    i2_contact = wl_track[1] + METAL1_SPACE + METAL_END + CONTACT // 2
    n_bottom = i2_contact + PAD // 2 + POLY_SPACE + ENDCAP
    n_top = n_bottom + max(finger[name] for name in ("N1", "N2", "N3", "N4", "N5", "N6"))
    i3_contact = n_top + ENDCAP + POLY_SPACE + PAD // 2
    i4_contact = i3_contact + PAD + POLY_SPACE
    p_bottom = i4_contact + PAD // 2 + POLY_SPACE + ENDCAP
    p_top = p_bottom + max(finger[name] for name in ("P1", "P2", "P3", "P4"))
    i1_contact = p_top + ENDCAP + POLY_SPACE + PAD // 2
    tap_bottom = p_top + PSD_GATE + PSD_TAP
    tap_y = tap_bottom + PAD // 2
    height = tap_bottom + PAD + NWELL_TAP

    # HORIZONTAL PLAN
    p_left = NWELL_P
    p_strip = 2 * END + MIDDLE + 2 * GATE
    n_strip = 2 * END + 3 * MIDDLE + 4 * GATE
    cell_width = 2 * p_left + 2 * p_strip + (2 * END + 3 * MIDDLE + 4 * GATE) + 2 * ACTIV_SPACE
    tap_x = p_left + ACTIV_CONTACT + CONTACT // 2
    blb_x = tap_x + VIA_PAD[0] // 2 + METAL2_SPACE + BITLINE // 2
    n_left = blb_x - END - GATE - CONTACT_GATE - CONTACT // 2

    def mirror(x):
        return cell_width - x

    # P ROW
    # I1 and I2 sit in the left half and I3 and I4 in the right, so each unprotected pair is split across the cell.
    left, left_gates = strip(canvas, p_left, p_bottom, ["VDDC", "I1", "VDDC"], [finger["P1"]] * 2, ["P1"] * 2)
    centre, centre_gates = strip(canvas, p_left + p_strip + ACTIV_SPACE, p_bottom, ["VDD", "I2", "VDD", "I3", "VDD"],
                                 [finger["P2"]] * 2 + [finger["P3"]] * 2, ["P2"] * 2 + ["P3"] * 2)
    right, right_gates = strip(canvas, mirror(p_left + p_strip), p_bottom, ["VDDC", "I4", "VDDC"], [finger["P4"]] * 2,
                               ["P4"] * 2)
    p_node = {t.net: t for t in left + centre + right if t.net.startswith("I")}

    # N ROW
    # The outer fingers' I1 and I4 terminals sit at the cell's sides and join the inner ones above the row.
    n_left_names = ["N5", "N5", "N1", "N2"]
    n_right_names = ["N3", "N4", "N6", "N6"]
    n_left_terminals, n_left_gates = strip(canvas, n_left, n_bottom, ["I1", "BLB", "I1", "VSS", "I2"],
                                           [finger[name] for name in n_left_names], n_left_names)
    n_right_terminals, n_right_gates = strip(canvas, mirror(n_left + n_strip), n_bottom,
                                             ["I3", "VSS", "I4", "BL", "I4"],
                                             [finger[name] for name in n_right_names], n_right_names)
    n_terminals = n_left_terminals + n_right_terminals
    storage = [t for t in n_terminals if t.net in NODES]
    n_node = {net: min((t for t in storage if t.net == net), key=lambda t: abs(2 * t.x - cell_width)) for net in NODES}
    n_outer = [t for t in storage if t is not n_node[t.net]]

    # WELL AND TAPS
    canvas.box(NWELL, 0, (n_top + p_bottom) // 2, cell_width, height)
    canvas.box(PSD, 0, p_bottom - PSD_GATE, cell_width, p_top + PSD_GATE)
    canvas.centred(ACTIV, tap_x, tap_y, TAP_LENGTH, PAD)
    canvas.centred(CONT, tap_x, tap_y, CONTACT, CONTACT)
    canvas.centred(METAL1, tap_x, tap_y, PAD, PAD + 40)

    vss = [t for t in n_terminals if t.net == "VSS"]
    vss_y = (max(t.bottom for t in vss) + min(t.top for t in vss)) // 2
    substrate_x = cell_width // 2
    substrate_length = 2 * CONTACT + CONTACT_PITCH - CONTACT + 2 * ACTIV_CONTACT
    canvas.centred(ACTIV, substrate_x, vss_y, PAD, substrate_length)
    canvas.centred(PSD, substrate_x, vss_y, PAD + 2 * PSD_TAP, substrate_length + 2 * PSD_TAP)
    canvas.centred(METAL1, substrate_x, vss_y, PAD, substrate_length)
    for offset in (-CONTACT_PITCH // 2, CONTACT_PITCH // 2):
        canvas.centred(CONT, substrate_x, vss_y + offset, CONTACT, CONTACT)

    # N GATES AND BUSES
    # From the left: N5 (WL) twice, N1 (I2), N2 (I3), N3 (I2), N4 (I3), N6 (WL) twice.
    n_gates = n_left_gates + n_right_gates
    n_names = n_left_names + n_right_names
    n_x = {name: n_gates[n_names.index(name)] for name in ("N1", "N2", "N3", "N4")}
    i2_x, i3_x = n_node["I2"].x, p_node["I3"].x
    for index, name in enumerate(n_names):
        if name in ("N5", "N6"):
            gate(canvas, n_gates[index], wl_contact, n_bottom + finger[name] + ENDCAP)
            poly_contact(canvas, n_gates[index] + GATE // 2, wl_contact)
        elif name in ("N1", "N3"):
            gate(canvas, n_gates[index], i2_contact, n_bottom + finger[name] + ENDCAP)
        else:
            gate(canvas, n_gates[index], n_bottom - ENDCAP, i3_contact)
    bus(canvas, n_x["N1"], n_x["N3"] + GATE, i2_contact)
    bus(canvas, n_x["N2"], n_x["N4"] + GATE, i3_contact)
    poly_contact(canvas, i2_x, i2_contact)
    poly_contact(canvas, i3_x, i3_contact)

    # P GATES AND BUSES
    # From the left: P1 (I4) twice, P2 (I1) twice, P3 (I4) twice, P4 (I1) twice.
    p_gates = left_gates + centre_gates + right_gates
    p_heights = [finger[name] for name in ("P1", "P1", "P2", "P2", "P3", "P3", "P4", "P4")]
    i1_x, i4_x = p_node["I1"].x, p_node["I4"].x
    for index in (0, 1, 4, 5):
        gate(canvas, p_gates[index], i4_contact, p_bottom + p_heights[index] + ENDCAP)
    for index in (2, 3, 6, 7):
        gate(canvas, p_gates[index], p_bottom - ENDCAP, i1_contact)
    bus(canvas, p_gates[0], i4_x + PAD // 2, i4_contact)
    bus(canvas, i1_x - PAD // 2, p_gates[7] + GATE, i1_contact)
    poly_contact(canvas, i4_x, i4_contact)
    poly_contact(canvas, i1_x, i1_contact)

    # STORAGE NODES
    jog = max(t.top for t in n_terminals) + METAL1_SPACE + STRAP // 2
    reach = CONTACT // 2 + METAL_END
    node(canvas, n_node["I1"].x, i1_x, n_node["I1"].bottom, i1_contact + reach, jog)
    node(canvas, i2_x, p_node["I2"].x, i2_contact - reach, p_node["I2"].top, jog)
    node(canvas, n_node["I3"].x, i3_x, n_node["I3"].bottom, p_node["I3"].top, jog)
    node(canvas, n_node["I4"].x, i4_x, n_node["I4"].bottom, p_node["I4"].top, jog)
    for terminal in n_outer:
        node(canvas, terminal.x, n_node[terminal.net].x, terminal.bottom, jog + STRAP // 2, jog)
    if replica:
        tie(canvas, left, "I1")
        tie(canvas, centre, "I3")

    # WORDLINE AND BITLINES
    # A replica wordline stops short of the cell's sides, so that it never joins a real row beside it.
    inset = METAL1_SPACE if replica else 0
    canvas.box(METAL1, inset, wl_track[0], cell_width - inset, wl_track[1])
    for terminal in n_terminals:
        if terminal.net in ("BL", "BLB"):
            canvas.centred(VIA1, terminal.x, (terminal.bottom + terminal.top) // 2, VIA, VIA)
            canvas.box(METAL2, terminal.x - BITLINE // 2, 0, terminal.x + BITLINE // 2, height)

    # SUPPLY RAILS
    landing = METAL_END + VIA // 2
    vddc_y = max(t.bottom for t in left + right if t.net == "VDDC") + landing
    vdd_y = min(t.top for t in centre if t.net == "VDD") - landing
    for terminal in left + right + centre:
        if terminal.net in ("VDDC", "VDD"):
            via_stack(canvas, terminal.x, vddc_y if terminal.net == "VDDC" else vdd_y)
    for x in [t.x for t in vss] + [substrate_x]:
        via_stack(canvas, x, vss_y)
    via_stack(canvas, tap_x, tap_y)
    # VDDC stays narrow, because while the header is off its charge is all that P1 and P4 can spend.
    vdd_bottom = vdd_y - 200
    rails = {
        "VSS": (vss_y - RAIL_SPACE, vss_y + RAIL_SPACE),
        "VDDC": (vddc_y - RAIL_SPACE, min(vddc_y + RAIL_SPACE, vdd_bottom - RAIL_SPACE)),
        "VDD": (vdd_bottom, height),
    }
    if replica:
        # The holders' rail joins VDD, but stops short of the sides, where a real row's VDDC would meet it.
        canvas.box(METAL3, METAL3_SPACE, rails["VDDC"][0], cell_width - METAL3_SPACE, vdd_bottom)
        del rails["VDDC"]
    for bottom, top in rails.values():
        canvas.box(METAL3, 0, bottom, cell_width, top)
    canvas.box(BOUNDARY, 0, 0, cell_width, height)

    plan = {"width": cell_width, "height": height, "wl": wl_track, "inset": inset, "rails": rails,
            "bitlines": {"BLB": blb_x, "BL": mirror(blb_x)},
            "terminals": left + centre + right + n_terminals}
    return canvas, plan


def label_cell(canvas, plan):
    bottom, top = plan["wl"]
    canvas.pin(METAL1, "WL", plan["inset"], bottom, plan["inset"] + PIN_LENGTH, top)
    for name, x in plan["bitlines"].items():
        canvas.pin(METAL2, name, x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
    for name, (bottom, top) in plan["rails"].items():
        canvas.pin(METAL3, name, 0, bottom, PIN_LENGTH, top)


def row_places(plan):
    # Odd rows are mirrored, so two rows share the NWell and the VDD rail at their common edge.
    height = plan["height"]
    return [db.Trans(0, row * height) if row % 2 == 0 else db.Trans(db.Trans.M0, 0, (row + 1) * height)
            for row in range(ROWS)]


def row_span(place, bottom, top):
    return sorted((place * db.Point(0, y)).y for y in (bottom, top))


def straps(plan):
    middle = plan["width"] // 2
    return {"VSS": middle - 1000, "VDD": middle + 1000, "RWL": middle}


def label_rows(canvas, plan, left=0):
    for row, place in enumerate(row_places(plan)):
        for name, layer, (bottom, top) in (("WL", METAL1, plan["wl"]), ("VDDC", METAL3, plan["rails"]["VDDC"])):
            ends = row_span(place, bottom, top)
            canvas.pin(layer, f"{name}{row}", left, ends[0], left + PIN_LENGTH, ends[1])


def draw_column(layout, cell, plan, replica=False, labelled=True):
    canvas = Canvas(layout, "replica_column" if replica else "bitcol")
    width, height = plan["width"], plan["height"]
    places = row_places(plan)
    for place in places:
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), place))

    # Metal4 straps join the rows' VDD and VSS rails, which the cells leave apart.
    top = ROWS * height
    strap = straps(plan)
    for name in ("VSS", "VDD"):
        x = strap[name]
        canvas.box(METAL4, x - STRAP4 // 2, 0, x + STRAP4 // 2, top)
        bottom, upper = plan["rails"][name]
        for place in places:
            canvas.centred(VIA3, x, snap((place * db.Point(x, (bottom + upper) // 2)).y), VIA, VIA)

    # REPLICA WORDLINES
    # The far rows rise to their own Metal4 strap, and the others to the VSS strap.
    if replica:
        first = ROWS - REPLICA_ROWS
        wl_middle = sum(plan["wl"]) // 2
        for row, place in enumerate(places):
            riser(canvas, strap["RWL" if row >= first else "VSS"], (place * db.Point(0, wl_middle)).y)
        rwl_bottom = max(0, row_span(places[first], *plan["wl"])[0] - VIA)
        x = strap["RWL"]
        canvas.box(METAL4, x - STRAP4 // 2, rwl_bottom, x + STRAP4 // 2, top)

    if labelled:
        for name in ("VSS", "VDD"):
            x = strap[name]
            canvas.pin(METAL4, name, x - STRAP4 // 2, 0, x + STRAP4 // 2, PIN_LENGTH)
        for name, x in plan["bitlines"].items():
            label = "D" + name if replica else name
            canvas.pin(METAL2, label, x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
        if replica:
            x = strap["RWL"]
            canvas.pin(METAL4, "RWL", x - STRAP4 // 2, top - PIN_LENGTH, x + STRAP4 // 2, top)
        else:
            label_rows(canvas, plan)
    canvas.box(BOUNDARY, 0, 0, width, top)
    return canvas


def draw_array(layout, column, plan, replica, replica_plan):
    canvas = Canvas(layout, "bitarray")
    width = plan["width"]
    for index in range(COLUMNS):
        canvas.cell.insert(db.CellInstArray(column.cell_index(), db.Trans(index * width, 0)))
    # The replica column abuts column 15. Its wordlines and holders' rail stop short of its sides, so only
    # VDD and VSS join across.
    replica_left = COLUMNS * width
    canvas.cell.insert(db.CellInstArray(replica.cell_index(), db.Trans(replica_left, 0)))

    # The wordlines and the row rails run across every column, so one label each at the left edge will do.
    for index in range(COLUMNS):
        for name, x in plan["bitlines"].items():
            x += index * width
            canvas.pin(METAL2, f"{name}{index}", x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
    for name, x in replica_plan["bitlines"].items():
        x += replica_left
        canvas.pin(METAL2, f"D{name}", x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
    label_rows(canvas, plan)
    strap = straps(plan)
    for name in ("VSS", "VDD"):
        x = strap[name]
        canvas.pin(METAL4, name, x - STRAP4 // 2, 0, x + STRAP4 // 2, PIN_LENGTH)
    top = ROWS * plan["height"]
    x = replica_left + strap["RWL"]
    canvas.pin(METAL4, "RWL", x - STRAP4 // 2, top - PIN_LENGTH, x + STRAP4 // 2, top)
    canvas.box(BOUNDARY, 0, 0, replica_left + width, top)
    return canvas


# DRAIN SPACING
@dataclasses.dataclass
class Drain:
    net: str
    devices: str
    region: db.Region


def node_drains(cell, plan):
    """The diffusion pieces under the storage-node contacts of one cell."""
    layout = cell.layout()

    def drawn(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    diffusion = drawn(ACTIV) - drawn(GATPOLY)
    return [Drain(t.net, "/".join(sorted(set(t.devices))), diffusion.interacting(t.contacts))
            for t in plan["terminals"] if t.net in NODES]


def gap(first, second):
    pairs = first.separation_check(second, 20000, False, db.Metrics.Euclidian)
    return min((pair.distance() for pair in pairs), default=None)


def nearest(firsts, seconds):
    found = [(gap(a.region, b.region), a, b) for a in firsts for b in seconds]
    return min((item for item in found if item[0] is not None), key=lambda item: item[0])


def spacing(array, cell, plan):
    """Edge-to-edge spacing of the storage-node drains, within a cell and to its four neighbours in the array."""
    own = node_drains(cell.cell, plan)
    lines = []
    for first, second in combinations(NODES, 2):
        distance, a, b = nearest([d for d in own if d.net == first], [d for d in own if d.net == second])
        lines.append((f"{first} {second}", distance, f"{a.devices} to {b.devices}"))

    # Neighbours are found from the array's own placements, around a cell of an even row inside it.
    width, height = plan["width"], plan["height"]
    placed = {}
    iterator = db.RecursiveInstanceIterator(array.layout, array.cell)
    iterator.targets = [cell.cell.cell_index()]
    while not iterator.at_end():
        trans = iterator.trans() * iterator.inst_trans()
        centre = trans * db.Point(width // 2, height // 2)
        placed[centre.y // height, centre.x // width] = trans
        iterator.next()
    row, column = 2, 1
    here = [Drain(d.net, d.devices, d.region.transformed(placed[row, column])) for d in own]
    for name, place in (("left column", (row, column - 1)), ("right column", (row, column + 1)),
                        ("upper row, VDD edge", (row + 1, column)), ("lower row, wordline edge", (row - 1, column))):
        there = [Drain(d.net, d.devices, d.region.transformed(placed[place])) for d in own]
        for kind in ("N", "P"):
            distance, a, b = nearest([d for d in here if d.devices[0] == kind],
                                     [d for d in there if d.devices[0] == kind])
            lines.append((f"{name}, {kind}MOS", distance, f"{a.devices} ({a.net}) to {b.devices} ({b.net})"))

    table = [f"{'pair':<32} {'um':>6}  devices"]
    table += [f"{pair:<32} {distance / 1000:>6.2f}  {devices}" for pair, distance, devices in lines]
    return "\n".join(table) + "\n"


def render(gds, png, height, parts=1, band=0, space=0, texts=True):
    """Draws a GDS's top cell, or that cell cut into bands of the given height set side by side, in a
    picture of the given height in pixels."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    shown = layout.top_cell()
    if parts > 1:
        whole = shown.bbox()
        sheet = layout.create_cell("sheet")
        for part in range(parts):
            bottom = whole.bottom + part * band
            piece = layout.clip(shown.cell_index(), db.Box(whole.left, bottom, whole.right, bottom + band))
            sheet.insert(db.CellInstArray(piece, db.Trans(part * (whole.width() + space), -part * band)))
        shown = sheet
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    view.set_config("text-visible", "true" if texts else "false")
    view.cellview(view.show_layout(layout, False)).cell = shown
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = shown.bbox()
    view.save_image(str(png), round(height * box.width() / box.height()), height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="where the GDS files and spacing.txt are written")
    parser.add_argument("--images", type=Path, help="also draw the cell, column and array pictures here")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    # Each top cell is drawn in a layout of its own, so the cell's port labels stay out of the levels above.
    built = {}
    for name in ("rhbd10t", "bitcol", "bitarray", "replica_cell", "replica_column"):
        layout = db.Layout()
        layout.dbu = 0.001
        replica = name.startswith("replica")
        cell, plan = draw_cell(layout, replica)
        if name in ("rhbd10t", "replica_cell"):
            label_cell(cell, plan)
            top = cell
        else:
            top = draw_column(layout, cell.cell, plan, replica, labelled=name != "bitarray")
            if name == "bitarray":
                replica_cell, replica_plan = draw_cell(layout, replica=True)
                replica_column = draw_column(layout, replica_cell.cell, replica_plan, replica=True, labelled=False)
                top = draw_array(layout, top.cell, plan, replica_column.cell, replica_plan)
        top.cell.write(str(args.folder / f"{name}.gds"))
        built[name] = top, cell, plan

    width, height = plan["width"] / 1000, plan["height"] / 1000
    print(f"rhbd10t {width:g} x {height:g} um, bitcol {width:g} x {ROWS * height:g} um, "
          f"bitarray {(COLUMNS + 1) * width:g} x {ROWS * height:g} um with its replica column")
    report = spacing(*built["bitarray"])
    (args.folder / "spacing.txt").write_text(report)
    print(report, end="")

    if args.images:
        args.images.mkdir(parents=True, exist_ok=True)
        render(args.folder / "rhbd10t.gds", args.images / "bitcol_cell.png", 640)
        # The column is cut into four bands of four rows, since a whole one is too slender to read.
        band = ROWS // 4 * plan["height"]
        render(args.folder / "bitcol.gds", args.images / "bitcol_column.png", 1600, 4, band, 2000)
        # The array's port labels would only cover its cells at this scale.
        render(args.folder / "bitarray.gds", args.images / "bitarray.png", 1600, texts=False)


if __name__ == "__main__":
    main()
