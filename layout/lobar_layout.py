import os

import pya

# device sizes, as in circuits/lobar_core.spice and circuits/lobar_tune.spice
CORE = {
    "q": {"Nx": 10},
    "c1": {"w": 9.0, "l": 9.0},
    "ce": {"w": 13.0, "l": 13.0},
    "re": {"w": 4.0, "l": 40.0},
}
TUNE = {
    "varactor": {"Nx": 10, "count": 6},
    "couple": {"w": 30.0, "l": 30.0},
    "anode_bias": {"w": 0.5, "l": 4.5},
    "unit_cap": {"w": 1.8, "l": 1.8},
    "unit_switch": {"w": 2.3, "l": 0.13, "ng": 2},
    "unit_pull": {"w": 0.5, "l": 7.7},
    "level_res": {"w": 0.5, "l": 40.0},
    "level_switch": {"w": 1.0, "l": 0.13, "ng": 1},
    "units": (2, 4, 8),
}

OUT = os.environ.get("LAYOUT_DIR", "build/gds")
PNG = globals().get("png")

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


# core: per side the hbt, c1 below its base, c_e and r_e outboard
def draw_core(layout):
    top = layout.create_cell("lobar_core")
    half = layout.create_cell("lobar_core_half")
    s = Sheet(layout, half)

    nx = CORE["q"]["Nx"]
    c1w, c1l = CORE["c1"]["w"], CORE["c1"]["l"]
    cew, cel = CORE["ce"]["w"], CORE["ce"]["l"]
    rew, rel = CORE["re"]["w"], CORE["re"]["l"]
    span = 1.85 * (nx - 1)

    qx = 4.5
    c1y = 2.5
    qy = c1y + c1l + 3.8
    base_left, base_right = qx - 0.975, qx + span + 0.975
    column_left, column_right = base_right + 0.5, base_right + 3.4
    cex = column_right + 0.9
    rex = cex + cew + 1.6
    rey = 2.0
    height = max(qy + 4.2, rey + rel + 2.5, c1y + cel + 2.0)

    s.device("npn13G2", {"Nx": nx}, qx, qy)
    s.device("cmim", {"w": c1w, "l": c1l}, base_left, c1y)
    s.device("cmim", {"w": cew, "l": cel}, cex, c1y)
    s.device("rsil", {"w": rew, "l": rel}, rex, rey)
    for x in (1.0, rex + rew / 2 - 0.5):
        s.device("ptap1", {"w": 1.0, "l": 1.0}, x, 0.0)

    # base: bar down to m1, up to c1's top plate, out on topmetal2
    s.stack("metal1", "metal5", base_left, qy - 2.9, base_right, qy - 1.1)
    s.rect("metal1", base_left, qy - 1.26, base_right, qy - 1.02)
    s.rect("topmetal1", base_left, qy - 2.9, base_right, qy - 1.1)
    s.vias("metal5", base_left, qy - 2.9, base_right, qy - 1.1)
    # the pcell pulls its top plate in from the mim edge, so the strap overlaps it inside the mim
    s.rect("topmetal1", base_left + 0.03, c1y + c1l - 1.0, base_left + c1w - 0.03, qy - 2.0)
    s.rect("topmetal2", base_left + 1.0, 0.0, base_left + c1w - 1.0, c1y + c1l / 2)
    s.vias("topmetal1", base_left + 1.0, c1y, base_left + c1w - 1.0, c1y + c1l / 2)

    # collector: bar up to topmetal2 at the top edge
    s.rect("metal1", qx - 0.925, qy + 1.02, qx + span + 0.925, qy + 3.2)
    s.stack("metal2", "topmetal1", qx - 0.925, qy + 1.1, qx + span + 0.925, qy + 3.2)
    s.vias("metal1", qx - 0.925, qy + 1.1, qx + span + 0.925, qy + 3.2)
    s.vias("topmetal1", qx - 0.925, qy + 1.1, qx + span + 0.925, qy + 3.2)
    s.rect("topmetal2", qx - 0.925, qy + 1.1, qx + span + 0.925, height)

    # emitter: metal2 strip out to a column, down to c1's bottom plate, over to c_e's top plate
    s.rect("metal2", qx + span, qy - 0.785, column_right, qy + 0.77)
    s.stack("metal2", "metal5", column_left, c1y + c1l - 1.5, column_right, qy + 0.77)
    s.rect("metal5", base_left, c1y + c1l - 1.5, column_right, c1y + c1l + 0.6)
    s.rect("topmetal1", base_right + 1.8, c1y + c1l - 1.5, cex + 1.0, qy + 0.77)
    s.vias("metal5", base_right + 1.8, c1y + c1l - 1.5, column_right, qy + 0.77)
    s.rect("topmetal2", cex + 2.0, c1y + 6.0, cex + 6.0, height)
    s.vias("topmetal1", cex + 2.0, c1y + 6.0, cex + 6.0, c1y + cel - 0.5)

    # emitter resistor: top end up to topmetal2, bottom end to the ground bar
    s.stack("metal1", "topmetal2", rex, rey + rel + 0.07, rex + rew, height)
    s.rect("metal1", rex, 0.0, rex + rew, rey - 0.07)

    # ground: c_e's bottom plate down to the m1 bar
    s.stack("metal1", "metal5", cex - 0.6, 0.0, cex + cew + 0.6, 1.0)
    s.rect("metal5", cex - 0.6, 0.0, cex + cew + 0.6, c1y)

    halves(layout, top, half)
    width = rex + rew + 1.0
    s = Sheet(layout, top)
    s.rect("metal1", -width, 0.0, width, 1.0)
    s.pin("metal1", "gnd", -1.0, 0.0, 1.0, 1.0)
    for sign, side in ((-1, "p"), (1, "n")):
        def pin(net, x1, y1, x2, y2):
            s.pin("topmetal2", net, sign * x1, y1, sign * x2, y2)
        pin("base" + side, base_left + 1.0, 0.0, base_left + c1w - 1.0, 2.0)
        pin("col" + side, qx - 0.925, height - 2.0, qx + span + 0.925, height)
        pin("emit" + side, cex + 2.0, height - 2.0, cex + 6.0, height)
        pin("re" + side, rex, height - 2.0, rex + rew, height)
    return top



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


def draw_tune(layout):
    top = layout.create_cell("lobar_tune")
    s = Sheet(layout, top)

    unit_cap = TUNE["unit_cap"]
    pull = TUNE["unit_pull"]
    cw, cl = unit_cap["w"], unit_cap["l"]
    pull_length, pull_width = pull["l"], pull["w"]
    level_length = TUNE["level_res"]["l"]
    wf = TUNE["unit_switch"]["w"] / TUNE["unit_switch"]["ng"]
    couple = TUNE["couple"]
    var_nx = TUNE["varactor"]["Nx"]
    var_count = TUNE["varactor"]["count"]

    # columns, from the axis out
    xg = 3.4
    xr = snap(xg + cw + 1.1)
    lev = [snap(xr + pull_length + 1.0 + 0.8 * bit) for bit in range(3)]
    bits = [-0.8, 0.0, 0.8]
    span = 1.85 * (var_nx - 1)
    # TopMetal1 spacing (1.64 um) between a unit's top plate and the next one's sets the pitch
    pitch = snap(max(cl + 1.75, wf + 1.6))
    level_right = lev[2] + 1.0
    level_left = level_right - level_length
    voff_x = level_left - 1.3

    def mirrored(sign, trans):
        return trans if sign > 0 else pya.Trans.M90 * trans

    def place(sign, name, params, trans):
        text = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
        variant = layout.add_pcell_variant(s.library, s.library.layout().pcell_id(name), text)
        top.insert(pya.CellInstArray(variant, mirrored(sign, trans)))

    def rect(sign, name, x1, y1, x2, y2):
        s.rect(name, sign * x1, y1, sign * x2, y2)

    def vias(sign, metal, x1, y1, x2, y2):
        s.vias(metal, sign * x1, y1, sign * x2, y2)

    def stack(sign, bottom, last, x1, y1, x2, y2):
        s.stack(bottom, last, sign * x1, y1, sign * x2, y2)

    # level rows: off-state level resistor and the bit's level switch
    level_y = [3.2 + 3.4 * bit for bit in range(3)]
    for bit, y0 in enumerate(level_y):
        switch = Switch(s, TUNE["level_switch"], -(5.0 + 2.5 * bit), y0)
        s.rect("metal2", min(switch.gx, bits[bit]) - 0.2, switch.gate[0], max(switch.gx, bits[bit]) + 0.2, switch.gate[1])
        s.rect("via2", bits[bit] - 0.095, switch.gate[0] + 0.105, bits[bit] + 0.095, switch.gate[0] + 0.295)
        s.rect("metal2", switch.odd[0][0], switch.ym - 0.15, lev[bit] + 0.15, switch.ym + 0.15)
        s.rect("via2", lev[bit] - 0.095, switch.ym - 0.095, lev[bit] + 0.095, switch.ym + 0.095)
        for x1, x2 in switch.even:
            s.rect("metal1", x1, 0.0, x2, y0)
        yr = y0 + 2.1
        place(1, "rppd", TUNE["level_res"], pya.Trans(3, False, um(level_left), um(yr + 0.5)))
        s.rect("via1", level_left - 0.375, yr + 0.155, level_left - 0.185, yr + 0.345)
        s.rect("metal2", voff_x, yr + 0.1, level_left - 0.13, yr + 0.4)
        s.rect("via1", level_right + 0.185, yr + 0.155, level_right + 0.375, yr + 0.345)
        s.rect("metal2", lev[bit] - 0.15, yr + 0.1, level_right + 0.43, yr + 0.4)
        s.rect("via2", lev[bit] - 0.095, yr + 0.155, lev[bit] + 0.095, yr + 0.345)
        for sign in (-1, 1):
            rect(sign, "via3", lev[bit] - 0.095, yr + 0.155, lev[bit] + 0.095, yr + 0.345)
        s.rect("metal4", -lev[bit] - 0.15, yr + 0.1, lev[bit] + 0.15, yr + 0.4)
    s.rect("metal2", voff_x, 0.0, voff_x + 0.3, level_y[2] + 2.5)

    # bank rows, dummies at both ends
    order = [None] + [2] * TUNE["units"][2] + [1] * TUNE["units"][1] + [0] * TUNE["units"][0] + [None]
    bank_y = level_y[2] + 3.4 + 0.6
    rows = []
    for index, bit in enumerate(order):
        yc = snap(bank_y + (index + 0.5) * pitch)
        rows.append(yc)
        switch = Switch(s, TUNE["unit_switch"], 0.0, snap(yc - wf / 2))
        switch.join_even(s)
        ybar = switch.bar[0]
        stack_y = (ybar, switch.ym + 0.35)
        s.rect("metal1", -(xg - 0.8), ybar, switch.even[-1][1], ybar + 0.2)
        s.rect("metal2", switch.odd[-1][1], switch.ym - 0.15, xg - 1.0, switch.ym + 0.15)
        if bit is None:
            s.rect("metal2", switch.gx - 0.2, switch.ym - 0.15, switch.gx + 0.2, switch.gate[1])
        else:
            x = bits[bit]
            s.rect("metal2", min(switch.gx, x) - 0.2, switch.gate[0], max(switch.gx, x) + 0.2, switch.gate[1])
            s.rect("via2", x - 0.095, switch.gate[0] + 0.105, x + 0.095, switch.gate[0] + 0.295)
        for sign in (-1, 1):
            place(sign, "cmim", unit_cap, pya.Trans(um(xg), um(yc - cl / 2)))
            rect(sign, "metal5", xg - 1.3, stack_y[0], xg - 0.6, stack_y[1])
            stack(sign, "metal1", "metal5", xg - 1.3, stack_y[0], xg - 0.8, stack_y[1])
            rect(sign, "metal1", xg - 1.3, ybar, xr - 0.13, ybar + 0.2)
            place(sign, "rhigh", pull, pya.Trans(3, False, um(xr), um(ybar - 0.02 + pull_width)))
            place(sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(xg + cw / 2 - 0.5), um(ybar + 0.4)))
            far = xr + pull_length
            rect(sign, "via1", far + 0.185, ybar + 0.135, far + 0.375, ybar + 0.325)
            if bit is None:
                rect(sign, "metal2", xg - 1.3, ybar + 0.08, far + 0.43, ybar + 0.38)
                rect(sign, "metal1", xg + cw / 2 - 0.4, ybar, xg + cw / 2 + 0.4, ybar + 0.6)
                rect(sign, "topmetal1", xg - 1.8, yc - 0.82, xg + cw + 0.05, yc + 0.82)
                rect(sign, "topmetal1", xg - 0.05, yc - cl / 2 - 0.05, xg + cw + 0.05, yc + cl / 2 + 0.05)
                rect(sign, "topvia1", xg - 1.2, yc - 0.21, xg - 0.78, yc + 0.21)
                s.rect("metal1", 1.2, ybar, xg - 1.3, ybar + 0.3)
                s.rect("metal2", -(xg - 1.3), ybar + 0.08, -1.3, ybar + 0.38)
            else:
                rect(sign, "metal2", far + 0.13, ybar + 0.08, lev[bit] + 0.15, ybar + 0.38)
                rect(sign, "via2", lev[bit] - 0.095, ybar + 0.135, lev[bit] + 0.095, ybar + 0.325)

    # bit lines and level buses
    for bit in range(3):
        ys = [y for y, b in zip(rows, order) if b == bit]
        s.rect("metal3", bits[bit] - 0.15, 0.0, bits[bit] + 0.15, ys[-1] + pitch / 2)
        for sign in (-1, 1):
            rect(sign, "metal3", lev[bit] - 0.15, level_y[bit] + 0.3, lev[bit] + 0.15, ys[-1])

    # ground trunks to the dummy units
    s.rect("metal1", 1.2, 0.0, 1.6, rows[-1])
    s.rect("metal2", -1.7, bank_y - 0.6, -1.3, rows[-1])
    s.rect("metal3", -1.7, 0.0, -1.3, bank_y)
    s.vias("metal2", -1.7, bank_y - 0.6, -1.3, bank_y)
    s.stack("metal1", "metal3", -1.7, 0.0, -1.3, 1.0)

    # The base bus is the TopMetal1 strip over the real units' top plates alone, so it never
    # crosses a switch node. It hops over the top dummy on TopMetal2 into the coupling cap.
    real = [y for y, b in zip(rows, order) if b is not None]
    couple_y = snap(rows[-1] + 2.6)
    height = couple_y + couple["l"] + 0.6
    bus = (xg - 0.05, xg + cw + 0.05)
    # varactor column beside the coupling cap, top aligned with it
    vx = snap(xg + couple["w"] + 0.6 + 3.35)
    vend = vx + span
    # The tuning line keeps 1.5 um from the ends of the anode bars, because its side coupling
    # to them sits in parallel with the junctions and does not tune.
    vbus = (vend + 2.5, vend + 3.3)
    tie = vbus[1] + 1.6
    column = snap(height - 7.11 * (var_count + 2))
    device_y = [snap(column + 3.33 + index * 7.11) for index in range(var_count + 2)]
    link = device_y[var_count]
    for sign in (-1, 1):
        rect(sign, "topmetal1", bus[0], real[0] - cl / 2 - 0.05, bus[1], real[-1] + cl / 2 + 0.05)
        rect(sign, "topmetal2", xg - 0.1, real[-1] - 1.0, xg + 2.1, couple_y + 2.0)
        vias(sign, "topmetal1", bus[0], real[-1] - 0.95, bus[1], real[-1] + 0.95)
        # the pcell insets its top plate by a size-dependent amount, so the landings are drawn here
        rect(sign, "topmetal1", xg + 0.03, couple_y + 0.03, xg + 2.03, couple_y + 2.0)
        vias(sign, "topmetal1", xg + 0.03, couple_y + 0.03, xg + 2.03, couple_y + 2.0)

    # coupling cap, base port pad
        place(sign, "cmim", couple, pya.Trans(um(xg), um(couple_y)))
        rect(sign, "topmetal2", xg + 0.03, height - 4.0, xg + 8.0, height)
        rect(sign, "topmetal1", xg + 0.03, height - 4.0, xg + 8.0, couple_y + couple["l"] - 0.03)
        vias(sign, "topmetal1", xg + 0.03, height - 4.0, xg + 8.0, couple_y + couple["l"] - 0.03)

    # anode: the cap's bottom plate reaches the column on metal5, the bus runs down over
    # the varactors' inner ends and drops to each one on a short via stack
        rect(sign, "metal5", xg + couple["w"], link - 1.26, vx + 0.6, link - 0.1)
        rect(sign, "metal5", vx - 0.6, device_y[1] - 1.26, vx + 0.6, link - 0.1)

    # varactor column, dummies at both ends
        for index, oy in enumerate(device_y):
            place(sign, "npn13G2", {"Nx": var_nx}, pya.Trans(um(vx), um(oy)))
            dummy = index in (0, var_count + 1)
            rect(sign, "metal2", vx - 0.975, oy - 1.26, vend + 0.975, oy + (1.46 if dummy else 0.77))
            vias(sign, "metal1", vx - 0.975, oy - 1.26, vend + 0.975, oy - 1.02)
            if dummy:
                vias(sign, "metal1", vx - 0.925, oy + 1.02, vend + 0.925, oy + 1.46)
                rect(sign, "metal1", vend + 0.925, oy + 1.02, tie + 1.0, oy + 1.46)
                place(sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(tie), um(oy + 0.74)))
                stack(sign, "metal1", "metal3", tie + 0.08, oy + 0.82, tie + 0.92, oy + 1.66)
            else:
                stack(sign, "metal2", "metal5", vx - 0.6, oy - 1.26, vx + 0.6, oy - 0.1)
                rect(sign, "metal1", vend + 0.925, oy + 1.02, vbus[1], oy + 1.46)
                vias(sign, "metal1", vbus[0], oy + 1.02, vbus[1], oy + 1.46)
        rect(sign, "metal2", vbus[0], 0.0, vbus[1], device_y[var_count] + 1.46)
        rect(sign, "metal3", tie + 0.2, device_y[0] + 0.82, tie + 0.8, device_y[-1] + 1.66)
        rect(sign, "metal1", tie + 0.1, 0.0, tie + 0.9, device_y[0] + 0.82)
        stack(sign, "metal2", "metal4", vbus[0], 0.0, vbus[1], 1.0)

    # anode bias from a metal5 tab under the cap's corner, its far end down to vtunen
        xb = xg + couple["w"] - 1.6
        tab = couple_y - 2.0
        rect(sign, "metal5", xb - 0.2, tab, xb + 0.9, couple_y)
        stack(sign, "metal1", "metal5", xb - 0.2, tab, xb + 0.9, tab + 1.2)
        bias_l = TUNE["anode_bias"]["l"]
        yb = snap(tab - 0.9 - bias_l)
        place(sign, "rppd", TUNE["anode_bias"], pya.Trans(um(xb), um(yb)))
        rect(sign, "metal1", xb, yb + bias_l + 0.15, xb + 0.5, tab + 0.2)
        stack(sign, "metal1", "metal2", xb - 0.1, yb - 1.4, xb + 0.6, yb - 0.15)
        rect(sign, "metal2", xb - 0.1, 1.6, xb + 0.6, yb - 0.15)
        stack(sign, "metal2", "metal4", xb - 0.1, 1.6, xb + 0.6, 2.6)

    # ground, tuning lines and substrate ties
    s.rect("metal1", -(tie + 0.9), 0.0, tie + 0.9, 1.0)
    for x in (3.0, 12.0 - 1.0):
        for sign in (-1, 1):
            place(sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(x), 0))
    s.rect("metal4", -vbus[1], 0.0, vbus[1], 1.0)
    s.rect("metal4", -(xb + 0.6), 1.6, xb + 0.6, 2.6)

    # ports
    s.pin("metal1", "gnd", -2.0, 0.0, -1.2, 1.0)
    s.pin("metal4", "vtunep", -2.0, 0.0, 2.0, 1.0)
    s.pin("metal4", "vtunen", -2.0, 1.6, 2.0, 2.6)
    s.pin("metal2", "voff", voff_x, 0.0, voff_x + 0.3, 1.0)
    for bit in range(3):
        s.pin("metal3", f"band{bit}", bits[bit] - 0.15, 0.0, bits[bit] + 0.15, 1.0)
    s.pin("topmetal2", "basep", -(xg + 8.0), height - 2.0, -(xg + 0.03), height)
    s.pin("topmetal2", "basen", xg + 0.03, height - 2.0, xg + 8.0, height)
    return top


def write(layout, cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, cell.name + ".gds"), options)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} um x {box.height():.2f} um")


# core on top of the tune, base ports meeting, for the picture only
def picture(layout, core, tune, path):
    both = layout.create_cell("lobar_core_tune")
    both.insert(pya.CellInstArray(tune.cell_index(), pya.Trans()))
    both.insert(pya.CellInstArray(core.cell_index(), pya.Trans(0, tune.bbox().top)))
    view = pya.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(both.name).cell_index(), index)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 640, 640)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
core = draw_core(layout)
tune = draw_tune(layout)
for cell in (core, tune):
    write(layout, cell)
if PNG:
    picture(layout, core, tune, PNG)
