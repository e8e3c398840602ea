# ----------------------------------------------------------------------------
# test_crossings_table.py    crossings tables from a small logged run
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "crossings_table.py")
CASE = os.path.join(ROOT, "tests", "cases", "crossings")


def run(folder):
    return subprocess.run([sys.executable, TOOL, str(folder)], capture_output=True, text=True)


def test_tables_from_a_logged_run():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "ss      1.08    0     189" in result.stdout
    assert "8.92" in result.stdout
    assert "not run" in result.stdout


def test_unparsed_line_stops(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    with open(tmp_path / "run" / "main.log", "a") as log:
        log.write("split ss: crashed\n")
    result = run(tmp_path / "run")
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_missing_log_stops(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    os.remove(tmp_path / "run" / "seed2.log")
    result = run(tmp_path / "run")
    assert result.returncode != 0
    assert "missing" in result.stderr
