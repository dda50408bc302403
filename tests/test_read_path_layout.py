# ----------------------------------------------------------------------
# test_read_path_layout.py  The drawn read path carries its ports
# ----------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "twr_read_path.py"
SCHEMATIC = ROOT / "spice" / "twr_read_path.sp"


def load_script():
    spec = importlib.util.spec_from_file_location("twr_read_path_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ports():
    text = SCHEMATIC.read_text()
    match = re.search(r"^\.subckt\s+twr_read_path\s+(.*)$", text, re.MULTILINE)
    return set(match.group(1).split())


def labels(layout):
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(shape.text_string)
    return found


def test_every_port_is_labelled_once():
    layout, _ = load_script().build()
    assert layout.top_cell().name == "twr_read_path"
    found = labels(layout)
    assert sorted(found) == sorted(ports())


def test_cell_is_one_bit_pitch_wide():
    layout, _ = load_script().build()
    box = layout.top_cell().dbbox()
    assert abs(box.left) < 1e-6 and abs(box.right - 7.80) < 1e-6
    assert abs(box.bottom) < 1e-6


def test_bit_line_pins_reach_the_top_edge():
    module = load_script()
    layout, _ = module.build()
    top = layout.top_cell().dbbox().top
    metal4 = layout.layer(50, 0)
    pins = {name: x for name, x in module.BL_PINS.items()}
    assert pins == {"BL0": 1.00, "BL1": 1.95, "BLB0": 2.90, "BLB1": 3.85}
    for x in pins.values():
        reaching = [shape.dbbox() for shape in layout.top_cell().shapes(metal4).each()
                    if abs(shape.dbbox().center().x - x) < 1e-6 and abs(shape.dbbox().top - top) < 1e-6]
        assert reaching and abs(reaching[0].width() - 0.20) < 1e-6
