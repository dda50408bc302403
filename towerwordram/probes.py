# ----------------------------------------------------------------------
# probes.py  Write-edge sweep and precharge probe of the whole macro
# ----------------------------------------------------------------------
"""Two runs outside CI, each a post script of its deck and a table writer.

python3 -m towerwordram.probes write         includes into build/stimulus
python3 -m towerwordram.probes r3_sweep      post script, figures
python3 -m towerwordram.probes m1_probe      post script, figures
python3 -m towerwordram.probes report NAME FOLDER OUT   document of a run
"""

import re
import subprocess
import sys
from pathlib import Path

from towerwordram import stimulus
from towerwordram.figures import read_word, wrong_bits
from towerwordram.waves import WaveError, Waves, run_folder

PS = 1e-12

# ---------------------------------------------------------------- write-edge sweep
# A and D move together, this long after WE falls; negative is before it
R3_OFFSETS_PS = [-300, -200, -100, 0, 100, 200, 300, 400, 500]

# the written word and the word A moves to, same section and row parity,
# so a write spilling into the second word flips every bit of it
R3_PAIRS = [(0, 2), (4, 6), (8, 10), (12, 14), (1, 3), (5, 7), (9, 11), (13, 15), (16, 18)]
R3_NEXT_PS = 6000              # the latest pin edge plus the 5 ns read cycle


def power_up_word(address):
    """Word that the benches' .ic lines store: the inverse checkerboard."""
    return stimulus.checkerboard(address) ^ 0xFF


def r3_sweep():
    """Write, then A and D move at an offset around WE falling; read both words."""
    controller = stimulus.start()
    for offset, (written, other) in zip(R3_OFFSETS_PS, R3_PAIRS):
        word = stimulus.checkerboard(written)
        controller.write(written, word)
        fall = controller.time
        controller.drive("we", 0, fall)
        controller.write_open = False
        controller.put_address(other, fall + offset)
        controller.put_data(word ^ 0xFF, fall + offset)
        controller.marks["fall"].append(fall)
        controller.time = fall + R3_NEXT_PS
        controller.checks.append(stimulus.Check(
            controller.time - stimulus.CHECK_LEAD_PS, other, power_up_word(other), f"next {offset}", fall))
    for offset, (written, other) in zip(R3_OFFSETS_PS, R3_PAIRS):
        controller.read(written, label=f"written {offset}")
        controller.read(other, label=f"other {offset}")
        controller.checks.append(stimulus.Check(
            controller.time - stimulus.CHECK_LEAD_PS, other, power_up_word(other),
            f"other {offset}", controller.time - stimulus.READ_PERIOD_PS))
    return controller.stimulus("r3_sweep")


def r3_figures(waves, sequence, vdd):
    """Wrong bits of the written word where the pins hold after WE falls, and of the other word anywhere."""
    written, other = 0, 0
    for check in sequence.checks:
        kind, offset = check.label.split()
        wrong = wrong_bits(waves, check.time_ps * PS, check.word, vdd)
        if kind == "written" and int(offset) >= 0:
            written += wrong
        elif kind in ("next", "other"):
            other += wrong
    return {"written_errors": written, "other_errors": other}


# ---------------------------------------------------------------- precharge probe
SECTIONS, ROWS = 2, 16
SWL_LOW_SHARE = 0.1            # a section word line counts as off below this


def swl_name(row, section):
    return f"xdut.xcore.swl{row}_{section}"


def m1_figures(waves, sequence, vdd):
    """Longest time that a section's precharge is on while one of its word lines is not off.

    Also the highest word line seen at any time point with its precharge on.
    """
    step = waves.time[1:] - waves.time[:-1]
    overlap, highest = 0.0, 0.0
    for section in range(SECTIONS):
        precharge_on = waves.column(f"xdut.pre_b{section}") < vdd / 2
        lines = [waves.column(swl_name(row, section)) for row in range(ROWS)]
        top = lines[0].copy()
        for line in lines[1:]:
            top = top.clip(min=line)
        both = precharge_on & (top > SWL_LOW_SHARE * vdd)
        run = 0.0
        for index in range(len(step)):
            run = run + step[index] if both[index] else 0.0
            overlap = max(overlap, run)
        if precharge_on.any():
            highest = max(highest, float(top[precharge_on].max()))
    return {"overlap_ps": overlap / PS, "swl_on_precharge_mv": highest * 1e3}


SEQUENCES = {"r3_sweep": r3_sweep}
FIGURES = {"r3_sweep": (r3_figures, r3_sweep), "m1_probe": (m1_figures, stimulus.pattern)}


HEADINGS = {
    "r3_sweep": ("| Corner | Check, offset (ps) | Address | Expected | Read | Wrong bits |",
                 "|---|---|---|---|---|---|"),
    "m1_probe": ("| Corner | Longest overlap (ps) | Highest SWL with precharge on (mV) |",
                 "|---|---|---|"),
}


def run_vdd(folder):
    """Supply of a run, from the parameter line of its deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise WaveError(f"{deck}: no deck")
    found = re.search(r"^\.param vdd=([0-9.]+)\s*$", deck.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise WaveError(f"{deck}: no .param vdd line")
    return float(found.group(1))


def report_rows(name, folder):
    """One Markdown row a check (write-edge sweep) or a run (precharge probe)."""
    figures, build = FIGURES[name]
    vdd = run_vdd(folder)
    waves = Waves.load(Path(folder) / "waves.txt")
    sequence = build()
    corner = Path(folder).name
    if name == "m1_probe":
        result = figures(waves, sequence, vdd)
        return [f"| {corner} | {result['overlap_ps']:.0f} | {result['swl_on_precharge_mv']:.0f} |"]
    rows = []
    for check in sequence.checks:
        time = check.time_ps * PS
        rows.append(
            f"| {corner} | {check.label} | {check.address} | {check.word:#04x} "
            f"| {read_word(waves, time, vdd):#04x} | {wrong_bits(waves, time, check.word, vdd)} |"
        )
    return rows


TITLES = {
    "r3_sweep": (
        "Write-edge sweep",
        "A word is written and, as WE falls, A moves to a word of the same section and row parity "
        "whose content is the inverse, while D moves to the inverse data. A and D move together, "
        "from 300 ps before to 500 ps after WE falls. The word A moves to is read at once (next), "
        "and both words are read back at the end (written, other). The pins must hold from WE "
        "falling, so a written word is judged at offsets of 0 ps and more, and the other word at "
        "every offset.",
    ),
    "m1_probe": (
        "Precharge probe",
        "The pattern bench runs with both PRE_B nets and all 32 section word lines saved. The "
        "table gives the longest time that a section's precharge is on (PRE_B below half the "
        "supply) while one of its word lines is above a tenth of the supply, and the highest word "
        "line seen while its precharge is on.",
    ),
}


def report(name, runs):
    folders = sorted(path for path in (Path(runs) / "spec" / name).glob("*") if path.is_dir())
    if not folders:
        raise WaveError(f"no run of {name} under {runs}")
    lines = list(HEADINGS[name])
    for folder in folders:
        lines += report_rows(name, folder)
    return lines


def document(name, runs):
    title, text = TITLES[name]
    source = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    revision = source.stdout.strip() or "unknown"
    return [
        f"<!-- Generated by `make {name.replace('_', '-')}` (towerwordram/probes.py); do not edit. -->",
        "",
        f"# {title}",
        "",
        f"{text} The run was made on the sources at {revision}, on the schematic or layout that "
        "signoff/towerwordram.toml names, and the table is written from its waveforms.",
        "",
    ] + report(name, runs) + [""]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["write"] and len(argv) == 2:
        folder = Path(argv[1])
        folder.mkdir(parents=True, exist_ok=True)
        for name, build in SEQUENCES.items():
            (folder / f"{name}.inc").write_text(build().include_text())
        return 0
    if argv[:1] == ["report"] and len(argv) == 4 and argv[1] in FIGURES:
        try:
            Path(argv[3]).write_text("\n".join(document(argv[1], argv[2])))
        except WaveError as error:
            print(f"probes: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in FIGURES:
        print("usage: python3 -m towerwordram.probes {write FOLDER|r3_sweep|m1_probe|report NAME FOLDER OUT}",
              file=sys.stderr)
        return 2
    try:
        folder, vdd = run_folder()
    except WaveError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2
    figures, build = FIGURES[argv[0]]
    try:
        result = figures(Waves.load(folder / "waves.txt"), build(), vdd)
    except WaveError as error:
        print(f"probes: {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{key} = {value:.6g}" for key, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
