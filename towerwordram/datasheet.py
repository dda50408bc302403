# ----------------------------------------------------------------------
# datasheet.py  Datasheet tables from a sign-off run
# ----------------------------------------------------------------------
"""python3 -m towerwordram.datasheet --macro SPEC --core SPEC --noise RUNS --run TEXT DATASHEET

SPEC is the spec folder of a sign-off run (build/signoff/NAME/spec), RUNS
the folder of `make sense-noise`. The tables are written between the
marker lines of DATASHEET, and nothing else in it is touched.
"""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from towerwordram import stimulus


class DatasheetError(Exception):
    """A run folder, a figure or the document can't give its part."""


# ---------------------------------------------------------------- rows and figures
# Every row that a values.csv may hold, with the bench and figure behind it.
# A row missing here stops the generator, so a new row gets its place in
# the datasheet before the datasheet can be rebuilt.
MACRO_ROWS = {
    "function_typical":  ("pattern", "errors"),
    "function":          ("pattern", "errors"),
    "access_time":       ("access", "t_access_ns"),
    "pulse_ratio":       ("access", "pulse_ratio"),
    "access_typical":    ("access", "t_access_ns"),
    "read_energy":       ("read_power", "energy_pj"),
    "idle_current":      ("read_power", "idle_ua"),
    "sleep_current":     ("sleep", "sleep_ua"),
    "sleep_current_hot": ("sleep", "sleep_ua"),
    "wake_time":         ("sleep", "wake_ns"),
    "retention":         ("sleep", "retention_errors"),
    "read_snm":          ("snm", "read_snm_mv"),
    "sense_margin":      ("sense", "margin_mv"),
    "model_agreement":   ("model", "access_error_pct"),
    "model_pulse_ratio": ("model", "pulse_ratio_model"),
    "logic_bench":       ("logic", "failures"),
    "logic_reset":       ("logic", "reset_unknowns"),
    "flow_violations":   ("flow", "violations"),
    "flow_slack_slow":   ("flow", "slack_slow_ns"),
    "flow_slack_fast":   ("flow", "slack_fast_ns"),
    "restart_readback":  ("access", "restart_errors"),
    "restart_output":    ("access", "q_glitches"),
    "normal_reads":      ("access", "read_errors"),
    "wake_output":       ("sleep", "wake_glitches"),
    "glitch_readback":   ("access", "glitch_errors"),
    "sense_wrong_way":   ("sense", "wrong_way"),
    "sense_read_errors": ("sense", "read_errors"),
    "sense_split":       ("sense", "split_mv"),
    "sense_split_four":  ("sense", "split_mv"),
    "model_pulse_ratio_typical": ("model", "pulse_ratio_model"),
}
CORE_ROWS = {
    "far_cell_split": ("core", "split_mv"),
}

# Figures that each bench prints; any other name in its post.log stops the generator.
POST_FIGURES = {
    "pattern":    {"errors", "reads"},
    "access":     {"t_access_ns", "t_restart_ns", "pulse_ratio", "access_missing", "restart_errors",
                   "read_errors", "glitch_errors", "q_glitches", "restart_fraction"},
    "read_power": {"energy_pj", "idle_ua"},
    "sleep":      {"sleep_ua", "wake_ns", "retention_errors", "wake_glitches"},
    "snm":        {"read_snm_mv"},
    "sense":      {"margin_mv", "split_mv", "bitline_split_mv", "offset_mv", "stage1_gain", "wrong_way",
                   "amplifier_wrong_way", "read_errors", "latch_dip_mv", "le_delay_needed_ps",
                   "wrong_output_min_mv"},
}
# Benches without a post script echo their figures into run.log.
LOG_FIGURES = {
    "core":        {"split_mv"},
    "sense_noise": {"oa_mv", "o2_mv", "out_mv", "noise_gain", "noise_output_mv", "noise_input_uv",
                    "noise_density_1mhz_nv", "noise_density_nv", "noise_density_mhz"},
}
MACRO_BENCHES = ("pattern", "access", "read_power", "sleep")
PROCESS_ORDER = ("tt", "ss", "ff", "sf", "fs")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"layout": "extracted layout", "schematic": "schematic", "configured": "schematic",
                 "model": "model"}
EXTRACTED = re.compile(r"^\* (\w+), extracted", re.MULTILINE)
DRAWN_BLOCKS = {"twr_core": "core", "twr_read_path": "read paths", "twr_row_decoder": "row decoder"}

MARKER = re.compile(r"^<!-- (BEGIN|END) towerwordram\.datasheet (\w+) -->$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
RUN_LINE = re.compile(r"^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C\b")


# ---------------------------------------------------------------- reading
@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float
    models: str

    def order(self):
        return (PROCESS_ORDER.index(self.process) if self.process in PROCESS_ORDER else len(PROCESS_ORDER),
                self.temp, self.vdd)


@dataclass
class Run:
    bench: str
    folder: Path
    condition: Condition
    figures: dict
    netlist: str

    def figure(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{self.folder}: no figure {name}")
        return self.figures[name]


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(folder, known):
    """Rows of a values.csv; an unknown row or a line that does not parse stops it."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields instead of {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if row not in known:
            raise DatasheetError(f"{path}:{index}: unknown row {row}")
        if not where:
            raise DatasheetError(f"{path}:{index}: row {row} has no corner")
        values.append(Value(row, where, number(text, f"{path}:{index}"), unit, netlist))
    return values


def folder_name(where):
    """Run folder of a values.csv corner: 'ss temp=105 sample 3' is ss_temp_105_sample_3."""
    return where.replace("=", "_").replace(" ", "_")


def read_condition(folder):
    """Process, supply and temperature from the deck's first line, passive models from its .lib lines."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no deck")
    text = deck.read_text(errors="replace")
    lines = text.splitlines()
    found = RUN_LINE.match(lines[0]) if lines else None
    if not found:
        raise DatasheetError(f"{deck}: the first line does not name the corner")
    process, vdd, temp = found.group(1), found.group(2), found.group(3)
    models = []
    for kind in ("res", "cap", "hbt"):
        library = re.search(rf"^\.lib \S+ {kind}_(\w+)\s*$", text, re.MULTILINE)
        if not library:
            raise DatasheetError(f"{deck}: no .lib line for the {kind} corner")
        models.append(library.group(1))
    return Condition(process, number(vdd, deck), number(temp, deck), "/".join(models))


def read_post(path, known):
    """Figures of a post.log; every line must be a known 'name = number'."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no post.log")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise DatasheetError(f"{path}:{index}: line not read: {line.strip()}")
        name, text = found.groups()
        if name not in known:
            raise DatasheetError(f"{path}:{index}: unknown figure {name}")
        figures.setdefault(name, []).append(number(text, f"{path}:{index}"))
    missing = sorted(known - set(figures))
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_log(path, known):
    """Figures that a deck echoes into run.log, each exactly once."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no run.log")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name = line.split(" ", 1)[0]
        if name not in known:
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise DatasheetError(f"{path}:{index}: line not read: {line.strip()}")
        if name in figures:
            raise DatasheetError(f"{path}:{index}: {name} printed twice")
        figures[name] = [number(found.group(2), f"{path}:{index}")]
    missing = sorted(known - set(figures))
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def netlist_of(bench, folder):
    """What a macro bench simulated, from the cells that signoff handed it."""
    if bench not in MACRO_BENCHES:
        return "schematic"
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: no cells.spice")
    names = [DRAWN_BLOCKS.get(name, name) for name in EXTRACTED.findall(cells.read_text(errors="replace"))]
    if not names:
        return "schematic"
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    return f"extracted {listed} (C), other blocks from schematics"


def read_runs(spec, bench):
    """Every run folder of one bench, a corner or a sample each."""
    base = Path(spec) / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no runs of bench {bench}")
    runs = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        if bench in POST_FIGURES:
            figures = read_post(folder / "post.log", POST_FIGURES[bench])
        else:
            figures = read_log(folder / "run.log", LOG_FIGURES[bench])
        runs.append(Run(bench, folder, read_condition(folder), figures, netlist_of(bench, folder)))
    if not runs:
        raise DatasheetError(f"{base}: no run folder")
    return runs


def check_values(values, spec, rows):
    """Each row value must be the figure that its run folder printed."""
    grouped = {}
    for value in values:
        grouped.setdefault((value.row, value.where), []).append(value.value)
    for (row, where), numbers in grouped.items():
        bench, figure = rows[row]
        if bench not in POST_FIGURES and bench not in LOG_FIGURES:
            continue
        folder = Path(spec) / bench / folder_name(where)
        if bench in POST_FIGURES:
            printed = read_post(folder / "post.log", POST_FIGURES[bench])[figure]
        else:
            printed = read_log(folder / "run.log", LOG_FIGURES[bench])[figure]
        if len(printed) != len(numbers) or not all(
                math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-9) for a, b in zip(printed, numbers)):
            raise DatasheetError(f"{folder}: {figure} is {printed}, values.csv has {numbers} for {row}")


# ---------------------------------------------------------------- formatting
def fmt(value, style=".3g"):
    """A figure as text; counts and whole numbers lose their decimals."""
    if style == "d" or (style.endswith("g") and value == int(value) and abs(value) < 1e4):
        return f"{int(round(value))}" if value == int(value) else f"{value:.3g}"
    return f"{value:{style}}"


def condition_label(condition, base):
    """Column head: the process, with the temperature where it is not the corner's own."""
    if base.get(condition.process) == condition:
        return condition.process
    return f"{condition.process}, {fmt(condition.temp)} C"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def merge(runs):
    """Runs of one bench by condition; two runs of one condition must agree."""
    merged = {}
    for run in runs:
        other = merged.get(run.condition)
        if other is None:
            merged[run.condition] = run
        elif other.figures != run.figures:
            raise DatasheetError(f"{other.folder} and {run.folder}: same corner, other figures")
    return merged


# ---------------------------------------------------------------- tables
ELECTRICAL = [
    # bench, figure, parameter, unit, how to reduce a list, format
    ("access",     "t_access_ns",      "Access time, worst read", "ns", max, ".2f"),
    ("access",     "t_restart_ns",     "Access time, restarted read", "ns", max, ".2f"),
    ("access",     "pulse_ratio",      "ACT width over access time", "", None, ".2f"),
    ("access",     "read_errors",      "Wrong bits, slow reads", "bits", sum, "d"),
    ("access",     "restart_errors",   "Wrong bits, restarted reads and read-backs", "bits", sum, "d"),
    ("access",     "glitch_errors",    "Wrong bits after address glitches", "bits", sum, "d"),
    ("access",     "q_glitches",       "Q edges after a restart beyond the interrupted word, then the new word", "", sum, "d"),
    ("pattern",    "errors",           "Wrong bits, write and read pattern", "bits", sum, "d"),
    ("read_power", "energy_pj",        "Read energy per access, alternating words", "pJ", max, ".2f"),
    ("read_power", "idle_ua",          "Supply current 10 ns after ACT, address held", "uA", max, ".3g"),
    ("sleep",      "sleep_ua",         "Power-down current, pins included", "uA", max, ".3g"),
    ("sleep",      "wake_ns",          "SLEEP falling to READY and first read valid", "ns", max, ".1f"),
    ("sleep",      "retention_errors", "Wrong bits after wake-up", "bits", sum, "d"),
    ("sleep",      "wake_glitches",    "Extra Q edges during wake-up", "", sum, "d"),
]


def reduce_text(values, how, style):
    if how is None:
        low, high = min(values), max(values)
        return fmt(low, style) if low == high else f"{fmt(low, style)} to {fmt(high, style)}"
    return fmt(how(values), style)


def corner_columns(benches):
    conditions = sorted({condition for runs in benches.values() for condition in runs},
                        key=Condition.order)
    base = {}
    for condition in conditions:
        base.setdefault(condition.process, condition)
    return conditions, base


def electrical_lines(benches):
    conditions, base = corner_columns(benches)
    head = ["Parameter", "Unit"] + [condition_label(condition, base) for condition in conditions] + ["Source"]
    rows = []
    for bench, figure, parameter, unit, how, style in ELECTRICAL:
        runs = benches[bench]
        cells = []
        for condition in conditions:
            run = runs.get(condition)
            cells.append(reduce_text(run.figure(figure), how, style) if run else "-")
        sources = sorted({run.netlist for run in runs.values()})
        rows.append([parameter, unit] + cells + [f"{bench}, {' and '.join(sources)}"])
    return table(head, rows)


def corner_lines(benches):
    conditions, base = corner_columns(benches)
    rows = []
    for condition in conditions:
        names = sorted(bench for bench, runs in benches.items() if condition in runs)
        rows.append([condition_label(condition, base), condition.process, f"{condition.vdd:.2f}",
                     fmt(condition.temp), condition.models, ", ".join(names)])
    return table(["Column", "MOS", "VDD (V)", "Temperature (C)", "Resistors/capacitors/bipolars", "Benches"],
                 rows)


def worst(benches, bench, figure, pick=max):
    """Worst figure of a bench over its corners, with the corner that gave it."""
    _, base = corner_columns(benches)
    found = [(pick(run.figure(figure)), condition) for condition, run in benches[bench].items()]
    value, condition = pick(found, key=lambda pair: pair[0])
    return value, condition_label(condition, base)


def typical(benches, bench, figure):
    for condition, run in benches[bench].items():
        if condition.process == "tt":
            return max(run.figure(figure))
    raise DatasheetError(f"bench {bench} has no run at tt")


def ns(picoseconds):
    return fmt(picoseconds / 1000, ".3g")


def timing_lines(benches):
    access, access_corner = worst(benches, "access", "t_access_ns")
    wake, wake_corner = worst(benches, "sleep", "wake_ns")

    def source(bench, words="every corner"):
        netlists = " and ".join(sorted({run.netlist for run in benches[bench].values()}))
        return f"{bench}, {words}, {netlists}"

    sweep = "; make r3-sweep at ff and ss"
    rows = [
        ["t_AA", "A edge to Q valid (address access time)", "",
         fmt(typical(benches, "access", "t_access_ns")), f"{fmt(access)} ({access_corner})", source("access")],
        ["t_RC", "A edge to next A edge (read cycle time)", ns(stimulus.READ_PERIOD_PS), "", "",
         source("pattern") + "; access"],
        ["t_WP", "WE high (write pulse)", ns(stimulus.CYCLE_WRITE_PS), "", "", source("pattern")],
        ["t_WL", "WE low between two writes", ns(stimulus.CYCLE_TURNAROUND_PS), "", "", source("pattern")],
        ["t_AW", "A valid to WE rising", ns(-stimulus.ADDRESS_SKEW_PS), "", "", source("pattern")],
        ["t_AS", "A valid to WE falling (address set-up)",
         ns(stimulus.CYCLE_WRITE_PS - stimulus.ADDRESS_SKEW_PS), "", "", source("pattern")],
        ["t_AH", "WE falling to A change (address hold)", "0", "", "", source("pattern") + sweep],
        ["t_DS", "D valid to WE falling (data set-up)", ns(stimulus.CYCLE_WRITE_PS), "", "", source("pattern")],
        ["t_DH", "WE falling to D change (data hold)", ns(-stimulus.DATA_SKEW_PS), "", "",
         source("pattern") + sweep],
        ["t_SL", "Last A edge to SLEEP rising", ns(stimulus.SLOW_PERIOD_PS), "", "", source("sleep")],
        ["t_WAKE", "SLEEP falling to READY and first read valid, the later of SLEEP just after CLK falls "
         "(the latest READY of the cycle) and just before CLK rises", "",
         fmt(typical(benches, "sleep", "wake_ns")), f"{fmt(wake)} ({wake_corner})", source("sleep")],
    ]
    return table(["Symbol", "Parameter", "Min (ns)", "Typ (ns)", "Max (ns)", "Source"], rows)


def spread(runs, figure):
    values = [value for run in runs for value in run.figure(figure)]
    return min(values), max(values)


def mismatch_lines(benches):
    rows = []
    for bench, figure, parameter, unit, style, source in [
        ("snm", "read_snm_mv", "Read static noise margin of the cell", "mV", ".1f", "snm, cell schematic"),
        ("sense", "margin_mv", "Sense margin: bit-line split 0.4 ns after SWL, less the offset", "mV", ".1f",
         "sense, extracted read path of bit 0, the drawn core's bit-line wiring as a load"),
        ("sense", "split_mv", "Sense-line split 0.4 ns after SWL", "mV", ".1f", "sense, as above"),
        ("sense", "offset_mv", "Sense amplifier input offset", "mV", ".1f", "sense, as above"),
        ("sense", "stage1_gain", "First-stage gain at the balance point", "", ".1f", "sense, as above"),
        ("sense", "wrong_way", "Reads with the data latch moving the wrong way", "", "d", "sense, as above"),
        ("sense", "read_errors", "Reads latching the wrong value", "", "d", "sense, as above"),
    ]:
        runs = benches[bench]
        conditions = {run.condition for run in runs}
        if len(conditions) != 1:
            raise DatasheetError(f"bench {bench}: samples at more than one corner")
        condition = conditions.pop()
        low, high = spread(runs, figure)
        rows.append([parameter, unit, f"{condition.process}, {condition.vdd:.2f} V, {fmt(condition.temp)} C",
                     str(len(runs)), fmt(low, style), fmt(high, style), source])
    return table(["Parameter", "Unit", "Corner", "Samples", "Least", "Most", "Source"], rows)


def core_lines(core_runs, values, report):
    by_condition = merge(core_runs)
    netlists = {value.netlist for value in values if value.row == "far_cell_split"}
    if not netlists:
        raise DatasheetError("the core's values.csv has no far_cell_split")
    source = ", ".join(sorted(NETLIST_WORDS.get(netlist, netlist) for netlist in netlists))
    rows = []
    for condition in sorted(by_condition, key=Condition.order):
        run = by_condition[condition]
        rows.append([f"{condition.process}, {condition.vdd:.2f} V, {fmt(condition.temp)} C",
                     fmt(max(run.figure("split_mv")), ".0f"), f"core, {source}"])
    lines = table(["Corner", "Far-cell bit-line split (mV)", "Source"], rows)
    area, drc, lvs = report
    return lines + ["", f"In the same run the drawn core measures {area:,.1f} um2. {drc} {lvs}"]


LATCH_CLEARED_MV = 100         # the output latch must rest cleared in the operating point


def noise_lines(noise_runs, commit, sense_runs):
    by_condition = merge(noise_runs)
    for run in noise_runs:
        if run.figure("out_mv")[0] > LATCH_CLEARED_MV:
            raise DatasheetError(f"{run.folder}: the output latch is not cleared in the operating point")
    rows = []
    for condition in sorted(by_condition, key=Condition.order):
        run = by_condition[condition]
        rows.append([f"{condition.process}, {condition.vdd:.2f} V, {fmt(condition.temp)} C",
                     fmt(run.figure("noise_gain")[0], ".0f"), fmt(run.figure("noise_input_uv")[0], ".0f"),
                     fmt(run.figure("noise_density_nv")[0], ".1f"),
                     fmt(run.figure("noise_density_1mhz_nv")[0], ".1f")])
    frequencies = {run.figure("noise_density_mhz")[0] for run in noise_runs}
    if frequencies != {100}:
        raise DatasheetError(f"the noise density is given at {sorted(frequencies)} MHz, not 100 MHz")
    noisiest = max(by_condition.values(), key=lambda run: run.figure("noise_input_uv")[0])
    noise_mv = noisiest.figure("noise_input_uv")[0] / 1000
    margin_mv, _ = spread(sense_runs, "margin_mv")
    _, base = corner_columns({"noise": by_condition})
    head = ["Corner", "Gain at 1 MHz", "Input noise, 1 MHz to 100 GHz (uV rms)",
            "Density at 100 MHz (nV/rtHz)", "Density at 1 MHz (nV/rtHz)"]
    return ([f"The estimate comes from `make sense-noise` on {commit} (bench/block/sense_noise.sp, "
             "schematic).", ""] + table(head, rows)
            + ["", f"The largest estimate, {fmt(noise_mv, '.2f')} mV rms at "
                   f"{condition_label(noisiest.condition, base)}, is {fmt(margin_mv / noise_mv, '.0f')} times "
                   f"smaller than the least sense margin of section 8.2 ({fmt(margin_mv, '.1f')} mV)."])


# Figures of the model bench's command.log that the datasheet shows; the
# bench prints more, and every line must still read as a figure.
MODEL_TIMES = [
    ("t_access_model_ns",  "Access time, model", "ns", ".3f"),
    ("t_access_macro_ns",  "Access time, whole-macro run", "ns", ".3f"),
    ("access_error_pct",   "Model error", "%", ".2f"),
    ("act_width_model_ns", "ACT width, model", "ns", ".3f"),
    ("act_width_macro_ns", "ACT width, whole-macro run", "ns", ".3f"),
    ("pulse_ratio_model",  "ACT width over access time, model", "", ".2f"),
]
MODEL_PARAMETERS = [
    ("model_t_atd_ns",     "t_ATD, pin to ATD", "ns", ".3f"),
    ("model_t_eq_ns",      "t_EQ, decode timer", "ns", ".3f"),
    ("model_t_decode_ns",  "t_decode, latch input delay and compare", "ns", ".3f"),
    ("model_t_swl_ns",     "t_SWL, EQ falling to section word line", "ns", ".3f"),
    ("model_c_bl_ff",      "C_BL, bit line", "fF", ".1f"),
    ("model_dv_sense_mv",  "dV_sense, split handed to the amplifier", "mV", ".0f"),
    ("model_i_cell_ua",    "I_cell, cell read current", "uA", ".1f"),
    ("model_t_sense_ns",   "t_sense, sense amplifier", "ns", ".3f"),
    ("model_t_out_ns",     "t_out, data latch and output driver", "ns", ".3f"),
    ("model_t_restart_ns", "t_restart, added by a restarted read", "ns", ".3f"),
    ("model_e_access_pj",  "Energy per access", "pJ", ".2f"),
    ("model_i_idle_ua",    "Idle current", "uA", ".3f"),
    ("model_i_sleep_ua",   "Power-down current", "uA", ".3f"),
]


def read_command_log(path, known):
    """Figures that a command bench printed; '#' lines are its cost notes."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no command.log")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise DatasheetError(f"{path}:{index}: line not read: {line.strip()}")
        name, text = found.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{index}: {name} printed twice")
        figures[name] = number(text, f"{path}:{index}")
    missing = sorted(known - set(figures))
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_model_runs(spec, corners):
    """Model bench figures by corner, each corner's condition taken from a macro bench."""
    base = Path(spec) / "model"
    if not base.is_dir():
        return {}
    known = {name for name, *_ in MODEL_TIMES + MODEL_PARAMETERS}
    runs = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        if folder.name not in corners:
            raise DatasheetError(f"{folder}: corner {folder.name} is not run by the macro benches")
        runs[folder.name] = read_command_log(folder / "command.log", known)
    return runs


def model_lines(values, model_runs, corners):
    rows = [value for value in values if value.row == "model_agreement"]
    if not rows:
        return ["Not built. The sign-off run has no model_agreement row."]
    for value in rows:
        run = model_runs.get(folder_name(value.where))
        if run is None:
            raise DatasheetError(f"model_agreement at {value.where} has no model bench run")
        if not math.isclose(run["access_error_pct"], value.value, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"model at {value.where}: access_error_pct is {run['access_error_pct']}, "
                                 f"values.csv has {value.value}")
    order = [corner for corner in PROCESS_ORDER if corner in model_runs]
    head = ["Parameter", "Unit"] + [f"{corner}, {fmt(corners[corner].vdd, '.2f')} V, {fmt(corners[corner].temp)} C"
                                    for corner in order]

    def body(entries):
        return [[words, unit] + [fmt(model_runs[corner][name], style) for corner in order]
                for name, words, unit, style in entries]

    return (["The model bench runs the block decks of bench/model/ at each corner, writes the model's "
             "parameters, runs the model in Icarus on two reads from idle and runs the same two reads on the "
             "whole macro (core, row decoder and read paths extracted, capacitance only, with the control path "
             "from schematics). The error "
             "is the larger of the two reads' differences. The access times and ACT widths below are the "
             "model's and the whole-macro run's.", ""]
            + table(head, body(MODEL_TIMES))
            + ["", "The model's parameters at each corner, as the same runs measured them, are given below. "
                   "Their sum by the access equation is the model's access time from idle.", ""]
            + table(head, body(MODEL_PARAMETERS)))


LOGIC_ROWS = [
    ("logic_bench",     "Failed checks of the testbench around the model", "", "d"),
    ("logic_reset",     "Unknown outputs of twr_wake after reset, RTL and flow netlist", "", "d"),
    ("flow_violations", "DRC and routing violations after the OpenROAD flow", "", "d"),
    ("flow_slack_slow", "Worst setup or hold slack, slow corner, 5 % derate, 200 MHz", "ns", ".3f"),
    ("flow_slack_fast", "Worst setup or hold slack, fast corner, 5 % derate, 200 MHz", "ns", ".3f"),
]


def logic_lines(values):
    found = {value.row: value for value in values if value.row in dict((row, 0) for row, *_ in LOGIC_ROWS)}
    if not found:
        return ["Not built. The sign-off run has no logic or flow row."]
    body = []
    for row, words, unit, style in LOGIC_ROWS:
        if row not in found:
            raise DatasheetError(f"values.csv has no {row} row beside the other logic rows")
        body.append([words, unit, fmt(found[row].value, style)])
    return table(["Figure", "Unit", "Value"], body)


def model_corners(benches):
    """Condition of each sign-off corner, from the pattern bench, which runs at every corner."""
    corners = {}
    for condition in benches["pattern"]:
        corners.setdefault(condition.process, condition)
    return corners


def source_lines(run):
    return [f"The tables marked as generated were written by `python3 -m towerwordram.datasheet` "
            f"(`make datasheet`) from {run}."]


# ---------------------------------------------------------------- document
def read_report(core_spec):
    """Area and the DRC and LVS verdicts of the core's sign-off run, as sentences."""
    path = Path(core_spec).parent / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        area = number(str(report["figures"]["twr_core.area_um2"]), path)
        sentences = []
        for check, words in (("drc", "DRC in the PDK's KLayout decks"), ("lvs", "LVS")):
            entry = report["checks"][check]
            items = "; ".join(f"{item['name']}: {item['text']}" for item in entry["items"])
            if not items:
                raise DatasheetError(f"{path}: {check} has no item")
            notes = "".join(f" Note: {note}." for note in entry.get("notes", []))
            sentences.append(f"{words}: {entry['status']} ({items}).{notes}")
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    return area, sentences[0], sentences[1]


def read_commit(folder):
    path = Path(folder) / "commit"
    if not path.is_file():
        raise DatasheetError(f"{path}: no commit file")
    text = path.read_text().strip()
    if not text:
        raise DatasheetError(f"{path}: empty")
    return text


def regions(macro, core, noise, run):
    values = read_values(macro, MACRO_ROWS)
    check_values(values, macro, MACRO_ROWS)
    core_values = read_values(core, CORE_ROWS)
    check_values(core_values, core, CORE_ROWS)

    benches = {bench: merge(read_runs(macro, bench)) for bench in MACRO_BENCHES}
    samples = {bench: read_runs(macro, bench) for bench in ("snm", "sense")}
    core_runs = read_runs(core, "core")
    noise_runs = read_runs(Path(noise) / "spec", "sense_noise")

    generated = "<!-- Generated by python3 -m towerwordram.datasheet; do not edit. -->"
    parts = {
        "source": source_lines(run),
        "corners": corner_lines(benches),
        "timing": timing_lines(benches),
        "electrical": electrical_lines(benches),
        "mismatch": mismatch_lines(samples),
        "core": core_lines(core_runs, core_values, read_report(core)),
        "noise": noise_lines(noise_runs, read_commit(noise), samples["sense"]),
        "logic": logic_lines(values),
        "model": model_lines(values, read_model_runs(macro, model_corners(benches)), model_corners(benches)),
    }
    return {name: "\n".join([generated] + lines) for name, lines in parts.items()}


def fill(text, parts):
    """Replace each marked region of the document; every part needs exactly one region."""
    lines = text.splitlines()
    output, inside, seen = [], None, []
    for line_number, line in enumerate(lines, start=1):
        found = MARKER.match(line.strip())
        if not found:
            if inside is None:
                output.append(line)
            continue
        kind, name = found.groups()
        if kind == "BEGIN":
            if inside is not None:
                raise DatasheetError(f"line {line_number}: region {name} opens inside {inside}")
            if name not in parts:
                raise DatasheetError(f"line {line_number}: unknown region {name}")
            if name in seen:
                raise DatasheetError(f"line {line_number}: region {name} appears twice")
            output += [line, parts[name]]
            inside = name
            seen.append(name)
        else:
            if inside != name:
                raise DatasheetError(f"line {line_number}: region {name} closes without opening")
            output.append(line)
            inside = None
    if inside is not None:
        raise DatasheetError(f"region {inside} is not closed")
    missing = sorted(set(parts) - set(seen))
    if missing:
        raise DatasheetError(f"no region for {', '.join(missing)}")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated tables of the datasheet.")
    parser.add_argument("--macro", type=Path, required=True, help="spec folder of the macro's sign-off run")
    parser.add_argument("--core", type=Path, required=True, help="spec folder of the core's sign-off run")
    parser.add_argument("--noise", type=Path, required=True, help="folder of make sense-noise")
    parser.add_argument("--run", required=True, help="words that name the sign-off run")
    parser.add_argument("datasheet", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.datasheet.is_file():
            raise DatasheetError(f"{arguments.datasheet}: no datasheet")
        parts = regions(arguments.macro, arguments.core, arguments.noise, arguments.run)
        text = fill(arguments.datasheet.read_text(), parts)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
