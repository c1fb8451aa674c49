import argparse
import dataclasses
import os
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
ROWS = 16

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


def strip(canvas, left, bottom, nets, widths):
    """A diffusion with a gate between each pair of terminals. Where two gates of unequal
    width share a terminal, the wider part steps back from the narrower gate."""
    terminals, gates, x = [], [], left
    for index, net in enumerate(nets):
        first, last = index == 0, index == len(nets) - 1
        length = END if first or last else MIDDLE
        beside = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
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
        for row in range(count):
            y = start + row * CONTACT_PITCH
            canvas.box(CONT, contact_left, y, contact_left + CONTACT, y + CONTACT)
        centre = contact_left + CONTACT // 2
        extra = snap(max(0, STRAP_LENGTH - span - 2 * METAL_END) // 2 + GRID - 1)
        terminal = Terminal(net, centre, start - METAL_END - extra, start + span + METAL_END + extra)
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


def draw_cell(layout):
    canvas = Canvas(layout, "rhbd10t")
    width = {name: nm(value) for name, value in WIDTH.items()}
    finger = {name: width[name] // P_FINGERS for name in ("P1", "P2", "P3", "P4")}
    for name in finger:
        if finger[name] * P_FINGERS != width[name] or finger[name] % GRID:
            raise SystemExit(f"{name}: {WIDTH[name]} um does not split into {P_FINGERS} fingers on the {GRID} nm grid")

    # VERTICAL PLAN
    # Rows mirror about the bottom edge, so the wordline contacts of two rows face each other there.
    wl_contact = 250
    wl_track = (wl_contact - 120, wl_contact + 120)
    i2_contact = wl_track[1] + METAL1_SPACE + METAL_END + CONTACT // 2
    n_bottom = i2_contact + PAD // 2 + POLY_SPACE + ENDCAP
    n_top = n_bottom + max(width[name] for name in ("N1", "N2", "N3", "N4", "N5", "N6"))
    i3_contact = n_top + ENDCAP + POLY_SPACE + PAD // 2
    i4_contact = i3_contact + PAD + POLY_SPACE
    p_bottom = i4_contact + PAD // 2 + POLY_SPACE + ENDCAP
    p_top = p_bottom + max(finger.values())
    i1_contact = p_top + ENDCAP + POLY_SPACE + PAD // 2
    tap_bottom = p_top + PSD_GATE + PSD_TAP
    tap_y = tap_bottom + PAD // 2
    height = tap_bottom + PAD + NWELL_TAP

    # HORIZONTAL PLAN
    p_left = NWELL_P
    p_strip = 2 * END + MIDDLE + 2 * GATE
    n_strip = 2 * END + 2 * MIDDLE + 3 * GATE
    cell_width = 2 * p_left + 2 * p_strip + (2 * END + 3 * MIDDLE + 4 * GATE) + 2 * ACTIV_SPACE
    tap_x = p_left + ACTIV_CONTACT + CONTACT // 2
    blb_x = tap_x + VIA_PAD[0] // 2 + METAL2_SPACE + BITLINE // 2
    n_left = blb_x - ACTIV_CONTACT - CONTACT // 2

    def mirror(x):
        return cell_width - x

    # P ROW
    # I1 and I2 sit in the left half and I3 and I4 in the right, so each unprotected pair is split across the cell.
    left, left_gates = strip(canvas, p_left, p_bottom, ["VDDC", "I1", "VDDC"], [finger["P1"]] * 2)
    centre, centre_gates = strip(canvas, p_left + p_strip + ACTIV_SPACE, p_bottom, ["VDD", "I2", "VDD", "I3", "VDD"],
                                 [finger["P2"]] * 2 + [finger["P3"]] * 2)
    right, right_gates = strip(canvas, mirror(p_left + p_strip), p_bottom, ["VDDC", "I4", "VDDC"], [finger["P4"]] * 2)
    p_node = {t.net: t for t in left + centre + right if t.net.startswith("I")}

    # N ROW
    n_left_terminals, n_left_gates = strip(canvas, n_left, n_bottom, ["BLB", "I1", "VSS", "I2"],
                                           [width["N5"], width["N1"], width["N2"]])
    n_right_terminals, n_right_gates = strip(canvas, mirror(n_left + n_strip), n_bottom, ["I3", "VSS", "I4", "BL"],
                                             [width["N3"], width["N4"], width["N6"]])
    n_terminals = n_left_terminals + n_right_terminals
    n_node = {t.net: t for t in n_terminals if t.net.startswith("I")}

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
    # From the left: N5 (WL), N1 (I2), N2 (I3), N3 (I2), N4 (I3), N6 (WL).
    n_gates = n_left_gates + n_right_gates
    n_widths = [width[name] for name in ("N5", "N1", "N2", "N3", "N4", "N6")]
    i2_x, i3_x = n_node["I2"].x, p_node["I3"].x
    for index in (0, 5):
        gate(canvas, n_gates[index], wl_contact, n_bottom + n_widths[index] + ENDCAP)
        poly_contact(canvas, n_gates[index] + GATE // 2, wl_contact)
    for index in (1, 3):
        gate(canvas, n_gates[index], i2_contact, n_bottom + n_widths[index] + ENDCAP)
    for index in (2, 4):
        gate(canvas, n_gates[index], n_bottom - ENDCAP, i3_contact)
    bus(canvas, n_gates[1], n_gates[3] + GATE, i2_contact)
    bus(canvas, n_gates[2], n_gates[4] + GATE, i3_contact)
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

    # WORDLINE AND BITLINES
    canvas.box(METAL1, 0, wl_track[0], cell_width, wl_track[1])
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
    for bottom, top in rails.values():
        canvas.box(METAL3, 0, bottom, cell_width, top)
    canvas.box(BOUNDARY, 0, 0, cell_width, height)

    plan = {"width": cell_width, "height": height, "wl": wl_track, "rails": rails,
            "bitlines": {"BLB": blb_x, "BL": mirror(blb_x)}}
    return canvas, plan


def label_cell(canvas, plan):
    bottom, top = plan["wl"]
    canvas.pin(METAL1, "WL", 0, bottom, PIN_LENGTH, top)
    for name, x in plan["bitlines"].items():
        canvas.pin(METAL2, name, x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
    for name, (bottom, top) in plan["rails"].items():
        canvas.pin(METAL3, name, 0, bottom, PIN_LENGTH, top)


def draw_column(layout, cell, plan):
    canvas = Canvas(layout, "bitcol")
    width, height = plan["width"], plan["height"]
    places = []
    for row in range(ROWS):
        # Odd rows are mirrored, so two rows share the NWell and the VDD rail at their common edge.
        place = db.Trans(0, row * height) if row % 2 == 0 else db.Trans(db.Trans.M0, 0, (row + 1) * height)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), place))
        places.append(place)

    # Metal4 straps join the rows' VDD and VSS rails, which the cells leave apart.
    top = ROWS * height
    for name, x in (("VSS", width // 2 - 1000), ("VDD", width // 2 + 1000)):
        canvas.box(METAL4, x - STRAP4 // 2, 0, x + STRAP4 // 2, top)
        bottom, upper = plan["rails"][name]
        for place in places:
            canvas.centred(VIA3, x, snap((place * db.Point(x, (bottom + upper) // 2)).y), VIA, VIA)
        canvas.pin(METAL4, name, x - STRAP4 // 2, 0, x + STRAP4 // 2, PIN_LENGTH)

    for name, x in plan["bitlines"].items():
        canvas.pin(METAL2, name, x - BITLINE // 2, 0, x + BITLINE // 2, PIN_LENGTH)
    for row, place in enumerate(places):
        for name, (bottom, upper) in (("WL", plan["wl"]), ("VDDC", plan["rails"]["VDDC"])):
            ends = sorted((place * db.Point(0, y)).y for y in (bottom, upper))
            canvas.pin(METAL1 if name == "WL" else METAL3, f"{name}{row}", 0, ends[0], PIN_LENGTH, ends[1])
    canvas.box(BOUNDARY, 0, 0, width, top)
    return canvas


def render(gds, png, pixels, turn=False):
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    shown = layout.top_cell()
    if turn:
        turned = layout.create_cell("turned")
        turned.insert(db.CellInstArray(shown.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
        shown = turned
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    view.set_config("text-visible", "false" if turn else "true")
    view.cellview(view.show_layout(layout, False)).cell = shown
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *pixels)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="where rhbd10t.gds and bitcol.gds are written")
    parser.add_argument("--images", type=Path, help="also draw bitcol_cell.png and bitcol_column.png here")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    # The column is drawn apart, so the cell's port labels stay out of it.
    for name in ("rhbd10t", "bitcol"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, plan = draw_cell(layout)
        if name == "rhbd10t":
            label_cell(cell, plan)
        else:
            cell = draw_column(layout, cell.cell, plan)
        cell.cell.write(str(args.folder / f"{name}.gds"))
    print(f"rhbd10t {plan['width'] / 1000:g} x {plan['height'] / 1000:g} um, "
          f"bitcol {plan['width'] / 1000:g} x {ROWS * plan['height'] / 1000:g} um")

    if args.images:
        args.images.mkdir(parents=True, exist_ok=True)
        render(args.folder / "rhbd10t.gds", args.images / "bitcol_cell.png", (510, 600))
        render(args.folder / "bitcol.gds", args.images / "bitcol_column.png", (1800, 110), turn=True)


if __name__ == "__main__":
    main()
