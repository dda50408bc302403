#!/usr/bin/env python3
# ----------------------------------------------------------------------
# twr_core_gen.py  Writes the twr_core array netlist
# ----------------------------------------------------------------------

from pathlib import Path

ROWS = 16
COLUMNS = 16
SECTIONS = 2
COLUMNS_PER_SECTION = COLUMNS // SECTIONS

# Layout estimates until the drawn core replaces them
CELL_WIDTH_UM = 2.8
CELL_HEIGHT_UM = 1.8
BL_EXTRA_UM = 7.0
MWL_EXTRA_UM = 6.0
SEC_EXTRA_UM = 5.0
PRE_EXTRA_UM = 5.0
M1_FF_PER_UM = 0.20
M2_FF_PER_UM = 0.20
M3_FF_PER_UM = 0.15


def ports():
    names = [f"MWL_B{r}" for r in range(ROWS)]
    names += [f"SEC_B{s}" for s in range(SECTIONS)]
    names += [f"PRE_B{s}" for s in range(SECTIONS)]
    names += ["CLAMP"]
    names += [f"BL{c}" for c in range(COLUMNS)]
    names += [f"BLB{c}" for c in range(COLUMNS)]
    names += ["VDD", "VDDP", "VSS"]
    return names


def wrap(words, width=72):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def rule(title):
    bar = "*" + "-" * 70
    return f"{bar}\n* {title}\n{bar}"


def capacitor(name, net, length_um, ff_per_um, layer):
    value = length_um * ff_per_um
    return (f"{name:<12} {net:<10} VSS {value:5.2f}f"
            f" ; estimate: {length_um:.0f} um {layer} at {ff_per_um:.2f} fF/um")


def netlist():
    out = []
    out.append("*" + "-" * 70)
    out.append("* twr_core.sp  16 x 16 array, written by twr_core_gen.py")
    out.append("*" + "-" * 70)
    out.append(wrap([".subckt twr_core"] + ports()))
    out.append("")

    out.append(rule("Section word-line gates (SWL<row>_<section>)"))
    for r in range(ROWS):
        for s in range(SECTIONS):
            out.append(f"XGATE{r}_{s:<3} MWL_B{r:<3} SEC_B{s} CLAMP SWL{r}_{s:<3}"
                       f" VDDP VSS twr_section_gate")
    out.append("")

    out.append(rule("Bit-line precharge"))
    for c in range(COLUMNS):
        s = c // COLUMNS_PER_SECTION
        out.append(f"XPRE{c:<3} BL{c:<3} BLB{c:<3} PRE_B{s} VDDP twr_precharge")
    out.append("")

    out.append(rule("Cells (XCELL<row>_<column>)"))
    for r in range(ROWS):
        for c in range(COLUMNS):
            s = c // COLUMNS_PER_SECTION
            out.append(f"XCELL{r}_{c:<3} BL{c:<3} BLB{c:<3} SWL{r}_{s:<3}"
                       f" VDD VSS twr_bitcell")
        out.append("")

    out.append(rule("Wire loads"))
    bl_um = ROWS * CELL_HEIGHT_UM + BL_EXTRA_UM
    for c in range(COLUMNS):
        out.append(capacitor(f"CBL{c}", f"BL{c}", bl_um, M2_FF_PER_UM, "Metal2"))
        out.append(capacitor(f"CBLB{c}", f"BLB{c}", bl_um, M2_FF_PER_UM, "Metal2"))
    swl_um = COLUMNS_PER_SECTION * CELL_WIDTH_UM
    for r in range(ROWS):
        for s in range(SECTIONS):
            out.append(capacitor(f"CSWL{r}_{s}", f"SWL{r}_{s}", swl_um,
                                 M1_FF_PER_UM, "poly and Metal1"))
    mwl_um = COLUMNS * CELL_WIDTH_UM + MWL_EXTRA_UM
    for r in range(ROWS):
        out.append(capacitor(f"CMWL{r}", f"MWL_B{r}", mwl_um, M3_FF_PER_UM, "Metal3"))
    sec_um = ROWS * CELL_HEIGHT_UM + SEC_EXTRA_UM
    pre_um = COLUMNS_PER_SECTION * CELL_WIDTH_UM + PRE_EXTRA_UM
    for s in range(SECTIONS):
        out.append(capacitor(f"CSEC{s}", f"SEC_B{s}", sec_um, M2_FF_PER_UM, "Metal2"))
        out.append(capacitor(f"CPRE{s}", f"PRE_B{s}", pre_um, M1_FF_PER_UM, "Metal1"))
    out.append("")

    out.append(".ends twr_core")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("twr_core.sp").write_text(netlist())
