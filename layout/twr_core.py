# ----------------------------------------------------------------------
# twr_core.py  Draws the twr_core array in SG13G2 layers
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pen import Pen  # noqa: E402

ROWS                = 16
COLUMNS_PER_SECTION = 8

# Cell pitch, rows mirrored in pairs
CELL_WIDTH  = 3.21
CELL_HEIGHT = 2.60

# Floorplan columns (um, left to right)
LEFT_TAP_VSS    = 0.25
LEFT_TAP_VDD    = 0.95
SECTION0_X      = 1.35
INNER_VDD_LEFT  = 27.23
INNER_VSS_LEFT  = 28.50
GATE_X          = 31.50
INNER_VSS_RIGHT = 34.50
INNER_VDD_RIGHT = 35.77
SECTION1_X      = 36.20
RIGHT_TAP_VDD   = 62.06
RIGHT_TAP_VSS   = 62.76

# Metal2 tracks, cell-relative but for the VDD lines
BL_X      = 0.55
BLB_X     = 2.45
SHIELD_X  = 3.105
VDD_LINES = (27.45, 35.55)

TOP = ROWS * CELL_HEIGHT


def row_trans(row, x=0.0):
    """Even rows as drawn, odd rows mirrored about their top edge."""
    if row % 2:
        return db.DCplxTrans(1, 0, True, x, (row + 1) * CELL_HEIGHT)
    return db.DCplxTrans(1, 0, False, x, row * CELL_HEIGHT)


def column_x(column):
    section, index = divmod(column, COLUMNS_PER_SECTION)
    return (SECTION0_X, SECTION1_X)[section] + index * CELL_WIDTH


# ---------------------------------------------------------------- bit cell
def draw_cell(pen):
    """Six transistors in one diffusion row each for NMOS and PMOS.

    The contacts shared with the mirrored neighbours (bit lines and VSS at
    y = 0, VDD at y = CELL_HEIGHT) are drawn by the array.
    """
    # NMOS row: BL | AX0 | Q | PD0 | VSS | PD1 | QB | AX1 | BLB
    pen.box("Activ", 0.00, 0.585, 0.62, 0.785)
    pen.box("Activ", 0.62, 0.585, 0.92, 0.885)
    pen.box("Activ", 0.87, 0.585, 2.13, 0.985)
    pen.box("Activ", 2.08, 0.585, 2.38, 0.885)
    pen.box("Activ", 2.38, 0.585, 3.00, 0.785)
    for x in (0.15, 1.50, 2.85):
        pen.box("Activ", x - 0.15, 0.0, x + 0.15, 0.585)

    # PMOS row: Q | PU0 | VDD | PU1 | QB
    pen.box("Activ", 0.62, 1.765, 2.38, 1.915)
    pen.box("Activ", 0.62, 1.765, 0.92, 2.065)
    pen.box("Activ", 2.08, 1.765, 2.38, 2.065)
    pen.box("Activ", 1.35, 1.765, 1.65, CELL_HEIGHT)

    # access gates with their word-line contacts
    pen.box("GatPoly", 0.375, 0.215, 0.525, 0.965)
    pen.box("GatPoly", 0.375, 0.215, 0.675, 0.515)
    pen.box("GatPoly", 2.475, 0.215, 2.625, 0.965)
    pen.box("GatPoly", 2.325, 0.215, 2.625, 0.515)
    pen.cut("Cont", 0.525, 0.365)
    pen.cut("Cont", 2.475, 0.365)

    # inverter gates: 0.13 um over the NMOS, 0.20 um over the PMOS
    pen.box("GatPoly", 1.105, 0.405, 1.235, 1.395)
    pen.box("GatPoly", 1.02, 1.395, 1.32, 1.695)
    pen.box("GatPoly", 1.07, 1.695, 1.27, 2.095)
    pen.cut("Cont", 1.17, 1.545)
    pen.box("GatPoly", 1.765, 0.405, 1.895, 1.055)
    pen.box("GatPoly", 1.68, 1.055, 1.98, 1.355)
    pen.box("GatPoly", 1.73, 1.355, 1.93, 2.095)
    pen.cut("Cont", 1.83, 1.205)

    # storage nodes
    for x in (0.77, 2.23):
        pen.cut("Cont", x, 0.735)
        pen.cut("Cont", x, 1.915)
        pen.box("Metal1", x - 0.13, 0.655, x + 0.13, 0.815)
        pen.box("Metal1", x - 0.08, 0.655, x + 0.08, 1.995)
        pen.box("Metal1", x - 0.13, 1.835, x + 0.13, 1.995)

    # cross-coupling
    pen.box("Metal1", 0.69, 1.125, 1.96, 1.285)
    pen.box("Metal1", 1.04, 1.465, 2.31, 1.625)

    # section word line
    pen.box("Metal1", 0.0, 0.285, CELL_WIDTH, 0.445)

    # bit lines and VSS
    for x in (BL_X, 1.50, BLB_X):
        pen.box("Metal2", x - 0.10, 0.0, x + 0.10, CELL_HEIGHT)


def draw_array_edges(pen):
    """Shared contacts on the row edges, wells and implant."""
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * CELL_HEIGHT
        for column in range(2 * COLUMNS_PER_SECTION):
            x0 = column_x(column)
            for x in (0.15, 1.50, 2.85):
                pen.box("Activ", x0 + x - 0.15, y - 0.15, x0 + x + 0.15, y + 0.15)
                pen.cut("Cont", x0 + x, y)
            for x in (BL_X, 1.50, BLB_X):
                pen.cut("Via1", x0 + x, y)
            pen.box("Metal1", x0 + 0.005, y - 0.105, x0 + 0.695, y + 0.105)
            pen.box("Metal1", x0 + 1.28, y - 0.105, x0 + 1.72, y + 0.105)
            pen.box("Metal1", x0 + 2.305, y - 0.105, x0 + 2.995, y + 0.105)

    for pair in range(ROWS // 2):
        bottom, middle = 2 * pair * CELL_HEIGHT, (2 * pair + 1) * CELL_HEIGHT
        top = bottom + 2 * CELL_HEIGHT
        for column in range(2 * COLUMNS_PER_SECTION):
            x0 = column_x(column)
            pen.box("Activ", x0 + 1.35, middle - 0.15, x0 + 1.65, middle + 0.15)
            pen.cut("Cont", x0 + 1.50, middle)
        for start, end in ((LEFT_TAP_VDD, INNER_VDD_LEFT), (INNER_VDD_RIGHT, RIGHT_TAP_VDD)):
            pen.box("NWell", start - 0.42, bottom + 1.40, end + 0.42, top - 1.40)
            pen.box("Metal1", start - 0.35, middle - 0.15, end + 0.35, middle + 0.15)
        for x0 in (SECTION0_X, SECTION1_X):
            pen.box("pSD", x0 + 0.44, bottom + 1.40,
                    x0 + (COLUMNS_PER_SECTION - 1) * CELL_WIDTH + 2.56, top - 1.40)


def draw_taps(pen):
    """Substrate ties on the NMOS row edges, well ties on the VDD rails."""
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * CELL_HEIGHT
        for x in (LEFT_TAP_VSS, INNER_VSS_LEFT, INNER_VSS_RIGHT, RIGHT_TAP_VSS):
            pen.box("Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
            pen.box("pSD", x - 0.28, y - 0.28, x + 0.28, y + 0.28)
            pen.cut("Cont", x, y)
            pen.cut("Via1", x, y)
            pen.box("Metal1", x - 0.22, y - 0.105, x + 0.22, y + 0.105)
    for pair in range(ROWS // 2):
        y = (2 * pair + 1) * CELL_HEIGHT
        for x in (LEFT_TAP_VDD, INNER_VDD_LEFT, INNER_VDD_RIGHT, RIGHT_TAP_VDD):
            pen.box("Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
            pen.cut("Cont", x, y)
        for x in VDD_LINES:
            pen.cut("Via1", x, y)

    # tap lines
    for x in (LEFT_TAP_VSS, INNER_VSS_LEFT, INNER_VSS_RIGHT, RIGHT_TAP_VSS):
        pen.box("Metal2", x - 0.10, -0.25, x + 0.10, TOP + 0.58)
    for x in VDD_LINES:
        pen.box("Metal2", x - 0.10, CELL_HEIGHT - 0.25, x + 0.10, TOP + 1.06)


# ---------------------------------------------------------------- section gates
def draw_gate(pen):
    """One NOR2 and clamp, drawn to the right of the gate column's centre.

    The left gate is the mirror image and shares the centre contacts.
    NMOS: VSS | MWL_B | SWL | SEC_B | VSS | CLAMP | SWL
    PMOS: VDDP | MWL_B | MID | SEC_B | SWL
    """
    pen.box("Activ", 0.0, 0.58, 1.71, 0.88)
    pen.box("Activ", 0.0, 1.50, 1.19, 2.30)

    # gates
    pen.box("GatPoly", 0.195, 0.40, 0.325, 2.48)
    pen.box("GatPoly", 0.0, 1.05, 0.325, 1.35)
    pen.box("GatPoly", 0.715, 0.40, 0.845, 2.48)
    pen.box("GatPoly", 0.63, 1.05, 0.93, 1.35)
    pen.box("GatPoly", 1.235, 0.40, 1.365, 1.05)
    pen.box("GatPoly", 1.15, 1.05, 1.45, 1.35)

    # diffusion contacts
    for x in (0.0, 0.52, 1.04, 1.56):
        pen.cut("Cont", x, 0.73)
    for x in (0.0, 1.04):
        pen.cut("Cont", x, 1.65)
        pen.cut("Cont", x, 1.99)

    # VSS to the Metal2 line over the NMOS
    for x, half in ((0.0, 0.22), (1.04, 0.22)):
        pen.box("Metal1", x - half, 0.625, x + half, 0.835)
        pen.cut("Via1", x, 0.73)

    # section word line: both NMOS outputs and the PMOS output
    pen.box("Metal1", 0.44, 0.285, 0.60, 0.86)
    pen.box("Metal1", 1.48, 0.285, 1.64, 0.86)
    pen.box("Metal1", 0.91, 1.57, 1.17, 2.07)
    pen.box("Metal1", 0.91, 1.57, 2.16, 1.73)
    pen.box("Metal1", 2.00, 0.285, 2.16, 1.73)

    # VDDP up to the rail
    pen.box("Metal1", -0.13, 1.57, 0.13, CELL_HEIGHT)

    # input contacts
    for x in (0.0, 0.78, 1.30):
        pen.cut("Cont", x, 1.20)
        pen.box("Metal1", x - 0.15, 1.045, x + 0.15, 1.355)
        pen.cut("Via1", x, 1.20)
    pen.box("Metal2", -0.30, 1.08, 0.30, 1.32)
    pen.cut("Via2", 0.0, 1.20)
    for x in (0.78, 1.30):
        pen.box("Metal2", x - 0.10, 1.055, x + 0.10, 2.095)
        pen.cut("Via2", x, 1.95)
        pen.box("Metal3", x - 0.10, 1.59, x + 0.10, 2.31)
        pen.cut("Via3", x, 1.95)


def draw_gate_column(pen):
    for row in range(ROWS):
        for mirror in (False, True):
            base = row_trans(row, GATE_X)
            flip = db.DCplxTrans(1, 180, True, 0, 0) if mirror else db.DCplxTrans()
            draw_gate(pen.at(base * flip))
        slot = pen.at(row_trans(row))

        # VSS line over the NMOS, out to the substrate-tie lines
        slot.box("Metal2", INNER_VSS_LEFT - 0.10, 0.63, INNER_VSS_RIGHT + 0.10, 0.83)

        # section word lines into both sections
        slot.box("Metal1", SECTION0_X + COLUMNS_PER_SECTION * CELL_WIDTH - 0.1, 0.285,
                 GATE_X - 0.44, 0.445)
        slot.box("Metal1", GATE_X + 0.44, 0.285, SECTION1_X + 0.1, 0.445)

        # main word line over the row
        slot.box("Metal3", 0.0, 1.10, GATE_X + 0.30, 1.30)
        slot.label("Metal3", f"MWL_B{row}", 0.10, 1.20)

    for pair in range(ROWS // 2):
        bottom, middle = 2 * pair * CELL_HEIGHT, (2 * pair + 1) * CELL_HEIGHT
        top = bottom + 2 * CELL_HEIGHT
        pen.box("NWell", GATE_X - 2.05, bottom + 1.19, GATE_X + 2.05, top - 1.19)
        pen.box("pSD", GATE_X - 1.37, bottom + 1.20, GATE_X + 1.37, top - 1.20)
        pen.box("Metal1", GATE_X - 1.80, middle - 0.15, GATE_X + 1.80, middle + 0.15)
        for x in (GATE_X - 1.60, GATE_X + 1.60):
            pen.box("Activ", x - 0.18, middle - 0.18, x + 0.18, middle + 0.18)
            pen.cut("Cont", x, middle)
        via_stack(pen, GATE_X, middle)

    # control lines in Metal4
    first, last = 1.59, TOP - 1.59
    for x, name in ((GATE_X - 0.78, "SEC_B0"), (GATE_X + 0.78, "SEC_B1")):
        pen.box("Metal4", x - 0.10, first, x + 0.10, last)
        pen.label("Metal4", name, x, first + 0.2)
    for x in (GATE_X - 1.30, GATE_X + 1.30):
        pen.box("Metal4", x - 0.10, first, x + 0.10, TOP + 0.50)
    pen.box("Metal4", GATE_X - 1.40, TOP + 0.30, GATE_X + 1.40, TOP + 0.50)
    pen.label("Metal4", "CLAMP", GATE_X, TOP + 0.40)
    pen.box("Metal4", GATE_X - 0.10, -1.87, GATE_X + 0.10, 15 * CELL_HEIGHT + 0.19)


def via_stack(pen, x, y):
    """Metal1 to Metal4 with pads large enough for the minimum areas."""
    pen.cut("Via1", x, y)
    pen.box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    pen.cut("Via2", x, y)
    pen.box("Metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    pen.cut("Via3", x, y)


# ---------------------------------------------------------------- precharge
def draw_precharge(pen):
    """Precharge pair and equalizer of one column, below the array.

    PRE_B runs in poly across the section and sends one finger up through
    the equalizer, so the equalizer sits at the same end of every pair.
    """
    pen.box("Activ", 0.0, -1.83, 0.50, -0.77)
    pen.box("Activ", 2.50, -1.83, 3.00, -0.77)
    pen.box("Activ", 0.50, -1.07, 2.50, -0.77)
    pen.box("GatPoly", 1.435, -1.14, 1.565, -0.59)
    for x in (0.15, 2.85):
        pen.cut("Cont", x, -0.92)
    for x in (BL_X, BLB_X):
        pen.cut("Via1", x, -0.92)
        pen.box("Metal2", x - 0.10, -1.07, x + 0.10, 0.0)
    pen.box("Metal1", 0.005, -1.025, 0.695, -0.815)
    pen.box("Metal1", 2.305, -1.025, 2.995, -0.815)
    for x in (0.25, 2.75):
        pen.cut("Cont", x, -1.68)


def draw_precharge_row(pen):
    for column in range(2 * COLUMNS_PER_SECTION):
        draw_precharge(pen.at(db.DCplxTrans(1, 0, False, column_x(column), 0)))

    section_end = SECTION0_X + (COLUMNS_PER_SECTION - 1) * CELL_WIDTH + 3.00
    last = SECTION1_X + (COLUMNS_PER_SECTION - 1) * CELL_WIDTH + 3.00

    # PRE_B lines with their contacts next to the gate column
    pen.box("GatPoly", SECTION0_X - 0.18, -1.27, 27.28, -1.14)
    pen.box("GatPoly", 26.98, -1.355, 27.28, -1.055)
    pen.cut("Cont", 27.13, -1.205)
    pen.box("Metal1", 27.00, -1.285, 27.60, -1.125)
    pen.label("Metal1", "PRE_B0", 27.40, -1.205)
    pen.box("GatPoly", 35.58, -1.27, last + 0.18, -1.14)
    pen.box("GatPoly", 35.58, -1.355, 35.88, -1.055)
    pen.cut("Cont", 35.73, -1.205)
    pen.box("Metal1", 35.20, -1.285, 35.86, -1.125)
    pen.label("Metal1", "PRE_B1", 35.40, -1.205)

    # well, implant and VDDP rail
    pen.box("NWell", 0.18, -2.14, 62.67, -0.46)
    pen.box("pSD", SECTION0_X - 0.30, -2.01, section_end + 0.30, -0.47)
    pen.box("pSD", SECTION1_X - 0.30, -2.01, last + 0.30, -0.47)
    pen.box("Metal1", 0.30, -1.83, 62.55, -1.53)
    pen.label("Metal1", "VDDP", 0.50, -1.68)
    for x in (0.60, GATE_X + 0.60, 62.25):
        pen.box("Activ", x - 0.18, -1.86, x + 0.18, -1.50)
        pen.cut("Cont", x, -1.68)
    via_stack(pen, GATE_X, -1.68)


# ---------------------------------------------------------------- supplies
def draw_supply_buses(pen):
    vss_y, vdd_y = TOP + 0.435, TOP + 0.915
    pen.box("Metal1", 0.10, vss_y - 0.15, 62.90, vss_y + 0.15)
    pen.box("Metal1", 0.60, vdd_y - 0.15, 62.40, vdd_y + 0.15)
    pen.label("Metal1", "VSS", 0.20, vss_y)
    pen.label("Metal1", "VDD", 0.70, vdd_y)
    for column in range(2 * COLUMNS_PER_SECTION):
        for x in (BL_X, BLB_X):
            x0 = column_x(column) + x
            pen.box("Metal2", x0 - 0.10, TOP, x0 + 0.10, TOP + 0.145)
    vss_lines = [LEFT_TAP_VSS, INNER_VSS_LEFT, INNER_VSS_RIGHT, RIGHT_TAP_VSS]
    vss_lines += [column_x(column) + 1.50 for column in range(2 * COLUMNS_PER_SECTION)]
    vss_lines += shield_lines()
    for x in vss_lines:
        pen.cut("Via1", x, vss_y)
    for column in range(2 * COLUMNS_PER_SECTION):
        x = column_x(column) + 1.50
        pen.box("Metal2", x - 0.10, -0.145, x + 0.10, vss_y + 0.145)
    for x in shield_lines():
        pen.box("Metal2", x - 0.10, -1.07, x + 0.10, vss_y + 0.145)
    for x in VDD_LINES:
        pen.cut("Via1", x, vdd_y)


# ---------------------------------------------------------------- bit-line channel
# Each bit's two columns, one in each section and 34.85 um apart, run down
# to the inputs of its read path. The eight read paths sit side by side
# below the core at READ_PATH_PITCH. A net comes down from its column in
# Metal2, crosses on a Metal3 track and goes on down to its read path in
# Metal4, so every net has the same vertical length. BL and BLB of a column
# share a pair of neighbouring tracks with equal runs, since their inputs
# are as far apart as their columns, and a VSS track on either side of
# each pair gives both the same neighbours, as the shield lines do in the
# array. Pairs whose runs do not overlap share a pair of tracks.
READ_PATH_X     = 0.30
READ_PATH_PITCH = 7.80
READ_PATH_PINS  = {("BL", 0): 1.00, ("BL", 1): 1.95, ("BLB", 0): 2.90, ("BLB", 1): 3.85}
CHANNEL_TOP     = -2.60
TRACK_PITCH     = 0.70
RUN_SPACE       = 0.60
CHANNEL_SHIELDS = (SECTION0_X + SHIELD_X - CELL_WIDTH, SECTION1_X + SHIELD_X + (COLUMNS_PER_SECTION - 1) * CELL_WIDTH)


def channel_pairs():
    """[(BL net, BLB net)] for each column, a net being (name, column x, input x)."""
    pairs = []
    for column in range(2 * COLUMNS_PER_SECTION):
        section, bit = divmod(column, COLUMNS_PER_SECTION)
        base = READ_PATH_X + bit * READ_PATH_PITCH
        pairs.append(tuple((f"{side}{column}", column_x(column) + offset, base + READ_PATH_PINS[(side, section)])
                           for side, offset in (("BL", BL_X), ("BLB", BLB_X))))
    return pairs


def channel_slots():
    """Pair slot of each column: the first slot whose runs end before this pair's begins."""
    ends, slots = [], {}
    pairs = channel_pairs()
    for column in sorted(range(len(pairs)), key=lambda index: min(x for net in pairs[index] for x in net[1:])):
        left = min(x for net in pairs[column] for x in net[1:])
        right = max(x for net in pairs[column] for x in net[1:])
        slot = next((index for index, end in enumerate(ends) if end + RUN_SPACE < left), len(ends))
        if slot == len(ends):
            ends.append(right)
        ends[slot] = right
        slots[column] = slot
    return slots, len(ends)


def track_y(track):
    return CHANNEL_TOP - (track + 0.5) * TRACK_PITCH


def channel_bottom():
    return track_y(3 * channel_slots()[1]) - 0.5 * TRACK_PITCH


def draw_bit_line_channel(pen):
    slots, count = channel_slots()
    bottom = channel_bottom()
    for column, pair in enumerate(channel_pairs()):
        for index, (name, x_column, x_input) in enumerate(pair):
            y = track_y(3 * slots[column] + 1 + index)
            pen.box("Metal2", x_column - 0.10, y - 0.145, x_column + 0.10, -1.07)
            pen.cut("Via2", x_column, y)
            pen.box("Metal3", min(x_column, x_input) - 0.145, y - 0.10, max(x_column, x_input) + 0.145, y + 0.10)
            pen.cut("Via3", x_input, y)
            pen.box("Metal4", x_input - 0.10, bottom, x_input + 0.10, y + 0.145)
            pen.label("Metal4", name, x_input, bottom + 0.10)

    # VSS shields, tied to the outer shield lines of the array
    for slot in range(count + 1):
        y = track_y(3 * slot)
        pen.box("Metal3", CHANNEL_SHIELDS[0] - 0.145, y - 0.10, CHANNEL_SHIELDS[1] + 0.145, y + 0.10)
        for x in CHANNEL_SHIELDS:
            pen.cut("Via2", x, y)
    for x in CHANNEL_SHIELDS:
        pen.box("Metal2", x - 0.10, track_y(3 * count) - 0.145, x + 0.10, -1.07)


def shield_lines():
    lines = []
    for x0 in (SECTION0_X, SECTION1_X):
        lines += [x0 + SHIELD_X - CELL_WIDTH + index * CELL_WIDTH for index in range(COLUMNS_PER_SECTION + 1)]
    return lines


# ---------------------------------------------------------------- top
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("twr_core")
    cell = layout.create_cell("twr_core_cell")
    draw_cell(Pen(layout, cell))

    for row in range(ROWS):
        for column in range(2 * COLUMNS_PER_SECTION):
            trans = row_trans(row, column_x(column))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    pen = Pen(layout, top)
    draw_array_edges(pen)
    draw_taps(pen)
    draw_gate_column(pen)
    draw_precharge_row(pen)
    draw_supply_buses(pen)
    draw_bit_line_channel(pen)
    return layout


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/twr_core.gds")
