#----------------------------------------------------------------------
# logic_bench.py  Reset test and model testbench in Icarus
#----------------------------------------------------------------------
"""Run the sequencer's reset test and the testbench around the model.

Run from the project root after make all:

    python3 -m towerwordram.logic_bench
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL          = Path("rtl/twr_wake.sv")
FLOW_NETLIST = Path("build/flow/results/ihp-sg13g2/twr_wake/base/6_final.v")
MODEL        = Path("model/towerwordram.sv")
PARAMS       = Path("model/budget.params")
RESET_TB     = Path("tb/twr_wake_reset_tb.sv")
MODEL_TB     = Path("tb/towerwordram_tb.sv")

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
KIT_CELLS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

TIME_LIMIT_S = 300


class BenchError(Exception):
    """A run that can't be made or whose result can't be read."""


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(root) / STDCELL / name for name in KIT_CELLS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"kit file not found: {path}")
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def simulate(name, top, sources, plusargs, work):
    """Compile and run one testbench, and return what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: source not found: {source}")

    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        errors = [line for line in compiled.stderr.splitlines() if "sorry:" not in line]
        raise BenchError(f"{name}: iverilog failed:\n" + "\n".join(errors[-20:]))

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                             capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no result within {TIME_LIMIT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).strip().splitlines()[-20:]
        raise BenchError(f"{name}: vvp exited with {run.returncode}:\n" + "\n".join(tail))
    return run.stdout


def count(name, output, figure):
    """The one value that a testbench printed as 'figure = N'."""
    values = re.findall(rf"^{figure} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one line '{figure} = N', found {len(values)}")
    return int(values[0])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def reset_test(name, sequencer, cells, work):
    output = simulate(name, "twr_wake_reset_tb", [ROOT / RESET_TB, sequencer, *cells], [], work)
    unknowns = count(name, output, "reset_unknowns")
    samples = count(name, output, "samples")
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"  {line}")
    print(f"reset test, {name}: {unknowns} unknown outputs in {samples} samples")
    return unknowns


def model_test(cells, work):
    sources = [ROOT / MODEL_TB, ROOT / MODEL, ROOT / RTL, *cells]
    output = simulate("model", "towerwordram_tb", sources,
                      [f"+towerwordram_params={ROOT / PARAMS}"], work)
    failures = count("model", output, "failures")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}")
    print(f"model testbench: {failures} failed checks")
    return failures


def run(work):
    cells = kit_cells()
    unknowns = reset_test("rtl", ROOT / RTL, cells, work)
    unknowns += reset_test("flow_netlist", ROOT / FLOW_NETLIST, cells, work)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {model_test(cells, work)}")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towerwordram.logic_bench",
                                     description="Reset test and model testbench.")
    parser.add_argument("--work", type=Path,
                        help="folder for images and logs (default: $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if work:
            work.mkdir(parents=True, exist_ok=True)
            run(work)
        else:
            with tempfile.TemporaryDirectory() as folder:
                run(Path(folder))
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
