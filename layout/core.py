from sheet import Drawn, Sheet, halves

# device sizes, as in circuits/lobar_core.spice
CORE = {
    "q": {"Nx": 10},
    "c1": {"w": 9.0, "l": 9.0},
    "ce": {"w": 13.0, "l": 13.0},
    "re": {"w": 4.0, "l": 40.0},
}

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
    return Drawn(top)
