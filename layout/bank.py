import pya

from lobar.grover import Piece, pair_mutual_ph, path_ohm, path_ph
from sheet import LAYER, Drawn, Sheet, Switch, snap, um

# device sizes, as in circuits/lobar_bank_unit.spice and circuits/lobar_bank_level.spice
BANK = {
    "unit_cap": {"w": 1.8, "l": 1.8},
    "unit_switch": {"w": 2.3, "l": 0.13, "ng": 2},
    "unit_pull": {"w": 0.5, "l": 7.7},
    "level_res": {"w": 0.5, "l": 40.0},
    "level_switch": {"w": 1.0, "l": 0.13, "ng": 1},
    "units": (2, 4, 8),
}

# unit columns, from the axis out
STACK = (1.0, 1.5)
CAP_X = 2.0
PULL_X = 2.1
PULL_END = PULL_X + BANK["unit_pull"]["l"]

# level columns: band bit lines near the axis, level lines beyond the pulls
BIT_X = [-0.5, 0.0, 0.5]
LEVEL_X = [snap(PULL_END + 1.0 + 0.8 * bit) for bit in range(3)]

# row order from the port at the top edge down: dummy, bit 2, bit 1, bit 0, dummy
ORDER = [None] + [2] * BANK["units"][2] + [1] * BANK["units"][1] + [0] * BANK["units"][0] + [None]


def place(s, sign, name, params, trans):
    text = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
    variant = s.layout.add_pcell_variant(s.library, s.library.layout().pcell_id(name), text)
    s.cell.insert(pya.CellInstArray(variant, trans if sign > 0 else pya.Trans.M90 * trans))


# a text label names an inner net for the probes, without making it a port
def label(s, metal, net, x, y):
    number, _ = LAYER[metal]
    s.cell.shapes(s.layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


# one unit row centred on y = 0: p cap, switch on the axis, n cap, a pull from
# each switch node out to the level line, substrate ties at both ends
def draw_bank_unit(layout):
    cell = layout.create_cell("lobar_bank_unit")
    s = Sheet(layout, cell)

    cap = BANK["unit_cap"]
    cw, cl = cap["w"], cap["l"]
    wf = BANK["unit_switch"]["w"] / BANK["unit_switch"]["ng"]
    stack_in, stack_out = STACK

    def rect(sign, name, x1, y1, x2, y2):
        s.rect(name, sign * x1, y1, sign * x2, y2)

    ys = snap(-wf / 2)
    switch = Switch(s, BANK["unit_switch"], 0.0, ys)
    switch.join_even(s)

    # p side: outer strips on a metal1 bar; n side: middle strip on the metal2 line;
    # each to a via stack under its bottom plate's inner edge
    bar = (ys - 0.65, ys - 0.25)
    head = ys - 0.18
    stacks = ((bar[0], head + 0.46), (head, switch.ym + 0.15))
    s.rect("metal1", -stack_out, bar[0], switch.even[-1][1], bar[1])
    s.rect("metal2", switch.odd[0][0] - 0.065, switch.ym - 0.15, stack_out, switch.ym + 0.15)

    # level line across the cell, clear of the via stacks
    level = (stacks[1][1] + 0.25, stacks[1][1] + 0.55)
    s.rect("metal3", -(PULL_END + 0.43), level[0], PULL_END + 0.43, level[1])

    # top plate landing: topmetal1 over the plate's own, for the bus above to drop onto
    pad = (CAP_X - 0.05, CAP_X + cw + 0.05)
    for sign in (-1, 1):
        place(s, sign, "cmim", cap, pya.Trans(um(CAP_X), um(-cl / 2)))
        low, high = stacks[sign > 0]
        s.stack("metal1", "metal5", sign * stack_in, low, sign * stack_out, high)
        rect(sign, "metal1", stack_in, head, PULL_X - 0.15, head + 0.46)
        place(s, sign, "rhigh", BANK["unit_pull"], pya.Trans(3, False, um(PULL_X), um(head + 0.48)))
        rect(sign, "via1", PULL_END + 0.185, head + 0.135, PULL_END + 0.375, head + 0.325)
        rect(sign, "metal2", PULL_END + 0.13, head + 0.08, PULL_END + 0.43, level[1])
        rect(sign, "via2", PULL_END + 0.185, level[0] + 0.055, PULL_END + 0.375, level[0] + 0.245)
        side = "p" if sign < 0 else "n"
        label(s, "metal5", f"sw{side}", sign * (stack_in + stack_out) / 2, (low + high) / 2)

    # substrate ties beyond the level stubs, joined on metal4 over the level line
    tie = (PULL_END + 1.3, (level[0] + level[1]) / 2 - 0.5)
    s.rect("metal4", -(tie[0] + 1.0), level[0], tie[0] + 1.0, level[1])
    for sign in (-1, 1):
        place(s, sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(tie[0]), um(tie[1])))
        s.stack("metal1", "metal4", sign * (tie[0] + 0.08), tie[1] + 0.08, sign * (tie[0] + 0.92), tie[1] + 0.92)

    # ports
    s.pin("topmetal1", "basep", -pad[1], -cl / 2 - 0.05, -pad[0], cl / 2 + 0.05)
    s.pin("topmetal1", "basen", pad[0], -cl / 2 - 0.05, pad[1], cl / 2 + 0.05)
    s.pin("metal2", "gate", switch.gx - 0.2, switch.gate[0], switch.gx + 0.2, switch.gate[1])
    s.pin("metal3", "lev", -0.5, level[0], 0.5, level[1])
    s.pin("metal4", "gnd", -0.5, level[0], 0.5, level[1])

    drawn = Drawn(cell)

    # p half, from the bus's topvia2 at the plate centre: half the plate to its inner edge, the
    # bottom plate's metal5 to the via stack and the metal1 bar to the switch; via stacks
    # are not counted
    tab = stacks[0]
    stack_x = -(stack_in + stack_out) / 2
    pieces = [
        Piece("mim", -(CAP_X + cw / 2), 0.0, -CAP_X, 0.0, cl),
        Piece("metal5", -CAP_X, 0.0, stack_x, 0.0, tab[1] - tab[0]),
        Piece("metal1", stack_x, (bar[0] + bar[1]) / 2, 0.0, (bar[0] + bar[1]) / 2, bar[1] - bar[0]),
    ]
    inductance, resistance = drawn.path("base_to_switch", pieces, strap="bank_unit")
    drawn.strap("bank_unit", inductance, resistance)
    return drawn


# off-state level resistors from voff and the level switches that ground a level when
# its band bit is high; band lines come in at the bottom, levels leave at the top
def draw_bank_level(layout):
    cell = layout.create_cell("lobar_bank_level")
    s = Sheet(layout, cell)

    level_length = BANK["level_res"]["l"]
    level_right = LEVEL_X[2] + 1.0
    level_left = level_right - level_length
    voff_x = level_left - 1.3

    rows = [3.2 + 3.4 * bit for bit in range(3)]
    height = rows[2] + 3.0
    for bit, y0 in enumerate(rows):
        switch = Switch(s, BANK["level_switch"], -(5.0 + 2.5 * bit), y0)
        x = BIT_X[bit]
        s.rect("metal2", min(switch.gx, x) - 0.2, switch.gate[0], max(switch.gx, x) + 0.2, switch.gate[1])
        s.rect("via2", x - 0.095, switch.gate[0] + 0.105, x + 0.095, switch.gate[0] + 0.295)
        s.rect("metal3", x - 0.13, 0.0, x + 0.13, switch.gate[1])
        s.rect("metal2", switch.odd[0][0], switch.ym - 0.15, LEVEL_X[bit] + 0.15, switch.ym + 0.15)
        s.rect("via2", LEVEL_X[bit] - 0.095, switch.ym - 0.095, LEVEL_X[bit] + 0.095, switch.ym + 0.095)
        for x1, x2 in switch.even:
            s.rect("metal1", x1, 0.0, x2, y0)

        yr = y0 + 2.1
        place(s, 1, "rppd", BANK["level_res"], pya.Trans(3, False, um(level_left), um(yr + 0.5)))
        s.rect("via1", level_left - 0.375, yr + 0.155, level_left - 0.185, yr + 0.345)
        s.rect("metal2", voff_x, yr + 0.1, level_left - 0.13, yr + 0.4)
        s.rect("via1", level_right + 0.185, yr + 0.155, level_right + 0.375, yr + 0.345)
        s.rect("metal2", LEVEL_X[bit] - 0.15, yr + 0.1, level_right + 0.43, yr + 0.4)
        s.rect("via2", LEVEL_X[bit] - 0.095, yr + 0.155, LEVEL_X[bit] + 0.095, yr + 0.345)
        s.rect("metal3", LEVEL_X[bit] - 0.15, y0 + 0.3, LEVEL_X[bit] + 0.15, height)
    s.rect("metal2", voff_x, 0.0, voff_x + 0.3, rows[2] + 2.5)

    # ground bar along the bottom with its substrate ties
    s.rect("metal1", -12.0, 0.0, 12.0, 1.0)
    for x in (-11.0, -3.0, 3.0, 11.0):
        s.device("ptap1", {"w": 1.0, "l": 1.0}, x - 0.5, 0.0)

    # ports
    s.pin("metal1", "gnd", -2.0, 0.0, -1.2, 1.0)
    s.pin("metal2", "voff", voff_x, 0.0, voff_x + 0.3, 1.0)
    for bit in range(3):
        s.pin("metal3", f"band{bit}", BIT_X[bit] - 0.13, 0.0, BIT_X[bit] + 0.13, 1.0)
        s.pin("metal3", f"lev{bit}", LEVEL_X[bit] - 0.15, height - 1.0, LEVEL_X[bit] + 0.15, height)
    return Drawn(cell)


# the bank in place: level cell at the bottom, unit rows above it with the dummies
# at both ends, a topmetal1 strip over the real units' pads, and the topmetal2 base
# buses from the ports at the top edge down over the strip; this cell is not written,
# it carries the bus estimates for the ladder of straps in circuits/lobar_bank.spice
def bank_bus(layout, unit, level):
    cell = layout.create_cell("lobar_bank")
    s = Sheet(layout, cell)

    # the dummies sit further out, because their pads keep the topmetal1 space from the strip
    box = unit.cell.dbbox()
    cw, cl = BANK["unit_cap"]["w"], BANK["unit_cap"]["l"]
    pitch = snap(box.height() + 0.3)
    dummy_pitch = snap(cl + 0.1 + 1.65)
    cell.insert(pya.CellInstArray(level.cell.cell_index(), pya.Trans(0, 0)))
    rows = []
    yc = level.cell.dbbox().top + 0.5 - box.bottom
    for index in reversed(range(len(ORDER))):
        if index < len(ORDER) - 1:
            yc += dummy_pitch if ORDER[index] is None or ORDER[index + 1] is None else pitch
        yc = snap(yc)
        cell.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans(0, um(yc))))
        rows.insert(0, yc)
    top = snap(rows[0] + box.top + 0.5)

    pad = (CAP_X - 0.05, CAP_X + cw + 0.05)
    bus = (STACK[0], CAP_X + cw + 0.5)
    width = bus[1] - bus[0]
    taps = [yc for yc, bit in zip(rows, ORDER) if bit is not None]
    strip = (taps[-1] - cl / 2 - 0.05, taps[0] + cl / 2 + 0.05)
    for sign in (-1, 1):
        s.rect("topmetal1", sign * pad[0], strip[0], sign * pad[1], strip[1])
        s.vias("topmetal1", sign * pad[0], strip[0], sign * pad[1], strip[1])
        s.rect("topmetal2", sign * bus[0], strip[0], sign * bus[1], top)
    s.pin("topmetal2", "basep", -bus[1], top - 2.0, -bus[0], top)
    s.pin("topmetal2", "basen", bus[0], top - 2.0, bus[1], top)

    drawn = Drawn(cell, written=False)

    # Each segment is the rise of the half differential loop from the port to its lower
    # tap: the p bus down to the tap with the mutual of the opposed n bus taken off. The
    # differences keep the mutuals between segments, so the farthest unit sees the whole
    # run's estimate.
    middle = -(bus[0] + bus[1]) / 2

    def half_loop(y):
        bus_p = Piece("topmetal2", middle, top, middle, y, width)
        bus_n = Piece("topmetal2", -middle, y, -middle, top, width)
        return path_ph([bus_p]) + pair_mutual_ph(bus_p, bus_n)

    above, before = top, 0.0
    for k, y in enumerate(taps, start=1):
        segment = [Piece("topmetal2", middle, above, middle, y, width)]
        drawn.path(f"bus_{k}", segment, strap=f"bank_bus_{k}")
        reach = half_loop(y)
        drawn.strap(f"bank_bus_{k}", reach - before, path_ohm(segment))
        above, before = y, reach
    return drawn


def draw_bank(layout):
    unit = draw_bank_unit(layout)
    level = draw_bank_level(layout)
    return [unit, level, bank_bus(layout, unit, level)]
