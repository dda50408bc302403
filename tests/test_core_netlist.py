# ----------------------------------------------------------------------
# test_core_netlist.py  The committed core netlist is the generator's
# ----------------------------------------------------------------------
import re

from towerwordram import core_netlist


def test_committed_core_is_generated():
    assert core_netlist.CORE.read_text() == core_netlist.netlist()


def test_every_word_has_eight_cells_on_its_section_word_line():
    text = core_netlist.netlist()
    cells = re.findall(r"^XCELL(\d+)_(\d+)\s+BL(\d+)\s+BLB(\d+)\s+SWL(\d+)_(\d+)", text, re.MULTILINE)
    assert len(cells) == 256
    for row, column, bit_line, bit_line_bar, word_row, section in cells:
        assert row == word_row and column == bit_line == bit_line_bar
        assert int(section) == int(column) // 8


def test_drawn_core_has_no_wire_estimates():
    elements = [line.split()[0] for line in core_netlist.netlist().splitlines()
                if line and line[0] not in "*+."]
    assert elements and all(name.startswith("X") for name in elements)
