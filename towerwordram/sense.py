# ----------------------------------------------------------------------
# sense.py  Sense margin, offset and latch hold from the sense bench
# ----------------------------------------------------------------------
"""Run as the sense bench's post script: python3 -m towerwordram.sense.

The split is read on the sense lines 0.4 ns after the section word line
crosses half the supply, in the direction of the stored bit. The offset is
the differential input at which the two second-stage outputs of the
amplifier are equal, from the bench's DC sweep of the same sample. Where the
sweep holds no balance point, the read figures are still printed and the
offset, gain and margin are left out, so their rows have no value and fail.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from towerwordram.waves import WaveError, Waves, run_folder

SENSE_DELAY = 0.4e-9
READ_FILES = {1: "sense_read_1.txt", 0: "sense_read_0.txt"}
OFFSET_FILE = "sense_offset.txt"
GAIN_STEP = 0.01


# ---------------------------------------------------------------- offset sweep
class NoBalance(WaveError):
    """The sweep was read, but the amplifier's outputs give no offset in it."""


def balance_point(difference, output, output_bar):
    """Input difference where output equals output_bar, by linear interpolation."""
    difference = np.asarray(difference, dtype=float)
    error = np.asarray(output, dtype=float) - np.asarray(output_bar, dtype=float)
    if len(difference) < 3 or np.any(np.diff(difference) <= 0):
        raise WaveError("the offset sweep does not rise monotonically")
    changes = np.nonzero(np.signbit(error[:-1]) != np.signbit(error[1:]))[0]
    if len(changes) == 0:
        raise NoBalance("the amplifier outputs never balance within the sweep")
    if len(changes) > 1:
        raise NoBalance(f"the amplifier outputs balance {len(changes)} times within the sweep")
    k = changes[0]
    fraction = error[k] / (error[k] - error[k + 1])
    return float(difference[k] + fraction * (difference[k + 1] - difference[k]))


def slope_at(difference, values, point, step=GAIN_STEP):
    low, high = point - step, point + step
    if low < difference[0] or high > difference[-1]:
        raise NoBalance("the sweep is too narrow around the balance point")
    return float((np.interp(high, difference, values) - np.interp(low, difference, values)) / (high - low))


def load_offset(path):
    waves = Waves.load(path, scale=None)
    difference = waves.column("sl") - waves.column("slb")
    order = np.argsort(difference, kind="stable")
    difference = difference[order]
    offset = balance_point(difference, waves.column("sa_o2")[order], waves.column("sa_o2b")[order])
    first_stage = (waves.column("sa_ob") - waves.column("sa_oa"))[order]
    return offset, slope_at(difference, first_stage, offset)


# ---------------------------------------------------------------- reads
@dataclass
class Read:
    bit: int
    split: float
    bitline_split: float
    wrong_way: bool
    amplifier_wrong_way: bool
    error: bool
    latch_dip: float
    late_by: float
    wrong_output_min: float


def measure_reads(waves, bit, vdd):
    half = vdd / 2
    sign = 1 if bit else -1
    start, stop = waves.time[0], waves.time[-1]
    word_lines = waves.crossings("swl", half, start, stop, +1)
    enables = waves.crossings("sense_enable", half, start, stop, +1)
    opens = waves.crossings("latch_enable", half, start, stop, +1)
    closes = waves.crossings("latch_enable", half, start, stop, -1)
    if not word_lines:
        raise WaveError(f"read of {bit}: the word line never rises")
    reads = []
    for word_line in word_lines:
        enable = [t for t in enables if t < word_line]
        opened = [t for t in opens if t < word_line]
        closed = [t for t in closes if t > word_line]
        if not enable or not opened or not closed:
            raise WaveError(f"read of {bit} at {word_line * 1e9:.2f} ns: SAE or LE edges missing")
        window = (enable[-1], closed[0])
        if word_line + SENSE_DELAY > window[1]:
            raise WaveError(f"read of {bit} at {word_line * 1e9:.2f} ns: LE closes before the sensing instant")
        at = word_line + SENSE_DELAY
        split = sign * (waves.at("sl", at) - waves.at("slb", at))
        bitline_split = sign * (waves.at("bl0", at) - waves.at("blb0", at))

        wrong_direction = -sign
        latch_wrong = waves.crossings("dl_out", half, *window, wrong_direction)
        amplifier_wrong = waves.crossings("sa_out", half, *window, wrong_direction)
        error = (waves.at("dl_out", window[1]) > half) != bool(bit)

        inside = (waves.time >= window[0]) & (waves.time <= window[1])
        latch = waves.column("dl_out")[inside]
        started_right = (waves.at("dl_out", window[0]) > half) == bool(bit)
        latch_dip = float(np.max(vdd - latch if bit else latch)) if started_right else 0.0

        # O2 falling sets the amplifier's output latch and O2B falling resets
        # it, so the output of the wrong value must stay above the detector.
        wrong_output = waves.column("sa_o2b" if bit else "sa_o2")[inside]
        wrong_output_min = float(np.min(wrong_output))

        late_by = 0.0
        if amplifier_wrong:
            righted = waves.crossings("sa_out", half, amplifier_wrong[-1], window[1], sign)
            settled = righted[-1] if righted else window[1]
            late_by = max(settled - opened[-1], 0.0)
        reads.append(Read(bit, split, bitline_split, bool(latch_wrong), bool(amplifier_wrong), error, latch_dip, late_by,
                          wrong_output_min))
    return reads


# ---------------------------------------------------------------- figures
def figures(reads, offset=None, gain=None):
    """Figures of the reads, with the offset's and the margin where the offset was found."""
    if not reads:
        raise WaveError("no reads")
    split = min(read.split for read in reads)
    values = {"split_mv": 1000 * split}
    if offset is not None:
        values.update({"margin_mv": 1000 * (split - abs(offset)), "offset_mv": 1000 * offset,
                       "stage1_gain": gain})
    values.update({
        "bitline_split_mv": 1000 * min(read.bitline_split for read in reads),
        "wrong_way": sum(read.wrong_way for read in reads),
        "amplifier_wrong_way": sum(read.amplifier_wrong_way for read in reads),
        "read_errors": sum(read.error for read in reads),
        "latch_dip_mv": 1000 * max(read.latch_dip for read in reads),
        "le_delay_needed_ps": 1e12 * max(read.late_by for read in reads),
        "wrong_output_min_mv": 1000 * min(read.wrong_output_min for read in reads),
    })
    return values


def measure(folder, vdd):
    """Figures of one sample, and the reason the offset is missing, if it is."""
    folder = Path(folder)
    reads = []
    for bit, name in READ_FILES.items():
        reads += measure_reads(Waves.load(folder / name), bit, vdd)
    try:
        offset, gain = load_offset(folder / OFFSET_FILE)
    except NoBalance as missing:
        return figures(reads), str(missing)
    return figures(reads, offset, gain), None


def main():
    try:
        folder, vdd = run_folder()
    except WaveError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 2
    try:
        values, missing = measure(folder, vdd)
    except WaveError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"sense: {missing}; offset_mv, stage1_gain and margin_mv not measured", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
