# AMITA amplifier core on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_amp.py)

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402
from klayout.db import DTrans as Trans  # noqa: E402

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
rect, pcell, place, via, boxes = drawing.rect, drawing.pcell, drawing.place, drawing.via, drawing.boxes
column = {net: -2.0 - 0.8 * index for index, net in enumerate(NETS)}
reach = {net: [] for net in NETS + list(LOCAL)}


def to_spine(net, name, y, x_start, x_end, half):
    rect(name, min(x_start, column[net] - 0.2), y - half, max(x_end, column[net] + 0.2), y + half)
    reach[net].append(y)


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
    # Every other unit is mirrored, so neighbours face drain to drain and source to source.
    placed = []
    x = 0.0
    for order in units:
        for index, (name, dummy) in enumerate(order):
            _, drain, gate, source, width, length, fingers = DEVICES[name]
            params = dict(w=f'{snap(width / fingers):.3f}u', l=f'{length:.3f}u', ng='1')
            mirror = index % 2 == 1
            outline = boxes((pcell(kind, **params), Trans()), 'Activ')[0]
            shift = outline.left + outline.right if mirror else 0.0
            unit = place(kind, x + shift, y_active, 2 if mirror else 0, mirror, **params)
            active = boxes(unit, 'Activ')[0]
            metal = boxes(unit, 'Metal1')
            poly = boxes(unit, 'GatPoly')[0]
            nets = ('VSS' if kind == 'nmos' else 'VDD',) * 3 if dummy else (drain, gate, source)
            placed.append(dict(name=name, active=active, source=metal[-1 if mirror else 0],
                               drain=metal[0 if mirror else -1], poly=poly, nets=nets, dummy=dummy))
            x = active.right + UNIT_GAP
        x += ARRAY_GAP - UNIT_GAP
    for net, device in LOCAL.items():
        for unit in placed:
            if unit['name'] == device and not unit['dummy']:
                column[net] = snap(unit['active'].center().x)
    left = placed[0]['active'].left
    right = placed[-1]['active'].right
    top_active = max(unit['active'].top for unit in placed)
    y_strap = top_active + 0.25

    # supply tap and rail
    rail_net = 'VSS' if kind == 'nmos' else 'VDD'
    tap = place('ptap1' if kind == 'nmos' else 'ntap1', left - 0.3, y,
                w=f'{right - left + 0.6:.3f}u', l=f'{tap_height:.3f}u')
    rail = boxes(tap, 'Metal1')[0]
    to_spine(rail_net, 'Metal1', rail.center().y, rail.left, rail.left + 0.1, rail.height() / 2)
    via('Metal1', 'Metal3', column[rail_net], rail.center().y)
    rect('Metal2', column[rail_net] - 0.2, rail.center().y - 0.2, column[rail_net] + 0.2, rail.center().y + 0.2)
    if kind == 'pmos':
        rect('NWell', left - 0.6, y - 0.3, right + 0.6, top_active + 0.35)

    # sources down to the rail
    for unit in placed:
        straps = [unit['source'], unit['drain']] if unit['dummy'] else [unit['source']]
        for box in straps:
            rect('Metal1', box.left, rail.top - 0.1, box.right, box.bottom + 0.1)

    # gate straps
    for unit in placed:
        poly = unit['poly']
        rect('GatPoly', poly.left, poly.top - 0.05, poly.right, y_strap + 0.2)
    groups = []
    previous = None
    for unit in placed:
        if not unit['dummy']:
            if previous and not previous['dummy'] and previous['nets'][1] == unit['nets'][1]:
                groups[-1].append(unit)
            else:
                groups.append([unit])
        previous = unit
    gate_nets = list(dict.fromkeys(group[0]['nets'][1] for group in groups))
    slot = {net: y_strap + 0.85 + SLOT_PITCH * index for index, net in enumerate(gate_nets)}
    slot_start, slot_end = {}, {}
    for group in groups:
        centres = [unit['poly'].center().x for unit in group]
        rect('Metal1', centres[0] - 0.15, y_strap + 0.07, centres[-1] + 0.15, y_strap + 0.33)
        for centre in centres:
            rect('GatPoly', centre - 0.15, y_strap, centre + 0.15, y_strap + 0.4)
            rect('Cont', centre - 0.08, y_strap + 0.12, centre + 0.08, y_strap + 0.28)
        net = group[0]['nets'][1]
        rect('Metal1', centres[0] - 0.1, y_strap + 0.2, centres[0] + 0.1, slot[net] + 0.1)
        via('Metal1', 'Metal2', centres[0], slot[net], 1)
        slot_start[net] = min(slot_start.get(net, centres[0]), centres[0] - 0.15)
        slot_end[net] = max(slot_end.get(net, centres[0]), centres[0] + 0.15)
    for net in gate_nets:
        to_spine(net, 'Metal2', slot[net], slot_start[net], slot_end[net], 0.15)
        via('Metal2', 'Metal3', column[net], slot[net])

    # dummy gates to their own drain
    for unit in placed:
        if unit['dummy']:
            centre = unit['poly'].center().x
            drain = unit['drain']
            rect('GatPoly', centre - 0.15, y_strap, centre + 0.15, y_strap + 0.4)
            rect('Cont', centre - 0.08, y_strap + 0.12, centre + 0.08, y_strap + 0.28)
            x0, x1 = min(centre - 0.13, drain.left), max(centre + 0.13, drain.right)
            rect('Metal1', x0, y_strap + 0.07, x1, y_strap + 0.33)
            rect('Metal1', drain.left, drain.top - 0.1, drain.right, y_strap + 0.33)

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

    return max(slot.values()) + 0.15 + ROW_GAP, right + 0.6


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
for net in reach:
    low, high = min(reach[net]), max(reach[net])
    x = column[net]
    rect('Metal3', x - 0.2, low - 0.3, x + 0.2, high + 0.3)
    if net in PORTS:
        middle = snap((low + high) / 2)
        drawing.label(net, 'Metal3', x, middle)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
