# ============================================================================
# arosh_disc.py  Layout of the discriminator in klayout.db
# ============================================================================

import argparse
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and dimensions
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "lvtn":  (125, 44),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

END_REGION  = 0.29   # contacted diffusion at the end of a strip
MID_REGION  = 0.28   # contacted diffusion between two gates
STUB        = 0.26   # metal 1 riser from a contact to its track
TRACK_PITCH = 0.42   # metal 2 tracks above a row
TRACK_WIDTH = 0.28
TRUNK_WIDTH = 0.34   # metal 3 between rows
RAIL        = 0.48   # metal 1 rail over the row's well tap
DIFF_ABOVE  = 0.75   # from the rail's foot to the diffusion
GAP         = 0.5    # between strips of one threshold type
VT_GAP      = 1.0    # between lvt and regular strips
ROW_GAP     = 0.4


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# Drawing surface
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.regions[layer].insert(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, snap(x), snap(y)))

    def save(self, path):
        # Implants and wells are closed over gaps below their spacing rule.
        for layer in ("nsdm", "psdm", "lvtn", "nwell"):
            self.regions[layer] = self.regions[layer].sized(200).sized(-200)
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        for layer, text, x, y in self.texts:
            self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

def diff_column(canvas, x, y1, y2, short=False):
    """Contacts a diffusion region from y1 to y2 up to metal 1; returns the metal's span.
    A short column has its metal 1 only over the top 0.9 um, the rest in li."""
    count = max(1, int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1)
    middle = snap((y1 + y2) / 2)
    first = snap(middle - (count - 1) * 0.17)
    for k in range(count):
        canvas.square("licon", x, first + k * 0.34, 0.085)
    li_bottom, li_top = first - 0.165, first + (count - 1) * 0.34 + 0.165
    canvas.box("li", x - 0.085, li_bottom, x + 0.085, li_top)
    height = min(li_top - li_bottom, 0.9) if short else li_top - li_bottom
    cuts = max(1, int((height - 0.17) / 0.36 + 1e-6) + 1)
    start = snap(li_top - height / 2 - (cuts - 1) * 0.18) if short else snap((li_bottom + li_top) / 2 - (cuts - 1) * 0.18)
    for k in range(cuts):
        canvas.square("mcon", x, start + k * 0.36, 0.085)
    return start - 0.145, start + (cuts - 1) * 0.36 + 0.145


def poly_contact(canvas, x, y):
    canvas.square("licon", x, y, 0.085)
    canvas.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    canvas.square("npc", x, y, 0.185)
    canvas.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    canvas.square("mcon", x, y, 0.085)
    canvas.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.075)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.14, x + 0.16, y + 0.14)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.1)
    canvas.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    canvas.box("met3", x - 0.17, y - 0.165, x + 0.17, y + 0.165)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.1)
    canvas.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    canvas.square("met4", x, y, 0.165)


def tap_strip(canvas, x1, y1, x2, y2, kind, margin=0.0):
    """A well or substrate tie with metal 1 over it, contacted along its longer
    side except for margin at either end, where a crossing strip has its own."""
    canvas.box("tap", x1 + 0.035, y1 + 0.035, x2 - 0.035, y2 - 0.035)
    canvas.box("nsdm" if kind == "p" else "psdm", x1 - 0.09, y1 - 0.09, x2 + 0.09, y2 + 0.09)
    canvas.box("met1", x1, y1, x2, y2)
    across = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1 if across else y2 - y1) - 2 * margin
    centre_x, centre_y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
    if across:
        canvas.box("li", x1 + 0.05, centre_y - 0.165, x2 - 0.05, centre_y + 0.165)
    else:
        canvas.box("li", centre_x - 0.165, y1 + 0.05, centre_x + 0.165, y2 - 0.05)
    for cut, pitch, spare in (("licon", 0.34, 0.48), ("mcon", 0.38, 0.39)):
        cuts = max(1, int((length - spare) / pitch) + 1)
        for k in range(cuts):
            offset = snap((k - (cuts - 1) / 2) * pitch)
            canvas.square(cut, centre_x + offset * across, centre_y + offset * (not across), 0.085)


# ----------------------------------------------------------------------------
# Rows of transistors
# ----------------------------------------------------------------------------

class Strip:
    """One diffusion with gates; regions holds the nets between and beside them."""

    def __init__(self, w, l, gates, regions, vt="lvt", bar=False, x=None, joined=(), short=()):
        assert len(regions) == len(gates) + 1
        self.w, self.l, self.gates, self.regions = w, l, gates, regions
        self.vt, self.bar, self.x = vt, bar, x
        self.joined, self.short = set(joined), set(short)

    @property
    def length(self):
        return 2 * END_REGION + len(self.gates) * self.l + (len(self.gates) - 1) * MID_REGION

    @property
    def extent(self):
        return self.length + (0.45 if self.bar else 0.0)


def mos(w, l, gate, source, drain, vt="lvt", fingers=1, x=None):
    """A plain device, its fingers sharing one gate bar."""
    regions = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return Strip(w / fingers, l, [gate] * fingers, regions, vt, bar=True, x=x)


class Row:
    def __init__(self, canvas, kind, y0, strips, tracks, x0=0.0):
        self.canvas, self.kind, self.y0 = canvas, kind, y0
        self.rail = "VDD" if kind == "p" else "VSS"
        self.strips, self.tracks = strips, tracks
        self.w_max = max(strip.w for strip in strips)
        self.y_diff = y0 + DIFF_ABOVE
        track_base = self.y_diff + self.w_max + 0.55
        self.track_y = {net: snap(track_base + 0.14 + k * TRACK_PITCH) for k, net in enumerate(tracks) if net}
        self.top = snap(track_base + len(tracks) * TRACK_PITCH + 0.1)
        self.stubs = []
        self.spans = {}
        self.ringed = False
        self.place(x0)

    def place(self, x0):
        cursor, previous = x0, None
        for strip in self.strips:
            if strip.x is None:
                if previous is not None:
                    cursor += VT_GAP if previous.vt != strip.vt else GAP
                strip.x = cursor
            cursor = strip.x + strip.extent
            previous = strip
        self.left = self.strips[0].x - 0.6
        self.right = max(strip.x + strip.extent for strip in self.strips) + 0.6

    def draw(self):
        for strip in self.strips:
            self.draw_strip(strip)
        self.draw_stubs()
        bottom, top = self.y_diff, self.y_diff + self.w_max
        if self.kind == "p":
            self.canvas.box("nwell", self.left - 0.2, self.y0 - 0.15, self.right + 0.2, top + 0.3)
        tap_strip(self.canvas, self.left, self.y0, self.right, self.y0 + RAIL, self.kind, margin=RAIL if self.ringed else 0.0)

    def draw_strip(self, strip):
        canvas, y, w, l = self.canvas, self.y_diff, strip.w, strip.l
        x = strip.x
        canvas.box("diff", x, y, x + strip.length, y + w)
        canvas.box("psdm" if self.kind == "p" else "nsdm", x - 0.125, y - 0.125, x + strip.length + 0.125, y + w + 0.125)
        if strip.vt == "lvt":
            canvas.box("lvtn", x - 0.18, y - 0.18, x + strip.length + 0.18, y + w + 0.18)

        gate_left = [x + END_REGION + k * (l + MID_REGION) for k in range(len(strip.gates))]
        centres = [x + 0.145] + [left + l + 0.14 for left in gate_left[:-1]] + [x + strip.length - 0.145]
        contact_y = y + w + 0.32
        for net, centre in zip(strip.regions, centres):
            bottom, top = diff_column(canvas, centre, y, y + w, net in strip.short)
            self.stubs.append([net, centre, bottom, top])

        for k, (net, left) in enumerate(zip(strip.gates, gate_left)):
            canvas.box("poly", left, y - 0.13, left + l, y + w + 0.485)
            if strip.bar or k - 1 in strip.joined:
                continue
            centre = left + l / 2
            if k in strip.joined:
                canvas.box("poly", left, y + w + 0.155, gate_left[k + 1] + l, y + w + 0.485)
            poly_contact(canvas, centre, contact_y)
            if net == self.rail:
                # A dummy's gate joins its outer diffusion, which goes to the rail.
                side = 0 if k == 0 else k + 1
                assert strip.regions[side] == self.rail
                canvas.box("met1", centres[side], contact_y - 0.145, centre, contact_y + 0.145)
                for stub in self.stubs:
                    if stub[1] == centres[side] and stub[0] == self.rail:
                        stub[3] = max(stub[3], contact_y + 0.145)
            else:
                self.stubs.append([net, centre, contact_y - 0.145, contact_y + 0.145])

        if strip.bar:
            contact_x = centres[-1] + 0.44
            canvas.box("poly", gate_left[0], y + w + 0.155, contact_x + 0.135, y + w + 0.485)
            poly_contact(canvas, contact_x, contact_y)
            self.stubs.append([strip.gates[0], contact_x, contact_y - 0.145, contact_y + 0.145])

    def draw_stubs(self):
        for net, x, bottom, top in self.stubs:
            reached = False
            if net == self.rail:
                bottom, reached = self.y0 + 0.2, True
            if net in self.track_y:
                track = self.track_y[net]
                top = max(top, track + 0.16)
                via1(self.canvas, x, track)
                low, high = self.spans.get(net, (x, x))
                self.spans[net] = (min(low, x), max(high, x))
                reached = True
            assert reached, f"{net} has no track in the row at {self.y0:.2f}"
            self.canvas.box("met1", x - STUB / 2, bottom, x + STUB / 2, top)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw_tracks(self):
        for net, (low, high) in self.spans.items():
            y = self.track_y[net]
            self.canvas.box("met2", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)


def ring(canvas, x1, y1, x2, y2, kind):
    """A guard ring of well or substrate ties, with the well over it for a p ring."""
    tap_strip(canvas, x1, y1, x2, y1 + RAIL, kind, margin=RAIL)
    tap_strip(canvas, x1, y2 - RAIL, x2, y2, kind, margin=RAIL)
    tap_strip(canvas, x1, y1, x1 + RAIL, y2, kind, margin=RAIL)
    tap_strip(canvas, x2 - RAIL, y1, x2, y2, kind, margin=RAIL)
    if kind == "p":
        canvas.box("nwell", x1 - 0.15, y1 - 0.15, x2 + 0.15, y2 + 0.15)


# ----------------------------------------------------------------------------
# Load array
# ----------------------------------------------------------------------------

# Unit fingers as (gate, drain): A and B are the diodes XMD1 and XMD2, 1 to 6
# the sections XMH1 to XMH6. All sources are at VSS.
UNIT = {
    "A": ("X1", "X1"),
    "B": ("X2", "X2"),
    "1": ("X2", "X1"),
    "2": ("X2", "X1"),
    "3": ("GM", "DM"),
    "4": ("X1", "X2"),
    "5": ("X1", "X2"),
    "6": ("X1", "X2"),
}

# Pairs of fingers share a drain, so a pair holds one drain net. Every device
# has its centroid within 0.08 of a finger pitch and 0.08 of a row pitch of the
# array's centre, and the sections of either side within 0.04 at 3:3 and at
# 4:2, so a linear gradient moves neither ratio. XMH2 and XMH3 have odd
# leftovers with different drains, which sit back to back on an island of
# their own in column 6 of row 2. Every row breaks its diffusion around
# column 6 so that the columns stay aligned.
LOAD_ROWS = [
    "BB AA 33 55 B4 66 BB 22 44",
    "55 BB 11 66 A1 AA 11 AA 33",
    "AA 22 AA 22 44 BB 23 BB AA",
    "44 33 66 BB 11 AA BB 55 56",
]
LOAD_ISLAND = 6


def load_row(pattern):
    slots = pattern.split()
    left, island, right = slots[:LOAD_ISLAND], slots[LOAD_ISLAND], slots[LOAD_ISLAND + 1:]

    # End dummies give the outer fingers the neighbours of the inner ones.
    def chain(pairs, dummy_left, dummy_right):
        gates, regions = (["VSS"], ["VSS", "VSS"]) if dummy_left else ([], ["VSS"])
        joined = []
        for pair in pairs:
            if UNIT[pair[0]][0] == UNIT[pair[1]][0]:
                joined.append(len(gates))
            gates += [UNIT[pair[0]][0], UNIT[pair[1]][0]]
            assert UNIT[pair[0]][1] == UNIT[pair[1]][1], pair
            regions += [UNIT[pair[0]][1], "VSS"]
        if dummy_right:
            gates.append("VSS")
            regions.append("VSS")
        return Strip(0.6, 0.6, gates, regions, joined=joined)

    if UNIT[island[0]][1] == UNIT[island[1]][1]:
        middle = chain([island], False, False)
    else:
        # Leftover fingers: drains at the island's ends, shared source inside
        middle = Strip(0.6, 0.6, [UNIT[island[0]][0], UNIT[island[1]][0]], [UNIT[island[0]][1], "VSS", UNIT[island[1]][1]])
    return [chain(left, True, False), middle, chain(right, False, True)]


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# ABBA over two rows, every pair of fingers sharing its drain, so both
# devices have their centroid at the centre of the quad
PAIR_ROWS = ["AABBBBAA", "BBAAAABB"]
PAIR_UNIT = {"A": ("INP", "X1"), "B": ("INN", "X2")}


def pair_row(pattern):
    gates = [PAIR_UNIT[letter][0] for letter in pattern]
    regions = ["TAIL"]
    for k in range(0, len(pattern), 2):
        regions += [PAIR_UNIT[pattern[k]][1], "TAIL"]
    # The sources are at TAIL, so the dummies stand on islands of their own.
    dummy = [Strip(8.75, 1.1, ["VDD"], ["VDD", "VDD"]) for _ in range(2)]
    return [dummy[0], Strip(8.75, 1.1, gates, regions, short={"X1", "X2"}), dummy[1]]


# ----------------------------------------------------------------------------
# Trim DAC units
# ----------------------------------------------------------------------------

# Two rows of five positions between end dummies, each a pair of units that
# share a drain. Bit 3's pairs take the outer positions and bit 2's the inner
# ones on opposite sides, so the larger weights straddle the array. The odd
# unit of bit 0 and a dummy fill the middle column.
def dac_rows():
    unit = dict(w=1, l=4, vt="std")
    row_a = [
        Strip(gates=["VSS"] + ["VBN"] * 4, regions=["VSS", "VSS", "U3", "VSS", "U2", "VSS"], **unit),
        Strip(gates=["VBN"], regions=["VSS", "U0"], **unit),
        Strip(gates=["VBN"] * 4 + ["VSS"], regions=["VSS", "U1", "VSS", "U3", "VSS", "VSS"], **unit),
    ]
    row_b = [
        Strip(gates=["VSS"] + ["VBN"] * 4, regions=["VSS", "VSS", "U3", "VSS", "VBN", "VSS"], **unit),
        Strip(gates=["VSS"], regions=["VSS", "VSS"], **unit),
        Strip(gates=["VBN"] * 4 + ["VSS"], regions=["VSS", "U2", "VSS", "U3", "VSS", "VSS"], **unit),
    ]
    return row_a, row_b


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "PD", "IB", "INP", "INN", "SHIFT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "OUT"]


def build():
    canvas = Canvas("arosh_disc")
    rows = []
    y = 0.0

    def add(kind, strips, tracks, x0=0.0, bounds=None, below=ROW_GAP):
        nonlocal y
        row = Row(canvas, kind, y + below if rows else y, strips, tracks, x0)
        if bounds:
            row.left, row.right = bounds
            row.ringed = True
        rows.append(row)
        y = row.top
        return row

    # Trim DAC and its switches
    dac_a, dac_b = dac_rows()
    add("n", dac_a, ["VBN", "U0", "U1", "U2", "U3"])
    add("n", dac_b, ["VBN", "U2", "U3"])
    add("n", [
        mos(0.5, 0.15, "TRIM0", "U0", "TRM", "std"),
        mos(0.5, 0.15, "TRIM1", "U1", "TRM", "std"),
        mos(0.5, 0.15, "TRIM2", "U2", "TRM", "std"),
        mos(0.5, 0.15, "TRIM3", "U3", "TRM", "std"),
        mos(1, 0.15, "TRIM4", "TRM", "TRP", "std"),
        mos(1, 0.15, "PD", "VSS", "VBN", "std"),
        mos(1, 0.15, "PD", "VSS", "VBC", "std"),
        mos(4, 1, "VBC", "VFL", "VBC"),
        mos(1.18, 0.6, "VFL", "VSS", "VFL"),
    ], ["U0", "U1", "U2", "U3", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRM", "TRIM4", "TRP", "PD", "VBN", "VBC", "VFL"])

    # Control inverters, output buffer, second stage, floor bias and trim mirror
    add("n", [
        mos(1, 0.15, "PD", "VSS", "OUTA", "std"),
        mos(0.5, 0.15, "OUTA", "VSS", "OUTB", "std"),
        mos(1, 0.15, "OUTB", "VSS", "OUT", "std"),
        mos(0.5, 0.15, "PD", "VSS", "PDB", "std"),
        mos(0.5, 0.15, "SHIFT", "VSS", "SHIFTB", "std"),
        mos(0.5, 0.15, "TRIM4", "VSS", "SIGNB", "std"),
    ], ["OUTA", "OUTB", "OUT", "PD", "PDB", "SHIFT", "SHIFTB", "TRIM4", "SIGNB"])
    add("p", [
        mos(8, 4, "IB", "VDD", "VBC"),
        mos(4, 3.2, "IB", "VDD", "VBN"),
        mos(4, 2, "TRP", "VDD", "TRP"),
        mos(4, 2, "TRP", "X2", "VDD"),
        mos(4, 0.5, "Y", "VDD", "Y"),
        mos(8, 0.5, "Y", "VDD", "OUTA"),
        mos(1, 0.15, "PDB", "VDD", "Y", "std"),
        mos(1, 0.15, "OUTA", "VDD", "OUTB", "std"),
        mos(2, 0.15, "OUTB", "VDD", "OUT", "std"),
        mos(1, 0.15, "PD", "VDD", "PDB", "std"),
        mos(1, 0.15, "SHIFT", "VDD", "SHIFTB", "std"),
        mos(1, 0.15, "TRIM4", "VDD", "SIGNB", "std"),
        mos(1, 0.15, "TRIM4", "VDD", "TRP", "std"),
    ], ["IB", "VBC", "VBN", "Y", "OUTA", "OUTB", "OUT", "PD", "PDB", "SHIFT", "SHIFTB", "TRIM4", "SIGNB", "TRP", "X2"])

    # Switches, clamps and second-stage inputs, X1's on the left and X2's on
    # the right of the core's axis
    core = add("n", [
        mos(2, 0.5, "X1", "VSS", "OUTA"),
        mos(2, 0.5, "VBC", "VDD", "X1"),
        mos(1, 0.15, "SHIFT", "GM", "X1", "std"),
        mos(2, 0.15, "SHIFTB", "DM", "X1", "std"),
        mos(2, 0.15, "SHIFT", "X2", "DM", "std"),
        mos(1, 0.15, "SHIFTB", "X2", "GM", "std"),
        mos(1, 0.15, "SIGNB", "X2", "TRM", "std"),
        mos(2, 0.5, "VBC", "X2", "VDD"),
        mos(2, 0.5, "X2", "Y", "VSS"),
    ], ["X1", "DM", "GM", "X2", "Y", "OUTA", "SIGNB", "TRM", "VDD", "VBC", "SHIFT", "SHIFTB"], x0=0.88)

    # Load array in a substrate ring, which keeps the logic's substrate
    # currents away from X1 and X2
    load_strips = [load_row(pattern) for pattern in LOAD_ROWS]
    load_length = Row(Canvas("scratch"), "n", 0, load_strips[0], []).right - 0.6
    ring_left, ring_right = -0.88, load_length + 0.88
    centre = snap(load_length / 2)
    load = []
    for k, strips in enumerate(load_strips):
        load.append(add("n", strips, ["X1", "DM", "GM", "X2"], bounds=(ring_left, ring_right), below=0.6 if k == 0 else 0.1))
    load_ring = (ring_left, load[0].y0, ring_right, y + 0.1 + RAIL)
    y = load_ring[3]

    # Input pair in a well ring
    pair_length = Row(Canvas("scratch"), "p", 0, pair_row(PAIR_ROWS[0]), []).right - 0.6
    pair_x = snap(centre - pair_length / 2)
    pair = []
    for k, pattern in enumerate(PAIR_ROWS):
        pair.append(add("p", pair_row(pattern), ["X1", "INP", "TAIL", "INN", "X2"], x0=pair_x,
                        bounds=(pair_x - 0.88, pair_x + pair_length + 0.88), below=0.6 if k == 0 else 0.1))
    pair_ring = (pair_x - 0.88, pair[0].y0, pair_x + pair_length + 0.88, y + 0.1 + RAIL)
    y = pair_ring[3]

    # Tail mirror
    add("p", [
        mos(4, 1, "IB", "VDD", "IB"),
        mos(92, 1, "IB", "VDD", "TAIL", fingers=23),
        mos(1, 0.15, "PDB", "VDD", "IB", "std"),
    ], ["IB", "TAIL", "PDB"], x0=pair_x, below=0.2)

    trunk_x = {"X1": centre - 2.8, "DM": centre - 1.6, "INP": centre - 0.8, "TAIL": centre,
               "INN": centre + 0.8, "GM": centre + 1.6, "X2": centre + 2.8}
    for row in rows:
        row.draw()
    ring(canvas, *load_ring, "n")
    ring(canvas, *pair_ring, "p")

    # Trunks between rows, beside the core for nets that pass it
    used = {}
    for row in rows:
        for net in row.spans:
            used.setdefault(net, []).append(row)
    core_right = max(load_ring[2], pair_ring[2])
    others = [net for net in used if net not in trunk_x and net not in ("VDD", "VSS") and len(used[net]) > 1]
    through = [net for net in others if used[net][-1].y0 > core.y0]
    for k, net in enumerate(sorted(through) + sorted(set(others) - set(through))):
        trunk_x[net] = snap(core_right + 1.0 + k * 0.8)
    for net, x in trunk_x.items():
        ys = []
        for row in used[net]:
            row.reach(net, x)
            via2(canvas, x, row.track_y[net])
            ys.append(row.track_y[net])
        canvas.box("met3", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)
        if net in PORTS:
            canvas.label("met3", net, x, min(ys))
    for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3"):
        row = used[net][0]
        canvas.label("met2", net, row.spans[net][0], row.track_y[net])

    # Supply straps on metal 3 and 4 at the left edge
    left = min(min(row.left for row in rows), load_ring[0], pair_ring[0])
    strap_x = {"VSS": left - 1.5, "VDD": left - 3.0}
    for net, x in strap_x.items():
        ys = []
        for row in rows:
            if row.rail == net:
                canvas.box("met1", x - 0.6, row.y0, row.left + 0.1, row.y0 + RAIL)
                ys.append(row.y0 + RAIL / 2)
                for dx in (-0.35, 0.0, 0.35):
                    canvas.square("via1", x + dx, row.y0 + RAIL / 2, 0.075)
                for dx in (-0.3, 0.3):
                    canvas.square("via2", x + dx, row.y0 + RAIL / 2, 0.1)
                canvas.box("met2", x - 0.6, row.y0 + 0.04, x + 0.6, row.y0 + RAIL - 0.04)
            if net in row.spans:
                row.reach(net, x)
                ys.append(row.track_y[net])
                for dx in (-0.3, 0.3):
                    via2(canvas, x + dx, row.track_y[net])
        bottom, top = min(ys) - 0.4, max(ys) + 0.4
        canvas.box("met3", x - 0.6, bottom, x + 0.6, top)
        canvas.box("met4", x - 0.6, bottom, x + 0.6, top)
        count = int((top - bottom - 0.6) / 1.5) + 1
        for k in range(count):
            for dx in (-0.25, 0.25):
                via3(canvas, x + dx, bottom + 0.3 + k * 1.5)
        canvas.label("met4", net, x, (bottom + top) / 2)

    for row in rows:
        row.draw_tracks()
    return canvas


def main():
    parser = argparse.ArgumentParser(description="Draw arosh_disc")
    parser.add_argument("--out", type=Path, default=Path("build/gds/arosh_disc.gds"))
    args = parser.parse_args()
    canvas = build()
    canvas.save(args.out)
    box = canvas.cell.dbbox()
    print(f"{args.out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
