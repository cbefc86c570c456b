# AMITA bias block on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_bias.py)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Spine, cap_taps, centroid, gate_contacts, gate_slots, gate_to_drain, place_units, snap, tap_rail  # noqa: E402

# devices: kind, drain, gate, source, total width and length in um, fingers
# The trim legs I0, I1 and I2 are the schematic's parallel units XI0A to XI2D.
DEVICES = {
    'MN0': ('nmos', 'IBIAS', 'IBIAS', 'VSS', 10.0, 2.0, 5),
    'MN1': ('nmos', 'G1', 'IBIAS', 'VSS', 14.0, 2.0, 7),
    'MN3': ('nmos', 'G3', 'IBIAS', 'VSS', 14.0, 2.0, 7),
    'MN2': ('nmos', 'G2', 'IBIAS', 'VSS', 4.0, 2.0, 2),
    'MT':  ('nmos', 'G1', 'REF', 'VSS', 5.0, 0.4, 2),
    'MP1': ('pmos', 'G1', 'G1', 'VDD', 12.0, 1.6, 3),
    'MP3': ('pmos', 'G3', 'G3', 'VDD', 9.0, 4.0, 6),
    'MP2': ('pmos', 'G2', 'G2', 'VDD', 1.0, 0.2, 1),
    'I0':  ('pmos', 'ITRIM', 'VB2', 'S0', 1.0, 0.2, 1),
    'I1':  ('pmos', 'ITRIM', 'VB2', 'S1', 2.0, 0.2, 2),
    'I2':  ('pmos', 'ITRIM', 'VB2', 'S2', 4.0, 0.2, 4),
    'S0':  ('pmos', 'S0', 'T0N', 'VDD', 2.0, 0.13, 1),
    'S1':  ('pmos', 'S1', 'T1N', 'VDD', 2.0, 0.13, 1),
    'S2':  ('pmos', 'S2', 'T2N', 'VDD', 2.0, 0.13, 1),
    'N0':  ('nmos', 'T0N', 'TRIM0', 'VSS', 0.5, 0.13, 1),
    'N1':  ('nmos', 'T1N', 'TRIM1', 'VSS', 0.5, 0.13, 1),
    'N2':  ('nmos', 'T2N', 'TRIM2', 'VSS', 0.5, 0.13, 1),
    'P0':  ('pmos', 'T0N', 'TRIM0', 'VDD', 1.0, 0.13, 1),
    'P1':  ('pmos', 'T1N', 'TRIM1', 'VDD', 1.0, 0.13, 1),
    'P2':  ('pmos', 'T2N', 'TRIM2', 'VDD', 1.0, 0.13, 1),
    # mode logic and power-down switches
    'N3':  ('nmos', 'PDN', 'PD', 'VSS', 0.5, 0.13, 1),
    'P3':  ('pmos', 'PDN', 'PD', 'VDD', 1.0, 0.13, 1),
    'N4':  ('nmos', 'ALCN', 'ALC', 'VSS', 0.5, 0.13, 1),
    'P4':  ('pmos', 'ALCN', 'ALC', 'VDD', 1.0, 0.13, 1),
    'P5':  ('pmos', 'E1', 'ALCN', 'VDD', 2.0, 0.13, 1),
    'P6':  ('pmos', 'EN', 'PD', 'E1', 2.0, 0.13, 1),
    'N5':  ('nmos', 'EN', 'ALCN', 'VSS', 0.5, 0.13, 1),
    'N6':  ('nmos', 'EN', 'PD', 'VSS', 0.5, 0.13, 1),
    'N7':  ('nmos', 'ENN', 'EN', 'VSS', 0.5, 0.13, 1),
    'P7':  ('pmos', 'ENN', 'EN', 'VDD', 1.0, 0.13, 1),
    'SB':  ('nmos', 'IBIAS', 'PD', 'VSS', 2.0, 0.13, 1),
    'SG1': ('pmos', 'G1', 'PDN', 'VDD', 0.5, 0.13, 1),
    'SG3': ('pmos', 'G3', 'PDN', 'VDD', 0.5, 0.13, 1),
    'SG2': ('pmos', 'G2', 'PDN', 'VDD', 0.5, 0.13, 1),
    'SR':  ('nmos', 'REF', 'PD', 'VSS', 0.5, 0.13, 1),
    'SN':  ('nmos', 'VNS', 'EN', 'IBIAS', 1.0, 0.13, 1),
    'SNG': ('nmos', 'VNS', 'ENN', 'VSS', 0.5, 0.13, 1),
    'SI':  ('nmos', 'ITRIM', 'PD', 'VSS', 0.3, 0.13, 1),
    'SS0': ('pmos', 'S0', 'PDN', 'VDD', 0.3, 0.13, 1),
    'SS1': ('pmos', 'S1', 'PDN', 'VDD', 0.3, 0.13, 1),
    'SS2': ('pmos', 'S2', 'PDN', 'VDD', 0.3, 0.13, 1),
    'SE1': ('pmos', 'E1', 'PDN', 'VDD', 0.3, 0.13, 1),
    # power-on reset
    'MNR': ('nmos', 'RS', 'IBIAS', 'VSS', 0.5, 24.0, 1),
    'MNG': ('nmos', 'RP', 'RP', 'RS', 0.5, 16.0, 1),
    'MPR': ('pmos', 'RP', 'RP', 'VDD', 2.0, 2.0, 4),
    'MPC': ('pmos', 'RC', 'RP', 'VDD', 0.5, 32.0, 1),
    'MDN': ('nmos', 'RD', 'RC', 'VSS', 0.15, 1.0, 1),
    'MDP': ('pmos', 'RD', 'RC', 'VDD', 0.3, 1.0, 1),
    'SRC': ('pmos', 'RC', 'PDN', 'VDD', 0.15, 2.0, 1),
    'MSH': ('pmos', 'RC', 'RST', 'VDD', 0.15, 8.0, 1),
    'N8':  ('nmos', 'RSTN', 'RD', 'VSS', 0.15, 1.0, 1),
    'N8P': ('nmos', 'RSTN', 'PD', 'VSS', 0.5, 0.13, 1),
    'P8':  ('pmos', 'RSTN', 'RD', 'P8S', 0.15, 1.0, 1),
    'P8P': ('pmos', 'P8S', 'PD', 'VDD', 1.0, 0.13, 1),
    'N9':  ('nmos', 'RST', 'RSTN', 'VSS', 0.5, 0.13, 1),
    'P9':  ('pmos', 'RST', 'RSTN', 'VDD', 1.0, 0.13, 1),
}

# gate-line filters: rppd from the gate line to the filtered line, w, l of one stripe and bends in um
RESISTORS = {
    'R1': ('G1', 'VB1', 0.5, 200.0, 2),
    'R3': ('G3', 'VB3', 0.5, 200.0, 2),
    'R2': ('G2', 'VB2', 0.5, 200.0, 2),
}

# cap_cmim top plate, side in um and bottom plate
CAPS = {
    'C1': ('VB1', 48.0, 'VDD'),
    'C3': ('VB3', 56.0, 'VDD'),
    'C2': ('VB2', 56.0, 'VDD'),
    'CR': ('RC', 36.5, 'VSS'),
}

# rows from the bottom, arrays from the spine outwards, and each array's style
# A matched array is common-centroid with end dummies, a plain one keeps the table order.
# MP2 sits in the middle of the trim legs, since it sets their unit current.
ROWS = [
    [(('SI', 'N0', 'N1', 'N2'), 'plain'), (('MT',), 'matched'), (('MN0', 'MN1', 'MN3', 'MN2'), 'matched')],
    [(('MP3',), 'plain'), (('MP1',), 'plain')],
    [(('P0', 'P1', 'P2'), 'plain'), (('SS0', 'SS1', 'SS2'), 'plain'), (('S0', 'S1', 'S2'), 'plain'),
     (('I2', 'I1', 'I0', 'MP2'), 'matched')],
]

# The mode logic sits right of the rows, under the resistors, with a spine of its own.
# Units that share a gate stand side by side.
LOGIC_ROWS = [
    [(('SR', 'SB', 'N3', 'N6'), 'plain'), (('N5', 'N4'), 'plain'), (('N7', 'SN', 'SNG'), 'plain'),
     (('N8P', 'N8', 'N9'), 'plain'), (('MDN',), 'plain'), (('MNG',), 'plain'), (('MNR',), 'plain')],
    [(('SG1', 'SG3', 'SG2'), 'plain'), (('P3', 'P6', 'P5', 'P4'), 'plain'), (('P7',), 'plain'),
     (('SE1', 'SRC'), 'plain'), (('P8P', 'P8', 'P9', 'MSH'), 'plain'), (('MDP',), 'plain'),
     (('MPR',), 'plain'), (('MPC',), 'plain')],
]
LOGIC_X = 95.0
LOGIC_NETS = ['VSS', 'VDD', 'PD', 'ALC', 'PDN', 'ALCN', 'EN', 'ENN', 'VNS', 'IBIAS', 'REF', 'G1', 'G3', 'G2',
              'RP', 'RC', 'RD', 'RSTN', 'RST']

# Metal4 feeds from the logic's spine to the block's, from the bottom
# They cross the trim row rather than the mirrors, and every analog line has a
# supply or a static mode line beside it.
FEEDS = ['G1', 'VSS', 'G3', 'VDD', 'G2', 'PD', 'IBIAS', 'ALC', 'REF', 'EN', 'VNS', 'PDN', 'RC', 'RST']

# spine columns on Metal3, nearest the rows first
NETS = ['VSS', 'VDD', 'IBIAS', 'REF', 'G1', 'G3', 'G2', 'VB2', 'T0N', 'T1N', 'T2N', 'PDN',
        'TRIM0', 'TRIM1', 'TRIM2', 'VB3', 'VB1', 'ITRIM', 'ALC', 'PD', 'EN', 'VNS', 'RC', 'RST']
PORTS = ['IBIAS', 'REF', 'TRIM0', 'TRIM1', 'TRIM2', 'ALC', 'PD', 'VB1', 'VB3', 'ITRIM', 'VNS', 'EN', 'RST', 'VDD', 'VSS']

# source and drain tracks from the bottom of each row's band; nets off the spine stay on their track
TRACKS = ['G1', 'G3', 'G2', 'ITRIM', 'S2', 'S1', 'S0', 'T0N', 'T1N', 'T2N',
          'IBIAS', 'REF', 'PDN', 'ALCN', 'E1', 'EN', 'ENN', 'VNS', 'RS', 'RP', 'RC', 'RD', 'P8S', 'RSTN', 'RST']

UNIT_GAP = 0.3
ARRAY_GAP = 1.0
ROW_GAP = 1.0
TRACK_PITCH = 0.55
SLOT_PITCH = 0.6
FEED_Y = 21.0
FEED_PITCH = 1.2
RESISTOR_GAP = 1.2


drawing = Drawing('amita_bias')
rect, pcell, place, via, boxes = drawing.rect, drawing.pcell, drawing.place, drawing.via, drawing.boxes
spine = Spine(drawing, NETS)
column, to_spine = spine.column, spine.join


def units_of(names, style):
    if style == 'plain':
        return [(name, False) for name in names for _ in range(DEVICES[name][6])]
    order = [(name, False) for name in centroid(DEVICES, names)]
    return [(order[0][0], True)] + order + [(order[-1][0], True)]


# one row of single-finger units over a band of source and drain tracks, joined to SPINE
def draw_row(arrays, y, spine, x=0.0):
    column, to_spine = spine.column, spine.join
    kind = DEVICES[arrays[0][0][0]][0]
    rail_net = 'VSS' if kind == 'nmos' else 'VDD'
    tap_height = 1.0 if kind == 'pmos' else 0.78

    terminals = set()
    for names, _ in arrays:
        for name in names:
            _, drain, gate, source = DEVICES[name][:4]
            terminals.update(net for net in (drain, source) if net != rail_net and net != gate)
    track_nets = [net for net in TRACKS if net in terminals]
    assert len(track_nets) == len(terminals), f'no track for {terminals - set(track_nets)}'
    track = {net: y + tap_height + 0.5 + TRACK_PITCH * index for index, net in enumerate(track_nets)}
    y_active = y + tap_height + 0.5 + TRACK_PITCH * len(track_nets) + 0.2

    # units
    placed = []
    for names, style in arrays:
        array, x = place_units(drawing, DEVICES, units_of(names, style), x, y_active, UNIT_GAP)
        placed += array
        x += ARRAY_GAP - UNIT_GAP
    y_strap = max(unit['active'].top for unit in placed) + 0.25

    # supply tap and rail
    rail = tap_rail(drawing, spine, kind, placed, y, tap_height)

    # sources and drains down to the rail or to their track
    track_start, track_end = {}, {}
    for unit in placed:
        drain, gate, source = unit['nets']
        for net, box in ((source, unit['source']), (drain, unit['drain'])):
            if net == rail_net:
                rect('Metal1', box.left, rail.top - 0.1, box.right, box.bottom + 0.1)
            elif net != gate:
                x = box.center().x
                rect('Metal1', box.left, track[net] - 0.15, box.right, box.bottom + 0.1)
                via('Metal1', 'Metal2', x, track[net], 1)
                track_start[net] = min(track_start.get(net, x), x - 0.15)
                track_end[net] = max(track_end.get(net, x), x + 0.15)
    for net in track_nets:
        if net in column:
            to_spine(net, 'Metal2', track[net], track_start[net], track_end[net], 0.15)
            via('Metal2', 'Metal3', column[net], track[net])
        else:
            rect('Metal2', track_start[net], track[net] - 0.15, track_end[net], track[net] + 0.15)

    # gate straps
    gate_contacts(drawing, placed, y_strap)
    slot = gate_slots(drawing, spine, placed, y_strap, SLOT_PITCH)

    # diode and dummy drains up to their own gate
    for unit in placed:
        drain, gate, _ = unit['nets']
        if drain == gate:
            gate_to_drain(drawing, unit['poly'], unit['drain'], y_strap)

    return max(slot.values()) + 0.15 + ROW_GAP


# rows
y = 0.0
for arrays in ROWS:
    y = draw_row(arrays, y, spine)

# mode logic and its feeds to the block's spine
# The feeds run on Metal4 to pass over the rows' first and second metal.
logic = Spine(drawing, LOGIC_NETS, first=LOGIC_X - 2.0)
y_logic = 0.0
for arrays in LOGIC_ROWS:
    y_logic = draw_row(arrays, y_logic, logic, LOGIC_X)
assert snap(y_logic) <= snap(y), 'the mode logic reaches the resistors'
for index, net in enumerate(FEEDS):
    y_feed = FEED_Y + FEED_PITCH * index
    logic.reach[net].append(y_feed)
    via('Metal3', 'Metal4', logic.column[net], y_feed)
    to_spine(net, 'Metal4', y_feed, logic.column[net] - 0.2, logic.column[net] + 0.2, 0.2)
    via('Metal3', 'Metal4', column[net], y_feed)
logic.draw([])

# gate-line resistors, lying along x with the gate line at the near end
# The far end returns to the spine on Metal2 over its own body.
for net, line, resistor_width, length, bends in RESISTORS.values():
    params = dict(w=f'{resistor_width:.3f}u', l=f'{length:.3f}u', b=str(bends))
    outline = pcell('rppd', **params).dbbox()
    body = place('rppd', -outline.bottom, y + outline.right, 3, **params)
    ends = boxes(body, 'Metal1')
    for end, end_net in zip(ends, (net, line)):
        centre = end.center()
        via('Metal1', 'Metal2', centre.x, centre.y, 1)
        to_spine(end_net, 'Metal2', centre.y, centre.x - 0.15, centre.x + 0.15, 0.15)
        via('Metal2', 'Metal3', column[end_net], centre.y)
    y += outline.width() + RESISTOR_GAP

# gate-line and reset caps in a row above, tapped on Metal4 below them
# Top taps step down in table order, so each passes below the top-plate vias of the caps
# before it. The VDD bottom plates share one landing line above the taps, the VSS one
# has its own below them.
y_cap = y + 2.2 + 1.4 * (len(CAPS) + 1)
landing = {'VDD': y_cap - 1.8, 'VSS': y_cap - 1.8 - 1.4 * (len(CAPS) + 1)}
x_cap = 0.6
last = {}
for index, (net, side, bottom) in enumerate(CAPS.values()):
    y_top = landing['VDD'] - 1.4 * (index + 1)
    place('cmim', x_cap, y_cap, w=f'{side:.3f}u', l=f'{side:.3f}u')
    x_top = x_cap + 2.0
    x_bottom = x_cap + side - 2.0
    cap_taps(drawing, spine, net, x_top, x_bottom, y_top, landing[bottom], y_cap)
    last[bottom] = x_bottom
    x_cap += side + 3.0
for bottom, x_bottom in last.items():
    to_spine(bottom, 'Metal4', landing[bottom], x_bottom, x_bottom + 0.4, 0.35)
    via('Metal3', 'Metal4', column[bottom], landing[bottom])

# spine and port labels
# A port's column is at least 2 um long, so that the top level can land a via on it.
spine.draw(PORTS, least=1.4)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
