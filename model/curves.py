# ----------------------------------------------------------------------------
# curves.py    model against transistors over supply, as CSV
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from model.parameters import ModelError, figure

CURVE = re.compile(r"(?m)^curve_access_(\d+)v(\d+)_ns\s*=")


def model_curve(text):
    """{supply: (access in ns, bfp)} from the model bench's printed curve."""
    curve = {}
    for whole, fraction in CURVE.findall(text):
        tag = f"{whole}v{fraction}"
        supply = float(f"{whole}.{fraction}")
        curve[supply] = (figure(text, f"curve_access_{tag}_ns"), figure(text, f"curve_bfp_{tag}"))
    if not curve:
        raise ModelError("the model log prints no access curve")
    return curve


def simulated_access(texts):
    """{supply: access in ns} from whole-macro access logs."""
    found = {}
    for text in texts:
        supply = round(figure(text, "supply"), 3)
        if supply in found:
            raise ModelError(f"two access runs at {supply:g} V")
        found[supply] = figure(text, "t_access_ns")
    return found


def table(curve, simulated):
    extra = sorted(set(simulated) - set(curve))
    if extra:
        raise ModelError(f"access runs at {', '.join(f'{v:g}' for v in extra)} V have no model point")
    rows = ["vdd_v,access_model_ns,access_sim_ns,access_error_pct,bfp"]
    for supply in sorted(curve):
        model, bfp = curve[supply]
        if supply in simulated:
            sim = simulated[supply]
            rows.append(f"{supply:.2f},{model:.4f},{sim:.4f},{abs(model - sim) / sim * 100:.2f},{bfp:.4e}")
        else:
            rows.append(f"{supply:.2f},{model:.4f},,,{bfp:.4e}")
    return "\n".join(rows) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.curves FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        logs = sorted(folder.glob("model/**/model/*/command.log"))
        if len(logs) != 1:
            raise ModelError(f"{folder} holds {len(logs)} model bench logs, not 1")
        runs = sorted(folder.glob("access/**/access/*/run.log"))
        if not runs:
            raise ModelError(f"{folder} holds no access run")
        text = table(model_curve(logs[0].read_text()), simulated_access(run.read_text() for run in runs))
    except (ModelError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
