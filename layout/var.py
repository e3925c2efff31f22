from lobar.grover import Piece
from sheet import Drawn, Sheet, halves

# device sizes, as in circuits/lobar_var.spice
VAR = {
    "varactor": {"Nx": 10},
    "count": 6,
    "couple": {"w": 37.0, "l": 24.5},
    "bias": {"w": 0.5, "l": 4.5},
}


# p half at x < 0: the junctions stand in columns with their collectors towards the axis, under
# one coupling plate; the cathodes join a metal3 sheet under the plate that runs in to the axis,
# so the base feed going out and the cathode return coming in are stacked
def draw_var(layout):
    top = layout.create_cell("lobar_var")
    half = layout.create_cell("lobar_var_half")
    s = Sheet(layout, half)

    nx = VAR["varactor"]["Nx"]
    count = VAR["count"]
    cw, cl = VAR["couple"]["w"], VAR["couple"]["l"]
    bias_l = VAR["bias"]["l"]
    span = 1.85 * (nx - 1)
    # columns closer than the 7.11 um outline, which the deck accepts, to shorten the sheet
    pitch = 6.2

    # turned a quarter, the device's outline runs 3.33 um out of its origin and 3.78 in
    columns = [-3.78 - j * pitch for j in range(count)]
    py = 23.0
    fingers = (py - span - 0.925, py + 0.925)
    band = (1.5, 4.0)
    # three anode stacks a column, 0.4 um clear of the sheet, to hold the anode to cathode coupling down
    islands = [py - 0.925 - 7.4 * i for i in range(3)]
    clear = 0.4
    yc = (fingers[0] + fingers[1]) / 2
    mim = (-1.8 - cw, -1.8)
    my = yc - cl / 2
    plane = (mim[0] + 0.5, -2.0)
    height = max(py + 3.35, my + cl + 0.6)

    for px in columns:
        s.device("npn13G2", {"Nx": nx}, px, py, rotation=3)

        # anode: base bar and emitter strip, up to the plate on short stacks
        s.rect("metal2", px - 1.26, fingers[0] - 0.05, px + 0.77, fingers[1] + 0.05)
        s.vias("metal1", px - 1.26, fingers[0] - 0.05, px - 1.02, fingers[1] + 0.05)
        for y in islands:
            s.stack("metal2", "metal5", px - 0.9, y - 0.5, px + 0.6, y + 0.5)

        # cathode: collector bar widened into a band, up to the sheet; the innermost band runs
        # over the axis, so its vias stop short of it
        right = min(px + band[1], -0.3)
        s.rect("metal1", px + 1.02, fingers[0], px + band[1], fingers[1])
        s.rect("metal2", px + band[0], fingers[0], px + band[1], fingers[1])
        s.vias("metal1", px + band[0], fingers[0], right, fingers[1])
        s.vias("metal2", px + band[0], fingers[0], right, fingers[1])

        # sheet beside the stacks, and bridges across between them
        s.rect("metal3", px + 0.6 + clear, fingers[0], min(px + pitch - 0.9 - clear, 0.0), fingers[1])
        if px != columns[-1]:
            gaps = [(islands[0] + 0.5 + clear, fingers[1])]
            gaps += [(below + 0.5 + clear, above - 0.5 - clear) for above, below in zip(islands, islands[1:])]
            gaps += [(fingers[0], islands[-1] - 0.5 - clear)]
            for y1, y2 in gaps:
                s.rect("metal3", px - 0.9 - clear, y2, px + 0.6 + clear, y1)
    bridges = fingers[1] - fingers[0] - len(islands) * (1.0 + 2 * clear)

    # coupling plate under the base plane
    s.device("cmim", {"w": cw, "l": cl}, mim[0], my)
    s.rect("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)
    s.vias("topmetal1", mim[0] + 0.6, my + 0.6, mim[1] - 0.6, my + cl - 0.6)
    s.rect("topmetal2", plane[0], my + 0.6, plane[1], height)

    # anode bias from the outer column's anode, down to the vtunen line
    xr = mim[0] - 2.0
    stub = islands[-1] + 1.5
    yr = stub - (bias_l + 0.28)
    s.rect("metal2", xr - 0.1, stub - 0.5, columns[-1] - 1.0, stub + 0.5)
    s.device("rppd", VAR["bias"], xr, yr)
    s.rect("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.vias("metal1", xr - 0.1, yr + bias_l + 0.1, xr + 0.6, yr + bias_l + 0.46)
    s.stack("metal1", "metal3", xr - 0.1, yr - 0.5, xr + 0.6, yr - 0.06)
    s.rect("metal3", xr - 0.1, yr - 0.5, 0.0, yr - 0.06)

    # thin vtunep line, ground bar and substrate ties
    s.rect("metal2", -0.25, 0.0, 0.0, fingers[0] + 1.0)
    s.rect("metal1", xr - 0.6, 0.0, 0.0, 1.0)
    for x in (-3.0, -14.0, -25.0, -36.0, xr - 0.5):
        s.device("ptap1", {"w": 1.0, "l": 1.0}, x, 0.0)

    halves(layout, top, half)
    s = Sheet(layout, top)
    s.pin("metal1", "gnd", -2.0, 0.0, 2.0, 1.0)
    s.pin("metal2", "vtunep", -0.25, 0.0, 0.25, 1.0)
    s.pin("metal3", "vtunen", -1.0, yr - 0.5, 1.0, yr - 0.06)
    for sign, side in ((-1, "p"), (1, "n")):
        s.pin("topmetal2", "base" + side, sign * 8.0, height - 2.0, sign * 2.0, height)

    drawn = Drawn(top)

    # Tank current per column, p half: down the base plane from the port, out along the top
    # plate to the column, straight down through the plate and a stack into the junction, and in
    # along the cathode sheet to the axis. The sheet is counted only as wide as its bridges
    # between the stacks. The plate is crossed straight down, not from edge to edge, so it adds
    # no plate term. Via stacks and the junction itself are not counted.
    port = -5.0
    paths = []
    for k, px in enumerate(columns):
        pieces = [
            Piece("topmetal2", port, height, port, yc, plane[1] - plane[0], tapped=True),
            Piece("topmetal1", mim[1], yc, px, yc, cl, tapped=True),
            Piece("metal3", px + 1.24, yc, 0.0, yc, bridges, tapped=True),
        ]
        paths.append(drawn.path(f"base_to_pair{k + 1}", pieces))

    # the pairs are in parallel, so the port carries the mean of their paths
    drawn.strap("var_base", sum(l for l, _ in paths) / count, sum(r for _, r in paths) / count)
    return drawn
