# ----------------------------------------------------------------------
# model_bench.py  Model bench: block runs, model and whole macro
# ----------------------------------------------------------------------
"""Run as the model bench's command: python3 -m towerwordram.model_bench.

Works in $SIGNOFF_DIR and prints each figure as "name = value".
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from towerwordram import figures, stimulus
from towerwordram.waves import WaveError, Waves

DECKS = Path("bench/model")
MODEL_SOURCES = ["model/towerwordram.sv", "rtl/twr_wake.sv"]
STDCELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1"]
LEAF_SCHEMATICS = ["spice/twr_bitcell.sp", "spice/twr_precharge.sp", "spice/twr_section_gate.sp"]
MACRO_TOP = ["spice/towerwordram.sp", "bench/macro_harness.inc"]
PARAMETER_FILE = "towerwordram.params"

BITS = 8
COLUMNS = 16
NS = 1e-9
PS = 1e-12

# The split handed to the sense amplifier, the dV_sense of the model's
# bit-line term. The sense term is timed from the same split.
DV_SENSE_MV = 100.0

# ---------------------------------------------------------------- whole-macro reads
# SLEEP falls 50 ps into the run and CLK gives four edges 1 ns apart, so
# READY rises at about 2.7 ns instead of 10.6 ns at 200 MHz. The reads
# compared with the model come later, from idle.
SLEEP_FALL_PS = 50
WAKE_CLOCK_RISES_PS = [600, 1600, 2600, 3600]
CLOCK_HIGH_PS = 500
WAKE_WORD = 10
MACRO_READS = [5, 10]
READ_GAP_PS = 1500             # beyond the ACT width, for the shut-off and precharge


class BenchError(Exception):
    """A run failed or a figure could not be read."""


# ---------------------------------------------------------------- runs
@dataclass
class Cost:
    deck: str
    cpu_s: float
    analysis_s: float = float("nan")
    points: int = 0
    iterations: int = 0


@dataclass
class Run:
    folder: Path
    root: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: str
    costs: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                folder=Path(os.environ["SIGNOFF_DIR"]),
                root=Path.cwd(),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                corner=os.environ["SIGNOFF_CORNER"],
                temp=os.environ.get("SIGNOFF_TEMP", ""),
            )
        except (KeyError, ValueError) as error:
            raise BenchError(f"the signoff environment is incomplete ({error})") from None


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rusage_value(log, label, kind=float):
    found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    return kind(found[-1]) if found else (float("nan") if kind is float else 0)


FATAL_LOG_LINES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted|no simulations run",
                             re.I | re.M)


def simulate(run, deck, outputs):
    """Run one deck of bench/model in the run folder; outputs must exist after it."""
    source = run.root / DECKS / deck
    if not source.is_file():
        raise BenchError(f"{source}: no such deck")
    shutil.copy(source, run.folder / deck)
    for name in outputs:
        (run.folder / name).unlink(missing_ok=True)
    before = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck], cwd=run.folder, capture_output=True, text=True)
    cost = Cost(deck, child_cpu_seconds() - before)
    log = result.stdout + result.stderr
    (run.folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice ended with status {result.returncode}")
    fatal = FATAL_LOG_LINES.search(log)
    if fatal:
        raise BenchError(f"{deck}: ngspice reported '{fatal.group(0).strip()}'")
    for name in outputs:
        if not (run.folder / name).is_file():
            raise BenchError(f"{deck}: wrote no {name}")

    # run.log gathers every deck's log, so the rusage lines of the whole
    # bench add up where the cost table of CI reads them
    with open(run.folder / "run.log", "a") as gathered:
        gathered.write(log)
    cost.analysis_s = rusage_value(log, "Total analysis time (seconds)")
    cost.points = rusage_value(log, "Accepted timepoints", int)
    cost.iterations = rusage_value(log, "Total iterations", int)
    run.costs.append(cost)
    return log


def echoed(log, names, deck):
    """Figures that a deck echoes as "name = value", each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{deck}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is not finite")
        values[name] = value
    return values


def deck_parameters(text):
    """The .param lines of a deck, in seconds where they carry the n suffix."""
    values = {}
    for name, number, suffix in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(n?)\s*$", text, re.M):
        values[name] = float(number) * (NS if suffix else 1.0)
    return values


# ---------------------------------------------------------------- setup
def subcircuit_names(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(pdk_root, defined):
    """The kit buffers of the decks that the cell netlist does not define."""
    library = (Path(pdk_root) / STDCELL_SPICE).read_text()
    cells = []
    for name in KIT_CELLS:
        if name in defined:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", library, re.M | re.S)
        if not match:
            raise BenchError(f"the kit has no {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def wiring(netlist_text, cell="twr_core"):
    """Largest wiring capacitance of a bit line and of a section word line of the extracted core.

    Every capacitor on a net counts in full, couplings as if to ground.
    """
    total = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + value
    bit_lines = [value for net, value in total.items() if re.fullmatch(r"BLB?\d+", net)]
    word_lines = [value for net, value in total.items() if re.fullmatch(r"swl\d+_\d+", net, re.I)]
    if len(bit_lines) != 2 * COLUMNS or len(word_lines) != 2 * COLUMNS:
        raise BenchError(f"the extracted core has wiring on {len(bit_lines)} bit lines and "
                         f"{len(word_lines)} section word lines, not {2 * COLUMNS} each")
    return max(bit_lines), max(word_lines)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def write_setup(run):
    netlist_text = run.netlist.read_text()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    (run.folder / "model_kit_cells.spice").write_text(kit_cells(pdk_root, subcircuit_names(netlist_text)))
    lines = [
        "* model_setup.inc  Generated by python3 -m towerwordram.model_bench",
        f".include {run.header}",
        f".include {run.netlist}",
        ".include model_kit_cells.spice",
    ] + [f".include {run.root / path}" for path in LEAF_SCHEMATICS]
    (run.folder / "model_setup.inc").write_text("\n".join(lines) + "\n")
    bit_line, word_line = wiring(netlist_text)
    (run.folder / "model_loads.inc").write_text(
        "* model_loads.inc  Generated by python3 -m towerwordram.model_bench\n"
        f".param bl_wire={bit_line * 1e15:.3f}f swl_wire={word_line * 1e15:.3f}f\n"
    )
    (run.folder / "macro_top.inc").write_text(
        "* macro_top.inc  Generated by python3 -m towerwordram.model_bench\n"
        + "".join(f".include {run.root / path}\n" for path in MACRO_TOP)
    )
    return bit_line, word_line


# ---------------------------------------------------------------- read path bench
class Edges:
    """Mid-supply crossings of one bench's waves."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.half = vdd / 2

    def first(self, name, after, direction=0, within=None, what=""):
        stop = self.waves.time[-1] if within is None else min(after + within, self.waves.time[-1])
        times = self.waves.crossings(name, self.half, after, stop, direction=direction)
        if not times:
            sense = {1: "rise", -1: "fall", 0: "edge"}[direction]
            raise WaveError(f"no {sense} of {name} after {after / NS:.3f} ns{what}")
        return times[0]

    def level(self, name, time):
        return self.waves.at(name, time) > self.half


def split_time(waves, start, difference_v, stop):
    """First time after start at which |BL - BLB| reaches difference_v."""
    split = abs(waves.column("bl0") - waves.column("blb0"))
    inside = (waves.time >= start) & (waves.time <= stop)
    indices = [index for index in range(len(waves.time)) if inside[index] and split[index] >= difference_v]
    if not indices:
        raise WaveError(f"the bit lines never split by {difference_v * 1e3:.0f} mV after {start / NS:.3f} ns")
    k = indices[0]
    if k == 0 or split[k - 1] >= difference_v:
        return float(waves.time[k])
    fraction = (difference_v - split[k - 1]) / (split[k] - split[k - 1])
    return float(waves.time[k - 1] + fraction * (waves.time[k] - waves.time[k - 1]))


# Word and bit-0 value of each read of read_path.sp, in deck order
READ_PATH_READS = [("read_at", "swl5", 0), ("second_at", "swl10", 1), ("restart_at", "swl5", 0)]
WAKE_BIT = 1


def read_path_terms(waves, times, vdd, dv_sense=DV_SENSE_MV * 1e-3):
    """Terms of the access equation, ACT, write, energy and idle current, in seconds, J and A."""
    edges = Edges(waves, vdd)
    period = times["second_at"] - times["read_at"]

    hold = edges.first("hold", times["hold_at"] - 0.1 * NS, -1, within=NS, what=" (HOLD)")
    hold_release = edges.first("eq", hold, -1, what=" (read after HOLD)")
    wake_q = edges.first("q", hold, +1, what=" (read after HOLD)")
    if wake_q > times["read_at"]:
        raise WaveError("the read after HOLD never reached Q")

    reads = {}
    for label, word_line, bit in READ_PATH_READS:
        start = edges.first("a0", times[label] - 0.1 * NS, 0, within=NS, what=f" ({label})")
        atd = edges.first("atd", start, +1, within=2 * NS, what=f" ({label})")
        release = edges.first("eq", atd, -1, within=5 * NS, what=f" ({label})")
        rise = edges.first(word_line, release, +1, within=3 * NS, what=f" ({label})")
        split = split_time(waves, rise, dv_sense, rise + 3 * NS)
        sensed = edges.first("sa_out", rise, +1 if bit else -1, within=5 * NS, what=f" ({label})")
        output = edges.first("q", sensed, +1 if bit else -1, within=3 * NS, what=f" ({label})")
        reads[label] = dict(start=start, atd=atd, release=release, rise=rise, split=split,
                            sensed=sensed, output=output)

    idle = [reads["read_at"], reads["second_at"]]
    restart = reads["restart_at"]
    if restart["output"] > times["write_at"]:
        raise WaveError("the restarted read never reached Q before the write")
    if edges.level("q", times["write_at"]) != bool(READ_PATH_READS[2][2]):
        raise WaveError("Q holds the wrong value after the restarted read")

    act_rise = edges.first("act", idle[0]["start"], +1, within=3 * NS, what=" (read from idle)")
    act_fall = edges.first("act", idle[0]["release"], -1, within=period, what=" (read from idle)")
    restart_act_fall = edges.first("act", restart["release"], -1, what=" (restarted read)")

    write = edges.first("we", times["write_at"] - 0.1 * NS, +1, within=NS, what=" (write)")
    write_atd = edges.first("atd", write, +1, within=2 * NS, what=" (write)")
    write_release = edges.first("eq", write_atd, -1, within=5 * NS, what=" (write)")
    write_line = edges.first("swl5", write_release, +1, within=3 * NS, what=" (write)")
    flipped = edges.first("xcell5.q", write_line, +1, within=3 * NS, what=" (write)")

    # Energy of one read cycle: the restarted read from its edge until the
    # write, which recharges the bit lines that the read before discharged
    # as a read in steady cycling does. VHEADER and VBIT are ammeters, on
    # the header's supply and on bit 0's share of VDDP, VARR and VOUT
    # supplies, so the signs differ.
    if restart_act_fall > write - 0.5 * NS:
        raise WaveError("the restarted read's ACT runs into the write")

    def charge(begin, end):
        header = waves.integral(waves.column("i(vheader)"), begin, end)
        bit = waves.integral(waves.column("i(vbit)"), begin, end)
        cells = -waves.integral(waves.column("i(varr)"), begin, end)
        output = -waves.integral(waves.column("i(vout)"), begin, end)
        return header + (BITS - 1) * bit + BITS * output, cells

    periphery, cells = charge(restart["start"] - 0.1 * NS, write - 0.1 * NS)
    energy = vdd * (periphery + BITS * cells)

    # Idle current before the first read from idle, after the wake-up read's
    # shut-off has switched the precharge back on
    wake_act_fall = edges.first("act", hold_release, -1, what=" (read after HOLD)")
    precharge_on = edges.first("pre_b0", wake_act_fall, -1, what=" (read after HOLD)")
    window_end = idle[0]["start"] - 0.1 * NS
    window_begin = window_end - 0.5 * NS
    if precharge_on > window_begin - 0.2 * NS:
        raise WaveError("the read after HOLD is not over before the idle window")
    periphery, cells = charge(window_begin, window_end)
    idle_current = (periphery + COLUMNS * cells) / (window_end - window_begin)

    def worst(term):
        return max(term(read) for read in idle)

    restarted = (restart["output"] - restart["start"]) - (idle[0]["output"] - idle[0]["start"])
    return {
        "t_atd": worst(lambda read: read["atd"] - read["start"]),
        "t_decode": worst(lambda read: read["release"] - read["atd"]),
        "t_swl": worst(lambda read: read["rise"] - read["release"]),
        "split": worst(lambda read: read["split"] - read["rise"]),
        "t_sense": worst(lambda read: read["sensed"] - read["split"]),
        "t_out": worst(lambda read: read["output"] - read["sensed"]),
        "access": worst(lambda read: read["output"] - read["start"]),
        "restart_measured": restarted,
        "t_restart": max(restarted, 0.0),
        "t_hold": hold_release - hold,
        "t_eq": write_release - write_atd,
        "t_act": act_fall - act_rise,
        "t_write": flipped - write_line,
        "energy": energy,
        "idle_current": idle_current,
    }


# ---------------------------------------------------------------- cell and sleep benches
CELL_FIGURES = ["c_bl_ff", "i_cell_ua", "read_q_v", "read_qb_v", "bl_start_v", "bl_fall_mv", "sl_fall_mv"]


def cell_terms(values, vdd):
    if values["read_q_v"] > vdd / 4 or values["read_qb_v"] < 3 * vdd / 4:
        raise BenchError("cell.sp: the read cell did not hold its 0")
    if not 20 <= values["bl_fall_mv"] <= 300:
        raise BenchError(f"cell.sp: the test current moved BL by {values['bl_fall_mv']:.1f} mV")
    if values["c_bl_ff"] <= 0 or values["i_cell_ua"] <= 0:
        raise BenchError("cell.sp: C_BL or I_cell is not positive")
    return values["c_bl_ff"], values["i_cell_ua"]


SLEEP_WINDOW = (15 * NS, 20 * NS)


def sleep_current(waves, vdd):
    begin, end = SLEEP_WINDOW
    if waves.at("ready", end) > vdd / 2:
        raise WaveError("READY is high in power-down")
    if waves.at("vddp", end) > 0.1 * vdd:
        raise WaveError("VDDP is not discharged in power-down")
    supply = -waves.integral(waves.column("i(vdd)"), begin, end) / (end - begin)
    column = -waves.integral(waves.column("i(varr)"), begin, end) / (end - begin)
    return supply + COLUMNS * column


# ---------------------------------------------------------------- parameters
PARAMETER_ORDER = [
    "t_atd_ns", "t_eq_ns", "t_decode_ns", "t_swl_ns", "c_bl_ff", "dv_sense_mv", "i_cell_ua",
    "t_sense_ns", "t_out_ns", "t_restart_ns", "t_hold_ns", "t_act_ns", "t_write_ns",
    "e_access_pj", "i_idle_ua", "i_sleep_ua",
]


def model_parameters(terms, c_bl_ff, i_cell_ua, sleep_a):
    return {
        "t_atd_ns": terms["t_atd"] / NS,
        "t_eq_ns": terms["t_eq"] / NS,
        "t_decode_ns": terms["t_decode"] / NS,
        "t_swl_ns": terms["t_swl"] / NS,
        "c_bl_ff": c_bl_ff,
        "dv_sense_mv": DV_SENSE_MV,
        "i_cell_ua": i_cell_ua,
        "t_sense_ns": terms["t_sense"] / NS,
        "t_out_ns": terms["t_out"] / NS,
        "t_restart_ns": terms["t_restart"] / NS,
        "t_hold_ns": terms["t_hold"] / NS,
        "t_act_ns": terms["t_act"] / NS,
        "t_write_ns": terms["t_write"] / NS,
        "e_access_pj": terms["energy"] * 1e12,
        "i_idle_ua": terms["idle_current"] * 1e6,
        "i_sleep_ua": sleep_a * 1e6,
    }


def parameter_text(parameters, title):
    lines = [
        "# " + "-" * 70,
        f"# {PARAMETER_FILE}  {title}",
        "# " + "-" * 70,
        "# Generated by python3 -m towerwordram.model_bench from the block runs",
        "# of the model bench at this corner. Do not edit.",
        "",
    ]
    for name in PARAMETER_ORDER:
        lines.append(f"{name:<14}{parameters[name]:.6g}")
    return "\n".join(lines) + "\n"


def model_access_ns(parameters):
    """The access equation, as the model evaluates it, for a read from idle."""
    p = parameters
    split = p["c_bl_ff"] * p["dv_sense_mv"] / p["i_cell_ua"] / 1000.0
    return p["t_atd_ns"] + max(p["t_eq_ns"], p["t_decode_ns"]) + p["t_swl_ns"] + split + p["t_sense_ns"] + p["t_out_ns"]


# ---------------------------------------------------------------- whole macro
def initial_word(address):
    """Word that the macro benches' array state holds: the inverse checkerboard."""
    return stimulus.checkerboard(address) ^ 0xFF


def macro_sequence(parameters):
    """Pin edges of the whole-macro run, its stop time and the read start times, in ps."""
    p = parameters
    access_ps = round(model_access_ns(p) * 1000)
    act_ps = round(p["t_act_ns"] * 1000)
    ready_ps = WAKE_CLOCK_RISES_PS[2] + 300
    first = ready_ps + round(p["t_hold_ns"] * 1000) + act_ps + READ_GAP_PS
    starts = [first]
    for _ in MACRO_READS[1:]:
        starts.append(starts[-1] + round(p["t_atd_ns"] * 1000) + act_ps + READ_GAP_PS)
    starts = [100 * math.ceil(start / 100) for start in starts]
    stop = 100 * math.ceil((starts[-1] + 1.25 * access_ps + 500) / 100)

    edges = {pin: [(0, 0)] for pin in stimulus.DRIVEN_PINS}
    for bit, pin in enumerate(stimulus.ADDRESS_PINS):
        edges[pin] = [(0, (WAKE_WORD >> bit) & 1)]
    edges["sleep"] = [(0, 1), (SLEEP_FALL_PS, 0)]
    for start, address in zip(starts, MACRO_READS):
        for bit, pin in enumerate(stimulus.ADDRESS_PINS):
            level = (address >> bit) & 1
            if edges[pin][-1][1] != level:
                edges[pin].append((start, level))
    checks = [stimulus.Check(stop_at - stimulus.CHECK_LEAD_PS, address, initial_word(address), "model", start)
              for start, stop_at, address in zip(starts, starts[1:] + [stop], MACRO_READS)]
    return stimulus.Stimulus("macro", stop, edges, checks)


def clock_source():
    points = ["0 0"]
    for rise in WAKE_CLOCK_RISES_PS:
        for time, level in ((rise, 0), (rise + stimulus.SOURCE_EDGE_PS, 1),
                            (rise + CLOCK_HIGH_PS, 1), (rise + CLOCK_HIGH_PS + stimulus.SOURCE_EDGE_PS, 0)):
            points.append(f"{time / 1000:.3f}n {'{vdd}' if level else '0'}")
    return f"VCLK_SRC clk_src 0 PWL({' '.join(points)})"


def macro_stimulus_text(sequence):
    head = [
        "*" + "-" * 70,
        "* macro_stimulus.inc  Generated by python3 -m towerwordram.model_bench",
        "*" + "-" * 70,
        f".param stop_time={sequence.stop_ps / 1000:.3f}n",
        clock_source(),
    ]
    return "\n".join(head + sequence.pwl_lines() + sequence.power_up_lines()) + "\n"


def macro_reads(waves, sequence, vdd):
    """Access, ACT width and energy of each checked read of the macro run, from idle."""
    reads = []
    starts = [check.start_ps for check in sequence.checks] + [sequence.stop_ps]
    ready = waves.crossings("ready", vdd / 2, waves.time[0], starts[0] * PS, direction=1)
    if not ready:
        raise WaveError("READY never rose before the first read")
    for check, next_start in zip(sequence.checks, starts[1:]):
        edge = figures.address_edge(waves, sequence, check.start_ps, vdd)
        if waves.at("xdut.act", edge) > vdd / 2:
            raise WaveError(f"the read at {edge / NS:.3f} ns does not start from idle")
        stop = check.time_ps * PS
        settled = figures.settle_time(waves, edge, stop, check.word, vdd)
        if settled is None:
            raise WaveError(f"the read of word {check.address} at {edge / NS:.3f} ns returned the wrong word")
        end = next_start * PS - 0.1 * NS
        rises = waves.crossings("xdut.act", vdd / 2, edge, end, direction=1)
        falls = waves.crossings("xdut.act", vdd / 2, rises[0], end, direction=-1) if rises else []
        width = falls[0] - rises[0] if falls else None
        energy = vdd * -waves.integral(waves.column("i(vddm)"), edge - 0.1 * NS, end) if falls else None
        reads.append({"address": check.address, "edge": edge, "access": settled - edge,
                      "act_width": width, "energy": energy})
    if reads[0]["act_width"] is None:
        raise WaveError("the first read's ACT does not end before the next read")
    return reads


# ---------------------------------------------------------------- model in Icarus
def testbench_text(sequence, reads, stop_ns):
    words = ", ".join(f"8'h{initial_word(address):02x}" for address in range(32))
    events = [(SLEEP_FALL_PS / 1000, "SLEEP = 1'b0;")]
    for rise in WAKE_CLOCK_RISES_PS:
        events.append((rise / 1000 + 0.025, "CLK = 1'b1;"))
        events.append(((rise + CLOCK_HIGH_PS) / 1000 + 0.025, "CLK = 1'b0;"))
    for index, read in enumerate(reads):
        events.append((read["edge"] / NS, f"A = 5'd{read['address']}; edge_at[{index}] = $realtime;"))
        end = reads[index + 1]["edge"] / NS - 0.05 if index + 1 < len(reads) else stop_ns
        events.append((end, f'$display("read {index} word %h expected %h access_ns %.4f act_ns %.4f '
                            f'model_access_ns %.4f", Q, initial_words[{read["address"]}], '
                            f'changed_at - edge_at[{index}], dut.act_width_ns, dut.t_access_ns);'))
    events.sort(key=lambda event: event[0])
    lines = [
        "// model_tb.sv  Generated by python3 -m towerwordram.model_bench",
        "`timescale 1ns / 1ps",
        "module model_bench_tb;",
        "    logic [4:0] A;",
        "    logic [7:0] D = 8'h00;",
        "    logic       WE = 1'b0;",
        "    logic       SLEEP;",
        "    logic       CLK = 1'b0;",
        "    wire  [7:0] Q;",
        "    wire        READY;",
        f"    realtime    edge_at [{len(reads)}];",
        "    realtime    changed_at = 0.0;",
        f"    logic [7:0] initial_words [32] = '{{{words}}};",
        "",
        "    towerwordram dut (.A(A), .D(D), .WE(WE), .SLEEP(SLEEP), .CLK(CLK), .Q(Q),",
        "                      .READY(READY), .VDD(1'b1), .VSS(1'b0));",
        "",
        "    always @(Q) changed_at = $realtime;",
        "",
        "    // The array starts in the state of the macro run, set 1 ps in so",
        "    // that the model's own power-up fill comes first.",
        "    initial begin",
        f"        A = 5'd{WAKE_WORD};",
        "        SLEEP = 1'b1;",
        "        #0.001;",
        "        for (int k = 0; k < 32; k++) dut.memory[k] = initial_words[k];",
    ]
    now = 0.001
    for time, action in events:
        lines.append(f"        #{time - now:.3f} {action}")
        now = time
    lines += [
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def run_model(run, sequence, reads, parameter_path):
    pdk_root = os.environ.get("PDK_ROOT", "")
    bench = run.folder / "model_tb.sv"
    bench.write_text(testbench_text(sequence, reads, sequence.stop_ps / 1000))
    program = run.folder / "model_tb.vvp"
    sources = [str(run.root / path) for path in MODEL_SOURCES] + [str(Path(pdk_root) / STDCELL_VERILOG)]
    before = child_cpu_seconds()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "model_bench_tb", str(bench)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", str(program), f"+towerwordram_params={parameter_path}"],
                            capture_output=True, text=True)
    run.costs.append(Cost("model_tb.sv", child_cpu_seconds() - before))
    (run.folder / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model stopped with status {result.returncode}: {result.stdout.strip()[-300:]}")
    found = re.findall(r"^read (\d+) word (\S+) expected (\S+) access_ns (\S+) act_ns (\S+) model_access_ns (\S+)$",
                       result.stdout, re.M)
    if len(found) != len(reads):
        raise BenchError(f"the model printed {len(found)} reads, not {len(reads)}")
    results = []
    for index, word, expected, access, act, equation in found:
        if word != expected:
            raise BenchError(f"the model read {word} instead of {expected} in read {index}")
        results.append({"access": float(access), "act_width": float(act), "equation": float(equation)})
    return results


# ---------------------------------------------------------------- main
def error_percent(model, transistors):
    return 100.0 * abs(model - transistors) / transistors


def bench(run):
    figures_out = {}
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "run.log").unlink(missing_ok=True)
    bit_line, word_line = write_setup(run)

    log = simulate(run, "cell.sp", [])
    c_bl_ff, i_cell_ua = cell_terms(echoed(log, CELL_FIGURES, "cell.sp"), run.vdd)

    simulate(run, "read_path.sp", ["read_path_waves.txt"])
    times = deck_parameters((run.folder / "read_path.sp").read_text())
    terms = read_path_terms(Waves.load(run.folder / "read_path_waves.txt"), times, run.vdd)

    simulate(run, "sleep.sp", ["sleep_waves.txt"])
    sleep_a = sleep_current(Waves.load(run.folder / "sleep_waves.txt"), run.vdd)

    parameters = model_parameters(terms, c_bl_ff, i_cell_ua, sleep_a)
    parameter_path = run.folder / PARAMETER_FILE
    parameter_path.write_text(parameter_text(parameters, f"Model parameters at {run.corner}, {run.vdd:g} V, {run.temp} C"))

    sequence = macro_sequence(parameters)
    (run.folder / "macro_stimulus.inc").write_text(macro_stimulus_text(sequence))
    simulate(run, "macro.sp", ["macro_waves.txt"])
    waves = Waves.load(run.folder / "macro_waves.txt")
    if waves.time[-1] < sequence.stop_ps * PS * 0.999:
        raise BenchError("the macro run stopped early")
    transistors = macro_reads(waves, sequence, run.vdd)

    model = run_model(run, sequence, transistors, parameter_path)

    errors = [error_percent(m["access"], t["access"] / NS) for m, t in zip(model, transistors)]
    figures_out["access_error_pct"] = max(errors)
    figures_out["t_access_model_ns"] = max(m["access"] for m in model)
    figures_out["t_access_macro_ns"] = max(t["access"] for t in transistors) / NS
    figures_out["t_access_blocks_ns"] = terms["access"] / NS
    figures_out["act_width_model_ns"] = model[0]["act_width"]
    figures_out["act_width_macro_ns"] = transistors[0]["act_width"] / NS
    figures_out["pulse_ratio_model"] = model[0]["act_width"] / figures_out["t_access_model_ns"]
    figures_out["pulse_ratio_macro"] = transistors[0]["act_width"] / NS / figures_out["t_access_macro_ns"]
    energies = [t["energy"] for t in transistors if t["energy"] is not None]
    if energies:
        figures_out["energy_macro_pj"] = max(energies) * 1e12
    for name in PARAMETER_ORDER:
        figures_out[f"model_{name}"] = parameters[name]
    figures_out["split_measured_ns"] = terms["split"] / NS
    figures_out["restart_measured_ns"] = terms["restart_measured"] / NS
    figures_out["bl_wire_ff"] = bit_line * 1e15
    figures_out["swl_wire_ff"] = word_line * 1e15
    macro_cost = next(cost for cost in run.costs if cost.deck == "macro.sp")
    figures_out["macro_points"] = macro_cost.points
    figures_out["macro_iterations"] = macro_cost.iterations
    figures_out["cpu_s"] = sum(cost.cpu_s for cost in run.costs)
    return figures_out


def main(argv=None):
    try:
        run = Run.from_environment()
        results = bench(run)
    except (BenchError, WaveError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for cost in run.costs:
        line = f"# {cost.deck}: {cost.cpu_s:.2f} s CPU"
        if cost.iterations:
            line += f", {cost.analysis_s:.1f} s analysis, {cost.points} points, {cost.iterations} iterations"
        print(line, file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
