#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_timing.py    setup, hold and Q timing at the pins
# ----------------------------------------------------------------------------
"""Reads the waves of the pin-timing deck and prints the macro's pin timing.

Every input pin crosses half supply once near each CLK rise of the sweep,
and its register output tells whether the new or the old value was taken.
A new value counts only if the register output settles once and before
the earliest CLKD rise of the run, because the decoder and the write
selects open on CLKD. An old value counts only if the output moves at
most once, also before CLKD. Offsets are measured between the pins' own
crossings, so the kit buffers in front of the pins do not enter.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from split import BenchError, read_waves  # noqa: E402

WAVES = "pin_timing.txt"
INPUTS = ["ce", "we", "a4", "a3", "a2", "a1", "a0"] + [f"d{bit}" for bit in reversed(range(8))]
OUTPUTS = [f"q{bit}" for bit in reversed(range(8))]
WINDOW_NS = 0.5
SAMPLE_NS = 4.0


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(times, values, level):
    """Every crossing of level as (time, rising)."""
    found = []
    for k in range(1, len(times)):
        before, now = values[k - 1] - level, values[k] - level
        if before < 0 <= now or before > 0 >= now:
            found.append((times[k - 1] + (times[k] - times[k - 1]) * before / (before - now),
                          before < 0))
    return found


def level_at(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            return values[k]
    raise BenchError(f"{time:g} s is past the end of the waveform")


def column(waves, name):
    """A vector by name. ngspice keeps the case of the deck's names."""
    folded = {key.lower(): values for key, values in waves.items()}
    for key in (f"v({name})", name):
        if key.lower() in folded:
            return folded[key.lower()]
    raise BenchError(f"the waves hold no {name}")


# ----------------------------------------------------------------------------
# Capture window
# ----------------------------------------------------------------------------

def capture_window(events):
    """Setup and hold from (offset, outcome) pairs of one pin and edge.

    The outcome is "new", "old" or "bad" (late or glitching). The setup is
    the lead of the latest offset up to which every event took the new
    value cleanly, the hold the earliest offset from which every event kept
    the old one. Both are requirements: the input must settle setup before
    CLK and stay hold after it.
    """
    if not events:
        raise BenchError("no input moved near a CLK rise")
    events = sorted(events)
    if events[0][1] != "new":
        raise BenchError(f"the earliest offset {events[0][0] * 1e9:.3f} ns did not take the new value")
    if events[-1][1] != "old":
        raise BenchError(f"the latest offset {events[-1][0] * 1e9:.3f} ns did not keep the old value")
    last_new = events[0][0]
    for offset, outcome in events:
        if outcome != "new":
            break
        last_new = offset
    first_old = events[-1][0]
    for offset, outcome in reversed(events):
        if outcome != "old":
            break
        first_old = offset
    return -last_new, first_old


def outcome(times, register, edge, strobe, rising, vdd):
    """How one register answered an input that moved near a CLK rise.

    The register may move once, to either value, and must do so before
    CLKD. The value it holds at the sample tells new from old.
    """
    moves = [t for t, _ in crossings(times, register, vdd / 2)
             if edge < t <= edge + SAMPLE_NS * 1e-9]
    if len(moves) > 1 or (moves and moves[0] >= strobe):
        return "bad"
    high = level_at(times, register, edge + SAMPLE_NS * 1e-9) > vdd / 2
    return "new" if high == rising else "old"


def pin_timing(waves, vdd, inputs=INPUTS, outputs=OUTPUTS):
    """Setup and hold of each input edge over every input, and Q timing."""
    times = waves["time"] if "time" in waves else next(iter(waves.values()))
    clock = [t for t, rising in crossings(times, column(waves, "clk"), vdd / 2) if rising]
    if len(clock) < 3:
        raise BenchError(f"{len(clock)} CLK rises in the waves")

    # CLKD rises in access cycles only, so every cycle is held to the
    # earliest CLKD of the run
    rises = [t for t, up in crossings(times, column(waves, "xm.clkd"), vdd / 2) if up]
    lags = [min(t - edge for edge in clock if edge < t) for t in rises if t > clock[0]]
    if not lags:
        raise BenchError("CLKD never rises after CLK")
    strobe_lag = min(lags)

    # Every register is the same circuit, and half of the inputs rise while
    # the other half fall at each offset, so the events of one edge are
    # pooled over the inputs. A pin that differs from the rest shows as a
    # break in the pooled order, which moves its edge's figure.
    events, sweep_start = {True: [], False: []}, times[-1]
    for name in inputs:
        pin = crossings(times, column(waves, name), vdd / 2)
        register = column(waves, f"xm.{name}_q")
        for edge in clock:
            near = [(t, up) for t, up in pin if abs(t - edge) <= WINDOW_NS * 1e-9]
            if not near:
                continue
            if len(near) > 1:
                raise BenchError(f"{name} crosses twice near the CLK rise at {edge * 1e9:.3f} ns")
            time, rising = near[0]
            events[rising].append((time - edge,
                                   outcome(times, register, edge, edge + strobe_lag, rising, vdd)))
            sweep_start = min(sweep_start, edge - WINDOW_NS * 1e-9)
    setup, hold = {}, {}
    for rising, name in ((True, "rise"), (False, "fall")):
        setup[name], hold[name] = capture_window(events[rising])

    # Q timing from the read cycles ahead of the sweep only
    delays = []
    for name in outputs:
        for time, _ in crossings(times, column(waves, name), vdd / 2):
            earlier = [edge for edge in clock if edge < time]
            if earlier and time < sweep_start:
                delays.append(time - earlier[-1])
    if not delays:
        raise BenchError("Q never moved ahead of the sweep")
    return setup, hold, min(delays), max(delays)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not set")
    setup, hold, q_min, q_max = pin_timing(read_waves(folder / WAVES), vdd)
    print(f"setup_ns = {max(setup.values()) * 1e9:.4f}")
    print(f"hold_ns = {max(hold.values()) * 1e9:.4f}")
    for edge in ("rise", "fall"):
        print(f"setup_{edge}_ns = {setup[edge] * 1e9:.4f}")
        print(f"hold_{edge}_ns = {hold[edge] * 1e9:.4f}")
    print(f"q_min_ns = {q_min * 1e9:.4f}")
    print(f"q_max_ns = {q_max * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, OSError, ValueError) as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        sys.exit(1)
