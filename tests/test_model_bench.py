# ----------------------------------------------------------------------
# test_model_bench.py  Model bench measurements on waves with known answers
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from towerwordram import model_bench as bench
from towerwordram import stimulus
from towerwordram.waves import WaveError, Waves

VDD = 1.2
NS = 1e-9
STEP = 5e-12
EDGE = 20e-12
ROOT = Path(__file__).resolve().parents[1]
TIMES = bench.deck_parameters((ROOT / "bench" / "model" / "read_path.sp").read_text())


def ramp(time, at, rising):
    """0 to VDD (or back) with a linear edge centred on at."""
    share = np.clip((time - at) / EDGE + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def levels(time, start_high, edges):
    """A logic wave that toggles at each time of edges, in order."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for at in edges:
        wave = np.where(time >= at - EDGE / 2, ramp(time, at, not high), wave)
        high = not high
    return wave


# ---------------------------------------------------------------- read path
# Each read: (start, t_atd, t_decode, t_swl, split, t_sense, t_out, word line, bit),
# its pins moving 50 ps after the deck's source edge
def pin_edge(name):
    return TIMES[name] / NS + 0.05


READS = [
    (pin_edge("read_at"), 0.30, 1.00, 0.40, 0.15, 0.50, 0.25, "swl5", 0),
    (pin_edge("second_at"), 0.35, 0.90, 0.45, 0.12, 0.55, 0.20, "swl10", 1),
    (pin_edge("restart_at"), 0.30, 1.20, 0.40, 0.15, 0.50, 0.25, "swl5", 0),
]
HOLD_FALL, HOLD_RELEASE, WAKE_Q = 1.0, 2.2, 4.0
WAKE_ACT_FALL, WAKE_PRECHARGE = 8.0, 9.0
ACT_WIDTH = 7.0
WRITE = (pin_edge("write_at"), 0.40, 0.80, 0.40, 0.30)      # WE edge, t_atd, t_eq, t_swl, t_write
RESTART_ACT_FALL = WRITE[0] - 2.0
BURST = (READS[2][0] + 1.0, READS[2][0] + 2.0)


def read_path_waves(drop=None, wrong_restart=False):
    time = np.arange(0, WRITE[0] * NS + 2.5 * NS, STEP)
    ns = lambda value: value * NS
    column = {}

    events = {name: [] for name in ("a0", "atd", "eq", "swl5", "swl10", "sa_out", "q", "act", "pre_b0")}
    events["eq"] += [0.5, HOLD_RELEASE]
    events["q"] += [WAKE_Q]
    events["sa_out"] += [WAKE_Q - 0.3]
    events["act"] += [1.1, WAKE_ACT_FALL]
    events["pre_b0"] += [0.9, WAKE_PRECHARGE]
    splits = []
    for index, (start, atd, decode, swl, split, sense, out, line, bit) in enumerate(READS):
        rise_atd = start + atd
        release = rise_atd + decode
        on = release + swl
        sensed = on + split + sense
        events["a0"].append(start)
        events["atd"] += [rise_atd, rise_atd + 0.5]
        events["eq"] += [rise_atd + 0.1, release]
        events[line] += [on, on + 2.5]
        events["sa_out"].append(sensed)
        events["q"].append(sensed + out)
        splits.append((on, split, bit, release + 4.0))
    events["act"] += [READS[0][0] + 0.4, READS[0][0] + 0.4 + ACT_WIDTH, READS[1][0] + 0.4, RESTART_ACT_FALL]
    if wrong_restart:
        events["q"].pop()
        events["sa_out"].pop()

    we, w_atd, w_eq, w_swl, w_write = WRITE
    events["atd"] += [we + w_atd, we + w_atd + 0.3]
    events["eq"] += [we + w_atd + 0.1, we + w_atd + w_eq]
    events["swl5"] += [we + w_atd + w_eq + w_swl]

    starts_high = {"eq": False, "q": False, "sa_out": False, "pre_b0": False}
    for name, times in events.items():
        if name == drop:
            times = []
        column[name] = levels(time, starts_high.get(name, False), [ns(t) for t in sorted(times)])
    column["hold"] = levels(time, True, [ns(HOLD_FALL)])
    column["we"] = levels(time, False, [ns(we)])
    column["xcell5.q"] = levels(time, False, [ns(we + w_atd + w_eq + w_swl + w_write)])
    for name in ("sae", "le", "sec_b0"):
        column[name] = np.zeros_like(time)

    # the bit lines fall at a rate that reaches 100 mV after the split time
    bl, blb = np.full_like(time, VDD), np.full_like(time, VDD)
    for on, split, bit, end in splits:
        inside = (time > ns(on)) & (time < ns(end))
        fall = np.clip((time - ns(on)) * 0.1 / ns(split), 0, VDD)
        if bit:
            blb = np.where(inside, VDD - fall, blb)
        else:
            bl = np.where(inside, VDD - fall, bl)
    column["bl0"], column["blb0"] = bl, blb

    # currents: a burst in the restarted read's cycle, leakage elsewhere
    burst = (time > ns(BURST[0])) & (time < ns(BURST[1]))
    column["i(vheader)"] = np.where(burst, 1e-3, 1e-6)
    column["i(vbit)"] = np.where(burst, 1e-4, 5e-8)
    column["i(varr)"] = np.full_like(time, -1e-8)
    column["i(vout)"] = np.where(burst, -1e-4, -1e-9)
    column["vddp"] = np.full_like(time, VDD)
    return Waves(time, column)


@pytest.fixture(scope="module")
def terms():
    return bench.read_path_terms(read_path_waves(), TIMES, VDD)


def test_deck_times_are_read_from_its_parameters():
    assert TIMES["hold_at"] == pytest.approx(1e-9)
    assert TIMES["read_at"] == pytest.approx(15.5e-9)
    assert TIMES["restart_at"] - TIMES["second_at"] == pytest.approx(5e-9)


def test_each_term_is_the_worst_of_the_two_idle_reads(terms):
    # the worst comes from the first read for some terms, the second for others
    assert terms["t_atd"] == pytest.approx(0.35 * NS, abs=3e-12)
    assert terms["t_decode"] == pytest.approx(1.00 * NS, abs=3e-12)
    assert terms["t_swl"] == pytest.approx(0.45 * NS, abs=3e-12)
    assert terms["split"] == pytest.approx(0.15 * NS, abs=3e-12)
    assert terms["t_sense"] == pytest.approx(0.55 * NS, abs=3e-12)
    assert terms["t_out"] == pytest.approx(0.25 * NS, abs=3e-12)


def test_restart_is_the_extra_access_over_the_same_transition(terms):
    assert terms["restart_measured"] == pytest.approx(0.20 * NS, abs=3e-12)
    assert terms["t_restart"] == terms["restart_measured"]


def test_hold_write_and_act_terms(terms):
    assert terms["t_hold"] == pytest.approx((HOLD_RELEASE - HOLD_FALL) * NS, abs=3e-12)
    assert terms["t_eq"] == pytest.approx(WRITE[2] * NS, abs=3e-12)
    assert terms["t_write"] == pytest.approx(WRITE[4] * NS, abs=3e-12)
    assert terms["t_act"] == pytest.approx(ACT_WIDTH * NS, abs=3e-12)


def test_energy_counts_seven_more_bits_and_eight_output_drivers(terms):
    burst = 1e-9
    window = (WRITE[0] - 0.1) - (READS[2][0] - 0.1)
    header = 1e-3 * burst + 1e-6 * (window * NS - burst)
    bit = 1e-4 * burst + 5e-8 * (window * NS - burst)
    output = 1e-4 * burst + 1e-9 * (window * NS - burst)
    cells = 1e-8 * window * NS
    expected = VDD * (header + 7 * bit + 8 * output + 8 * cells)
    assert terms["energy"] == pytest.approx(expected, rel=0.01)


def test_idle_current_counts_every_column_of_cells(terms):
    assert terms["idle_current"] == pytest.approx(1e-6 + 7 * 5e-8 + 8 * 1e-9 + 16 * 1e-8, rel=0.01)


@pytest.mark.parametrize("missing", ["swl10", "sa_out", "atd", "pre_b0"])
def test_a_missing_edge_fails(missing):
    with pytest.raises(WaveError):
        bench.read_path_terms(read_path_waves(drop=missing), TIMES, VDD)


def test_a_restart_that_never_reaches_q_fails():
    with pytest.raises(WaveError):
        bench.read_path_terms(read_path_waves(wrong_restart=True), TIMES, VDD)


# ---------------------------------------------------------------- cell and sleep benches
GOOD_CELL = {"c_bl_ff": 26.0, "i_cell_ua": 59.0, "read_q_v": 0.09, "read_qb_v": 1.2,
             "bl_start_v": 1.23, "bl_fall_mv": 98.0, "sl_fall_mv": 92.0}


def test_cell_terms_pass_a_good_run():
    assert bench.cell_terms(GOOD_CELL, VDD) == (26.0, 59.0)


@pytest.mark.parametrize("change", [{"read_q_v": 0.55}, {"bl_fall_mv": 5.0}, {"i_cell_ua": -1.0}])
def test_cell_terms_fail_a_broken_run(change):
    with pytest.raises(bench.BenchError):
        bench.cell_terms({**GOOD_CELL, **change}, VDD)


def test_echoed_figures_must_appear_once_as_numbers():
    log = "c_bl_ff = 26.3\ni_cell_ua = 59\nread_current        =  -3e-05\n"
    assert bench.echoed(log, ["c_bl_ff", "i_cell_ua"], "cell.sp") == {"c_bl_ff": 26.3, "i_cell_ua": 59.0}
    for broken in ["c_bl_ff = 26.3\n", "c_bl_ff = 1\nc_bl_ff = 2\ni_cell_ua = 3\n",
                   "c_bl_ff = abc\ni_cell_ua = 3\n", "c_bl_ff = nan\ni_cell_ua = 3\n"]:
        with pytest.raises(bench.BenchError):
            bench.echoed(broken, ["c_bl_ff", "i_cell_ua"], "cell.sp")


def sleep_waves(ready=0.0, vddp=0.0):
    time = np.arange(0, 20.01e-9, 10e-12)
    return Waves(time, {"vddp": np.full_like(time, vddp), "ready": np.full_like(time, ready),
                        "clk": np.zeros_like(time), "i(vdd)": np.full_like(time, -12e-9),
                        "i(varr)": np.full_like(time, -1e-9)})


def test_sleep_current_counts_sixteen_columns():
    assert bench.sleep_current(sleep_waves(), VDD) == pytest.approx(12e-9 + 16e-9, rel=1e-6)


@pytest.mark.parametrize("state", [{"ready": VDD}, {"vddp": VDD}])
def test_sleep_current_fails_when_not_asleep(state):
    with pytest.raises(WaveError):
        bench.sleep_current(sleep_waves(**state), VDD)


# ---------------------------------------------------------------- wiring of the extracted core
def core_netlist(bit_line=11.0, word_line=9.0, drop=None):
    lines = [".subckt twr_core BL0 VSS", "X1 a b c d sg13_lv_nmos w=1u l=0.13u"]
    k = 0
    for column in range(16):
        for net in (f"BL{column}", f"BLB{column}"):
            if net == drop:
                continue
            value = bit_line + (0.5 if net == "BLB7" else 0.0)
            lines.append(f"Cw{k} {net} VSS {value / 2}f")
            lines.append(f"Cw{k + 1} {net} swl0_0 {value / 2 * 1e-15:.6e}")
            k += 2
    for row in range(16):
        for section in range(2):
            lines.append(f"Cw{k} swl{row}_{section} VSS {word_line}f")
            k += 1
    lines += [".ends twr_core", ".subckt other A B", "C1 BL0 VSS 1p", ".ends other"]
    return "\n".join(lines) + "\n"


def test_wiring_takes_the_largest_net_of_the_core_only():
    bit_line, word_line = bench.wiring(core_netlist())
    assert bit_line == pytest.approx(11.5e-15, rel=1e-6)
    # swl0_0 also carries half of every bit line's wiring as coupling
    assert word_line == pytest.approx((9.0 + 16 * 2 * 5.5 + 0.25) * 1e-15, rel=1e-6)


def test_wiring_fails_when_a_bit_line_is_missing():
    with pytest.raises(bench.BenchError):
        bench.wiring(core_netlist(drop="BL3"))


def test_spice_numbers_with_and_without_suffix():
    assert bench.spice_number("4f") == pytest.approx(4e-15)
    assert bench.spice_number("3.5e-17") == pytest.approx(3.5e-17)
    with pytest.raises(bench.BenchError):
        bench.spice_number("4q")


# ---------------------------------------------------------------- equation and whole macro
def budget():
    values = {}
    for line in (ROOT / "model" / "budget.params").read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def test_equation_of_the_budget_is_the_planned_access():
    assert bench.model_access_ns(budget()) == pytest.approx(3.5, abs=1e-9)


def test_parameter_file_lists_every_parameter_once():
    text = bench.parameter_text(budget(), "test")
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]
    assert names == bench.PARAMETER_ORDER


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert bench.error_percent(2.2, 2.0) == pytest.approx(10.0)
    assert bench.error_percent(1.8, 2.0) == pytest.approx(10.0)
    assert bench.error_percent(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)


def fake_macro(sequence, access_ns, act_ns=4.0, late_act=None, wrong=None):
    time = np.arange(0, sequence.stop_ps * 1e-12, 10e-12)
    columns = {}
    for pin in stimulus.DRIVEN_PINS:
        wave = np.zeros_like(time)
        for start_ps, level in sequence.edges[pin]:
            wave[time >= start_ps * 1e-12] = level * VDD
        columns[pin] = wave
    words = np.zeros_like(time, dtype=int)
    act = np.zeros_like(time)
    for index, check in enumerate(sequence.checks):
        start = check.start_ps * 1e-12
        words[time >= start + access_ns[index] * NS] = check.word ^ (1 if index == wrong else 0)
        act[(time >= start + 0.3 * NS) & (time < start + (0.3 + act_ns) * NS)] = VDD
    if late_act is not None:
        start = sequence.checks[late_act].start_ps * 1e-12
        act[(time >= start - 1 * NS) & (time < start + 0.1 * NS)] = VDD
    for bit in range(8):
        columns[f"q{bit}"] = ((words >> bit) & 1) * VDD
    columns["ready"] = np.where(time > 3e-9, VDD, 0.0)
    columns["xdut.act"] = act
    columns["i(vddm)"] = np.full_like(time, -1e-3)
    return Waves(time, columns)


def test_macro_reads_time_each_read_from_its_own_edge():
    sequence = bench.macro_sequence(budget())
    reads = bench.macro_reads(fake_macro(sequence, [3.0, 3.4]), sequence, VDD)
    assert [read["address"] for read in reads] == bench.MACRO_READS
    assert reads[0]["access"] == pytest.approx(3.0 * NS, abs=15e-12)
    assert reads[1]["access"] == pytest.approx(3.4 * NS, abs=15e-12)
    assert reads[0]["act_width"] == pytest.approx(4.0 * NS, abs=15e-12)


def test_macro_reads_fail_on_a_wrong_word_or_a_read_not_from_idle():
    sequence = bench.macro_sequence(budget())
    with pytest.raises(WaveError):
        bench.macro_reads(fake_macro(sequence, [3.0, 3.0], wrong=1), sequence, VDD)
    with pytest.raises(WaveError):
        bench.macro_reads(fake_macro(sequence, [3.0, 3.0], late_act=1), sequence, VDD)


def test_macro_reads_start_after_act_and_move_every_output():
    parameters = budget()
    sequence = bench.macro_sequence(parameters)
    starts = [check.start_ps for check in sequence.checks]
    assert starts[1] - starts[0] > parameters["t_act_ns"] * 1000
    words = [bench.initial_word(address) for address in [bench.WAKE_WORD] + bench.MACRO_READS]
    assert all(a ^ b == 0xFF for a, b in zip(words, words[1:]))
    assert sequence.stop_ps > starts[-1] + bench.model_access_ns(parameters) * 1000


def test_initial_word_is_the_inverse_checkerboard():
    assert stimulus.checkerboard(10) ^ 0xFF == bench.initial_word(10)
    assert stimulus.checkerboard(21) ^ 0xFF == bench.initial_word(21)
