#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# split.py    bitline split at SAE over sense offset sigma
# ----------------------------------------------------------------------------
"""Split bench of figmar, run by signoff as a command bench."""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

OFFSET_DRAWS = 50
SPLIT_DRAWS = 30
SEARCH_RANGE_V = 0.1
SEARCH_STEPS = 10
MINIMUM_SIGMA_MV = 0.5

# read lengths
# CLK rises at 0.1 ns in the read deck. The nominal read runs on to Q, which
# falls by 2.01 ns at ss, 1.08 V, 0 C. A split needs the run only until SAE,
# so the other reads at the run's own point stop SAE_MARGIN_NS after the
# nominal read's SAE, five times the spread of SAE over the draws (40 ps at
# ss). The guard reads are at points of their own and stop at SPLIT_STOP_NS,
# which leaves the same margin after the latest SAE there (ss, 1.08 V).
READ_STOP_NS = 2.7
SAE_MARGIN_NS = 0.2
SPLIT_STOP_NS = 1.9

# screen guard: the tester's point against the field's two ends
# Its rows are taken at temp 0 only, since its points are fixed, so the
# guard reads are made at that temperature of the run alone.
TESTER = (1.2, 27)
FIELD = ((1.08, 0), (1.08, 100))
GUARD_TEMP = 0


class BenchError(Exception):
    """A simulation or a measurement that gives no figure."""


class Read(NamedTuple):
    split: float
    clk_sae: float
    clk_q: float | None
    sae: float


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names, columns = lines[0], {name: [] for name in lines[0]}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossing(times, values, level, rising=True, after=0.0):
    """Time of the first crossing of level in the given direction after a time."""
    for k in range(1, len(times)):
        if times[k] < after:
            continue
        before, now = values[k - 1] - level, values[k] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - now)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def value_at(times, values, time):
    """Linear interpolation of a waveform."""
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time:g} s is outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            share = (time - times[k - 1]) / span if span else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def split_at_crossing(times, strobe, high, low, level):
    """high minus low where the strobe first rises through level."""
    moment = crossing(times, strobe, level)
    return value_at(times, high, moment) - value_at(times, low, moment)


def flip_point(trials):
    """The differential at which the latch flips, from (dv, SBL - SBLB) trials.

    SBL wins above the flip point, so every trial that SBL wins must lie above
    every trial that it loses."""
    wins = [dv for dv, difference in trials if difference > 0]
    losses = [dv for dv, difference in trials if difference <= 0]
    if not wins or not losses:
        raise BenchError("the search never saw the latch flip, so the offset lies outside its range")
    if min(wins) <= max(losses):
        raise BenchError(f"the latch is not monotonic in the differential: SO wins at {min(wins):g} V and loses at {max(losses):g} V")
    return (min(wins) + max(losses)) / 2


def sigma(values, least):
    """Sample standard deviation, which must be at least least."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} draws give no sigma")
    spread = statistics.stdev(values)
    if not spread >= least:
        raise BenchError(f"the draws do not spread (sigma {spread:g}, at least {least:g} expected), so no mismatch was drawn")
    return spread


def trials_of(log_text):
    """The (dv, SBL - SBLB) pairs that the offset deck echoes."""
    trials = []
    for line in log_text.splitlines():
        if line.startswith("trial"):
            words = line.split()
            try:
                trials.append((float(words[1]), float(words[2])))
            except (IndexError, ValueError):
                raise BenchError(f"unreadable trial line {line!r}") from None
    return trials


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def mismatch_header(header, process, seed):
    """The header with the MOS sections swapped for their mismatch ones and a fixed seed."""
    pattern = re.compile(rf"(?m)^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+)mos_{re.escape(process)}(_mismatch)?\s*$")
    text, count = pattern.subn(rf"\g<1>mos_{process}_mismatch", header)
    if count != 2:
        raise BenchError(f"the header names mos_{process} in {count} MOS libraries, not 2")
    text, count = re.subn(r"(?m)^(\.option\s.*?)\bseed=\d+", rf"\g<1>seed={seed}", text)
    if count != 1:
        raise BenchError("the header has no .option seed to replace")
    return text


def condition_header(header, vdd, temp):
    """The header moved to another supply and temperature, same process and draw."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)
    if count != 1:
        raise BenchError(f"the header holds {count} .temp lines, not 1")
    text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if count != 1:
        raise BenchError(f"the header holds {count} .param vdd lines, not 1")
    return text


def fill(template, fields):
    text = (BENCHES / template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.findall(r"@[A-Z]+@", text):
        raise BenchError(f"{template} keeps the fields {', '.join(sorted(set(left)))}")
    return text


ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|no such|not a valid|too (few|many) parameters", re.I | re.M)


def simulate(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    if done.returncode != 0 or (found := ERRORS.search(log_text)):
        why = found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {why}")
    return log_text


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def read(folder, fields, name, header_text, screen, vdd, stop_ns):
    """One read: the split at the sense-amplifier inputs at SAE, CLK to SAE, CLK to Q and the time of SAE."""
    header_path = folder / f"{name}.h.spice"
    header_path.write_text(header_text)
    waves_path = folder / f"{name}.waves"
    waves_path.unlink(missing_ok=True)
    simulate(folder, name, fill("split_read.sp", fields | {"HEADER": header_path.name, "SCREEN": screen,
                                                          "WAVES": waves_path.name, "STOP": f"{stop_ns:.3f}n"}))
    waves = read_waves(waves_path)
    times = waves["time"]
    clock = crossing(times, waves["v(xrp.clk)"], vdd / 2)
    strobe = crossing(times, waves["v(sae)"], vdd / 2, after=clock)
    split = split_at_crossing(times, waves["v(sae)"], waves["v(sblb)"], waves["v(sbl)"], vdd / 2)
    try:
        output = crossing(times, waves["v(q)"], vdd / 2, rising=False, after=clock) - clock
    except BenchError:
        output = None
    return Read(split, strobe - clock, output, strobe)


def split_stop_ns(sae):
    """Length of a read that needs only the split, from the time of SAE in the nominal read at that point."""
    return sae * 1e9 + SAE_MARGIN_NS


def offset(folder, fields, header, process, seed):
    (folder / f"offset{seed}.h.spice").write_text(mismatch_header(header, process, seed))
    text = fill("split_offset.sp", fields | {"HEADER": f"offset{seed}.h.spice", "RANGE": SEARCH_RANGE_V, "STEPS": SEARCH_STEPS})
    return flip_point(trials_of(simulate(folder, f"offset{seed}", text)))


def guard(folder, fields, header, tag, own):
    """Largest ratio of the screen split at the tester to the normal split in the field.

    own holds the supply, temperature and normal split of the same cell at the
    run's own point. A field point that is that point (ss, 1.08 V, 0 C) takes
    its split rather than reading it again."""
    vdd, temp = TESTER
    screen = read(folder, fields, f"guard_{tag}_tester", condition_header(header, vdd, temp), 1, vdd, SPLIT_STOP_NS).split
    normal = []
    for vdd, temp in FIELD:
        if math.isclose(vdd, own[0]) and math.isclose(temp, own[1]):
            normal.append(own[2])
            continue
        normal.append(read(folder, fields, f"guard_{tag}_{temp:g}c", condition_header(header, vdd, temp), 0, vdd, SPLIT_STOP_NS).split)
    if min(normal) <= 0:
        raise BenchError(f"the {tag} cell gives no normal split in the field ({min(normal) * 1e3:.1f} mV)")
    return screen / min(normal), screen, normal


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd, temp, process = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), environment["SIGNOFF_PROCESS"]
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    fields = {"NETLIST": environment["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "STDCELL": Path(environment["PDK_ROOT"], STDCELL)}

    # nominal cell at the run's own point
    nominal = read(folder, fields, "read_screen0", header, 0, vdd, READ_STOP_NS)
    if nominal.clk_q is None:
        raise BenchError("Q never fell in the nominal read")
    stop = split_stop_ns(nominal.sae)
    screen = read(folder, fields, "read_screen1", header, 1, vdd, stop)

    # whole read path with mismatch, one seed a draw
    splits = {}
    for seed in range(1, SPLIT_DRAWS + 1):
        splits[seed] = read(folder, fields, f"draw{seed}", mismatch_header(header, process, seed), 0, vdd, stop).split
    split_values = list(splits.values())
    split_mean = statistics.mean(split_values)
    split_sigma = sigma(split_values, MINIMUM_SIGMA_MV * 1e-3)
    weakest = min(splits, key=splits.get)

    offsets = [offset(folder, fields, header, process, seed) for seed in range(1, OFFSET_DRAWS + 1)]
    offset_sigma = sigma(offsets, MINIMUM_SIGMA_MV * 1e-3)

    # screen guard, nominal cell and the weakest draw, same silicon at each point
    guarded = math.isclose(temp, GUARD_TEMP)
    if guarded:
        guard_nominal, _, _ = guard(folder, fields, header, "nominal", (vdd, temp, nominal.split))
        guard_weakest, tester_weakest, _ = guard(folder, fields, mismatch_header(header, process, weakest), "weakest",
                                                 (vdd, temp, splits[weakest]))

    print(f"split_mv = {nominal.split * 1e3:.3f}")
    print(f"split_screen_mv = {screen.split * 1e3:.3f}")
    print(f"split_mean_mv = {split_mean * 1e3:.3f}")
    print(f"split_sigma_mv = {split_sigma * 1e3:.3f}")
    print(f"split_min_mv = {splits[weakest] * 1e3:.3f}")
    print(f"offset_sigma_mv = {offset_sigma * 1e3:.3f}")
    print(f"offset_mean_mv = {statistics.mean(offsets) * 1e3:.3f}")
    print(f"split_ratio = {(split_mean - 3 * split_sigma) / offset_sigma:.3f}")
    print(f"split_ratio_nominal = {nominal.split / offset_sigma:.3f}")
    print(f"split_ratio_screen = {screen.split / offset_sigma:.3f}")
    print(f"weakest_seed = {weakest}")
    print(f"t_clk_sae_ns = {nominal.clk_sae * 1e9:.4f}")
    print(f"t_clk_sae_screen_ns = {screen.clk_sae * 1e9:.4f}")
    print(f"t_clk_q_ns = {nominal.clk_q * 1e9:.4f}")
    print(f"split_draws = {len(split_values)}")
    print(f"offset_draws = {len(offsets)}")
    if guarded:
        print(f"screen_guard = {max(guard_nominal, guard_weakest):.4f}")
        print(f"screen_guard_nominal = {guard_nominal:.4f}")
        print(f"screen_guard_weakest = {guard_weakest:.4f}")
        # the weakest draw must still pass the screen on the tester by a margin
        print(f"split_ratio_screen_weakest = {tester_weakest / offset_sigma:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"split: {error}", file=sys.stderr)
        sys.exit(1)
