# ----------------------------------------------------------------------------
# test_levels.py    net spelling check of the generated levels
# ----------------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("levels", os.path.join(ROOT, "tools", "levels.py"))
levels = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(levels)


def test_generated_levels_pass():
    for lines in (levels.slice_(), levels.bit(), levels.figmar()):
        levels.check_case(lines)


def test_register_named_after_its_pin_fails():
    lines = [".subckt top CLK WE VDD VSS",
             "Xrwe WE clki we web VDD VSS dff",
             ".ends top"]
    with pytest.raises(ValueError, match="WE and we"):
        levels.check_case(lines)


def test_clash_on_a_continued_header_fails():
    lines = [".subckt top CLK CE",
             "+ Q0 VDD VSS",
             "* q0 in a comment is no net",
             "Xout q0 VDD VSS dout",
             ".ends top"]
    with pytest.raises(ValueError, match="Q0 and q0"):
        levels.check_case(lines)


def test_comment_after_dollar_is_ignored():
    levels.check_case([".subckt top CLK VSS",
                       "CW clk_wire VSS 10f $ CLK clk wire",
                       ".ends top"])
