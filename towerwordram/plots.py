# ----------------------------------------------------------------------
# plots.py  Datasheet plots from the typical-corner bench runs
# ----------------------------------------------------------------------
"""python3 -m towerwordram.plots ACCESS_RUN SLEEP_RUN DOC

ACCESS_RUN and SLEEP_RUN are the typical-corner run folders of the access
and sleep benches, DOC the folder that receives the PNG files.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from towerwordram import stimulus  # noqa: E402
from towerwordram.figures import Q_PINS  # noqa: E402
from towerwordram.waves import Waves  # noqa: E402

NS = 1e9


def stacked(axes, waves, names, start, stop, labels=None):
    inside = (waves.time >= start) & (waves.time <= stop)
    time = waves.time[inside] * NS
    for offset, name in enumerate(names):
        values = waves.column(name)[inside]
        axes.plot(time, values - 1.5 * offset, linewidth=1)
        axes.text(time[0], 0.3 - 1.5 * offset, (labels or names)[offset], fontsize=8)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")


def access_plot(run, doc):
    waves = Waves.load(run / "waves.txt")
    sequence = stimulus.access()
    start = sequence.marks["normal"][1] * 1e-12 - 1e-9
    figure, axes = plt.subplots(figsize=(7, 4.5))
    names = ["a0", "a4", "xdut.act"] + Q_PINS[:4]
    stacked(axes, waves, names, start, start + 10e-9, ["A0", "A4", "ACT", "Q0", "Q1", "Q2", "Q3"])
    axes.set_title("Read of word 31 after word 0, tt, 1.2 V, 27 C, schematic")
    figure.tight_layout()
    figure.savefig(doc / "access_tt.png", dpi=90)


def wake_plot(run, doc):
    waves = Waves.load(run / "waves.txt")
    sequence = stimulus.sleep()
    fall = sequence.marks["wake"][1] * 1e-12
    figure, axes = plt.subplots(figsize=(7, 4))
    stacked(axes, waves, ["sleep", "ready"] + Q_PINS[:4], fall - 3e-9, fall + 20e-9,
            ["SLEEP", "READY", "Q0", "Q1", "Q2", "Q3"])
    axes.set_title("Wake-up with the address held at word 9 (0x55), tt, schematic")
    figure.tight_layout()
    figure.savefig(doc / "wake_tt.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    access_run, sleep_run, doc = (Path(argument) for argument in argv)
    access_plot(access_run, doc)
    wake_plot(sleep_run, doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
