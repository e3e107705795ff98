import os

import pya

LIBRARY = 'SG13_dev'

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

WIRE = 0.3          # Metal1 and Metal2 wires and via pads
RISER_PITCH = 0.8
PIN_PITCH = 1.4     # pin squares are 1 um wide


# DRAWING PRIMITIVES

def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(cell, name, x, y, params, rotation=0):
    variant = cell.layout().create_cell(name, LIBRARY, params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, False, x, y)))
    return variant


def shapes_of(variant, layer, x, y):
    index = variant.layout().layer(*layer)
    found = []
    it = variant.begin_shapes_rec(index)
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()).moved(x, y))
        it.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via1(cell, x, y):
    half = WIRE / 2
    box(cell, METAL1, x - half, y - half, x + half, y + half)
    box(cell, METAL2, x - half, y - half, x + half, y + half)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hwire(cell, layer, x0, x1, y):
    box(cell, layer, x0 - WIRE / 2, y - WIRE / 2, x1 + WIRE / 2, y + WIRE / 2)


def vwire(cell, layer, x, y0, y1):
    box(cell, layer, x - WIRE / 2, y0 - WIRE / 2, x + WIRE / 2, y1 + WIRE / 2)


def pin(cell, name, x, y, labels):
    box(cell, METAL2, x - 0.5, y, x + 0.5, y + 1.0)
    box(cell, METAL2_PIN, x - 0.5, y, x + 0.5, y + 1.0)
    via1(cell, x, y + 0.5)
    if labels:
        index = cell.layout().layer(*METAL2_TEXT)
        cell.shapes(index).insert(pya.DText(name, pya.DTrans(x, y + 0.5)))


def microns(value):
    return '%gu' % value


# TRANSISTOR ROWS

def mos(cell, kind, x, y, w, l, ng):
    variant = pcell(cell, kind, x, y, {'w': microns(w), 'l': microns(l), 'ng': ng})
    return shapes_of(variant, METAL1, x, y), shapes_of(variant, GATPOLY, x, y)


def gate_head(cell, gate, side):
    # poly head with one contact
    xc = gate.center().x
    if side == 'top':
        y0, yc = gate.top, gate.top + 0.32
    else:
        y0, yc = gate.bottom, gate.bottom - 0.32
    box(cell, GATPOLY, gate.left, y0, gate.right, yc + (0.15 if side == 'top' else -0.15))
    box(cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(cell, METAL1, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    return xc, yc


class Tracks:
    """Metal2 tracks, one a net and row, run out to the net's Metal1 riser in the channel."""

    def __init__(self, cell, risers):
        self.cell = cell
        self.risers = risers
        self.taps = {}
        self.riser_taps = {net: [] for net in risers}

    def tap(self, net, x, y):
        via1(self.cell, x, y)
        self.taps.setdefault((net, y), []).append(x)

    def strips(self, strips, nets, track_y):
        for strip, net in zip(strips, nets):
            if net in track_y:
                y = track_y[net]
                box(self.cell, METAL1, strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))
                self.tap(net, strip.center().x, y)

    def gates(self, gates, nets, track_y, side):
        for gate, net in zip(gates, nets):
            xc, yc = gate_head(self.cell, gate, side)
            vwire(self.cell, METAL1, xc, yc, track_y[net])
            self.tap(net, xc, track_y[net])

    def draw(self):
        for (net, y), xs in self.taps.items():
            x0, x1 = min(xs), max(xs)
            if net in self.risers:
                x0 = min(x0, self.risers[net])
                x1 = max(x1, self.risers[net])
                via1(self.cell, self.risers[net], y)
                self.riser_taps[net].append(y)
            hwire(self.cell, METAL2, x0, x1, y)
        for net, ys in self.riser_taps.items():
            if ys:
                vwire(self.cell, METAL1, self.risers[net], min(ys), max(ys))


def strips_to(cell, strips, nets, net, y):
    for strip, name in zip(strips, nets):
        if name == net:
            box(cell, METAL1, strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def cover(cell, layer, boxes, margin_x, margin_y):
    x0 = min(b.left for b in boxes) - margin_x
    x1 = max(b.right for b in boxes) + margin_x
    y0 = min(b.bottom for b in boxes) - margin_y
    y1 = max(b.top for b in boxes) + margin_y
    box(cell, layer, x0, y0, x1, y1)


# OTA

def draw_ota(layout, labels=True):
    cell = layout.create_cell('ravik_ota')

    # channel of risers, pins first
    pin_nets = ['vdda', 'out', 'inp', 'inm', 'ibias']
    inner_nets = ['first', 'mirror', 'tail']
    risers = {net: 0.5 + PIN_PITCH * i for i, net in enumerate(pin_nets)}
    x = risers[pin_nets[-1]] + 1.0
    for net in inner_nets:
        risers[net] = x
        x += RISER_PITCH
    left = x + 1.0
    tracks = Tracks(cell, risers)

    # bottom substrate rail
    rail_y = 0.2
    rail_width = 48.0
    pcell(cell, 'ptap1', left, rail_y, {'w': microns(rail_width), 'l': '1u'})

    # BIAS ROW: Xbias, Xtail, Xsink
    row_y = 2.6
    x = left + 0.5
    nets_bias = ['vss', 'ibias'] * 2 + ['vss']
    nets_tail = ['vss', 'tail'] * 2
    nets_sink = ['vss', 'out'] * 2 + ['vss']
    bias_row = []
    for ng, nets in [(4, nets_bias), (3, nets_tail), (4, nets_sink)]:
        strips, gates = mos(cell, 'nmosHV', x, row_y, 10.0 * ng, 3.0, ng)
        strips_to(cell, strips, nets, 'vss', rail_y + 0.5)
        tracks.strips(strips, nets, {'ibias': row_y + 2.5, 'tail': row_y + 5.0, 'out': row_y + 7.5})
        tracks.gates(gates, ['ibias'] * ng, {'ibias': row_y + 11.2}, 'top')
        bias_row += strips + gates
        x = strips[-1].right + 1.7
    cover(cell, THICK_OXIDE, bias_row, 0.6, 0.9)

    # second substrate rail, joined to the first at the right
    rail2_y = 15.2
    pcell(cell, 'ptap1', left, rail2_y, {'w': microns(rail_width), 'l': '1u'})
    vwire(cell, METAL1, left + rail_width - 0.5, rail_y + 0.5, rail2_y + 0.5)

    # INPUT PAIR: dummy, Xinp Xinm Xinm Xinp in pairs of fingers, dummy
    row_y = 17.6
    pitch = 3.0 + 0.38
    x0 = left + 0.5
    strips, gates = mos(cell, 'nmosHV', x0, row_y, 10.0, 3.0, 1)
    pair_strips, pair_gates = strips, gates
    for k in range(4):
        strips, gates = mos(cell, 'nmosHV', x0 + pitch * (1 + 2 * k), row_y, 20.0, 3.0, 2)
        pair_strips += strips[1:]
        pair_gates += gates
    strips, gates = mos(cell, 'nmosHV', x0 + pitch * 9, row_y, 10.0, 3.0, 1)
    pair_strips += strips[1:]
    pair_gates += gates
    strip_nets = ['tail', 'tail', 'first', 'tail', 'mirror', 'tail', 'mirror', 'tail', 'first', 'tail', 'tail']
    gate_nets = ['tail', 'inp', 'inp', 'inm', 'inm', 'inm', 'inm', 'inp', 'inp', 'tail']
    tracks.strips(pair_strips, strip_nets, {'tail': row_y + 2.0, 'first': row_y + 5.0, 'mirror': row_y + 8.0})
    tracks.gates(pair_gates, gate_nets, {'inp': row_y + 11.2, 'inm': row_y + 12.0, 'tail': row_y + 12.8}, 'top')
    cover(cell, THICK_OXIDE, pair_strips + pair_gates, 0.6, 0.9)

    # PMOS ROW: Xload_diode, Xload side by side, then Xdrive
    row_y = 34.4
    ntap_y = 41.0
    x = left + 1.0
    pmos_row = []
    for ng, w, nets, gate_net in [(3, 15.0, ['vdda', 'mirror'] * 2, 'mirror'),
                                  (3, 15.0, ['vdda', 'first'] * 2, 'mirror'),
                                  (8, 40.0, ['vdda', 'out'] * 4 + ['vdda'], 'first')]:
        strips, gates = mos(cell, 'pmosHV', x, row_y, w, 2.5, ng)
        strips_to(cell, strips, nets, 'vdda', ntap_y + 0.5)
        tracks.strips(strips, nets, {'mirror': row_y + 1.0, 'first': row_y + 2.5, 'out': row_y + 4.0})
        tracks.gates(gates, [gate_net] * ng, {'mirror': row_y - 1.2, 'first': row_y - 2.0}, 'bottom')
        pmos_row += strips + gates
        x = strips[-1].right + 1.7
    cover(cell, THICK_OXIDE, pmos_row, 0.8, 0.9)

    # NWell with its vdda tie along the top
    pcell(cell, 'ntap1', left, ntap_y, {'w': microns(rail_width), 'l': '1u'})
    box(cell, NWELL, left - 0.3, row_y - 3.0, left + rail_width + 0.3, ntap_y + 1.3)
    tracks.tap('vdda', left + 0.5, ntap_y + 0.5)

    # COMPENSATION: Xcomp (first over zero), Xnull (zero to out)
    stack_y = 46.5
    cap_x, cap_y = left + 0.6, stack_y + 1.8
    pcell(cell, 'cmim', cap_x, cap_y, {'w': '25.8u', 'l': '25.8u'})
    top_x = cap_x + 1.5
    pcell(cell, 'via_stack', top_x, stack_y, {'b_layer': 'Metal2', 't_layer': 'TopMetal1',
                                                'vn_columns': 2, 'vn_rows': 2, 'vt1_columns': 2, 'vt1_rows': 2})
    box(cell, TOP_METAL1, top_x - 1.05, stack_y, top_x + 1.05, cap_y + 1.0)
    bottom_x = cap_x + 25.8 - 1.5
    pcell(cell, 'via_stack', bottom_x, stack_y, {'b_layer': 'Metal2', 't_layer': 'Metal5',
                                                   'vn_columns': 2, 'vn_rows': 2})
    box(cell, METAL5, bottom_x - 0.5, stack_y - 0.35, bottom_x + 0.5, cap_y)
    tracks.tap('first', top_x, stack_y)

    # The PCell's l is one segment. Ten of 20.855 um and nine bends are 219.96 um in the kit's model.
    null_x = cap_x + 25.8 + 2.6
    null = pcell(cell, 'rppd', null_x, stack_y + 0.28, {'w': '1u', 'l': '20.855u', 'b': 9})
    zero_end, out_end = shapes_of(null, METAL1, null_x, stack_y + 0.28)
    via1(cell, zero_end.center().x, stack_y)
    hwire(cell, METAL2, bottom_x, zero_end.center().x, stack_y)
    out_y = stack_y - 1.6
    vwire(cell, METAL1, out_end.center().x, out_y, stack_y)
    tracks.tap('out', out_end.center().x, out_y)

    tracks.draw()

    # PINS on the bottom edge
    for net in pin_nets:
        vwire(cell, METAL1, risers[net], 0.5, min(tracks.riser_taps[net]))
        pin(cell, net, risers[net], 0.0, labels)
    pin(cell, 'vss', left + 1.0, 0.0, labels)
    return cell


# START-UP

UNIT_PITCH = 1.2    # implants of neighbouring units merge, poly 0.2 um apart
ROW_PITCH = 9.4     # room for one Metal1 wire between the pads of two rows


def resistor_rows(cell, x, y, rows, slots):
    """Serpentine rows of 1u x 7.5u rppd units, bottom up, each row given as (units, leftward).

    Slot 0 and slot slots + 1 hold the dummies. Each row is returned as its entry pad, exit pad,
    pads by slot and the slots of its string in order.
    """
    drawn = []
    for index, (units, leftward) in enumerate(rows):
        row_y = y + ROW_PITCH * index
        pads = {}
        for slot in range(slots + 2):
            unit_x = x + UNIT_PITCH * slot
            unit = pcell(cell, 'rppd', unit_x, row_y, {'w': '1u', 'l': '7.5u', 'b': 0})
            pads[slot] = sorted(shapes_of(unit, METAL1, unit_x, row_y), key=lambda b: b.bottom)
        order = [slots - k for k in range(units)] if leftward else [1 + k for k in range(units)]

        # bars between neighbours, alternating top and bottom
        for k in range(units - 1):
            end = 1 if k % 2 == 0 else 0
            a, b = pads[order[k]][end], pads[order[k + 1]][end]
            box(cell, METAL1, min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
        entry = pads[order[0]][0]
        exit_pad = pads[order[-1]][1 if (units - 1) % 2 == 0 else 0]
        drawn.append((entry, exit_pad, pads, order))
    return drawn


def join_rows(cell, drawn):
    for (_, exit_pad, _, _), (entry, _, _, _) in zip(drawn, drawn[1:]):
        xc = exit_pad.center().x
        box(cell, METAL1, xc - WIRE / 2, exit_pad.center().y, xc + WIRE / 2, entry.center().y)


def dummy_columns(cell, drawn, slots):
    columns = []
    for slot in (0, slots + 1):
        ys = []
        for _, _, pads, _ in drawn:
            for pad in pads[slot]:
                via1(cell, pad.center().x, pad.center().y)
                ys.append(pad.center().y)
        xc = drawn[0][2][slot][0].center().x
        vwire(cell, METAL2, xc, min(ys), max(ys))
        columns.append((xc, min(ys), max(ys)))
    return columns


def draw_startup(layout, labels=True):
    cell = layout.create_cell('ravik_startup')

    # channel of risers, pins first
    pin_nets = ['vdda', 'vg', 'ready_a', 'vss']
    inner_nets = ['t', 's', 'u', 'low', 'w', 'd', 'x', 'sp', 'sc']
    rt_x = 1.0                                  # xrt, in its own NWell at the left
    channel = rt_x + 7.0 + 2.0
    risers = {net: channel + 0.5 + PIN_PITCH * i for i, net in enumerate(pin_nets)}
    x = risers[pin_nets[-1]] + 1.0
    for net in inner_nets:
        risers[net] = x
        x += RISER_PITCH
    left = x + 1.0
    tracks = Tracks(cell, risers)
    slots = 19
    array_x = left + 0.6
    width = 43.0

    # XRT, 1 Mohm pull-up with its well tie below
    rt_y = 2.4
    xrt = pcell(cell, 'rppd', rt_x, rt_y, {'w': '0.5u', 'l': '195u', 'b': 9})
    rt_vdda, rt_t = shapes_of(xrt, METAL1, rt_x, rt_y)
    pcell(cell, 'ntap1', rt_x, 0.4, {'w': '6u', 'l': '1u'})
    box(cell, NWELL, rt_x - 1.0, 0.0, rt_x + 7.8, rt_y + 197.0)
    box(cell, METAL1, rt_vdda.left, 0.9, rt_vdda.right, rt_vdda.top)
    via1(cell, rt_x + 0.5, 0.9)
    box(cell, METAL2, rt_x + 0.35, 0.35, risers['vdda'], 1.05)
    tracks.tap('t', rt_t.center().x, rt_t.center().y)

    # XRN, 49 units over the substrate between two substrate rails
    rail_y = 0.2
    pcell(cell, 'ptap1', left, rail_y, {'w': microns(width), 'l': '1u'})
    rn_y = 2.9
    xrn = resistor_rows(cell, array_x, rn_y, [(19, False), (19, True), (11, False)], slots)
    join_rows(cell, xrn)

    # spare slots of the last row join the vss end
    entry, exit_pad, pads, order = xrn[-1]
    last = slots + 1
    box(cell, METAL1, exit_pad.left, exit_pad.bottom, pads[last][1].right, exit_pad.top)
    box(cell, METAL1, pads[order[-1] + 1][0].left, pads[last][0].bottom, pads[last][0].right, pads[last][0].top)
    rail2_y = rn_y + ROW_PITCH * 2 + 8.9
    pcell(cell, 'ptap1', left, rail2_y, {'w': microns(width), 'l': '1u'})
    for xc, y0, y1 in dummy_columns(cell, xrn, slots):
        vwire(cell, METAL2, xc, rail_y + 0.5, rail2_y + 0.5)
        via1(cell, xc, rail_y + 0.5)
        via1(cell, xc, rail2_y + 0.5)
    entry = xrn[0][0]
    s_y = rn_y - 1.0
    box(cell, METAL1, entry.left, s_y - WIRE / 2, entry.right, entry.top)
    hwire(cell, METAL1, left + 0.3, entry.center().x, s_y)
    tracks.tap('s', left + 0.3, s_y)

    # NMOS ROW, sources on the rail below, gates from below
    row_y = rail2_y + 8.6
    gate_y = {net: row_y - 1.2 - 0.8 * k for k, net in enumerate(['s', 't', 'u', 'vg', 'low', 'w', 'd', 'x'])}
    drain_y = {net: row_y + 4.8 + 0.8 * k for k, net in enumerate(['t', 'vg', 'u', 'low', 'w', 'd', 'x', 'ready_a'])}
    x = left + 1.0
    nmos_row = []
    for w, l, drain, gate in [(4.0, 1.0, 't', 's'), (1.0, 4.0, 'vg', 't'), (1.0, 0.5, 'u', 't'),
                              (1.0, 0.5, 'low', 'u'), (1.0, 1.0, 'w', 'vg'), (1.0, 0.5, 'd', 'low'),
                              (1.0, 0.5, 'd', 'w'), (2.0, 0.5, 'x', 'd'), (1.0, 0.5, 'ready_a', 'x'),
                              (1.0, 0.5, 'ready_a', 'low'), (1.0, 0.5, 'ready_a', 'w')]:
        strips, gates = mos(cell, 'nmosHV', x, row_y, w, l, 1)
        strips_to(cell, strips, ['vss', drain], 'vss', rail2_y + 0.5)
        tracks.strips(strips, ['vss', drain], drain_y)
        tracks.gates(gates, [gate], gate_y, 'bottom')
        nmos_row += strips + gates
        x = strips[-1].right + 1.0
    cover(cell, THICK_OXIDE, nmos_row, 0.6, 0.9)

    # PMOS ROW, gates from below, vdda to the tie rail above
    row_y = max(drain_y.values()) + 7.0
    gate_y = {net: row_y - 1.2 - 0.8 * k for k, net in enumerate(['vg', 't', 'u', 'vss', 'low', 'w', 'x'])}
    side_y = {net: row_y + 8.8 + 0.8 * k
              for k, net in enumerate(['sp', 's', 'sc', 'd', 'u', 'low', 'w', 'x', 'rn1', 'rn2', 'ready_a'])}
    ntap_y = max(side_y.values()) + 1.0
    x = left + 1.0
    pmos_row = []
    for w, l, ng, nets, gate in [(40.0, 1.0, 5, ['sp', 's'] * 3, 'vg'), (10.0, 1.0, 5, ['sc', 'd'] * 3, 'vg'),
                                 (1.0, 0.5, 1, ['vdda', 'u'], 't'), (1.0, 0.5, 1, ['vdda', 'low'], 'u'),
                                 (1.0, 2.0, 1, ['vdda', 'w'], 'vg'), (0.5, 8.0, 1, ['vdda', 'x'], 'vss'),
                                 (2.0, 0.5, 1, ['vdda', 'rn1'], 'low'), (2.0, 0.5, 1, ['rn1', 'rn2'], 'w'),
                                 (2.0, 0.5, 1, ['rn2', 'ready_a'], 'x')]:
        strips, gates = mos(cell, 'pmosHV', x, row_y, w, l, ng)
        strips_to(cell, strips, nets, 'vdda', ntap_y + 0.5)
        tracks.strips(strips, nets, side_y)
        tracks.gates(gates, [gate] * ng, gate_y, 'bottom')
        pmos_row += strips + gates
        x = strips[-1].right + 1.2
    cover(cell, THICK_OXIDE, pmos_row, 0.8, 0.9)
    pcell(cell, 'ntap1', left, ntap_y, {'w': microns(width), 'l': '1u'})
    tracks.tap('vdda', left + 0.5, ntap_y + 0.5)

    # XRC1, XRC2 AND XRSP in the NWell above, tied on the right
    rc_y = ntap_y + 2.6
    strings = resistor_rows(cell, array_x, rc_y, [(19, True), (19, True), (19, False), (19, True), (19, False)], slots)
    join_rows(cell, strings[1:])
    columns = dummy_columns(cell, strings, slots)
    tie_x = array_x + UNIT_PITCH * (slots + 2) + 1.2
    top = rc_y + ROW_PITCH * 4 + 8.2
    pcell(cell, 'ntap1', tie_x, ntap_y + 1.6, {'w': '1u', 'l': microns(top - ntap_y - 1.6)})
    box(cell, METAL1, tie_x + 0.08, ntap_y + 0.5, tie_x + 0.92, ntap_y + 2.0)
    box(cell, NWELL, left - 0.3, min(gate_y.values()) - 0.8, left + width + 0.3, top + 1.0)
    bar_y = strings[0][0].center().y
    hwire(cell, METAL2, risers['vss'], columns[1][0], bar_y)
    tracks.riser_taps['vss'].append(bar_y)
    via1(cell, risers['vss'], bar_y)

    # vdda into xrsp and xrc1 from the tie
    for entry, _, _, _ in strings[:2]:
        wire_y = entry.bottom - 0.6
        box(cell, METAL1, entry.left, wire_y - WIRE / 2, entry.right, entry.top)
        hwire(cell, METAL1, entry.center().x, tie_x + 0.5, wire_y)

    # sp leaves xrsp at the left, sc leaves xrc2 over the top
    sp_pad = strings[0][1]
    sp_y = sp_pad.top + 0.6
    box(cell, METAL1, sp_pad.left, sp_pad.bottom, sp_pad.right, sp_y + WIRE / 2)
    hwire(cell, METAL1, array_x - 0.6, sp_pad.center().x, sp_y)
    tracks.tap('sp', array_x - 0.6, sp_y)
    sc_pad = strings[-1][1]
    sc_y = sc_pad.top + 0.6
    box(cell, METAL1, sc_pad.left, sc_pad.bottom, sc_pad.right, sc_y + WIRE / 2)
    tracks.tap('sc', sc_pad.center().x, sc_y)

    # C_D, d on the top plate, vss on the bottom plate
    stack_y = top + 3.4
    cap_x, cap_y = left + 0.6, stack_y + 1.8
    pcell(cell, 'cmim', cap_x, cap_y, {'w': '35u', 'l': '35u'})
    top_x = cap_x + 1.5
    pcell(cell, 'via_stack', top_x, stack_y, {'b_layer': 'Metal2', 't_layer': 'TopMetal1',
                                                'vn_columns': 2, 'vn_rows': 2, 'vt1_columns': 2, 'vt1_rows': 2})
    box(cell, TOP_METAL1, top_x - 1.05, stack_y, top_x + 1.05, cap_y + 1.0)
    tracks.tap('d', top_x, stack_y)
    bottom_x, bottom_y = cap_x + 6.0, stack_y - 1.6
    pcell(cell, 'via_stack', bottom_x, bottom_y, {'b_layer': 'Metal2', 't_layer': 'Metal5',
                                                    'vn_columns': 2, 'vn_rows': 2})
    box(cell, METAL5, bottom_x - 0.5, bottom_y - 0.35, bottom_x + 0.5, cap_y)
    tracks.tap('vss', bottom_x, bottom_y)

    tracks.draw()

    # PINS on the bottom edge
    for net in pin_nets:
        vwire(cell, METAL1, risers[net], 0.5, min(tracks.riser_taps[net] or [0.5]))
        pin(cell, net, risers[net], 0.0, labels)
    hwire(cell, METAL2, risers['vss'], left + 0.5, 0.7)
    via1(cell, left + 0.5, 0.7)
    return cell


if __name__ == '__main__':
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
    os.makedirs(os.path.join(root, 'build', 'gds'), exist_ok=True)
    for draw in (draw_ota, draw_startup):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = 'sg13g2'
        top = draw(layout)
        layout.write(os.path.join(root, 'build', 'gds', top.name + '.gds'))
