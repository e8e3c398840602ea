#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    error and noise model against the extracted slice
# ----------------------------------------------------------------------------
"""Model bench of figmar, run by signoff as a command bench."""

import bisect
import importlib.util
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# This file's own folder would shadow the model package, so it leaves the
# path and the split bench is loaded from its file.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
loader = importlib.util.spec_from_file_location("split", BENCHES / "split.py")
split = importlib.util.module_from_spec(loader)
loader.loader.exec_module(split)
sys.modules["split"] = split

from split import BenchError, crossing, fill, mismatch_header, condition_header, read_waves, simulate  # noqa: E402
from model import snm  # noqa: E402
from model.access import access_time, alpha_power, split_at  # noqa: E402
from model.failure import bit_failure  # noqa: E402
from model.parameters import ModelError, Parameters, figure  # noqa: E402

# draws
# The sigma of N draws has a standard error of about 1/sqrt(2(N-1)), 10% at
# 50 and 16% at 20. RSNM and WM runs are short, so they take 50 draws each.
# The split draws are the costliest runs (the whole read path, about 19 s
# each), so they stop at 20, and the offset at 30. The sense tail, the
# largest term, sits near 7.8 sigma at ss, and a sigma 16% high would still
# leave it below 1e-11.
SPLIT_DRAWS = 20
OFFSET_DRAWS = 30
CELL_DRAWS = 50

# sense runs, bracketing the splits of the three corners
SENSE_SPLITS = (0.05, 0.2)
SENSE_STOP_NS = 1.5
MINIMUM_SIGMA_MV = 0.5

# supplies of the device law and of the printed curves
LAW_SUPPLIES = (0.9, 1.11, 1.32)
CURVE_SUPPLIES = (0.9, 0.95, 1.0, 1.08, 1.2, 1.32)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def header_file(folder, name, text):
    path = folder / f"{name}.h.spice"
    path.write_text(text)
    return path.name


def deck_with_includes(deck, header, fields, replace=()):
    """A plain bench deck with the run's header, cells and kit cells after its title line."""
    title, _, body = (BENCHES / deck).read_text().partition("\n")
    for old, new in replace:
        if old not in body:
            raise BenchError(f"{deck} holds no {old!r} to replace")
        body = body.replace(old, new)
    includes = [f".include {header}", f".include {fields['NETLIST']}", f".include {fields['STDCELL']}"]
    return "\n".join([title, *includes, body])


def read_path(folder, fields, header, vdd):
    """Nominal read on the split bench's read path: CLK to WL, CLK to SAE, split and CLK to Q."""
    waves_path = folder / "read.waves"
    waves_path.unlink(missing_ok=True)
    simulate(folder, "read", fill("split_read.sp", fields | {
        "HEADER": header_file(folder, "read", header), "SCREEN": 0,
        "WAVES": waves_path.name, "STOP": f"{split.READ_STOP_NS}n"}))
    waves = read_waves(waves_path)
    times = waves["time"]
    clock = crossing(times, waves["v(xrp.clk)"], vdd / 2)
    wordline = crossing(times, waves["v(wl0)"], vdd / 2, after=clock)
    strobe = crossing(times, waves["v(sae)"], vdd / 2, after=clock)
    split_value = split.split_at_crossing(times, waves["v(sae)"], waves["v(sblb)"], waves["v(sbl)"], vdd / 2)
    bitline_value = split.split_at_crossing(times, waves["v(sae)"], waves["v(blb0)"], waves["v(bl0)"], vdd / 2)
    output = crossing(times, waves["v(q)"], vdd / 2, rising=False, after=clock)
    return {"wordline": wordline - clock, "strobe": strobe - clock, "split": split_value,
            "bitline": bitline_value, "clk_q": output - clock, "sae": strobe}


def read_current(folder, fields, header, vdd):
    """Read current at vdd and the device law through three supplies, from one DC sweep."""
    waves_path = folder / "cell.txt"
    waves_path.unlink(missing_ok=True)
    simulate(folder, "cell", fill("model_cell.sp", fields | {
        "HEADER": header_file(folder, "cell", header), "WAVES": waves_path.name}))
    waves = read_waves(waves_path)
    supplies, currents, low = waves["v-sweep"], waves["i(Vbl)"], waves["v(q)"]
    for supply, node in zip(supplies, low):
        if node > supply / 2:
            raise BenchError(f"the cell lost its 0 at {supply:g} V in the read-current sweep")

    def at(supply):
        k = bisect.bisect_left(supplies, supply)
        if not 0 < k < len(supplies):
            raise BenchError(f"{supply:g} V is outside the read-current sweep")
        share = (supply - supplies[k - 1]) / (supplies[k] - supplies[k - 1])
        return currents[k - 1] + share * (currents[k] - currents[k - 1])

    threshold, alpha = alpha_power([(supply, at(supply)) for supply in LAW_SUPPLIES])
    return at(vdd), threshold, alpha


def bitline(folder, fields, header):
    """Bitline capacitance of a read and the time constant of the mux behind it."""
    log = simulate(folder, "bitline", fill("model_bitline.sp", fields | {"HEADER": header_file(folder, "bitline", header)}))
    return figure(log, "cbl"), figure(log, "taumux")


def sense_delays(folder, fields, header, vdd):
    """SAE to Q at the two sense splits, reading 0 (BL low) and reading 1."""
    name = header_file(folder, "sense", header)
    delays = {}
    for state, sign in (("q0", -1), ("q1", 1)):
        for size in SENSE_SPLITS:
            run = f"sense_{state}_{size * 1e3:.0f}mv"
            waves_path = folder / f"{run}.waves"
            waves_path.unlink(missing_ok=True)
            simulate(folder, run, fill("model_sense.sp", fields | {
                "HEADER": name, "DV": sign * size, "XSTART": 1 if sign > 0 else 0,
                "WAVES": waves_path.name, "STOP": f"{SENSE_STOP_NS}n"}))
            waves = read_waves(waves_path)
            times, output = waves["time"], waves["v(q)"]
            strobe = crossing(times, waves["v(sae)"], vdd / 2)
            moved = crossing(times, output, vdd / 2, rising=sign > 0, after=strobe)
            if (output[-1] > vdd / 2) != (sign > 0):
                raise BenchError(f"{run}: Q ends at {output[-1]:.3f} V, the wrong value")
            delays[state, size] = moved - strobe
    return delays


def offsets(folder, fields, header, process):
    values = [split.offset(folder, fields, header, process, seed) for seed in range(1, OFFSET_DRAWS + 1)]
    return statistics.mean(values), split.sigma(values, MINIMUM_SIGMA_MV * 1e-3)


def splits(folder, fields, header, process, vdd, stop_ns):
    values = [split.read(folder, fields, f"draw{seed}", mismatch_header(header, process, seed), 0, vdd, stop_ns).split
              for seed in range(1, SPLIT_DRAWS + 1)]
    return statistics.mean(values), split.sigma(values, MINIMUM_SIGMA_MV * 1e-3)


def rsnm(folder, fields, header_text, tag):
    """Q-low and Q-high lobes of one cell, in volts."""
    curves = (f"rsnm_{tag}_q.txt", f"rsnm_{tag}_qb.txt")
    for curve in curves:
        (folder / curve).unlink(missing_ok=True)
    text = deck_with_includes("rsnm.sp", header_file(folder, f"rsnm_{tag}", header_text), fields,
                              replace=(("rsnm_force_q.txt", curves[0]), ("rsnm_force_qb.txt", curves[1])))
    simulate(folder, f"rsnm_{tag}", text)
    try:
        return snm.lobes(snm.read_curve(str(folder / curves[0])), snm.read_curve(str(folder / curves[1])))
    except snm.CurveError as error:
        raise BenchError(f"rsnm_{tag}: {error}") from None


def write_margins(folder, fields, header_text, tag):
    """Both write sides of one cell, in volts."""
    text = deck_with_includes("wm.sp", header_file(folder, f"wm_{tag}", header_text), fields)
    log = simulate(folder, f"wm_{tag}", text)
    return figure(log, "wm_q0_mv") * 1e-3, figure(log, "wm_q1_mv") * 1e-3


def cell_statistics(folder, fields, header, process, temp, run, tag):
    """Mean, sigma and nominal slope against supply of both values that run gives."""
    draws = [run(folder, fields, mismatch_header(header, process, seed), f"{tag}{seed}") for seed in range(1, CELL_DRAWS + 1)]
    low = run(folder, fields, condition_header(header, LAW_SUPPLIES[0], temp), f"{tag}_low")
    high = run(folder, fields, condition_header(header, LAW_SUPPLIES[-1], temp), f"{tag}_high")
    span = LAW_SUPPLIES[-1] - LAW_SUPPLIES[0]
    result = []
    for side in range(2):
        values = [draw[side] for draw in draws]
        result.append((statistics.mean(values), split.sigma(values, MINIMUM_SIGMA_MV * 1e-3),
                       (high[side] - low[side]) / span))
    return result


def macro_access(folder, fields, header):
    """Whole macro on the extracted slice: the access deck with the run's header."""
    text = deck_with_includes("access.sp", header_file(folder, "access", header), fields,
                              replace=(("$ROOT", str(ROOT)),))
    log = simulate(folder, "access", text)

    # a failed measure keeps its old value in the running maximum
    failed = [line.strip() for line in log.splitlines() if "failed" in line.lower()]
    if failed:
        raise BenchError(f"the access run printed {failed[0]!r}")
    return figure(log, "t_access_ns") * 1e-9


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd, temp, process = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), environment["SIGNOFF_PROCESS"]
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    fields = {"NETLIST": environment["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "STDCELL": Path(environment["PDK_ROOT"], split.STDCELL)}

    # nominal block runs
    path = read_path(folder, fields, header, vdd)
    current, threshold, alpha = read_current(folder, fields, header, vdd)
    capacitance, lag = bitline(folder, fields, header)
    sense = sense_delays(folder, fields, header, vdd)

    # mismatch block runs
    offset_mean, offset_sigma = offsets(folder, fields, header, process)
    split_mean, split_sigma = splits(folder, fields, header, process, vdd, split.split_stop_ns(path["sae"]))
    rsnm_q0, rsnm_q1 = cell_statistics(folder, fields, header, process, temp, rsnm, "rsnm")
    wm_q0, wm_q1 = cell_statistics(folder, fields, header, process, temp, write_margins, "wm")

    small, large = SENSE_SPLITS
    parameters = Parameters(
        vdd=vdd, read_current=current, threshold=threshold, alpha=alpha,
        bitline_capacitance=capacitance, mux_delay=lag, wordline_delay=path["wordline"], strobe_delay=path["strobe"],
        sense_small_split=small, sense_large_split=large,
        sense_q0_small=sense["q0", small], sense_q0_large=sense["q0", large],
        sense_q1_small=sense["q1", small], sense_q1_large=sense["q1", large],
        offset_mean=offset_mean, offset_sigma=offset_sigma, split_mean=split_mean, split_sigma=split_sigma,
        rsnm_q0_mean=rsnm_q0[0], rsnm_q0_sigma=rsnm_q0[1], rsnm_q0_slope=rsnm_q0[2],
        rsnm_q1_mean=rsnm_q1[0], rsnm_q1_sigma=rsnm_q1[1], rsnm_q1_slope=rsnm_q1[2],
        wm_q0_mean=wm_q0[0], wm_q0_sigma=wm_q0[1], wm_q0_slope=wm_q0[2],
        wm_q1_mean=wm_q1[0], wm_q1_sigma=wm_q1[1], wm_q1_slope=wm_q1[2])

    # reference and prediction
    simulated = macro_access(folder, fields, header)
    predicted = access_time(parameters)
    failure, terms = bit_failure(parameters, 1.08)

    print("model: access_model_ns, bfp_1v08 and the bfp and access curves come from the error and noise model,")
    print("model: whose parameters are the block runs below at this corner (schematic sense path, extracted bitcell).")
    print("reference: access_sim_ns is the whole macro on the extracted slice (access deck).")
    print(f"access_error_pct = {abs(predicted - simulated) / simulated * 100:.3f}")
    print(f"bfp_1v08 = {failure:.4e}")
    print(f"access_model_ns = {predicted * 1e9:.4f}")
    print(f"access_sim_ns = {simulated * 1e9:.4f}")
    print(f"bfp_1v08_read_upset = {terms['read_upset']:.4e}")
    print(f"bfp_1v08_write_failure = {terms['write_failure']:.4e}")
    print(f"bfp_1v08_sense_error = {terms['sense_error']:.4e}")
    print(f"split_model_mv = {split_at(parameters) * 1e3:.3f}")
    print(f"split_read_mv = {path['split'] * 1e3:.3f}")
    print(f"split_bitline_read_mv = {path['bitline'] * 1e3:.3f}")
    print(f"clk_q_read_ns = {path['clk_q'] * 1e9:.4f}")
    print(f"i_read_ua = {current * 1e6:.3f}")
    print(f"vt_v = {threshold:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"c_bitline_ff = {capacitance * 1e15:.3f}")
    print(f"t_mux_ps = {lag * 1e12:.2f}")
    print(f"t_clk_wl_ns = {path['wordline'] * 1e9:.4f}")
    print(f"t_clk_sae_ns = {path['strobe'] * 1e9:.4f}")
    for state in ("q0", "q1"):
        for size in SENSE_SPLITS:
            print(f"t_sae_q_{state}_{size * 1e3:.0f}mv_ns = {sense[state, size] * 1e9:.4f}")
    print(f"offset_mean_mv = {offset_mean * 1e3:.3f}")
    print(f"offset_sigma_mv = {offset_sigma * 1e3:.3f}")
    print(f"split_mean_mv = {split_mean * 1e3:.3f}")
    print(f"split_sigma_mv = {split_sigma * 1e3:.3f}")
    for name, (mean, spread, slope) in (("rsnm_q0", rsnm_q0), ("rsnm_q1", rsnm_q1), ("wm_q0", wm_q0), ("wm_q1", wm_q1)):
        print(f"{name}_mean_mv = {mean * 1e3:.3f}")
        print(f"{name}_sigma_mv = {spread * 1e3:.3f}")
        print(f"{name}_slope_mv_per_v = {slope * 1e3:.2f}")
    for supply in CURVE_SUPPLIES:
        tag = f"{supply:.2f}".replace(".", "v")
        print(f"curve_access_{tag}_ns = {access_time(parameters, supply) * 1e9:.4f}")
        print(f"curve_bfp_{tag} = {bit_failure(parameters, supply)[0]:.4e}")
    print(f"split_draws = {SPLIT_DRAWS}")
    print(f"offset_draws = {OFFSET_DRAWS}")
    print(f"cell_draws = {CELL_DRAWS}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
