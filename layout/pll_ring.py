# Drawn CML ring

import os
import sys

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PRIMITIVES = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = os.environ.get("RING_GDS", "build/gds/pll_ring.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN = {"Metal2": (10, 2, 10, 25), "Metal3": (30, 2, 30, 25), "Metal4": (50, 2, 50, 25)}

# Band capacitors: one cap_cmim a bit, 4.6 um tall, width doubling from bit 0
CAP_HEIGHT = 4.6
CAP_WIDTHS = [1.15, 2.3, 4.6, 9.2, 18.4]
FIXED_CAP = (9.0, 6.4)
SWITCH_FINGERS = [1, 1, 2, 4, 8]
SWITCH_FINGER_WIDTH = [1.2, 2.4, 2.4, 2.4, 2.4]

# Tile grid
TILE = 68.6
# Bus lines from the outer edge in. The tail lines are high-impedance gate lines, so vss lines
# shield each of them from the rail and from the band lines, which switch by 1.2 V.
BUS = [("vrail", 1.6), ("vss", 1.6), ("tail_a", 0.4), ("vss", 0.4), ("tail_b", 0.4), ("vss", 0.4),
       ("band4", 0.4), ("band3", 0.4), ("band2", 0.4), ("band1", 0.4), ("band0", 0.4)]
BUS_SPACE = 0.4
SHIELD_TIE_Y = 60.0
QUAD_X = [-25.95, -19.25, -12.55, -5.85]  # Qx_p, Qs_p, Qs_n, Qx_n
QUAD_Y = 14.4
OUT_N_Y = 19.0
OUT_P_Y = 19.8
BANK_N_Y = 25.2
BANK_P_Y = 42.0
BANK_LEFT = -47.81
TAP_N_X = -4.0
TAP_P_X = -1.6


class Canvas:
    """Shapes and kit cells in one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in parameters.items()})
            if cell is None:
                sys.exit(f"the kit has no PCell {name}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        transform = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def via(self, bottom, top, x, y, columns=1, rows=1, pad=None):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

        # pads on the inner metals, which the stack draws under their minimum area
        stack = METALS[METALS.index(bottom) + 1:METALS.index(top)] if bottom in METALS else \
            METALS[:METALS.index(top)]
        for metal in stack:
            if metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
                half = 0.16 if metal == "Metal1" else 0.2
                width, height = pad or (2 * half, 2 * half)
                self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        pin_layer, pin_type, text_layer, text_type = PIN[layer]
        self.cell.shapes(self.layout.layer(pin_layer, pin_type)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(self.layout.layer(text_layer, text_type)).insert(pya.DText(text, x, y))


def contact_row(canvas, x1, x2, y):
    """Contacts along a substrate strip, with its first metal."""
    count = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        x = start + index * 0.36
        canvas.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    canvas.box("Metal1", x1, y - 0.15, x2, y + 0.15)


def substrate_strip(canvas, x1, x2, y):
    canvas.box("Activ", x1, y - 0.2, x2, y + 0.2)
    canvas.box("pSD", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    contact_row(canvas, x1 + 0.1, x2 - 0.1, y)


def bus_tap(canvas, net, y):
    """Line on Metal2 from the bus to the tile, with its stack on the bus."""
    x = bus_centre(net)
    canvas.via("Metal2", "Metal4", x, y)
    return x


def bus_lines():
    """Each bus line as (net, centre offset from the outer edge, width)."""
    offset = 0.2
    lines = []
    for net, width in BUS:
        lines.append((net, offset + width / 2, width))
        offset += width + BUS_SPACE
    return lines


def bus_centre(net):
    """Centre of the outermost bus line of a net, in the tile's x."""
    for name, centre, _ in bus_lines():
        if name == net:
            return -TILE + centre
    raise KeyError(net)


def draw_bus(canvas):
    """Concentric L on Metal4 along the outer edges; four tiles close it into loops."""
    for _, centre, width in bus_lines():
        outer, inner = centre - width / 2, centre + width / 2
        canvas.box("Metal4", -TILE + outer, 0, -TILE + inner, TILE - outer)
        canvas.box("Metal4", -TILE + outer, TILE - inner, 0, TILE - outer)

    # tie the shields to the wide vss line
    ground = [centre for name, centre, _ in bus_lines() if name == "vss"]
    for centre in ground:
        canvas.via("Metal3", "Metal4", -TILE + centre, SHIELD_TIE_Y)
    canvas.hline("Metal3", -TILE + ground[0] - 0.2, -TILE + ground[-1] + 0.2, SHIELD_TIE_Y, 0.29)


def draw_bank(canvas, x0, y0, tap_x):
    """Band capacitors of one output with their switches and bleeders."""
    plate_y = y0 + 10.4

    # global lines
    lines = {"vss": y0 + 0.3, "vrail": y0 + 1.05}
    for bit in range(5):
        lines[f"band{bit}"] = y0 + 1.65 + 0.6 * bit
    for net, y in lines.items():
        width = 0.6 if net == "vss" else 0.3
        bus_x = bus_tap(canvas, net, y)
        canvas.hline("Metal2", bus_x - 0.2, x0 + 43.25, y, width)
    substrate_strip(canvas, x0 + 0.2, x0 + 43.0, y0 + 0.3)
    for x in frange(x0 + 0.6, x0 + 42.8, 2.0):
        canvas.box("Via1", x - 0.095, y0 + 0.205, x + 0.095, y0 + 0.395)

    # plates
    left = 0.0
    risers = [41.6, 37.5, 32.5, 25.0, 10.0]
    plates = []
    for bit in reversed(range(5)):
        width = CAP_WIDTHS[bit]
        plates.append((bit, left))
        left += width + 1.2 + 0.4
    plates = dict(plates)
    for bit in range(5):
        cell = canvas.pcell("cmim", w=f"{CAP_WIDTHS[bit]}u", l=f"{CAP_HEIGHT}u")
        canvas.place(cell, x0 + plates[bit] + 0.6, plate_y + 0.6)
    canvas.box("TopMetal1", x0 + 0.9, plate_y + 0.9, tap_x + 0.82, plate_y + 4.9)

    # fixed load beside the bank, bottom plate on vss
    width, height = FIXED_CAP
    fixed_x, fixed_y = x0 - 1.0 - width, plate_y + 5.2 - height
    canvas.place(canvas.pcell("cmim", w=f"{width}u", l=f"{height}u"), fixed_x, fixed_y)
    canvas.box("TopMetal1", fixed_x + 0.3, fixed_y + 0.3, x0 + 0.9, plate_y + 4.9)
    canvas.via("Metal3", "Metal5", fixed_x + width / 2, fixed_y - 0.3)
    canvas.vline("Metal3", fixed_x + width / 2, lines["vss"], fixed_y - 0.3, 0.2)
    canvas.via("Metal2", "Metal3", fixed_x + width / 2, lines["vss"])
    canvas.via("Metal3", "TopMetal1", tap_x, plate_y + 2.9)

    # switch and bleeder of each bit
    for bit in range(5):
        draw_bit(canvas, x0 + risers[bit], y0, plate_y, bit, lines)


def draw_bit(canvas, riser, y0, plate_y, bit, lines):
    fingers = SWITCH_FINGERS[bit]
    finger_width = SWITCH_FINGER_WIDTH[bit]
    top = y0 + 9.48
    bottom = top - finger_width
    drain_y = top - 0.15
    source_y = bottom + 0.15

    # bottom plate riser
    canvas.via("Metal2", "Metal5", riser, plate_y + 0.3)
    canvas.vline("Metal2", riser, drain_y - 0.145, plate_y + 0.3, 0.29)

    # bleeder, hv nMOS turned upright
    bleeder_x = riser - 1.6
    bleeder = canvas.pcell("nmosHV", w="0.3u", l="4u", ng="1")
    canvas.place(bleeder, bleeder_x + 0.15, top - 4.68, rotation=1)
    canvas.box("GatPoly", bleeder_x + 0.33, top - 2.58, bleeder_x + 0.93, top - 2.08)
    canvas.box("ThickGateOx", bleeder_x - 0.67, top - 4.95, bleeder_x + 1.25, top + 0.27)
    canvas.via("GatPoly", "Metal3", bleeder_x + 0.7, top - 2.33)
    canvas.vline("Metal3", bleeder_x + 0.7, lines["vrail"], top - 2.33, 0.2)
    canvas.via("Metal2", "Metal3", bleeder_x + 0.7, lines["vrail"])
    canvas.box("Metal1", bleeder_x - 0.18, drain_y - 0.18, bleeder_x + 0.18, drain_y + 0.18)
    canvas.via("Metal1", "Metal2", bleeder_x, drain_y)
    source = top - 4.68 + 0.15
    canvas.box("Metal1", bleeder_x - 0.18, source - 0.18, bleeder_x + 0.18, source + 0.18)
    canvas.via("Metal1", "Metal3", bleeder_x, source)
    canvas.vline("Metal3", bleeder_x, lines["vss"], source, 0.2)
    canvas.via("Metal2", "Metal3", bleeder_x, lines["vss"])

    # switch, lv nMOS at minimum length
    left = riser + 0.5
    switch = canvas.pcell("nmos", w=f"{finger_width * fingers:.2f}u", l="0.13u", ng=str(fingers))
    canvas.place(switch, left, bottom)
    last_strip = left + 0.15 + 0.51 * fingers
    for strip in range(fingers + 1):
        x = left + 0.15 + 0.51 * strip
        y = drain_y if strip % 2 else source_y
        canvas.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        canvas.via("Metal1", "Metal2", x, y)
    drains_end = left + 0.15 + 0.51 * (fingers if fingers % 2 else fingers - 1)
    canvas.hline("Metal2", bleeder_x - 0.145, max(drains_end, riser) + 0.145, drain_y, 0.29)
    canvas.hline("Metal2", riser + 0.1 - 0.145, last_strip + 0.145, source_y, 0.29)
    canvas.via("Metal2", "Metal3", riser + 0.1, source_y)
    canvas.vline("Metal3", riser + 0.1, lines["vss"], source_y, 0.2)
    canvas.via("Metal2", "Metal3", riser + 0.1, lines["vss"])

    # gate bar and its line
    gate_x = left + 0.25
    canvas.box("GatPoly", left + 0.05, bottom - 0.7, left + 0.34 + 0.51 * (fingers - 1) + 0.13, bottom - 0.18)
    canvas.via("GatPoly", "Metal3", gate_x, bottom - 0.5)
    band = lines[f"band{bit}"]
    canvas.vline("Metal3", gate_x, band, bottom - 0.5, 0.2)
    canvas.via("Metal2", "Metal3", gate_x, band)


def draw_core(canvas, primitives, crossed):
    """Signal and cross pairs, loads, tails and the inputs of one stage."""
    npn = primitives
    qx_p, qs_p, qs_n, qx_n = QUAD_X
    yq = QUAD_Y

    # transistors and their substrate ring
    for x in QUAD_X:
        canvas.place(npn, x, yq)
        contact_row(canvas, x - 2.95, x + 2.95, yq - 2.88)
    canvas.box("Metal1", qx_p - 2.95, yq - 3.03, qx_n + 2.95, yq - 2.73)

    # terminals up to Metal3
    for x in QUAD_X:
        canvas.via("Metal1", "Metal3", x + 0.55, yq + 1.14, pad=(0.72, 0.2))
        canvas.via("Metal1", "Metal3", x - 0.55, yq - 1.13, pad=(0.72, 0.2))
        canvas.via("Metal2", "Metal3", x, yq)

    # outputs
    canvas.hline("Metal4", qx_p + 0.25, 0.0, OUT_N_Y, 0.4)
    canvas.hline("Metal4", qx_p - 0.85, 0.0, OUT_P_Y, 0.4)
    for x, y1, y2 in [(qx_p + 0.55, yq + 1.14, OUT_N_Y), (qs_p + 0.55, yq + 1.14, OUT_N_Y),
                      (qx_n - 0.55, yq - 1.13, OUT_N_Y), (qs_n + 0.55, yq + 1.14, OUT_P_Y),
                      (qx_n + 0.55, yq + 1.14, OUT_P_Y), (qx_p - 0.55, yq - 1.13, OUT_P_Y)]:
        canvas.vline("Metal3", x, y1, y2, 0.2)
        canvas.via("Metal3", "Metal4", x, y2)

    # rppd loads from the rail
    for x, line in [(qs_p, OUT_N_Y), (qs_n, OUT_P_Y)]:
        load = canvas.pcell("rppd", w="2u", l="2.9u", b="0")
        canvas.place(load, x - 1.0, 21.0)
        canvas.via("Metal1", "Metal3", x, 20.72)
        canvas.vline("Metal3", x, line, 20.72, 0.2)
        canvas.via("Metal3", "Metal4", x, line)
        for offset in (-0.6, 0.0, 0.6):
            canvas.via("Metal1", "Metal2", x + offset, 24.18)
    canvas.hline("Metal2", bus_tap(canvas, "vrail", 24.18) - 0.2, qs_n + 0.9, 24.18, 0.3)

    # emitter lines
    es_y, ex_y = 9.6, 8.8
    canvas.hline("Metal4", qs_p - 0.3, qs_n + 0.3, es_y, 0.4)
    canvas.hline("Metal4", qx_p - 0.3, qx_n + 0.3, ex_y, 0.4)
    for x in (qs_p, qs_n):
        canvas.vline("Metal3", x, es_y, yq, 0.2)
        canvas.via("Metal3", "Metal4", x, es_y)

    # tails and their lines
    vss_y, tail_b_y, tail_a_y, drain_y = 3.4, 8.3, 9.6, 7.0
    canvas.hline("Metal2", bus_tap(canvas, "vss", vss_y) - 0.2, qx_n + 2.75, vss_y, 0.3)
    canvas.hline("Metal2", bus_tap(canvas, "tail_b", tail_b_y) - 0.2, qx_n, tail_b_y, 0.3)
    canvas.hline("Metal2", bus_tap(canvas, "tail_a", tail_a_y) - 0.2, -16.8, tail_a_y, 0.3)
    signal_tail = canvas.pcell("nmos", w="17.6u", l="0.5u", ng="4")
    middle = (qs_p + qs_n) / 2
    canvas.place(signal_tail, middle - 1.91, 3.0)
    for strip in range(5):
        x = middle - 1.76 + 0.88 * strip
        canvas.via("Metal1", "Metal2", x, drain_y if strip % 2 else vss_y)
    canvas.hline("Metal2", middle - 1.025, middle + 1.025, drain_y, 0.29)
    canvas.via("Metal2", "Metal3", middle, drain_y)
    canvas.vline("Metal3", middle, drain_y, es_y, 0.2)
    canvas.via("Metal3", "Metal4", middle, es_y)
    canvas.box("GatPoly", middle - 1.57, 7.58, middle + 1.57, 8.0)
    canvas.via("GatPoly", "Metal3", middle - 1.1, 7.79, pad=(0.72, 0.2))
    canvas.vline("Metal3", middle - 1.1, 7.79, tail_a_y, 0.2)
    canvas.via("Metal2", "Metal3", middle - 1.1, tail_a_y)
    cross_tail = canvas.pcell("nmos", w="8.8u", l="0.5u", ng="2")
    for x in (qx_p, qx_n):
        canvas.place(cross_tail, x - 1.03, 3.0)
        for offset in (-0.88, 0.88):
            canvas.via("Metal1", "Metal2", x + offset, vss_y)
        canvas.via("Metal1", "Metal3", x, drain_y)
        canvas.vline("Metal3", x, drain_y, yq, 0.2)
        canvas.via("Metal3", "Metal4", x, ex_y)
        canvas.box("GatPoly", x - 0.69, 7.58, x + 0.69, 8.0)
        canvas.via("GatPoly", "Metal2", x - 0.45, 7.79)
        canvas.vline("Metal2", x - 0.45, 7.79, tail_b_y, 0.29)

    # substrate ring to vss
    for x in (qx_p - 2.6, qx_n + 2.6):
        canvas.via("Metal1", "Metal3", x, yq - 2.88)
        canvas.vline("Metal3", x, vss_y, yq - 2.88, 0.2)
        canvas.via("Metal2", "Metal3", x, vss_y)

    # inputs from the stage before, crossed once around the ring
    pin_a, pin_b = -OUT_P_Y, -OUT_N_Y
    base_a, base_b = qs_p - 0.55, qs_n - 0.55
    if not crossed:
        canvas.vline("Metal4", pin_a, 0.0, 0.5, 0.4)
        canvas.via("Metal3", "Metal4", pin_a, 0.3)
        canvas.vline("Metal3", pin_a, 0.3, yq - 1.13, 0.2)
        canvas.vline("Metal4", pin_b, 0.0, 1.2, 0.4)
        canvas.hline("Metal4", pin_b - 0.2, base_b + 0.2, 1.0, 0.4)
        canvas.via("Metal3", "Metal4", base_b, 1.0)
        canvas.vline("Metal3", base_b, 1.0, yq - 1.13, 0.2)
    else:
        canvas.vline("Metal4", pin_a, 0.0, 1.2, 0.4)
        canvas.hline("Metal4", pin_a - 0.2, base_b + 0.2, 1.0, 0.4)
        canvas.via("Metal3", "Metal4", base_b, 1.0)
        canvas.vline("Metal3", base_b, 1.0, yq - 1.13, 0.2)
        canvas.vline("Metal4", pin_b, 0.0, 0.5, 0.4)
        canvas.via("Metal3", "Metal4", pin_b, 0.3)
        canvas.vline("Metal3", pin_b, 0.3, 1.8, 0.2)
        canvas.via("Metal3", "Metal4", pin_b, 1.8)
        canvas.hline("Metal4", base_a - 0.2, pin_b + 0.2, 1.8, 0.4)
        canvas.via("Metal3", "Metal4", base_a, 1.8)
        canvas.vline("Metal3", base_a, 1.8, yq - 1.13, 0.2)

    # outputs up to the band capacitors
    canvas.vline("Metal3", TAP_N_X, OUT_N_Y, BANK_N_Y + 13.3, 0.2)
    canvas.via("Metal3", "Metal4", TAP_N_X, OUT_N_Y)
    canvas.vline("Metal3", TAP_P_X, OUT_P_Y, BANK_P_Y + 13.3, 0.2)
    canvas.via("Metal3", "Metal4", TAP_P_X, OUT_P_Y)


def frange(start, stop, step):
    value = start
    while value <= stop + 1e-9:
        yield value
        value += step


def draw_stage(layout, primitives, crossed):
    name = "pll_ring_stage_crossed" if crossed else "pll_ring_stage"
    tile = Canvas(layout, name)
    draw_bus(tile)
    draw_bank(tile, BANK_LEFT, BANK_N_Y, TAP_N_X)
    draw_bank(tile, BANK_LEFT, BANK_P_Y, TAP_P_X)
    draw_core(tile, primitives, crossed)
    return tile.cell


def load_primitives(layout):
    source = pya.Layout()
    source.read(PRIMITIVES)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(source.cell("npn13G2"))
    return npn


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    npn = load_primitives(layout)
    print("drawing the stages")
    crossed = draw_stage(layout, npn, True)
    straight = draw_stage(layout, npn, False)

    # stages turned about the ring's centre, stage 1 top left, clockwise
    top = Canvas(layout, "pll_ring")
    for stage, cell, rotation in [(1, crossed, 0), (2, straight, 3), (3, straight, 2), (4, straight, 1)]:
        top.place(cell, 0, 0, rotation=rotation)

    # ports
    print("labelling the ports")
    labelled = set()
    for net, centre, _ in bus_lines():
        if net not in labelled:
            top.label("Metal4", net, -TILE / 2, TILE - centre)
            labelled.add(net)
    top.label("Metal4", "o1p", -1.0, OUT_P_Y)
    top.label("Metal4", "o1n", -1.0, OUT_N_Y)
    top.label("Metal4", "o3p", 1.0, -OUT_P_Y)
    top.label("Metal4", "o3n", 1.0, -OUT_N_Y)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
