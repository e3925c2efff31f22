from lobar.grover import Piece
from sheet import Drawn, Sheet, halves

# device sizes, as in circuits/lobar_var.spice
VAR = {
    "varactor": {"Nx": 10},
    "count": 6,
    "couple": {"w": 37.0, "l": 24.5},
    "bias": {"w": 0.5, "l": 4.5},
    "hold": {"Nx": 1},
    "hold_base": {"w": 0.5, "l": 1.8},
}


# p half at x < 0: the junctions stand in columns with their collectors towards the axis, under
# one coupling plate. The cathodes leave each column on its metal1 collector band at both ends
# and run in to the axis on two end bars under the plate's edges, so no cathode metal crosses an
# anode column or fills the space under the plate.
def draw_var(layout):
    top = layout.create_cell("lobar_var")
    half = layout.create_cell("lobar_var_half")
    s = Sheet(layout, half)

    nx = VAR["varactor"]["Nx"]
    count = VAR["count"]
    cw, cl = VAR["couple"]["w"], VAR["couple"]["l"]
    bias_l = VAR["bias"]["l"]
    span = 1.85 * (nx - 1)
    # columns closer than the 7.11 um outline, which the deck accepts, to shorten the end bars
    pitch = 6.2

    # turned a quarter, the device's outline runs 3.33 um out of its origin and 3.78 in
    columns = [-3.78 - j * pitch for j in range(count)]
    py = 23.0
    fingers = (py - span - 0.925, py + 0.925)
    band = (1.02, 2.5)
    bar = 1.5
    ends = ((fingers[0] - 0.3 - bar, fingers[0] - 0.3), (fingers[1] + 0.3, fingers[1] + 0.3 + bar))
    yc = (fingers[0] + fingers[1]) / 2
    mim = (-1.8 - cw, -1.8)
    my = yc - cl / 2
    plane = (mim[0] + 0.5, -2.0)
    height = max(py + 3.35, my + cl + 0.6, ends[1][1])

    for px in columns:
        s.device("npn13G2", {"Nx": nx}, px, py, rotation=3)

        # anode: base bar and emitter strip, up to the plate on one stack along the column
        s.rect("metal2", px - 1.26, fingers[0] - 0.05, px + 0.77, fingers[1] + 0.05)
        s.vias("metal1", px - 1.26, fingers[0] - 0.05, px - 1.02, fingers[1] + 0.05)
        s.stack("metal2", "metal5", px - 0.9, fingers[0], px + 0.6, fingers[1])

        # cathode: collector bar widened on metal1 only, out to both end bars
        s.rect("metal1", px + band[0], ends[0][0], px + band[1], ends[1][1])

    # end bars on metal1 and metal2, in to the axis
    for y1, y2 in ends:
        s.rect("metal1", columns[-1] + band[0], y1, 0.0, y2)
        s.rect("metal2", columns[-1] + band[0], y1, 0.0, y2)
        s.vias("metal1", columns[-1] + band[0], y1, -0.3, y2)

    # coupling plate under the base plane
    s.device("cmim", {"w": cw, "l": cl}, mim[0], my)
    s.rect("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)
    s.vias("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)
    s.rect("topmetal2", plane[0], my + 0.6, plane[1], height)

    # anode bias from the outer column's anode, down to the vtunen line below the end bar
    xr = mim[0] - 2.0
    yr = 2.5
    stub = yr + bias_l + 0.28
    s.rect("metal2", xr - 0.1, stub - 0.5, columns[-1] - 1.0, stub + 0.5)
    s.device("rppd", VAR["bias"], xr, yr)
    s.rect("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.vias("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.stack("metal1", "metal3", xr - 0.1, yr - 0.5, xr + 0.6, yr - 0.06)
    s.rect("metal3", xr - 0.1, yr - 0.5, 0.0, yr - 0.06)

    # anode hold switch outboard of the bias resistor: collector over to the anode stub on
    # metal3, emitter down to the ground bar, base through its resistor to the hold line
    xh, yh = xr - 5.0, 7.0
    s.device("npn13G2", VAR["hold"], xh, yh)
    s.rect("metal1", xh - 0.4, yh + 1.01, xh + 0.4, yh + 1.9)
    s.stack("metal1", "metal3", xh - 0.4, yh + 1.3, xh + 0.4, yh + 1.9)
    s.rect("metal3", xh - 0.4, yh + 1.3, xr + 0.3, yh + 1.9)
    s.rect("metal3", xr - 0.1, stub - 0.4, xr + 0.3, yh + 1.9)
    s.vias("metal2", xr - 0.1, stub - 0.4, xr + 0.3, stub + 0.4)
    s.rect("metal2", xh - 0.3, 0.2, xh + 0.3, yh)
    s.vias("metal1", xh - 0.3, 0.2, xh + 0.3, 0.8)
    xb = xh - 4.5
    yb = 1.4
    s.device("rhigh", VAR["hold_base"], xb, yb)
    s.rect("metal1", xb + 0.02, yb + VAR["hold_base"]["l"] + 0.15, xh - 0.7, yh - 1.02)
    s.rect("metal1", xb + 0.02, yh - 1.26, xh - 0.7, yh - 1.02)
    s.rect("metal1", xb + 0.02, yb - 0.9, xb + 0.48, yb - 0.15)
    s.stack("metal1", "metal4", xb - 0.1, yb - 0.9, xb + 0.6, yb - 0.35)
    s.rect("metal4", xb - 0.1, yb - 0.9, 0.0, yb - 0.35)

    # thin vtunep line, ground bar and substrate ties
    s.rect("metal2", -0.25, 0.0, 0.0, ends[0][1])
    s.rect("metal1", xh - 0.6, 0.0, 0.0, 1.0)
    for x in (-3.0, -14.0, -25.0, -36.0, xr - 0.5):
        s.device("ptap1", {"w": 1.0, "l": 1.0}, x, 0.0)

    halves(layout, top, half)
    s = Sheet(layout, top)
    s.pin("metal1", "gnd", -2.0, 0.0, 2.0, 1.0)
    s.pin("metal2", "vtunep", -0.25, 0.0, 0.25, 1.0)
    s.pin("metal3", "vtunen", -1.0, yr - 0.5, 1.0, yr - 0.06)
    s.pin("metal4", "hold", -1.0, 0.5, 1.0, 1.05)
    for sign, side in ((-1, "p"), (1, "n")):
        s.pin("topmetal2", "base" + side, sign * 8.0, height - 2.0, sign * 2.0, height)

    drawn = Drawn(top)

    # Tank current per column, p half: down the base plane from the port, out along the top
    # plate to the column, straight down through the plate and the stack into the junction, up the
    # collector band and in along the upper end bar to the axis. The lower half of the column
    # returns on the lower bar, its mirror, so the path counts the whole current on one bar and
    # reads high. Via stacks and the junction itself are not counted.
    port = -5.0
    middle = (ends[1][0] + ends[1][1]) / 2
    paths = []
    for k, px in enumerate(columns):
        pieces = [
            Piece("topmetal2", port, height, port, yc, plane[1] - plane[0], tapped=True),
            Piece("topmetal1", mim[1], yc, px, yc, cl, tapped=True),
            Piece("metal1", px + sum(band) / 2, yc, px + sum(band) / 2, middle, band[1] - band[0], tapped=True),
            Piece("metal2", px + sum(band) / 2, middle, 0.0, middle, bar, tapped=True),
        ]
        paths.append(drawn.path(f"base_to_pair{k + 1}", pieces, strap="var_base"))

    # the pairs are in parallel, so the port carries the mean of their paths
    drawn.strap("var_base", sum(l for l, _ in paths) / count, sum(r for _, r in paths) / count)
    return drawn
