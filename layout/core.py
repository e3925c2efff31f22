from sheet import Drawn, Piece, Sheet, halves

# device sizes, as in circuits/lobar_core.spice
CORE = {
    "q": {"Nx": 10},
    "c1": {"w": 9.0, "l": 9.0},
    "ce": {"w": 13.0, "l": 13.0},
    "re": {"w": 4.0, "l": 40.0},
}

# kit spacings the floorplan is packed to
TOPMETAL1_SPACE = 1.64
TOPMETAL2_SPACE = 2.0
METAL5_WIDE_SPACE = 0.6
MIM_ENCLOSURE = 0.6
TOPVIA1_ROW = 1.26
TOPVIA2_ROW = 1.9


def mirrored(pieces):
    return [Piece(p.layer, -p.x1, p.y1, -p.x2, p.y2, p.width, p.tapped) for p in pieces]


# n half at x > 0: the hbt along the bottom with its base band under it, c1 on
# the hbt at the axis, c_e above c1 at the axis, the collector dropping on
# topmetal2 to the bottom edge beside the base port
def draw_core(layout):
    top = layout.create_cell("lobar_core")
    half = layout.create_cell("lobar_core_half")
    s = Sheet(layout, half)

    nx = CORE["q"]["Nx"]
    c1w, c1l = CORE["c1"]["w"], CORE["c1"]["l"]
    cew, cel = CORE["ce"]["w"], CORE["ce"]["l"]
    rew, rel = CORE["re"]["w"], CORE["re"]["l"]
    span = 1.85 * (nx - 1)

    # hbt bars as the pcell draws them
    qx, qy = 3.85, 5.0
    bar_right = qx + span + 0.975
    strip_left, strip_right = qx - 0.925, qx + span + 0.925
    strip_low, strip_high = qy - 0.785, qy + 0.77
    base_bar_high = qy - 1.02
    col_low = qy + 1.02

    # c1 on the hbt, its lower edge on the emitter strip, top plate fed from the base band
    c1x, c1y = 0.9, qy - 0.25
    c1_top_left, c1_top_right = c1x + 0.09, c1x + c1w - 0.09
    c1_plate_left, c1_plate_right = c1x - MIM_ENCLOSURE, c1x + c1w + MIM_ENCLOSURE
    band_left = TOPMETAL2_SPACE / 2
    band_high = c1y - MIM_ENCLOSURE - METAL5_WIDE_SPACE

    # emitter climbs past c1's top plate to topmetal1 under c_e's lower edge
    feed_low = c1y + c1l - 0.09 + TOPMETAL1_SPACE + 0.06
    feed_high = feed_low + TOPVIA1_ROW + 0.04
    feed_right = c1x + c1w
    cex = TOPMETAL1_SPACE / 2 - 0.1
    cey = feed_high + METAL5_WIDE_SPACE + 0.04 + MIM_ENCLOSURE
    ce_plate_low, ce_plate_high = cey - MIM_ENCLOSURE, cey + cel + MIM_ENCLOSURE

    # collector stack outboard of c1, topmetal2 down to the bottom edge
    col_left = c1_plate_right + METAL5_WIDE_SPACE
    col_thick_left = c1_top_right + TOPMETAL2_SPACE + 0.05
    col_m5_low = strip_high + METAL5_WIDE_SPACE
    col_high = c1y + c1l - 1.25

    s.device("npn13G2", {"Nx": nx}, qx, qy)
    s.device("cmim", {"w": c1w, "l": c1l}, c1x, c1y)
    s.device("cmim", {"w": cew, "l": cel}, cex, cey)

    # base band under the hbt, thick metal only as far as c1
    s.rect("metal1", band_left, 0.0, bar_right, base_bar_high)
    s.stack("metal1", "metal5", band_left, 0.0, bar_right, band_high)
    s.rect("topmetal1", band_left, 0.0, c1_top_right, band_high)
    s.rect("topmetal2", band_left, 0.0, c1_top_right, band_high)
    s.vias("metal5", band_left, 0.0, c1_top_right, band_high)
    s.vias("topmetal1", band_left, 0.0, c1_top_right, band_high)
    # the pcell pulls its top plate in from the mim edge, so the strap overlaps it inside the mim
    s.rect("topmetal1", c1_top_left, 0.0, c1_top_right, c1y + 1.0)

    # emitter strip to metal5, which is c1's bottom plate, on up to c_e's feed
    emit_stack = (strip_left, strip_low, strip_right, strip_high)
    for metal in ("metal3", "metal4", "metal5"):
        s.rect(metal, *emit_stack)
    for metal in ("metal2", "metal3", "metal4"):
        s.vias(metal, *emit_stack)
    s.rect("metal5", c1_plate_left, c1y + c1l, c1_plate_right, feed_high)
    s.vias("metal5", band_left, feed_low, feed_right, feed_high)
    s.rect("topmetal1", band_left, feed_low, feed_right, cey + 1.0)

    # collector: bar widened, metal2 and metal3 under c1, full stack outboard
    s.rect("metal1", strip_left, col_low, strip_right, col_m5_low + 0.5)
    s.vias("metal1", strip_left, col_low + 0.08, strip_right, col_m5_low + 0.5)
    for metal in ("metal2", "metal3"):
        s.rect(metal, strip_left, col_low + 0.08, strip_right, col_high)
    s.vias("metal2", strip_left, col_low + 0.08, strip_right, col_high)
    s.rect("metal4", col_left, col_low + 0.08, strip_right, col_high)
    s.vias("metal3", col_left, col_low + 0.08, strip_right, col_high)
    s.rect("metal5", col_left, col_m5_low, strip_right, col_high)
    s.vias("metal4", col_left, col_m5_low, strip_right, col_high)
    s.rect("topmetal1", col_thick_left, col_m5_low, strip_right, col_high)
    s.vias("metal5", col_thick_left, col_m5_low, strip_right, col_high)
    s.rect("topmetal2", col_thick_left, 0.0, strip_right, col_high)
    s.vias("topmetal1", col_thick_left, col_m5_low, strip_right, col_high)

    # emitter port: the strip's far end down to the bottom edge on metal5
    emit_left = bar_right + METAL5_WIDE_SPACE
    emit_right = emit_left + 2.0
    s.rect("metal5", strip_right - 0.5, strip_low, emit_right, strip_high)
    s.rect("metal5", emit_left, 0.0, emit_right, strip_high)

    # c_e's bottom plate runs on to the axis, where the mirror joins it
    s.rect("metal5", 0.0, ce_plate_low, cex, ce_plate_high)

    # emitter resistor along the top, ground end at the axis, rep end outboard
    rex = 6.6
    rey = ce_plate_high + 0.25 + 4.18
    s.device("rsil", {"w": rew, "l": rel}, rex, rey, rotation=3)
    contact_low, contact_high = rey - 3.98, rey - 0.02
    height = rey + 0.18 + 0.6
    s.rect("metal1", 0.0, contact_low, rex - 0.07, contact_high)
    rep_left, rep_right = rex + rel + 0.07, rex + rel + 2.2
    s.stack("metal1", "topmetal2", rep_left, contact_low, rep_right, contact_high)

    # return strap from c_e up the axis to the top edge
    ret_right = rex - 1.1
    s.rect("metal5", 0.0, ce_plate_high - 0.1, ret_right, height)

    halves(layout, top, half)
    s = Sheet(layout, top)
    s.device("ptap1", {"w": 1.0, "l": 1.0}, -0.5, (contact_low + contact_high) / 2 - 0.5)
    s.pin("metal1", "gnd", -1.0, contact_low, 1.0, contact_high)
    s.pin("metal5", "ret", -ret_right, height - 1.0, ret_right, height)
    for sign, side in ((-1, "p"), (1, "n")):
        def pin(metal, net, x1, y1, x2, y2):
            s.pin(metal, net, sign * x1, y1, sign * x2, y2)
        pin("topmetal2", "base" + side, band_left, 0.0, band_left + 3.0, 2.0)
        pin("topmetal2", "col" + side, col_thick_left, 0.0, strip_right, 2.0)
        pin("metal5", "emit" + side, emit_left, 0.0, emit_right, 1.0)
        pin("topmetal2", "re" + side, rep_left, contact_low, rep_right, contact_high)

    # tank current paths of the p half, vias not counted
    drawn = Drawn(top)
    band_mid = band_high / 2
    c1_mid = c1x + c1w / 2
    ce_mid = cex + cew / 2
    feed_mid = (band_left + feed_right) / 2
    port_mid = band_left + 1.5
    col_mid = (col_low + col_high) / 2
    col_drop = (col_thick_left + strip_right) / 2
    emit_drop = (emit_left + emit_right) / 2
    paths = {
        # the band's thick metal stops at c1, so the whole run is counted on metal5
        "base_to_hbt": [
            Piece("metal5", port_mid, band_mid, qx + span, band_mid, band_high, tapped=True),
        ],
        # base band up into c1's top plate, bottom plate back to the emitter strip
        "c1_loop": [
            Piece("topmetal1", c1_mid, band_high, c1_mid, c1y + c1l, c1w - 0.18, tapped=True),
            Piece("metal5", c1_mid, c1y + c1l, c1_mid, qy, c1w + 2 * MIM_ENCLOSURE, tapped=True),
        ],
        # emitter up through c1's bottom plate to the feed, c_e's plates, on to the axis
        "emitter_to_ce_strap": [
            Piece("metal5", c1_mid, qy, c1_mid, (feed_low + feed_high) / 2, c1w + 2 * MIM_ENCLOSURE),
            Piece("topmetal1", feed_mid, feed_low, feed_mid, cey, feed_right - band_left),
            Piece("topmetal1", ce_mid, cey, ce_mid, cey + cel, cew - 0.4, tapped=True),
            Piece("metal5", cex + cew, cey + cel / 2, 0.0, cey + cel / 2, cel + 2 * MIM_ENCLOSURE,
                  tapped=True),
        ],
        # fingers under c1 out to the stack, topmetal2 down to the port
        "collector_to_port": [
            Piece("metal3", qx, col_mid, col_left, col_mid, col_high - col_low, tapped=True),
            Piece("topmetal2", col_drop, (col_m5_low + col_high) / 2, col_drop, 1.0,
                  strip_right - col_thick_left),
        ],
        # c1's plate along the strip to its far end, down to the port
        "emitter_to_port": [
            Piece("metal5", c1_plate_right, qy, emit_drop, qy, strip_high - strip_low),
            Piece("metal5", emit_drop, qy, emit_drop, 0.5, emit_right - emit_left),
        ],
        # in common mode c_e is crossed, fed at its lower edge and drained at its upper edge
        "ce_plate_common": [
            Piece("mim", ce_mid, cey, ce_mid, cey + cel, cew),
        ],
        # both sides in common mode, the strap from c_e's plates up to the port
        "ce_return": [
            Piece("metal5", 0.0, ce_plate_high, 0.0, height - 0.5, 2 * ret_right),
        ],
    }
    values = {name: drawn.path(name, pieces if name == "ce_return" else mirrored(pieces))
              for name, pieces in paths.items()}
    for strap, name in (("core_base", "base_to_hbt"), ("core_col", "collector_to_port"),
                        ("core_emit", "emitter_to_port")):
        drawn.strap(strap, *values[name])
    # ret carries only common mode, so the two plates' crossings, in parallel, are lumped there too
    plate_ph, plate_ohm = values["ce_plate_common"]
    strap_ph, strap_ohm = values["ce_return"]
    drawn.strap("ce_return", strap_ph + plate_ph / 2, strap_ohm + plate_ohm / 2)
    return drawn
