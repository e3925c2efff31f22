import pya

from lobar.grover import Piece, pair_mutual_ph, path_ph
from sheet import LAYER, Drawn, Sheet, Switch, snap, um

# device sizes, as in circuits/lobar_bank.spice
BANK = {
    "unit_cap": {"w": 1.8, "l": 1.8},
    "unit_switch": {"w": 2.3, "l": 0.13, "ng": 2},
    "unit_pull": {"w": 0.5, "l": 7.7},
    "level_res": {"w": 0.5, "l": 40.0},
    "level_switch": {"w": 1.0, "l": 0.13, "ng": 1},
    "units": (2, 4, 8),
}


# one column of units on the axis: p cap, switch in the gap, n cap; the base
# buses run down over the caps from the ports at the top edge
def draw_bank(layout):
    top = layout.create_cell("lobar_bank")
    s = Sheet(layout, top)

    unit_cap = BANK["unit_cap"]
    pull = BANK["unit_pull"]
    cw, cl = unit_cap["w"], unit_cap["l"]
    level_length = BANK["level_res"]["l"]
    wf = BANK["unit_switch"]["w"] / BANK["unit_switch"]["ng"]

    # columns, from the axis out
    bits = [-0.5, 0.0, 0.5]
    stack_in, stack_out = 1.0, 1.5
    xg = 2.0
    xr = 2.1
    far = xr + pull["l"]
    lev = [snap(far + 1.0 + 0.8 * bit) for bit in range(3)]
    level_right = lev[2] + 1.0
    trunk = (level_right + 0.7, level_right + 1.3)
    level_left = level_right - level_length
    voff_x = level_left - 1.3

    # rows: metal5 plate spacing sets the pitch of the real units; the dummies sit
    # further out, because their top plates keep the topmetal1 space from the bus
    pitch = snap(cl + 1.2 + 0.25)
    dummy_pitch = snap(cl + 1.75)

    def mirrored(sign, trans):
        return trans if sign > 0 else pya.Trans.M90 * trans

    def place(sign, name, params, trans):
        text = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
        variant = layout.add_pcell_variant(s.library, s.library.layout().pcell_id(name), text)
        top.insert(pya.CellInstArray(variant, mirrored(sign, trans)))

    def rect(sign, name, x1, y1, x2, y2):
        s.rect(name, sign * x1, y1, sign * x2, y2)

    def stack(sign, bottom, last, x1, y1, x2, y2):
        s.stack(bottom, last, sign * x1, y1, sign * x2, y2)

    # a text label names an inner net for the probes, without making it a port
    def label(metal, net, x, y):
        number, _ = LAYER[metal]
        top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(um(x), um(y))))

    # level rows: off-state level resistor and the bit's level switch
    level_y = [3.2 + 3.4 * bit for bit in range(3)]
    for bit, y0 in enumerate(level_y):
        switch = Switch(s, BANK["level_switch"], -(5.0 + 2.5 * bit), y0)
        s.rect("metal2", min(switch.gx, bits[bit]) - 0.2, switch.gate[0], max(switch.gx, bits[bit]) + 0.2, switch.gate[1])
        s.rect("via2", bits[bit] - 0.095, switch.gate[0] + 0.105, bits[bit] + 0.095, switch.gate[0] + 0.295)
        s.rect("metal2", switch.odd[0][0], switch.ym - 0.15, lev[bit] + 0.15, switch.ym + 0.15)
        s.rect("via2", lev[bit] - 0.095, switch.ym - 0.095, lev[bit] + 0.095, switch.ym + 0.095)
        for x1, x2 in switch.even:
            s.rect("metal1", x1, 0.0, x2, y0)
        yr = y0 + 2.1
        place(1, "rppd", BANK["level_res"], pya.Trans(3, False, um(level_left), um(yr + 0.5)))
        s.rect("via1", level_left - 0.375, yr + 0.155, level_left - 0.185, yr + 0.345)
        s.rect("metal2", voff_x, yr + 0.1, level_left - 0.13, yr + 0.4)
        s.rect("via1", level_right + 0.185, yr + 0.155, level_right + 0.375, yr + 0.345)
        s.rect("metal2", lev[bit] - 0.15, yr + 0.1, level_right + 0.43, yr + 0.4)
        s.rect("via2", lev[bit] - 0.095, yr + 0.155, lev[bit] + 0.095, yr + 0.345)
        for sign in (-1, 1):
            rect(sign, "via3", lev[bit] - 0.095, yr + 0.155, lev[bit] + 0.095, yr + 0.345)
        s.rect("metal4", -lev[bit] - 0.15, yr + 0.1, lev[bit] + 0.15, yr + 0.4)
    s.rect("metal2", voff_x, 0.0, voff_x + 0.3, level_y[2] + 2.5)

    # bank rows, the largest bit nearest the base ports at the top, dummies at both ends
    order = [None] + [0] * BANK["units"][0] + [1] * BANK["units"][1] + [2] * BANK["units"][2] + [None]
    bank_y = level_y[2] + 3.4 + 0.6
    rows = []
    yc = bank_y + dummy_pitch / 2
    for index, bit in enumerate(order):
        if index > 0:
            yc += dummy_pitch if bit is None or order[index - 1] is None else pitch
        yc = snap(yc)
        rows.append(yc)
    links = {}
    for index, (bit, yc) in enumerate(zip(order, rows)):
        unit = 1 + order[:index].count(bit)
        ys = snap(yc - wf / 2)
        switch = Switch(s, BANK["unit_switch"], 0.0, ys)
        switch.join_even(s)

        # p side: outer strips on a metal1 bar; n side: middle strip on the metal2 line;
        # each to a via stack just outside the switch, under its plate's edge
        bar = (ys - 0.65, ys - 0.25)
        head = ys - 0.18
        reach = (bar[0], switch.ym + 0.15)
        stacks = ((bar[0], head + 0.46), (head, switch.ym + 0.15))
        s.rect("metal1", -stack_out, bar[0], switch.even[-1][1], bar[1])
        s.rect("metal2", switch.odd[0][0] - 0.065, switch.ym - 0.15, stack_out, switch.ym + 0.15)
        links[yc] = (bar, stacks[0])
        if bit is None:
            s.rect("metal2", switch.gx - 0.2, switch.ym - 0.15, switch.gx + 0.2, switch.gate[1])
            s.rect("metal5", -stack_out, reach[0], stack_out, yc + 0.4)
            s.rect("topvia1", -0.21, yc - 0.21, 0.21, yc + 0.21)
            s.rect("topmetal1", -(xg + cw + 0.05), yc - cl / 2 - 0.05, xg + cw + 0.05, yc + cl / 2 + 0.05)
        else:
            x = bits[bit]
            s.rect("metal2", min(switch.gx, x) - 0.2, switch.gate[0], max(switch.gx, x) + 0.2, switch.gate[1])
            s.rect("via2", x - 0.095, switch.gate[0] + 0.105, x + 0.095, switch.gate[0] + 0.295)
        for sign in (-1, 1):
            place(sign, "cmim", unit_cap, pya.Trans(um(xg), um(yc - cl / 2)))
            low, high = stacks[sign > 0]
            stack(sign, "metal1", "metal5", stack_in, low, stack_out, high)
            rect(sign, "metal1", stack_in, head, xr - 0.15, head + 0.46)
            place(sign, "rhigh", pull, pya.Trans(3, False, um(xr), um(head + 0.48)))
            rect(sign, "via1", far + 0.185, head + 0.135, far + 0.375, head + 0.325)
            if bit is None:
                rect(sign, "metal2", stack_in, head + 0.08, trunk[1], head + 0.38)
                rect(sign, "via1", trunk[0] + 0.2, head + 0.135, trunk[0] + 0.39, head + 0.325)
            else:
                rect(sign, "metal2", far + 0.13, head + 0.08, lev[bit] + 0.15, head + 0.38)
                rect(sign, "via2", lev[bit] - 0.095, head + 0.135, lev[bit] + 0.095, head + 0.325)
                side = "p" if sign < 0 else "n"
                label("metal5", f"b{bit}c{unit}{side}", sign * (stack_in + stack_out) / 2, (reach[0] + reach[1]) / 2)

    # bit lines and level buses
    for bit in range(3):
        ys = [y for y, b in zip(rows, order) if b == bit]
        s.rect("metal3", bits[bit] - 0.13, 0.0, bits[bit] + 0.13, ys[-1] + pitch / 2)
        for sign in (-1, 1):
            rect(sign, "metal3", lev[bit] - 0.15, level_y[bit] + 0.3, lev[bit] + 0.15, ys[-1])

    # ground: bar along the bottom, trunks up the sides to the dummies, substrate ties
    s.rect("metal1", -trunk[1], 0.0, trunk[1], 1.0)
    for sign in (-1, 1):
        rect(sign, "metal1", trunk[0], 0.0, trunk[1], rows[-1] + 1.0)
        for x in (3.0, 11.0):
            place(sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(x), 0))
        for yc in rows[::2]:
            place(sign, "ptap1", {"w": 1.0, "l": 1.0}, pya.Trans(um(trunk[0] + 0.1), um(yc - 0.5)))

    # base buses: topmetal1 over the real units' top plates, under a topmetal2 bus
    # that runs on over the top dummy to the port at the top edge; the buses are kept
    # narrow, because their capacitance is fixed tank capacitance that costs tuning range
    real = [y for y, b in zip(rows, order) if b is not None]
    height = snap(rows[-1] + dummy_pitch / 2 + 0.5)
    plate = (xg - 0.05, xg + cw + 0.05)
    bus = (1.0, plate[1] + 0.5)
    for sign in (-1, 1):
        rect(sign, "topmetal1", plate[0], real[0] - cl / 2 - 0.05, plate[1], real[-1] + cl / 2 + 0.05)
        s.vias("topmetal1", sign * plate[0], real[0] - cl / 2 - 0.05, sign * plate[1], real[-1] + cl / 2 + 0.05)
        rect(sign, "topmetal2", bus[0], real[0] - cl / 2 - 0.05, bus[1], height)

    # ports
    s.pin("metal1", "gnd", -2.0, 0.0, -1.2, 1.0)
    s.pin("metal2", "voff", voff_x, 0.0, voff_x + 0.3, 1.0)
    for bit in range(3):
        s.pin("metal3", f"band{bit}", bits[bit] - 0.13, 0.0, bits[bit] + 0.13, 1.0)
    s.pin("topmetal2", "basep", -(bus[0] + 4.0), height - 2.0, -bus[0], height)
    s.pin("topmetal2", "basen", bus[0], height - 2.0, bus[0] + 4.0, height)

    drawn = Drawn(top)

    # tank current paths, p half: the bus from the port down to the row, half the plate
    # from the top plate's central via to the bottom plate's inner edge, the metal5 edge
    # to the via stack and the metal1 bar to the switch; via stacks and the topmetal1
    # strip beside the bus are not counted
    inductances, resistances = [], []
    middle = -(bus[0] + bus[1]) / 2
    for index, (bit, yc) in enumerate(zip(order, rows)):
        if bit is None:
            continue
        bar, tab = links[yc]
        unit = 1 + order[:index].count(bit)
        stack_x = -(stack_in + stack_out) / 2
        pieces = [
            Piece("topmetal2", middle, height, middle, yc, bus[1] - bus[0]),
            Piece("mim", -(xg + cw / 2), yc, -xg, yc, cl),
            Piece("metal5", -xg, yc, stack_x, yc, tab[1] - tab[0]),
            Piece("metal1", stack_x, (bar[0] + bar[1]) / 2, 0.0, (bar[0] + bar[1]) / 2, bar[1] - bar[0]),
        ]
        _, resistance = drawn.path(f"base_to_b{bit}c{unit}", pieces)
        bus_p = pieces[0]
        bus_n = Piece(bus_p.layer, -bus_p.x2, bus_p.y2, -bus_p.x1, bus_p.y1, bus_p.width)
        inductances.append(path_ph(pieces) + pair_mutual_ph(bus_p, bus_n))
        resistances.append(resistance)

    # The strap takes off the mutual of the two buses, because the n bus carries the
    # opposite current; the units hang in parallel, so it carries their mean.
    drawn.strap("bank_base", sum(inductances) / len(inductances), sum(resistances) / len(resistances))
    return drawn
