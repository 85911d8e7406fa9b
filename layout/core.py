# core layout
import os

import pya

OUT = globals().get("out", "build/layout/core.gds")
PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
LAYER.update({name + "_text": (number, 25) for name, (number, _) in LAYER.items() if name[0] in "mt"})
LAYER.update({"m4_pin": (50, 2), "m5_pin": (67, 2), "boundary": (189, 4)})
L = {name: ly.layer(*spec) for name, spec in LAYER.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


def hline(layer, y, x1, x2, width=0.3):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    # cuts and landing pads from one metal up to another
    for level in range(METALS.index(low), METALS.index(high)):
        cut = CUTS[level]
        square(cut, x, y, 0.42 if cut == "tv1" else 0.19)
        square(METALS[level], x, y, 0.62 if cut == "tv1" else 0.4)
        square(METALS[level + 1], x, y, 1.64 if cut == "tv1" else 0.4)


def label(layer, name, x, y):
    top.shapes(L[layer + "_text"]).insert(pya.DText(name, snap(x), snap(y)))


def pin(layer, name, x1, y1, x2, y2):
    # pin shape and its label, at the cell's edge
    box(layer + "_pin", x1, y1, x2, y2)
    label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def extent(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(L[layer])).merged()
    return sorted((shape.bbox().to_dtype(ly.dbu) for shape in region.each()), key=lambda b: b.left)


# kit bipolar cell
kit = pya.Layout()
kit.read(PR_GDS)
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(kit.cell("npn13G2"))
UNIT = 5.8
ROW = 6.21

# supply trunks on metal 4 at both sides
VSS_LEFT, VCC_LEFT, VSS_RIGHT, VCC_RIGHT, NB_X = -2.2, -3.8, 141.4, 143.0, -1.0


def rail(net, layer, y, width=0.3):
    hline(layer, y, VCC_LEFT, VCC_RIGHT, width)
    for x in ((VSS_LEFT, VSS_RIGHT) if net == "VSS" else (VCC_LEFT, VCC_RIGHT)):
        via(x, y, layer, "m4")


def column(c):
    return 2.9 + UNIT * c


def npn(x, y):
    # The cell is turned half round, so the base is on top and the collector below.
    top.insert(pya.DCellInstArray(NPN.cell_index(), pya.DTrans(2, False, snap(x), snap(y))))
    for strip in (1.1425, -1.13):
        box("m2", x - 0.925, y + strip - 0.1175, x + 0.925, y + strip + 0.1175)
        for dx in (-0.5, 0.5):
            square("v1", x + dx, y + strip, 0.19)


def npn_dummy(x, y):
    top.insert(pya.DCellInstArray(NPN.cell_index(), pya.DTrans(2, False, snap(x), snap(y))))
    box("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.26)
    box("m1", x - 0.2, y + 1.26, x + 0.2, y + 2.88)


def ring_tie(x1, x2, y):
    # contacts along a shared ring segment, tied to VSS on metal 1
    count = int((x2 - x1 - 0.4) / 0.36)
    for index in range(count + 1):
        square("cont", x1 + 0.2 + index * 0.36, y, 0.16)
    box("m1", x1 + 0.1, y - 0.15, x2 - 0.1, y + 0.15)


def npn_row(x0, y, kinds):
    # kinds: None for a dummy, anything else for a drawn unit
    for index, kind in enumerate(kinds):
        (npn_dummy if kind is None else npn)(x0 + index * UNIT, y)
    return x0 - 3.15, x0 + (len(kinds) - 1) * UNIT + 3.15


def mos(kind, x0, y0, w, l, ng):
    # gate strap above the fingers with its contact on the left, sources down, drains up
    cell = pcell(kind, w=w, l=l, ng=ng)
    place(cell, x0, y0)
    strips = [b.left + x0 for b in extent(cell, "m1")]
    fingers = [(b.left + x0, b.right + x0) for b in extent(cell, "poly")]
    top = y0 + extent(cell, "activ")[0].top
    for left, right in fingers:
        box("poly", left, top + 0.18, right, top + 0.7)
    box("poly", x0 - 0.9, top + 0.3, fingers[-1][1], top + 0.7)
    box("poly", x0 - 0.9, top - 1.0, x0 - 0.5, top + 0.7)
    square("cont", x0 - 0.7, top - 0.8, 0.16)
    box("m1", x0 - 0.9, top - 1.0, x0 - 0.5, top - 0.6)
    for index, strip in enumerate(strips):
        if index % 2:
            box("m1", strip, top, strip + 0.16, top + 1.2)
        else:
            box("m1", strip, y0 - 0.6, strip + 0.16, y0)
    box("m1", strips[0], y0 - 0.9, strips[-1 - (len(strips) + 1) % 2] + 0.16, y0 - 0.6)
    box("m1", strips[1], top + 0.9, strips[-1 - len(strips) % 2] + 0.16, top + 1.2)
    box("tgo", x0 - 1.25, y0 - 1.3, strips[-1] + 0.7, top + 1.6)
    return {"gate": (x0 - 0.7, top - 0.8), "source": (strips[0], strips[-1] + 0.16, y0 - 0.75),
            "drain": (strips[1], strips[-1 - len(strips) % 2] + 0.16, top + 1.05), "right": strips[-1] + 0.16,
            "top": top + 1.6}


def mos_size(kind, w, l, ng):
    # finger height and active width of a device, for rows and pitches
    active = extent(pcell(kind, w=w, l=l, ng=ng), "activ")[0]
    return active.top, active.width()


def resistor(x0, y0, w, l):
    # vertical rppd, returns the centres of its bottom and top contacts
    place(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), x0, y0)
    return (x0 + w / 2, y0 - 0.28), (x0 + w / 2, y0 + l + 0.28)


def capacitor(x0, y0, size):
    # MIM with its corner at (x0, y0); bottom plate metal 5, top plate top metal 1
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x0, y0)


def top_tab(x, y_mim_top):
    # top plate out past the bottom plate, down to metal 4
    box("tm1", x - 0.82, y_mim_top - 1.0, x + 0.82, y_mim_top + 1.75)
    via(x, y_mim_top + 1.12, "m4", "tm1")
    return x, y_mim_top + 1.12


def bottom_tab(x, y_plate_edge):
    # bottom plate tab below the plate, down to metal 4
    box("m5", x - 0.2, y_plate_edge - 0.7, x + 0.2, y_plate_edge)
    via(x, y_plate_edge - 0.5, "m4", "m5")
    return x, y_plate_edge - 0.5


class Channel:
    """Horizontal buses between VSS shields; every drop crosses the whole channel."""

    GAP = 0.7
    SHIELD = 0.3

    def __init__(self, nets, y_top, width=0.3):
        self.lines = ["VSS"]
        for net in nets:
            self.lines += [net, "VSS"]
        self.width = {net: width for net in nets}
        self.width["VSS"] = self.SHIELD
        self.top = y_top
        self.y = {}
        self.rows = []
        edge = y_top
        for net in self.lines:
            centre = edge - self.width[net] / 2
            self.y.setdefault(net, centre)
            self.rows.append((net, centre))
            edge -= self.width[net] + self.GAP
        self.bottom = edge + self.GAP
        self.drops = []
        self.reserved = []
        self.slots = []

    def free(self, x, low, high):
        # nearest position in [low, high] that keeps 0.65 um from every drop
        for step in range(int((high - low) / 0.05) + 1):
            for candidate in (x + step * 0.05, x - step * 0.05):
                if low <= candidate <= high and all(abs(candidate - other) >= 0.65 for other in self.drops + self.reserved):
                    return snap(candidate)
        raise AssertionError(f"no room for a drop near {x:.3f}")

    def position(self, x, low, high):
        # a channel with slots takes its drops only there, so that every drop keeps the same neighbours
        if not self.slots:
            return self.free(x, low, high)
        open_slots = [slot for slot in self.slots if low <= slot <= high and slot not in self.drops]
        assert open_slots, f"no open slot in {low:.3f} to {high:.3f}"
        return min(open_slots, key=lambda slot: abs(slot - x))

    def drop(self, net, x, y_from, shielded=False):
        for other in self.drops + [other for other in self.reserved if abs(other - x) > 1e-6]:
            assert abs(other - x) >= 0.649, f"drops at {other:.3f} and {x:.3f} collide"
        self.drops.append(x)
        y1, y2 = min(y_from, self.bottom + 0.15), max(y_from, self.top - 0.15)
        vline("m4", x, y1, y2)
        if shielded:
            # VSS lines 1 um either side, tied to every shield they cross
            for x_shield in (x - 1.0, x + 1.0):
                vline("m4", x_shield, y1, y2)
                for line, y in self.rows:
                    if line == "VSS":
                        via(x_shield, y, "m3", "m4")
        y = self.y[net]
        if self.width[net] < 0.8:
            via(x, y, "m3", "m4")
            return
        # two cuts on a wide bus, which halves the via resistance of the drop
        for dy in (-0.205, 0.205):
            square("v3", x, y + dy, 0.19)
        box("m4", x - 0.15, y - 0.4, x + 0.15, y + 0.4)

    def finish(self):
        # buses as long as the drops need, shields out to the VSS trunks
        x1, x2 = min(self.drops) - 1.0, max(self.drops) + 1.0
        for net, y in self.rows:
            if net == "VSS":
                hline("m3", y, VSS_LEFT, VSS_RIGHT, self.SHIELD)
            else:
                hline("m3", y, x1, x2, self.width[net])
        for x in (VSS_LEFT, VSS_RIGHT):
            for net, y in self.rows:
                if net == "VSS":
                    via(x, y, "m3", "m4")


# Polyphase
# Each stage is one row of alternating resistors and capacitors in lane order 0 1 3 2, so lanes 0 and 2
# and lanes 1 and 3 share the row's centroid. A dummy resistor and a dummy capacitor close the row.
# Every node is a full-width bus between VSS shields, so all four lanes see the same wiring.
XM = 69.6
STAGES = [  # resistor width, length, capacitor side, input nets, output nets
    (5.0, 3.58, 13.5, ["INP", "INP", "INN", "INN"], ["A0", "A1", "A2", "A3"]),
    (3.0, 4.36, 14.3, ["A0", "A1", "A2", "A3"], ["B0", "B1", "B2", "B3"]),
    (3.0, 5.51, 10.4, ["B0", "B1", "B2", "B3"], ["P0", "P1", "P2", "P3"]),
]
ORDER = [("R", None), ("C", 0), ("R", 0), ("C", 1), ("R", 1), ("C", 3), ("R", 3), ("C", 2), ("R", 2), ("C", None)]
GAP = 1.0
P_BUS = 1.0
E_BUS = 1.0


def stage_row(stage, y_top, above, below):
    w, l, size, inputs, outputs = STAGES[stage]
    widths = [w + 0.4 if kind == "R" else size + 1.2 for kind, _ in ORDER]
    gap = GAP
    x = XM - (sum(widths) + gap * (len(widths) - 1)) / 2
    if below.slots:
        # one resistor every third slot, the dummy resistor's contact on the first
        gap = (3 * UNIT - widths[0] - widths[1]) / 2
        x = below.slots[0] - 0.2 - w / 2
    y_cap = y_top - 2.4 - size
    for (kind, lane), width in zip(ORDER, widths):
        if kind == "R":
            bottom, high = resistor(x + 0.2, y_cap + size / 2 - l / 2, w, l)
            for point, channel, net in ((high, above, inputs[lane] if lane is not None else "VSS"),
                                        (bottom, below, outputs[lane] if lane is not None else "VSS")):
                x_drop = channel.position(point[0], x + 0.6, x + w - 0.2)
                via(x_drop, point[1], "m1", "m4")
                channel.drop(net, x_drop, point[1], bool(channel.slots) and lane is not None)
        else:
            capacitor(x + 0.6, y_cap, size)
            upper = inputs[(lane - 1) % 4] if lane is not None else "VSS"
            lower = outputs[lane] if lane is not None else "VSS"
            x_drop = above.free(x + 0.6 + 0.65 * size, x + 1.6, x + size - 0.4)
            above.drop(upper, *top_tab(x_drop, y_cap + size))
            # The dummy's drop takes the right end of its window, so that the two dummy drops sit
            # between P0 and P1 followers and between P3 and P2 followers.
            target = x + 0.6 + (0.35 * size if lane is not None else size)
            x_drop = below.position(target, x + 1.0, x + size + 0.2)
            below.drop(lower, *bottom_tab(x_drop, y_cap - 0.6), bool(below.slots) and lane is not None)
        x += width + gap


def ptap_strip(x1, x2, y):
    # substrate ties on a 0.6 um strip of P+ active
    box("activ", x1, y - 0.3, x2, y + 0.3)
    box("psd", x1 - 0.2, y - 0.5, x2 + 0.2, y + 0.5)
    for index in range(int((x2 - x1 - 0.4) / 0.36) + 1):
        square("cont", x1 + 0.2 + index * 0.36, y, 0.16)


def dummy_mos(pins):
    # drain, gate and source of a dummy all on VSS
    x_gate, y_gate = pins["gate"]
    box("m1", x_gate - 0.2, pins["source"][2], x_gate + 0.2, pins["drain"][2] + 0.15)
    box("m1", x_gate - 0.2, pins["drain"][2] - 0.15, pins["drain"][0] + 0.16, pins["drain"][2] + 0.15)


# Top of the core: supply rail and input bias
y = -0.5
rail("VCC", "m3", y, 1.0)
for x_inner, x_outer in ((XM - 10.72, XM - 30.28), (XM + 10.72, XM + 30.28)):
    place(pcell("rppd", w="1u", l="19u", b=0), max(x_inner, x_outer) - 0.28, y - 2.5, 1)
    via(x_outer, y - 2.0, "m1", "m3")
    vline("m3", x_outer, y - 2.0, y)
inputs = Channel(["INP", "INN"], y - 3.2)
inputs.drop("INP", XM - 10.72, y - 2.0)
inputs.drop("INN", XM + 10.72, y - 2.0)
via(XM - 10.72, y - 2.0, "m1", "m4")
via(XM + 10.72, y - 2.0, "m1", "m4")

# Polyphase rows and the channels between them
FOLLOWERS = [0, 1, 2, 3, 3, 2, 1, 0, 2, 3, 0, 1, 1, 0, 3, 2]
channels = [inputs]
y = inputs.bottom - 0.5
for stage in range(3):
    if stage < 2:
        following = Channel(STAGES[stage][4], y - STAGES[stage][2] - 4.5)
    else:
        # Wide P buses, each follower tap fixed by its column, and the last stage's drops in slots
        # halfway between taps.
        following = Channel(STAGES[stage][4], y - STAGES[stage][2] - 4.5, P_BUS)
        following.reserved = [column(c) + 1.4 for c in range(4, 20)]
        following.slots = [snap(tap + UNIT / 2) for tap in following.reserved[:-1]]
    stage_row(stage, y, channels[-1], following)
    channels.append(following)
    y = following.bottom - 0.5
ppf_out = channels[-1]

# Followers: all four share one centroid, dummies at the ends
y_follow = y - 3.4
TAIL_KINDS = [("F", 0), ("F", 1), ("F", 3), ("F", 2), ("F", 0), ("F", 1), ("H", 0), ("H", 1), ("H", 3), ("H", 2),
              ("F", 3), ("F", 2), ("F", 0), ("F", 1), ("F", 3), ("F", 2)]
FOLLOWER_TAIL = ("nmosHV", "20u", "0.5u", 4)
HOLD = ("pmosHV", "10u", "0.45u", 2)
tail_height = max(mos_size(*FOLLOWER_TAIL)[0], mos_size(*HOLD)[0])
y_tail = y_follow - 6.6 - tail_height
emitters = Channel(["E0", "E1", "E2", "E3"], y_tail - 3.2, E_BUS)
x1, x2 = npn_row(column(3), y_follow, [None] + FOLLOWERS + [None])
ring_tie(x1, x2, y_follow + 2.88)
ring_tie(x1, x2, y_follow - 3.33)
for c, lane in zip(range(4, 20), FOLLOWERS):
    xc = column(c)
    y_base = y_follow + 1.1425
    square("v2", xc + 0.5, y_base, 0.19)
    hline("m3", y_base, xc + 0.35, xc + 1.4)
    via(xc + 1.4, y_base, "m3", "m4")
    ppf_out.drop(f"P{lane}", xc + 1.4, y_base)
    via(xc, y_follow, "m2", "m4")
    emitters.drop(f"E{lane}", xc, y_follow)
    vline("m2", xc - 0.6, y_follow - 1.13, y_follow - 1.8)
    square("v2", xc - 0.6, y_follow - 1.8, 0.19)
rail("VCC", "m3", y_follow - 1.8)
for y_ring in (y_follow + 2.88, y_follow - 3.33):
    rail("VSS", "m1", y_ring)

# Follower tails and hold switches
hold = []
y_gate, y_drain, y_top_tail = y_tail + tail_height - 0.8, y_tail + tail_height + 1.05, y_tail + tail_height + 1.6
for c, kind in zip(range(3, 21), [None] + TAIL_KINDS + [None]):
    xc = column(c)
    if kind is None:
        dummy_mos(mos(*FOLLOWER_TAIL[:1], xc - 3.0, y_tail, *FOLLOWER_TAIL[1:]))
        continue
    if kind[0] == "F":
        pins = mos(*FOLLOWER_TAIL[:1], xc - 3.0, y_tail, *FOLLOWER_TAIL[1:])
        via(*pins["gate"], "m1", "m3")
    else:
        pins = mos(*HOLD[:1], xc - 3.0, y_tail, *HOLD[1:])
        via(*pins["gate"], "m1", "m2")
        square("v1", (pins["source"][0] + pins["source"][1]) / 2, y_tail - 0.75, 0.19)
        # stretch the single drain strip out to the emitter drop
        box("m1", pins["drain"][0], y_drain - 0.15, xc - 1.2, y_drain + 0.15)
        hold.append(pins)
    via(xc - 1.4, y_drain, "m1", "m4")
    emitters.drop(f"E{kind[1]}", xc - 1.4, y_drain)
box("tgo", column(3) - 4.25, y_tail - 1.3, column(20) + 1.5, y_top_tail)
hline("m3", y_gate, NB_X, column(20))
via(NB_X, y_gate, "m3", "m4")

# The hold gates join on metal 2 above the tail gates' NB line, so that HOLDB can climb to metal 5
# left of the tail row and leave the cell at its left edge.
y_holdb = y_gate + 0.9
for pins in hold:
    vline("m2", pins["gate"][0], pins["gate"][1], y_holdb)
x_holdb = column(3) - 6.5
hline("m2", y_holdb, x_holdb, hold[-1]["gate"][0])
via(x_holdb, y_holdb, "m2", "m5")
rail("VCC", "m2", y_tail - 0.75)
x_well = (hold[0]["gate"][0] - 0.6, hold[-1]["right"] + 1.2)
box("nwell", x_well[0], y_tail - 3.0, x_well[1], y_top_tail + 0.1)
place(pcell("ntap1", w=f"{x_well[1] - x_well[0] - 2.0:.2f}u", l="1u"), x_well[0] + 1.0, y_tail - 2.6)
via(x_well[0] + 2.0, y_tail - 2.1, "m1", "m2")
vline("m2", x_well[0] + 2.0, y_tail - 2.1, y_tail - 0.75)
for x_from, x_to in ((VCC_LEFT, x_well[0] - 1.0), (x_well[1] + 1.0, VCC_RIGHT)):
    box("m1", x_from, y_tail - 2.35, x_to, y_tail - 0.6)
    ptap_strip(max(x_from, column(3) - 3.5), min(x_to, column(20) + 1.5), y_tail - 2.0)
for x in (VSS_LEFT, VSS_RIGHT):
    via(x, y_tail - 1.5, "m1", "m4")

# First pairs: each pair is a 2 x 4 common-centroid array between dummy columns, and its tail,
# loads, degeneration, bypass and steering pair sit in the column below it.
PAIR_ROWS = [[None, "A", "B", "B", "A", None], [None, "B", "A", "A", "B", None]]
COLUMN = 6 * UNIT
# trunks mirror about the column centre
TRUNK = {"OUTN": 1.2, "TA": 2.2, "TB": COLUMN - 2.2, "OUTP": COLUMN - 1.2}
LINE = {"OUTN": 1.8, "TA": 2.4, "TB": 3.0, "OUTP": 3.6}
y_pair = [emitters.bottom - 3.9, emitters.bottom - 3.9 - ROW]


def first_pair(k, bx):
    for row, y_row in enumerate(y_pair):
        npn_row(bx + 2.9, y_row, PAIR_ROWS[row])
        for j, side in enumerate(PAIR_ROWS[row]):
            if side is None:
                continue
            xc = bx + 2.9 + UNIT * j
            y_base = y_row + 1.1425
            x_drop = xc + 1.4 + row
            square("v2", xc + 0.5, y_base, 0.19)
            hline("m3", y_base, xc + 0.35, x_drop)
            via(x_drop, y_base, "m3", "m4")
            emitters.drop(f"E{k if side == 'A' else (k + 2) % 4}", x_drop, y_base)
            tail = "TA" if side == "A" else "TB"
            via(xc, y_row, "m2", "m4")
            vline("m4", xc, y_row, y_row - LINE[tail])
            via(xc, y_row - LINE[tail], "m3", "m4")
            out = "OUTN" if side == "A" else "OUTP"
            vline("m2", xc - 0.6, y_row - 1.13, y_row - LINE[out])
            square("v2", xc - 0.6, y_row - LINE[out], 0.19)
        for net, depth in LINE.items():
            hline("m3", y_row - depth, bx + 0.9, bx + COLUMN - 0.9)
            via(bx + TRUNK[net], y_row - depth, "m3", "m4")


y_loads = y_pair[1] - 4.5
PAIR_TAIL = ("nmosHV", "15u", "0.5u", 3)
STEER = ("pmosHV", "40u", "0.5u", 8)
BYPASS = 26.0
pair_tail_height, pair_tail_width = mos_size(*PAIR_TAIL)
steer_height, steer_width = mos_size(*STEER)

# Tail rows hang below the loads, each as tall as its fingers plus its gate strap and drain lines.
y_rows = [y_loads - 10.1 - pair_tail_height]
y_rows.append(y_rows[0] - 5.3 - pair_tail_height)
y_cap = y_rows[1] - 4.0
y_steer = y_cap - BYPASS - 3.1 - steer_height
y_bottom = y_steer - 4.0
TAILS = [[None, "A", "B", "B", "A", None], [None, "B", "A", "A", "B", None]]


def buffer(k, bx):
    first_pair(k, bx)

    # rail resistor, loads in halves, degeneration
    top_load = y_loads - 0.28
    bottom, high = resistor(bx + 3.6, top_load - 5.58, 4.0, 5.58)
    via(*high, "m1", "m3")
    via(*bottom, "m1", "m2")
    hline("m2", bottom[1], bottom[0], bx + 8.3)
    vline("m2", bx + 8.3, bottom[1], y_loads)
    for index, kind in enumerate([None, "N", "P", "P", "N", None]):
        bottom, high = resistor(bx + 8.9 + 3.0 * index, top_load - 4.19, 2.0, 4.19)
        if kind is None:
            box("m1", bottom[0] - 0.8, bottom[1] - 0.15, bottom[0] - 0.5, high[1] + 0.15)
            via(*bottom, "m1", "m2")
            vline("m2", bottom[0], bottom[1], y_loads - 6.7)
            square("v2", bottom[0], y_loads - 6.7, 0.19)
            continue
        square("v1", *high, 0.19)
        via(*bottom, "m1", "m2")
        depth = 5.3 if kind == "N" else 6.0
        vline("m2", bottom[0], bottom[1], y_loads - depth)
        square("v2", bottom[0], y_loads - depth, 0.19)
    hline("m2", y_loads, bx + 8.3, bx + 21.9)
    hline("m3", y_loads - 5.3, bx + TRUNK["OUTN"], bx + 21.9)
    hline("m3", y_loads - 6.0, bx + 12.9, bx + TRUNK["OUTP"])
    via(bx + TRUNK["OUTN"], y_loads - 5.3, "m3", "m4")
    via(bx + TRUNK["OUTP"], y_loads - 6.0, "m3", "m4")
    bottom, high = resistor(bx + 28.2, top_load - 1.7 - 1.89, 4.0, 1.89)
    via(*high, "m1", "m3")
    via(*bottom, "m1", "m3")
    hline("m3", high[1], bx + TRUNK["TA"], high[0])
    hline("m3", bottom[1], bottom[0], bx + TRUNK["TB"])
    via(bx + TRUNK["TA"], high[1], "m3", "m4")
    via(bx + TRUNK["TB"], bottom[1], "m3", "m4")

    # split tails, 2 x 4 common centroid between dummies
    # six tails centred in the column, 2.06 um between active areas
    tail_pitch = pair_tail_width + 2.06
    tail_left = (COLUMN - 6 * tail_pitch + 2.06) / 2
    for row, y_row in enumerate(y_rows):
        lines = {"A": y_row + pair_tail_height + 1.8, "B": y_row + pair_tail_height + 2.5}
        for index, side in enumerate(TAILS[row]):
            pins = mos(*PAIR_TAIL[:1], bx + tail_left + tail_pitch * index, y_row, *PAIR_TAIL[1:])
            if side is None:
                dummy_mos(pins)
                continue
            via(*pins["gate"], "m1", "m2")
            x_drain = (pins["drain"][0] + pins["drain"][1]) / 2
            via(x_drain, pins["drain"][2], "m1", "m2")
            vline("m2", x_drain, pins["drain"][2], lines[side])
            square("v2", x_drain, lines[side], 0.19)
        for net, side in (("TA", "A"), ("TB", "B")):
            hline("m3", lines[side], bx + TRUNK["TA"], bx + TRUNK["TB"])
            via(bx + TRUNK[net], lines[side], "m3", "m4")
        ptap_strip(bx + 1.0, bx + COLUMN - 1.0, y_row - 2.0)
        box("tgo", bx + 2.2, y_row - 1.3, bx + COLUMN - 2.8, pins["top"])

    # bypass capacitor: bottom plate to TA, top plate to TB
    capacitor(bx + 4.4, y_cap - BYPASS, BYPASS)
    y_mid = y_cap - BYPASS / 2
    box("m5", bx + TRUNK["TA"] - 0.3, y_mid - 0.3, bx + 3.8, y_mid + 0.3)
    via(bx + TRUNK["TA"], y_mid, "m4", "m5")
    box("tm1", bx + 29.4, y_mid - 0.82, bx + TRUNK["TB"] + 0.82, y_mid + 0.82)
    via(bx + TRUNK["TB"], y_mid, "m4", "tm1")

    # steering pair and its tail in one well
    pins = {}
    steer_gap = (COLUMN - 8.0 - 3 * steer_width) / 2
    for index, name in enumerate(("MCA", "MCT", "MCB")):
        pins[name] = mos(*STEER[:1], bx + 4.0 + index * (steer_width + steer_gap), y_steer, *STEER[1:])
        via(*pins[name]["gate"], "m1", "m4")
        vline("m4", pins[name]["gate"][0], pins[name]["gate"][1], y_bottom)
    y_steer_drain = pins["MCT"]["drain"][2]
    for name, net in (("MCA", "TA"), ("MCB", "TB")):
        x_drain = (pins[name]["drain"][0] + pins[name]["drain"][1]) / 2
        via(x_drain, y_steer_drain, "m1", "m3")
        hline("m3", y_steer_drain, x_drain, bx + TRUNK[net])
        via(bx + TRUNK[net], y_steer_drain, "m3", "m4")
        x_source = (pins[name]["source"][0] + pins[name]["source"][1]) / 2
        square("v1", x_source, y_steer - 0.75, 0.19)
    hline("m2", y_steer - 0.75, bx + 4.5, bx + COLUMN - 4.5)
    x_drain = (pins["MCT"]["drain"][0] + pins["MCT"]["drain"][1]) / 2
    via(x_drain, y_steer_drain, "m1", "m2")
    vline("m2", x_drain, y_steer_drain, y_steer - 0.75)
    x_source = (pins["MCT"]["source"][0] + pins["MCT"]["source"][1]) / 2
    box("m1", x_source - 0.2, y_steer - 2.4, x_source + 0.2, y_steer - 0.6)
    box("nwell", bx + 2.2, y_steer - 3.2, bx + COLUMN - 2.8, pins["MCT"]["top"] + 0.3)
    box("tgo", bx + 2.8, y_steer - 1.3, bx + COLUMN - 3.2, pins["MCT"]["top"])
    place(pcell("ntap1", w="26u", l="1u"), bx + 4.0, y_steer - 2.6)
    for x in (8.0, 17.4, 26.8):
        via(bx + x, y_steer - 2.1, "m1", "m3")

    # trunks and pins
    for net, x in TRUNK.items():
        vline("m4", bx + x, y_pair[0] - LINE["OUTN"], y_steer_drain if net in ("TA", "TB") else y_bottom)
    for name, x in (("OUTN", TRUNK["OUTN"]), ("OUTP", TRUNK["OUTP"])):
        PIN_AT_BOTTOM.append((bx + x, f"A{k}{name[-1]}"))
    for name, net in (("MCA", "CA"), ("MCT", "PB"), ("MCB", "CB")):
        PIN_AT_BOTTOM.append((pins[name]["gate"][0], f"{net}{k}"))


PIN_AT_BOTTOM = []
for k in range(4):
    buffer(k, COLUMN * k)

# shared rails of the buffers
for y_ring in (y_pair[0] + 2.88, y_pair[0] - 3.33, y_pair[1] - 3.33):
    ring_tie(-0.25, 4 * COLUMN + 0.25, y_ring)
    rail("VSS", "m1", y_ring)
rail("VCC", "m3", y_loads)
rail("VSS", "m3", y_loads - 6.7)
for y_row in y_rows:
    rail("VSS", "m1", y_row - 1.5, 1.7)
    hline("m2", y_row + pair_tail_height - 0.8, NB_X, 4 * COLUMN)
    via(NB_X, y_row + pair_tail_height - 0.8, "m2", "m4")
    rail("VSS", "m1", y_row - 0.75)
rail("VCC", "m3", y_steer - 2.1)

# channels, trunks and pins
for channel in channels + [emitters]:
    channel.finish()
y_top = -0.5
for x, net in ((VSS_LEFT, "VSS"), (VCC_LEFT, "VCC"), (VSS_RIGHT, "VSS"), (VCC_RIGHT, "VCC")):
    vline("m4", x, y_top, y_bottom, 1.0)
vline("m4", NB_X, y_gate, y_bottom)
for x in (XM - 10.72, XM + 10.72):
    vline("m4", x, -2.5, -0.15)

# Pins on the boundary: supplies, NB, outputs and steering at the bottom, inputs at the top, HOLDB at the left
edge = top.dbbox()
bottom_pins = [(x, net) for x, net in ((VSS_LEFT, "VSS"), (VCC_LEFT, "VCC"), (VSS_RIGHT, "VSS"), (VCC_RIGHT, "VCC"))]
bottom_pins += [(NB_X, "NB")] + [(x, net) for x, net in PIN_AT_BOTTOM]
for x, net in bottom_pins:
    width = 1.0 if net in ("VCC", "VSS") else 0.3
    box("m4", x - width / 2, edge.bottom, x + width / 2, y_bottom)
    pin("m4", net, x - width / 2, edge.bottom, x + width / 2, edge.bottom + 0.6)
for x, net in ((XM - 10.72, "INP"), (XM + 10.72, "INN")):
    pin("m4", net, x - 0.15, edge.top - 0.6, x + 0.15, edge.top)
box("m5", edge.left, y_holdb - 0.25, x_holdb + 0.2, y_holdb + 0.25)
pin("m5", "HOLDB", edge.left, y_holdb - 0.25, edge.left + 0.6, y_holdb + 0.25)
box("boundary", edge.left, edge.bottom, edge.right, edge.top)

# Move the corner to the origin and write
top.transform(pya.DTrans(pya.DVector(-edge.left, -edge.bottom)))
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUT}")
