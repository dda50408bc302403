# ----------------------------------------------------------------------
# test_figures.py  Macro bench figures on waves with known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from towerwordram import figures, stimulus
from towerwordram.waves import WaveError, Waves

VDD = 1.2
STEP = 10e-12
PS = 1e-12


def pin_wave(time, edges, delay=0.0):
    """A pin that follows its PWL edges, delayed."""
    wave = np.zeros_like(time)
    for start_ps, level in edges:
        wave[time >= start_ps * PS + delay] = level * VDD
    return wave


def fake_macro(sequence, access=2e-9, act_width=4e-9, slow=None, flip=None):
    """Ideal macro: Q takes each checked word `access` after its operation starts.

    slow maps a check index to its own access time; flip names a check index
    whose bit 0 reads inverted.
    """
    time = np.arange(0, sequence.stop_ps * PS, STEP)
    columns = {pin: pin_wave(time, sequence.edges[pin]) for pin in stimulus.DRIVEN_PINS}
    words = np.zeros_like(time, dtype=int)
    act = np.zeros_like(time)
    for index, check in enumerate(sequence.checks):
        delay = (slow or {}).get(index, access)
        word = check.word ^ (1 if index == flip else 0)
        words[time >= check.start_ps * PS + delay] = word
        begin = check.start_ps * PS + 0.2e-9
        act[(time >= begin) & (time < begin + act_width)] = VDD
    for bit in range(8):
        columns[f"q{bit}"] = ((words >> bit) & 1) * VDD
    columns["xdut.act"] = act
    return time, columns


def test_pattern_counts_no_error_on_a_right_macro():
    sequence = stimulus.pattern()
    waves = Waves(*fake_macro(sequence))
    result = figures.pattern_figures(waves, sequence, VDD)
    assert result["errors"] == 0
    assert result["reads"] == 36


def test_pattern_counts_one_wrong_bit():
    sequence = stimulus.pattern()
    index = next(i for i, check in enumerate(sequence.checks) if check.label == "read")
    waves = Waves(*fake_macro(sequence, flip=index))
    assert figures.pattern_figures(waves, sequence, VDD)["errors"] == 1


def test_pattern_counts_a_mid_level_as_wrong():
    sequence = stimulus.pattern()
    time, columns = fake_macro(sequence)
    columns["q3"] = np.full_like(time, VDD / 2)
    assert figures.pattern_figures(Waves(time, columns), sequence, VDD)["errors"] == 36


def normal_indexes(sequence):
    return [i for i, check in enumerate(sequence.checks) if check.label == "normal"]


def timed_indexes(sequence, labels):
    return [i for i, check in enumerate(sequence.checks) if check.label in labels]


def test_access_time_and_pulse_ratio():
    sequence = stimulus.access()
    result = figures.access_figures(Waves(*fake_macro(sequence)), sequence, VDD)
    # a glitch read timed from its first edge would give 2.2 or 2.4 ns
    assert result["t_access_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["t_restart_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["pulse_ratio"] == pytest.approx([2.0] * 3, abs=0.05)
    assert result["access_missing"] == 0
    assert result["restart_errors"] == 0
    assert result["glitch_errors"] == 0
    assert result["q_glitches"] == 0


@pytest.mark.parametrize("position", [1, -1])
def test_access_takes_the_slowest_in_either_place(position):
    sequence = stimulus.access()
    slow = {normal_indexes(sequence)[position]: 3e-9}
    result = figures.access_figures(Waves(*fake_macro(sequence, slow=slow)), sequence, VDD)
    assert result["t_access_ns"] == pytest.approx(3.0, abs=0.03)
    assert result["pulse_ratio"] == pytest.approx([4 / 3] * 3, abs=0.05)


@pytest.mark.parametrize("labels", [("restart",), ("readback",), ("glitch",)])
@pytest.mark.parametrize("position", [0, -1])
def test_access_counts_restarted_and_glitch_reads(labels, position):
    sequence = stimulus.access()
    slow = {timed_indexes(sequence, labels)[position]: 3.5e-9}
    result = figures.access_figures(Waves(*fake_macro(sequence, slow=slow)), sequence, VDD)
    assert result["t_access_ns"] == pytest.approx(3.5, abs=0.03)
    assert result["pulse_ratio"] == pytest.approx([4 / 3.5] * 3, abs=0.05)
    expected_restart = 3.5 if labels[0] != "glitch" else 2.0
    assert result["t_restart_ns"] == pytest.approx(expected_restart, abs=0.03)


def test_access_counts_a_wrong_glitch_read_as_a_whole_cycle():
    sequence = stimulus.access()
    index = timed_indexes(sequence, ("glitch",))[-1]
    waves = Waves(*fake_macro(sequence, flip=index))
    result = figures.access_figures(waves, sequence, VDD)
    assert result["glitch_errors"] == 1
    assert result["access_missing"] == 1
    assert result["t_access_ns"] == pytest.approx(stimulus.READ_PERIOD_PS / 1000, abs=0.03)


def test_access_without_act_fails():
    sequence = stimulus.access()
    time, columns = fake_macro(sequence)
    columns["xdut.act"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        figures.access_figures(Waves(time, columns), sequence, VDD)


def test_access_counts_a_glitch_after_restart():
    sequence = stimulus.access()
    time, columns = fake_macro(sequence)
    restart = sequence.marks["restart"][0] * PS
    glitch = (time > restart + 4e-9) & (time < restart + 4.1e-9)
    columns["q2"][glitch] = VDD - columns["q2"][glitch]
    result = figures.access_figures(Waves(time, columns), sequence, VDD)
    assert result["q_glitches"] == 2


def power_waves(sequence, idle_amps, read_charge, tail=None):
    time, columns = fake_macro(sequence, act_width=5e-9)
    current = np.full_like(time, idle_amps)
    for start_ps in sequence.marks["power"]:
        start = start_ps * PS + 1e-9
        pulse = (time >= start) & (time < start + 1e-9)
        current[pulse] += read_charge / 1e-9
    if tail is not None:
        start_ps = sequence.marks["power"][tail]
        window = (time >= start_ps * PS) & (time < start_ps * PS + stimulus.POWER_PERIOD_PS * PS)
        current[window] += 3e-6
    columns["i(vddm)"] = -current
    return Waves(time, columns)


def test_read_energy_and_idle_current():
    sequence = stimulus.read_power()
    result = figures.read_power_figures(power_waves(sequence, 1e-6, 5e-12), sequence, VDD)
    period = stimulus.POWER_PERIOD_PS * PS
    assert result["energy_pj"] == pytest.approx(VDD * (5e-12 + 1e-6 * period) * 1e12, rel=0.01)
    assert result["idle_ua"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("tail", [0, -1])
def test_idle_current_takes_the_largest(tail):
    sequence = stimulus.read_power()
    result = figures.read_power_figures(power_waves(sequence, 1e-6, 5e-12, tail=tail), sequence, VDD)
    assert result["idle_ua"] == pytest.approx(4.0, rel=0.01)


def sleep_waves(sequence, macro_amps, pin_amps, wake):
    time = np.arange(0, sequence.stop_ps * PS, STEP)
    columns = {pin: pin_wave(time, sequence.edges[pin]) for pin in stimulus.DRIVEN_PINS}
    words = np.zeros_like(time, dtype=int)
    for check in sequence.checks:
        delay = wake if check.label == "wake" else 2e-9
        words[time >= check.start_ps * PS + delay] = check.word
    # Q is held low from SLEEP rising until the first read after wake-up
    for sleep_ps, check in zip(sequence.marks["sleep"], [c for c in sequence.checks if c.label == "wake"]):
        words[(time >= sleep_ps * PS) & (time < check.start_ps * PS + wake)] = 0
    for bit in range(8):
        columns[f"q{bit}"] = ((words >> bit) & 1) * VDD
    columns["i(vddm)"] = np.full_like(time, -macro_amps)
    for name in figures.PIN_CURRENTS:
        columns[name] = np.zeros_like(time)
    columns["i(vpin_d3)"] = np.full_like(time, pin_amps)
    return Waves(time, columns)


def test_sleep_current_counts_the_pins():
    sequence = stimulus.sleep()
    result = figures.sleep_figures(sleep_waves(sequence, 0.5e-6, 0.2e-6, 18e-9), sequence, VDD)
    assert result["sleep_ua"] == pytest.approx(0.7, rel=0.01)
    assert result["wake_ns"] == pytest.approx(18.0, abs=0.1)
    assert result["retention_errors"] == 0
    assert result["wake_glitches"] == 0


@pytest.mark.parametrize("round_index", [0, 1])
def test_wake_counts_a_stale_word_before_the_read(round_index):
    sequence = stimulus.sleep()
    waves = sleep_waves(sequence, 0.5e-6, 0.0, 18e-9)
    check = [c for c in sequence.checks if c.label == "wake"][round_index]
    other = next(word for address, word in stimulus.SLEEP_WORDS if address != check.address)
    stale = (waves.time >= check.start_ps * PS + 12e-9) & (waves.time < check.start_ps * PS + 14e-9)
    for bit in range(8):
        waves.columns[f"q{bit}"][stale] = ((other >> bit) & 1) * VDD
    result = figures.sleep_figures(waves, sequence, VDD)
    # the four bits that only the other word sets rise and fall
    assert result["wake_glitches"] == 8
    assert result["retention_errors"] == 0


def test_lost_word_gives_the_whole_window():
    sequence = stimulus.sleep()
    waves = sleep_waves(sequence, 0.5e-6, 0.0, 60e-9)
    result = figures.sleep_figures(waves, sequence, VDD)
    assert result["wake_ns"] == pytest.approx(stimulus.WAKE_WINDOW_PS / 1000, abs=0.1)
    assert result["retention_errors"] > 0


def test_main_fails_on_missing_or_garbled_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["pattern"]) == 1
    (tmp_path / "waves.txt").write_text("time q0\n0 0\n1e-9 zero\n2e-9 1\n")
    assert figures.main(["pattern"]) == 1
    assert figures.main(["nothing"]) == 2


def test_wave_crossings_and_average():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where((time > 1e-9) & (time < 3e-9), 1.0, 0.0)
    waves = Waves(time, {"x": wave, "i(vddm)": -np.ones_like(time)})
    assert waves.crossings("x", 0.5, 0, 4e-9, direction=1) == pytest.approx([1.005e-9], abs=1e-11)
    assert waves.crossings("x", 0.5, 0, 4e-9, direction=-1) == pytest.approx([2.995e-9], abs=1e-11)
    assert waves.average("x", 0, 4e-9) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(WaveError):
        waves.at("x", 5e-9)
    with pytest.raises(WaveError):
        waves.column("y")


def test_readback_table_shows_each_check_and_its_wrong_bits():
    sequence = stimulus.pattern()
    index = next(i for i, check in enumerate(sequence.checks) if check.label == "read")
    lines = figures.readback_table(Waves(*fake_macro(sequence, flip=index)), sequence, VDD)
    assert len(lines) == len(sequence.checks) + 1
    check = sequence.checks[index]
    assert lines[index + 1].split()[-3:] == [f"{check.word:#04x}", f"{check.word ^ 1:#04x}", "1"]
