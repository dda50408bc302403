# ----------------------------------------------------------------------
# test_model.py  Access equation and parameter file of the model
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "towerwordram.sv"
WAKE = ROOT / "rtl" / "twr_wake.sv"
BUDGET = ROOT / "model" / "budget.params"
BENCH = ROOT / "tests" / "cases" / "model_tb.sv"
DROPPED_EQ = ROOT / "tests" / "cases" / "model_without_eq.patch"
STDCELL = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

# The plan's budget: ATD 0.4, EQ 0.8, section gate 0.3, split 0.4, sense
# 1.0, latch and driver 0.6. A restart adds 1.0 ns.
BUDGET_ACCESS_NS = 3.5
BUDGET_RESTART_NS = 4.5


def simulate(tmp_path, parameters=None, model=MODEL, plusarg=True):
    """Compile the testbench with the model and run it; returns (status, output)."""
    assert STDCELL.is_file(), f"no standard-cell Verilog at {STDCELL}"
    program = tmp_path / "model_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), "-s", "model_tb", str(BENCH), str(model), str(WAKE), str(STDCELL)],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    command = ["vvp", "-n", str(program)]
    if plusarg:
        command.append(f"+towerwordram_params={parameters or BUDGET}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def reported(output, label):
    match = re.search(rf"^{label} access_ns (\S+) word (\S+) model_ns (\S+) act_ns (\S+)$", output, re.M)
    assert match, f"no '{label}' line in:\n{output}"
    return float(match.group(1)), match.group(2), float(match.group(3)), float(match.group(4))


# ---------------------------------------------------------------- known answers
@pytest.fixture(scope="module")
def budget_run(tmp_path_factory):
    status, output = simulate(tmp_path_factory.mktemp("budget"))
    assert status == 0, output
    return output


def test_budget_terms_give_the_planned_access(budget_run):
    access, word, model_ns, _ = reported(budget_run, "idle")
    assert access == pytest.approx(BUDGET_ACCESS_NS, abs=0.002)
    assert model_ns == pytest.approx(BUDGET_ACCESS_NS, abs=0.002)
    assert word == "5a"


def test_restart_adds_its_own_term(budget_run):
    access, word, _, _ = reported(budget_run, "restart")
    assert access == pytest.approx(BUDGET_RESTART_NS, abs=0.002)
    assert word == "0f"


def test_act_width_is_the_budget_value(budget_run):
    _, _, _, act = reported(budget_run, "idle")
    assert act == pytest.approx(7.0, abs=0.002)


def test_unwritten_word_reads_unknown(budget_run):
    _, word, _, _ = reported(budget_run, "unwritten")
    assert word == "xx"


def test_q_is_low_until_ready_and_in_power_down(budget_run):
    assert re.search(r"^ready word 00$", budget_run, re.M)
    assert re.search(r"^asleep word 00$", budget_run, re.M)


def test_write_reads_back_and_survives_power_down(budget_run):
    assert re.search(r"^written word 0f$", budget_run, re.M)
    match = re.search(r"^awake word (\S+) wake_ns (\S+)$", budget_run, re.M)
    assert match and match.group(1) == "c3"
    # SLEEP falls 1.1 ns after a rising CLK edge, with CLK high, so the gate
    # passes an edge at once and READY rises at the second rising edge
    # after it, 8.9 ns later. The read that HOLD starts lands 3.5 ns on.
    assert float(match.group(2)) == pytest.approx(8.9 + BUDGET_ACCESS_NS, abs=0.002)


def test_dropping_the_equalize_term_fails_the_known_answer(tmp_path):
    """Deliberate test bug: a copy of the model whose equation leaves out t_EQ."""
    copy = tmp_path / "repository"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL, copy / "model")
    patched = subprocess.run(["patch", "-p1", "-i", str(DROPPED_EQ)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    status, output = simulate(tmp_path, model=copy / "model" / "towerwordram.sv")
    assert status == 0, output
    access, _, _, _ = reported(output, "idle")
    assert access == pytest.approx(3.3, abs=0.002)
    assert access != pytest.approx(BUDGET_ACCESS_NS, abs=0.05)


# ---------------------------------------------------------------- parameter file
BUDGET_TEXT = BUDGET.read_text()


def variant(tmp_path, text):
    path = tmp_path / "variant.params"
    path.write_text(text)
    return path


def assert_fatal(status, output, words):
    assert status != 0, output
    assert "FATAL" in output and words in output, output


def test_missing_plusarg_stops_the_model(tmp_path):
    status, output = simulate(tmp_path, plusarg=False)
    assert_fatal(status, output, "no parameter file")


def test_missing_file_stops_the_model(tmp_path):
    status, output = simulate(tmp_path, parameters=tmp_path / "absent.params")
    assert_fatal(status, output, "can't open")


def test_missing_name_stops_the_model(tmp_path):
    text = re.sub(r"^t_swl_ns.*$", "", BUDGET_TEXT, flags=re.M)
    status, output = simulate(tmp_path, variant(tmp_path, text))
    assert_fatal(status, output, "no value for t_swl_ns")


def test_unknown_name_stops_the_model(tmp_path):
    status, output = simulate(tmp_path, variant(tmp_path, BUDGET_TEXT + "t_nothing_ns 1.0\n"))
    assert_fatal(status, output, "unknown parameter t_nothing_ns")


def test_garbled_value_stops_the_model(tmp_path):
    text = re.sub(r"^(t_sense_ns\s+)1\.0$", r"\g<1>1.0x", BUDGET_TEXT, flags=re.M)
    assert text != BUDGET_TEXT
    status, output = simulate(tmp_path, variant(tmp_path, text))
    assert_fatal(status, output, "1.0x is not a number")


def test_line_with_extra_field_stops_the_model(tmp_path):
    text = re.sub(r"^(t_out_ns\s+0\.6)$", r"\g<1> ns", BUDGET_TEXT, flags=re.M)
    assert text != BUDGET_TEXT
    status, output = simulate(tmp_path, variant(tmp_path, text))
    assert_fatal(status, output, "expected 'name value'")


def test_repeated_name_stops_the_model(tmp_path):
    status, output = simulate(tmp_path, variant(tmp_path, BUDGET_TEXT + "t_atd_ns 0.5\n"))
    assert_fatal(status, output, "given twice")


def test_zero_cell_current_stops_the_model(tmp_path):
    text = re.sub(r"^(i_cell_ua\s+)4$", r"\g<1>0", BUDGET_TEXT, flags=re.M)
    assert text != BUDGET_TEXT
    status, output = simulate(tmp_path, variant(tmp_path, text))
    assert_fatal(status, output, "out of range")
