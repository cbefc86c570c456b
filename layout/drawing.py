# Shared drawing helpers for the AMITA layout scripts (klayout.db, IHP SG13G2 PCells)

import os

import klayout.db as db

GRID = 0.005

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'Metal3': (30, 0), 'Metal3.pin': (30, 2), 'Metal3.text': (30, 25),
    'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0), 'NWell': (31, 0),
}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name, layers=LAYERS):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in layers.items()}
        self.pcells = {}

    def rect(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    # One cell for each set of parameters, since the kit's PCells draw one at a time
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.pcells[key]

    def place(self, name, x, y, rotation=0, mirror=False, **params):
        cell = self.pcell(name, **params)
        trans = db.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def via(self, bottom, top_layer, x, y, rotation=0):
        self.place('via_stack', x, y, rotation, b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1)

    # merged shapes of one layer of a placed cell, left to right
    def boxes(self, placed, name):
        cell, trans = placed
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        found = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: box.left)

    def label(self, net, metal, x, y, half_width=0.2, half_height=0.25):
        self.rect(f'{metal}.pin', x - half_width, y - half_height, x + half_width, y + half_height)
        self.top.shapes(self.layer[f'{metal}.text']).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def write(self, png=None):
        path = f'build/layout/{self.name}.gds'
        os.makedirs('build/layout', exist_ok=True)
        self.layout.write(path)
        if png:
            picture(path, png)


# port columns on Metal3 at a block's left edge, one a net, nearest the rows first
class Spine:
    def __init__(self, drawing, nets, first=-2.0, pitch=0.8):
        self.drawing = drawing
        self.column = {net: first - pitch * index for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}

    # a horizontal wire from the rows to the net's column
    def join(self, net, name, y, x_start, x_end, half):
        x = self.column[net]
        self.drawing.rect(name, min(x_start, x - 0.2), y - half, max(x_end, x + 0.2), y + half)
        self.reach.setdefault(net, []).append(y)

    # the columns, a port's at least LEAST long so that the level above can land a via on it
    def draw(self, ports, least=0.0):
        for net, ys in self.reach.items():
            low, high = min(ys), max(ys)
            middle = snap((low + high) / 2)
            if net in ports:
                low, high = min(low, middle - least / 2), max(high, middle + least / 2)
            x = self.column[net]
            self.drawing.rect('Metal3', x - 0.2, low - 0.3, x + 0.2, high + 0.3)
            if net in ports:
                self.drawing.label(net, 'Metal3', x, middle)


# One unit of FINGERS fingers of device NAME at x, mirrored on request so that its first strip
# sits on the right; returns its active box, its Metal1 strips and its gate polys.
def place_unit(drawing, devices, name, fingers, mirror, x, y_active):
    kind, _, _, _, width, length, count = devices[name]
    params = dict(w=f'{snap(width * fingers / count):.3f}u', l=f'{length:.3f}u', ng=str(fingers))
    outline = drawing.boxes((drawing.pcell(kind, **params), db.DTrans()), 'Activ')[0]
    shift = outline.left + outline.right if mirror else 0.0
    unit = drawing.place(kind, x + shift, y_active, 2 if mirror else 0, mirror, **params)
    return drawing.boxes(unit, 'Activ')[0], drawing.boxes(unit, 'Metal1'), drawing.boxes(unit, 'GatPoly')


# One array of single-finger units from ORDER, a list of (device, dummy), starting at x.
# Every other unit is mirrored, so neighbours face drain to drain and source to source.
def place_units(drawing, devices, order, x, y_active, gap):
    placed = []
    for index, (name, dummy) in enumerate(order):
        kind, drain, gate, source = devices[name][:4]
        mirror = index % 2 == 1
        active, metal, poly = place_unit(drawing, devices, name, 1, mirror, x, y_active)
        nets = ('VSS' if kind == 'nmos' else 'VDD',) * 3 if dummy else (drain, gate, source)
        placed.append(dict(name=name, active=active, source=metal[-1 if mirror else 0],
                           drain=metal[0 if mirror else -1], poly=poly[0], nets=nets, dummy=dummy))
        x = active.right + gap
    return placed, x


# supply or well tap from left to right, with the n-well of a PMOS row; returns its Metal1 rail
def tap(drawing, kind, left, right, top_active, y, height):
    found = drawing.place('ptap1' if kind == 'nmos' else 'ntap1', left - 0.3, y,
                          w=f'{right - left + 0.6:.3f}u', l=f'{height:.3f}u')
    if kind == 'pmos':
        drawing.rect('NWell', left - 0.6, y - 0.3, right + 0.6, top_active + 0.35)
    return drawing.boxes(found, 'Metal1')[0]


# supply tap under a row, its rail joined to the spine, and the n-well of a PMOS row
def tap_rail(drawing, spine, kind, placed, y, tap_height):
    top_active = max(unit['active'].top for unit in placed)
    rail = tap(drawing, kind, placed[0]['active'].left, placed[-1]['active'].right, top_active, y, tap_height)
    rail_net = 'VSS' if kind == 'nmos' else 'VDD'
    x = spine.column[rail_net]
    spine.join(rail_net, 'Metal1', rail.center().y, rail.left, rail.left + 0.1, rail.height() / 2)
    drawing.via('Metal1', 'Metal3', x, rail.center().y)
    drawing.rect('Metal2', x - 0.2, rail.center().y - 0.2, x + 0.2, rail.center().y + 0.2)
    return rail


# a gate contact to the unit's own drain strip, for diodes and dummies
def gate_to_drain(drawing, poly, drain, y_strap):
    centre = poly.center().x
    drawing.rect('Metal1', min(centre - 0.13, drain.left), y_strap + 0.07, max(centre + 0.13, drain.right), y_strap + 0.33)
    drawing.rect('Metal1', drain.left, drain.top - 0.1, drain.right, y_strap + 0.33)


# each unit's poly up to a contacted gate pad above the row
def gate_contacts(drawing, placed, y_strap):
    for unit in placed:
        poly = unit['poly']
        centre = poly.center().x
        drawing.rect('GatPoly', poly.left, poly.top - 0.05, poly.right, y_strap + 0.2)
        drawing.rect('GatPoly', centre - 0.15, y_strap, centre + 0.15, y_strap + 0.4)
        drawing.rect('Cont', centre - 0.08, y_strap + 0.12, centre + 0.08, y_strap + 0.28)


# Gate straps: neighbouring units on one gate net share a Metal1 strap, which rises to
# that net's Metal2 slot above the row and runs to the spine. Returns the slots' heights.
def gate_slots(drawing, spine, placed, y_strap, pitch):
    groups = []
    previous = None
    for unit in placed:
        if not unit['dummy']:
            if previous and not previous['dummy'] and previous['nets'][1] == unit['nets'][1]:
                groups[-1][1].append(unit['poly'].center().x)
            else:
                groups.append((unit['nets'][1], [unit['poly'].center().x]))
        previous = unit
    return gate_straps(drawing, spine, groups, y_strap, pitch)


# The straps of GROUPS, each a gate net and its gate centres from left to right: a Metal1
# strap over the centres, a riser from the first to the net's Metal2 slot, and one Metal2
# line a net into the spine. Returns the slots' heights.
def gate_straps(drawing, spine, groups, y_strap, pitch):
    gate_nets = list(dict.fromkeys(net for net, _ in groups))
    slot = {net: y_strap + 0.85 + pitch * index for index, net in enumerate(gate_nets)}
    start, end = {}, {}
    for net, centres in groups:
        drawing.rect('Metal1', centres[0] - 0.15, y_strap + 0.07, centres[-1] + 0.15, y_strap + 0.33)
        drawing.rect('Metal1', centres[0] - 0.1, y_strap + 0.2, centres[0] + 0.1, slot[net] + 0.1)
        drawing.via('Metal1', 'Metal2', centres[0], slot[net], 1)
        start[net] = min(start.get(net, centres[0]), centres[0] - 0.15)
        end[net] = max(end.get(net, centres[0]), centres[0] + 0.15)
    for net in gate_nets:
        spine.join(net, 'Metal2', slot[net], start[net], end[net], 0.15)
        drawing.via('Metal2', 'Metal3', spine.column[net], slot[net])
    return slot


# A cap_cmim's taps below it: the top plate down a TopMetal1 strip to a Metal4 line at
# y_top into the spine, and the Metal5 bottom plate down to a Metal4 landing at y_bottom.
def cap_taps(drawing, spine, net, x_top, x_bottom, y_top, y_bottom, y_cap):
    drawing.rect('TopMetal1', x_top - 0.9, y_top, x_top + 0.9, y_cap + 1.0)
    drawing.rect('Metal5', x_bottom - 0.4, y_bottom, x_bottom + 0.4, y_cap - 0.3)
    drawing.via('Metal4', 'TopMetal1', x_top, y_top)
    spine.join(net, 'Metal4', y_top, x_top, x_top + 0.2, 0.25)
    drawing.via('Metal3', 'Metal4', spine.column[net], y_top)
    drawing.place('via_stack', x_bottom, y_bottom, b_layer='Metal4', t_layer='Metal5', vn_columns=2, vn_rows=2)


# Common-centroid order of single-finger units: pairs go symmetric about the centre from the
# ends inwards, each pair to the device furthest behind its share, and the odd units are left
# for the middle, the first in the table on the centre slot.
def centroid(devices, names):
    counts = {name: devices[name][6] for name in names}
    pairs = {name: count // 2 for name, count in counts.items()}
    remaining = dict(pairs)
    half = []
    for _ in range(sum(pairs.values())):
        name = max(names, key=lambda name: remaining[name] / pairs[name] if pairs[name] else -1)
        remaining[name] -= 1
        half.append(name)
    odd = [name for name in names if counts[name] % 2]
    middle = [None] * len(odd)
    spots = sorted(range(len(odd)), key=lambda spot: (abs(spot - (len(odd) - 1) / 2), spot))
    for name, spot in zip(odd, spots):
        middle[spot] = name
    return half + middle + half[::-1]


# picture for the documents
def picture(gds, png, size=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
