# AMITA feedback network on IHP SG13G2, drawn from the kit's PCells (klayout -zz -r layout/amita_fb.py)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

# devices, sizes in um
RF = {'w': 1.0, 'l': 38.5}
CF = {'side': 11.18}

CAP_GAP = 1.2
TAP_GAP = 1.0
TAP_WIDTH = 1.0
WIRE = 0.2
PAD = 0.5

# kit offsets: rppd contact centre beyond the body, cmim Metal5 and TopMetal1 against MIM
CONTACT = 0.28
PLATE = 0.6
TOP_INSET = 0.51
TOP_WIDTH = 1.64
EXTBLOCK = 0.2


drawing = Drawing('amita_fb')
rect, place, via = drawing.rect, drawing.place, drawing.via
length, side = RF['l'], CF['side']


def pads(x, y, metals):
    for metal in metals:
        rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# Rf, upright, OUT at the top end and IN at the bottom
place('rppd', 0.0, 0.0, w=f"{RF['w']:.3f}u", l=f'{length:.3f}u', b='0')
x_end = RF['w'] / 2
y_in = -CONTACT
y_out = length + CONTACT

# Cf beside the middle of Rf, so that the IN and OUT wires are equally short
x_plate = RF['w'] + EXTBLOCK + CAP_GAP
x_mim = x_plate + PLATE
y_mim = length / 2 - side / 2
assert y_mim - PLATE > y_in + 2 * WIRE and y_mim + side < y_out - TOP_WIDTH, 'Cf longer than Rf allows'
place('cmim', x_mim, y_mim, w=f'{side:.3f}u', l=f'{side:.3f}u')

# IN on Metal5, up into the bottom plate
via('Metal1', 'Metal5', x_end, y_in)
pads(x_end, y_in, ['Metal2', 'Metal3', 'Metal4'])
rect('Metal5', x_end - WIRE / 2, y_in - WIRE / 2, x_plate + WIRE, y_in + WIRE / 2)
rect('Metal5', x_plate, y_in - WIRE / 2, x_plate + WIRE, y_mim)

# OUT on TopMetal1, down into the top plate
# TopMetal1 has a 1.64 um minimum width, which is also the size of the via's pad there.
via('Metal1', 'TopMetal1', x_end, y_out)
pads(x_end, y_out, ['Metal2', 'Metal3', 'Metal4'])
x_top = x_mim + TOP_INSET
rect('TopMetal1', x_end, y_out - TOP_WIDTH / 2, x_top + TOP_WIDTH, y_out + TOP_WIDTH / 2)
rect('TopMetal1', x_top, y_mim + side - TOP_INSET - TOP_WIDTH, x_top + TOP_WIDTH, y_out)

# substrate tap along Rf for its bulk terminal
x_tap = -EXTBLOCK - TAP_GAP - TAP_WIDTH
place('ptap1', x_tap, 0.0, w=f'{TAP_WIDTH:.3f}u', l=f'{length:.3f}u')
x_vss = x_tap + TAP_WIDTH / 2
via('Metal1', 'Metal3', x_vss, length / 2)
pads(x_vss, length / 2, ['Metal2', 'Metal3'])

# port labels
drawing.label('IN', 'Metal3', x_end, y_in)
drawing.label('OUT', 'Metal3', x_end, y_out)
drawing.label('VSS', 'Metal3', x_vss, length / 2)

drawing.write(globals().get('png'))
