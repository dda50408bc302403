# ----------------------------------------------------------------------
# plots.py  Datasheet plots from sign-off bench runs
# ----------------------------------------------------------------------
"""python3 -m towerwordram.plots SPEC DOC --run TEXT --snm-nominal RUN [--layout PNG]

SPEC is the spec folder of the macro's sign-off run, DOC the folder that
receives the PNG files, RUN the folder of a nominal snm run at tt, and
TEXT the words that name the sign-off run in each plot.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from towerwordram import stimulus  # noqa: E402
from towerwordram.datasheet import DatasheetError, condition_label, corner_columns, merge, read_runs  # noqa: E402
from towerwordram.figures import Q_PINS, pulse_width, supply_current  # noqa: E402
from towerwordram.snm import load_curve, read_snm  # noqa: E402
from towerwordram.waves import WaveError, Waves  # noqa: E402

NS = 1e9
PS = 1e-12
DPI = 90
SOURCE = "extracted core, row decoder and read paths (C), schematic control"
PALETTE_COLOURS = 256


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    compact(path)


def compact(path):
    """Rewrite a PNG with a colour palette where it has few colours; the picture stays exact."""
    image = Image.open(path).convert("RGB")
    colours = image.getcolors(PALETTE_COLOURS)
    if colours is None:
        image.save(path, optimize=True)
        return
    image.quantize(colors=len(colours), method=Image.Quantize.MEDIANCUT,
                   dither=Image.Dither.NONE).save(path, optimize=True)


def stacked(axes, waves, names, start, stop, labels):
    inside = (waves.time >= start) & (waves.time <= stop)
    time = waves.time[inside] * NS
    for offset, name in enumerate(names):
        values = waves.column(name)[inside]
        axes.plot(time, values - 1.5 * offset, linewidth=1)
        axes.text(time[0], 0.3 - 1.5 * offset, labels[offset], fontsize=8)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")


# ---------------------------------------------------------------- access over corners
def access_corners_plot(spec, doc, run):
    benches = {"access": merge(read_runs(spec, "access"))}
    conditions, base = corner_columns(benches)
    labels = [condition_label(condition, base) for condition in conditions]
    worst = [max(benches["access"][condition].figure("t_access_ns")) for condition in conditions]
    restart = [max(benches["access"][condition].figure("t_restart_ns")) for condition in conditions]

    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    positions = range(len(conditions))
    axes.bar(positions, worst, width=0.6, color="#4a7ab5", label="worst read")
    axes.plot(positions, restart, "o", color="#c8553d", markersize=5, label="worst restarted read")
    for position, value in zip(positions, worst):
        axes.text(position, value / 2, f"{value:.2f}", ha="center", color="white", fontsize=9)
    axes.axhline(5.0, color="0.2", linestyle="--", linewidth=1)
    axes.text(-0.45, 5.05, "limit at ss, 5 ns", ha="left", va="bottom", fontsize=8)
    axes.axhline(3.0, color="0.5", linestyle=":", linewidth=1)
    axes.text(-0.45, 3.05, "stretch at tt, 3 ns", ha="left", va="bottom", fontsize=8)
    axes.set_xticks(list(positions), labels, fontsize=8)
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(0, 6.4)
    axes.legend(loc="upper right", ncol=2, fontsize=8)
    axes.set_title(f"Address access time at every corner, access bench, {SOURCE}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {run}")
    save(figure, doc / "access_corners.png")


# ---------------------------------------------------------------- supply current through a read
CURRENT_FLOOR_UA = 1e-3


def read_current_plot(folder, doc, run):
    waves = Waves.load(folder / "waves.txt")
    vdd = waves.column("ready").max()
    sequence = stimulus.read_power()
    reads = [check for check in sequence.checks if check.label == "power"]
    previous, read = reads[-3], reads[-2]
    start = read.start_ps * PS
    period = stimulus.POWER_PERIOD_PS * PS
    _, act_fall = pulse_width(waves, "xdut.act", start - 0.5e-9, start + period, vdd)
    begin, stop = start - 2e-9, start + period - 1e-9
    inside = (waves.time >= begin) & (waves.time <= stop)
    time = waves.time[inside] * NS
    current = (supply_current(waves)[inside] * 1e6).clip(min=CURRENT_FLOOR_UA)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    for offset, (name, label) in enumerate([("a0", "A0"), ("a4", "A4"), ("xdut.act", "ACT")]):
        top.plot(time, waves.column(name)[inside] - 1.5 * offset, linewidth=1)
        top.text(time[0], 0.3 - 1.5 * offset, label, fontsize=8)
    top.set_yticks([])
    bottom.semilogy(time, current, linewidth=1, color="#4a7ab5")
    idle = (act_fall + 10e-9) * NS
    bottom.axvspan(idle, idle + 5, color="0.85")
    bottom.text(idle + 2.5, 3e3, "idle window", ha="center", fontsize=8)
    bottom.axvline(act_fall * NS, color="0.4", linestyle=":", linewidth=1)
    bottom.text(act_fall * NS + 0.3, 3e3, "ACT falls", fontsize=8)
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(CURRENT_FLOOR_UA, 3e4)
    top.set_title(f"Supply current through a read of word {read.address} after word {previous.address}, "
                  f"tt, 1.2 V, 27 C,\n{SOURCE}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {run}, read_power bench at tt")
    save(figure, doc / "read_current_tt.png")


# ---------------------------------------------------------------- butterfly curves
NOMINAL_SNM = "signoff sim signoff/towerwordram.toml snm --corner tt --samples 0 --at temp=27"

def butterfly_plot(spec, nominal, doc, run):
    samples = sorted(path for path in (Path(spec) / "snm").iterdir() if path.is_dir())
    if not samples:
        raise WaveError(f"{spec}/snm: no sample")
    figure, axes = plt.subplots(figsize=(5.0, 6.0))
    figure.subplots_adjust(left=0.14, right=0.96, top=0.9, bottom=0.27)
    margins = []
    for folder in samples:
        forced_q, forced_qb = load_curve(folder / "butterfly_q.txt"), load_curve(folder / "butterfly_qb.txt")
        margins.append((read_snm(forced_q, forced_qb), folder, forced_q, forced_qb))
        axes.plot(forced_q[0], forced_q[1], color="0.75", linewidth=0.6)
        axes.plot(forced_qb[0], forced_qb[1], color="0.75", linewidth=0.6)
    least, folder, forced_q, forced_qb = min(margins, key=lambda item: item[0])
    axes.plot(forced_q[0], forced_q[1], color="#c8553d", linewidth=1.2,
              label=f"least of {len(samples)} samples, ss, 1.08 V, 105 C: {least * 1e3:.1f} mV")
    axes.plot(forced_qb[0], forced_qb[1], color="#c8553d", linewidth=1.2)

    nominal_q, nominal_qb = load_curve(nominal / "butterfly_q.txt"), load_curve(nominal / "butterfly_qb.txt")
    axes.plot(nominal_q[0], nominal_q[1], color="#4a7ab5", linewidth=1.2,
              label=f"nominal, tt, 1.2 V, 27 C: {read_snm(nominal_q, nominal_qb) * 1e3:.1f} mV")
    axes.plot(nominal_qb[0], nominal_qb[1], color="#4a7ab5", linewidth=1.2)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.11), fontsize=7)
    axes.set_title("Read butterfly curves of the cell, word line on,\nbit lines at VDD, cell schematic",
                   fontsize=9)
    footnote(figure, f"Samples: {run}, snm bench\nNominal: {NOMINAL_SNM}")
    save(figure, doc / "butterfly.png")


# ---------------------------------------------------------------- read and wake-up waves
def access_plot(folder, doc, run):
    waves = Waves.load(folder / "waves.txt")
    sequence = stimulus.access()
    start = sequence.marks["normal"][1] * PS - 1e-9
    figure, axes = plt.subplots(figsize=(6.5, 4.4))
    stacked(axes, waves, ["a0", "a4", "xdut.act"] + Q_PINS[:4], start, start + 10e-9,
            ["A0", "A4", "ACT", "Q0", "Q1", "Q2", "Q3"])
    axes.set_title(f"Read of word 31 after word 0, tt, 1.2 V, 27 C, {SOURCE}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {run}, access bench at tt")
    save(figure, doc / "access_tt.png")


def wake_plot(folder, doc, run):
    waves = Waves.load(folder / "waves.txt")
    sequence = stimulus.sleep()
    fall = sequence.marks["wake"][1] * PS
    figure, axes = plt.subplots(figsize=(6.5, 4.0))
    stacked(axes, waves, ["sleep", "ready"] + Q_PINS[:4], fall - 3e-9, fall + 20e-9,
            ["SLEEP", "READY", "Q0", "Q1", "Q2", "Q3"])
    axes.set_title(f"Wake-up with A moved to word 9 (0x55) during sleep, tt, {SOURCE}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"Run: {run}, sleep bench at tt")
    save(figure, doc / "wake_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("spec", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("--run", required=True)
    parser.add_argument("--snm-nominal", type=Path, required=True)
    parser.add_argument("--layout", type=Path, help="layout picture to store with a palette")
    arguments = parser.parse_args(argv)
    spec, doc, run = arguments.spec, arguments.doc, arguments.run
    try:
        access_corners_plot(spec, doc, run)
        read_current_plot(spec / "read_power" / "tt", doc, run)
        butterfly_plot(spec, arguments.snm_nominal, doc, run)
        access_plot(spec / "access" / "tt", doc, run)
        wake_plot(spec / "sleep" / "tt", doc, run)
        if arguments.layout:
            if not arguments.layout.is_file():
                raise WaveError(f"{arguments.layout}: no layout picture")
            compact(arguments.layout)
    except (DatasheetError, WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
