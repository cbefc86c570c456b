# AMITA replica of the input stage on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_replica.py)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Spine, cap_taps, gate_contacts, gate_to_drain, place_units, tap_rail  # noqa: E402

# devices: kind, drain, gate, source, total width and length in um, fingers
DEVICES = {
    'MR':  ('nmos', 'REF', 'REF', 'VSS', 2.5, 0.4, 1),
    'MRL': ('pmos', 'REF', 'VB3', 'VDD', 9.0, 4.0, 6),
}

# rows from the bottom: device and whether its array has end dummies
# MR sits on the bottom edge so that the top level can set it beside the core's input array.
ROWS = [('MR', True), ('MRL', False)]

# reference capacitor above the rows: top plate, bottom plate, width and length in um, plates
# The kit allows 5625 um2 in one MIM (MIM.g), so the 81 um square is drawn as equal plates stacked.
CAP = ('REF', 'VSS', 81.0, 40.5, 2)

# spine columns on Metal3, nearest the rows first
NETS = ['VSS', 'VDD', 'VB3', 'REF']
PORTS = ['REF', 'VB3', 'VDD', 'VSS']

UNIT_GAP = 0.3
ROW_GAP = 1.0
CAP_GAP = 1.2


drawing = Drawing('amita_replica')
rect, place, via = drawing.rect, drawing.place, drawing.via
spine = Spine(drawing, NETS)
column, to_spine = spine.column, spine.join


# one row of single-finger units of one device
def draw_row(name, dummies, y):
    kind, drain, gate, source, width, length, fingers = DEVICES[name]
    order = [(name, True)] + [(name, False)] * fingers + [(name, True)] if dummies else [(name, False)] * fingers
    tap_height = 1.0 if kind == 'pmos' else 0.78
    y_active = y + tap_height + (0.6 if kind == 'pmos' else 0.5)

    placed, _ = place_units(drawing, DEVICES, order, 0.0, y_active, UNIT_GAP)
    y_strap = max(unit['active'].top for unit in placed) + 0.25

    # supply tap and rail
    rail = tap_rail(drawing, spine, kind, placed, y, tap_height)

    # sources down to the rail, and dummy drains with them
    for unit in placed:
        for box in [unit['source'], unit['drain']] if unit['dummy'] else [unit['source']]:
            rect('Metal1', box.left, rail.top - 0.1, box.right, box.bottom + 0.1)

    # gate contacts above the active
    gate_contacts(drawing, placed, y_strap)

    # dummy gates to their own drain
    for unit in placed:
        if unit['dummy']:
            gate_to_drain(drawing, unit['poly'], unit['drain'], y_strap)

    # gate strap and its Metal2 slot
    units = [unit for unit in placed if not unit['dummy']]
    centres = [unit['poly'].center().x for unit in units]
    y_slot = y_strap + 0.85
    rect('Metal1', centres[0] - 0.15, y_strap + 0.07, centres[-1] + 0.15, y_strap + 0.33)
    rect('Metal1', centres[0] - 0.1, y_strap + 0.2, centres[0] + 0.1, y_slot + 0.1)
    via('Metal1', 'Metal2', centres[0], y_slot, 1)
    to_spine(gate, 'Metal2', y_slot, centres[0] - 0.15, centres[0] + 0.15, 0.15)
    via('Metal2', 'Metal3', column[gate], y_slot)

    # drain track
    y_track = y_active + 0.35
    drains = [unit['drain'].center().x for unit in units]
    for x in drains:
        via('Metal1', 'Metal2', x, y_track, 1)
    to_spine(drain, 'Metal2', y_track, min(drains) - 0.15, max(drains) + 0.15, 0.15)
    via('Metal2', 'Metal3', column[drain], y_track)

    return y_slot + 0.15 + ROW_GAP


# rows
y = 0.0
for name, dummies in ROWS:
    y = draw_row(name, dummies, y)

# reference capacitor, tapped on Metal4 below its plates
# The gap lets the Metal5 plates abut, and a TopMetal1 bridge joins the top plates.
top_net, bottom_net, width, length, plates = CAP
y_cap = y + 3.6
y_bottom = y_cap - 1.8
y_top = y_bottom - 1.4
x_cap = 0.6
x_top = x_cap + 2.0
x_bottom = x_cap + width - 2.0
for index in range(plates):
    y_plate = y_cap + index * (length + CAP_GAP)
    place('cmim', x_cap, y_plate, w=f'{width:.3f}u', l=f'{length:.3f}u')
    if index:
        rect('TopMetal1', x_cap + 0.18, y_plate - CAP_GAP - 0.5, x_cap + width - 0.18, y_plate + 0.5)
cap_taps(drawing, spine, top_net, x_top, x_bottom, y_top, y_bottom, y_cap)
to_spine(bottom_net, 'Metal4', y_bottom, x_bottom, x_bottom + 0.4, 0.35)
via('Metal3', 'Metal4', column[bottom_net], y_bottom)

# spine and port labels
spine.draw(PORTS)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
