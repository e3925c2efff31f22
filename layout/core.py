from sheet import Drawn, Piece, Sheet, halves

# device sizes, as in circuits/lobar_core.spice
CORE = {
    "q": {"Nx": 10},
    "c1": {"w": 4.5, "l": 17.95},
    "ce": {"w": 8.0, "l": 21.1},
    "re": {"w": 4.0, "l": 40.0},
}

# kit spacings the floorplan is packed to
METAL_SPACE = 0.23
TOPMETAL1_SPACE = 1.64
TOPMETAL2_SPACE = 2.0
METAL5_WIDE_SPACE = 0.6
MIM_ENCLOSURE = 0.6
TOPVIA1_ROW = 1.26
TOPVIA2_ROW = 1.9

# the cmim pcell draws its topmetal1 plate inside the mim by these insets
TOP_PLATE_INSET_X = 0.22
TOP_PLATE_INSET_Y = 0.47


def mirrored(pieces):
    return [Piece(p.layer, -p.x1, p.y1, -p.x2, p.y2, p.width, p.tapped) for p in pieces]


# n half at x > 0: the hbt turned so that its strips run up the cell, collector
# bar towards the axis and base bar outboard; c_e sits on the hbt with the
# emitter strip along its inner edge, so both of its plates are fed from the
# side facing the axis, and c1 sits outboard of c_e the same way
def draw_core(layout):
    top = layout.create_cell("lobar_core")
    half = layout.create_cell("lobar_core_half")
    s = Sheet(layout, half)

    nx = CORE["q"]["Nx"]
    c1w, c1l = CORE["c1"]["w"], CORE["c1"]["l"]
    cew, cel = CORE["ce"]["w"], CORE["ce"]["l"]
    rew, rel = CORE["re"]["w"], CORE["re"]["l"]
    span = 1.85 * (nx - 1)

    # hbt bars as the pcell draws them, turned by 90 degrees
    qx, qy = 4.0, 6.0
    strip_left, strip_right = qx - 0.77, qx + 0.785
    strip_low, strip_high = qy - 0.925, qy + span + 0.925
    col_bar_left, col_bar_right = qx - 1.46, qx - 1.02
    base_bar_left = qx + 1.02
    bar_low, bar_high = qy - 0.975, qy + span + 0.975
    strip_mid = (strip_low + strip_high) / 2

    # c_e on the hbt, its bottom plate the emitter sheet starting at the strip
    cex = strip_left + MIM_ENCLOSURE
    cey = strip_mid - cel / 2
    ce_top_right = cex + cew - TOP_PLATE_INSET_X
    sheet_low, sheet_high = cey - MIM_ENCLOSURE, cey + cel + MIM_ENCLOSURE

    # emitter sheet runs on past c_e to a topvia1 row under c1's top plate
    emit_top_left = ce_top_right + TOPMETAL1_SPACE
    via_row_right = emit_top_left + TOPVIA1_ROW + 0.04
    c1x = via_row_right + METAL5_WIDE_SPACE + MIM_ENCLOSURE
    c1y = strip_mid - c1l / 2
    c1_right = c1x + c1w
    outer = c1_right + MIM_ENCLOSURE

    # ports along the bottom edge
    band_high = 2.0
    col_left = METAL_SPACE / 2 + 0.2
    col_thick_right = strip_left - METAL5_WIDE_SPACE
    col_top_left = TOPMETAL1_SPACE / 2
    base_plate_left = strip_right + METAL5_WIDE_SPACE

    s.device("npn13G2", {"Nx": nx}, qx, qy, rotation=1)
    s.device("cmim", {"w": cew, "l": cel}, cex, cey)
    s.device("cmim", {"w": c1w, "l": c1l}, c1x, c1y)

    # emitter strip up to metal5, the sheet under c_e and on to the via row
    for metal in ("metal3", "metal4"):
        s.rect(metal, strip_left, strip_low, strip_right, strip_high)
    for metal in ("metal2", "metal3", "metal4"):
        s.vias(metal, strip_left, strip_low, strip_right, strip_high)
    s.rect("metal5", strip_left, sheet_low, via_row_right, sheet_high)
    s.vias("metal5", emit_top_left, c1y + TOP_PLATE_INSET_Y, via_row_right, c1y + c1l - TOP_PLATE_INSET_Y)
    s.rect("topmetal1", emit_top_left, c1y + TOP_PLATE_INSET_Y, c1x + 1.0, c1y + c1l - TOP_PLATE_INSET_Y)

    # emitter port: the sheet drops to the bottom edge over the strip
    s.rect("metal5", strip_left, 0.0, strip_right, sheet_low)

    # return plate: c_e's top plate widened towards the axis
    s.rect("topmetal1", col_top_left, cey + TOP_PLATE_INSET_Y, cex + 1.0, cey + cel - TOP_PLATE_INSET_Y)

    # collector: bar widened towards the axis on metal1 to metal4, down to the bottom edge
    s.rect("metal1", col_left, bar_low, col_bar_right, bar_high)
    s.rect("metal1", col_left, 0.0, col_bar_left, bar_low)
    s.stack("metal1", "metal4", col_left, 0.0, col_bar_right - 0.02, bar_high)
    s.stack("metal4", "metal5", col_left, 0.0, col_thick_right, band_high)
    s.rect("topmetal1", col_top_left, 0.0, col_thick_right, band_high)
    s.vias("metal5", col_top_left, 0.0, col_thick_right, band_high)

    # base: bar widened outboard under c_e and c1 on metal1 to metal4, c1's bottom plate on via4
    s.rect("metal1", base_bar_left, 0.0, outer, bar_high)
    s.stack("metal1", "metal4", base_plate_left, 0.0, outer, max(bar_high, c1y + c1l + MIM_ENCLOSURE))
    s.vias("metal4", c1x - MIM_ENCLOSURE, c1y - MIM_ENCLOSURE, outer, c1y + c1l + MIM_ENCLOSURE)
    s.stack("metal4", "topmetal2", base_plate_left, 0.0, outer, band_high)

    # emitter resistor along the top, ground end at the axis, rep end outboard
    rex = 6.6
    # clear of the hbt's psd by the extblock space
    rey = max(sheet_high, qy + span + 3.35) + 0.6 + 4.18
    s.device("rsil", {"w": rew, "l": rel}, rex, rey, rotation=3)
    contact_low, contact_high = rey - 3.98, rey - 0.02
    s.rect("metal1", 0.0, contact_low, rex - 0.07, contact_high)
    rep_left, rep_right = rex + rel + 0.07, rex + rel + 2.2
    s.stack("metal1", "topmetal2", rep_left, contact_low, rep_right, contact_high)

    halves(layout, top, half)
    s = Sheet(layout, top)
    s.device("ptap1", {"w": 1.0, "l": 1.0}, -0.5, (contact_low + contact_high) / 2 - 0.5)
    s.pin("metal1", "gnd", -1.0, contact_low, 1.0, contact_high)
    ret_right = cex + TOP_PLATE_INSET_X
    for sign, side in ((-1, "p"), (1, "n")):
        def pin(metal, net, x1, y1, x2, y2):
            s.pin(metal, net, sign * x1, y1, sign * x2, y2)
        pin("topmetal2", "base" + side, base_plate_left, 0.0, outer, band_high)
        pin("topmetal1", "col" + side, col_top_left, 0.0, col_thick_right, band_high)
        pin("metal5", "emit" + side, strip_left, 0.0, strip_right, 1.0)
        pin("topmetal1", "ret" + side, col_top_left, cey + TOP_PLATE_INSET_Y, ret_right,
            cey + cel - TOP_PLATE_INSET_Y)
        pin("topmetal2", "re" + side, rep_left, contact_low, rep_right, contact_high)

    # tank current paths of the p half, vias not counted
    drawn = Drawn(top)
    band_mid = band_high / 2
    base_mid = (base_plate_left + outer) / 2
    col_mid = (col_left + col_bar_right) / 2
    col_drop = (col_top_left + col_thick_right) / 2
    c1_mid = c1y + c1l / 2
    via_row_mid = (emit_top_left + via_row_right) / 2
    ret_mid = (col_top_left + ret_right) / 2
    paths = {
        # topmetal2 port up the band, the plate up the hbt's base bar
        "base_to_hbt": ([
            Piece("topmetal2", base_mid, band_mid, base_mid, band_high, outer - base_plate_left),
            Piece("metal3", base_mid, band_high, base_mid, bar_low, outer - base_plate_left),
            Piece("metal4", base_mid, bar_low, base_mid, bar_high, outer - base_plate_left, tapped=True),
        ], "core_base"),
        # collector plate down the hbt to the band, topmetal1 to the port
        "collector_to_port": ([
            Piece("metal4", col_mid, bar_high, col_mid, bar_low, col_bar_right - col_left, tapped=True),
            Piece("metal3", col_mid, bar_low, col_mid, band_high, col_bar_right - col_left),
            Piece("topmetal1", col_drop, band_high, col_drop, band_mid, col_thick_right - col_top_left),
        ], "core_col"),
        # emitter sheet down the strip to its tab at the bottom edge
        "emitter_to_port": ([
            Piece("metal5", strip_left + cew / 2, sheet_high, strip_left + cew / 2, sheet_low,
                  via_row_right - strip_left, tapped=True),
            Piece("metal5", qx, sheet_low, qx, band_mid, strip_right - strip_left),
        ], "core_emit"),
        # base plate out under c1's bottom plate, c1's top plate and the emitter sheet back
        "c1_loop": ([
            Piece("metal3", base_plate_left, c1_mid, c1x, c1_mid, c1l),
            Piece("metal4", c1x, c1_mid, c1_right, c1_mid, c1l + 2 * MIM_ENCLOSURE, tapped=True),
            Piece("topmetal1", c1_right, c1_mid, via_row_mid, c1_mid, c1l - 2 * TOP_PLATE_INSET_Y),
            Piece("metal5", via_row_mid, c1_mid, qx, c1_mid, c1l),
        ], None),
        # emitter sheet out under c_e, its top plate back to the return port
        "ce": ([
            Piece("metal5", qx, strip_mid, cex + cew, strip_mid, cel + 2 * MIM_ENCLOSURE, tapped=True),
            Piece("topmetal1", ce_top_right, strip_mid, ret_mid, strip_mid, cel - 2 * TOP_PLATE_INSET_Y),
        ], "ce"),
    }
    for name, (pieces, strap) in paths.items():
        inductance, resistance = drawn.path(name, mirrored(pieces), strap)
        if strap:
            drawn.strap(strap, inductance, resistance)
    return drawn
