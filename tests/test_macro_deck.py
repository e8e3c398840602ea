# ----------------------------------------------------------------------------
# test_macro_deck.py    whole-macro deck generator and march checks
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import macro_deck as deck  # noqa: E402


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def test_checkerboard_words():
    assert [deck.pattern_word(word) for word in range(4)] == [0x00, 0xFF, 0xFF, 0x00]


def test_march_sequence():
    cycles = deck.march_cycles()
    operations = [cycle for cycle in cycles if cycle.kind != "idle"]
    assert len(operations) == 40
    assert sum(cycle.kind == "read" for cycle in operations) == 20
    assert [cycle.kind for cycle in cycles[:2]] == ["idle", "idle"]
    assert cycles[-1].kind == "idle"

    # descending elements run from word 3 down
    down = [cycle.word for cycle in cycles if cycle.label == "dn r0 w1"]
    assert down == [3, 3, 2, 2, 1, 1, 0, 0]

    # second element reads the background and writes its inverse
    second = [cycle for cycle in cycles if cycle.label == "up r0 w1"]
    assert [(cycle.kind, cycle.word) for cycle in second[:2]] == [("read", 0), ("write", 0)]
    assert second[2].expect == 0xFF and second[3].data == 0x00

    deck.check_sequence(cycles, {}, q_start=None)


def macro_pairs(cycles):
    """(first, second, contents before the second) for each cycle pair."""
    contents = deck.word_contents(cycles, deck.part_words())
    return [(cycles[index - 1], cycles[index], contents[index - 1])
            for index in range(1, len(cycles))]


def test_macro_sequence():
    cycles = deck.macro_cycles()
    deck.check_sequence(cycles, deck.part_words(), q_start=0)
    assert len(cycles) == 40

    # every word written with the checkerboard, read, written inverted and read
    for word in range(deck.WORDS_PER_PART):
        pattern = deck.pattern_word(word)
        operations = [(cycle.kind, cycle.data if cycle.kind == "write" else cycle.expect)
                      for cycle in cycles if cycle.kind != "idle" and cycle.word == word
                      and cycle.label in ("pattern", "power", "inverse")]
        assert operations == [("write", pattern), ("read", pattern),
                              ("write", pattern ^ 0xFF), ("read", pattern ^ 0xFF)]


def test_macro_sequence_holds_the_hazard_pairs():
    def crossing(first, second):
        return (first.word % 2 == second.word % 2
                and deck.word_row(first.word) != deck.word_row(second.word))

    pairs = macro_pairs(deck.macro_cycles())
    # a write, then a read of another row in the same columns with opposite data
    assert any(first.kind == "write" and second.kind == "read" and crossing(first, second)
               and first.data == second.expect ^ 0xFF for first, second, _ in pairs)
    # a read, then a write of another row in the same columns that would
    # change the read word's cells if it landed there
    assert any(first.kind == "read" and second.kind == "write" and crossing(first, second)
               and second.data != held[first.word] for first, second, held in pairs)
    # two reads across a row boundary in the same columns with opposite data
    assert any(first.kind == "read" and second.kind == "read" and crossing(first, second)
               and first.expect == second.expect ^ 0xFF for first, second, _ in pairs)


def test_macro_sequence_gives_every_bit_its_own_code():
    cycles = deck.macro_cycles()
    written = {cycle.word: cycle.data for cycle in cycles if cycle.label == "codes" and cycle.kind == "write"}
    read = {cycle.word: cycle.expect for cycle in cycles if cycle.label == "codes" and cycle.kind == "read"}
    assert written == read and len(written) == 3
    codes = {tuple((value >> bit) & 1 for value in written.values()) for bit in range(8)}
    assert len(codes) == 8


def test_macro_deck_checks_the_cells_of_its_words():
    text = "\n".join(deck.macro_deck())
    assert text.count("foreach node ") == deck.WORDS_PER_PART
    for part in range(deck.PARTS):
        assert f"v({deck.cell_node(part * 4 + 3, 15)})" in text
    assert "let bit_errors = q_errors + cell_errors" in text


def test_sequence_check_rejects_wrong_expectation():
    cycles = deck.march_cycles()
    cycles[6].expect ^= 0x01
    with pytest.raises(ValueError, match="cycle 6"):
        deck.check_sequence(cycles, {}, q_start=None)


def test_sequence_check_rejects_unwritten_word():
    cycles = [deck.Cycle("read", 5, expect=0x00)]
    with pytest.raises(ValueError, match="no known data"):
        deck.check_sequence(cycles, {}, q_start=None)


def test_first_changes():
    changes = {(pin, way): index for pin, way, index in deck.first_changes(deck.march_cycles())}
    assert changes[("CE", "rise")] == 2 and changes[("CE", "fall")] == 42
    assert changes[("WE", "fall")] == 6
    assert changes[("A0", "rise")] == 3 and changes[("A0", "fall")] == 4
    assert changes[("D3", "rise")] == 3 and changes[("D3", "fall")] == 5
    assert ("A4", "rise") not in changes


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_decks_print_every_figure_that_a_row_reads():
    figures, scripted = set(), set()
    for name in ("figmar.toml", "figmar.limits.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        figures |= {row["figure"] for row in config.get("spec", [])}
        scripted |= {bench["name"] for bench in config.get("bench", []) if "post" in bench}
    read = {figure for figure in figures
            if figure.split(".")[0] in set(deck.DECKS) - scripted}
    benches = {"macro", "macro_screen", "access", "leakage", "power_up", "march"}
    assert benches <= {figure.split(".")[0] for figure in read}
    for figure in read:
        bench, name = figure.split(".")
        assert f'echo "{name} = $&' in "\n".join(deck.DECKS[bench]()), figure


def march_text():
    return "\n".join(deck.march_deck())


def test_every_xspice_delay_is_set():
    text = march_text()
    assert re.search(r"d_cosim .*\n\+ delay=10p", text)
    assert "rise_delay=10p fall_delay=10p" in text
    assert "t_rise=100p t_fall=100p" in text
    assert 'sim_args=["$ROOT/build/cosim/march.vvp"]' in text


def test_bridge_widths_match_wrapper():
    wrapper = (ROOT / "rtl" / "march_cosim.sv").read_text()
    width_in = int(re.search(r"input\s+logic\s+\[(\d+):0\]\s+in", wrapper).group(1)) + 1
    width_out = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+out", wrapper).group(1)) + 1
    lines = march_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("ACTL ")))
    ports_in = lines[start].split("[")[1].split("]")[0].split()
    ports_out = lines[start + 1].split("[")[1].split("]")[0].split()
    assert (len(ports_in), len(ports_out)) == (width_in, width_out) == (12, 22)
    assert ports_in[0] == "ctl_clk" and ports_out[0] == "ctl_ce"


def test_controller_nets_apart_from_pins():
    # ngspice folds case, so a bridge net named like a pin would short to it
    pins = {pin.lower() for pin in deck.INPUTS + ["CLK", "SCREEN"]} | \
           {f"q{bit}" for bit in range(8)}
    lines = march_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("ACTL_IN")))
    nets = [line.split("[")[1].split("]")[0].split() for line in lines[start:start + 6]]
    analog_in, digital_in, _, digital_out, _, analog_out = nets
    assert [net for net in analog_in if net.lower() in pins] == \
           ["CLK"] + [f"Q{bit}" for bit in reversed(range(8))]
    for net in digital_in + digital_out + analog_out:
        assert net.lower() not in pins, net


# ----------------------------------------------------------------------------
# March checks on synthetic waveforms
# ----------------------------------------------------------------------------

VDD = 1.2
LAUNCH_NS = 0.15
Q_NS = 1.5


def steps(values, delay_ns, edge_ps=50, launched=True):
    """PWL that holds values[i] from the rise before cycle i (launched) or
    from the rise of cycle i, plus delay."""
    points = [f"0 {values[0] * VDD}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        at = deck.edge_ns(index - launched) + delay_ns
        points.append(f"{at:.3f}n {values[index - 1] * VDD}")
        points.append(f"{at + edge_ps / 1000:.3f}n {values[index] * VDD}")
    return "PWL(" + " ".join(points) + ")"


def synthetic(flip_read=None, done=True, fail=False, stop_ns=None, hold_failure=False):
    cycles = deck.march_cycles()
    levels = [deck.pin_levels(cycle) for cycle in cycles]
    lines = ["synthetic march waveforms", f".param vdd={VDD}",
             "VVDD vdd 0 {vdd}",
             "VCLK CLK 0 PULSE(0 {vdd} 10.05n 50p 50p 4.95n 10n)"]
    for pin in deck.INPUTS:
        values = [level[pin] for level in levels]
        lines.append(f"V{pin} {pin} 0 {steps(values, LAUNCH_NS)}")

        # a register takes the pin at the rise, or the next value on a hold failure
        taken = values[1:] + values[-1:] if hold_failure else values
        lines.append(f"VR{pin} xm.{pin.lower()}_q 0 {steps(taken, 0.3, launched=False)}")

    # Q follows each read, launched from the edge that samples it
    q_words, q_now = [], 0
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read":
            q_now = cycle.expect
            if index == flip_read:
                q_now ^= 0x10
        q_words.append(q_now)
    for bit in range(8):
        values = [(word >> bit) & 1 for word in q_words]
        lines.append(f"VQ{bit} Q{bit} 0 {steps(values, Q_NS, launched=False)}")

    # done rises after the rise that compares the last Q
    done_ns = deck.edge_ns(len(cycles) - 1) + 0.2
    for name in deck.STATUS:
        high = (name == "done" and done) or (name == "fail" and fail)
        rise_ns = done_ns if name == "done" else deck.edge_ns(20)
        source = f"PWL(0 0 {rise_ns:.3f}n 0 {rise_ns + 0.05:.3f}n {VDD})" if high else "0"
        lines.append(f"VS_{name} status_{name} 0 {source}")

    text = deck.march_deck()
    stop = stop_ns or deck.edge_ns(len(cycles))
    lines.append(f".tran {deck.STEP_PS}p {stop:.1f}n 0 100p")
    start = text.index(".control")
    lines += text[start:text.index(".endc") + 1] + [".end"]
    return "\n".join(lines) + "\n"


def run_checks(tmp_path, **options):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = tmp_path / "march_checks.cir"
    path.write_text(synthetic(**options))
    result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    for name in ("march_pass", "bit_errors", "pin_errors", "reg_errors", "t_launch_ns"):
        assert name in figures, f"{name} not printed:\n{result.stdout[-2000:]}"
    return {name: float(value) for name, value in figures.items()}


def test_march_checks_pass_on_clean_waveforms(tmp_path):
    figures = run_checks(tmp_path)
    assert figures["march_pass"] == 1
    assert figures["bit_errors"] == 0 and figures["pin_errors"] == 0
    assert figures["reg_errors"] == 0
    # inputs cross mid-rail 25 ps into their 50 ps edge, CLK likewise
    assert figures["t_launch_ns"] == pytest.approx(LAUNCH_NS - 0.05, abs=0.005)


def test_march_checks_catch_a_wrong_bit(tmp_path):
    figures = run_checks(tmp_path, flip_read=14)
    assert figures["march_pass"] == 0
    assert figures["bit_errors"] == 1


def test_march_checks_catch_a_hold_failure(tmp_path):
    figures = run_checks(tmp_path, hold_failure=True)
    assert figures["march_pass"] == 0
    assert figures["reg_errors"] > 0 and figures["pin_errors"] == 0


def test_march_checks_need_done(tmp_path):
    figures = run_checks(tmp_path, done=False)
    assert figures["march_pass"] == 0 and figures["bit_errors"] == 0


def test_march_checks_catch_fail(tmp_path):
    assert run_checks(tmp_path, fail=True)["march_pass"] == 0


def test_march_checks_fail_a_short_run(tmp_path):
    figures = run_checks(tmp_path, stop_ns=300.0)
    assert figures["march_pass"] == 0
    assert figures["fail_addr"] == -1
