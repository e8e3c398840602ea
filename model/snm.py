# ----------------------------------------------------------------------------
# snm.py    static noise margin from butterfly curves
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

CURVE_FILES = ("rsnm_force_q.txt", "rsnm_force_qb.txt")
MIN_POINTS = 5


class CurveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_curve(path):
    """Return (q, qb) from a wrdata file of v(q) and v(qb) against the sweep."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 4:
                raise CurveError(f"{path}:{number}: expected 4 columns, found {len(values)}")
            rows.append(values)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: value is not finite")
    return table[:, 1], table[:, 3]


# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------

def _x_of_offset(x, y, name):
    """Return the curve as x against c = y - x, checking that it falls."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < MIN_POINTS:
        raise CurveError(f"{name}: needs two equal vectors of at least {MIN_POINTS} points")
    offset = y - x
    order = np.argsort(offset, kind="stable")
    offset, x = offset[order], x[order]
    if np.any(np.diff(offset) <= 0):
        raise CurveError(f"{name}: not a falling transfer curve")
    return offset, x


def lobes(curve_q, curve_qb):
    """Side of the largest square in each lobe of a butterfly, in volts.

    curve_q is (q, qb) traced with Q forced, curve_qb with QB forced. The
    first value is the lobe of the state Q low, the second of Q high.
    A lobe that has closed is 0.
    """
    offset_a, x_a = _x_of_offset(*curve_q, "curve with Q forced")
    offset_b, x_b = _x_of_offset(*curve_qb, "curve with QB forced")

    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    if low >= high:
        raise CurveError("the two curves do not overlap")

    # squares sit with their diagonal on lines y = x + c, so the side is the
    # x distance of the two curves along such a line
    grid = np.union1d(offset_a, offset_b)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, offset_a, x_a) - np.interp(grid, offset_b, x_b)

    # metastable point: gap turns from negative to positive with rising c
    rising = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    falling = np.nonzero((gap[:-1] >= 0) & (gap[1:] < 0))[0]
    if rising.size == 0:
        if np.mean(gap) > 0:
            return float(np.max(gap)), 0.0
        return 0.0, float(np.max(-gap))

    best = None
    for index in rising:
        start = falling[falling < index]
        start = start[-1] + 1 if start.size else 0
        stop = falling[falling > index]
        stop = stop[0] + 1 if stop.size else gap.size
        state_low = max(0.0, float(np.max(gap[index + 1:stop])))
        state_high = max(0.0, float(np.max(-gap[start:index + 1])))
        if best is None or min(state_low, state_high) > min(best):
            best = (state_low, state_high)
    return best


def rsnm(curve_q, curve_qb):
    """Read static noise margin: the smaller lobe, in volts."""
    return min(lobes(curve_q, curve_qb))


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        curve_q = read_curve(os.path.join(folder, CURVE_FILES[0]))
        curve_qb = read_curve(os.path.join(folder, CURVE_FILES[1]))
        state_low, state_high = lobes(curve_q, curve_qb)
    except (CurveError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_q0_mv = {1e3 * state_low:.2f}")
    print(f"rsnm_q1_mv = {1e3 * state_high:.2f}")
    print(f"rsnm_mv = {1e3 * min(state_low, state_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
