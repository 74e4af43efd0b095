# Drawing with the kit's PCells, shared by the layout scripts of the drawn blocks
import klayout.db as db

from matching import DEVICE_PROPERTY


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def vias(self, layer, x1, y1, x2, y2, size=0.19, space=0.29):
        # as many cuts as fit in the box, centred
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.variants[key]

    def place(self, cell, trans, device=None):
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if device:
            instance.set_property(DEVICE_PROPERTY, device)
        return instance
