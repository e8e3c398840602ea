# ----------------------------------------------------------------------------
# test_model.py    equations of the error and noise model
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import math
import os

import numpy as np
import pytest

from model import access, failure
from model.parameters import ModelError, Parameters, figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def gaussian_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def joint_upset(mean0, sigma0, mean1, sigma1, rho, points=200001):
    """P(min(L0, L1) < 0) of two correlated Gaussian lobes, by integration over L0."""
    x = np.linspace(-mean0 / sigma0, 12.0, points)
    density = np.exp(-x * x / 2) / math.sqrt(2 * math.pi)
    conditional_mean = mean1 + rho * sigma1 * x
    conditional_sigma = sigma1 * math.sqrt(1 - rho * rho)
    above = 0.5 * np.vectorize(math.erfc)(-conditional_mean / (conditional_sigma * math.sqrt(2)))
    both_open = np.trapezoid(density * above, x) if hasattr(np, "trapezoid") else np.trapz(density * above, x)
    return 1 - both_open


def parameters(**changes):
    values = dict(
        vdd=1.2, read_current=50e-6, threshold=0.5, alpha=1.5, bitline_capacitance=25e-15, mux_delay=50e-12,
        wordline_delay=0.8e-9, strobe_delay=1.0e-9, sense_small_split=0.05, sense_large_split=0.2,
        sense_q0_small=260e-12, sense_q0_large=224e-12, sense_q1_small=262e-12, sense_q1_large=226e-12,
        offset_mean=1e-3, offset_sigma=8e-3, split_mean=0.15, split_sigma=0.012,
        rsnm_q0_mean=0.2, rsnm_q0_sigma=0.015, rsnm_q0_slope=0.1,
        rsnm_q1_mean=0.21, rsnm_q1_sigma=0.016, rsnm_q1_slope=0.1,
        wm_q0_mean=0.49, wm_q0_sigma=0.006, wm_q0_slope=0.6,
        wm_q1_mean=0.48, wm_q1_sigma=0.011, wm_q1_slope=0.6)
    values.update(changes)
    return Parameters(**values)


# ----------------------------------------------------------------------------
# Device law and delays
# ----------------------------------------------------------------------------

def test_alpha_power_recovers_a_known_law():
    points = [(v, 2e-4 * (v - 0.35) ** 1.3) for v in (0.9, 1.11, 1.32)]
    threshold, alpha = access.alpha_power(points)
    assert threshold == pytest.approx(0.35, abs=1e-6)
    assert alpha == pytest.approx(1.3, rel=1e-6)


def test_alpha_power_rejects_bad_points():
    with pytest.raises(ModelError, match="three points"):
        access.alpha_power([(0.9, 1e-5), (1.2, 2e-5)])
    with pytest.raises(ModelError, match="rise"):
        access.alpha_power([(0.9, 3e-5), (1.1, 2e-5), (1.3, 1e-5)])
    with pytest.raises(ModelError, match="rise"):
        access.alpha_power([(0.9, -1e-5), (1.1, 2e-5), (1.3, 3e-5)])


def test_delay_at_a_lower_supply_is_longer():
    # 0.75 (0.9 / 0.6)^1.5 = 1.3778
    assert access.delay_at(1e-9, 1.2, 0.9, 0.3, 1.5) == pytest.approx(1.3778e-9, rel=1e-4)
    assert access.delay_at(1e-9, 1.2, 1.2, 0.3, 1.5) == pytest.approx(1e-9)
    assert access.delay_at(1e-9, 1.2, 1.32, 0.3, 1.5) < 1e-9


def test_current_at_follows_the_law():
    # (0.6 / 0.9)^1.5 = 0.5443
    assert access.current_at(50e-6, 1.2, 0.9, 0.3, 1.5) == pytest.approx(27.217e-6, rel=1e-4)
    with pytest.raises(ModelError, match="threshold"):
        access.current_at(50e-6, 1.2, 0.25, 0.3, 1.5)


def test_bitline_split():
    assert access.bitline_split(50e-6, 0.8e-9, 1.0e-9, 25e-15, 0.0) == pytest.approx(0.4)
    assert access.bitline_split(50e-6, 0.8e-9, 1.0e-9, 25e-15, 50e-12) == pytest.approx(0.3)
    with pytest.raises(ModelError, match="does not follow the wordline"):
        access.bitline_split(50e-6, 1.0e-9, 0.8e-9, 25e-15, 0.0)
    with pytest.raises(ModelError, match="mux lag"):
        access.bitline_split(50e-6, 0.8e-9, 1.0e-9, 25e-15, 0.25e-9)
    with pytest.raises(ModelError, match="positive"):
        access.bitline_split(50e-6, 0.8e-9, 1.0e-9, -25e-15, 0.0)


def test_sense_delay_grows_with_the_log_of_a_smaller_split():
    tau = 36e-12 / math.log(4)
    assert access.sense_delay(0.1, 0.05, 0.2, 260e-12, 224e-12) == pytest.approx(260e-12 - tau * math.log(2))
    assert access.sense_delay(0.05, 0.05, 0.2, 260e-12, 224e-12) == pytest.approx(260e-12)
    assert access.sense_delay(0.0125, 0.05, 0.2, 260e-12, 224e-12) == pytest.approx(296e-12)


def test_sense_delay_rejects_bad_runs():
    with pytest.raises(ModelError, match="cannot be sensed"):
        access.sense_delay(-0.01, 0.05, 0.2, 260e-12, 224e-12)
    with pytest.raises(ModelError, match="does not fall"):
        access.sense_delay(0.1, 0.05, 0.2, 224e-12, 260e-12)


def test_access_takes_the_slower_read_in_either_order():
    slow_q0 = parameters(sense_q0_small=300e-12, sense_q0_large=264e-12)
    slow_q1 = parameters(sense_q1_small=300e-12, sense_q1_large=264e-12)
    split = access.split_at(slow_q0)
    expected = 1.0e-9 + access.sense_delay(split, 0.05, 0.2, 300e-12, 264e-12)
    assert access.access_time(slow_q0) == pytest.approx(expected)
    assert access.access_time(slow_q1) == pytest.approx(expected)


def test_access_at_the_block_supply_is_strobe_plus_sense():
    p = parameters()
    split = 50e-6 * 0.15e-9 / 25e-15
    assert access.split_at(p) == pytest.approx(split)
    expected = 1.0e-9 + access.sense_delay(split, 0.05, 0.2, 262e-12, 226e-12)
    assert access.access_time(p) == pytest.approx(expected)
    assert access.access_time(p, 0.9) > access.access_time(p) > access.access_time(p, 1.32)


# ----------------------------------------------------------------------------
# Failure probability
# ----------------------------------------------------------------------------

def test_tail_known_values_and_sign():
    assert failure.tail(0.0, 1.0) == pytest.approx(0.5)
    assert failure.tail(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert failure.tail(-3.0, 1.0) == pytest.approx(0.998650, rel=1e-5)
    assert failure.tail(0.06, 0.02) == pytest.approx(failure.tail(3.0, 1.0))


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan")])
def test_tail_rejects_a_bad_sigma(sigma):
    with pytest.raises(ModelError):
        failure.tail(0.1, sigma)


def test_tail_rejects_a_nan_mean():
    with pytest.raises(ModelError, match="finite"):
        failure.tail(float("nan"), 0.01)


def test_read_upset_matches_correlated_lobes():
    # Two lobes 4.85 sigma out, anticorrelated as the drawn cell's (rho = -0.49):
    # the combined tail is 1.2e-6, and the smaller lobe alone gives half.
    lobes = (0.0747, 0.0154, 0.0800, 0.0165)
    exact = joint_upset(*lobes, rho=-0.49)
    assert exact == pytest.approx(1.2e-6, rel=0.05)
    assert failure.read_upset(*lobes) == pytest.approx(exact, rel=0.05)
    assert failure.tail(lobes[0], lobes[1]) < 0.6 * exact


def test_read_upset_unequal_lobes_in_both_orders():
    weak, strong = (0.060, 0.015), (0.090, 0.015)
    expected = gaussian_tail(4.0) + gaussian_tail(6.0)
    assert failure.read_upset(*weak, *strong) == pytest.approx(expected, rel=1e-9)
    assert failure.read_upset(*strong, *weak) == pytest.approx(expected, rel=1e-9)
    exact = joint_upset(*weak, *strong, rho=-0.49)
    assert failure.read_upset(*weak, *strong) == pytest.approx(exact, rel=0.02)


def test_write_failure_sums_both_sides_in_both_orders():
    low, high = (0.25, 0.05), (0.30, 0.05)
    expected = gaussian_tail(5.0) + gaussian_tail(6.0)
    assert failure.write_failure(*low, *high) == pytest.approx(expected, rel=1e-9)
    assert failure.write_failure(*high, *low) == pytest.approx(expected, rel=1e-9)


def test_sense_error_uses_the_total_sigma_and_both_reads():
    # sigma_total = sqrt(6^2 + 8^2) = 10 mV
    assert failure.sense_error(0.060, 0.006, 0.0, 0.008) == pytest.approx(2 * gaussian_tail(6.0), rel=1e-9)
    expected = gaussian_tail(5.0) + gaussian_tail(7.0)
    assert failure.sense_error(0.060, 0.006, 0.010, 0.008) == pytest.approx(expected, rel=1e-9)
    assert failure.sense_error(0.060, 0.006, -0.010, 0.008) == pytest.approx(expected, rel=1e-9)
    assert failure.sense_error(0.060, 0.008, 0.010, 0.006) == pytest.approx(expected, rel=1e-9)


def test_sense_error_rejects_a_bad_sigma():
    with pytest.raises(ModelError, match="split sigma"):
        failure.sense_error(0.06, -0.006, 0.0, 0.008)
    with pytest.raises(ModelError, match="offset sigma"):
        failure.sense_error(0.06, 0.006, 0.0, 0.0)


def test_bit_failure_is_the_sum_of_its_terms():
    p = parameters(rsnm_q0_mean=0.06, rsnm_q0_sigma=0.015, wm_q1_mean=0.25, wm_q1_sigma=0.05,
                   split_mean=0.05, split_sigma=0.006, offset_mean=0.0, offset_sigma=0.008)
    total, terms = failure.bit_failure(p)
    assert terms["read_upset"] == pytest.approx(gaussian_tail(4.0) + gaussian_tail(0.21 / 0.016), rel=1e-9)
    assert terms["write_failure"] == pytest.approx(gaussian_tail(5.0) + gaussian_tail(0.49 / 0.006), rel=1e-9)
    assert terms["sense_error"] == pytest.approx(2 * gaussian_tail(5.0), rel=1e-9)
    assert total == pytest.approx(sum(terms.values()))


def test_statistics_move_along_their_slopes():
    p = parameters()
    here = failure.statistics_at(p)
    assert here["rsnm_q0"] == pytest.approx((0.2, 0.015))
    assert here["split"] == pytest.approx((0.15, 0.012))
    lower = failure.statistics_at(p, 1.1)
    assert lower["rsnm_q0"] == pytest.approx((0.19, 0.015))
    assert lower["wm_q1"] == pytest.approx((0.42, 0.011))
    ratio = access.split_at(p, 1.1) / access.split_at(p)
    assert lower["split"][0] == pytest.approx(0.15 * ratio)
    assert lower["split"][1] == pytest.approx(0.012 * ratio * 0.7 / 0.6)
    assert failure.bit_failure(p, 1.0)[0] > failure.bit_failure(p)[0]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_a_missing_parameter_is_named():
    values = dataclasses.asdict(parameters())
    del values["split_sigma"]
    with pytest.raises(ModelError, match="missing parameters: split_sigma"):
        Parameters.from_mapping(values)


def test_an_unknown_parameter_is_named():
    values = dataclasses.asdict(parameters()) | {"split_sigmaa": 0.01}
    with pytest.raises(ModelError, match="unknown parameters: split_sigmaa"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value, message", [
    ("offset_sigma", float("nan"), "not a finite number"),
    ("rsnm_q1_sigma", -0.015, "must be positive"),
    ("bitline_capacitance", 0.0, "must be positive"),
    ("mux_delay", -5e-12, "must be positive"),
    ("read_current", "50u", "not a number"),
    ("threshold", 1.3, "not below the supply"),
    ("wordline_delay", 1.1e-9, "not ahead of SAE"),
])
def test_a_garbled_parameter_fails(name, value, message):
    with pytest.raises(ModelError, match=message):
        parameters(**{name: value})


def test_figure_reads_one_printed_value():
    assert figure("cbl = 2.8000265e-14\n", "cbl") == pytest.approx(2.8000265e-14)
    assert figure("wm_q0_mv = 4.89e+02\nwm_q1_mv = 4.65e+02\n", "wm_q1_mv") == pytest.approx(465.0)


@pytest.mark.parametrize("text, message", [
    ("cbl_other = 1\n", "prints no cbl"),
    ("cbl = 2.8e-14 F\n", "unreadable line"),
    ("cbl = nan\n", "unreadable line"),
    ("cbl = 1\ncbl = 2\n", "2 times"),
])
def test_figure_fails_on_a_missing_or_garbled_line(text, message):
    with pytest.raises(ModelError, match=message):
        figure(text, "cbl")


def test_bench_refuses_a_deck_without_the_text_it_replaces():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    fields = {"NETLIST": "cells.spice", "STDCELL": "stdcell.spice"}
    with pytest.raises(bench.BenchError, match="holds no"):
        bench.deck_with_includes("wm.sp", "header.spice", fields, replace=(("no such text", "x"),))
    text = bench.deck_with_includes("rsnm.sp", "header.spice", fields, replace=(("rsnm_force_q.txt", "a.txt"),))
    assert text.splitlines()[1] == ".include header.spice"
    assert "a.txt" in text and "rsnm_force_q.txt" not in text


# ----------------------------------------------------------------------------
# Split bench
# ----------------------------------------------------------------------------

GUARD_FIGURES = ("screen_guard", "screen_guard_nominal", "screen_guard_weakest", "split_ratio_screen_weakest")


def run_split_bench(tmp_path, monkeypatch, temp):
    """split.py's main at ss, 1.08 V, with reads and offset searches replaced. Returns its figures and reads."""
    spec = importlib.util.spec_from_file_location("split_bench", os.path.join(ROOT, "benches", "split.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    reads = []

    def read(folder, fields, name, header_text, screen, vdd, stop_ns):
        reads.append((name, stop_ns))
        seed = int(name[4:]) if name.startswith("draw") else 0
        clk_q = 1.9e-9 if name == "read_screen0" else None
        field = 0.08 * name.endswith("100c")
        return bench.Read(0.12 + 1e-3 * seed - 0.04 * screen + field, 1.5e-9, clk_q, 2.1e-9)

    monkeypatch.setattr(bench, "read", read)
    monkeypatch.setattr(bench, "offset", lambda folder, fields, header, process, seed: 0.01 * math.sin(seed))
    header = tmp_path / "header.spice"
    header.write_text(".lib m/cornerMOSlv.lib mos_ss\n.lib m/cornerMOShv.lib mos_ss\n"
                      f".option seed=1 reltol=1e-4\n.temp {temp}\n.param vdd=1.08\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": 1.08, "SIGNOFF_TEMP": temp, "SIGNOFF_PROCESS": "ss",
                   "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "pdk"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    return bench, reads


def printed_figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_split_bench_reads_the_guard_at_temp_0_and_reuses_its_own_point(tmp_path, monkeypatch, capsys):
    bench, reads = run_split_bench(tmp_path, monkeypatch, 0)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert all(name in figures for name in GUARD_FIGURES)
    # 1.08 V, 0 C is the run's own point, so only the tester and 100 C are read again
    guard_reads = [name for name, _ in reads if name.startswith("guard_")]
    assert guard_reads == ["guard_nominal_tester", "guard_nominal_100c", "guard_weakest_tester", "guard_weakest_100c"]
    assert float(figures["screen_guard_nominal"]) == pytest.approx(0.08 / 0.12, abs=1e-4)
    assert float(figures["screen_guard_weakest"]) == pytest.approx(0.08 / 0.121, abs=1e-4)


def test_split_bench_leaves_the_guard_out_at_other_temperatures(tmp_path, monkeypatch, capsys):
    bench, reads = run_split_bench(tmp_path, monkeypatch, 100)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert not any(name in figures for name in GUARD_FIGURES)
    assert "split_ratio" in figures and figures["weakest_seed"] == "1"
    assert not any(name.startswith("guard_") for name, _ in reads)


def test_split_bench_stops_the_draws_after_the_nominal_sae(tmp_path, monkeypatch, capsys):
    bench, reads = run_split_bench(tmp_path, monkeypatch, 100)
    bench.main()
    stops = dict(reads)
    assert stops["read_screen0"] == bench.READ_STOP_NS
    assert stops["read_screen1"] == stops["draw30"] == pytest.approx(2.1 + bench.SAE_MARGIN_NS)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

CASES = os.path.join(ROOT, "tests", "cases", "model", "curves")


def test_curves_join_model_and_transistors(capsys):
    from model import curves
    assert curves.main(["curves", CASES]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert rows[0] == "vdd_v,access_model_ns,access_sim_ns,access_error_pct,bfp"
    assert rows[1] == "0.90,2.4000,2.5000,4.00,2.0000e-07"
    assert rows[2] == "1.08,1.5000,,,1.0000e-15"
    assert rows[3] == "1.20,1.2000,1.2500,4.00,4.0000e-21"


def test_curves_fail_on_a_missing_or_garbled_log(tmp_path, capsys):
    from model import curves
    assert curves.main(["curves", str(tmp_path)]) == 1
    assert "0 model bench logs" in capsys.readouterr().err
    with pytest.raises(ModelError, match="unreadable"):
        curves.simulated_access(["supply = 1.2\nt_access_ns = fast\n"])
    with pytest.raises(ModelError, match="two access runs"):
        curves.simulated_access(["supply = 1.2\nt_access_ns = 1\n"] * 2)
    with pytest.raises(ModelError, match="no model point"):
        curves.table({1.2: (1.2, 1e-20)}, {1.0: 1.5})
    with pytest.raises(ModelError, match="no access curve"):
        curves.model_curve("access_model_ns = 1.2\n")
