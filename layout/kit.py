"""IHP SG13G2 layers, kit PCells and straight wiring for the ISARO layout scripts."""

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "EXTBlock": (111, 0), "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, enclosure by the metal below and above (um)
# Enclosures are the two-sided ones on every side, so no cut needs an orientation.
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2,
             "Metal5": 0.2, "TopMetal1": 1.64}


def new_layout():
    ly = pya.Layout()
    ly.dbu = 0.001
    return ly


class Canvas:
    """Draws rectangles, via stacks, labels and kit PCells into one cell, in um."""

    def __init__(self, ly, cell):
        self.ly = ly
        self.cell = cell if isinstance(cell, pya.Cell) else ly.create_cell(cell)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.ly.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, x0, y0, x1, y1, width=None):
        """Straight horizontal or vertical wire of the given width between two centre points."""
        half = (width or MIN_WIDTH[name]) / 2
        if abs(y1 - y0) < 1e-9:
            return self.rect(name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        if abs(x1 - x0) < 1e-9:
            return self.rect(name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        raise ValueError("wires are straight")

    def via(self, lower, upper, x0, y0, x1, y1):
        """Via stack filling the box (x0, y0, x1, y1) from metal lower up to metal upper."""
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = VIAS[level]
            size, space, below, above = VIA_RULES[cut]
            margin = max(below, above)
            nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
            ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
            spanx = nx * size + (nx - 1) * space
            spany = ny * size + (ny - 1) * space
            cx0 = (x0 + x1 - spanx) / 2
            cy0 = (y0 + y1 - spany) / 2
            for i in range(nx):
                for j in range(ny):
                    x = cx0 + i * (size + space)
                    y = cy0 + j * (size + space)
                    self.rect(cut, x, y, x + size, y + size)
            for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
                width = max(MIN_WIDTH[metal], spanx + 2 * enclosure)
                height = max(MIN_WIDTH[metal], spany + 2 * enclosure)
                xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
                self.rect(metal, min(x0, xm - width / 2), min(y0, ym - height / 2),
                          max(x1, xm + width / 2), max(y1, ym + height / 2))

    def label(self, metal, text, x, y):
        """Port label on the metal's label datatype (25), placed on a drawn shape."""
        number, _ = LAYERS[metal]
        self.cell.shapes(self.ly.layer(number, 25)).insert(pya.DText(text, x, y))

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Kit PCell from SG13_dev, placed with its origin at (x, y); returns the placed bbox."""
        device = self.ly.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return device.dbbox().transformed(trans)

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        """Instance of one of our own cells; returns the transformation used."""
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return trans


def write(ly, cell, path):
    """Writes one top cell and everything under it to GDS."""
    import os
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    ly.write(path, options)


def write_part(name, build):
    """Builds one part alone, labels its pads and writes build/gds/NAME.gds."""
    import os
    ly = new_layout()
    cell, ports = build(ly)
    canvas = Canvas(ly, cell)
    for pin, boxes in ports.items():
        for box in boxes:
            canvas.label("Metal3", pin, box.center().x, box.center().y)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    write(ly, cell, os.path.join(root, "build", "gds", f"{name}.gds"))
    return cell, ports
