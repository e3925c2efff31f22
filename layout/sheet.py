import pya

from lobar.grover import Piece, describe, path_ohm, path_ph

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# via: (layer, size, space, inset from the metal edge)
VIAS = {
    "metal1": ("via1", 0.19, 0.29, 0.05),
    "metal2": ("via2", 0.19, 0.29, 0.05),
    "metal3": ("via3", 0.19, 0.29, 0.05),
    "metal4": ("via4", 0.19, 0.29, 0.05),
    "metal5": ("topvia1", 0.42, 0.42, 0.42),
    "topmetal1": ("topvia2", 0.9, 1.06, 0.5),
}


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")

    def layer(self, name, datatype=None):
        number, kind = LAYER[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)

    def vias(self, metal, x1, y1, x2, y2):
        name, size, space, inset = VIAS[metal]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {x1, y1, x2, y2}")
        x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
            if index < last:
                self.vias(METALS[index], x1, y1, x2, y2)

    def device(self, name, params, x, y, rotation=0, mirror=False):
        text = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
        variant = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), text)
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(pya.CellInstArray(variant, trans))
        return self.layout.cell(variant).bbox().transformed(trans)

    def pin(self, metal, net, x1, y1, x2, y2):
        number, _ = LAYER[metal]
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(number, 0)).insert(box)
        self.cell.shapes(self.layout.layer(number, 2)).insert(box)
        for datatype in (2, 25):
            label = pya.Text(net, pya.Trans(box.center().x, box.center().y))
            self.cell.shapes(self.layout.layer(number, datatype)).insert(label)


def halves(layout, top, half):
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.R0)))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90)))


def strips(layout, library, params):
    text = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
    cell = layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id("nmos"), text))
    metal = sorted((box for box in shapes(layout, cell, "metal1")), key=lambda box: box.left)
    poly = sorted((box for box in shapes(layout, cell, "gatpoly")), key=lambda box: box.left)
    active = max(shapes(layout, cell, "activ"), key=lambda box: box.area())
    return metal, poly, active


def shapes(layout, cell, name):
    number, kind = LAYER.get(name, (5, 0))
    index = layout.find_layer(number, kind)
    if index is None:
        return []
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


# mos switch with joined gate fingers: even strips on a metal1 bar below,
# odd strips on a metal2 line through the middle, gate on a metal2 pad above
class Switch:
    def __init__(self, s, params, xc, ys):
        metal, poly, active = strips(s.layout, s.library, params)
        self.x0 = snap(xc - active.width() / 2)
        self.ys = ys
        self.wf = active.height()
        s.device("nmos", params, self.x0, ys)
        self.even = [(self.x0 + box.left, self.x0 + box.right) for box in metal[0::2]]
        self.odd = [(self.x0 + box.left, self.x0 + box.right) for box in metal[1::2]]
        fingers = [(self.x0 + box.left, self.x0 + box.right) for box in poly]
        self.gx = snap((fingers[0][0] + fingers[-1][1]) / 2)
        self.ym = snap(ys + self.wf / 2)
        self.bar = (ys - 0.45, ys - 0.25)
        top = ys + self.wf
        self.gate = (top + 0.18, top + 0.58)
        s.rect("gatpoly", min(fingers[0][0], self.gx - 0.15), top + 0.18,
               max(fingers[-1][1], self.gx + 0.15), top + 0.48)
        s.rect("cont", self.gx - 0.08, top + 0.25, self.gx + 0.08, top + 0.41)
        s.rect("metal1", self.gx - 0.15, top + 0.2, self.gx + 0.15, top + 0.56)
        s.rect("via1", self.gx - 0.095, top + 0.285, self.gx + 0.095, top + 0.475)
        s.rect("metal2", self.gx - 0.2, top + 0.18, self.gx + 0.2, top + 0.58)
        for x1, x2 in self.odd:
            xm = (x1 + x2) / 2
            s.rect("metal1", xm - 0.145, self.ym - 0.145, xm + 0.145, self.ym + 0.145)
            s.rect("via1", xm - 0.095, self.ym - 0.095, xm + 0.095, self.ym + 0.095)
        s.rect("metal2", self.odd[0][0] - 0.065, self.ym - 0.15, self.odd[-1][1] + 0.065, self.ym + 0.15)

    def join_even(self, s):
        for x1, x2 in self.even:
            s.rect("metal1", x1, self.bar[0], x2, self.ys)
        s.rect("metal1", self.even[0][0], self.bar[0], self.even[-1][1], self.bar[1])




class Drawn:
    """A drawn leaf cell with its tank current paths and the netlist straps that carry them."""

    def __init__(self, cell, written=True):
        self.cell = cell
        self.written = written
        self.paths = []
        self.straps = {}

    def path(self, name, pieces, strap=None):
        """A tank current path; one of 0.5 pH or more names the port strap that carries it."""
        self.paths.append((name, pieces, strap))
        return path_ph(pieces), path_ohm(pieces)

    def strap(self, name, inductance_ph, resistance_ohm):
        self.straps[name] = (inductance_ph, resistance_ohm)

    def report(self):
        for name, pieces, strap in self.paths:
            print(describe(self.cell.name, name, pieces) + (f", strap {strap}" if strap else ""))
        for name, (inductance, resistance) in sorted(self.straps.items()):
            print(f"strap {self.cell.name} {name}: l={inductance:.2f}p r={resistance:.4f}")
