# ----------------------------------------------------------------------------
# failure.py    bit-failure probability from margins and their spread
# ----------------------------------------------------------------------------

import math

from model.access import split_at
from model.parameters import ModelError


def tail(mean, sigma):
    """P(margin < 0) of a Gaussian margin: Q(mu / sigma) = erfc(mu / (sigma sqrt 2)) / 2."""
    if not (math.isfinite(mean) and math.isfinite(sigma)):
        raise ModelError(f"margin mean {mean} and sigma {sigma} must be finite")
    if not sigma > 0:
        raise ModelError(f"a margin sigma of {sigma:g} is not positive")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def read_upset(q0_mean, q0_sigma, q1_mean, q1_sigma):
    """Both RSNM lobes' tails, each from its own mean and sigma.

    A cell is upset when either lobe closes. The lobes are anticorrelated,
    so both closing together is far rarer than either, and the sum is the
    union of the two events to within that joint term.
    """
    return tail(q0_mean, q0_sigma) + tail(q1_mean, q1_sigma)


def write_failure(q0_mean, q0_sigma, q1_mean, q1_sigma):
    """Both write sides' tails: writing 0 into a 1 and 1 into a 0."""
    return tail(q0_mean, q0_sigma) + tail(q1_mean, q1_sigma)


def sense_error(split_mean, split_sigma, offset_mean, offset_sigma):
    """Reads of 0 and 1: margins dV - Vos and dV + Vos, sigma sqrt(sigma_dV^2 + sigma_os^2).

    The latch flips at Vos, so a read that drives the split toward the
    offset loses its mean, and the other read gains it.
    """
    for name, value in (("split", split_sigma), ("offset", offset_sigma)):
        if not value > 0:
            raise ModelError(f"the {name} sigma of {value:g} V is not positive")
    total = math.hypot(split_sigma, offset_sigma)
    return tail(split_mean - offset_mean, total) + tail(split_mean + offset_mean, total)


def statistics_at(parameters, supply=None):
    """Margin means and sigmas moved from the block runs' supply to another.

    RSNM and WM means move along their nominal slopes, and their sigmas,
    set by threshold mismatch, stay. The split mean follows split_at, and its
    relative spread grows as 1 / (V - Vt), as that of the read current does.
    The offset is a threshold mismatch and does not move.
    """
    p = parameters
    supply = p.vdd if supply is None else supply
    step = supply - p.vdd
    split = p.split_mean * split_at(p, supply) / split_at(p)
    spread = p.split_sigma / p.split_mean * (p.vdd - p.threshold) / (supply - p.threshold)
    return {
        "rsnm_q0": (p.rsnm_q0_mean + p.rsnm_q0_slope * step, p.rsnm_q0_sigma),
        "rsnm_q1": (p.rsnm_q1_mean + p.rsnm_q1_slope * step, p.rsnm_q1_sigma),
        "wm_q0": (p.wm_q0_mean + p.wm_q0_slope * step, p.wm_q0_sigma),
        "wm_q1": (p.wm_q1_mean + p.wm_q1_slope * step, p.wm_q1_sigma),
        "split": (split, spread * split),
        "offset": (p.offset_mean, p.offset_sigma),
    }


def bit_failure(parameters, supply=None):
    """Read upset, write failure and sense error of one bit, summed, with each term."""
    margins = statistics_at(parameters, supply)
    terms = {
        "read_upset": read_upset(*margins["rsnm_q0"], *margins["rsnm_q1"]),
        "write_failure": write_failure(*margins["wm_q0"], *margins["wm_q1"]),
        "sense_error": sense_error(*margins["split"], *margins["offset"]),
    }
    return sum(terms.values()), terms
