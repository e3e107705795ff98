import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ravik_refcore.gds")
LIBRARY = "SG13_dev"

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "m5": (67, 0), "topmetal1": (126, 0),
    "psd": (14, 0), "salblock": (28, 0), "extblock": (111, 0),
    "m2pin": (10, 2), "m4pin": (50, 2),
}
METAL = ["m1", "m2", "m3", "m4"]
CUT = ["v1", "v2", "v3"]

WIRE = 0.3               # block wires and via pads
ROUTE_WIRE = 0.4         # top cell wires and via pads
RISER_PITCH = 0.8
PIN_PITCH = 1.4          # pin squares are 1 um wide
UNIT_PITCH = 1.4         # rppd columns, 0.44 um between heads
LANE_PITCH = 0.8
TRACK_PITCH = 1.0


# DRAWING HELPERS
def microns(value):
    return "%gu" % value


def rect(cell, name, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[name])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# A DTrans of two bare numbers can be taken as a rotation and a mirror flag, so every
# offset goes in a DVector.
def pcell(cell, name, x, y, **params):
    variant = cell.layout().create_cell(name, LIBRARY, params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return variant


def shapes_of(variant, name, x, y):
    index = variant.layout().layer(*LAYERS[name])
    found = []
    it = variant.begin_shapes_rec(index)
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()).moved(x, y))
        it.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via(cell, x, y, lower=1, size=WIRE):
    half = size / 2
    rect(cell, METAL[lower - 1], x - half, y - half, x + half, y + half)
    rect(cell, CUT[lower - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL[lower], x - half, y - half, x + half, y + half)


def hwire(cell, name, x1, x2, y, width=WIRE):
    x1, x2 = min(x1, x2), max(x1, x2)
    rect(cell, name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=WIRE):
    y1, y2 = min(y1, y2), max(y1, y2)
    rect(cell, name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def tap(cell, kind, x1, y1, x2, y2):
    pcell(cell, kind, x1, y1, w=microns(x2 - x1), l=microns(y2 - y1))


def mos(cell, kind, x, y, w, l, ng):
    variant = pcell(cell, kind, x, y, w=microns(w), l=microns(l), ng=ng)
    return shapes_of(variant, "m1", x, y), shapes_of(variant, "poly", x, y)


def gate_head(cell, gate, side):
    xc = gate.center().x
    if side == "top":
        y0, yc = gate.top, gate.top + 0.32
    else:
        y0, yc = gate.bottom, gate.bottom - 0.32
    rect(cell, "poly", gate.left, y0, gate.right, yc + (0.15 if side == "top" else -0.15))
    rect(cell, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    rect(cell, "m1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    return xc, yc


def strips_to(cell, strips, nets, net, y):
    for strip, name in zip(strips, nets):
        if name == net:
            rect(cell, "m1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def cover(cell, name, boxes, margin_x, margin_y):
    rect(cell, name, min(b.left for b in boxes) - margin_x, min(b.bottom for b in boxes) - margin_y,
         max(b.right for b in boxes) + margin_x, max(b.top for b in boxes) + margin_y)


def mim(cell, x, stack_y, size, bottom_x, bottom_y):
    """Both plates come down to Metal2 below the lower edge, the top plate at (x + 1.5, stack_y)."""
    cap_y = stack_y + 1.8
    pcell(cell, "cmim", x, cap_y, w=microns(size), l=microns(size))
    top_x = x + 1.5
    pcell(cell, "via_stack", top_x, stack_y, b_layer="Metal2", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    rect(cell, "topmetal1", top_x - 1.05, stack_y, top_x + 1.05, cap_y + 1.0)
    pcell(cell, "via_stack", bottom_x, bottom_y, b_layer="Metal2", t_layer="Metal5",
          vn_columns=2, vn_rows=2)
    rect(cell, "m5", bottom_x - 0.5, bottom_y - 0.35, bottom_x + 0.5, cap_y)
    return top_x


# BLOCK TRACKS
class Tracks:
    """Metal2 tracks, one a net and row, run out to the net's Metal1 riser in a channel at the
    left of the block. The pin nets' risers come first and end on pads along the bottom edge."""

    def __init__(self, cell, pin_nets, inner_nets, x0=0.0):
        self.cell = cell
        self.pin_nets = pin_nets
        self.risers = {net: x0 + 0.5 + PIN_PITCH * i for i, net in enumerate(pin_nets)}
        x = self.risers[pin_nets[-1]] + 1.0
        for net in inner_nets:
            self.risers[net] = x
            x += RISER_PITCH
        self.left = x + 1.0
        self.taps = {}
        self.riser_taps = {net: [] for net in self.risers}
        self.pins = {}

    def tap(self, net, x, y):
        via(self.cell, x, y)
        self.taps.setdefault((net, y), []).append(x)

    def strips(self, strips, nets, track_y):
        for strip, net in zip(strips, nets):
            if net in track_y:
                y = track_y[net]
                rect(self.cell, "m1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))
                self.tap(net, strip.center().x, y)

    def gates(self, gates, nets, track_y, side):
        for gate, net in zip(gates, nets):
            xc, yc = gate_head(self.cell, gate, side)
            vwire(self.cell, "m1", xc, yc, track_y[net])
            self.tap(net, xc, track_y[net])

    def pad(self, net, x, y):
        rect(self.cell, "m2", x - 0.5, y, x + 0.5, y + 1.0)
        rect(self.cell, "m2pin", x - 0.5, y, x + 0.5, y + 1.0)
        via(self.cell, x, y + 0.5)
        self.pins[net] = (x, y + 0.5)

    def draw(self):
        for (net, y), xs in self.taps.items():
            x0, x1 = min(xs), max(xs)
            if net in self.risers:
                x0 = min(x0, self.risers[net])
                x1 = max(x1, self.risers[net])
                via(self.cell, self.risers[net], y)
                self.riser_taps[net].append(y)
            hwire(self.cell, "m2", x0, x1, y)
        for net, ys in self.riser_taps.items():
            if ys:
                vwire(self.cell, "m1", self.risers[net], min(ys), max(ys))
        for net in self.pin_nets:
            vwire(self.cell, "m1", self.risers[net], 0.5, min(self.riser_taps[net] or [0.5]))
            self.pad(net, self.risers[net], 0.0)


# OTA
def draw_ota(layout):
    cell = layout.create_cell("ravik_ota")
    tracks = Tracks(cell, ["vdda", "out", "inp", "inm", "ibias"], ["first", "mirror", "tail"])
    left = tracks.left

    # bottom substrate rail
    rail_y = 0.2
    rail_width = 48.0
    pcell(cell, "ptap1", left, rail_y, w=microns(rail_width), l="1u")

    # BIAS ROW: Xbias, Xtail, Xsink
    row_y = 2.6
    x = left + 0.5
    nets_bias = ["vss", "ibias"] * 2 + ["vss"]
    nets_tail = ["vss", "tail"] * 2
    nets_sink = ["vss", "out"] * 2 + ["vss"]
    bias_row = []
    for ng, nets in [(4, nets_bias), (3, nets_tail), (4, nets_sink)]:
        strips, gates = mos(cell, "nmosHV", x, row_y, 10.0 * ng, 3.0, ng)
        strips_to(cell, strips, nets, "vss", rail_y + 0.5)
        tracks.strips(strips, nets, {"ibias": row_y + 2.5, "tail": row_y + 5.0, "out": row_y + 7.5})
        tracks.gates(gates, ["ibias"] * ng, {"ibias": row_y + 11.2}, "top")
        bias_row += strips + gates
        x = strips[-1].right + 1.7
    cover(cell, "thickox", bias_row, 0.6, 0.9)

    # second substrate rail, joined to the first at the right
    rail2_y = 15.2
    pcell(cell, "ptap1", left, rail2_y, w=microns(rail_width), l="1u")
    vwire(cell, "m1", left + rail_width - 0.5, rail_y + 0.5, rail2_y + 0.5)

    # INPUT PAIR: dummy, Xinp Xinm Xinm Xinp in pairs of fingers, dummy
    row_y = 17.6
    pitch = 3.0 + 0.38
    x0 = left + 0.5
    pair_strips, pair_gates = mos(cell, "nmosHV", x0, row_y, 10.0, 3.0, 1)
    for k in range(4):
        strips, gates = mos(cell, "nmosHV", x0 + pitch * (1 + 2 * k), row_y, 20.0, 3.0, 2)
        pair_strips += strips[1:]
        pair_gates += gates
    strips, gates = mos(cell, "nmosHV", x0 + pitch * 9, row_y, 10.0, 3.0, 1)
    pair_strips += strips[1:]
    pair_gates += gates
    strip_nets = ["tail", "tail", "first", "tail", "mirror", "tail", "mirror", "tail", "first", "tail", "tail"]
    gate_nets = ["tail", "inp", "inp", "inm", "inm", "inm", "inm", "inp", "inp", "tail"]
    tracks.strips(pair_strips, strip_nets, {"tail": row_y + 2.0, "first": row_y + 5.0, "mirror": row_y + 8.0})
    tracks.gates(pair_gates, gate_nets, {"inp": row_y + 11.2, "inm": row_y + 12.0, "tail": row_y + 12.8}, "top")
    cover(cell, "thickox", pair_strips + pair_gates, 0.6, 0.9)

    # PMOS ROW: Xload_diode, Xload side by side, then Xdrive
    row_y = 34.4
    ntap_y = 41.0
    x = left + 1.0
    pmos_row = []
    for ng, w, nets, gate_net in [(3, 15.0, ["vdda", "mirror"] * 2, "mirror"),
                                  (3, 15.0, ["vdda", "first"] * 2, "mirror"),
                                  (8, 40.0, ["vdda", "out"] * 4 + ["vdda"], "first")]:
        strips, gates = mos(cell, "pmosHV", x, row_y, w, 2.5, ng)
        strips_to(cell, strips, nets, "vdda", ntap_y + 0.5)
        tracks.strips(strips, nets, {"mirror": row_y + 1.0, "first": row_y + 2.5, "out": row_y + 4.0})
        tracks.gates(gates, [gate_net] * ng, {"mirror": row_y - 1.2, "first": row_y - 2.0}, "bottom")
        pmos_row += strips + gates
        x = strips[-1].right + 1.7
    cover(cell, "thickox", pmos_row, 0.8, 0.9)

    # NWell with its vdda tie along the top
    pcell(cell, "ntap1", left, ntap_y, w=microns(rail_width), l="1u")
    rect(cell, "nwell", left - 0.3, row_y - 3.0, left + rail_width + 0.3, ntap_y + 1.3)
    tracks.tap("vdda", left + 0.5, ntap_y + 0.5)

    # COMPENSATION: Xcomp (first over zero), Xnull (zero to out)
    stack_y = 46.5
    cap_x = left + 0.6
    bottom_x = cap_x + 25.8 - 1.5
    tracks.tap("first", mim(cell, cap_x, stack_y, 25.8, bottom_x, stack_y), stack_y)

    # The PCell's l is one segment. Ten of 20.855 um and nine bends are 219.96 um in the kit's model.
    null_x = cap_x + 25.8 + 2.6
    null = pcell(cell, "rppd", null_x, stack_y + 0.28, w="1u", l="20.855u", b=9)
    zero_end, out_end = shapes_of(null, "m1", null_x, stack_y + 0.28)
    via(cell, zero_end.center().x, stack_y)
    hwire(cell, "m2", bottom_x, zero_end.center().x, stack_y)
    out_y = stack_y - 1.6
    vwire(cell, "m1", out_end.center().x, out_y, stack_y)
    tracks.tap("out", out_end.center().x, out_y)

    tracks.draw()
    tracks.pad("vss", left + 1.0, 0.0)
    return cell, tracks.pins


# START-UP
# The PCell's l is one segment, and each bend adds 1.268 um of length in the kit's model.
def bent_rppd(cell, x, y, length, bends):
    variant = pcell(cell, "rppd", x, y, w="1u", l=microns(length), b=bends)
    return shapes_of(variant, "m1", x, y), variant.dbbox().moved(x, y)


def draw_startup(layout):
    cell = layout.create_cell("ravik_startup")
    rt_x = 1.0                                  # xrt, in its own NWell at the left
    tracks = Tracks(cell, ["vdda", "vg", "ready_a", "vss"],
                    ["t", "s", "u", "low", "w", "d", "x", "sp", "sc"], rt_x + 7.0 + 2.0)
    risers = tracks.risers
    left = tracks.left
    array_x = left + 0.6
    width = 43.0

    # XRT, 1 Mohm pull-up with its well tie below
    rt_y = 2.4
    xrt = pcell(cell, "rppd", rt_x, rt_y, w="0.5u", l="195u", b=9)
    rt_vdda, rt_t = shapes_of(xrt, "m1", rt_x, rt_y)
    pcell(cell, "ntap1", rt_x, 0.4, w="6u", l="1u")
    rect(cell, "nwell", rt_x - 1.0, 0.0, rt_x + 7.8, rt_y + 197.0)
    rect(cell, "m1", rt_vdda.left, 0.9, rt_vdda.right, rt_vdda.top)
    via(cell, rt_x + 0.5, 0.9)
    rect(cell, "m2", rt_x + 0.35, 0.35, risers["vdda"], 1.05)
    tracks.tap("t", rt_t.center().x, rt_t.center().y)

    # XRN over the substrate between two substrate rails, s at the left head
    rail_y = 0.2
    pcell(cell, "ptap1", left, rail_y, w=microns(width), l="1u")
    rn_y = 2.9
    (rn_s, rn_vss), rn_box = bent_rppd(cell, array_x, rn_y, 22.595, 15)
    rect(cell, "m1", rn_vss.left, rail_y + 0.5, rn_vss.right, rn_vss.top)
    rail2_y = rn_box.top + 0.8
    pcell(cell, "ptap1", left, rail2_y, w=microns(width), l="1u")

    # rails joined beside xrn
    link_x = rn_box.right + 5.0
    vwire(cell, "m2", link_x, rail_y + 0.5, rail2_y + 0.5)
    via(cell, link_x, rail_y + 0.5)
    via(cell, link_x, rail2_y + 0.5)
    s_y = rn_y - 1.0
    rect(cell, "m1", rn_s.left, s_y - WIRE / 2, rn_s.right, rn_s.top)
    hwire(cell, "m1", left + 0.3, rn_s.center().x, s_y)
    tracks.tap("s", left + 0.3, s_y)

    # NMOS ROW, sources on the rail below, gates from below
    row_y = rail2_y + 8.6
    gate_y = {net: row_y - 1.2 - 0.8 * k for k, net in enumerate(["s", "t", "u", "vg", "low", "w", "d", "x"])}
    drain_y = {net: row_y + 4.8 + 0.8 * k for k, net in enumerate(["t", "vg", "u", "low", "w", "d", "x", "ready_a"])}
    x = left + 1.0
    nmos_row = []
    for w, l, drain, gate in [(4.0, 1.0, "t", "s"), (1.0, 4.0, "vg", "t"), (1.0, 0.5, "u", "t"),
                              (1.0, 0.5, "low", "u"), (1.0, 1.0, "w", "vg"), (1.0, 0.5, "d", "low"),
                              (1.0, 0.5, "d", "w"), (2.0, 0.5, "x", "d"), (1.0, 0.5, "ready_a", "x"),
                              (1.0, 0.5, "ready_a", "low"), (1.0, 0.5, "ready_a", "w")]:
        strips, gates = mos(cell, "nmosHV", x, row_y, w, l, 1)
        strips_to(cell, strips, ["vss", drain], "vss", rail2_y + 0.5)
        tracks.strips(strips, ["vss", drain], drain_y)
        tracks.gates(gates, [gate], gate_y, "bottom")
        nmos_row += strips + gates
        x = strips[-1].right + 1.0
    cover(cell, "thickox", nmos_row, 0.6, 0.9)

    # PMOS ROW, gates from below, vdda to the tie rail above
    row_y = max(drain_y.values()) + 7.0
    gate_y = {net: row_y - 1.2 - 0.8 * k for k, net in enumerate(["vg", "t", "u", "d", "low", "w", "x"])}
    side_y = {net: row_y + 8.8 + 0.8 * k
              for k, net in enumerate(["sp", "s", "sc", "d", "u", "low", "w", "x", "rn1", "rn2", "ready_a"])}
    ntap_y = max(side_y.values()) + 1.0
    x = left + 1.0
    pmos_row = []
    for w, l, ng, nets, gate in [(40.0, 1.0, 5, ["sp", "s"] * 3, "vg"), (10.0, 1.0, 5, ["sc", "d"] * 3, "vg"),
                                 (1.0, 0.5, 1, ["vdda", "u"], "t"), (1.0, 0.5, 1, ["vdda", "low"], "u"),
                                 (1.0, 2.0, 1, ["vdda", "w"], "vg"), (0.5, 8.0, 1, ["vdda", "x"], "d"),
                                 (2.0, 0.5, 1, ["vdda", "rn1"], "low"), (2.0, 0.5, 1, ["rn1", "rn2"], "w"),
                                 (2.0, 0.5, 1, ["rn2", "ready_a"], "x")]:
        strips, gates = mos(cell, "pmosHV", x, row_y, w, l, ng)
        strips_to(cell, strips, nets, "vdda", ntap_y + 0.5)
        tracks.strips(strips, nets, side_y)
        tracks.gates(gates, [gate] * ng, gate_y, "bottom")
        pmos_row += strips + gates
        x = strips[-1].right + 1.2
    cover(cell, "thickox", pmos_row, 0.8, 0.9)
    pcell(cell, "ntap1", left, ntap_y, w=microns(width), l="1u")
    tracks.tap("vdda", left + 0.5, ntap_y + 0.5)

    # XRSP AND XRC in the NWell above, tied on the right
    rc_y = ntap_y + 2.6
    (sp_head, sp_vdda), sp_box = bent_rppd(cell, array_x, rc_y, 35.895, 3)
    (rc_vdda, sc_head), rc_box = bent_rppd(cell, sp_box.right + 1.0, rc_y, 38.17, 14)
    tie_x = rc_box.right + 2.0
    array_top = sc_head.top + 0.3
    pcell(cell, "ntap1", tie_x, ntap_y + 1.6, w="1u", l=microns(array_top - ntap_y - 1.6))
    rect(cell, "m1", tie_x + 0.08, ntap_y + 0.5, tie_x + 0.92, ntap_y + 2.0)
    rect(cell, "nwell", left - 0.3, min(gate_y.values()) - 0.8, left + width + 0.3, array_top + 1.0)

    # vdda into both from the tie, sp to the left below
    wire_y = min(sp_head.bottom, sp_vdda.bottom, rc_vdda.bottom) - 0.6
    for head in (sp_head, sp_vdda, rc_vdda):
        rect(cell, "m1", head.left, wire_y - WIRE / 2, head.right, head.top)
    hwire(cell, "m1", sp_vdda.center().x, tie_x + 0.5, wire_y)
    hwire(cell, "m1", array_x - 0.6, sp_head.center().x, wire_y)
    tracks.tap("sp", array_x - 0.6, wire_y)

    # sc over the top
    sc_y = sc_head.top + 0.6
    rect(cell, "m1", sc_head.left, sc_head.bottom, sc_head.right, sc_y + WIRE / 2)
    tracks.tap("sc", sc_head.center().x, sc_y)

    # C_D, d on the top plate, vss on the bottom plate
    stack_y = array_top + 3.4
    cap_x = left + 0.6
    bottom_y = stack_y - 1.6
    tracks.tap("d", mim(cell, cap_x, stack_y, 35.0, cap_x + 6.0, bottom_y), stack_y)
    tracks.tap("vss", cap_x + 6.0, bottom_y)

    tracks.draw()
    hwire(cell, "m2", risers["vss"], left + 0.5, 0.7)
    via(cell, left + 0.5, 0.7)
    return cell, tracks.pins


# TOP CELL
# Every connection leaves its device on Metal3 straight up or down to the net's Metal4 track.
pins = []          # (net, x, y, level) fixed points
bars = []          # (net, x1, x2, y, level) pins that may sit anywhere along a device bar
verticals = []     # (net, x, y1, y2) Metal3 already drawn


def stack(x, y, low, high):
    for level in range(low, high):
        via(top, x, y, level, ROUTE_WIRE)


def strapped_mos(kind, x, y, w, l, ng, gate, source, drain):
    mos(top, kind, x, y, w, l, ng)
    height = w / ng
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    right = strips[-1] + 0.15

    # gate strap
    strap = y + height + 0.18
    rect(top, "poly", x + 0.34, strap - 0.01, x + 0.34 + (ng - 1) * pitch + l, strap + 0.46)
    for i in range(ng):
        centre = x + 0.34 + i * pitch + l / 2
        rect(top, "cont", centre - 0.08, strap + 0.15, centre + 0.08, strap + 0.31)
    rect(top, "m1", x, strap + 0.03, right, strap + 0.43)
    bars.append((gate, x + 0.2, right - 0.2, strap + 0.23, 1))

    # sources below
    low = y - 0.7
    for xs in strips[0::2]:
        rect(top, "m1", xs - 0.08, low, xs + 0.08, y + 0.1)
    x1 = min(strips[0::2]) - (3.0 if ng == 1 else 0.2)
    rect(top, "m1", x1, low, max(strips[0::2]) + 0.2, low + 0.4)
    bars.append((source, x1 + 0.2, max(strips[0::2]), low + 0.2, 1))

    # drains across the middle
    mid = y + height / 2
    for xs in strips[1::2]:
        rect(top, "m1", xs - 0.15, mid - 0.2, xs + 0.15, mid + 0.2)
        rect(top, "v1", xs - 0.095, mid - 0.095, xs + 0.095, mid + 0.095)
    x2 = max(strips[1::2]) + (0.8 if ng == 1 else 0.2)
    rect(top, "m2", min(strips[1::2]) - 0.2, mid - 0.2, x2, mid + 0.2)
    bars.append((drain, min(strips[1::2]), x2 - 0.2, mid, 2))


def tap_ring(kind, x1, y1, x2, y2, width=1.0):
    tap(top, kind, x1, y1, x2, y1 + width)
    tap(top, kind, x1, y2 - width, x2, y2)
    tap(top, kind, x1, y1 + width + 0.5, x1 + width, y2 - width - 0.5)
    tap(top, kind, x2 - width, y1 + width + 0.5, x2, y2 - width - 0.5)
    # sides joined to top and bottom
    for xa, xb in ((x1, x1 + width), (x2 - width, x2)):
        rect(top, "m1", xa + 0.1, y1 + 0.1, xb - 0.1, y2 - 0.1)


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
        pcell(top, "rppd", x, y0, w="1u", l="7.5u")
        centres.append(x + 0.5)

    # pSD and EXTBlock of neighbouring units lie closer than their 0.31 um spacing, so the
    # three layers are filled across the row
    x_end = x0 + (len(order) - 1) * UNIT_PITCH + 1.0
    rect(top, "psd", x0 - 0.18, y0 - 0.61, x_end + 0.18, y0 + 8.11)
    rect(top, "extblock", x0 - 0.2, y0 - 0.61, x_end + 0.2, y0 + 8.11)
    rect(top, "salblock", x0 - 0.2, y0, x_end + 0.2, y0 + 7.5)

    # A dummy is tied to the tap beside it, so its ends and its bulk are one net and LVS
    # drops it. In the well that net is vdda.
    for i, name in enumerate(order):
        if name != "dummy":
            continue
        side = -1 if i == 0 else 1
        tx = centres[i] + side * 2.0
        tap(top, bulk_tap, tx - 0.5, head_bottom, tx + 0.5, head_top)
        for yh in (head_bottom, head_top - 0.3):
            rect(top, "m1", centres[i], yh, tx, yh + 0.3)

    # series joints and end terminals
    for j, name in enumerate(strings):
        columns = [centres[i] for i, n in enumerate(order) if n == name]
        for k in range(len(columns) - 1):
            at_top = k % 2 == 0
            lane = lane_top[j] if at_top else lane_bottom[j]
            head = head_top if at_top else head_bottom
            for xc in (columns[k], columns[k + 1]):
                vwire(top, "m1", xc, head, lane, ROUTE_WIRE)
                via(top, xc, lane, 1, ROUTE_WIRE)
            hwire(top, "m2", columns[k], columns[k + 1], lane, ROUTE_WIRE)
        last_top = (len(columns) - 2) % 2 == 1
        for xc, at_top, net in ((columns[0], False, nets[name][0]),
                                (columns[-1], last_top, nets[name][1])):
            head = head_top if at_top else head_bottom
            end = term_top if at_top else term_bottom
            vwire(top, "m1", xc, head, end, ROUTE_WIRE)
            pins.append((net, xc, end, 1))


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


def bipolar(x, y, up):
    pcell(top, "npn13G2", x, y)

    # base to collector on the left
    rect(top, "m1", x - 1.6, y - 1.26, x - 1.2, y + 1.25)
    rect(top, "m1", x - 1.6, y + 1.01, x - 0.9, y + 1.25)
    rect(top, "m1", x - 1.6, y - 1.26, x - 0.9, y - 1.02)

    tip = y + 2.2 if up else y - 2.2
    vwire(top, "m1", x - 1.4, y, tip, ROUTE_WIRE)
    via(top, x - 1.4, tip, 1, ROUTE_WIRE)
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
                hwire(top, "m2", x - 1.4, right, tip, ROUTE_WIRE)
                pins.append(("a", right, tip, 2))
            via(top, x, y, 2, ROUTE_WIRE)
        hwire(top, "m2", left, cx + 2 * pitch - 1.4, y - 2.2, ROUTE_WIRE)
    vwire(top, "m2", left, cy - 2.2, cy + 2 * pitch - 2.2, ROUTE_WIRE)
    pins.append(("e2", left, cy + 2 * pitch - 2.2, 2))


# Block pads carry no text, so the only labels are the top cell's ports.
def place_block(draw_block, x, y, nets):
    cell, block_pins = draw_block(ly)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    for name, (px, py) in block_pins.items():
        pins.append((nets[name], x + px, y + py, 2))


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
    strapped_mos("nmosHV", cx + 24.0, cy + 6.0, 20.0, 2.0, 5, "vc", "nv", "vc")
    ring = (cx - 8.0, cy - 7.0, cx + 41.0, cy + 24.0)
    tap_ring("ptap1", *ring)

    # emitters to the ring, one Metal3 line a column
    for col in range(3):
        x = cx + col * 8.0
        vwire(top, "m3", x, ring[1] + 0.5, ring[3] - 0.5, ROUTE_WIRE)
        stack(x, ring[1] + 0.5, 1, 3)
        stack(x, ring[3] - 0.5, 1, 3)
        verticals.append(("vss", x, ring[1], ring[3]))
    pins.append(("vss", cx + 30.0, ring[3] - 0.5, 1))

    # NWELL ON VDDA
    nwell = (1.0, 100.0, 160.0, 146.0)
    rect(top, "nwell", *nwell)
    tap(top, "ntap1", nwell[0] + 1.0, nwell[1] + 1.0, nwell[2] - 1.0, nwell[1] + 2.0)
    tap(top, "ntap1", nwell[0] + 1.0, nwell[3] - 2.0, nwell[2] - 1.0, nwell[3] - 1.0)
    pins.append(("vdda", 80.0, nwell[1] + 1.5, 1))

    # branch sources and cascodes
    devices = [
        ("vg", "sa", "ca"), ("vc", "ca", "ap"),
        ("vg", "sb", "cb"), ("vc", "cb", "bp"),
        ("vg", "so", "ib"),
        ("vg", "sv", "cv"), ("vc", "cv", "vc"),
    ]
    for i, (gate, source, drain) in enumerate(devices):
        w = 20.0 if source == "so" else 40.0
        strapped_mos("pmosHV", 6.0 + i * 11.0, 106.0, w, 1.0, 5, gate, source, drain)

    # degeneration strings
    row_s = ["dummy"] + interleave({"rsa": 19, "rso": 38, "rsb": 19, "rsv": 19}) + ["dummy"]
    resistor_row(8.0, 124.0, row_s, {
        "rsa": ("vdda", "sa"), "rsb": ("vdda", "sb"), "rso": ("vdda", "so"), "rsv": ("vdda", "sv")},
        "ntap1")

    # start-up injection into A
    strapped_mos("pmosHV", 20.0, 140.0, 0.5, 120.0, 1, "ready_a", "vdda", "a")

    # LOOP AMPLIFIER AND START-UP
    place_block(draw_ota, 40.0, 150.0, {
        "inp": "bp", "inm": "ap", "out": "vgo", "ibias": "ib", "vdda": "vdda", "vss": "vss"})
    place_block(draw_startup, 166.0, 0.0, {
        "vg": "vg", "ready_a": "ready_a", "vdda": "vdda", "vss": "vss"})


# ROUTING
CHANNEL_NETS = ["vss", "e2", "a", "b", "nv", "ap", "bp", "ib", "vgo", "vg", "vc", "ready_a",
                "ca", "cb", "cv", "sa", "sb", "so", "sv", "vdda"]
PORTS = ["vg", "vgo", "vc", "ready_a", "vdda", "vss"]
CHANNEL = 76.0
# Metal3 drops keep 0.24 um apart: route wires are 0.4 um, wider than the 0.39 um of rule Mn.e
# (SG13G2 Layout Rules, section 5.17), which then asks 0.24 um over a run of more than 1 um.
SPACE = ROUTE_WIRE + 0.24


def track_y(net):
    return CHANNEL + CHANNEL_NETS.index(net) * TRACK_PITCH


def free(x, y1, y2):
    for _, xo, lo, hi in verticals:
        if abs(xo - x) < SPACE and lo < y2 + 0.25 and hi > y1 - 0.25:
            return False
    return True


def drop(net, x, y, level):
    track = track_y(net)
    stack(x, y, level, 3)
    vwire(top, "m3", x, y, track, ROUTE_WIRE)
    via(top, x, track, 3, ROUTE_WIRE)
    verticals.append((net, x, min(y, track) - 0.2, max(y, track) + 0.2))
    return x


def route():
    reach = {}
    for net, x, y, level in pins:
        track = track_y(net)
        if not free(x, min(y, track), max(y, track)):
            raise SystemExit("pin of %s at (%g, %g) is blocked on Metal3" % (net, x, y))
        reach.setdefault(net, []).append(drop(net, x, y, level))
    for net, x1, x2, y, level in bars:
        track = track_y(net)
        steps = int((x2 - x1) / 0.1)
        middle = (x1 + x2) / 2
        options = sorted((x1 + i * 0.1 for i in range(steps + 1)), key=lambda v: abs(v - middle))
        for x in options:
            if free(x, min(y, track), max(y, track)):
                reach.setdefault(net, []).append(drop(net, x, y, level))
                break
        else:
            raise SystemExit("no room on Metal3 above the %s bar at y = %g" % (net, y))

    # tracks, with the ports labelled at their left ends
    left = min(min(xs) for xs in reach.values()) - 2.0
    pin_layer = ly.layer(*LAYERS["m4pin"])
    for net in CHANNEL_NETS:
        track = track_y(net)
        xs = reach.get(net, [])
        start = left if net in PORTS else min(xs)
        hwire(top, "m4", start, max(xs + [start + 2.0]), track, ROUTE_WIRE)
        if net in PORTS:
            top.shapes(pin_layer).insert(pya.DBox(start - 0.2, track - 0.2, start + 0.8, track + 0.2))
            top.shapes(pin_layer).insert(pya.DText(net, start + 0.3, track))


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ravik_refcore")
draw()
route()

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
print("wrote", GDS)
