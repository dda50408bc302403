# ----------------------------------------------------------------------
# floorplan_png.py  Renders the core with its decoder and read paths
# ----------------------------------------------------------------------
# klayout -zz -r layout/floorplan_png.py -rd gds=build/gds -rd png=doc/floorplan.png
#
# The blocks are placed as the top level will abut them: the decoder's
# word-line outputs on the core's rows, the eight read paths on the column
# pitch with their inputs on the ends of the core's bit-line channel. The
# picture is no assembly; each block keeps its own GDS.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import twr_core  # noqa: E402

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
BITS = 8

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("towerwordram_floorplan")


def read_block(name):
    source = pya.Layout()
    source.read(os.path.join(gds, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


core = read_block("twr_core")
decoder = read_block("twr_row_decoder")
read_path = read_block("twr_read_path")

top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(decoder.cell_index(), pya.DTrans(-decoder.dbbox().right, 0)))
path_top = read_path.dbbox().top
for bit in range(BITS):
    x = twr_core.READ_PATH_X + bit * twr_core.READ_PATH_PITCH
    top.insert(pya.DCellInstArray(read_path.cell_index(), pya.DTrans(x, twr_core.channel_bottom() - path_top)))

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("towerwordram_floorplan")
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 1000)
