# ----------------------------------------------------------------------------
# test_snm.py    noise-margin extraction on synthetic butterflies
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from model import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = 1.0


# ----------------------------------------------------------------------------
# Synthetic curves
# ----------------------------------------------------------------------------
# A step inverter that trips at t makes each lobe a rectangle, so the largest
# square is its shorter side. With Q forced through threshold t_q and QB
# forced through t_qb, the Q-low lobe is min(t_q, 1 - t_qb) and the Q-high
# lobe is min(1 - t_q, t_qb).

def step_sweep(threshold):
    sweep = np.array([0.0, threshold / 2, threshold, threshold, (threshold + SUPPLY) / 2, SUPPLY])
    output = np.array([SUPPLY, SUPPLY, SUPPLY, 0.0, 0.0, 0.0])
    return sweep, output


def step_forcing_q(threshold):
    return step_sweep(threshold)


def step_forcing_qb(threshold):
    qb, q = step_sweep(threshold)
    return q, qb


def linear_inverter(sweep, gain):
    """Output of a clipped linear inverter that trips at half supply."""
    middle = SUPPLY / 2
    return np.clip(middle - gain * (sweep - middle), 0.0, SUPPLY)


def linear_butterfly(gain):
    # the corners of the clipped ramp must be on the grid for an exact answer
    corner = SUPPLY / 2 / gain
    sweep = np.union1d(np.linspace(0.0, SUPPLY, 201),
                       [SUPPLY / 2 - corner, SUPPLY / 2 + corner])
    forcing_q = (sweep, linear_inverter(sweep, gain))
    forcing_qb = (linear_inverter(sweep, gain), sweep)
    return forcing_q, forcing_qb


def write_wrdata(path, sweep, q, qb):
    """Write a curve as ngspice wrdata writes two vectors."""
    with open(path, "w") as handle:
        for point in zip(sweep, q, sweep, qb):
            handle.write(" ".join(f"{value: .10e}" for value in point) + "\n")


def write_butterfly(folder, forcing_q, forcing_qb):
    q, qb = forcing_q
    write_wrdata(folder / snm.CURVE_FILES[0], q, q, qb)
    q, qb = forcing_qb
    write_wrdata(folder / snm.CURVE_FILES[1], qb, q, qb)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "model.snm", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_symmetric_steps():
    lobes = snm.lobes(step_forcing_q(0.5), step_forcing_qb(0.5))
    assert lobes == pytest.approx((0.5, 0.5), abs=1e-9)


def test_linear_inverter():
    # each lobe of a clipped linear inverter of gain k is (1 - 1/k) / 2
    forcing_q, forcing_qb = linear_butterfly(gain=4.0)
    assert snm.lobes(forcing_q, forcing_qb) == pytest.approx((0.375, 0.375), abs=1e-9)
    assert snm.rsnm(forcing_q, forcing_qb) == pytest.approx(0.375, abs=1e-9)


@pytest.mark.parametrize("threshold_q, threshold_qb, expected", [
    (0.4, 0.3, (0.4, 0.3)),
    (0.3, 0.4, (0.3, 0.4)),
])
def test_unequal_lobes(threshold_q, threshold_qb, expected):
    curve_q = step_forcing_q(threshold_q)
    curve_qb = step_forcing_qb(threshold_qb)
    assert snm.lobes(curve_q, curve_qb) == pytest.approx(expected, abs=1e-9)
    assert snm.rsnm(curve_q, curve_qb) == pytest.approx(0.3, abs=1e-9)


def test_closed_lobe():
    # the QB side only pulls Q from 0.3 V down to 0, so Q high cannot hold
    weak_qb = np.linspace(0.0, SUPPLY, 11)
    weak = (0.3 * (SUPPLY - weak_qb), weak_qb)
    assert snm.lobes(step_forcing_q(0.4), weak) == pytest.approx((0.4 / 1.3, 0.0), abs=1e-9)

    # mirrored, Q low cannot hold
    weak_q = np.linspace(0.0, SUPPLY, 11)
    weak = (weak_q, 0.3 * (SUPPLY - weak_q))
    assert snm.lobes(weak, step_forcing_qb(0.4)) == pytest.approx((0.0, 0.4 / 1.3), abs=1e-9)
    assert snm.rsnm(weak, step_forcing_qb(0.4)) == 0.0


def test_post_prints_both_lobes(tmp_path):
    write_butterfly(tmp_path, step_forcing_q(0.4), step_forcing_qb(0.3))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:3] == ["rsnm_q0_mv = 400.00",
                                             "rsnm_q1_mv = 300.00",
                                             "rsnm_mv = 300.00"]


def test_read_curve_columns(tmp_path):
    # columns 0 and 2 repeat the sweep, here QB, and must not be taken as Q
    forcing_qb = step_forcing_qb(0.3)
    write_butterfly(tmp_path, step_forcing_q(0.4), forcing_qb)
    q, qb = snm.read_curve(tmp_path / snm.CURVE_FILES[1])
    assert q == pytest.approx(forcing_qb[0])
    assert qb == pytest.approx(forcing_qb[1])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(snm.CurveError, match="no such file"):
        snm.read_curve(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(snm.CurveError, match="0 points"):
        snm.read_curve(path)


@pytest.mark.parametrize("line, message", [
    ("0.1 0.1 0.1 abc", "not a number"),
    ("0.1 0.1 0.1", "expected 4 columns"),
    ("0.1 0.1 0.1 nan", "not finite"),
])
def test_garbled_file(tmp_path, line, message):
    path = tmp_path / "garbled.txt"
    q, qb = step_forcing_q(0.5)
    write_wrdata(path, q, q, qb)
    with open(path, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(snm.CurveError, match=message):
        snm.read_curve(path)


def test_too_few_points(tmp_path):
    path = tmp_path / "short.txt"
    write_wrdata(path, [0.0, 1.0], [0.0, 1.0], [1.0, 0.0])
    with pytest.raises(snm.CurveError, match="at least"):
        snm.read_curve(path)


def test_rising_curve():
    sweep = np.linspace(0.0, SUPPLY, 11)
    with pytest.raises(snm.CurveError, match="not a falling"):
        snm.lobes((sweep, sweep), step_forcing_qb(0.5))


def test_curves_apart():
    sweep = np.linspace(0.0, SUPPLY, 11)
    high = (sweep, SUPPLY + 5.0 - 0.1 * sweep)
    low = (sweep - 5.0, 0.1 * sweep - 5.0)
    with pytest.raises(snm.CurveError, match="do not overlap"):
        snm.lobes(high, low)


def test_post_fails_on_missing_curve(tmp_path):
    q, qb = step_forcing_q(0.5)
    write_wrdata(tmp_path / snm.CURVE_FILES[0], q, q, qb)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "rsnm" not in result.stdout


def test_post_fails_on_garbled_curve(tmp_path):
    write_butterfly(tmp_path, step_forcing_q(0.4), step_forcing_qb(0.3))
    with open(tmp_path / snm.CURVE_FILES[1], "a") as handle:
        handle.write("Error: simulation interrupted\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "rsnm" not in result.stdout
