# ----------------------------------------------------------------------------
# access.py    read access time from CLK against supply
# ----------------------------------------------------------------------------

import math

from model.parameters import ModelError


# ----------------------------------------------------------------------------
# Device law
# ----------------------------------------------------------------------------

def alpha_power(points):
    """Threshold and exponent of I = K (V - Vt)^alpha through three points.

    points holds three (V, I) pairs at rising V. With r = ln(I3/I1) /
    ln(I2/I1), Vt solves ln((V3 - Vt)/(V1 - Vt)) = r ln((V2 - Vt)/(V1 - Vt)),
    and alpha = ln(I3/I1) / ln((V3 - Vt)/(V1 - Vt)).
    """
    if len(points) != 3:
        raise ModelError(f"the device law needs three points, not {len(points)}")
    (v1, i1), (v2, i2), (v3, i3) = points
    if not (v1 < v2 < v3) or min(i1, i2, i3) <= 0 or not (i1 < i2 < i3):
        raise ModelError("the device law needs currents that are positive and rise with the supply")
    ratio = math.log(i3 / i1) / math.log(i2 / i1)

    def mismatch(vt):
        return math.log((v3 - vt) / (v1 - vt)) - ratio * math.log((v2 - vt) / (v1 - vt))

    high, low = v1 - 1e-6, v1 - 3.0
    sign = mismatch(high) > 0
    if sign == (mismatch(low) > 0):
        raise ModelError("the three currents follow no alpha-power law with a threshold below the lowest supply")
    for _ in range(100):
        middle = (high + low) / 2
        if (mismatch(middle) > 0) == sign:
            high = middle
        else:
            low = middle
    threshold = (high + low) / 2
    alpha = math.log(i3 / i1) / math.log((v3 - threshold) / (v1 - threshold))
    return threshold, alpha


def delay_at(delay, vdd, supply, threshold, alpha):
    """A gate delay moved from vdd to another supply.

    t(V) = t(V0) (V / V0) ((V0 - Vt) / (V - Vt))^alpha, the delay C V / I of a
    stage whose drive follows the alpha-power law.
    """
    if not supply > threshold:
        raise ModelError(f"{supply:g} V is not above the threshold {threshold:g} V")
    return delay * (supply / vdd) * ((vdd - threshold) / (supply - threshold)) ** alpha


def current_at(current, vdd, supply, threshold, alpha):
    """I(V) = I(V0) ((V - Vt) / (V0 - Vt))^alpha."""
    if not supply > threshold:
        raise ModelError(f"{supply:g} V is not above the threshold {threshold:g} V")
    return current * ((supply - threshold) / (vdd - threshold)) ** alpha


# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------

def bitline_split(current, wordline, strobe, capacitance, lag):
    """Split at the latch when SAE fires: dV = I_read (t_SAE - t_WL - tau_mux) / C_BL.

    The chain fires SAE at a fixed time, so the split is what the read
    current has taken off the bitline while the wordline was up. The sense
    node follows the bitline through the mux, a first-order lag, and trails
    its ramp by the mux time constant.
    """
    if not strobe - wordline > lag:
        raise ModelError(f"SAE at {strobe:g} s does not follow the wordline at {wordline:g} s by the mux lag {lag:g} s")
    if not current > 0 or not capacitance > 0:
        raise ModelError("read current and bitline capacitance must be positive")
    return current * (strobe - wordline - lag) / capacitance


def sense_delay(split, small, large, delay_small, delay_large):
    """SAE to Q: t(dV) = t(dV1) + tau ln(dV1 / dV), tau = (t1 - t2) / ln(dV2 / dV1).

    A latch regenerates exponentially, so the delay grows with the log of
    the split it starts from. (dV1, t1) and (dV2, t2) are two runs of the
    sense amplifier and output latch.
    """
    if not split > 0:
        raise ModelError(f"a split of {split:g} V cannot be sensed")
    if not 0 < small < large:
        raise ModelError("the sense runs need 0 < small split < large split")
    tau = (delay_small - delay_large) / math.log(large / small)
    if not tau > 0:
        raise ModelError(f"the sense delay does not fall with the split (tau {tau:g} s)")
    return delay_small + tau * math.log(small / split)


def access_time(parameters, supply=None):
    """CLK to Q: t_SAE + the slower of the sense delays that read 0 and 1.

    Every delay is moved to the supply by delay_at, and the split there
    follows from the read current at that supply.
    """
    p = parameters
    supply = p.vdd if supply is None else supply

    def moved(delay):
        return delay_at(delay, p.vdd, supply, p.threshold, p.alpha)

    strobe = moved(p.strobe_delay)
    split = split_at(p, supply)
    sense = max(sense_delay(split, p.sense_small_split, p.sense_large_split, p.sense_q0_small, p.sense_q0_large),
                sense_delay(split, p.sense_small_split, p.sense_large_split, p.sense_q1_small, p.sense_q1_large))
    return strobe + moved(sense)


def split_at(parameters, supply=None):
    """Split at SAE from the read current, bitline capacitance and wordline time at a supply."""
    p = parameters
    supply = p.vdd if supply is None else supply

    def moved(delay):
        return delay_at(delay, p.vdd, supply, p.threshold, p.alpha)

    current = current_at(p.read_current, p.vdd, supply, p.threshold, p.alpha)
    return bitline_split(current, moved(p.wordline_delay), moved(p.strobe_delay), p.bitline_capacitance, moved(p.mux_delay))
