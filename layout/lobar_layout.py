import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]

import pya

from bank import draw_bank
from core import draw_core
from sheet import LAYER, Drawn, Sheet, um
from var import draw_var

from lobar.grover import Piece, pair_mutual_ph, path_ohm, path_ph

OUT = os.environ.get("LAYOUT_DIR", "build/gds")
PNG = globals().get("png")


def write(layout, cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, cell.name + ".gds"), options)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} um x {box.height():.2f} um")


def port(layout, cell, metal, net):
    """The pin box of a net on its metal in a cell's own coordinates."""
    number, _ = LAYER[metal]
    pin = layout.layer(number, 2)
    for text in cell.shapes(pin).each():
        if text.is_text() and text.text_string == net:
            point = pya.DPoint(text.text_dpos.x, text.text_dpos.y)
            for shape in cell.shapes(pin).each():
                if shape.is_box() and shape.dbox.contains(point):
                    return shape.dbox
    raise ValueError(f"{cell.name}: no {net} pin on {metal}")


# the tank as it is placed: the varactor cell under the core's base ports, the bank under the
# varactor cell. The joins between the cells are drawn here, for the picture, and estimated for
# the netlist straps, which capacitance-only extraction of the leaf cells cannot see.
def joins(layout, core, var, bank):
    top = layout.create_cell("lobar_tank")
    s = Sheet(layout, top)
    var_y = -var.dbbox().top
    bank_y = var_y + var.dbbox().bottom - bank.dbbox().top
    for cell, y in ((core, 0.0), (var, var_y), (bank, bank_y)):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, um(y))))
    drawn = Drawn(top, written=False)

    # bank buses up over the varactor cell to the core's base ports
    bus = port(layout, bank, "topmetal2", "basen")
    bus_top = port(layout, core, "topmetal2", "basen").bottom
    bus_bottom = bank_y + bus.top
    middle = (bus.left + bus.right) / 2
    for sign in (-1, 1):
        s.rect("topmetal2", sign * bus.left, bus_bottom, sign * bus.right, bus_top)
    down = Piece("topmetal2", -middle, bus_top, -middle, bus_bottom, bus.width())
    back = Piece("topmetal2", middle, bus_bottom, middle, bus_top, bus.width())
    drawn.path("bank_join", [down], strap="bank_join")
    drawn.strap("bank_join", path_ph([down]) + pair_mutual_ph(down, back), path_ohm([down]))

    # c_e returns: joined across the axis on topmetal1 and up to the core's ground at its top
    # edge. Only their common mode flows up, gathered along the return plates and the join
    retn = port(layout, core, "topmetal1", "retn")
    ground = port(layout, core, "metal1", "gnd")
    s.rect("topmetal1", -retn.left, retn.bottom, retn.left, ground.top)
    s.stack("metal1", "topmetal1", ground.left, ground.bottom, ground.right, ground.top)
    gather = Piece("topmetal1", 0.0, retn.bottom, 0.0, retn.top, 2 * retn.right, tapped=True)
    rise = [gather, Piece("topmetal1", 0.0, retn.top, 0.0, ground.center().y, 2 * retn.left)]
    drawn.path("ce_return", rise, strap="ce_return")
    drawn.strap("ce_return", path_ph(rise), path_ohm(rise))
    return drawn


def picture(layout, cell, path):
    view = pya.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(cell.name).cell_index(), index)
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
var = draw_var(layout)
bank = draw_bank(layout)
tank = joins(layout, core.cell, var.cell, bank[-1].cell)
for item in [core, var] + bank + [tank]:
    if item.written:
        write(layout, item.cell)
    item.report()
if PNG:
    picture(layout, tank.cell, PNG)
