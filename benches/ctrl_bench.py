#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_bench.py    march C- controller benches in Icarus
# ----------------------------------------------------------------------------
"""Controller logic benches of figmar, run by signoff as command benches."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "ctrl"

# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

MODES = {
    "march": {
        "top": "ctrl_tb",
        "sources": [RTL / "march_c.sv", RTL / "figmar_bist.sv", RTL / "figmar_model.sv",
                    CASES / "ctrl_tb.sv"],
    },
    "reset": {
        "top": "reset_tb",
        "sources": [RTL / "march_c.sv", RTL / "figmar_bist.sv", CASES / "reset_tb.sv"],
    },
}

# Both benches finish in about a second, so these only catch a hung run.
COMPILE_LIMIT_S = 120
RUN_LIMIT_S = 300


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def march_figures(log):
    """Failures and cases from the march bench's log, checked against each other."""
    verdicts = re.findall(r"^VERDICT cases=(\d+) failures=(\d+)\s*$", log, re.M)
    if len(verdicts) != 1:
        raise BenchError(f"march bench printed {len(verdicts)} verdict lines, expected 1")
    cases, failures = (int(value) for value in verdicts[0])

    passed = re.findall(r"^CASE ok   (.+)$", log, re.M)
    missed = re.findall(r"^CASE miss (.+)$", log, re.M)
    if cases == 0:
        raise BenchError("march bench ran no case")
    if len(passed) + len(missed) != cases or len(missed) != failures:
        raise BenchError(f"march bench verdict says {cases} cases and {failures} failures, "
                         f"but lists {len(passed)} passed and {len(missed)} missed")
    return {"failures": failures, "cases": cases}, missed


def reset_figures(log):
    """Unknown output bits and samples from the reset test's log."""
    verdicts = re.findall(r"^VERDICT samples=(\d+) unknown=(\d+)\s*$", log, re.M)
    if len(verdicts) != 1:
        raise BenchError(f"reset test printed {len(verdicts)} verdict lines, expected 1")
    samples, unknown = (int(value) for value in verdicts[0])

    listed = re.findall(r"^UNKNOWN (.+)$", log, re.M)
    if samples == 0:
        raise BenchError("reset test took no sample")
    if len(listed) != unknown:
        raise BenchError(f"reset test verdict says {unknown} unknown bits, but lists {len(listed)}")
    return {"unknown_outputs": unknown, "samples": samples}, listed


PARSERS = {"march": march_figures, "reset": reset_figures}

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run(command, folder, limit, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {limit} s")
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stderr.strip()}")
    return result


def simulate(mode, folder):
    setting = MODES[mode]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in setting["sources"]:
        if not source.is_file():
            raise BenchError(f"missing source: {source.relative_to(ROOT)}")

    image = folder / f"{mode}.vvp"
    if image.exists():
        image.unlink()
    compiled = run(["iverilog", "-g2012", "-s", setting["top"], "-o", str(image),
                    *[str(source) for source in setting["sources"]]],
                   folder, COMPILE_LIMIT_S, f"{mode}_compile.log")
    # Icarus reports unsupported constructs as "sorry" and carries on
    if re.search(r"\b(sorry|error)\b", compiled.stdout + compiled.stderr, re.I):
        raise BenchError(f"iverilog complained:\n{(compiled.stdout + compiled.stderr).strip()}")

    simulated = run(["vvp", "-n", str(image)], folder, RUN_LIMIT_S, f"{mode}.log")
    return simulated.stdout


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise BenchError(f"usage: ctrl_bench.py {'|'.join(MODES)}")
    mode = sys.argv[1]

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_work" / mode))
    folder.mkdir(parents=True, exist_ok=True)

    log = simulate(mode, folder)
    figures, listed = PARSERS[mode](log)

    for line in listed:
        print(f"miss: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        sys.exit(1)
