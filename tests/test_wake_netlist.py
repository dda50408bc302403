#----------------------------------------------------------------------
# test_wake_netlist.py  Tests of the twr_wake netlist generator
#----------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from towerwordram import wake_netlist

ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases"
TINY         = CASES / "wake_tiny.json"
CELLS        = CASES / "wake_cells.sp"
FLOW_NETLIST = ROOT / wake_netlist.NETLIST


def tiny():
    return json.loads(TINY.read_text())


def cell(netlist, name):
    return netlist["modules"]["twr_wake"]["cells"][name]


def convert(tmp_path, netlist, capsys=None):
    source = tmp_path / "case.json"
    source.write_text(json.dumps(netlist))
    out = tmp_path / "case.sp"
    status = wake_netlist.main(["--json", str(source), "--cells", str(CELLS), "--out", str(out)])
    message = capsys.readouterr().err if capsys else ""
    return status, out, message


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

def test_tiny_netlist_gives_known_text(tmp_path):
    out = tmp_path / "wake_tiny.sp"
    status = wake_netlist.main(["--json", str(TINY), "--cells", str(CELLS), "--out", str(out)])
    assert status == 0
    assert out.read_text() == (CASES / "wake_tiny.sp").read_text()


def test_continuation_lines_are_joined():
    ports = wake_netlist.read_cell_ports(CELLS)
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


# ----------------------------------------------------------------------
# Flow cells
# ----------------------------------------------------------------------

def add_cell(netlist, name, cell_type, connections):
    netlist["modules"]["twr_wake"]["cells"][name] = {
        "hide_name": 0, "type": cell_type, "connections": connections}


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_physical_only_cells_are_left_out_with_reason(tmp_path, capsys):
    netlist = tiny()
    add_cell(netlist, "FILLER_0_1", "sg13g2_fill_1", {})
    add_cell(netlist, "FILLER_0_2", "sg13g2_fill_1", {})
    add_cell(netlist, "DECAP_0_3", "sg13g2_decap_4", {})
    status, out, _ = convert(tmp_path, netlist, capsys)
    assert status == 0
    text = out.read_text()
    assert "*      2 sg13g2_fill_1 (fill, no devices)" in text
    assert "*      1 sg13g2_decap_4 (decap, MOS capacitors across the supply)" in text
    assert not any(words[-1] in ("sg13g2_fill_1", "sg13g2_decap_4") for words in instances(text))
    assert len(instances(text)) == 5


def test_unknown_supply_only_cell_fails(tmp_path, capsys):
    netlist = tiny()
    add_cell(netlist, "FILLER_0_1", "sg13g2_mystery_filler", {})
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "no known reason to leave it out" in message


def test_open_output_gets_its_own_node(tmp_path, capsys):
    netlist = tiny()
    add_cell(netlist, "clkload0", "sg13g2_buf_1", {"A": [8]})
    netlist["modules"]["sg13g2_buf_1"] = {"attributes": {"blackbox": "00000000000000000000000000000001"},
                                          "ports": {"A": {"direction": "input", "bits": [2]},
                                                    "X": {"direction": "output", "bits": [3]}}}
    status, out, _ = convert(tmp_path, netlist, capsys)
    assert status == 0
    assert ["Xclkload0", "clkload0_X_open", "sync_0", "VDD", "VSS", "sg13g2_buf_1"] \
        in instances(out.read_text())


def test_open_output_without_direction_fails(tmp_path, capsys):
    netlist = tiny()
    add_cell(netlist, "clkload0", "sg13g2_buf_1", {"A": [8]})
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "can't map port X of sg13g2_buf_1" in message


def test_flow_net_names_never_reach_ground(tmp_path, capsys):
    netlist = tiny()
    netnames = netlist["modules"]["twr_wake"]["netnames"]
    netnames["_0_"] = netnames.pop("gate_enable")
    netnames["gnd"] = {"hide_name": 0, "bits": [7]}
    status, out, _ = convert(tmp_path, netlist, capsys)
    assert status == 0
    nodes = {node for words in instances(out.read_text()) for node in words[1:-1]}
    assert "n_0" in nodes
    assert not nodes & {"0", "gnd"}


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path, capsys):
    netlist = tiny()
    cell(netlist, "$abc$14$inv")["type"] = "sg13g2_mystery_1"
    status, out, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "unknown cell sg13g2_mystery_1" in message
    assert not out.exists()


def test_missing_json_fails(tmp_path, capsys):
    out = tmp_path / "case.sp"
    status = wake_netlist.main(["--json", str(tmp_path / "absent.json"), "--cells", str(CELLS),
                                "--out", str(out)])
    assert status != 0
    assert "not found" in capsys.readouterr().err
    assert not out.exists()


def test_missing_cell_library_fails(tmp_path, capsys):
    out = tmp_path / "case.sp"
    status = wake_netlist.main(["--json", str(TINY), "--cells", str(tmp_path / "absent.sp"),
                                "--out", str(out)])
    assert status != 0
    assert "cell library not found" in capsys.readouterr().err


def test_missing_flow_netlist_fails(tmp_path, capsys):
    out = tmp_path / "case.sp"
    status = wake_netlist.main(["--verilog", str(tmp_path / "absent.v"), "--cells", str(CELLS),
                                "--out", str(out)])
    assert status != 0
    assert "flow netlist not found" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_json_fails(tmp_path, capsys):
    source = tmp_path / "case.json"
    source.write_text(TINY.read_text()[:200])
    status = wake_netlist.main(["--json", str(source), "--cells", str(CELLS),
                                "--out", str(tmp_path / "case.sp")])
    assert status != 0
    assert "is not JSON" in capsys.readouterr().err


def test_missing_yosys_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = wake_netlist.main(["--verilog", str(FLOW_NETLIST), "--cells", str(CELLS),
                                "--out", str(tmp_path / "case.sp")])
    assert status != 0
    assert "yosys not found" in capsys.readouterr().err


def drop_reset(netlist):
    del cell(netlist, "$auto$13$dff")["connections"]["RESET_B"]


def add_set(netlist):
    cell(netlist, "$auto$13$dff")["connections"]["SET_B"] = [6]


def undefined_data(netlist):
    cell(netlist, "$auto$13$dff")["connections"]["D"] = ["x"]


@pytest.mark.parametrize("damage, says", [
    (drop_reset, "can't map port RESET_B"),
    (add_set, "no port SET_B"),
    (undefined_data, "undefined constant"),
])
def test_bad_flop_connection_fails(tmp_path, capsys, damage, says):
    netlist = tiny()
    damage(netlist)
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert says in message


def test_wrong_ports_fail(tmp_path, capsys):
    netlist = tiny()
    ports = netlist["modules"]["twr_wake"]["ports"]
    ports["WAKE"] = ports.pop("READY")
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "expected" in message


def test_clock_on_inner_pin_fails(tmp_path, capsys):
    netlist = tiny()
    connections = cell(netlist, "clock_gate")["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "expected sg13g2_nand2_1 pin A" in message


def test_resized_clock_gate_fails(tmp_path, capsys):
    netlist = tiny()
    cell(netlist, "clock_gate")["type"] = "sg13g2_nand2_2"
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "expected sg13g2_nand2_1 pin A (clock_gate)" in message


def test_renamed_clock_gate_fails(tmp_path, capsys):
    netlist = tiny()
    cells = netlist["modules"]["twr_wake"]["cells"]
    cells["clkbuf_gate"] = cells.pop("clock_gate")
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "(clkbuf_gate)" in message


def test_clock_with_two_loads_fails(tmp_path, capsys):
    netlist = tiny()
    cell(netlist, "$abc$11$inv")["connections"]["A"] = [2]
    status, _, message = convert(tmp_path, netlist, capsys)
    assert status != 0
    assert "reaches 2 cell pins" in message


def test_command_line_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "towerwordram.wake_netlist", "--json", str(tmp_path / "absent.json"),
         "--cells", str(CELLS), "--out", str(tmp_path / "case.sp")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_netlist: error" in result.stderr


# ----------------------------------------------------------------------
# Netlist of the flow run
# ----------------------------------------------------------------------

# The flow's own netlist, made by make all. A missing one fails here.
def test_flow_netlist_keeps_its_clock_gate(tmp_path):
    assert FLOW_NETLIST.is_file(), f"{FLOW_NETLIST} is missing: run make all"
    out = tmp_path / "twr_wake.sp"
    assert wake_netlist.main(["--out", str(out)]) == 0

    lines = out.read_text().splitlines()
    assert lines[1].startswith("* twr_wake.sp  Generated by towerwordram.wake_netlist from build/flow/")
    assert ".subckt twr_wake CLK SLEEP READY HOLD VDD VSS" in lines

    words = instances(out.read_text())
    clocked = [line for line in words if "CLK" in line[1:-1]]
    assert len(clocked) == 1
    assert clocked[0][0] == "Xclock_gate"
    assert clocked[0][-1] == "sg13g2_nand2_1"
    assert clocked[0][2] == "CLK"
    assert sum(line[-1].startswith("sg13g2_dfrbp") for line in words) >= 3
    assert not any(node in ("0", "gnd") for line in words for node in line[1:-1])
