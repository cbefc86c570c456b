# AMITA front end assembled from its four drawn blocks (klayout -zz -r layout/amita.py)

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, Drawing  # noqa: E402

# Every block brings its ports out on a labelled Metal3 column at its left edge. The top
# joins them on a bus of Metal4 lines just under the core, one line a net, and each column
# reaches its line on Metal3 straight up or down. IN and OUT stay off the bus.
#
# block placement: origin, mirrored about the x axis (y to -y) or the y axis (x to -x)
#   the core at the origin
#   Rf and Cf left of the core, mirrored so the capacitor faces away, IN at the bottom
#   the bias block under the bus, mirrored so its port columns face the bus
#   the replica right of the core, its unit at the height of the core's input row
#   the servo left of Rf and Cf, mirrored so its ports face them, clear of the bias block's columns
CORE = 'amita_amp'
PLACEMENT = {
    'amita_amp': (0.0, 0.0, None),
    'amita_fb': (-11.5, 15.36, 'y'),
    'amita_bias': (-12.0, -8.1, 'x'),
    'amita_replica': (115.8, 6.0, None),
    'amita_servo': (-59.0, 0.0, 'y'),
}

# bus lines under the core, from the top, and the block columns that each joins
# The servo's HOLD sits on VSS, as in the top schematic, until the calibration logic drives it.
BUS_TOP = -2.0
BUS_PITCH = 0.8
BUS = {
    'VSS': [('amita_amp', 'VSS'), ('amita_bias', 'VSS'), ('amita_replica', 'VSS'), ('amita_fb', 'VSS'),
            ('amita_servo', 'VSS'), ('amita_servo', 'HOLD')],
    'VDD': [('amita_amp', 'VDD'), ('amita_bias', 'VDD'), ('amita_replica', 'VDD'), ('amita_servo', 'VDD')],
    'N2': [('amita_amp', 'N2'), ('amita_bias', 'ITRIM')],
    'VB1': [('amita_amp', 'VB1'), ('amita_bias', 'VB1')],
    'VB3': [('amita_amp', 'VB3'), ('amita_bias', 'VB3'), ('amita_replica', 'VB3')],
    'REF': [('amita_bias', 'REF'), ('amita_replica', 'REF'), ('amita_servo', 'REF')],
    'VNS': [('amita_bias', 'VNS'), ('amita_servo', 'VNS')],
    'EN': [('amita_bias', 'EN'), ('amita_servo', 'EN')],
    'PD': [('amita_bias', 'PD'), ('amita_servo', 'PD')],
}

# top ports: net and the block column that carries its label
PORTS = {
    'IN': ('amita_fb', 'IN'), 'OUT': ('amita_fb', 'OUT'), 'REF': ('amita_replica', 'REF'),
    'IBIAS': ('amita_bias', 'IBIAS'), 'TRIM0': ('amita_bias', 'TRIM0'), 'TRIM1': ('amita_bias', 'TRIM1'),
    'TRIM2': ('amita_bias', 'TRIM2'), 'ALC': ('amita_bias', 'ALC'), 'PD': ('amita_bias', 'PD'),
    'VDD': ('amita_amp', 'VDD'), 'VSS': ('amita_amp', 'VSS'),
}

# the servo's IN and OUT: IN on Rf's foot line, OUT on a line of its own low under Rf
OUT_LINE = 2.5

HALF = 0.2

drawing = Drawing('amita', dict(LAYERS, **{'Metal4.pin': (50, 2), 'Metal4.text': (50, 25)}))
rect, via = drawing.rect, drawing.via
layout = drawing.layout


# each block's cell, copied from its own GDS, and its port columns as drawn
def load(name):
    source = db.Layout()
    source.read(f'build/layout/{name}.gds')
    block = source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(block)
    metal3 = db.Region(block.begin_shapes_rec(source.layer(30, 0))).merged()
    columns = {}
    for text in block.shapes(source.layer(30, 25)).each():
        point = db.Point(text.text.x, text.text.y)
        hits = [polygon.bbox().to_dtype(source.dbu) for polygon in metal3.each() if polygon.bbox().contains(point)]
        assert len(hits) == 1, f'{name}: label {text.text_string} is on {len(hits)} Metal3 shapes'
        columns[text.text_string] = hits[0]
    return cell, block.dbbox(), columns


blocks = {}
for name, (x, y, mirror) in PLACEMENT.items():
    cell, outline, columns = load(name)
    rotation = {None: db.DTrans.R0, 'x': db.DTrans.M0, 'y': db.DTrans.M90}[mirror]
    trans = db.DTrans(rotation, x, y)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    blocks[name] = (trans * outline, {net: trans * box for net, box in columns.items()})

names = list(blocks)
for index, first in enumerate(names):
    for second in names[index + 1:]:
        assert not blocks[first][0].overlaps(blocks[second][0]), f'{first} overlaps {second}'


def column(block, net):
    return blocks[block][1][net]


# bus: each column runs on Metal3 to its line, and the line joins them on Metal4
for index, (net, ends) in enumerate(BUS.items()):
    y = BUS_TOP - BUS_PITCH * index
    xs = []
    for block, port in ends:
        box = column(block, port)
        x = box.center().x
        near = box.bottom if box.bottom > y else box.top
        rect('Metal3', x - HALF, min(near, y) - HALF, x + HALF, max(near, y) + HALF)
        via('Metal3', 'Metal4', x, y)
        xs.append(x)
    rect('Metal4', min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)

# IN: Rf's foot straight across to the core's input column, on Metal4, and on to the servo
foot, core_in, servo_in = column('amita_fb', 'IN'), column(CORE, 'IN'), column('amita_servo', 'IN')
y = core_in.center().y
assert abs(foot.center().y - y) < 0.01, 'Rf does not stand on the core input row'
assert servo_in.bottom < y < servo_in.top, 'the servo IN column misses the input row'
for x in (servo_in.center().x, foot.center().x, core_in.center().x):
    via('Metal3', 'Metal4', x, y)
rect('Metal4', servo_in.center().x - HALF, y - HALF, core_in.center().x + HALF, y + HALF)

# OUT: Rf's head across on Metal4, then down the core's output column on Metal3
# OUT takes the long way round so that IN stays short.
head, core_out = column('amita_fb', 'OUT'), column(CORE, 'OUT')
y = head.center().y
x = core_out.center().x
via('Metal3', 'Metal4', head.center().x, y)
via('Metal3', 'Metal4', x, y)
rect('Metal4', head.center().x - HALF, y - HALF, x + HALF, y + HALF)
rect('Metal3', x - HALF, core_out.top - HALF, x + HALF, y + HALF)

# the servo's OUT column down to its own Metal4 line, and across to the core's output column
servo_out = column('amita_servo', 'OUT')
x_servo = servo_out.center().x
assert core_out.bottom < OUT_LINE < core_out.top, 'the OUT line misses the core output column'
rect('Metal3', x_servo - HALF, OUT_LINE - HALF, x_servo + HALF, servo_out.bottom + HALF)
via('Metal3', 'Metal4', x_servo, OUT_LINE)
via('Metal3', 'Metal4', x, OUT_LINE)
rect('Metal4', x_servo - HALF, OUT_LINE - HALF, x + HALF, OUT_LINE + HALF)

# port labels on the columns
for net, (block, port) in PORTS.items():
    box = column(block, port)
    drawing.label(net, 'Metal3', box.center().x, box.center().y)

# picture for the documents with -rd png=PATH
drawing.write(globals().get('png'))
