import json
import math
import os
import sys

import pya


# GRID, LAYERS AND KEEP-OUT

PITCH_X = 480
PITCH_Y = 420
NODE_X0 = 240
NODE_Y0 = 210

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "TRANS": (26, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

ROUTED_LAYERS = ("Metal1", "Via1", "Metal2")

# Keep-out from the cell outline as (sides, top and bottom)
# Wells, nBuLay and TRANS of two neighbours are different nets until routed: NW.b1 asks
# 1.8 between wells, NBL.c 3.2 between nBuLay and npnG2.d 1.21 from TRANS to a well.
MARGINS = {
    "Activ": (310, 310),
    "GatPoly": (300, 300),
    "pSD": (155, 155),
    "nSD": (155, 155),
    "nSD.block": (155, 155),
    # The deck derives nBuLay from a well 2.99 wide, 1.0 inside it. A shorter neighbour's
    # derived nBuLay reaches into this cell and leaves a notch (NBL.b) against a drawn
    # nBuLay nearer the side than that.
    "nBuLay": (1000, 1600),
    "NWell": (0, 900),
    "TRANS": (1210, 900),
    "Cont": (90, 90),
    "Metal1": (90, 90),
    "Via1": (110, 110),
    "Metal2": (105, 105),
    # EXTB.b asks 0.31 um between EXTBlock of two rsil cells and EXTB.c as much to pSD
    "EXTBlock": (155, 155),
}

NOTES = [
    "NWell reaches the outline on the left and right and stays 900 nm inside at top and "
    "bottom: NW.b1 asks 1.8 um of PWell between the wells of two stacked cells, which are "
    "different nets until routed.",
    "nBuLay stays 1000 nm inside the sides and 1600 nm inside top and bottom: NBL.c asks "
    "3.2 um between nBuLay of different nets, and at the sides the drawn nBuLay stays "
    "inside the nBuLay the deck derives from the cell's own NWell.",
    "A cell with NWell is at least 7 columns wide and 12 rows high, so that its NWell "
    "(3 um or more each way) derives nBuLay of its own.",
    "TRANS stays 1210 nm inside the sides and 900 nm inside top and bottom: npnG2.d asks "
    "1.21 um from TRANS to an unrelated NWell or N+Activ.",
    "The nodes of the first and last column carry no access bar: a bar reaches 145 nm "
    "past its end nodes and Metal2 keeps 105 nm from the outline.",
    "MOS fingers are joined by their access bars or straps: every source strip has a Via1 "
    "on the S bar or strap and every drain strip on the D bar or strap.",
    "A strap cell brings the stage's power-path terminals out on Metal2 straps instead of "
    "bars: S, D and G of a strap MOS variant, C and B of every npn13G2, PLUS and MINUS of "
    "every rsil. A strap is 1,120 nm tall, centred on a node row, and takes a centred landing "
    "of three rows of 190 nm cuts at 220 nm with a 50 nm endcap (1,110 nm).",
    "A power wire lands on a node as a square as wide as the wire, up to 1,700 nm "
    "(landing_nm), and that square keeps 240 nm (Mn.e) from the Metal2 of every other "
    "terminal in the cell. A strapped terminal, and the npn's emitter plate, lists only the "
    "nodes where the square keeps that space and the landing of three rows of cuts lies on "
    "its own Metal2. A terminal left with no such node stops the build.",
    "In a strap cell the Metal2 of any two terminals stands at least 240 nm apart. A strap "
    "stays 135 nm inside the outline, 240 nm from the bar of a neighbour at 105 nm.",
    "Every strip of a strap MOS has three Via1 cuts to its strap in a Metal1 column 290 nm "
    "wide, and strips that end short of their strap run on in Metal1 beyond the Activ. With "
    "the G strap on row 0, D is centred on row -4, S on row -8 and the W tie bar lies on "
    "row 3. Four rows (1,680 nm) hold half a landing, the space and half a strap (1,650 nm). "
    "A strap MOS cell is at most 17 rows deep as an nmos and 23 as a pmos, the depth of the "
    "N and P bands.",
    "The npn13G2 collector and base strips run on in Metal1 into their straps, with three "
    "rows of cuts across each strip. The C strap lies above the emitter plate and the B "
    "strap below it, so that their landings keep 240 nm from the plate and the straps keep "
    "240 nm from the landings on the plate. The emitter plate of the PCell is the E access "
    "bar, and it lists the nodes where it holds a landing of three rows of cuts (290 by "
    "1,110 nm). The substrate bar goes below the ring's contacts where the ring lies within "
    "240 nm of a base landing. The ring's contacts sit in the middle of its bottom side, or "
    "lower where the Metal1 over them would come within 220 nm (M1.e) of the base strap, "
    "which is wider than 300 nm and runs more than 1 um beside it.",
    "The standalone ntap1 cell has the same NWell as a pmos cell, so it merges with the "
    "well of a pmos cell abutted on its side.",
    "Two cells with NWell side by side must share at least 0.62 um of well height (NW.a) "
    "or keep their wells 1.8 um apart (NW.b1); bottoms aligned always does.",
    "EXTBlock stays 155 nm inside the outline, half of both EXTB.b (EXTBlock space) and EXTB.c "
    "(EXTBlock to pSD), since every other cell keeps its pSD 155 nm inside.",
    "The rsil body runs along x with PLUS on the left. Its ptap1 tie sits above the body, "
    "0.31 um from the EXTBlock (EXTB.c), or higher where its bar would come within 240 nm of "
    "a strap or of a landing on PLUS or MINUS. The head's cuts stay on the head's own side of "
    "the body. A short body takes straps that reach up to three nodes past their heads, so "
    "that each terminal keeps two nodes whose landings stay clear of the other strap.",
]

MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "npn13G2": "npn13G2",
    "ntap1": "ntap1",
    "ptap1": "ptap1",
    "rsil": "rsil",
}

TERMINALS = {
    "nmos": ("D", "G", "S", "W"),
    "pmos": ("D", "G", "S", "W"),
    "npn13G2": ("C", "B", "E", "BN"),
    "ntap1": ("T",),
    "ptap1": ("T",),
    "rsil": ("PLUS", "MINUS", "BN"),
}

# ACCESS GEOMETRY

VIA_HALF = 95
# Metal1 around a Via1: 50 on the sides, 10 above and below
PAD_HALF_X = 145
PAD_HALF_Y = 105
BAR_HALF_HEIGHT = 100
BAR_END = 145
METAL1_SPACE = 180
# M1.e: beside a Metal1 line wider than 300 nm, over a run of more than 1 um
METAL1_WIDE_SPACE = 220
METAL1_ENDCAP = 50
METAL2_WIDE_SPACE = 240
METAL2_AREA = 144000
CONT_HALF = 80
ACTIV_CONT_ENCLOSURE = 70
GATPOLY_CONT_ENCLOSURE = 70
GATPOLY_ACTIV_SPACE = 70
RING_CONT_INSET = 100
CONT_GATPOLY_SPACE = 110
CONT_PITCH = 340
TAP_PAD_GROWTH = 80
PSD_GATE_SPACE = 300
PSD_NACTIV_SPACE = 30

# MOS stack, relative to the gate row
GATE_STRAP_HALF = PAD_HALF_Y
STRAP_LENGTH = 430
STRIP_LENGTH = 400
POLY_BAR_HALF = CONT_HALF + GATPOLY_CONT_ENCLOSURE
ACTIV_TOP = -GATE_STRAP_HALF - METAL1_SPACE
DRAIN_ROW = -1
SOURCE_ROW = -2

TIE_SIZES = {
    "nmos": ("ptap1", 1000, 400),
    "pmos": ("ntap1", 1000, 1000),
    "rsil": ("ptap1", 1000, 300),
}

# Smallest NWell that derives nBuLay of its own
NWELL_SIZE = 3000

MIN_FINGER = 150
MIN_LENGTH = 130
# Smallest tap side: ntap1 draws nBuLay, which is 1 um wide at least (NBL.a)
MIN_TAP = {"ntap1": 1000, "ptap1": 300}
MAX_NX = 10

# Smallest rsil body (Rsil.a, Rsil.f); lengths go in 10 nm steps
MIN_RSIL = 500
RSIL_LENGTH_STEP = 10
EXTBLOCK_PSD_SPACE = 310
RSIL_PHASE_X = 30
RSIL_PHASE_Y = 15
# Nodes a strap may reach past its head
RSIL_OUTWARD = 3

# Straps of the stage's power-path terminals. A strap takes a centred landing of three rows
# of 190 nm cuts at 220 nm with a 50 nm endcap (1,110 nm), and keeps Mn.e's wide-line space
# from other terminals' Metal2 and, less the 105 nm of a neighbour's bars, from the outline.
STRAP_HALF = 560
LANDING_HALF = 555
CUT_PITCH = 410
STRAP_CUT_ROWS = 3
STRAP_MARGIN = METAL2_WIDE_SPACE - MARGINS["Metal2"][0]

# A power wire lands on a listed node as a square as wide as the wire, which keeps Mn.e's
# wide-line space from every other terminal's Metal2 in the cell
POWER_LANDING = 1700
POWER_HALF = POWER_LANDING // 2
STRAP_ROW_STEP = math.ceil((POWER_HALF + METAL2_WIDE_SPACE + STRAP_HALF) / PITCH_Y)
STRAP_TIE_ROW = math.ceil((POWER_HALF + METAL2_WIDE_SPACE + BAR_HALF_HEIGHT) / PITCH_Y)
# N1 and N3 are five columns wide and carry power nets on two or three terminals, so an
# nmos strap cell stands its rows far enough apart that landings on neighbouring terminals
# never meet. A pmos strap cell keeps the strap rule's step and is wide enough to set its
# D and S landings side by side.
LANDING_ROW_STEP = math.ceil((2 * POWER_HALF + METAL2_WIDE_SPACE) / PITCH_Y)
ROW_STEPS = {"nmos": LANDING_ROW_STEP, "pmos": STRAP_ROW_STEP}
SIDE_BY_SIDE_COLUMNS = 2 * math.ceil((2 * POWER_HALF + METAL2_WIDE_SPACE) / PITCH_X)
# Rows a strap cell may take: the N band, and the HBT band where a pmos of the stage
# overflows from the P band
BAND_ROWS = {"nmos": 17, "pmos": 20}
STRAPPED = {
    "nmos": ("D", "G", "S"),
    "pmos": ("D", "G", "S"),
    "npn13G2": ("C", "B", "E"),
    "rsil": ("PLUS", "MINUS"),
}
# The npn's emitter plate of the kit PCell takes the landings itself
PLATES = ("E",)

CHECK_GAP_COLUMNS = 20
CHECK_GAP_ROWS = 24


class BuildError(Exception):
    pass


class NoLanding(BuildError):
    pass


# A phase of a device that leaves no room for a shape it needs; build_npn reports the
# first one where no phase fits
class NoRoom(NoLanding):
    pass


# INPUT

def read_variants(path):
    if not path:
        raise BuildError("no variants file given (-rd variants=FILE)")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise BuildError(f"cannot read variants file {path}: {error.strerror}")
    except ValueError as error:
        raise BuildError(f"variants file {path} is not valid JSON: {error}")

    if not isinstance(data, dict) or not isinstance(data.get("variants"), list):
        raise BuildError(f"variants file {path} has no list 'variants'")
    if not data["variants"]:
        raise BuildError(f"variants file {path} lists no variant")

    variants = []
    names = set()
    for index, entry in enumerate(data["variants"]):
        variant = check_variant(entry, index)
        if variant["name"] in names:
            raise BuildError(f"variant {variant['name']} is listed twice")
        names.add(variant["name"])
        variants.append(variant)
    return variants


def whole_number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise BuildError(f"{where}: '{key}' must be a whole number, not {value!r}")
    return value


def check_variant(entry, index):
    where = f"variant {index}"
    if not isinstance(entry, dict):
        raise BuildError(f"{where} is not an object")
    name = entry.get("name")
    if not isinstance(name, str) or not name or not all(c.isalnum() or c == "_" for c in name):
        raise BuildError(f"{where}: 'name' must be letters, digits and underscores, not {name!r}")
    where = f"variant {name}"
    kind = entry.get("kind")
    if kind not in MODELS:
        raise BuildError(f"{where}: unknown kind {kind!r} (known: {', '.join(MODELS)})")

    variant = {"name": name, "kind": kind}
    if "strap" in entry and kind not in ("nmos", "pmos"):
        raise BuildError(f"{where}: only nmos and pmos variants take 'strap'")
    if kind in ("nmos", "pmos"):
        width = whole_number(entry, "w_nm", where)
        length = whole_number(entry, "l_nm", where)
        fingers = whole_number(entry, "ng", where)
        if fingers < 1:
            raise BuildError(f"{where}: ng must be at least 1")
        if length < MIN_LENGTH or length % 5:
            raise BuildError(f"{where}: l_nm {length} must be at least {MIN_LENGTH} on the 5 nm grid")
        if width % fingers or (width // fingers) % 5:
            raise BuildError(f"{where}: w_nm {width} does not split into {fingers} fingers on the 5 nm grid")
        if width // fingers < MIN_FINGER:
            raise BuildError(f"{where}: finger width {width // fingers} nm is under {MIN_FINGER} nm")
        variant.update(w_nm=width, l_nm=length, ng=fingers)
        strap = entry.get("strap", False)
        if not isinstance(strap, bool):
            raise BuildError(f"{where}: 'strap' must be true or false, not {strap!r}")
        if strap:
            variant["strap"] = True
    elif kind == "npn13G2":
        count = whole_number(entry, "nx", where)
        if not 1 <= count <= MAX_NX:
            raise BuildError(f"{where}: nx must be 1 to {MAX_NX}")
        variant.update(nx=count)
    elif kind == "rsil":
        width = whole_number(entry, "w_nm", where)
        length = whole_number(entry, "l_nm", where)
        if width < MIN_RSIL or width % 5:
            raise BuildError(f"{where}: w_nm {width} must be at least {MIN_RSIL} on the 5 nm grid")
        if length < MIN_RSIL or length % RSIL_LENGTH_STEP:
            raise BuildError(f"{where}: l_nm {length} must be at least {MIN_RSIL} on a {RSIL_LENGTH_STEP} nm step")
        variant.update(w_nm=width, l_nm=length)
    else:
        width = whole_number(entry, "w_nm", where)
        length = whole_number(entry, "l_nm", where)
        if width % 5 or length % 5:
            raise BuildError(f"{where}: w_nm and l_nm must be on the 5 nm grid")
        smallest = MIN_TAP[kind]
        if width < smallest or length < smallest:
            raise BuildError(f"{where}: w_nm and l_nm must be at least {smallest}")
        if width * length < 122000 or (width + 60) * (length + 60) < 250000:
            raise BuildError(f"{where}: the tap is under the Activ area (Act.d) or its pSD under pSD.k")
        variant.update(w_nm=width, l_nm=length)
    return variant


# KIT PCELLS

def micrometres(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise BuildError(f"the kit has no PCell {name} in {LIBRARY} (is KLAYOUT_PATH set?)")
    return cell


def region(layout, cell, layer_name):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer_name]))).merged()


def boxes(shapes):
    return sorted((polygon.bbox() for polygon in shapes.each()), key=lambda box: (box.left, box.bottom))


class Device:
    """A kit PCell with the shapes the access geometry is drawn from, in PCell coordinates."""

    def __init__(self, layout, name, parameters):
        self.cell = kit_cell(layout, name, parameters)
        self.layout = layout

    def region(self, layer_name):
        return region(self.layout, self.cell, layer_name)

    def bbox(self, layer_name):
        return self.cell.bbox_per_layer(self.layout.layer(*LAYERS[layer_name]))


# PLAN

def snapped(length, pitch):
    return -(-length // pitch) * pitch


def floor_node(x):
    return math.floor(x / PITCH_X)


def ceil_node(x):
    return math.ceil(x / PITCH_X)


def via_box(x, y):
    return pya.Box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def pad_box(x, y):
    return pya.Box(x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)


def bar_box(row, first, last, half_height=BAR_HALF_HEIGHT):
    y = row * PITCH_Y
    return pya.Box(first * PITCH_X - BAR_END, y - half_height, last * PITCH_X + BAR_END, y + half_height)


def plan_point(node):
    return pya.Point(node[0] * PITCH_X, node[1] * PITCH_Y)


def cut_landing(point):
    return pya.Box(point.x - BAR_END, point.y - LANDING_HALF, point.x + BAR_END, point.y + LANDING_HALF)


def power_square(point):
    return pya.Box(point.x - POWER_HALF, point.y - POWER_HALF, point.x + POWER_HALF, point.y + POWER_HALF)


def landing_fault(terminal, point, metal2):
    """Why a node takes no power landing, or None; metal2 holds (terminal, box) of the cell"""
    if not any(cut_landing(point).inside(box) for owner, box in metal2 if owner == terminal):
        return "no landing of three rows of cuts"
    space, other = math.inf, None
    square = power_square(point)
    for owner, box in metal2:
        if owner != terminal and box_space(square, box) < space:
            space, other = box_space(square, box), owner
    if space < METAL2_WIDE_SPACE:
        return f"a power landing {space:.0f} nm from the Metal2 of {other}, under {METAL2_WIDE_SPACE} nm"
    return None


def strap_cut_ys(row):
    middle = (STRAP_CUT_ROWS - 1) / 2
    return [row * PITCH_Y + round((index - middle) * CUT_PITCH) for index in range(STRAP_CUT_ROWS)]


def cut_columns(left, right):
    """Via1 centres at the cut pitch, centred between two bounds for the centres"""
    if right < left:
        return []
    count = (right - left) // CUT_PITCH + 1
    slack = right - left - (count - 1) * CUT_PITCH
    first = left + slack // 10 * 5
    return [first + index * CUT_PITCH for index in range(count)]


class Plan:
    """Access-cell content in a frame whose grid nodes sit at (480 k, 420 m)."""

    def __init__(self):
        self.shapes = []
        self.instances = []
        self.nodes = {}
        self.bars = []
        self.straps = []
        self.plates = []
        self.nwell = False

    def add(self, layer_name, box):
        self.shapes.append((layer_name, pya.Box(box)))

    def place(self, device, x, y, rotation=pya.Trans.R0):
        self.instances.append((device, pya.Trans(x, y) * rotation))

    def bar(self, terminal, row, first, last, half_height=BAR_HALF_HEIGHT):
        if last <= first:
            last = first + 1
        box = bar_box(row, first, last, half_height)
        self.add("Metal2", box)
        self.bars.append((terminal, box))
        self.nodes.setdefault(terminal, []).extend((k, row) for k in range(first, last + 1))
        return box

    def strap(self, terminal, row, first, last):
        box = self.bar(terminal, row, first, last, STRAP_HALF)
        self.straps.append((terminal, box))
        return box

    def strap_over(self, terminal, row, via_xs):
        return self.strap(terminal, row, floor_node(min(via_xs)), ceil_node(max(via_xs)))

    def bar_over(self, terminal, row, via_xs):
        first = floor_node(min(via_xs))
        last = ceil_node(max(via_xs))
        self.bar(terminal, row, first, last)

    def via(self, x, y):
        self.add("Metal1", pad_box(x, y))
        self.add("Via1", via_box(x, y))

    def metal2(self):
        return list(self.bars) + list(self.plates)

    def keep_landings(self, terminals):
        """Drops the nodes that take no power landing; a terminal left without one fails"""
        metal2 = self.metal2()
        for terminal in terminals:
            kept = [node for node in self.nodes.get(terminal, [])
                    if landing_fault(terminal, plan_point(node), metal2) is None]
            if not kept:
                raise NoLanding(f"{terminal} keeps no node that takes a power landing of {POWER_LANDING} nm")
            self.nodes[terminal] = kept

    def layer_boxes(self):
        found = {}
        for layer_name, box in self.shapes:
            found[layer_name] = found.get(layer_name, pya.Box()) + box
        for device, trans in self.instances:
            for layer_name in MARGINS:
                box = device.bbox(layer_name)
                if not box.empty():
                    found[layer_name] = found.get(layer_name, pya.Box()) + box.transformed(trans)
        return {layer_name: box for layer_name, box in found.items() if layer_name in MARGINS}


class Fit:
    def __init__(self, shift_x, shift_y, cols, rows):
        self.shift_x = shift_x
        self.shift_y = shift_y
        self.cols = cols
        self.rows = rows

    @property
    def offset(self):
        return pya.Trans(NODE_X0 + PITCH_X * self.shift_x, NODE_Y0 + PITCH_Y * self.shift_y)

    @property
    def area(self):
        return self.cols * self.rows


def fit(plan):
    extents = plan.layer_boxes()
    keep_out = dict(MARGINS)
    if plan.straps:
        extents["strap"] = pya.Box()
        for _, box in plan.straps:
            extents["strap"] += box
        keep_out["strap"] = (STRAP_MARGIN, STRAP_MARGIN)
    nodes = [node for listed in plan.nodes.values() for node in listed]

    # Lowest shift that keeps every margin and puts bars off the first column
    shift_x = 1 - min(k for k, _ in nodes)
    shift_y = -min(m for _, m in nodes)
    for layer_name, box in extents.items():
        side, end = keep_out[layer_name]
        shift_x = max(shift_x, math.ceil((side - box.left - NODE_X0) / PITCH_X))
        shift_y = max(shift_y, math.ceil((end - box.bottom - NODE_Y0) / PITCH_Y))

    cols = max(k for k, _ in nodes) + shift_x + 2
    rows = max(m for _, m in nodes) + shift_y + 1
    if plan.nwell:
        cols = max(cols, math.ceil(NWELL_SIZE / PITCH_X))
        rows = max(rows, math.ceil((NWELL_SIZE + 2 * MARGINS["NWell"][1]) / PITCH_Y))
    for layer_name, box in extents.items():
        side, end = keep_out[layer_name]
        cols = max(cols, math.ceil((box.right + NODE_X0 + PITCH_X * shift_x + side) / PITCH_X))
        rows = max(rows, math.ceil((box.top + NODE_Y0 + PITCH_Y * shift_y + end) / PITCH_Y))
    return Fit(shift_x, shift_y, cols, rows)


def phases():
    return [(x, y) for x in range(0, PITCH_X, PITCH_X // 4) for y in range(0, PITCH_Y, PITCH_Y // 4)]


def best_fit(plans):
    fitted = [(fit(plan), order, plan) for order, plan in enumerate(plans)]
    fitted.sort(key=lambda entry: (entry[0].area, entry[0].cols, entry[1]))
    return fitted[0][2], fitted[0][0]


# MOS

def mos_device(layout, variant):
    device = Device(layout, variant["kind"], {
        "w": micrometres(variant["w_nm"]),
        "l": micrometres(variant["l_nm"]),
        "ng": variant["ng"],
    })
    strips = boxes(device.region("Metal1"))
    gates = boxes(device.region("GatPoly"))
    contacts = device.region("Cont")
    if len(strips) != variant["ng"] + 1 or len(gates) != variant["ng"]:
        raise BuildError(f"variant {variant['name']}: the PCell drew {len(strips)} strips and {len(gates)} gates")
    for strip in strips:
        if contacts.interacting(pya.Region(strip)).is_empty():
            raise BuildError(
                f"variant {variant['name']}: finger width {variant['w_nm'] // variant['ng']} nm "
                f"draws no contacts in the kit PCell")
    device.strips = strips
    device.gates = gates
    return device


def tie_device(layout, kind):
    name, width, length = TIE_SIZES[kind]
    device = Device(layout, name, {"w": micrometres(width), "l": micrometres(length)})
    device.metal = device.bbox("Metal1")
    return device


def via_nodes(metal):
    first = ceil_node(metal.left + PAD_HALF_X)
    last = floor_node(metal.right - PAD_HALF_X)
    return [k * PITCH_X for k in range(first, last + 1)]


def pad_strips(plan, strips):
    via_xs = {"S": [], "D": []}
    for index, strip in enumerate(strips):
        terminal = "S" if index % 2 == 0 else "D"
        y = (SOURCE_ROW if terminal == "S" else DRAIN_ROW) * PITCH_Y
        x = strip.center().x
        plan.via(x, y)
        pad = pad_box(x, y)
        bottom = min(strip.bottom, pad.bottom, max(strip.top, pad.top) - STRIP_LENGTH)
        if bottom < strip.bottom or pad.top > strip.top:
            plan.add("Metal1", pya.Box(strip.left, bottom, strip.right, max(strip.top, pad.top)))
        via_xs[terminal].append(x)
    plan.bar_over("S", SOURCE_ROW, via_xs["S"])
    plan.bar_over("D", DRAIN_ROW, via_xs["D"])


def strap_strips(plan, strips, step):
    rows = {"D": -step, "S": -2 * step}
    via_xs = {"S": [], "D": []}
    for index, strip in enumerate(strips):
        terminal = "S" if index % 2 == 0 else "D"
        ys = strap_cut_ys(rows[terminal])
        x = strip.center().x
        for y in ys:
            plan.add("Via1", via_box(x, y))
        column = pya.Box(x - PAD_HALF_X, ys[0] - PAD_HALF_Y, x + PAD_HALF_X, ys[-1] + PAD_HALF_Y)
        plan.add("Metal1", column)
        # Strips that end short of their strap run on below the Activ
        if column.bottom < strip.bottom or column.top > strip.top:
            plan.add("Metal1", pya.Box(strip.left, min(strip.bottom, column.bottom), strip.right, max(strip.top, column.top)))
        via_xs[terminal].append(x)
    plan.strap_over("S", rows["S"], via_xs["S"])
    plan.strap_over("D", rows["D"], via_xs["D"])


def plan_mos(variant, device, tie, tie_node):
    plan = Plan()
    activ = device.bbox("Activ")
    shift = pya.Trans(-device.strips[0].center().x, ACTIV_TOP - activ.top)
    plan.place(device, shift.disp.x, shift.disp.y)
    strips = [strip.transformed(shift) for strip in device.strips]
    gates = [gate.transformed(shift) for gate in device.gates]
    activ = activ.transformed(shift)

    if variant.get("strap"):
        strap_strips(plan, strips, ROW_STEPS[variant["kind"]])
    else:
        pad_strips(plan, strips)

    # Gate bar
    centres = [gate.center().x for gate in gates]
    for x in centres:
        plan.add("Cont", pya.Box(x - CONT_HALF, -CONT_HALF, x + CONT_HALF, CONT_HALF))
    for gate in gates:
        # Narrow fingers end their gates below the bar
        if gate.top < -POLY_BAR_HALF:
            plan.add("GatPoly", pya.Box(gate.left, gate.top, gate.right, -POLY_BAR_HALF))
    left = centres[0] - CONT_HALF - METAL1_ENDCAP
    right = centres[-1] + CONT_HALF + METAL1_ENDCAP
    shortfall = STRAP_LENGTH - (right - left)
    if shortfall > 0:
        grow = snapped((shortfall + 1) // 2, 5)
        left -= grow
        right += grow
    middle = (left + right) // 2
    node = round(middle / PITCH_X)
    left = min(left, node * PITCH_X - PAD_HALF_X)
    right = max(right, node * PITCH_X + PAD_HALF_X)
    plan.add("Metal1", pya.Box(left, -GATE_STRAP_HALF, right, GATE_STRAP_HALF))
    plan.add("Via1", via_box(node * PITCH_X, 0))
    poly_left = min(gates[0].left, centres[0] - CONT_HALF - GATPOLY_CONT_ENCLOSURE)
    poly_right = max(gates[-1].right, centres[-1] + CONT_HALF + GATPOLY_CONT_ENCLOSURE)
    plan.add("GatPoly", pya.Box(poly_left, -POLY_BAR_HALF, poly_right, POLY_BAR_HALF))
    span = (node, node + 1) if node * PITCH_X <= (activ.left + activ.right) // 2 else (node - 1, node)
    if variant.get("strap"):
        # The gate of a stage device may be a power net (N3's is bu)
        plan.strap("G", 0, *span)
    else:
        plan.bar("G", 0, *span)

    # Body tie above the gate bar
    tie_activ = tie.bbox("Activ")
    tie_contacts = tie.bbox("Cont")
    lowest = max(
        GATE_STRAP_HALF + METAL1_SPACE - tie.metal.bottom,
        POLY_BAR_HALF + GATPOLY_ACTIV_SPACE - tie_activ.bottom,
        POLY_BAR_HALF + CONT_GATPOLY_SPACE - tie_contacts.bottom,
    )
    if variant["kind"] == "nmos":
        lowest = max(lowest, activ.top + PSD_GATE_SPACE - tie.bbox("pSD").bottom)
    else:
        lowest = max(lowest, device.bbox("pSD").transformed(shift).top + PSD_NACTIV_SPACE - tie_activ.bottom)
    row = STRAP_TIE_ROW if variant.get("strap") else 1
    while True:
        tie_y = max(lowest, row * PITCH_Y + PAD_HALF_Y - tie.metal.top)
        if tie_y <= row * PITCH_Y - PAD_HALF_Y - tie.metal.bottom:
            break
        row += 1
    tie_x = tie_node * PITCH_X - tie.metal.center().x
    plan.place(tie, tie_x, tie_y)
    xs = via_nodes(tie.metal.moved(tie_x, 0))
    for x in xs:
        plan.add("Via1", via_box(x, row * PITCH_Y))
    plan.bar_over("W", row, xs)

    plan.nwell = variant["kind"] == "pmos"
    if variant.get("strap"):
        plan.keep_landings(STRAPPED[variant["kind"]])
    return plan


def build_mos(layout, variant):
    device = mos_device(layout, variant)
    tie = tie_device(layout, variant["kind"])
    span = device.strips[-1].center().x - device.strips[0].center().x
    middle = round(span / 2 / PITCH_X)
    nodes = sorted(range(middle - 3, middle + 4), key=lambda node: abs(node - middle))
    try:
        plan, placement = best_fit([plan_mos(variant, device, tie, node) for node in nodes])
    except NoLanding as error:
        raise BuildError(f"variant {variant['name']}: {error}")
    limit = BAND_ROWS[variant["kind"]]
    if variant.get("strap") and placement.rows > limit:
        raise BuildError(
            f"variant {variant['name']}: its straps need {placement.rows} rows, more than the "
            f"{limit} that a band holds")
    side_by_side = ROW_STEPS[variant["kind"]] < LANDING_ROW_STEP
    if variant.get("strap") and side_by_side and placement.cols < SIDE_BY_SIDE_COLUMNS:
        raise BuildError(
            f"variant {variant['name']}: {placement.cols} columns cannot hold its D and S landings "
            f"side by side, which its rows {ROW_STEPS[variant['kind']]} apart need ({SIDE_BY_SIDE_COLUMNS})")
    return plan, placement


# TAPS

def plan_tap(tap, kind, phase_x, phase_y):
    metal = tap.bbox("Metal1")
    x = phase_x - metal.center().x
    y = phase_y - metal.center().y
    metal = metal.moved(x, y)
    row = round(phase_y / PITCH_Y)
    xs = via_nodes(metal) or [round(phase_x / PITCH_X) * PITCH_X]
    plan = Plan()
    plan.place(tap, x, y)
    for via_x in xs:
        pad = pad_box(via_x, row * PITCH_Y)
        if not pad.inside(metal):
            # Small taps get a pad of full Metal1 area
            plan.add("Metal1", pad.enlarged(TAP_PAD_GROWTH, 0) + metal)
        plan.add("Via1", via_box(via_x, row * PITCH_Y))
    plan.bar_over("T", row, xs)
    plan.nwell = kind == "ntap1"
    return plan


def build_tap(layout, variant):
    tap = Device(layout, variant["kind"], {"w": micrometres(variant["w_nm"]), "l": micrometres(variant["l_nm"])})
    return best_fit([plan_tap(tap, variant["kind"], x, y) for x, y in phases()])


# NPN

def label_box(device, label):
    layer = device.layout.layer(*LAYERS["TEXT"])
    for shape in device.cell.shapes(layer).each():
        if shape.is_text() and shape.text_string == label:
            point = pya.Point(shape.text_trans.disp.x, shape.text_trans.disp.y)
            for box in boxes(device.region("Metal1")):
                if box.contains(point):
                    return box
    raise BuildError(f"npn13G2: no Metal1 under the kit label {label}")


def plan_npn(device, phase_x, phase_y):
    plan = Plan()
    plan.place(device, phase_x, phase_y)
    moved = pya.Trans(phase_x, phase_y)
    plate = device.bbox("Metal2").transformed(moved)
    collector = label_box(device, "C").transformed(moved)
    base = label_box(device, "B").transformed(moved)

    # Emitter plate nodes that take a landing of three rows of cuts
    emitter = []
    for m in range(math.floor(plate.bottom / PITCH_Y), math.ceil(plate.top / PITCH_Y) + 1):
        y = m * PITCH_Y
        if y - LANDING_HALF < plate.bottom or y + LANDING_HALF > plate.top:
            continue
        for k in range(ceil_node(plate.left + BAR_END), floor_node(plate.right - BAR_END) + 1):
            emitter.append((k, m))
    if len(emitter) < 2:
        return None
    plan.nodes["E"] = emitter
    plan.plates.append(("E", plate))
    highest = max(m for _, m in emitter) * PITCH_Y
    lowest = min(m for _, m in emitter) * PITCH_Y

    # Collector strap above the plate, base strap below, each clear of the other's landings
    reach = POWER_HALF + METAL2_WIDE_SPACE
    row = math.ceil(max(plate.top + reach, highest + reach + STRAP_HALF) / PITCH_Y)
    strap_strip(plan, "C", collector, row)
    row = math.floor(min(plate.bottom - reach, lowest - reach - STRAP_HALF) / PITCH_Y)
    base_strap = strap_strip(plan, "B", base, row)
    base_row = row

    # Substrate ring contacts along the bottom side, in the middle of the ring's side but
    # no higher than M1.e allows: the base strap is a wide line, and the bar over the
    # contacts runs along its whole width below it
    ring = max(boxes(device.region("Activ")), key=lambda box: box.area()).transformed(moved)
    hole = (pya.Region(ring) - device.region("Activ").transformed(moved)).bbox()
    middle = min((ring.bottom + hole.bottom) // 2, base_strap.bottom - METAL1_WIDE_SPACE - CONT_HALF)
    if middle - CONT_HALF < ring.bottom + ACTIV_CONT_ENCLOSURE:
        raise NoRoom(f"npn13G2: the substrate ring's contacts cannot keep their Metal1 {METAL1_WIDE_SPACE} nm (M1.e) below the base strap")
    count = (ring.width() - 2 * (RING_CONT_INSET + CONT_HALF)) // CONT_PITCH + 1
    first = ring.center().x - (count - 1) * CONT_PITCH // 2
    for index in range(count):
        x = first + index * CONT_PITCH
        plan.add("Cont", pya.Box(x - CONT_HALF, middle - CONT_HALF, x + CONT_HALF, middle + CONT_HALF))
    # The substrate bar goes below the base landings where the ring lies too close
    row = min(round(middle / PITCH_Y), math.floor((base_row * PITCH_Y - reach - BAR_HALF_HEIGHT) / PITCH_Y))
    y = row * PITCH_Y
    band = pya.Box(
        first - CONT_HALF - METAL1_ENDCAP, min(middle - CONT_HALF, y - PAD_HALF_Y),
        first + (count - 1) * CONT_PITCH + CONT_HALF + METAL1_ENDCAP, max(middle + CONT_HALF, y + PAD_HALF_Y))
    if band.top > base_strap.bottom - METAL1_WIDE_SPACE:
        raise NoRoom(f"npn13G2: the substrate bar comes within {METAL1_WIDE_SPACE} nm of the base strap")
    plan.add("Metal1", band)
    centre = round(ring.center().x / PITCH_X)
    xs = [k * PITCH_X for k in (centre - 1, centre, centre + 1)]
    for x in xs:
        plan.add("Via1", via_box(x, y))
    plan.bar_over("BN", row, xs)

    if least_space(plan.metal2()) < METAL2_WIDE_SPACE:
        return None
    plan.keep_landings(STRAPPED["npn13G2"])
    return plan


def strap_strip(plan, terminal, strip, row):
    ys = strap_cut_ys(row)
    xs = cut_columns(strip.left + METAL1_ENDCAP + VIA_HALF, strip.right - METAL1_ENDCAP - VIA_HALF)
    if not xs:
        xs = [strip.center().x]
    metal = pya.Box(
        strip.left, min(strip.bottom, ys[0] - PAD_HALF_Y), strip.right, max(strip.top, ys[-1] + PAD_HALF_Y))
    plan.add("Metal1", metal)
    for x in xs:
        for y in ys:
            plan.add("Via1", via_box(x, y))
    plan.strap_over(terminal, row, xs)
    return metal


def box_space(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def closest_pair(metal2):
    """The least distance between boxes of two different terminals, given as (terminal, box)"""
    closest = (math.inf, None, None)
    for index, (terminal, box) in enumerate(metal2):
        for other, other_box in metal2[index + 1:]:
            if other != terminal and box_space(box, other_box) < closest[0]:
                closest = (box_space(box, other_box), terminal, other)
    return closest


def least_space(metal2):
    return closest_pair(metal2)[0]


def build_npn(layout, variant):
    device = Device(layout, "npn13G2", {"Nx": variant["nx"]})
    plans = []
    refusal = None
    for x, y in phases():
        try:
            plan = plan_npn(device, x, y)
        except NoLanding as error:
            refusal = refusal or error
            continue
        if plan is not None:
            plans.append(plan)
    if not plans and refusal:
        raise BuildError(f"variant {variant['name']}: {refusal}")
    if not plans:
        raise BuildError(f"variant {variant['name']}: the emitter plate covers no two grid nodes")
    plans.sort(key=lambda plan: -len(plan.nodes["E"]))
    return best_fit(plans)


# RSIL

def rsil_device(layout, variant):
    device = Device(layout, "rsil", {
        "w": micrometres(variant["w_nm"]),
        "l": micrometres(variant["l_nm"]),
        "NumberOfSegments": 1,
    })
    heads = boxes(device.region("Metal1"))
    bodies = boxes(device.region("PolyRes"))
    contacts = device.region("Cont")
    expected = pya.Box(0, 0, variant["w_nm"], variant["l_nm"])
    if len(heads) != 2 or len(bodies) != 1 or bodies[0] != expected:
        raise BuildError(
            f"variant {variant['name']}: the PCell drew {len(heads)} heads and bodies {bodies} "
            f"instead of one straight body {expected}")
    for head in heads:
        if contacts.interacting(pya.Region(head)).is_empty():
            raise BuildError(f"variant {variant['name']}: a head of the PCell has no contact")

    # PLUS is the head below the body in PCell coordinates
    heads.sort(key=lambda box: box.bottom)
    device.heads = {"PLUS": heads[0], "MINUS": heads[1]}
    return device


def plan_rsil(variant, device, tie, phase_x, phase_y, inward, raised, outward=0):
    plan = Plan()

    # Body along x, centred on row 0 give or take the phase and 2.5 nm
    y = (variant["w_nm"] // 10) * 5 + phase_y
    plan.place(device, phase_x, y, pya.Trans.R270)
    trans = pya.Trans(phase_x, y) * pya.Trans.R270
    heads = {terminal: box.transformed(trans) for terminal, box in device.heads.items()}
    nodes = {terminal: round(box.center().x / PITCH_X) for terminal, box in heads.items()}
    if inward:
        spans = {"PLUS": (nodes["PLUS"], nodes["PLUS"] + 1), "MINUS": (nodes["MINUS"] - 1, nodes["MINUS"])}
    else:
        spans = {"PLUS": (nodes["PLUS"] - 1, nodes["PLUS"]), "MINUS": (nodes["MINUS"], nodes["MINUS"] + 1)}
    if spans["MINUS"][0] - spans["PLUS"][1] < 2:
        return None
    # Straps of a short body reach past their heads, so that each keeps two landings clear of the other
    spans = {"PLUS": (spans["PLUS"][0] - outward, spans["PLUS"][1]),
             "MINUS": (spans["MINUS"][0], spans["MINUS"][1] + outward)}
    for terminal in ("PLUS", "MINUS"):
        head = heads[terminal]
        strap = bar_box(0, *spans[terminal], STRAP_HALF)
        # Cuts only on the head's own side of the body
        if terminal == "PLUS":
            xs = cut_columns(strap.left + BAR_END, head.right - METAL1_ENDCAP - VIA_HALF)
        else:
            xs = cut_columns(head.left + METAL1_ENDCAP + VIA_HALF, strap.right - BAR_END)
        if not xs:
            return None
        ys = strap_cut_ys(0)
        pads = pya.Box(xs[0] - PAD_HALF_X, ys[0] - PAD_HALF_Y, xs[-1] + PAD_HALF_X, ys[-1] + PAD_HALF_Y)
        plan.add("Metal1", head + pads)
        for x in xs:
            for cut_y in ys:
                plan.add("Via1", via_box(x, cut_y))
        plan.strap(terminal, 0, *spans[terminal])

    # Substrate tie above the body, its bar clear of the straps and their landings
    clear = [box for _, box in plan.straps]
    clear += [power_square(plan_point(node)) for terminal in ("PLUS", "MINUS") for node in plan.nodes[terminal]]
    extblock = device.bbox("EXTBlock").transformed(trans)
    lowest = extblock.top + EXTBLOCK_PSD_SPACE - tie.bbox("pSD").bottom
    row = round((lowest + tie.metal.center().y) / PITCH_Y)
    node = round(extblock.center().x / PITCH_X)
    tie_x = node * PITCH_X - tie.metal.center().x
    while True:
        tie_y = lowest
        if raised:
            # Lift the tie until the via pad lies inside its metal
            while row * PITCH_Y - PAD_HALF_Y < tie_y + tie.metal.bottom:
                row += 1
            tie_y = max(tie_y, row * PITCH_Y + PAD_HALF_Y - tie.metal.top)
        bar = bar_box(row, node, node + 1)
        if min(box_space(bar, box) for box in clear) >= METAL2_WIDE_SPACE:
            break
        row += 1
    plan.place(tie, tie_x, tie_y)
    y = row * PITCH_Y
    plan.add("Metal1", tie.metal.moved(tie_x, tie_y) + pad_box(node * PITCH_X, y))
    plan.add("Via1", via_box(node * PITCH_X, y))
    plan.bar_over("BN", row, [node * PITCH_X])
    plan.keep_landings(STRAPPED["rsil"])
    return plan


def build_rsil(layout, variant):
    device = rsil_device(layout, variant)
    tie = tie_device(layout, "rsil")
    plans = []
    refusal = None
    for outward in range(RSIL_OUTWARD + 1):
        for phase_x in range(0, PITCH_X, RSIL_PHASE_X):
            for phase_y in range(-PITCH_Y // 2, PITCH_Y // 2 + 1, RSIL_PHASE_Y):
                for inward in (True, False):
                    for raised in (False, True):
                        try:
                            plan = plan_rsil(variant, device, tie, phase_x, phase_y, inward, raised, outward)
                        except NoLanding as error:
                            refusal = refusal or error
                            continue
                        if plan is not None and min(len(plan.nodes[t]) for t in STRAPPED["rsil"]) >= 2:
                            plans.append(plan)
        if plans:
            break
    if not plans and refusal:
        raise BuildError(f"variant {variant['name']}: {refusal}")
    if not plans:
        raise BuildError(f"variant {variant['name']}: no placement keeps PLUS and MINUS apart")
    return best_fit(plans)


# ACCESS CELL

def realise(layout, name, plan, placement):
    cell = layout.create_cell(name)
    offset = placement.offset
    for device, trans in plan.instances:
        cell.insert(pya.CellInstArray(device.cell.cell_index(), offset * trans))
    for layer_name, box in plan.shapes:
        cell.shapes(layout.layer(*LAYERS[layer_name])).insert(box.transformed(offset))
    width = placement.cols * PITCH_X
    height = placement.rows * PITCH_Y
    if plan.nwell:
        inset = MARGINS["NWell"][1]
        cell.shapes(layout.layer(*LAYERS["NWell"])).insert(pya.Box(0, inset, width, height - inset))
    cell.flatten(-1, False)

    terminals = {}
    for terminal, nodes in plan.nodes.items():
        terminals[terminal] = sorted(
            ([k + placement.shift_x, m + placement.shift_y] for k, m in nodes), key=lambda node: (node[1], node[0]))
    bars = [(terminal, box.transformed(offset)) for terminal, box in plan.bars]
    return cell, terminals, bars


def node_point(node):
    return pya.Point(NODE_X0 + PITCH_X * node[0], NODE_Y0 + PITCH_Y * node[1])


def routed_shapes(layout, cell, terminals, name):
    entries = []
    seen = set()
    for layer_name in ROUTED_LAYERS:
        for shape in cell.shapes(layout.layer(*LAYERS[layer_name])).each():
            polygon = shape.polygon
            pieces = [polygon.bbox()] if polygon.is_box() else [piece.bbox() for piece in polygon.decompose_trapezoids()]
            for box in pieces:
                key = (layer_name, box.left, box.bottom, box.right, box.top)
                if key not in seen:
                    seen.add(key)
                    entries.append([layer_name, box])

    # Shapes joined by touch on a layer or through a Via1
    parent = list(range(len(entries)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def joined(first, second):
        layer_a, box_a = entries[first]
        layer_b, box_b = entries[second]
        if layer_a == layer_b:
            return box_a.touches(box_b)
        if "Via1" in (layer_a, layer_b):
            return box_a.overlaps(box_b)
        return False

    for first in range(len(entries)):
        for second in range(first + 1, len(entries)):
            if joined(first, second):
                parent[root(first)] = root(second)

    owners = {}
    for terminal, nodes in terminals.items():
        for node in nodes:
            point = node_point(node)
            hits = [index for index, (layer_name, box) in enumerate(entries)
                    if layer_name == "Metal2" and box.contains(point)]
            if not hits:
                raise BuildError(f"{name}: access node {node} of {terminal} has no Metal2")
            for index in hits:
                group = root(index)
                if owners.setdefault(group, terminal) != terminal:
                    raise BuildError(f"{name}: {terminal} and {owners[group]} are shorted")

    shapes = []
    for index, (layer_name, box) in enumerate(entries):
        terminal = owners.get(root(index))
        if terminal is None:
            raise BuildError(f"{name}: {layer_name} {box} belongs to no terminal")
        shapes.append({"layer": layer_name, "rect": [box.left, box.bottom, box.right, box.top], "terminal": terminal})
    return shapes


def strap_faults(shapes, terminals, strapped):
    """Straps and landings of a cell, from its routed shapes and access nodes"""
    metal2 = []
    for shape in shapes:
        rect = shape.get("rect")
        if (not isinstance(rect, list) or len(rect) != 4 or not all(isinstance(value, int) for value in rect)
                or rect[0] >= rect[2] or rect[1] >= rect[3]):
            raise BuildError(f"shape {shape!r} has no rectangle")
        if shape.get("layer") == "Metal2":
            metal2.append((shape.get("terminal"), pya.Box(*rect)))

    faults = []
    space, first, second = closest_pair(metal2)
    if space < METAL2_WIDE_SPACE:
        faults.append(f"the Metal2 of {first} and {second} stands {space:.0f} nm apart, under {METAL2_WIDE_SPACE} nm")
    for terminal in strapped:
        nodes = terminals.get(terminal)
        if not nodes:
            faults.append(f"{terminal} has no access node")
            continue
        own = [box for owner, box in metal2 if owner == terminal]
        for node in nodes:
            point = node_point(node)
            holders = [box for box in own if cut_landing(point).inside(box)]
            if not holders:
                faults.append(f"{terminal} takes no landing of three rows of cuts at {node}")
                continue
            if terminal not in PLATES and not any(
                    box.height() >= 2 * STRAP_HALF and box.center().y == point.y for box in holders):
                faults.append(f"{terminal} has no strap of {2 * STRAP_HALF} nm centred on its row at {node}")
            fault = landing_fault(terminal, point, metal2)
            if fault:
                faults.append(f"{terminal} takes {fault} at {node}")
    return faults


def check_access(name, terminals, bars, cols, rows, kind):
    if sorted(terminals) != sorted(TERMINALS[kind]):
        raise BuildError(f"{name}: terminals {sorted(terminals)} instead of {sorted(TERMINALS[kind])}")
    taken = {}
    for terminal, nodes in terminals.items():
        if len(nodes) < 2:
            raise BuildError(f"{name}: {terminal} has fewer than two access nodes")
        for i, j in nodes:
            if not (1 <= i <= cols - 2 and 0 <= j <= rows - 1):
                raise BuildError(f"{name}: access node {[i, j]} of {terminal} is off the usable grid")
            for other, (other_i, other_j) in ((t, n) for t, ns in taken.items() for n in ns):
                if other_j == j and abs(other_i - i) < 2:
                    raise BuildError(f"{name}: {terminal} and {other} share row {j} without a free node")
        taken[terminal] = nodes
    for terminal, box in bars:
        if box.area() < METAL2_AREA:
            raise BuildError(f"{name}: the {terminal} bar is under the Metal2 area")


def build_variant(layout, variant):
    kind = variant["kind"]
    if kind in ("nmos", "pmos"):
        plan, placement = build_mos(layout, variant)
    elif kind == "npn13G2":
        plan, placement = build_npn(layout, variant)
    elif kind == "rsil":
        plan, placement = build_rsil(layout, variant)
    else:
        plan, placement = build_tap(layout, variant)

    name = "sf_" + variant["name"]
    cell, terminals, bars = realise(layout, name, plan, placement)
    check_access(name, terminals, bars, placement.cols, placement.rows, kind)
    for layer_name in ("Via2", "Metal3"):
        if not cell.shapes(layout.layer(*LAYERS[layer_name])).is_empty():
            raise BuildError(f"{name}: an access cell may not hold {layer_name}")

    entry = {"cell": name, "kind": kind, "model": MODELS[kind]}
    for key in ("w_nm", "l_nm", "ng", "nx", "strap"):
        if key in variant:
            entry[key] = variant[key]
    entry["cols"] = placement.cols
    entry["rows"] = placement.rows
    entry["terminals"] = {terminal: terminals[terminal] for terminal in TERMINALS[kind]}
    entry["shapes"] = routed_shapes(layout, cell, terminals, name)
    if kind in ("npn13G2", "rsil") or variant.get("strap"):
        faults = strap_faults(entry["shapes"], entry["terminals"], STRAPPED[kind])
        if faults:
            raise BuildError(f"{name}: " + "; ".join(faults))
        entry["landing_nm"] = POWER_LANDING
    return cell, entry


# CHECK CELLS

def build_checks(layout, cells, entries):
    gap_x = CHECK_GAP_COLUMNS * PITCH_X
    gap_y = CHECK_GAP_ROWS * PITCH_Y
    sizes = [(entry["cols"] * PITCH_X, entry["rows"] * PITCH_Y) for entry in entries]
    widest = max(width for width, _ in sizes)
    tallest = max(height for _, height in sizes)

    # Each cell alone
    alone = layout.create_cell("sf_check_alone")
    x = 0
    for cell, (width, _) in zip(cells, sizes):
        alone.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))
        x += snapped(width + gap_x, PITCH_X)

    # Every ordered pair, side by side and stacked
    pairs = layout.create_cell("sf_check_pairs")
    step_x = snapped(2 * widest + gap_x, PITCH_X)
    step_y = snapped(tallest + gap_y, PITCH_Y)
    for row, (left, left_size) in enumerate(zip(cells, sizes)):
        for column, right in enumerate(cells):
            origin = pya.Point(column * step_x, row * step_y)
            pairs.insert(pya.CellInstArray(left.cell_index(), pya.Trans(origin.x, origin.y)))
            pairs.insert(pya.CellInstArray(right.cell_index(), pya.Trans(origin.x + left_size[0], origin.y)))

    base = len(cells) * step_y
    step_x = snapped(widest + gap_x, PITCH_X)
    step_y = snapped(2 * tallest + gap_y, PITCH_Y)
    for row, (bottom, bottom_size) in enumerate(zip(cells, sizes)):
        for column, top in enumerate(cells):
            origin = pya.Point(column * step_x, base + row * step_y)
            pairs.insert(pya.CellInstArray(bottom.cell_index(), pya.Trans(origin.x, origin.y)))
            pairs.insert(pya.CellInstArray(top.cell_index(), pya.Trans(origin.x, origin.y + bottom_size[1])))
    return [alone, pairs]


# MAIN

def write_gds(layout, cells, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.clear_cells()
    for cell in cells:
        options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    variants_path = globals().get("variants", "")
    out = globals().get("out", "")
    if not out:
        raise BuildError("no output folder given (-rd out=DIR)")

    variants_list = read_variants(variants_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    cells = []
    entries = []
    devices = {}
    for variant in variants_list:
        cell, entry = build_variant(layout, variant)
        cells.append(cell)
        entries.append(entry)
        devices[variant["name"]] = entry

    # Drop the kit cells left behind by flattening
    keep = {cell.cell_index() for cell in cells}
    for index in [cell.cell_index() for cell in layout.each_cell()]:
        if index not in keep and layout.is_valid_cell_index(index):
            layout.delete_cell(index)

    os.makedirs(out, exist_ok=True)
    checks = build_checks(layout, cells, entries)
    write_gds(layout, cells + checks, os.path.join(out, "devices.gds"))
    document = {
        "grid": {"px": PITCH_X, "py": PITCH_Y, "x0": NODE_X0, "y0": NODE_Y0},
        "margins": {layer_name: list(margin) for layer_name, margin in MARGINS.items()},
        "notes": NOTES,
        "devices": devices,
    }
    with open(os.path.join(out, "devices.json"), "w") as handle:
        json.dump(document, handle, indent=1)
        handle.write("\n")

    for entry in entries:
        print(f"{entry['cell']}: {entry['cols']} x {entry['rows']}")


# KLayout runs the script as __main__; the tests import it for the variant checks
if __name__ == "__main__":
    try:
        main()
    except BuildError as error:
        sys.stderr.write(f"devices: {error}\n")
        sys.exit(1)
