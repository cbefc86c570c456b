# AMITA ambient-light servo on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_servo.py)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Spine, cap_taps, centroid, gate_straps, gate_to_drain, place_unit, snap, tap  # noqa: E402

# devices: kind, drain, gate, source, total width and length in um, fingers
DEVICES = {
    'MW5': ('nmos', 'W1', 'VNS', 'W4', 1.0, 2.0, 1),
    'MW4': ('nmos', 'W4', 'VNS', 'W3', 1.0, 2.0, 1),
    'MW3': ('nmos', 'W3', 'VNS', 'W2', 1.0, 2.0, 1),
    'MW2': ('nmos', 'W2', 'VNS', 'W0', 1.0, 2.0, 1),
    'MW1': ('nmos', 'W0', 'VNS', 'VSS', 1.0, 2.0, 1),
    'MPR': ('pmos', 'W1', 'W1', 'VDD', 8.0, 1.0, 2),
    'MPT': ('pmos', 'VNT', 'W1', 'WR', 32.0, 1.0, 8),
    'MNT': ('nmos', 'VNT', 'VNT', 'VSS', 20.0, 20.0, 4),
    'MPK': ('pmos', 'KD', 'W1', 'VDD', 16.0, 1.0, 4),
    'MKD': ('nmos', 'KD', 'KD', 'VSS', 0.5, 16.0, 1),
    'CK':  ('nmos', 'VSS', 'KD', 'VSS', 20.0, 20.0, 2),
    'MK':  ('nmos', 'IN', 'KD', 'K', 2.0, 16.0, 1),
    'MKS': ('nmos', 'K', 'EN', 'VSS', 2.0, 0.13, 1),
    'MHP': ('pmos', 'HOLDB', 'HOLD', 'VDD', 0.3, 1.0, 1),
    'MHN': ('nmos', 'HOLDB', 'HOLD', 'VSS', 0.3, 1.0, 1),
    'MGA': ('pmos', 'RUNB', 'EN', 'VDD', 0.3, 1.0, 1),
    'MGB': ('pmos', 'RUNB', 'HOLDB', 'VDD', 0.3, 1.0, 1),
    'MGC': ('nmos', 'RUNB', 'EN', 'GN', 0.3, 1.0, 1),
    'MGD': ('nmos', 'GN', 'HOLDB', 'VSS', 0.3, 1.0, 1),
    'MRP': ('pmos', 'RUN', 'RUNB', 'VDD', 0.3, 1.0, 1),
    'MRN': ('nmos', 'RUN', 'RUNB', 'VSS', 0.3, 1.0, 1),
    'TON': ('nmos', 'O0', 'RUN', 'OUT', 1.0, 0.13, 1),
    'TOP': ('pmos', 'O0', 'RUNB', 'OUT', 1.0, 0.13, 1),
    'TRN': ('nmos', 'O0', 'RUNB', 'REF', 0.3, 0.13, 1),
    'TRP': ('pmos', 'O0', 'RUN', 'REF', 0.3, 0.13, 1),
    'MO1': ('nmos', 'VOA', 'OF', 'C', 2.0, 100.0, 1),
    'MO2': ('nmos', 'VI', 'OF', 'VOA', 8.0, 1.0, 1),
    'MR1': ('nmos', 'VRA', 'RF', 'C', 2.0, 100.0, 1),
    'MR2': ('nmos', 'D', 'RF', 'VRA', 8.0, 1.0, 1),
    'ML1': ('pmos', 'D', 'D', 'VDD', 3.0, 33.0, 1),
    'ML2': ('pmos', 'VI', 'D', 'VDD', 3.0, 33.0, 1),
    'MTX': ('nmos', 'C', 'DN', 'VSS', 1.0, 4.0, 1),
    'SI':  ('pmos', 'VI', 'EN', 'SV', 0.3, 10.0, 1),
    'SH':  ('nmos', 'OF', 'HOLD', 'RF', 1.0, 0.13, 1),
    'MB1': ('nmos', 'X', 'OF', 'CA', 1.0, 4.0, 1),
    'MB2': ('nmos', 'VDD', 'RF', 'CA', 8.0, 4.0, 8),
    'MTA': ('nmos', 'CA', 'VNT', 'VSS', 2.0, 20.0, 1),
    'MB3': ('nmos', 'X', 'RF', 'CB', 1.0, 4.0, 1),
    'MB4': ('nmos', 'VDD', 'OF', 'CB', 8.0, 4.0, 8),
    'MTB': ('nmos', 'CB', 'VNT', 'VSS', 2.0, 20.0, 1),
    'MD':  ('pmos', 'X', 'X', 'VDD', 1.0, 4.0, 1),
    'MDC': ('pmos', 'DN', 'X', 'VDD', 1.0, 4.0, 1),
    'MDN': ('nmos', 'DN', 'DN', 'VSS', 1.0, 4.0, 1),
    'MS':  ('pmos', 'IN', 'G', 'S', 16.0, 0.4, 4),
    'MQ':  ('nmos', 'F', 'S', 'P', 1.0, 30.0, 1),
    'MQR': ('nmos', 'VDD', 'VI', 'P', 20.0, 5.0, 4),
    'MTQ': ('nmos', 'P', 'VNT', 'VSS', 5.0, 20.0, 1),
    'MP1': ('pmos', 'F', 'VPC', 'VDD', 3.0, 30.0, 1),
    'MPC': ('pmos', 'G', 'VPC', 'F', 10.0, 1.0, 1),
    'MNG': ('nmos', 'G', 'VNT', 'VSS', 2.5, 20.0, 1),
    'MCB': ('pmos', 'VPC', 'VPC', 'VDD', 3.0, 30.0, 1),
    'MNC': ('nmos', 'VPC', 'VNT', 'VSS', 5.0, 20.0, 1),
    'CG':  ('pmos', 'G', 'VDD', 'G', 30.0, 30.0, 3),
    'CP':  ('pmos', 'VPC', 'VDD', 'VPC', 30.0, 30.0, 3),
    'SG':  ('pmos', 'G', 'EN', 'VDD', 0.5, 0.13, 1),
    'SO':  ('nmos', 'OUT', 'PD', 'VSS', 0.5, 0.13, 1),
    'MPA': ('pmos', 'RA', 'RA', 'VDD', 1.0, 4.0, 1),
    'MZ':  ('nmos', 'RA', 'RA', 'NZ', 0.15, 30.0, 1),
    'MNA': ('nmos', 'NZ', 'NZ', 'NS', 0.15, 20.0, 1),
    'SZ':  ('nmos', 'NS', 'PD', 'VSS', 0.5, 0.13, 1),
    'SRA': ('pmos', 'RA', 'PD', 'VDD', 0.3, 0.13, 1),
    'MPB': ('pmos', 'SV', 'RA', 'VDD', 0.5, 4.0, 1),
    'MNB': ('nmos', 'N1', 'NZ', 'NS', 0.3, 20.0, 2),
    'MA':  ('nmos', 'VDD', 'VDD', 'N1', 0.4, 4.0, 1),
    'MB':  ('nmos', 'SV', 'SV', 'N1', 72.0, 0.4, 24),
    'SIP': ('pmos', 'SV', 'PD', 'VDD', 0.3, 1.0, 1),
    'SW1': ('pmos', 'W1', 'EN', 'VDD', 0.3, 0.13, 1),
    'SNT': ('nmos', 'VNT', 'PD', 'VSS', 0.3, 0.13, 1),
    'SKD': ('nmos', 'KD', 'PD', 'VSS', 0.3, 0.13, 1),
    'SPC': ('pmos', 'VPC', 'EN', 'VDD', 0.3, 0.13, 1),
    'SDN': ('nmos', 'DN', 'PD', 'VSS', 0.3, 0.13, 1),
}

# PMOS in an n-well of their own, and the well's net
WELLS = {'MS': 'S', 'CG': 'G', 'CP': 'VPC'}

# resistors: kind, ends, width and length of one stripe in um, bends
RESISTORS = {
    'RO0': ('rhigh', 'O0', 'O1', 0.5, 50.0, 0),
    'RO1': ('rhigh', 'O1', 'O2', 0.5, 50.0, 0),
    'RO2': ('rhigh', 'O2', 'O3', 0.5, 50.0, 0),
    'RO3': ('rhigh', 'O3', 'O4', 0.5, 50.0, 0),
    'RO4': ('rhigh', 'O4', 'O5', 0.5, 50.0, 0),
    'RO5': ('rhigh', 'O5', 'O6', 0.5, 50.0, 0),
    'RO6': ('rhigh', 'O6', 'O7', 0.5, 50.0, 0),
    'RO7': ('rhigh', 'O7', 'OF', 0.5, 50.0, 0),
    'RR0': ('rhigh', 'REF', 'R1', 0.5, 50.0, 0),
    'RR1': ('rhigh', 'R1', 'R2', 0.5, 50.0, 0),
    'RR2': ('rhigh', 'R2', 'R3', 0.5, 50.0, 0),
    'RR3': ('rhigh', 'R3', 'R4', 0.5, 50.0, 0),
    'RR4': ('rhigh', 'R4', 'R5', 0.5, 50.0, 0),
    'RR5': ('rhigh', 'R5', 'R6', 0.5, 50.0, 0),
    'RR6': ('rhigh', 'R6', 'R7', 0.5, 50.0, 0),
    'RR7': ('rhigh', 'R7', 'RF', 0.5, 50.0, 0),
    'RW':  ('rppd', 'VDD', 'WR', 0.5, 110.0, 3),
    'RS':  ('rppd', 'VDD', 'S', 1.0, 25.0, 0),
}

# cap_cmim: top plate, bottom plate, side in um
CAPS = {
    'CIA': ('VI', 'VDD', 58.0),
    'CIB': ('VI', 'VDD', 58.0),
    'CD':  ('OF', 'RF', 40.0),
}

# bands from the bottom: the resistors, the integrator pair, or a row of well segments
# A segment is a list of arrays, each with its style: plain (table order, neighbours
# share a strip net where they can), mirrored (alternate faces), matched (common
# centroid with end dummies) or fingers (one PCell with every finger).
# OUT and IN stay in the two lowest rows, beside the spine.
ROWS = [
    'resistors',
    [[(('SO', 'TON', 'TRN', 'MRN', 'MGC', 'MGD', 'MHN', 'MK', 'MKS', 'MKD', 'MW5', 'MW4', 'MW3', 'MW2', 'MW1', 'MTA', 'MTB'), 'plain')]],
    [[(('TOP', 'TRP', 'MGA', 'MGB', 'MRP', 'MHP'), 'plain')],
     [(('MS',), 'fingers')],
     [(('SG', 'SI', 'MD', 'MDC'), 'plain'), (('MPR', 'MPT', 'MPK'), 'matched'), (('ML1', 'ML2'), 'mirrored')]],
    [[(('MTX', 'MDN'), 'plain'), (('MB2', 'MB1'), 'matched'), (('MB4', 'MB3'), 'matched')]],
    'pair',
    [[(('MO2', 'MR2'), 'matched'), (('MNT',), 'plain'), (('CK',), 'plain')]],
    [[(('MQ', 'MQR', 'MTQ', 'MNC', 'MNG'), 'plain')]],
    [[(('CG',), 'plain')], [(('MPC', 'MP1'), 'plain')]],
    [[(('CP',), 'plain')], [(('MCB',), 'plain'), (('SW1', 'SPC', 'SRA', 'MPA', 'MPB', 'SIP'), 'plain')]],
    [[(('SH', 'SNT', 'SKD', 'SDN', 'SZ', 'MNA', 'MNB', 'MZ', 'MA', 'MB'), 'plain')]],
]

# the integrator pair, one above the other, sources at the spine end
PAIR = ('MR1', 'MO1')

# the two prefilter chains side by side, then Rs, and Rw below them
CHAINS = [('RO0', 'RO1', 'RO2', 'RO3', 'RO4', 'RO5', 'RO6', 'RO7'),
          ('RR0', 'RR1', 'RR2', 'RR3', 'RR4', 'RR5', 'RR6', 'RR7')]

# spine columns on Metal3, nearest the rows first, with VSS between IN and OUT as a shield and O0 far from OUT
NETS = ['IN', 'VSS', 'OUT', 'RUN', 'VDD', 'VI', 'G', 'F', 'S', 'VPC', 'VNT', 'KD', 'W1', 'WR', 'X', 'DN', 'D',
        'C', 'VOA', 'VRA', 'OF', 'RF', 'CA', 'CB', 'SV', 'RA', 'NZ', 'HOLD', 'EN', 'PD', 'VNS', 'REF', 'RUNB',
        'O0', 'HOLDB']
PORTS = ['IN', 'OUT', 'REF', 'VNS', 'EN', 'PD', 'HOLD', 'VDD', 'VSS']

UNIT_GAP = 0.3
ARRAY_GAP = 1.0
SEGMENT_GAP = 3.0
ROW_GAP = 0.4
TRACK_PITCH = 0.55
SLOT_PITCH = 0.55
# At 0.85 um the stripes' implant, SalBlock and EXTBlock layers merge; at 1 um their gaps break pSD.b and EXTB.b.
STRIPE_PITCH = 0.85
CHAIN_GAP = 0.8
PAIR_GAP = 0.8
MIM_GAP = 1.2
CAP_GAP = 2.0


drawing = Drawing('amita_servo')
rect, pcell, place, via, boxes = drawing.rect, drawing.pcell, drawing.place, drawing.via, drawing.boxes
spine = Spine(drawing, NETS)
column, to_spine = spine.column, spine.join


def rank(net):
    return NETS.index(net) if net in NETS else len(NETS)


# a wire into the net's spine column, with the via down or up to Metal3
def to_column(net, layer, y, x_start, x_end, half=0.15):
    to_spine(net, layer, y, x_start, x_end, half)
    if layer == 'Metal4':
        via('Metal3', 'Metal4', column[net], y)
    else:
        via(layer, 'Metal3', column[net], y)
    if layer == 'Metal1':
        pads(column[net], y, ['Metal2'])


# landing pads on the middle metals of a via stack, for their minimum area
def pads(x, y, metals):
    for metal in metals:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# units of one array: name, dummy, fingers in the PCell, and a fixed face (None: chosen later)
def units_of(names, style):
    if style == 'fingers':
        return [(name, False, DEVICES[name][6], None) for name in names]
    if style == 'plain':
        return [(name, False, 1, None) for name in names for _ in range(DEVICES[name][6])]
    order = [name for name in names for _ in range(DEVICES[name][6])] if style == 'mirrored' else centroid(DEVICES, names)
    units = [(name, False) for name in order]
    if style == 'matched':
        units = [(order[0], True)] + units + [(order[-1], True)]
    return [(name, dummy, 1, index % 2 == 1) for index, (name, dummy) in enumerate(units)]


def strip_nets(name, dummy, fingers, flip, body):
    _, drain, gate, source = DEVICES[name][:4]
    if dummy:
        drain = gate = source = body
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return nets[::-1] if flip else nets


# one row of well segments over a band of source and drain tracks
def draw_row(segments, y):
    kind = DEVICES[segments[0][0][0][0]][0]
    supply = 'VSS' if kind == 'nmos' else 'VDD'
    tap_height = 1.0 if kind == 'pmos' else 0.78

    # units, their faces and strip nets, before any geometry
    # A plain unit faces its left neighbour with the net they share, or else puts the net nearest the spine left.
    units = []
    for number, arrays in enumerate(segments):
        body = WELLS.get(arrays[0][0][0], supply)
        previous = None
        for array, (names, style) in enumerate(arrays):
            for name, dummy, fingers, flip in units_of(names, style):
                if flip is None:
                    options = [strip_nets(name, dummy, fingers, face, body) for face in (False, True)]
                    matches = [options[face][0] == previous for face in (0, 1)]
                    if any(matches):
                        flip = matches[1] and not matches[0]
                    else:
                        flip = rank(options[1][0]) < rank(options[0][0])
                nets = strip_nets(name, dummy, fingers, flip, body)
                units.append(dict(name=name, dummy=dummy, fingers=fingers, flip=flip, nets=nets, body=body,
                                  segment=number, array=array, gate=body if dummy else DEVICES[name][2]))
                previous = nets[-1]

    # neighbours that share a strip net are bridged on Metal1
    group = {}
    for index, unit in enumerate(units):
        for strip, net in enumerate(unit['nets']):
            group[(index, strip)] = (index, strip)
    bridges = []
    for index in range(1, len(units)):
        left, right = units[index - 1], units[index]
        net = right['nets'][0]
        if left['segment'] == right['segment'] and left['nets'][-1] == net and net != right['body']:
            bridges.append(index)
            group[(index, 0)] = group[(index - 1, len(left['nets']) - 1)]

    # strips that need a track: spine nets, and local nets in more than one piece
    risers = {}
    for index, unit in enumerate(units):
        for strip, net in enumerate(unit['nets']):
            if net == unit['body'] or (net == unit['gate'] and not unit['dummy']):
                continue
            risers.setdefault(net, {}).setdefault(group[(index, strip)], (index, strip))
    track_nets = [net for net in risers if net in column or len(risers[net]) > 1]
    track_nets += [unit['body'] for unit in units if unit['segment'] and unit['body'] not in track_nets]
    # IN on the lowest track and OUT, RUN and O0 on the highest, so that the other tracks keep IN from OUT
    # RUN is put between OUT and O0 because O0 hangs on REF while the servo is off or held,
    # and OUT's edges coupled into O0 would reach REF as a short tail.
    top = ('OUT', 'RUN', 'O0')
    track_nets = sorted(dict.fromkeys(track_nets),
                        key=lambda net: (top.index(net) + 1 if net in top else 0, net != 'IN', rank(net), net))
    track = {net: y + tap_height + 0.5 + TRACK_PITCH * index for index, net in enumerate(track_nets)}
    y_active = y + tap_height + 0.5 + TRACK_PITCH * len(track_nets) + 0.2

    # placement
    x = 0.0
    for index, unit in enumerate(units):
        if index:
            before = units[index - 1]
            if before['segment'] != unit['segment']:
                x += SEGMENT_GAP
            else:
                x += UNIT_GAP if before['array'] == unit['array'] else ARRAY_GAP
        unit['active'], strips, unit['polys'] = place_unit(drawing, DEVICES, unit['name'], unit['fingers'], unit['flip'], x, y_active)
        unit['strips'] = list(zip(strips, unit['nets']))
        x = unit['active'].right
    y_strap = max(unit['active'].top for unit in units) + 0.25

    # taps and rails, the first segment's rail straight to the spine, the others up to their track
    rails = {}
    track_start, track_end = {}, {}
    for number in sorted({unit['segment'] for unit in units}):
        members = [unit for unit in units if unit['segment'] == number]
        left, right = members[0]['active'].left, members[-1]['active'].right
        body = members[0]['body']
        rail = tap(drawing, kind, left, right, max(unit['active'].top for unit in members), y, tap_height)
        rails[number] = rail
        if number == 0:
            to_column(body, 'Metal1', rail.center().y, rail.left, rail.left + 0.1, rail.height() / 2)
        else:
            x_riser = left - 0.8
            rect('Metal1', x_riser - 0.1, rail.bottom, rail.left + 0.1, rail.top)
            rect('Metal1', x_riser - 0.1, rail.bottom, x_riser + 0.1, track[body] + 0.15)
            via('Metal1', 'Metal2', x_riser, track[body], 1)
            track_start[body] = min(track_start.get(body, x_riser), x_riser - 0.15)
            track_end[body] = max(track_end.get(body, x_riser), x_riser + 0.15)

    # bridges
    for index in bridges:
        (left, _), (right, _) = units[index - 1]['strips'][-1], units[index]['strips'][0]
        rect('Metal1', left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))

    # strips down to the rail or to their track
    for index, unit in enumerate(units):
        rail = rails[unit['segment']]
        for strip, (box, net) in enumerate(unit['strips']):
            if net == unit['body']:
                rect('Metal1', box.left, rail.top - 0.1, box.right, box.bottom + 0.1)
            elif net in track and risers.get(net, {}).get(group[(index, strip)]) == (index, strip):
                x = box.center().x
                rect('Metal1', box.left, track[net] - 0.15, box.right, box.bottom + 0.1)
                via('Metal1', 'Metal2', x, track[net], 1)
                track_start[net] = min(track_start.get(net, x), x - 0.15)
                track_end[net] = max(track_end.get(net, x), x + 0.15)
    for net in track_nets:
        if net in column:
            to_column(net, 'Metal2', track[net], track_start[net], track_end[net])
        else:
            rect('Metal2', track_start[net], track[net] - 0.15, track_end[net], track[net] + 0.15)

    # gate contacts above the active, on a stub where the gate is long
    for unit in units:
        for poly in unit['polys']:
            centre = poly.center().x
            half = min(poly.width() / 2, 0.15)
            rect('GatPoly', centre - half, poly.top - 0.05, centre + half, y_strap + 0.2)
            rect('GatPoly', centre - 0.15, y_strap, centre + 0.15, y_strap + 0.4)
            rect('Cont', centre - 0.08, y_strap + 0.12, centre + 0.08, y_strap + 0.28)

    # diode and dummy drains up to their own gate
    for unit in units:
        strips = unit['strips'][-1:] if unit['dummy'] else unit['strips']
        for box, net in strips:
            if net == unit['gate'] and (unit['dummy'] or net != unit['body']):
                poly = min(unit['polys'], key=lambda poly: abs(poly.center().x - box.center().x))
                gate_to_drain(drawing, poly, box, y_strap)

    # gate straps: neighbours on one gate net share a strap that rises to the net's slot
    groups = []
    for index, unit in enumerate(units):
        if unit['dummy']:
            continue
        before = units[index - 1] if index else None
        centres = [poly.center().x for poly in unit['polys']]
        if before and not before['dummy'] and before['gate'] == unit['gate']:
            groups[-1][1].extend(centres)
        else:
            groups.append((unit['gate'], centres))
    slot = gate_straps(drawing, spine, groups, y_strap, SLOT_PITCH)

    return max(slot.values()) + 0.15 + ROW_GAP


# the integrator pair, one device above the other: sources joined at the spine end,
# the lower gate contacted below and the upper one above
def draw_pair(y):
    lower, upper = PAIR
    y_gate_low = y + 0.78 + 0.6
    y_low = y_gate_low + 0.7
    y_high = y_low + DEVICES[lower][4] + PAIR_GAP
    y_gate_high = y_high + DEVICES[upper][4] + 0.7

    devices = {}
    for name, y_active in ((lower, y_low), (upper, y_high)):
        active, strips, polys = place_unit(drawing, DEVICES, name, 1, False, 0.0, y_active)
        devices[name] = dict(active=active, source=strips[0], drain=strips[-1], poly=polys[0])
    right = max(device['active'].right for device in devices.values())

    # substrate tap below
    rail = tap(drawing, 'nmos', 0.0, right, y_high + 2.0, y, 0.78)
    to_column('VSS', 'Metal1', rail.center().y, rail.left, rail.left + 0.1, rail.height() / 2)

    # sources
    source_low, source_high = devices[lower]['source'], devices[upper]['source']
    rect('Metal1', source_low.left, source_low.bottom, source_low.right, source_high.top)
    y_source = (source_low.top + source_high.bottom) / 2
    to_column(DEVICES[lower][3], 'Metal1', y_source, source_low.left, source_low.right)

    # drains
    for name in PAIR:
        drain = devices[name]['drain']
        y_drain = drain.center().y
        via('Metal1', 'Metal2', drain.center().x, y_drain, 1)
        to_column(DEVICES[name][1], 'Metal2', y_drain, drain.center().x - 0.15, drain.center().x + 0.15)

    # gates, each on a poly stub near the spine end
    x_gate = 1.5
    for name, y_gate, edge in ((lower, y_gate_low, devices[lower]['poly'].bottom),
                               (upper, y_gate_high, devices[upper]['poly'].top)):
        rect('GatPoly', x_gate - 0.15, min(y_gate - 0.2, edge - 0.05), x_gate + 0.15, max(y_gate + 0.2, edge + 0.05))
        rect('Cont', x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
        rect('Metal1', x_gate - 0.13, y_gate - 0.13, x_gate + 0.6, y_gate + 0.13)
        via('Metal1', 'Metal2', x_gate + 0.45, y_gate, 1)
        to_column(DEVICES[name][2], 'Metal2', y_gate, x_gate + 0.3, x_gate + 0.6)

    return y_gate_high + 0.3 + ROW_GAP


def resistor_cell(name):
    kind, _, _, width, length, bends = RESISTORS[name]
    return pcell(kind, w=f'{width:.3f}u', l=f'{length:.3f}u', b=str(bends))


# one resistor lying along x from x, its first stripe centred on y, and its ends as Metal1 boxes
def lay_resistor(name, x, y):
    kind, _, _, width, length, bends = RESISTORS[name]
    outline = resistor_cell(name).dbbox()
    body = place(kind, x - outline.bottom, y + width / 2, 3, w=f'{width:.3f}u', l=f'{length:.3f}u', b=str(bends))
    return sorted(boxes(body, 'Metal1'), key=lambda box: (box.left, -box.top)), outline


# prefilter chains, Rs and Rw
# Each chain snakes down from its first piece, so both of its ends face the spine.
# The right-hand chain and the far end of Rs reach the spine on Metal4 over the left-hand chain.
def draw_resistors(y):
    names = [name for name in RESISTORS if not any(name in chain for chain in CHAINS)]
    wide, short = sorted(names, key=lambda name: -RESISTORS[name][4])
    ends, outline = lay_resistor(wide, 0.0, y + resistor_cell(wide).dbbox().right - RESISTORS[wide][3] / 2)
    for box, net in zip(ends, RESISTORS[wide][1:3]):
        to_column(net, 'Metal1', box.center().y, box.left, box.right, 0.13)
    width_wide = outline.width()

    stripes = len(CHAINS[0])
    y_first = y + width_wide + 1.0 + STRIPE_PITCH * (stripes - 1) + 0.45
    x = 0.0
    for number, chain in enumerate(CHAINS):
        pieces = []
        for index, name in enumerate(chain):
            ends, outline = lay_resistor(name, x, y_first - STRIPE_PITCH * index)
            pieces.append(ends)
        for index in range(stripes - 1):
            side = 1 if index % 2 == 0 else 0
            upper, lower = pieces[index][side], pieces[index + 1][side]
            rect('Metal1', upper.left, lower.bottom, upper.right, upper.top)
        first, last = pieces[0][0], pieces[-1][0 if stripes % 2 == 0 else 1]
        for box, net in ((first, RESISTORS[chain[0]][1]), (last, RESISTORS[chain[-1]][2])):
            if number == 0:
                to_column(net, 'Metal1', box.center().y, box.left, box.right, 0.13)
            else:
                via('Metal1', 'Metal4', box.center().x, box.center().y)
                pads(box.center().x, box.center().y, ['Metal2', 'Metal3'])
                to_column(net, 'Metal4', box.center().y, box.center().x - 0.15, box.center().x + 0.15, 0.2)
        x += outline.height() + CHAIN_GAP

    # Rs beside the chains, its near end on Metal2 and its far end on Metal4
    ends, outline = lay_resistor(short, x, y_first - STRIPE_PITCH * (stripes - 1) / 2)
    (near, far), (near_net, far_net) = ends, RESISTORS[short][1:3]
    via('Metal1', 'Metal2', near.center().x, near.center().y)
    to_column(near_net, 'Metal2', near.center().y, near.center().x - 0.15, near.center().x + 0.15)
    via('Metal1', 'Metal4', far.center().x, far.center().y)
    pads(far.center().x, far.center().y, ['Metal2', 'Metal3'])
    to_column(far_net, 'Metal4', far.center().y, far.center().x - 0.15, far.center().x + 0.15, 0.2)

    return y_first + 0.45 + ROW_GAP


# bands
y = 0.0
for band in ROWS:
    if band == 'resistors':
        y = draw_resistors(y)
        y_clear = y + 6.5  # cap taps above the chains' Metal4
    elif band == 'pair':
        y = draw_pair(y)
    else:
        y = draw_row(band, y)

# capacitors in one line over the upper rows and the spine, tapped below their left ends
# Neighbours on the same nets abut their Metal5 plates and bridge their top plates on
# TopMetal1. Taps step down from left to right, so each passes below the plate vias of
# the caps before it.
height = max(side for _, _, side in CAPS.values()) + 0.6
y_cap = snap(max(y - height, y_clear))
x_cap = min(column.values()) - 0.2 + 0.6
y_bottom = y_cap - 1.8
before = None
for top_net, bottom_net, side in CAPS.values():
    if before and before[:2] == (top_net, bottom_net):
        rect('TopMetal1', x_cap - MIM_GAP - 0.5, y_cap + 0.02, x_cap + 0.5, y_cap + side - 0.02)
    else:
        if before:
            x_cap += CAP_GAP - MIM_GAP
        x_bottom = x_cap + side - 2.0
        cap_taps(drawing, spine, top_net, x_cap + 2.0, x_bottom, y_bottom - 1.4, y_bottom, y_cap)
        to_spine(bottom_net, 'Metal4', y_bottom, x_bottom, x_bottom + 0.4, 0.35)
        via('Metal3', 'Metal4', column[bottom_net], y_bottom)
        y_bottom -= 2.8
    place('cmim', x_cap, y_cap, w=f'{side:.3f}u', l=f'{side:.3f}u')
    x_cap += side + MIM_GAP
    before = (top_net, bottom_net, side)

# spine and port labels
# A port's column is at least 2 um long, so that the top level can land a via on it.
spine.draw(PORTS, least=1.4)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
