# ----------------------------------------------------------------------
# test_row_decoder_layout.py  The drawn decoder meets the core's edge
# ----------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "twr_row_decoder.py"
SCHEMATIC = ROOT / "spice" / "twr_row_decoder.sp"
CORE_SCRIPT = ROOT / "layout" / "twr_core.py"


def load_script(path=SCRIPT, name="twr_row_decoder_layout"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports():
    text = SCHEMATIC.read_text()
    header = re.search(r"^\.subckt\s+twr_row_decoder((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, "no .subckt twr_row_decoder line"
    return header.group(1).replace("+", " ").split()


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def test_every_port_is_labelled():
    layout = load_script().build()
    assert layout.top_cell().name == "twr_row_decoder"
    ports = schematic_ports()
    assert len(ports) == 26
    assert set(labels(layout)) == set(ports)


def test_word_lines_meet_the_core():
    layout = load_script().build()
    core = load_script(CORE_SCRIPT, "twr_core_layout").build()
    found, core_found = labels(layout), labels(core)
    metal3 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(30, 0)))
    assert abs(layout.top_cell().dbbox().right) < 1e-6
    for row in range(16):
        name = f"MWL_B{row}"
        layer, _, y = found[name]
        core_layer, _, core_y = core_found[name]
        assert layer == core_layer == 30
        assert abs(y - core_y) < 1e-6
        assert abs(y - (2.60 * row + (1.40 if row % 2 else 1.20))) < 1e-6
        edge = db.Region(db.DBox(-0.01, y - 0.09, 0.0, y + 0.09).to_itype(layout.dbu))
        assert (edge - metal3).is_empty(), f"{name} does not reach the right edge"


def test_address_inputs_enter_at_the_bottom():
    layout = load_script().build()
    found = labels(layout)
    bottom = layout.top_cell().dbbox().bottom
    for bit in range(4):
        for name in (f"AL{bit}", f"ALB{bit}"):
            layer, _, y = found[name]
            assert layer == 10
            assert y - bottom < 0.2
