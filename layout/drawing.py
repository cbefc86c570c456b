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


# picture for the documents
def picture(gds, png, size=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
