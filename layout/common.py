import os

import pya

UM = 1000

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
}


class Sheet:
    """One layout and the kit's device library, with the drawing steps the cells share."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def device(self, name, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        transform = pya.Trans(rotation, mirror, round(x * UM), round(y * UM))
        parent.insert(pya.CellInstArray(child.cell_index(), transform))
        return transform

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(
            pya.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM), round(max(x1, x2) * UM), round(max(y1, y2) * UM))
        )

    def port(self, cell, metal, name, x1, y1, x2, y2):
        """A pin shape and its label on metal, in the cell's top level."""
        self.box(cell, metal, x1, y1, x2, y2)
        self.box(cell, metal + ".pin", x1, y1, x2, y2)
        text = pya.Text(name, round((x1 + x2) / 2 * UM), round((y1 + y2) / 2 * UM))
        cell.shapes(self.layer(metal + ".text")).insert(text)

    def shapes_of(self, cell, layer, transform=None):
        """Boxes of one layer of a cell, in um, moved by transform."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        if transform is not None:
            region.transform(transform)
        return [(b.left / UM, b.bottom / UM, b.right / UM, b.top / UM) for b in (p.bbox() for p in region.each())]

    def write(self, cell, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{cell.name}.gds")
        keep = pya.SaveLayoutOptions()
        keep.add_cell(cell.cell_index())
        self.layout.write(path, keep)
        return path
