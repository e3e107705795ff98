import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GDS = os.path.join(ROOT, "build", "gds", "ravik_refcore.gds")

# OTA AND START-UP CELLS
# The blocks file beside this script is taken first. The other worktree serves only until the
# two functions are folded in here.
sys.path.insert(0, HERE)
sys.path.append("/work/wt/layout_blocks/layout")
try:
    import ravik_refcore_blocks as blocks
except ImportError:
    blocks = None

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ravik_refcore")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "psd": (14, 0), "salblock": (28, 0), "extblock": (111, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METAL = ["m1", "m2", "m3", "m4"]
PIN_PURPOSE = 2

UNIT_PITCH = 1.4         # rppd columns, 0.44 um between heads
LANE_PITCH = 0.8
TRACK_PITCH = 1.0
WIRE = 0.4


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# A DTrans of two bare numbers can be taken as a rotation and a mirror flag, so every
# offset goes in a DVector.
def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def via(lower, x, y):
    half = WIRE / 2
    cut = ["v1", "v2", "v3"][lower - 1]
    rect(METAL[lower - 1], x - half, y - half, x + half, y + half)
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL[lower], x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def hwire(name, x1, x2, y, width=WIRE):
    x1, x2 = min(x1, x2), max(x1, x2)
    rect(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    y1, y2 = min(y1, y2), max(y1, y2)
    rect(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


# PINS AND TRACKS
# Every connection leaves its device on Metal3 straight up or down to the net's Metal4 track.
pins = []          # (net, x, y, level) fixed points
bars = []          # (net, x1, x2, y, level) pins that may sit anywhere along a device bar
verticals = []     # (net, x, y1, y2) Metal3 already drawn


def pin(net, x, y, level):
    pins.append((net, x, y, level))


def bar(net, x1, x2, y, level):
    bars.append((net, x1, x2, y, level))


# MOS DEVICES
def mos(kind, x, y, w, l, ng, gate, source, drain):
    pcell(kind, x, y, w=w, l=l, ng=str(ng))
    length = float(l.rstrip("u"))
    height = float(w.rstrip("u")) / ng
    pitch = length + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    right = strips[-1] + 0.15

    # gate strap
    strap = y + height + 0.18
    rect("poly", x + 0.34, strap - 0.01, x + 0.34 + (ng - 1) * pitch + length, strap + 0.46)
    for i in range(ng):
        centre = x + 0.34 + i * pitch + length / 2
        rect("cont", centre - 0.08, strap + 0.15, centre + 0.08, strap + 0.31)
    rect("m1", x, strap + 0.03, right, strap + 0.43)
    bar(gate, x + 0.2, right - 0.2, strap + 0.23, 1)

    # sources below
    low = y - 0.7
    for xs in strips[0::2]:
        rect("m1", xs - 0.08, low, xs + 0.08, y + 0.1)
    x1 = min(strips[0::2]) - (3.0 if ng == 1 else 0.2)
    rect("m1", x1, low, max(strips[0::2]) + 0.2, low + 0.4)
    bar(source, x1 + 0.2, max(strips[0::2]), low + 0.2, 1)

    # drains across the middle
    mid = y + height / 2
    for xs in strips[1::2]:
        rect("m1", xs - 0.15, mid - 0.2, xs + 0.15, mid + 0.2)
        rect("v1", xs - 0.095, mid - 0.095, xs + 0.095, mid + 0.095)
    x2 = max(strips[1::2]) + (0.8 if ng == 1 else 0.2)
    rect("m2", min(strips[1::2]) - 0.2, mid - 0.2, x2, mid + 0.2)
    bar(drain, min(strips[1::2]), x2 - 0.2, mid, 2)


# TAPS
def tap(kind, x1, y1, x2, y2):
    pcell(kind, x1, y1, w="%gu" % (x2 - x1), l="%gu" % (y2 - y1))


def tap_ring(kind, x1, y1, x2, y2, width=1.0):
    tap(kind, x1, y1, x2, y1 + width)
    tap(kind, x1, y2 - width, x2, y2)
    tap(kind, x1, y1 + width + 0.5, x1 + width, y2 - width - 0.5)
    tap(kind, x2 - width, y1 + width + 0.5, x2, y2 - width - 0.5)
    # sides joined to top and bottom
    for xa, xb in ((x1, x1 + width), (x2 - width, x2)):
        rect("m1", xa + 0.1, y1 + 0.1, xb - 0.1, y2 - 0.1)


# RESISTOR ROWS
def resistor_row(x0, y0, order, nets, bulk_tap):
    """Each string runs in series along its own columns, joined at alternate ends through
    Metal2 lanes, one lane a string at each end."""
    strings = []
    for name in order:
        if name != "dummy" and name not in strings:
            strings.append(name)
    lanes = len(strings)
    head_top = y0 + 7.93
    head_bottom = y0 - 0.43
    lane_top = [head_top + 0.6 + j * LANE_PITCH for j in range(lanes)]
    lane_bottom = [head_bottom - 0.6 - j * LANE_PITCH for j in range(lanes)]
    term_top = head_top + 0.6 + lanes * LANE_PITCH + 0.2
    term_bottom = head_bottom - 0.6 - lanes * LANE_PITCH - 0.2

    centres = []
    for i, name in enumerate(order):
        x = x0 + i * UNIT_PITCH
        pcell("rppd", x, y0, w="1u", l="7.5u")
        centres.append(x + 0.5)

    # pSD and EXTBlock of neighbouring units lie closer than their 0.31 um spacing, so the
    # three layers are filled across the row
    x_end = x0 + (len(order) - 1) * UNIT_PITCH + 1.0
    rect("psd", x0 - 0.18, y0 - 0.61, x_end + 0.18, y0 + 8.11)
    rect("extblock", x0 - 0.2, y0 - 0.61, x_end + 0.2, y0 + 8.11)
    rect("salblock", x0 - 0.2, y0, x_end + 0.2, y0 + 7.5)

    # A dummy is tied to the tap beside it, so its ends and its bulk are one net and LVS
    # drops it. In the well that net is vdda.
    for i, name in enumerate(order):
        if name != "dummy":
            continue
        side = -1 if i == 0 else 1
        tx = centres[i] + side * 2.0
        tap(bulk_tap, tx - 0.5, head_bottom, tx + 0.5, head_top)
        for yh in (head_bottom, head_top - 0.3):
            rect("m1", centres[i], yh, tx, yh + 0.3)

    # series joints and end terminals
    for j, name in enumerate(strings):
        columns = [centres[i] for i, n in enumerate(order) if n == name]
        for k in range(len(columns) - 1):
            at_top = k % 2 == 0
            lane = lane_top[j] if at_top else lane_bottom[j]
            head = head_top if at_top else head_bottom
            for xc in (columns[k], columns[k + 1]):
                vwire("m1", xc, head, lane)
                via(1, xc, lane)
            hwire("m2", columns[k], columns[k + 1], lane)
        first_top = False
        last_top = (len(columns) - 2) % 2 == 1
        for xc, at_top, net in ((columns[0], first_top, nets[name][0]),
                                (columns[-1], last_top, nets[name][1])):
            head = head_top if at_top else head_bottom
            end = term_top if at_top else term_bottom
            vwire("m1", xc, head, end)
            pin(net, xc, end, 1)


def interleave(counts):
    """Spread the units of each string evenly along one row."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        best = None
        for name, count in counts.items():
            if placed[name] >= count:
                continue
            lag = (i + 0.5) * count / total - placed[name]
            if best is None or lag > best[0]:
                best = (lag, name)
        order.append(best[1])
        placed[best[1]] += 1
    return order


# BIPOLARS
def bipolar(x, y, up):
    pcell("npn13G2", x, y)

    # base to collector on the left
    rect("m1", x - 1.6, y - 1.26, x - 1.2, y + 1.25)
    rect("m1", x - 1.6, y + 1.01, x - 0.9, y + 1.25)
    rect("m1", x - 1.6, y - 1.26, x - 0.9, y - 1.02)

    tip = y + 2.2 if up else y - 2.2
    vwire("m1", x - 1.4, y, tip)
    via(1, x - 1.4, tip)
    return tip


def bipolar_array(cx, cy):
    """Q1 in the centre, Q2 around it. Each row of Q2 shares a Metal2 bus below the row and
    the buses meet on the left, while Q1 leaves to the right above its own row."""
    pitch = 8.0
    left, right = cx - 4.0, cx + 2 * pitch + 4.0
    for row in range(3):
        y = cy + row * pitch
        for col in range(3):
            x = cx + col * pitch
            centre = row == 1 and col == 1
            tip = bipolar(x, y, up=centre)
            if centre:
                hwire("m2", x - 1.4, right, tip)
                pin("a", right, tip, 2)
            via(2, x, y)
        hwire("m2", left, cx + 2 * pitch - 1.4, y - 2.2)
    vwire("m2", left, cy - 2.2, cy + 2 * pitch - 2.2)
    pin("e2", left, cy + 2 * pitch - 2.2, 2)


# BLOCKS
def block_pins(draw_block):
    """The top cell places the blocks unlabelled, so their pins are read from a labelled copy."""
    scratch = pya.Layout()
    scratch.dbu = ly.dbu
    scratch.technology_name = "sg13g2"
    cell = draw_block(scratch, labels=True)
    found = {}
    for index in scratch.layer_indexes():
        if scratch.get_info(index).datatype not in (2, 25):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return found


def place_block(draw_block, x, y, nets):
    cell = draw_block(ly, labels=False)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    for name, (px, py) in block_pins(draw_block).items():
        pin(nets[name], x + px, y + py, 2)


def draw():
    # SUBSTRATE RESISTORS
    # R_2 spread through the R_b pair, as their ratio sets the LSB's drift
    row_b = ["dummy"] + interleave({"rb1": 49, "rb2": 49, "r2": 8}) + ["dummy"]
    resistor_row(3.0, 6.0, row_b, {
        "rb1": ("a", "vss"), "rb2": ("b", "vss"), "r2": ("b", "e2")}, "ptap1")

    row_a = (["dummy"] + interleave({"raa": 21, "rab": 21}) +
             interleave({"rnva": 19, "rnvb": 19}) + ["dummy"])
    resistor_row(3.7, 26.0, row_a, {
        "raa": ("ap", "a"), "rab": ("bp", "b"), "rnva": ("nv", "vss"), "rnvb": ("nv", "vss")}, "ptap1")

    # BIPOLARS AND SINK DIODE
    cx, cy = 20.0, 49.0
    bipolar_array(cx, cy)
    mos("nmosHV", cx + 24.0, cy + 6.0, "20u", "2u", 5, "vc", "nv", "vc")
    ring = (cx - 8.0, cy - 7.0, cx + 41.0, cy + 24.0)
    tap_ring("ptap1", *ring)

    # emitters to the ring, one Metal3 line a column
    for col in range(3):
        x = cx + col * 8.0
        vwire("m3", x, ring[1] + 0.5, ring[3] - 0.5)
        stack(x, ring[1] + 0.5, 1, 3)
        stack(x, ring[3] - 0.5, 1, 3)
        verticals.append(("vss", x, ring[1], ring[3]))
    pin("vss", cx + 30.0, ring[3] - 0.5, 1)

    # NWELL ON VDDA
    nwell = (1.0, 100.0, 160.0, 146.0)
    rect("nwell", *nwell)
    tap("ntap1", nwell[0] + 1.0, nwell[1] + 1.0, nwell[2] - 1.0, nwell[1] + 2.0)
    tap("ntap1", nwell[0] + 1.0, nwell[3] - 2.0, nwell[2] - 1.0, nwell[3] - 1.0)
    pin("vdda", 80.0, nwell[1] + 1.5, 1)

    # branch sources and cascodes
    y = 106.0
    devices = [
        ("vg", "sa", "ca"), ("vc", "ca", "ap"),
        ("vg", "sb", "cb"), ("vc", "cb", "bp"),
        ("vg", "so", "ib"),
        ("vg", "sv", "cv"), ("vc", "cv", "vc"),
    ]
    for i, (gate, source, drain) in enumerate(devices):
        w = "20u" if source == "so" else "40u"
        mos("pmosHV", 6.0 + i * 11.0, y, w, "1u", 5, gate, source, drain)

    # degeneration strings
    row_s = ["dummy"] + interleave({"rsa": 19, "rso": 38, "rsb": 19, "rsv": 19}) + ["dummy"]
    resistor_row(8.0, 124.0, row_s, {
        "rsa": ("vdda", "sa"), "rsb": ("vdda", "sb"), "rso": ("vdda", "so"), "rsv": ("vdda", "sv")},
        "ntap1")

    # start-up injection into A
    mos("pmosHV", 20.0, 140.0, "0.5u", "120u", 1, "ready_a", "vdda", "a")

    # LOOP AMPLIFIER AND START-UP
    if blocks is not None:
        place_block(blocks.draw_ota, 40.0, 150.0, {
            "inp": "bp", "inm": "ap", "out": "vgo", "ibias": "ib", "vdda": "vdda", "vss": "vss"})
        place_block(blocks.draw_startup, 166.0, 0.0, {
            "vg": "vg", "ready_a": "ready_a", "vdda": "vdda", "vss": "vss"})


# ROUTING
TRACKS = ["vss", "e2", "a", "b", "nv", "ap", "bp", "ib", "vgo", "vg", "vc", "ready_a",
          "ca", "cb", "cv", "sa", "sb", "so", "sv", "vdda"]
PORTS = ["vg", "vgo", "vc", "ready_a", "vdda", "vss"]
CHANNEL = 76.0
SPACE = WIRE + 0.22


def free(net, x, y1, y2):
    for other, xo, lo, hi in verticals:
        if abs(xo - x) < SPACE and lo < y2 + 0.25 and hi > y1 - 0.25:
            return False
    return True


def drop(net, x, y, level):
    track = CHANNEL + TRACKS.index(net) * TRACK_PITCH
    stack(x, y, level, 3)
    vwire("m3", x, y, track)
    via(3, x, track)
    verticals.append((net, x, min(y, track) - 0.2, max(y, track) + 0.2))
    return x


def route():
    reach = {}
    for net, x, y, level in pins:
        track = CHANNEL + TRACKS.index(net) * TRACK_PITCH
        if not free(net, x, min(y, track), max(y, track)):
            raise SystemExit("pin of %s at (%g, %g) is blocked on Metal3" % (net, x, y))
        reach.setdefault(net, []).append(drop(net, x, y, level))
    for net, x1, x2, y, level in bars:
        track = CHANNEL + TRACKS.index(net) * TRACK_PITCH
        steps = int((x2 - x1) / 0.1)
        middle = (x1 + x2) / 2
        options = sorted((x1 + i * 0.1 for i in range(steps + 1)), key=lambda v: abs(v - middle))
        for x in options:
            if free(net, x, min(y, track), max(y, track)):
                reach.setdefault(net, []).append(drop(net, x, y, level))
                break
        else:
            raise SystemExit("no room on Metal3 above the %s bar at y = %g" % (net, y))

    # tracks, with the ports labelled at their left ends
    left = min(min(xs) for xs in reach.values()) - 2.0
    for net in TRACKS:
        track = CHANNEL + TRACKS.index(net) * TRACK_PITCH
        xs = reach.get(net, [])
        start = left if net in PORTS else min(xs)
        hwire("m4", start, max(xs + [start + 2.0]), track)
        if net in PORTS:
            top.shapes(ly.layer(50, PIN_PURPOSE)).insert(
                pya.DBox(start - 0.2, track - 0.2, start + 0.8, track + 0.2))
            top.shapes(ly.layer(50, PIN_PURPOSE)).insert(pya.DText(net, start + 0.3, track))


draw()
route()

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
print("wrote", GDS)
