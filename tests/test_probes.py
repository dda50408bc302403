# ----------------------------------------------------------------------
# test_probes.py  Write-edge sweep and precharge probe figures
# ----------------------------------------------------------------------
import numpy as np
import pytest

from towerwordram import probes, stimulus
from towerwordram.waves import WaveError, Waves

VDD = 1.2
STEP = 10e-12
PS = 1e-12


def sweep_waves(sequence, flip_label=None):
    """Ideal macro: Q shows each checked word from its start, one bit flipped where asked."""
    time = np.arange(0, sequence.stop_ps * PS, STEP)
    words = np.zeros_like(time, dtype=int)
    for check in sequence.checks:
        word = check.word ^ (1 if check.label == flip_label else 0)
        words[time >= check.start_ps * PS + 2e-9] = word
    columns = {f"q{bit}": ((words >> bit) & 1) * VDD for bit in range(8)}
    return Waves(time, columns)


def edge_times(sequence, pins):
    return {time for pin in pins for time, _ in sequence.edges[pin][1:]}


def test_sweep_moves_pins_at_every_offset():
    sequence = probes.r3_sweep()
    assert len(sequence.marks["fall"]) == len(probes.R3_OFFSETS_PS)
    for fall, offset in zip(sequence.marks["fall"], probes.R3_OFFSETS_PS):
        assert fall + offset in edge_times(sequence, stimulus.ADDRESS_PINS)
        assert fall + offset in edge_times(sequence, stimulus.DATA_PINS)
        assert (fall, 0) in sequence.edges["we"]


def test_sweep_pairs_are_distinct_and_flip_every_bit():
    addresses = [address for pair in probes.R3_PAIRS for address in pair]
    assert len(set(addresses)) == len(addresses)
    for written, other in probes.R3_PAIRS:
        assert written // 16 == other // 16
        assert stimulus.checkerboard(written) == probes.power_up_word(other) ^ 0xFF
        assert stimulus.checkerboard(written) == probes.power_up_word(written) ^ 0xFF


def test_sweep_counts_nothing_on_a_right_macro():
    sequence = probes.r3_sweep()
    assert probes.r3_figures(sweep_waves(sequence), sequence, VDD) == {"written_errors": 0, "other_errors": 0}


@pytest.mark.parametrize("label, written, other", [
    ("written 100", 1, 0), ("written -100", 0, 0), ("other -300", 0, 1), ("next 500", 0, 1),
])
def test_sweep_counts_where_the_hold_applies(label, written, other):
    sequence = probes.r3_sweep()
    result = probes.r3_figures(sweep_waves(sequence, flip_label=label), sequence, VDD)
    assert result == {"written_errors": written, "other_errors": other}


def probe_waves(overlaps):
    """Precharge of section 0 on from 1 ns; SWL 5_0 high until 1 ns plus each overlap."""
    time = np.arange(0, 10e-9, 1e-12)
    columns = {"xdut.pre_b0": np.where(time >= 1e-9, 0.0, VDD), "xdut.pre_b1": np.full_like(time, VDD)}
    for row in range(16):
        for section in range(2):
            columns[probes.swl_name(row, section)] = np.zeros_like(time)
    columns[probes.swl_name(5, 0)] = np.where(time < 1e-9 + overlaps[0], VDD, 0.0)
    columns[probes.swl_name(9, 0)] = np.where((time > 5e-9) & (time < 5e-9 + overlaps[1]), VDD, 0.0)
    return Waves(time, columns)


@pytest.mark.parametrize("overlaps, expected", [((100e-12, 30e-12), 100), ((30e-12, 100e-12), 100), ((0, 0), 0)])
def test_probe_takes_the_longest_overlap(overlaps, expected):
    result = probes.m1_figures(probe_waves(overlaps), None, VDD)
    assert result["overlap_ps"] == pytest.approx(expected, abs=2)
    assert (result["swl_on_precharge_mv"] > 1000) == (expected > 0)


def test_probe_fails_without_a_word_line():
    waves = probe_waves((0, 0))
    del waves.columns[probes.swl_name(15, 1)]
    with pytest.raises(WaveError):
        probes.m1_figures(waves, None, VDD)


def test_report_fails_without_runs_or_supply(tmp_path):
    with pytest.raises(WaveError):
        probes.report("r3_sweep", tmp_path)
    folder = tmp_path / "spec" / "m1_probe" / "sf"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at sf\n.temp -40\n")
    with pytest.raises(WaveError):
        probes.report("m1_probe", tmp_path)
    assert probes.main(["report", "m1_probe", str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
