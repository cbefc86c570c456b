# AMITA amplifier core on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_amp.py)

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Spine, gate_contacts, gate_slots, gate_to_drain, place_units, snap, tap_rail  # noqa: E402

# devices: kind, drain, gate, source, total width and length in um, fingers
DEVICES = {
    'M3':  ('nmos', 'N3', 'IN', 'VSS', 2.5, 0.4, 1),
    'M3L': ('pmos', 'N3', 'VB3', 'VDD', 9.0, 4.0, 6),
    'MF':  ('nmos', 'FD', 'IN', 'VSS', 17.5, 0.4, 7),
    'MFD': ('pmos', 'FD', 'FD', 'VDD', 8.75, 0.5, 5),
    'M2':  ('nmos', 'N2', 'N3', 'VSS', 37.8, 3.0, 12),
    'M2L': ('pmos', 'N2', 'FD', 'VDD', 8.75, 0.5, 5),
    'M1F': ('nmos', 'OUT', 'IN', 'VSS', 70.0, 0.4, 28),
    'M1N': ('nmos', 'OUT', 'N2', 'VSS', 34.0, 1.0, 8),
    'M1L': ('pmos', 'OUT', 'VB1', 'VDD', 160.0, 1.6, 40),
}

# node capacitors: top plate, side in um, and the lowest row they stand beside (None: above the rows)
# C3 stands beside the two narrow top rows, with its taps above them, clear of FD, OUT and IN.
# Taps step down in table order, so the N3 tap passes below the foot of C2's top plate strip.
CAPS = {
    'C2': ('N2', 26.0, None),
    'C3': ('N3', 57.0, 2),
}

# rows from the bottom: arrays of devices, majority first, and whether the array has end dummies
# OUT joins the two lowest rows and FD the middle two.
ROWS = [
    [(('M1L',), False)],
    [(('M1N',), False), (('M1F', 'MF', 'M3'), True)],
    [(('M3L',), False), (('M2L', 'MFD'), True)],
    [(('M2',), False)],
]

# spine columns on Metal3, nearest the rows first
NETS = ['VSS', 'VDD', 'OUT', 'IN', 'N2', 'N3', 'VB1', 'VB3']
PORTS = ['IN', 'OUT', 'N2', 'VB1', 'VB3', 'VDD', 'VSS']

# drain tracks from the bottom of each row, FD apart from OUT
TRACKS = ['FD', 'N3', 'N2', 'OUT']

# nets that rise on their own column over a unit of the named device instead of the spine
# FD stays off the spine because the wire there would lower its pole.
LOCAL = {'FD': 'M3'}

UNIT_GAP = 0.3
ARRAY_GAP = 1.0
ROW_GAP = 1.0
TRACK_PITCH = 0.55
SLOT_PITCH = 0.6


drawing = Drawing('amita_amp')
rect, place, via, boxes = drawing.rect, drawing.place, drawing.via, drawing.boxes
spine = Spine(drawing, NETS)
column, to_spine = spine.column, spine.join


def interleave(names):
    # Minority units go symmetric about the centre, rounded away from it, so the centroids meet.
    # The smallest minority is placed first, and a later unit that lands on a taken slot steps
    # towards the centre. With an odd count in an even array, one unit sits half a pitch off.
    total = sum(DEVICES[name][6] for name in names)
    order = [names[0]] * total
    centre = (total - 1) / 2
    for name in sorted(names[1:], key=lambda name: DEVICES[name][6]):
        count = DEVICES[name][6]
        for index in range(count):
            spot = (index + 0.5) * total / count - 0.5
            slot = math.floor(spot + 0.5) if spot >= centre else math.ceil(spot - 0.5)
            while order[slot] != names[0]:
                slot += -1 if slot > centre else 1
            order[slot] = name
    return order


# one row of single-finger units
def draw_row(arrays, y):
    kind = DEVICES[arrays[0][0][0]][0]
    units = []
    for names, dummies in arrays:
        order = [(name, False) for name in interleave(names)]
        if dummies:
            order = [(order[0][0], True)] + order + [(order[-1][0], True)]
        units.append(order)

    tap_height = 1.0 if kind == 'pmos' else 0.78
    y_active = y + tap_height + (0.6 if kind == 'pmos' else 0.5)

    # units
    placed = []
    x = 0.0
    for order in units:
        array, x = place_units(drawing, DEVICES, order, x, y_active, UNIT_GAP)
        placed += array
        x += ARRAY_GAP - UNIT_GAP
    for net, device in LOCAL.items():
        for unit in placed:
            if unit['name'] == device and not unit['dummy']:
                column[net] = snap(unit['active'].center().x)
    y_strap = max(unit['active'].top for unit in placed) + 0.25

    # supply tap and rail
    rail = tap_rail(drawing, spine, kind, placed, y, tap_height)

    # sources down to the rail
    for unit in placed:
        straps = [unit['source'], unit['drain']] if unit['dummy'] else [unit['source']]
        for box in straps:
            rect('Metal1', box.left, rail.top - 0.1, box.right, box.bottom + 0.1)

    # gate straps
    gate_contacts(drawing, placed, y_strap)
    slot = gate_slots(drawing, spine, placed, y_strap, SLOT_PITCH)

    # dummy gates to their own drain
    for unit in placed:
        if unit['dummy']:
            gate_to_drain(drawing, unit['poly'], unit['drain'], y_strap)

    # drain tracks, spread over the lowest unit
    drains = [unit for unit in placed if not unit['dummy']]
    drain_nets = [net for net in TRACKS if any(unit['nets'][0] == net for unit in drains)]
    lowest = min(unit['active'].height() for unit in drains)
    pitch = max(TRACK_PITCH, (lowest - 0.65) / max(len(drain_nets) - 1, 1))
    track = {net: y_active + 0.35 + pitch * index for index, net in enumerate(drain_nets)}
    track_start, track_end = {}, {}
    for unit in drains:
        net = unit['nets'][0]
        assert track[net] + 0.15 < unit['active'].top, f'{net} track above a {net} drain'
        x = unit['drain'].center().x
        via('Metal1', 'Metal2', x, track[net], 1)
        track_start[net] = min(track_start.get(net, x), x - 0.15)
        track_end[net] = max(track_end.get(net, x), x + 0.15)
    for net in drain_nets:
        to_spine(net, 'Metal2', track[net], track_start[net], track_end[net], 0.15)
        via('Metal2', 'Metal3', column[net], track[net])

    return max(slot.values()) + 0.15 + ROW_GAP, placed[-1]['active'].right + 0.6


# rows
y = 0.0
bottoms, edges = [], []
for arrays in ROWS:
    bottoms.append(y)
    y, edge = draw_row(arrays, y)
    edges.append(edge)

# node capacitors, tapped on Metal4 just above the rows
y_cap = y + 2.2 + 1.4 * len(CAPS)
y_bottom = y_cap - 1.8
x_cap = 0.6
x_end = 0.0
for index, (net, side, beside) in enumerate(CAPS.values()):
    y_top = y_bottom - 1.4 * (index + 1)
    if beside is None:
        place('cmim', x_cap, y_cap, w=f'{side:.3f}u', l=f'{side:.3f}u')
        x_top = x_cap + 2.0
        x_bottom = x_cap + side - 2.0
        rect('TopMetal1', x_top - 0.9, y_top, x_top + 0.9, y_cap + 1.0)
        rect('Metal5', x_bottom - 0.4, y_bottom, x_bottom + 0.4, y_cap - 0.3)
        x_cap += side + 3.0
    else:
        x_top = x_bottom = max(edges[beside:]) + 1.0
        x_beside = x_top + 2.0
        y_beside = bottoms[beside]
        assert y_beside + 1.0 < y_top < y_bottom < y_beside + side - 1.0, 'taps miss the cap'
        place('cmim', x_beside, y_beside, w=f'{side:.3f}u', l=f'{side:.3f}u')
        rect('TopMetal1', x_top, y_top - 0.9, x_beside + 1.0, y_top + 0.9)
        rect('Metal5', x_bottom, y_bottom - 0.4, x_beside - 0.3, y_bottom + 0.4)
    via('Metal4', 'TopMetal1', x_top, y_top)
    to_spine(net, 'Metal4', y_top, x_top, x_top + 0.2, 0.25)
    via('Metal3', 'Metal4', column[net], y_top)
    place('via_stack', x_bottom, y_bottom, b_layer='Metal4', t_layer='Metal5', vn_columns=2, vn_rows=2)
    x_end = max(x_end, x_bottom)
to_spine('VSS', 'Metal4', y_bottom, x_end, x_end + 0.4, 0.35)
via('Metal3', 'Metal4', column['VSS'], y_bottom)

# spine and port labels
spine.draw(PORTS)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
