# =============================================================================
# gm12.py : gdstk layout of the Gm1 and Gm2 pairs with choppers
# =============================================================================

import argparse
import pathlib

import gdstk

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "hvi": (75, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

CONTACT     = 170
CONTACT_GAP = 170
MCON_GAP    = 190
VIA         = 150
IMPLANT     = 125
TRACK       = 400

# Pair unit: four fingers of 18.75 um, so that every finger lies within the
# 15 um latch-up reach of the well ring above or below it.
PAIR_L       = 2000
PAIR_FINGER  = 18750
PAIR_SD      = 480
PAIR_PITCH   = PAIR_L + PAIR_SD
FINGERS      = 4
UNITS        = "DABBAABBAD"

CHOP_L       = 500
CHOP_MAIN    = 10000
CHOP_DUMMY   = 5000
CHOP_SD      = 600
CHOP_PITCH   = CHOP_L + CHOP_SD

# Row of the Gm1 pair in the upper half (the lower half mirrors it, all but the
# drain buses)
ROW_BOTTOM = 3500
ROW_TOP    = ROW_BOTTOM + PAIR_FINGER
ROW_GATES  = FINGERS * len(UNITS)
ROW_RIGHT  = ROW_GATES * PAIR_PITCH + PAIR_SD

# Tracks above the row, inside the well
GATE_A_Y  = ROW_TOP + 500
GATE_B_Y  = ROW_TOP + 1200
HEAD_LOW  = ROW_TOP + 400

# Channel buses between the two rows. The upper row takes its A drains to the
# far bus and the lower row its B drains, so that FA and FB each own one bus
# beside a source bus and one beside the axis.
NEAR_Y = 500
FAR_Y  = 1500
S_Y    = 2500
BUS    = 600
DRAINS = {"upper": {"DA": FAR_Y, "DB": NEAR_Y}, "lower": {"DA": NEAR_Y, "DB": FAR_Y}}
JOINT_X = {"DA": (-700, ROW_RIGHT + 700), "DB": (-1400, ROW_RIGHT + 1400)}

# Wells and rings
NTAP_INNER = (-700, ROW_BOTTOM - 700, ROW_RIGHT + 700, ROW_TOP + 1800)
NWELL_EDGE = 400
PTAP_GAP   = 450
RING       = 400

# Chopper column, left of the Gm1 ring
CHOP_TOP      = ROW_TOP - 2085
CHOP_RIGHT    = -3350
CHOP_GAP      = 1000
CHOP_LEVEL_P  = CHOP_TOP + 485
CHOP_LEVEL_PB = CHOP_LEVEL_P + 700
CHOP_SHIELD   = CHOP_LEVEL_PB + 700
CHOP_BOTTOM   = CHOP_TOP - CHOP_MAIN
SOUTH_P       = CHOP_BOTTOM - 485
SOUTH_PB      = SOUTH_P - 700
SOUTH_SHIELD  = SOUTH_PB - 700
SOUTH_IN_P    = SOUTH_PB - 1400
SOUTH_IN_N    = SOUTH_PB - 2100

CHOP_RING_BOTTOM = SOUTH_PB - 500
CHOP_RING_TOP    = CHOP_LEVEL_PB + 500

# Four strips of two gates each: GA dummies, two switch strips, GB dummies
CHOP_STRIP = 3 * CHOP_SD + 2 * CHOP_L
CHOP_LEFT  = CHOP_RIGHT - 4 * CHOP_STRIP - 3 * CHOP_GAP
RING_LEFT  = CHOP_LEFT - CHOP_GAP - RING

CLOCK_X   = {"P1": RING_LEFT - 1150, "P2": RING_LEFT - 1950, "P1B": RING_LEFT - 2750, "P2B": RING_LEFT - 3550}
LEFT_EDGE = RING_LEFT - 4150

HALVES = {
    "upper": {"S": "S1", "GA": "GA1", "GB": "GB1", "IN1": "INP", "IN3": "INN"},
    "lower": {"S": "S2", "GA": "GA2", "GB": "GB2", "IN1": "FBN", "IN3": "FBP"},
}


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Half:
    """Shapes of one half in upper-half coordinates, mirrored on output."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def column(self, layer, size, gap, x, y0, y1, margin):
        """Cuts centred on x, filling y0..y1 less the margin at each end."""
        span = y1 - y0 - 2 * margin
        count = max(1, (span - size) // (size + gap) + 1)
        used = count * size + (count - 1) * gap
        start = y0 + (y1 - y0 - used) // 2
        for index in range(count):
            bottom = start + index * (size + gap)
            self.box(layer, x - size // 2, bottom, x + size - size // 2, bottom + size)

    def row(self, layer, size, gap, y, x0, x1, margin):
        span = x1 - x0 - 2 * margin
        count = max(1, (span - size) // (size + gap) + 1)
        used = count * size + (count - 1) * gap
        start = x0 + (x1 - x0 - used) // 2
        for index in range(count):
            left = start + index * (size + gap)
            self.box(layer, left, y - size // 2, left + size, y + size - size // 2)

    def via(self, x, y):
        self.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def mcon(self, x, y):
        self.box("mcon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    def ring(self, kind, x0, y0, x1, y1, shared_right=False):
        """Tap ring whose inner edge is x0, y0, x1, y1, with li over it."""
        implant = "nsdm" if kind == "n" else "psdm"
        sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                 (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
        for side in sides:
            self.box("tap", *side)
            self.box("li", *side)
        self.box(implant, x0 - RING - IMPLANT, y0 - RING - IMPLANT, x1 + RING + IMPLANT, y0 + IMPLANT)
        self.box(implant, x0 - RING - IMPLANT, y1 - IMPLANT, x1 + RING + IMPLANT, y1 + RING + IMPLANT)
        self.box(implant, x0 - RING - IMPLANT, y0 + IMPLANT, x0 + IMPLANT, y1 - IMPLANT)
        self.box(implant, x1 - IMPLANT, y0 + IMPLANT, x1 + RING + IMPLANT, y1 - IMPLANT)
        # a side shared with the next ring takes its cuts from that ring
        right = x1 if shared_right else x1 + RING
        self.row("licon", CONTACT, 2 * CONTACT_GAP, y0 - RING // 2, x0 - RING, right, 120)
        self.row("licon", CONTACT, 2 * CONTACT_GAP, y1 + RING // 2, x0 - RING, right, 120)
        self.column("licon", CONTACT, 2 * CONTACT_GAP, x0 - RING // 2, y0 + 200, y1 - 200, 120)
        if not shared_right:
            self.column("licon", CONTACT, 2 * CONTACT_GAP, x1 + RING // 2, y0 + 200, y1 - 200, 120)


def strip(half, x, y0, y1, li_above=0):
    """Contacted source or drain strip centred on x, with li and mcons."""
    half.column("licon", CONTACT, CONTACT_GAP, x, y0, y1, 60)
    half.box("li", x - 125, y0 - 30, x + 125, y1 + 30 + li_above)
    half.column("mcon", CONTACT, MCON_GAP, x, y0, y1, 100)


def gate_head(half, x, y_low, up, count):
    """Poly contact head starting y_low beyond the diffusion edge (up: +1 or -1)."""
    near = y_low if up > 0 else -y_low
    pitch = CONTACT + CONTACT_GAP
    first = x - (count * CONTACT + (count - 1) * CONTACT_GAP) // 2
    for index in range(count):
        left = first + index * pitch
        half.box("licon", left, near, left + CONTACT, near + up * CONTACT)
    half_li = (count * CONTACT + (count - 1) * CONTACT_GAP) // 2
    half_li = max(half_li, 150)
    half.box("li", x - half_li, near - up * 80, x + half_li, near + up * (CONTACT + 80))


# -----------------------------------------------------------------------------
# Pair row
# -----------------------------------------------------------------------------

def strip_net(index):
    unit = UNITS[min(index, ROW_GATES - 1) // FINGERS]
    if index % 2 == 0 or unit == "D":
        return "S"
    return "DA" if unit == "A" else "DB"


def pair(half, drains):
    # diffusion and implant
    half.box("diff", 0, ROW_BOTTOM, ROW_RIGHT, ROW_TOP)
    half.box("psdm", -IMPLANT, ROW_BOTTOM - IMPLANT, ROW_RIGHT + IMPLANT, ROW_TOP + IMPLANT)

    # gates with contact heads above the row
    for gate in range(ROW_GATES):
        left = gate * PAIR_PITCH + PAIR_SD
        centre = left + PAIR_L // 2
        unit = UNITS[gate // FINGERS]
        half.box("poly", left, ROW_BOTTOM - 200, left + PAIR_L, ROW_TOP + 650)
        gate_head(half, centre, HEAD_LOW, 1, 3)
        if unit == "A":
            for dx in (-180, 180):
                half.mcon(centre + dx, GATE_A_Y)
        elif unit == "B":
            half.box("li", centre - 425, HEAD_LOW, centre + 425, GATE_B_Y + 170)
            for dx in (-180, 180):
                half.mcon(centre + dx, GATE_B_Y)
    half.box("npc", PAIR_SD - 100, HEAD_LOW - 100, ROW_RIGHT - PAIR_SD + 100, HEAD_LOW + CONTACT + 100)

    # dummy gates tied to the source strips beside them
    for first in (0, ROW_GATES - FINGERS):
        x0 = first * PAIR_PITCH + PAIR_SD + PAIR_L // 2 - 425
        x1 = (first + FINGERS - 1) * PAIR_PITCH + PAIR_SD + PAIR_L // 2 + 425
        half.box("li", x0, HEAD_LOW - 80, x1, HEAD_LOW + CONTACT + 80)

    # gate buses
    half.box("met1", -600, GATE_A_Y - TRACK // 2, ROW_RIGHT - PAIR_SD - 200, GATE_A_Y + TRACK // 2)
    half.box("met1", -600, GATE_B_Y - TRACK // 2, ROW_RIGHT - PAIR_SD - 200, GATE_B_Y + TRACK // 2)
    half.via(-400, GATE_A_Y)
    half.via(-400, GATE_B_Y)

    # source and drain strips down to the channel buses
    buses = {"S": S_Y} | drains
    for index in range(ROW_GATES + 1):
        x = index * PAIR_PITCH + PAIR_SD // 2
        net = strip_net(index)
        dummy = index % FINGERS != 0 and UNITS[index // FINGERS] == "D"
        strip(half, x, ROW_BOTTOM, ROW_TOP, li_above=(HEAD_LOW + 100 - ROW_TOP) if dummy else 0)
        half.box("met1", x - 200, buses[net] - BUS // 2, x + 200, ROW_TOP - 60)
        half.via(x, buses[net])
        if net == "S":
            half.mcon(x, NTAP_INNER[1] - RING // 2)

    # channel buses of this half
    half.box("met2", -1000, S_Y - BUS // 2, ROW_RIGHT + 1000, S_Y + BUS // 2)
    for y in (NEAR_Y, FAR_Y):
        half.box("met2", -1600, y - BUS // 2, ROW_RIGHT + 1600, y + BUS // 2)

    # well tied to the source, then the substrate ring
    x0, y0, x1, y1 = NTAP_INNER
    half.ring("n", x0, y0, x1, y1)
    edge = RING + NWELL_EDGE
    half.box("nwell", x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    gap = edge + PTAP_GAP
    half.ring("p", x0 - gap, y0 - gap, x1 + gap, y1 + gap)


# -----------------------------------------------------------------------------
# Chopper
# -----------------------------------------------------------------------------

def chopper(half):
    dummy_a = CHOP_LEFT
    switch_a = dummy_a + CHOP_STRIP + CHOP_GAP
    switch_b = switch_a + CHOP_STRIP + CHOP_GAP
    dummy_b = switch_b + CHOP_STRIP + CHOP_GAP
    levels = {"GA": GATE_A_Y, "GB": GATE_B_Y, "IN1": SOUTH_IN_P, "IN3": SOUTH_IN_N}

    def device_strip(x_left, height, nets, gates):
        top, bottom = CHOP_TOP, CHOP_TOP - height
        width = len(nets) * CHOP_SD + len(gates) * CHOP_L
        half.box("diff", x_left, bottom, x_left + width, top)
        half.box("nsdm", x_left - IMPLANT, bottom - IMPLANT, x_left + width + IMPLANT, top + IMPLANT)
        for index, net in enumerate(nets):
            x = x_left + index * CHOP_PITCH + CHOP_SD // 2
            strip(half, x, bottom, top)
            level = levels[net]
            if level > top:
                half.box("met1", x - 150, bottom + 60, x + 150, level + TRACK // 2)
            else:
                half.box("met1", x - 150, level - TRACK // 2, x + 150, top - 60)
            half.via(x, level)
        for index, clock in enumerate(gates):
            left = x_left + index * CHOP_PITCH + CHOP_SD
            centre = left + CHOP_L // 2
            north = clock in ("P1", "P1B")
            if north:
                half.box("poly", left, bottom - 200, left + CHOP_L, top + 650)
                gate_head(half, centre, top + 400, 1, 1)
                level = CHOP_LEVEL_P if clock == "P1" else CHOP_LEVEL_PB
                half.box("li", centre - 150, top + 320, centre + 150, level + 135)
            else:
                half.box("poly", left, bottom - 650, left + CHOP_L, top + 200)
                gate_head(half, centre, -(bottom - 400), -1, 1)
                level = SOUTH_P if clock == "P2" else SOUTH_PB
                half.box("li", centre - 150, level - 135, centre + 150, bottom - 320)
            half.mcon(centre, level)
            half.box("met1", centre - 200, level - 145, centre + 200, level + 145)
            half.via(centre, level)
        return x_left, x_left + width, bottom, top

    # Switches in two strips, GA |P1| IN1 |P2| GB and GA |P2| IN3 |P1| GB, so
    # that each gate net owns one end diffusion of each strip. The GA dummies
    # sit beside a GA end and the GB dummies beside a GB end, with the P2B
    # gate next to the switches on both sides, so that every clock sees GA and
    # GB alike.
    device_strip(switch_a, CHOP_MAIN, ["GA", "IN1", "GB"], ["P1", "P2"])
    device_strip(switch_b, CHOP_MAIN, ["GA", "IN3", "GB"], ["P2", "P1"])
    a_box = device_strip(dummy_a, CHOP_DUMMY, ["GA", "GA", "GA"], ["P1B", "P2B"])
    b_box = device_strip(dummy_b, CHOP_DUMMY, ["GB", "GB", "GB"], ["P2B", "P1B"])

    # contact cuts on poly need npc
    half.box("npc", dummy_a - 100, CHOP_TOP + 300, b_box[1] + 100, CHOP_TOP + 670)
    half.box("npc", switch_a - 100, CHOP_BOTTOM - 670, switch_b + CHOP_STRIP + 100, CHOP_BOTTOM - 300)
    for box in (a_box, b_box):
        half.box("npc", box[0] - 100, box[2] - 670, box[1] + 100, box[2] - 300)

    # clock and input lines to the left edge
    def gate_x(x_left, index):
        return x_left + index * CHOP_PITCH + CHOP_SD + CHOP_L // 2

    # Every clock line runs the full width, so that it crosses as many GA
    # straps as GB straps and couples alike into both gate nets.
    line_end = dummy_b + CHOP_STRIP + 200
    for clock, level in (("P1", CHOP_LEVEL_P), ("P1B", CHOP_LEVEL_PB), ("P2", SOUTH_P), ("P2B", SOUTH_PB)):
        half.box("met2", CLOCK_X[clock] - 200, level - TRACK // 2, line_end, level + TRACK // 2)

    # Grounded lines between the dummy phases and the GA and IN1 lines, which
    # would otherwise take about 1 fF more of P1B or P2B than GB and IN3 do
    for level in (CHOP_SHIELD, SOUTH_SHIELD):
        half.box("met2", LEFT_EDGE, level - TRACK // 2, line_end, level + TRACK // 2)
        half.via(RING_LEFT + RING // 2, level)
    for clock, level in (("P1", CHOP_LEVEL_P), ("P1B", CHOP_LEVEL_PB), ("P2", SOUTH_P), ("P2B", SOUTH_PB)):
        half.via(CLOCK_X[clock], level)
    in1_x = switch_a + CHOP_PITCH + CHOP_SD // 2
    in3_x = switch_b + CHOP_PITCH + CHOP_SD // 2
    half.box("met2", LEFT_EDGE, SOUTH_IN_P - TRACK // 2, in1_x + 200, SOUTH_IN_P + TRACK // 2)
    half.box("met2", LEFT_EDGE, SOUTH_IN_N - TRACK // 2, in3_x + 200, SOUTH_IN_N + TRACK // 2)
    half.label("met2", "IN1", LEFT_EDGE + 300, SOUTH_IN_P)
    half.label("met2", "IN3", LEFT_EDGE + 300, SOUTH_IN_N)

    # gate lines to the pair's gate buses
    half.box("met2", dummy_a + CHOP_SD // 2 - 200, GATE_A_Y - TRACK // 2, -200, GATE_A_Y + TRACK // 2)
    half.box("met2", dummy_a + CHOP_SD // 2 - 200, GATE_B_Y - TRACK // 2, -200, GATE_B_Y + TRACK // 2)

    # substrate ring, sharing its right side with the pair's ring
    gap = RING + NWELL_EDGE + PTAP_GAP
    pair_left = NTAP_INNER[0] - gap
    half.ring("p", dummy_a - CHOP_GAP, CHOP_RING_BOTTOM, pair_left - RING, CHOP_RING_TOP, shared_right=True)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def build():
    halves = {}
    for name in HALVES:
        halves[name] = Half()
        pair(halves[name], DRAINS[name])
        chopper(halves[name])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("gm12")
    scale = 1e-3

    def put(layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0 * scale, y0 * scale), (x1 * scale, y1 * scale), layer=number, datatype=datatype))

    def text(layer, name, x, y):
        number, datatype = LABELS[layer]
        cell.add(gdstk.Label(name, (x * scale, y * scale), layer=number, texttype=datatype))

    # both halves, the lower one mirrored about y = 0
    for name, nets in HALVES.items():
        sign = 1 if name == "upper" else -1
        for layer, x0, y0, x1, y1 in halves[name].shapes:
            put(layer, x0, sign * y0, x1, sign * y1)
        for layer, label, x, y in halves[name].labels:
            text(layer, nets.get(label, label), x, sign * y)
        text("met2", nets["S"], ROW_RIGHT // 2, sign * S_Y)

    # joints of the fold-node buses of the two halves
    for drain, port in (("DA", "FA"), ("DB", "FB")):
        upper, lower = DRAINS["upper"][drain], -DRAINS["lower"][drain]
        text("met2", port, ROW_RIGHT // 2, upper)
        for x in JOINT_X[drain]:
            put("met1", x - 200, min(upper, lower) - 200, x + 200, max(upper, lower) + 200)
            for y in (upper, lower):
                put("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    # clock columns joining both choppers
    for clock, x in CLOCK_X.items():
        level = {"P1": CHOP_LEVEL_P, "P1B": CHOP_LEVEL_PB, "P2": SOUTH_P, "P2B": SOUTH_PB}[clock]
        put("met1", x - 200, -level - 200, x + 200, level + 200)
        text("met1", clock, x, 0)

    # substrate bus on the left sides of both chopper rings
    top, bottom = CHOP_RING_TOP + RING, CHOP_RING_BOTTOM - RING
    put("met1", RING_LEFT, -top, RING_LEFT + RING, top)
    for sign in (1, -1):
        y = bottom + 100
        while y + CONTACT < top - 100:
            put("mcon", RING_LEFT + 115, sign * y, RING_LEFT + 285, sign * (y + CONTACT))
            y += CONTACT + MCON_GAP
    text("met1", "AVSS", RING_LEFT + RING // 2, 0)

    # thick-oxide marker over the whole block
    (x0, y0), (x1, y1) = [(round(x * 1000), round(y * 1000)) for x, y in cell.bounding_box()]
    put("hvi", x0 - 500, y0 - 500, x1 + 500, y1 + 500)
    return library, cell


# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

COLOURS = [("nwell", "#c8e6c9"), ("tap", "#8d6e63"), ("diff", "#66bb6a"), ("poly", "#e53935"),
           ("li", "#7e57c2"), ("met1", "#1e88e5"), ("met2", "#fb8c00")]


def picture(cell, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=(11, 6.2))
    for layer, colour in COLOURS:
        number, datatype = LAYERS[layer]
        polygons = [polygon.points for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45, label=layer))
    for label in cell.labels:
        upright = 90 if label.layer == LABELS["met1"][0] else 0
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center", rotation=upright)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.1), fontsize=7, ncol=len(COLOURS), frameon=False)
    axes.set_title("gm12: Gm1 row (top) and Gm2 row (bottom) in D A B B A A B B A D, CH1 and CH1F on the left", fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="Write the gm12 layout")
    parser.add_argument("--gds", default="build/gds/gm12.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    arguments = parser.parse_args()

    library, cell = build()
    target = pathlib.Path(arguments.gds)
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    print(f"layout written to {target}")
    if arguments.png:
        picture(cell, pathlib.Path(arguments.png))
        print(f"picture written to {arguments.png}")


if __name__ == "__main__":
    main()
