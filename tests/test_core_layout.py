# ----------------------------------------------------------------------
# test_core_layout.py  The drawn core carries every port of its schematic
# ----------------------------------------------------------------------
import importlib.util
from pathlib import Path

from towerwordram import core_netlist

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "twr_core.py"


def load_script():
    spec = importlib.util.spec_from_file_location("twr_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def labels(layout):
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def test_every_port_is_labelled():
    layout = load_script().build()
    assert layout.top_cell().name == "twr_core"
    assert labels(layout) == set(core_netlist.ports())


def test_array_holds_every_cell():
    layout = load_script().build()
    cell = layout.cell("twr_core_cell")
    assert cell is not None
    assert len(list(layout.top_cell().each_inst())) == 256
