from lobar.grover import Piece
from sheet import Drawn, Sheet, halves

# device sizes, as in circuits/lobar_var.spice
VAR = {
    "varactor": {"Nx": 10},
    "count": 6,
    "couple": {"w": 27.5, "l": 5.5},
    "bias": {"w": 0.5, "l": 4.5},
}


# one row per varactor, p half at x < 0: the junction under its own coupling plate, the
# collector turned up into a cathode band that runs in to the axis strap
def draw_var(layout):
    top = layout.create_cell("lobar_var")
    half = layout.create_cell("lobar_var_half")
    s = Sheet(layout, half)

    nx = VAR["varactor"]["Nx"]
    count = VAR["count"]
    cw, cl = VAR["couple"]["w"], VAR["couple"]["l"]
    bias_l = VAR["bias"]["l"]
    span = 1.85 * (nx - 1)
    pitch = 7.11

    # the device's outline ends 3.35 um past its last finger, so p and n outlines meet on the axis
    vx = -(span + 3.35)
    anode = (vx - 0.975, vx + span + 0.975)
    collector = (vx - 0.925, vx + span + 0.925)
    bottom = 4.0
    rows = [bottom + 3.33 + (count - 1 - k) * pitch for k in range(count)]
    band = (1.5, 4.5)
    height = rows[0] + band[1] + 0.2
    # plates and base planes kept 3.6 and 4 um apart across the axis, which takes the p to n
    # coupling of anodes from 5.5 to 1.2 fF and of bases from 4.3 to 2.7 fF in extraction
    mim = (-1.8 - cw, -1.8)
    # plates centred on the device outline, which runs from 3.33 um below the origin to 3.78 above
    lift = 0.225
    plane = (mim[0] + 0.5, -2.0)
    strap = -1.6
    xr = mim[0] - 2.2
    # the resistor's top contact, 0.28 um past its body, lands under the lowest anode strip
    yr = rows[-1] - 0.25 - (bias_l + 0.28)

    for oy in rows:
        s.device("npn13G2", {"Nx": nx}, vx, oy)
        my = oy + lift - cl / 2
        s.device("cmim", {"w": cw, "l": cl}, mim[0], my)

        # anode: base bar and emitter strip up to the plate's metal5
        s.rect("metal2", anode[0], oy - 1.26, anode[1], oy + 0.77)
        s.vias("metal1", anode[0], oy - 1.26, anode[1], oy - 1.02)
        s.stack("metal2", "metal5", anode[0], oy - 1.0, anode[1], oy + 0.5)

        # cathode: collector bar widened into a metal1 and metal2 band in to the axis
        s.rect("metal1", collector[0], oy + 1.02, 0.0, oy + band[1])
        s.rect("metal2", collector[0], oy + band[0], 0.0, oy + band[1])
        s.vias("metal1", collector[0], oy + band[0], collector[1], oy + band[1])

        # top plate landing under the base plane
        s.rect("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)
        s.vias("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)

    # anode plates joined outboard of the cathode bands
    s.rect("metal5", mim[0] - 0.6, rows[-1] + lift - cl / 2, anode[0] - 0.3, rows[0] + lift + cl / 2)

    # axis strap and base plane
    s.rect("metal2", strap, rows[-1] + band[0], 0.0, rows[0] + band[1])
    s.rect("topmetal2", plane[0], rows[-1] + lift - cl / 2, plane[1], height)

    # anode bias from the lowest row's anode strip, down to the vtunen line
    s.rect("metal2", xr - 0.1, rows[-1] - 1.26, anode[0], rows[-1] + 0.77)
    s.device("rppd", VAR["bias"], xr, yr)
    s.vias("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.rect("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.stack("metal1", "metal3", xr - 0.1, yr - 0.5, xr + 0.6, yr - 0.06)
    s.rect("metal3", xr - 0.1, yr - 0.5, 0.0, yr - 0.06)

    # thin vtunep line, ground bar and substrate ties
    s.rect("metal2", -0.25, 0.0, 0.0, rows[-1] + band[0] + 0.5)
    s.rect("metal1", xr - 0.6, 0.0, 0.0, 1.0)
    for x in (-3.0, -12.0, -21.0, xr - 0.5):
        s.device("ptap1", {"w": 1.0, "l": 1.0}, x, 0.0)

    halves(layout, top, half)
    s = Sheet(layout, top)
    s.pin("metal1", "gnd", -2.0, 0.0, 2.0, 1.0)
    s.pin("metal2", "vtunep", -0.25, 0.0, 0.25, 1.0)
    s.pin("metal3", "vtunen", -1.0, yr - 0.5, 1.0, yr - 0.06)
    for sign, side in ((-1, "p"), (1, "n")):
        s.pin("topmetal2", "base" + side, sign * 8.0, height - 2.0, sign * 2.0, height)

    drawn = Drawn(top)

    # Tank current per row, p half: down the base plane from the port, out along the row in the
    # top plate, down through the plate into the junction under it, and in along the cathode band
    # to the axis. The plate is crossed straight down, not from edge to edge, so it adds no plate
    # term. Via stacks and the junction itself are not counted.
    port = -5.0
    paths = []
    for k, oy in enumerate(rows):
        yc = oy + lift
        pieces = [
            Piece("topmetal2", port, height, port, yc, plane[1] - plane[0], tapped=True),
            Piece("topmetal1", mim[1], yc, mim[0], yc, cl, tapped=True),
            Piece("metal2", collector[0], oy + sum(band) / 2, 0.0, oy + sum(band) / 2, band[1] - band[0],
                  tapped=True),
        ]
        paths.append(drawn.path(f"base_to_pair{k + 1}", pieces))

    # the pairs are in parallel, so the port carries the mean of their paths
    drawn.strap("var_base", sum(l for l, _ in paths) / count, sum(r for _, r in paths) / count)
    return drawn
