#----------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's runner
#----------------------------------------------------------------------

import pytest

from towerwordram import logic_bench

PRINTS = """`timescale 1ns / 1ps
module top;
    initial begin
        $display("failures = 3");
        $finish;
    end
endmodule
"""


def source(tmp_path, text):
    path = tmp_path / "top.sv"
    path.write_text(text)
    return path


def test_count_reads_one_figure():
    assert logic_bench.count("run", "FAIL at 1 ns: x\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("output", ["", "failures = 3\nfailures = 0\n", "failures = three\n"])
def test_count_without_one_figure_fails(output):
    with pytest.raises(logic_bench.BenchError, match="expected one line"):
        logic_bench.count("run", output, "failures")


def test_simulation_output_is_returned(tmp_path):
    output = logic_bench.simulate("run", "top", [source(tmp_path, PRINTS)], [], tmp_path)
    assert logic_bench.count("run", output, "failures") == 3


def test_fatal_simulation_fails(tmp_path):
    text = PRINTS.replace('$display("failures = 3");', '$fatal(1, "stop");')
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.simulate("run", "top", [source(tmp_path, text)], [], tmp_path)


def test_compile_error_fails(tmp_path):
    text = PRINTS.replace("endmodule", "")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.simulate("run", "top", [source(tmp_path, text)], [], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="source not found"):
        logic_bench.simulate("run", "top", [tmp_path / "absent.sv"], [], tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic_bench.BenchError, match="PDK_ROOT"):
        logic_bench.kit_cells()
