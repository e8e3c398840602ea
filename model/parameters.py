# ----------------------------------------------------------------------------
# parameters.py    model parameters from the block runs
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, fields


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------
# Every value is in SI units and belongs to one corner's process and
# temperature at the supply vdd. Names that end in _sigma must be positive.

@dataclass(frozen=True)
class Parameters:
    vdd: float
    read_current: float
    threshold: float
    alpha: float
    bitline_capacitance: float
    mux_delay: float
    wordline_delay: float
    strobe_delay: float
    sense_small_split: float
    sense_large_split: float
    sense_q0_small: float
    sense_q0_large: float
    sense_q1_small: float
    sense_q1_large: float
    offset_mean: float
    offset_sigma: float
    split_mean: float
    split_sigma: float
    rsnm_q0_mean: float
    rsnm_q0_sigma: float
    rsnm_q0_slope: float
    rsnm_q1_mean: float
    rsnm_q1_sigma: float
    rsnm_q1_slope: float
    wm_q0_mean: float
    wm_q0_sigma: float
    wm_q0_slope: float
    wm_q1_mean: float
    wm_q1_sigma: float
    wm_q1_slope: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value}, not a finite number")
        positive = [field.name for field in fields(self)
                    if field.name.endswith("_sigma") or field.name in POSITIVE]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name):g}")
        if not self.threshold < self.vdd:
            raise ModelError(f"threshold {self.threshold:g} V is not below the supply {self.vdd:g} V")
        if not self.sense_small_split < self.sense_large_split:
            raise ModelError("the sense delay needs a small split below the large one")
        if not self.wordline_delay < self.strobe_delay:
            raise ModelError(f"the wordline rises at {self.wordline_delay:g} s, not ahead of SAE at {self.strobe_delay:g} s")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})


POSITIVE = {"vdd", "read_current", "alpha", "bitline_capacitance", "mux_delay", "wordline_delay",
            "strobe_delay", "sense_small_split", "sense_large_split", "sense_q0_small",
            "sense_q0_large", "sense_q1_small", "sense_q1_large", "split_mean"}


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(text, name):
    """The one value that a log prints as 'name = number'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ModelError(f"the log prints no {name}")
    if len(lines) > 1:
        raise ModelError(f"the log prints {name} {len(lines)} times")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
    if not found:
        raise ModelError(f"unreadable line {lines[0].strip()!r}")
    value = float(found[1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value
