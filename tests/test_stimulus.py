# ----------------------------------------------------------------------
# test_stimulus.py  Controller sequences of the macro benches
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from towerwordram import stimulus

BENCH = Path(__file__).resolve().parent.parent / "bench"


def test_checkerboard_alternates_by_row_and_bit():
    assert stimulus.checkerboard(0) == 0xAA
    assert stimulus.checkerboard(1) == 0x55
    assert stimulus.checkerboard(16) == 0xAA
    assert stimulus.checkerboard(17) == 0x55


def test_pattern_writes_every_word_and_reads_it_back():
    sequence = stimulus.pattern()
    reads = [check for check in sequence.checks if check.label == "read"]
    assert sorted(check.address for check in reads) == list(range(32))
    for check in reads:
        assert check.word == stimulus.checkerboard(check.address)
    last_checkerboard_write = sequence.marks["write"][31]
    assert sum(check.start_ps > last_checkerboard_write for check in reads) <= 10


def test_pattern_writes_the_inverse_to_four_words_and_reads_them():
    sequence = stimulus.pattern()
    inverse = [check for check in sequence.checks if check.label == "inverse"]
    assert sorted({check.address for check in inverse}) == sorted(stimulus.INVERSE_WORDS)
    for check in inverse:
        assert check.word == stimulus.checkerboard(check.address) ^ 0xFF
    assert min(check.start_ps for check in inverse) > max(
        check.start_ps for check in sequence.checks if check.label == "read")


def test_glitch_cases_flip_one_bit_both_ways_to_other_data():
    memory = stimulus.power_up_image(stimulus.ACCESS_WORDS)
    cases = stimulus.glitch_cases()
    assert {(width, (address >> bit) & 1) for address, bit, width, _ in cases} == {
        (width, level) for width in stimulus.GLITCH_WIDTHS_PS for level in (0, 1)}
    for (address, bit, _, _), (following, _, _, _) in zip(cases, cases[1:]):
        assert memory[address ^ (1 << bit)] != memory[address]
        assert following != address


def test_glitch_is_checked_a_read_period_after_its_last_edge():
    sequence = stimulus.access()
    glitches = [check for check in sequence.checks if check.label in ("readback", "glitch")]
    assert len(glitches) == len(stimulus.glitch_cases())
    for check, (address, bit, width, delay) in zip(glitches, stimulus.glitch_cases()):
        pin = stimulus.ADDRESS_PINS[bit]
        assert (check.start_ps, (address >> bit) & 1) in sequence.edges[pin]
        assert check.time_ps - check.start_ps == stimulus.READ_PERIOD_PS - stimulus.CHECK_LEAD_PS


def first_edge_after(edges, time_ps):
    return min(t for t, _ in edges if t >= time_ps - 1000)


def test_pattern_skews_address_both_ways_against_write_enable():
    sequence = stimulus.pattern()
    offsets = set()
    for start in sequence.marks["write"]:
        address_edges = [t for pin in stimulus.ADDRESS_PINS for t, _ in sequence.edges[pin][1:]
                         if abs(t - start) <= stimulus.ADDRESS_SKEW_PS]
        offsets.update(t - start for t in address_edges)
    assert {-stimulus.ADDRESS_SKEW_PS, stimulus.ADDRESS_SKEW_PS} <= offsets


def test_data_changes_around_write_enable_falling():
    sequence = stimulus.pattern()
    falls = [t for t, level in sequence.edges["we"] if level == 0 and t > 0]
    offsets = set()
    for fall in falls:
        for pin in stimulus.DATA_PINS:
            offsets.update(t - fall for t, _ in sequence.edges[pin][1:]
                           if abs(t - fall) <= stimulus.DATA_SKEW_PS)
    assert {-stimulus.DATA_SKEW_PS, 0, stimulus.DATA_SKEW_PS} <= offsets


def test_edges_never_go_back_in_time():
    controller = stimulus.Controller()
    controller.drive("a0", 1, 1000)
    with pytest.raises(ValueError):
        controller.drive("a0", 0, 500)


@pytest.mark.parametrize("name", sorted(stimulus.SEQUENCES))
def test_deck_runs_past_the_sequence(name):
    deck = (BENCH / f"{name}.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n", deck, re.MULTILINE)
    assert stop, f"{name}.sp has no tran line"
    assert float(stop.group(1)) * 1000 >= stimulus.SEQUENCES[name]().stop_ps


def test_wake_falls_just_after_clock_falls_then_before_it_rises():
    sequence = stimulus.sleep()
    falls = [check.start_ps for check in sequence.checks if check.label == "wake"]
    phases = [(fall - stimulus.CLOCK_FIRST_RISE_PS) % stimulus.CLOCK_PERIOD_PS for fall in falls]
    assert phases == [stimulus.CLOCK_PERIOD_PS // 2 + stimulus.LATE_WAKE_PS,
                      stimulus.CLOCK_PERIOD_PS - stimulus.WAKE_LEAD_PS]
    assert all(fall in sequence.marks["wake"] for fall in falls)


def test_restart_words_are_read_back_with_a_glitch():
    sequence = stimulus.access()
    readbacks = [check.address for check in sequence.checks if check.label == "readback"]
    assert readbacks == [stimulus.RESTART_FIRST, stimulus.RESTART_SECOND] * len(stimulus.RESTART_DELAYS_PS)
    starts = [check.start_ps for check in sequence.checks if check.label == "readback"]
    for index, restart in enumerate(sequence.marks["restart"]):
        assert restart < starts[2 * index] < starts[2 * index + 1]
        assert index + 1 == len(sequence.marks["restart"]) or starts[2 * index + 1] < sequence.marks["restart"][index + 1]


def test_pattern_gives_write_enable_short_low_gaps_between_writes():
    sequence = stimulus.pattern()
    edges = sequence.edges["we"]
    gaps = {rise - fall for (fall, low), (rise, high) in zip(edges, edges[1:]) if low == 0 and high == 1 and fall}
    assert {500, 1000} <= gaps
    assert min(gaps) == stimulus.CYCLE_TURNAROUND_PS


def test_address_follows_write_enable_after_a_short_gap():
    sequence = stimulus.pattern()
    edges = sequence.edges["we"]
    address_edges = sorted(t for pin in stimulus.ADDRESS_PINS for t, _ in sequence.edges[pin][1:])
    short = [(fall, rise) for (fall, low), (rise, high) in zip(edges, edges[1:])
             if low == 0 and high == 1 and fall and rise - fall <= max(stimulus.WE_LOW_GAPS_PS)]
    assert len(short) == 9
    for fall, rise in short:
        assert not [t for t in address_edges if fall - stimulus.DATA_SKEW_PS <= t < rise]
        assert rise + stimulus.ADDRESS_SKEW_PS in address_edges


def cell_levels(sequence):
    levels = {}
    for line in sequence.power_up_lines():
        for name, value in re.findall(r"v\((xdut\.xcore\.xcell\d+_\d+_q)\)=(\S+)", line):
            levels[name] = value != "0"
    return levels


def test_power_up_sets_each_word_in_its_row_and_section():
    sequence = stimulus.access()
    levels = cell_levels(sequence)
    assert len(levels) == stimulus.ROWS * stimulus.COLUMNS
    for address, word in stimulus.ACCESS_WORDS.items():
        row, section = address & 15, address >> 4
        stored = sum(levels[f"xdut.xcore.xcell{row}_{8 * section + bit}_q"] << bit for bit in range(8))
        assert stored == word
    stored = sum(levels[f"xdut.xcore.xcell7_{bit}_q"] << bit for bit in range(8))
    assert stored == stimulus.checkerboard(7) ^ 0xFF


def test_access_reads_only_words_that_it_knows():
    sequence = stimulus.access()
    assert "write" not in sequence.marks
    image = stimulus.power_up_image(stimulus.ACCESS_WORDS)
    for check in sequence.checks:
        assert check.word == image[check.address]
