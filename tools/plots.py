#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from named runs
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves into doc/ from named run folders.

Each figure states the run it was drawn from in its title, and the
datasheet names the same run.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from split import read_waves  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
SIZE = (4.8, 3.4)
DPI = 110


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


# ----------------------------------------------------------------------------
# Butterfly, ff, 1.08 V, 100 C
# ----------------------------------------------------------------------------

def curve(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 10 or any(len(row) != 4 for row in rows):
        raise SystemExit(f"{path}: not a butterfly curve")
    return [row[1] for row in rows], [row[3] for row in rows]


def butterfly():
    found = sorted((RUNS / "rsnm" / "spec" / "rsnm").glob("ff_vdd_1.08*"))
    if len(found) != 1:
        raise SystemExit(f"expected one rsnm run at ff, 1.08 V, found {len(found)}")
    folder = found[0]
    q_forced = curve(folder / "rsnm_force_q.txt")
    qb_forced = curve(folder / "rsnm_force_qb.txt")
    fig, axes = figure()
    axes.plot(q_forced[0], q_forced[1], label="Q forced")
    axes.plot(qb_forced[0], qb_forced[1], label="QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title("Read butterfly, ff, 1.08 V, 100 C, nominal cell", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, "butterfly_ff_1v08.png")


# ----------------------------------------------------------------------------
# Split against time, ss, 1.08 V, 0 C
# ----------------------------------------------------------------------------

def crossing(times, values, level):
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            return times[k - 1] + (times[k] - times[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1])
    raise SystemExit("a strobe never rises in the split waves")


def split_time():
    found = sorted((RUNS / "split" / "spec" / "split").glob("ss_temp_0*"))
    if len(found) != 1:
        raise SystemExit(f"expected one split run at ss, 0 C, found {len(found)}")
    folder = found[0]
    fig, axes = figure()
    fires = []
    for screen, label in ((0, "normal tap"), (1, "SCREEN tap")):
        waves = read_waves(folder / f"read_screen{screen}.waves")
        supply = max(waves["v(xrp.clk)"])
        start = crossing(waves["time"], waves["v(xrp.clk)"], supply / 2)
        times = [(t - start) * 1e9 for t in waves["time"]]
        split = [abs(high - low) * 1e3 for high, low in zip(waves["v(sbl)"], waves["v(sblb)"])]
        fire = (crossing(waves["time"], waves["v(sae)"], supply / 2) - start) * 1e9
        line, = axes.plot(times, split, label=f"{label}, SAE at {fire:.2f} ns")
        axes.axvline(fire, color=line.get_color(), linestyle="--", linewidth=0.8)
        fires.append(fire)
    axes.set_xlim(min(fires) - 0.3, max(fires) + 0.15)
    axes.set_ylim(-5, 250)
    axes.set_xlabel("time from CLK (ns)")
    axes.set_ylabel("sense input split (mV)")
    axes.set_title("Split at the sense inputs, ss, 1.08 V, 0 C (dashed: SAE)", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, "split_ss.png")


# ----------------------------------------------------------------------------
# Access and failure probability against supply
# ----------------------------------------------------------------------------

def supply_curves():
    path = ROOT / "build" / "model_curves" / "curves.csv"
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    vdd = [float(row["vdd_v"]) for row in rows]
    fig, (access, failure) = plt.subplots(2, 1, figsize=(4.8, 5.2), dpi=DPI, sharex=True)
    for axes in (access, failure):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    access.plot(vdd, [float(row["access_model_ns"]) for row in rows], "-o", markersize=3,
                label="model")
    simulated = [(volts, float(row["access_sim_ns"])) for volts, row in zip(vdd, rows)
                 if row["access_sim_ns"]]
    access.plot([point[0] for point in simulated], [point[1] for point in simulated], "s",
                label="extracted slice")
    access.set_ylabel("CLK to Q (ns)")
    access.set_title("Access and bit-failure probability, tt, 27 C", fontsize=9)
    access.legend(fontsize=8)
    failure.semilogy(vdd, [float(row["bfp"]) for row in rows], "-o", markersize=3)
    failure.axhline(1e-6, color="gray", linestyle="--", linewidth=0.8)
    failure.set_ylabel("bit-failure probability (model)")
    failure.set_xlabel("supply (V)")
    save(fig, "supply_curves.png")


PLOTS = {"butterfly": butterfly, "split": split_time, "supply": supply_curves}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]()
