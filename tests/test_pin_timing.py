# ----------------------------------------------------------------------------
# test_pin_timing.py    pin setup, hold and Q timing measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pin_timing  # noqa: E402
from split import BenchError, read_waves  # noqa: E402

VDD = 1.2
STEP = 1e-12
PERIOD = 10e-9
OFFSETS = [k * 25e-12 for k in range(-12, 13)]


def ramp(times, events, start):
    """A 20 ps edge at each (time, level) event, from a start level."""
    values, level, queue = [], start, list(events)
    for time in times:
        while queue and time >= queue[0][0] + 10e-12:
            level = queue.pop(0)[1]
        if queue and abs(time - queue[0][0]) < 10e-12:
            share = (time - queue[0][0] + 10e-12) / 20e-12
            values.append(level + share * (queue[0][1] - level))
        else:
            values.append(level)
    return values


def sweep(boundaries, q_delays=(1.0e-9, 2.2e-9), late=None, glitch=None):
    """Waves of two read cycles, then a sweep in which each input toggles at
    one offset a cycle.

    boundaries maps an input to its (rising, falling) offset below which the
    register takes the new value. late and glitch name an offset at which
    the register of every input settles after CLKD, or moves twice.
    """
    reads = 2
    edges = [PERIOD * (k + 1) for k in range(reads + len(OFFSETS) + 1)]
    times = [k * 5 * STEP for k in range(int((edges[-1] + PERIOD) / (5 * STEP)))]
    waves = {"time": times}
    waves["v(clk)"] = ramp(times, sorted([(edge, VDD) for edge in edges]
                                         + [(edge + PERIOD / 2, 0.0) for edge in edges]), 0.0)
    waves["v(xm.clkd)"] = ramp(times, sorted([(edge + 0.5e-9, VDD) for edge in edges]
                                             + [(edge + PERIOD / 2 + 0.3e-9, 0.0) for edge in edges]), 0.0)
    for index, (name, (rise_limit, fall_limit)) in enumerate(boundaries.items()):
        start = VDD * (index % 2)
        pin_events, register_events, level, held = [], [], start, start
        for edge, offset in zip(edges[reads:], OFFSETS):
            new = VDD - level
            pin_events.append((edge + offset, new))
            limit = rise_limit if new > level else fall_limit
            taken = new if offset < limit else level
            settle = 0.8e-9 if offset == late else 0.3e-9
            if offset == glitch:
                register_events.append((edge + 0.2e-9, VDD - held))
                register_events.append((edge + 0.35e-9, held))
            register_events.append((edge + settle, taken))
            level, held = new, taken
        waves[f"v({name})"] = ramp(times, pin_events, start)
        waves[f"v(xm.{name}_q)"] = ramp(times, register_events, start)
    q_events, level = [], 0.0
    for edge in edges[:reads]:
        for delay in q_delays:
            level = VDD - level
            q_events.append((edge + delay, level))
    waves["v(q0)"] = ramp(times, sorted(q_events), 0.0)
    return waves


def test_known_window():
    setup, hold, q_min, q_max = pin_timing.pin_timing(
        sweep({"a1": (0.07e-9, -0.05e-9)}), VDD, inputs=["a1"], outputs=["q0"])
    # rising edges sit on the even offsets, falling ones on the odd
    assert hold["rise"] == pytest.approx(0.100e-9, abs=1e-12)
    assert setup["rise"] == pytest.approx(-0.050e-9, abs=1e-12)
    assert hold["fall"] == pytest.approx(-0.025e-9, abs=1e-12)
    assert setup["fall"] == pytest.approx(0.075e-9, abs=1e-12)
    assert q_min == pytest.approx(1.0e-9, abs=2e-12)
    assert q_max == pytest.approx(2.2e-9, abs=2e-12)


@pytest.mark.parametrize("first, second", [((0.12e-9, 0.0), (0.0, 0.0)), ((0.0, 0.0), (0.0, 0.12e-9))])
def test_worst_pin_in_both_orders(first, second):
    # a1 starts low and a0 high, so a1 rises where a0 falls; the late
    # register sets the hold of its own edge at 25 ps resolution
    setup, hold, _, _ = pin_timing.pin_timing(
        sweep({"a1": first, "a0": second}), VDD, inputs=["a1", "a0"], outputs=["q0"])
    late, early = ("rise", "fall") if first[0] else ("fall", "rise")
    assert hold[late] == pytest.approx(0.125e-9, abs=1e-12)
    assert hold[early] == pytest.approx(0.0, abs=1e-12)
    assert setup[early] == pytest.approx(0.025e-9, abs=1e-12)


def test_window_not_covered_fails():
    with pytest.raises(BenchError, match="did not keep the old value"):
        pin_timing.pin_timing(sweep({"a1": (1.0e-9, 1.0e-9)}), VDD, inputs=["a1"], outputs=["q0"])
    with pytest.raises(BenchError, match="did not take the new value"):
        pin_timing.pin_timing(sweep({"a1": (-1.0e-9, -1.0e-9)}), VDD, inputs=["a1"], outputs=["q0"])


def test_missing_register_fails():
    waves = sweep({"a1": (0.07e-9, -0.05e-9)})
    del waves["v(xm.a1_q)"]
    with pytest.raises(BenchError, match="xm.a1_q"):
        pin_timing.pin_timing(waves, VDD, inputs=["a1"], outputs=["q0"])


def test_late_register_breaks_setup():
    # a clean boundary at +0.07 ns, but the register settles after CLKD at -0.1 ns
    setup, hold, _, _ = pin_timing.pin_timing(
        sweep({"a1": (0.07e-9, 0.07e-9)}, late=OFFSETS[8]), VDD, inputs=["a1"], outputs=["q0"])
    assert OFFSETS[8] == pytest.approx(-0.1e-9)
    assert setup["rise"] == pytest.approx(0.150e-9, abs=1e-12)
    assert hold["rise"] == pytest.approx(0.100e-9, abs=1e-12)


def test_glitch_breaks_hold():
    setup, hold, _, _ = pin_timing.pin_timing(
        sweep({"a1": (-0.2e-9, -0.2e-9)}, glitch=OFFSETS[20]), VDD, inputs=["a1"], outputs=["q0"])
    assert OFFSETS[20] == pytest.approx(0.2e-9)
    assert hold["rise"] == pytest.approx(0.250e-9, abs=1e-12)
    assert setup["rise"] == pytest.approx(0.250e-9, abs=1e-12)


def test_still_q_fails():
    waves = sweep({"a1": (0.07e-9, -0.05e-9)})
    waves["v(q0)"] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError, match="Q never moved"):
        pin_timing.pin_timing(waves, VDD, inputs=["a1"], outputs=["q0"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pin_timing.txt"
    path.write_text("time v(clk)\n0 0\n1e-12 x\n2e-12 0\n")
    with pytest.raises(BenchError, match="not a number"):
        read_waves(path)
