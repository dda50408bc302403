# ----------------------------------------------------------------------
# figures.py  Figures of the whole-macro benches from their waves
# ----------------------------------------------------------------------
"""Run as a bench's post script: python3 -m towerwordram.figures BENCH.

Reads waves.txt in $SIGNOFF_DIR, rebuilds the bench's sequence from
towerwordram.stimulus and prints each figure as "name = value".
"""

import os
import sys
from pathlib import Path

from towerwordram import stimulus
from towerwordram.waves import WaveError, Waves, run_folder

Q_PINS = [f"q{bit}" for bit in range(8)]
HIGH_SHARE = 0.7               # a 1 must be above this share of VDD
LOW_SHARE = 0.3                # a 0 must be below it
PS = 1e-12


def wrong_bits(waves, time, word, vdd):
    """Bits of Q that are not clearly at the level of word at time."""
    wrong = 0
    for bit, pin in enumerate(Q_PINS):
        value = waves.at(pin, time)
        if (word >> bit) & 1:
            wrong += value < HIGH_SHARE * vdd
        else:
            wrong += value > LOW_SHARE * vdd
    return wrong


def check_errors(waves, sequence, vdd, labels):
    return sum(
        wrong_bits(waves, check.time_ps * PS, check.word, vdd)
        for check in sequence.checks
        if check.label in labels
    )


# ---------------------------------------------------------------- pattern
def pattern_figures(waves, sequence, vdd):
    labels = {"read", "after_write", "inverse"}
    checked = [check for check in sequence.checks if check.label in labels]
    if not checked:
        raise WaveError("the pattern has no read to check")
    return {"errors": check_errors(waves, sequence, vdd, labels), "reads": len(checked)}


# ---------------------------------------------------------------- access
EDGE_LEAD = 0.05e-9            # an edge may cross this early in ideal waves
EDGE_WINDOW = 1e-9
TIMED_LABELS = ("normal", "restart", "readback", "glitch")


def level_at(sequence, pin, time_ps):
    """Level that the sequence drives on pin at time_ps."""
    return [level for start_ps, level in sequence.edges[pin] if start_ps <= time_ps][-1]


def address_edge(waves, sequence, start_ps, vdd):
    """First address pin crossing towards its new level near start_ps.

    Only edges towards the level driven at start_ps count, so the first edge
    of a glitch that ends at start_ps is passed over.
    """
    start = start_ps * PS
    times = []
    for pin in stimulus.ADDRESS_PINS:
        direction = 1 if level_at(sequence, pin, start_ps) else -1
        times += waves.crossings(pin, vdd / 2, start - EDGE_LEAD, start + EDGE_WINDOW, direction=direction)
    if not times:
        raise WaveError(f"no address edge after {start:.4g} s")
    return min(times)


def settle_time(waves, start, stop, word, vdd):
    """Last mid-supply crossing of Q in [start, stop], or None if Q is wrong at stop."""
    if wrong_bits(waves, stop, word, vdd):
        return None
    last = start
    for pin in Q_PINS:
        crossings = waves.crossings(pin, vdd / 2, start, stop)
        if crossings:
            last = max(last, crossings[-1])
    return last


def pulse_width(waves, name, start, stop, vdd):
    """Width of the first high pulse of name that starts in [start, stop]."""
    rises = waves.crossings(name, vdd / 2, start, stop, direction=1)
    if not rises:
        raise WaveError(f"{name}: no rising edge after {start:.4g} s")
    falls = waves.crossings(name, vdd / 2, rises[0], stop, direction=-1)
    if not falls:
        raise WaveError(f"{name}: no falling edge after {rises[0]:.4g} s")
    return falls[0] - rises[0], falls[0]


def access_times(waves, sequence, vdd):
    """Access of every timed read from its own last address edge, with its label.

    A read whose Q is wrong at its check counts as its whole cycle.
    """
    times = []
    for check in sequence.checks:
        if check.label not in TIMED_LABELS:
            continue
        edge = address_edge(waves, sequence, check.start_ps, vdd)
        stop = check.time_ps * PS
        settled = settle_time(waves, edge, stop, check.word, vdd)
        if settled is None:
            settled = stop + stimulus.CHECK_LEAD_PS * PS
        times.append((check.label, settled - edge, settled > stop))
    return times


def access_figures(waves, sequence, vdd):
    period = stimulus.SLOW_PERIOD_PS * PS
    times = access_times(waves, sequence, vdd)
    accesses = [access for _, access, _ in times]
    restarted = [access for label, access, _ in times if label in ("restart", "readback")]
    widths = []
    # the first normal read comes soon after the wake-up read, so its ACT is not counted
    for start_ps in sequence.marks["normal"][1:]:
        start = start_ps * PS
        width, _ = pulse_width(waves, "xdut.act", start - 0.5e-9, start + period, vdd)
        widths.append(width)

    # each ACT width against the access time of the macro, its slowest read
    ratios = [width / max(accesses) for width in widths]
    glitches = 0
    fractions = []
    nominal_width = sum(widths) / len(widths)
    interrupted = [check for check in sequence.checks if check.label == "restart_first"]
    restarts = [check for check in sequence.checks if check.label == "restart"]
    for first, restart in zip(interrupted, restarts):
        fractions.append((restart.start_ps - first.start_ps) * PS / nominal_width)
        start = restart.start_ps * PS
        stop = (restart.time_ps + stimulus.CHECK_LEAD_PS) * PS
        for bit, pin in enumerate(Q_PINS):
            # after the new edge a bit may still take the interrupted word, then the new one
            shown = waves.at(pin, start) > vdd / 2
            allowed = 1 if shown == bool((first.word >> bit) & 1) else 2
            glitches += max(0, len(waves.crossings(pin, vdd / 2, start, stop)) - allowed)

    return {
        "t_access_ns": max(accesses) * 1e9,
        "t_restart_ns": max(restarted) * 1e9,
        "pulse_ratio": ratios,
        "access_missing": sum(missing for _, _, missing in times),
        "restart_errors": check_errors(waves, sequence, vdd, {"restart", "readback"}),
        "read_errors": check_errors(waves, sequence, vdd, {"normal"}),
        "glitch_errors": check_errors(waves, sequence, vdd, {"glitch", "readback"}),
        "q_glitches": glitches,
        "restart_fraction": fractions,
    }


# ---------------------------------------------------------------- read power
IDLE_DELAY = 10e-9             # after ACT falls
IDLE_WINDOW = 5e-9             # one CLK period, so clock coupling averages out
ENERGY_READS = 4               # the last reads, after the first have settled


def supply_current(waves):
    """Current drawn from the macro's own VDD source (ngspice counts it negative)."""
    return -waves.column("i(vddm)")


def read_power_figures(waves, sequence, vdd):
    period = stimulus.POWER_PERIOD_PS * PS
    starts = [start_ps * PS for start_ps in sequence.marks["power"]]
    if len(starts) < ENERGY_READS:
        raise WaveError("too few power reads")
    current = supply_current(waves)
    first = starts[-ENERGY_READS]
    energy = vdd * waves.integral(current, first, starts[-1] + period) / ENERGY_READS

    idle = []
    for start in starts:
        _, fall = pulse_width(waves, "xdut.act", start - 0.5e-9, start + period, vdd)
        begin = fall + IDLE_DELAY
        if begin + IDLE_WINDOW > start + period:
            raise WaveError(f"ACT ends too late after {start:.4g} s for the idle window")
        idle.append(waves.integral(current, begin, begin + IDLE_WINDOW) / IDLE_WINDOW)
    return {"energy_pj": energy * 1e12, "idle_ua": max(idle) * 1e6}


# ---------------------------------------------------------------- sleep
PIN_CURRENTS = [f"i(vpin_{pin})" for pin in stimulus.DRIVEN_PINS + ["clk"]]


def sleep_figures(waves, sequence, vdd):
    total = supply_current(waves) + sum(waves.column(name) for name in PIN_CURRENTS)
    sleep_currents = []
    for start_ps in sequence.marks["sleep"]:
        begin = (start_ps + stimulus.SLEEP_SETTLE_PS) * PS
        window = stimulus.CLOCK_PERIOD_PS * PS
        sleep_currents.append(waves.integral(total, begin, begin + window) / window)

    wakes, glitches = [], 0
    wake_checks = [check for check in sequence.checks if check.label == "wake"]
    if not wake_checks:
        raise WaveError("the sleep sequence has no wake check")
    for check in wake_checks:
        stop = check.time_ps * PS
        mark = (check.time_ps - stimulus.WAKE_WINDOW_PS) * PS
        falls = waves.crossings("sleep", vdd / 2, mark - 0.5e-9, mark + 1e-9, direction=-1)
        if not falls:
            raise WaveError(f"SLEEP does not fall near {mark:.4g} s")
        settled = settle_time(waves, falls[0], stop, check.word, vdd)
        wakes.append((settled if settled is not None else stop) - falls[0])
        glitches += wake_glitches(waves, falls[0], stop, check.word, vdd)

    return {
        "sleep_ua": max(sleep_currents) * 1e6,
        "wake_ns": max(wakes) * 1e9,
        "retention_errors": check_errors(waves, sequence, vdd, {"wake", "after_wake"}),
        "wake_glitches": glitches,
    }


def wake_glitches(waves, start, stop, word, vdd):
    """Q edges after wake-up beyond one rise of each bit that the held word sets.

    Q is low while READY is low, so from SLEEP falling to the check it may
    show only 0 and then the held word: a bit of the word that is 1 rises
    once, a bit that is 0 never moves.
    """
    extra = 0
    for bit, pin in enumerate(Q_PINS):
        if waves.at(pin, start) > vdd / 2:
            extra += 1
        allowed = (word >> bit) & 1
        extra += max(0, len(waves.crossings(pin, vdd / 2, start, stop)) - allowed)
    return extra


FIGURES = {
    "pattern": pattern_figures,
    "access": access_figures,
    "read_power": read_power_figures,
    "sleep": sleep_figures,
}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item:.6g}")
    return lines


def read_word(waves, time, vdd):
    return sum((waves.at(pin, time) > vdd / 2) << bit for bit, pin in enumerate(Q_PINS))


def readback_table(waves, sequence, vdd):
    lines = [f"{'time/ns':>9} {'label':<12} {'address':>7} {'expected':>8} {'read':>5} {'wrong':>5}"]
    for check in sequence.checks:
        time = check.time_ps * PS
        lines.append(
            f"{time * 1e9:9.2f} {check.label:<12} {check.address:7d} "
            f"{f'{check.word:#04x}':>8} {f'{read_word(waves, time, vdd):#04x}':>5} "
            f"{wrong_bits(waves, time, check.word, vdd):5d}"
        )
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[1] == "--table" and argv[0] in FIGURES:
        folder = Path(argv[2])
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
            waves = Waves.load(folder / "waves.txt")
        except (WaveError, ValueError) as error:
            print(f"figures: {error}", file=sys.stderr)
            return 1
        print("\n".join(readback_table(waves, stimulus.SEQUENCES[argv[0]](), vdd)))
        return 0
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: python3 -m towerwordram.figures {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder, vdd = run_folder()
    except WaveError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2
    try:
        waves = Waves.load(folder / "waves.txt")
        figures = FIGURES[name](waves, stimulus.SEQUENCES[name](), vdd)
    except WaveError as error:
        print(f"figures: {name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
