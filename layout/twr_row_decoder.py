# ----------------------------------------------------------------------
# twr_row_decoder.py  Draws the twr_row_decoder beside the core
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pen import Pen  # noqa: E402

ROWS       = 16
ROW_HEIGHT = 2.60
TOP        = ROWS * ROW_HEIGHT

# The cell ends at x = 0, where the core begins, and shares its row
# origin, so the two abut. Rows are mirrored in pairs as in the core.

# Every gate in the block is a pair of horizontal poly lines over one
# diffusion strip, so a device's width runs along x and the strip fits
# the row pitch whatever the size. Row-relative y (um):
DIFFUSION = (0.54, 1.86)
GATE_B    = (0.88, 1.01)    # second input, next to the source
GATE_A    = (1.39, 1.52)    # first input, next to the output
BOTTOM_Y  = 0.69            # contact rows
MIDDLE_Y  = 1.20
TOP_Y     = 1.71
INPUT_B_Y = 0.945           # gate contacts and their Metal1 lines
INPUT_A_Y = 1.455
OUTPUT_Y  = 2.20            # predecoder output line

# Main word-line drivers (um, left to right)
DRIVER_GATE_X  = -6.70
DRIVER_NMOS    = (-6.30, -4.30)
DRIVER_VSS_X   = -5.30
DRIVER_JOG_X   = -3.95
DRIVER_NWELL   = (-3.70, -1.40)
DRIVER_PSD     = (-3.65, -1.45)
DRIVER_PMOS    = (-3.30, -1.80)
DRIVER_VDDP_X  = -2.55
OUTPUT_X       = -0.60

# Predecoders, one a row in rows 0 to 7 (um, left to right)
NAND_GATE_X    = -20.00
NAND_NMOS      = (-19.60, -18.60)
NAND_VSS_X     = -19.10
NAND_JOG_X     = -18.40
SLICE_NWELL    = (-18.20, -13.40)
SLICE_PSD      = (-18.15, -13.45)
NAND_PMOS      = (-17.80, -16.80)
INVERTER_BAR   = (-16.30, -16.00)
INVERTER_PMOS  = (-15.80, -13.80)
SLICE_VDDP_X   = -14.80
INVERTER_NMOS  = (-12.80, -11.80)
INVERTER_VSS_X = -12.30
SLICE_JOG_X    = -11.40
SLICES         = 8

# Vertical Metal2 tracks
PREDECODE = ["PD0_0", "PD0_1", "PD0_2", "PD0_3", "PD1_0", "PD1_1", "PD1_2", "PD1_3"]
ADDRESS   = ["AL0", "ALB0", "AL1", "ALB1", "AL2", "ALB2", "AL3", "ALB3"]
PREDECODE_X = {name: -7.30 - 0.50 * index for index, name in enumerate(PREDECODE)}
ADDRESS_X   = {name: -20.60 - 0.50 * index for index, name in enumerate(ADDRESS)}
SHIELD_X    = (-6.80, -11.30, -20.10, -24.60)     # VSS, one each side of a bundle

# Supply straps over the top row
VSS_STRAP_Y  = TOP + 0.50
VDDP_STRAP_Y = TOP + 1.05


def row_trans(row):
    """Even rows as drawn, odd rows mirrored about their top edge."""
    if row % 2:
        return db.DCplxTrans(1, 0, True, 0, (row + 1) * ROW_HEIGHT)
    return db.DCplxTrans(1, 0, False, 0, row * ROW_HEIGHT)


# ---------------------------------------------------------------- devices
def contact_xs(x0, x1):
    count = int((x1 - x0 - 0.30) / 0.36 + 1e-6) + 1
    if count == 1:
        return [round((x0 + x1) / 2, 3)]
    step = (x1 - x0 - 0.30) / (count - 1)
    return [round(x0 + 0.15 + index * step, 3) for index in range(count)]


def contact_row(pen, x0, x1, y, strap_to=None):
    """Contacts along one source or drain, under a Metal1 strip."""
    xs = contact_xs(x0, x1)
    for x in xs:
        pen.cut("Cont", x, y)
    left, right = xs[0] - 0.13, xs[-1] + 0.13
    if strap_to is not None:
        left, right = min(left, strap_to - 0.11), max(right, strap_to + 0.11)
    pen.box("Metal1", left, y - 0.11, right, y + 0.11)


def contact_row_span(pen, x0, x1, y):
    pen.box("Metal1", x0, y - 0.11, x1, y + 0.11)


def stack(pen, x0, x1, rows):
    """One diffusion strip under both gate lines, contacted where asked."""
    pen.box("Activ", x0, DIFFUSION[0], x1, DIFFUSION[1])
    for y in rows:
        contact_row(pen, x0, x1, y)


def gate_lines(pen, x0, x1):
    for y0, y1 in (GATE_B, GATE_A):
        pen.box("GatPoly", x0, y0, x1, y1)


def gate_contact(pen, x, y):
    pen.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    pen.cut("Cont", x, y)


def input_line(pen, x_gate, y, x_track):
    """Metal1 from a gate contact to its vertical track, via at the track."""
    pen.box("Metal1", min(x_gate, x_track) - 0.145, y - 0.11, max(x_gate, x_track) + 0.145, y + 0.11)
    pen.cut("Via1", x_track, y)


def nand2(pen, gate_x, nmos, pmos, jog_x, vss_x, vddp_x):
    """NMOS in series (B at VSS, A at the output), PMOS in parallel.

    The output is the PMOS's middle contact row, joined to the NMOS's top
    row by a Metal1 jog between the two strips.
    """
    gate_contact(pen, gate_x, INPUT_B_Y)
    gate_contact(pen, gate_x, INPUT_A_Y)
    gate_lines(pen, gate_x - 0.15, pmos[1] + 0.18)

    stack(pen, *nmos, (BOTTOM_Y,))
    contact_row(pen, *nmos, TOP_Y, strap_to=jog_x)
    pen.box("Metal1", jog_x - 0.11, MIDDLE_Y - 0.11, jog_x + 0.11, TOP_Y + 0.11)
    pen.cut("Via1", vss_x, BOTTOM_Y)

    stack(pen, *pmos, (BOTTOM_Y, TOP_Y))
    contact_row(pen, *pmos, MIDDLE_Y, strap_to=jog_x)
    for y in (BOTTOM_Y, TOP_Y):
        pen.cut("Via1", vddp_x, y)


def inverter(pen, pmos, nmos, vss_x):
    """Two fingers on each strip, gates joined by a poly bar at the left."""
    pen.box("GatPoly", INVERTER_BAR[0], GATE_B[0], INVERTER_BAR[1], GATE_A[1])
    pen.cut("Cont", (INVERTER_BAR[0] + INVERTER_BAR[1]) / 2, MIDDLE_Y)
    gate_lines(pen, INVERTER_BAR[0], nmos[1] + 0.18)
    stack(pen, *pmos, (BOTTOM_Y, TOP_Y, MIDDLE_Y))
    stack(pen, *nmos, (BOTTOM_Y, TOP_Y, MIDDLE_Y))
    contact_row_span(pen, pmos[1] - 0.20, SLICE_JOG_X + 0.11, MIDDLE_Y)
    for y in (BOTTOM_Y, TOP_Y):
        pen.cut("Via1", vss_x, y)


# ---------------------------------------------------------------- rows
def draw_driver(pen, row):
    """Main word-line driver of one row, MWL_B out on Metal3 at the right."""
    nand2(pen, DRIVER_GATE_X, DRIVER_NMOS, DRIVER_PMOS, DRIVER_JOG_X, DRIVER_VSS_X, DRIVER_VDDP_X)
    input_line(pen, DRIVER_GATE_X, INPUT_A_Y, PREDECODE_X[f"PD0_{row % 4}"])
    input_line(pen, DRIVER_GATE_X, INPUT_B_Y, PREDECODE_X[f"PD1_{row // 4}"])
    pen.box("pSD", DRIVER_PSD[0], 0.36, DRIVER_PSD[1], 2.04)

    # output through Metal2 to the main word line
    pen.box("Metal1", DRIVER_PMOS[1] - 0.20, MIDDLE_Y - 0.11, OUTPUT_X + 0.145, MIDDLE_Y + 0.11)
    pen.cut("Via1", OUTPUT_X, MIDDLE_Y)
    pen.box("Metal2", OUTPUT_X - 0.20, MIDDLE_Y - 0.20, OUTPUT_X + 0.20, MIDDLE_Y + 0.20)
    pen.cut("Via2", OUTPUT_X, MIDDLE_Y)
    pen.box("Metal3", OUTPUT_X - 0.20, MIDDLE_Y - 0.10, 0.0, MIDDLE_Y + 0.10)
    pen.label("Metal3", f"MWL_B{row}", -0.10, MIDDLE_Y)


def slice_inputs(slice_index):
    """First and second input of predecoder NAND2 number slice_index."""
    group, code = divmod(slice_index, 4)
    low, high = 2 * group, 2 * group + 1
    first = f"AL{low}" if code & 1 else f"ALB{low}"
    second = f"AL{high}" if code & 2 else f"ALB{high}"
    return first, second


def draw_predecoder(pen, slice_index):
    """NAND2 of two latched bits and the inverter onto one PD track."""
    first, second = slice_inputs(slice_index)
    nand2(pen, NAND_GATE_X, NAND_NMOS, NAND_PMOS, NAND_JOG_X, NAND_VSS_X, SLICE_VDDP_X)
    input_line(pen, NAND_GATE_X, INPUT_A_Y, ADDRESS_X[first])
    input_line(pen, NAND_GATE_X, INPUT_B_Y, ADDRESS_X[second])

    # NAND2 output to the inverter gate, VDDP rows through
    contact_row_span(pen, NAND_PMOS[1] - 0.20, INVERTER_BAR[1] - 0.02, MIDDLE_Y)
    for y in (BOTTOM_Y, TOP_Y):
        contact_row_span(pen, NAND_PMOS[1] - 0.20, INVERTER_PMOS[0] + 0.20, y)
    inverter(pen, INVERTER_PMOS, INVERTER_NMOS, INVERTER_VSS_X)
    pen.box("pSD", SLICE_PSD[0], 0.36, SLICE_PSD[1], 2.04)

    # inverter output up to the output line and onto its track
    track = PREDECODE_X[PREDECODE[slice_index]]
    pen.box("Metal1", SLICE_JOG_X - 0.11, MIDDLE_Y - 0.11, SLICE_JOG_X + 0.11, OUTPUT_Y + 0.11)
    input_line(pen, SLICE_JOG_X, OUTPUT_Y, track)


# ---------------------------------------------------------------- ties, wells, supplies
def substrate_tie(pen, x, y):
    pen.box("Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    pen.box("pSD", x - 0.28, y - 0.28, x + 0.28, y + 0.28)
    pen.cut("Cont", x, y)
    pen.box("Metal1", x - 0.22, y - 0.105, x + 0.22, y + 0.105)
    pen.cut("Via1", x, y)


def well_tie(pen, x, y):
    pen.box("Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    pen.cut("Cont", x, y)
    pen.box("Metal1", x - 0.22, y - 0.105, x + 0.22, y + 0.105)
    pen.cut("Via1", x, y)


def draw_wells_and_ties(pen):
    slice_top = SLICES * ROW_HEIGHT
    pen.box("NWell", DRIVER_NWELL[0], -0.45, DRIVER_NWELL[1], TOP + 0.45)
    pen.box("NWell", SLICE_NWELL[0], -0.45, SLICE_NWELL[1], slice_top + 0.45)
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * ROW_HEIGHT
        substrate_tie(pen, DRIVER_VSS_X, y)
        well_tie(pen, DRIVER_VDDP_X, y)
        if y <= slice_top:
            substrate_tie(pen, NAND_VSS_X, y)
            substrate_tie(pen, INVERTER_VSS_X, y)
            well_tie(pen, SLICE_VDDP_X, y)


def draw_supplies(pen):
    """Metal2 rails over the strips, joined by Metal1 straps above row 15."""
    vss_rails = (NAND_VSS_X, INVERTER_VSS_X, DRIVER_VSS_X)
    vddp_rails = (SLICE_VDDP_X, DRIVER_VDDP_X)
    strap_left = min(SHIELD_X) - 0.25
    for x in vss_rails:
        pen.box("Metal2", x - 0.15, -0.40, x + 0.15, VSS_STRAP_Y + 0.15)
        pen.cut("Via1", x, VSS_STRAP_Y)
    for x in vddp_rails:
        pen.box("Metal2", x - 0.15, -0.40, x + 0.15, VDDP_STRAP_Y + 0.15)
        pen.cut("Via1", x, VDDP_STRAP_Y)
    pen.box("Metal1", strap_left, VSS_STRAP_Y - 0.15, max(vss_rails) + 0.25, VSS_STRAP_Y + 0.15)
    pen.box("Metal1", min(vddp_rails) - 0.25, VDDP_STRAP_Y - 0.15, max(vddp_rails) + 0.25, VDDP_STRAP_Y + 0.15)
    pen.label("Metal1", "VSS", -10.0, VSS_STRAP_Y)
    pen.label("Metal1", "VDDP", -10.0, VDDP_STRAP_Y)


def draw_tracks(pen):
    """Predecode lines span every row alike, address lines enter at the bottom.

    A VSS line at the pitch beside each bundle gives the outer tracks the
    same neighbours as the inner ones, so every PD line carries the same
    wire load.
    """
    for x in PREDECODE_X.values():
        pen.box("Metal2", x - 0.10, 0.20, x + 0.10, TOP - 0.20)
    for name, x in ADDRESS_X.items():
        pen.box("Metal2", x - 0.10, -0.60, x + 0.10, SLICES * ROW_HEIGHT - 0.20)
        pen.label("Metal2", name, x, -0.50)
    for x in SHIELD_X:
        bottom = -0.60 if x < NAND_GATE_X else 0.20
        pen.box("Metal2", x - 0.10, bottom, x + 0.10, VSS_STRAP_Y + 0.15)
        pen.cut("Via1", x, VSS_STRAP_Y)


# ---------------------------------------------------------------- top
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("twr_row_decoder")
    pen = Pen(layout, top)

    # Matching: the 16 drivers are identical and each PD track carries
    # four of them over the full height, so every main word line sees the
    # same driver, the same predecode edge and the same Metal3 stub.
    for row in range(ROWS):
        draw_driver(pen.at(row_trans(row)), row)
    for slice_index in range(SLICES):
        draw_predecoder(pen.at(row_trans(slice_index)), slice_index)

    draw_tracks(pen)
    draw_wells_and_ties(pen)
    draw_supplies(pen)
    return layout


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/twr_row_decoder.gds")
