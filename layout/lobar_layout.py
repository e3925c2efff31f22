import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]

import pya

from bank import draw_bank
from core import draw_core
from var import draw_var

OUT = os.environ.get("LAYOUT_DIR", "build/gds")
PNG = globals().get("png")


def write(layout, cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, cell.name + ".gds"), options)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} um x {box.height():.2f} um")


# the drawn cells in place, for the picture only
def picture(layout, cells, path):
    both = layout.create_cell("lobar_tank")
    y = 0
    for cell in reversed(cells):
        both.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, y)))
        y += cell.bbox().height()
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
drawn = []
for result in (draw_core(layout), draw_var(layout), draw_bank(layout)):
    drawn += result if isinstance(result, list) else [result] if result is not None else []
for item in drawn:
    if item.written:
        write(layout, item.cell)
    item.report()
if PNG:
    picture(layout, [item.cell for item in drawn if item.written], PNG)
