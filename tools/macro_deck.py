#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_deck.py    types out the whole-macro benches
# ----------------------------------------------------------------------------
"""Writes benches/macro.sp, macro_screen.sp, access.sp, leakage.sp and power_up.sp.

Every deck holds the whole macro, fed through kit buffers. The stimulus of
the macro bench is the same in each part except for A4 and A3, which hold
the part number, so one deck serves all four parts through the parameter
part. The cell presets and the wordline checks follow part through
expressions and through one branch of the control script per part. The
power-up deck presets nothing and starts from zero volts.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
BITS = 8
PARTS = 4
WORDS_PER_PART = 8

PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
STEP_PS = 20
MAX_STEP_PS = 1000
POWER_UP_MAX_STEP_PS = 100
EDGE_PS = 100
SAMPLE_BEFORE_NS = 0.1
HAZARD_WINDOW_NS = 1.0
RAMP_NS = 100.0

INPUTS = ["CE", "WE", "A4", "A3", "A2", "A1", "A0"] + \
         [f"D{bit}" for bit in reversed(range(BITS))]
REGISTERS = [pin.lower() for pin in INPUTS]


# ----------------------------------------------------------------------------
# Array map
# ----------------------------------------------------------------------------

def word_row(word):
    return word // 2


def word_column(word, bit):
    return 2 * bit + word % 2


def pattern_bit(row, column):
    """Physical checkerboard: the cell at row r, column c holds (r + c) mod 2."""
    return (row + column) % 2


def pattern_word(word):
    bits = [pattern_bit(word_row(word), word_column(word, bit)) for bit in range(BITS)]
    return sum(value << bit for bit, value in enumerate(bits))


def cell_node(row, column, side="q"):
    bit, which = divmod(column, 2)
    return f"xm.xbit{bit}.xslice.{side}{which}_{row}"


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

class Cycle:
    def __init__(self, kind, word=0, data=0, expect=None, keeps=0, label=""):
        self.kind = kind        # idle, write or read
        self.word = word        # address, within the part on the macro bench
        self.data = data
        self.expect = expect
        self.keeps = keeps      # bits of Q that a read leaves as the read before
        self.label = label


def macro_cycles():
    """The macro bench's sequence over the words of one part."""
    pattern = [pattern_word(word) for word in range(WORDS_PER_PART)]
    inverse = [value ^ 0xFF for value in pattern]
    cycles = [Cycle("idle", label="settle")]

    for word in range(WORDS_PER_PART):
        cycles.append(Cycle("write", word, pattern[word], label="pattern"))

    # The words are read in an order that alternates 00 and FF, so every read
    # flips every bit of Q. The output latches start at 00.
    for word in (1, 0, 2, 3, 5, 4, 6, 7):
        cycles.append(Cycle("read", word, expect=pattern[word], label="power"))
        cycles.append(Cycle("write", word, inverse[word], label="power"))

    for word in (0, 1, 3, 2, 4, 5, 7, 6):
        cycles.append(Cycle("read", word, expect=inverse[word], label="inverse"))

    # Words 0 and 2 share a column and hold opposite data, and word 2 sits
    # one row up, so a stale select of either cycle corrupts the other. Word 2
    # is read between the second write and the last read of word 0, so that
    # the read of word 0 still flips Q.
    cycles += [
        Cycle("write", 2, inverse[2], label="hazard"),
        Cycle("read", 0, expect=inverse[0], label="hazard"),
        Cycle("write", 2, inverse[0] ^ 0xFF, label="hazard"),
        Cycle("read", 2, expect=inverse[0] ^ 0xFF, label="hazard"),
        Cycle("read", 0, expect=inverse[0], label="hazard"),
    ]

    # Every bit gets its own three-bit code, so crossed data wires show. Any
    # two of the codes differ in four bits, so each code read flips four bits
    # of Q at most, and Q7 (code 111) stays high after the FF of word 0.
    codes = {4: (0xAA, 0xAA), 5: (0xCC, 0x99), 6: (0xF0, 0xC3)}
    for word, (code, _) in codes.items():
        cycles.append(Cycle("write", word, code, label="codes"))
    for word, (code, keeps) in codes.items():
        cycles.append(Cycle("read", word, expect=code, keeps=keeps, label="codes"))

    cycles.append(Cycle("idle", label="last sample"))
    return cycles


def part_words():
    """Contents of the part's words before the first write."""
    return {word: pattern_word(word) ^ 0xFF for word in range(WORDS_PER_PART)}


def access_cycles():
    """Reads that toggle every Q, on the first and the last row."""
    cycles = [Cycle("idle", label="settle")]
    for word in (1, 0, 30, 31):
        cycles.append(Cycle("read", word, expect=pattern_word(word), label="access"))
    cycles.append(Cycle("idle", label="last sample"))
    return cycles


def power_up_cycles():
    """Idle through the ramp and one cycle after it, then two words of
    complementary codes in rows 5 and 10 and in both columns."""
    ramp = int((RAMP_NS - FIRST_EDGE_NS) / PERIOD_NS) + 1
    cycles = [Cycle("idle", label="ramp") for _ in range(ramp)]
    cycles.append(Cycle("idle", label="settle"))
    cycles += [
        Cycle("write", 10, 0x96, label="write"),
        Cycle("write", 21, 0x69, label="write"),
        Cycle("read", 10, expect=0x96, label="first read"),
        Cycle("read", 21, expect=0x69, label="read back"),
        Cycle("read", 10, expect=0x96, label="read back"),
    ]
    cycles.append(Cycle("idle", label="last sample"))
    return cycles


def check_sequence(cycles, words, q_start):
    """Raises unless every read expects its word's contents and changes Q as
    its cycle states. The first read after power-up has no Q to compare."""
    words = dict(words)
    q_now = q_start
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            words[cycle.word] = cycle.data
        if cycle.kind != "read":
            continue
        if cycle.word not in words:
            raise ValueError(f"cycle {index}: read of word {cycle.word}, which holds no known data")
        if words[cycle.word] != cycle.expect:
            raise ValueError(f"cycle {index}: read of word {cycle.word} expects "
                             f"{cycle.expect:02X}, the word holds {words[cycle.word]:02X}")
        if q_now is not None:
            kept = ~(q_now ^ cycle.expect) & 0xFF
            if kept != cycle.keeps:
                raise ValueError(f"cycle {index}: read of word {cycle.word} leaves Q bits "
                                 f"{kept:02X} unchanged, the sequence states {cycle.keeps:02X}")
        q_now = cycle.expect


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def banner(name, text):
    rule = "* " + "-" * 76
    return [rule, f"* {name}    {text}", rule,
            "* Generated by tools/macro_deck.py; edit the script, not this file.", ""]


def includes():
    return [".include $ROOT/netlist/bit.spice",
            ".include $ROOT/netlist/figmar.spice",
            ""]


def supplies(level="{vdd}", note=()):
    return [
        "* supplies",
        "* The stimulus buffers run from their own supply, so the macro's",
        "* currents are VVDD and VVDDA alone.",
        *note,
        f"VVDD  vdd  0 {level}",
        f"VVDDA vdda 0 {level}",
        f"VVIN  vin  0 {level}",
        "",
    ]


def macro_instance():
    data = " ".join(f"D{bit}" for bit in reversed(range(BITS)))
    outs = " ".join(f"Q{bit}" for bit in reversed(range(BITS)))
    lines = ["* macro",
             f"Xm CLK CE WE A4 A3 A2 A1 A0 {data}",
             f"+ {outs} SCREEN vdd vdda 0 figmar",
             "",
             "* output load, 10 fF and a kit inverter on every Q"]
    for bit in range(BITS):
        lines.append(f"CQ{bit} Q{bit} 0 10f")
        lines.append(f"XQL{bit} ql{bit} Q{bit} vin 0 sg13g2_inv_1")
    lines.append("")
    return lines


def pwl(points):
    """PWL text from (time_ns, level) steps, with kit-like input edges."""
    text = []
    level_now = points[0][1]
    text.append(f"0 {level_now}")
    for time_ns, level in points[1:]:
        if level == level_now:
            continue
        start = time_ns
        text.append(f"{start:.3f}n {level_now}")
        text.append(f"{start + EDGE_PS / 1000:.3f}n {level}")
        level_now = level
    return " ".join(text)


def level(value):
    return "{vdd}" if value else "0"


def pin_levels(cycle):
    """Logic value of every input pin during one cycle."""
    values = {pin: 0 for pin in INPUTS}
    if cycle.kind != "idle":
        values["CE"] = 1
        values["WE"] = int(cycle.kind == "write")
        word = cycle.word
        for bit in range(5):
            values[f"A{bit}"] = (word >> bit) & 1
        if cycle.kind == "write":
            for bit in range(BITS):
                values[f"D{bit}"] = (cycle.data >> bit) & 1
    return values


def stimulus(cycles, fixed=None, screen=0):
    """Kit buffers on every pin. Inputs move at each CLK fall."""
    fixed = fixed or {}
    lines = ["* clock, 100 MHz, through a kit buffer",
             f"VCLK clks 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_PS}p {EDGE_PS}p "
             f"{PERIOD_NS / 2 - EDGE_PS / 1000:.3f}n {PERIOD_NS}n)",
             "XBCLK CLK clks vin 0 sg13g2_buf_4",
             "",
             "* inputs, set half a cycle ahead of each CLK rise"]
    for pin in INPUTS:
        if pin in fixed:
            lines.append(f"V{pin} {pin.lower()}s 0 {fixed[pin]}")
        else:
            steps = []
            for index, cycle in enumerate(cycles):
                when = 0.0 if index == 0 else edge_ns(index) - PERIOD_NS / 2
                steps.append((when, level(pin_levels(cycle)[pin])))
            lines.append(f"V{pin} {pin.lower()}s 0 PWL({pwl(steps)})")
        lines.append(f"XB{pin} {pin} {pin.lower()}s vin 0 sg13g2_buf_2")
    lines += ["",
              "* screen pin, static",
              f"VSCREEN screens 0 {level(screen)}",
              "XBSCREEN SCREEN screens vin 0 sg13g2_buf_1",
              ""]
    return lines


def presets(cell_value):
    """.ic lines for every cell and the output latches."""
    lines = ["* cell presets"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = cell_value(row, column)
            lines.append(f".ic v({cell_node(row, column)})={{{value}}} "
                         f"v({cell_node(row, column, 'qb')})={{vdd-({value})}}")
    lines += ["", "* output latches hold 0, registers hold 0"]
    for bit in range(BITS):
        lines.append(f".ic v(xm.xbit{bit}.xdout.x)={{vdd}} v(xm.xbit{bit}.xdout.xb)=0")
    for register in REGISTERS:
        lines.append(f".ic v(xm.xr{register}.s)=0 v(xm.xr{register}.m)={{vdd}}")
    lines.append("")
    return lines


COLUMNS = 2 * BITS


def part_preset(row, column):
    """The part's own rows start inverted, so that its first writes flip."""
    bit = pattern_bit(row, column)
    return f"(floor({row}/4)=={'part'}) ? {1 - bit}*vdd : {bit}*vdd"


def plain_preset(row, column):
    return f"{pattern_bit(row, column)}*vdd"


STEP_NOTE = [
    "* The output step sets the checks' time grid. The internal step is",
    "* capped at 1 ns, well above it, because ngspice otherwise caps it at the",
    "* output step. Against a reference run of part 0 at tt on the extracted",
    "* slice with gear, reltol=1e-5 and a 100 ps cap (power 181.99 uW, t_q",
    "* 1.36 ns, 3,230 s of CPU), trapezoidal integration with reltol=1e-4 gave",
    "* the same bit errors, power within 0.17% and t_q within one output step,",
    "* in about 1,100 s. On the slice's schematic, reltol=1e-3 missed the power",
    "* by 1.3% (gear) and 2.2% (trapezoidal). The 100 ps cap that the 0.95 V",
    "* runs once needed is no longer needed, now that the sense latch fires in",
    "* reads only.",
]


def options(stop_ns, note=STEP_NOTE, start=" uic", max_step_ps=MAX_STEP_PS, extra=""):
    return (["* simulation"] + note +
            [f".option method=trap klu{extra}",
             f".tran {STEP_PS}p {stop_ns:.1f}n 0 {max_step_ps}p{start}",
             ""])


def saves(extra=()):
    names = ["v(CLK)", "v(vdd)"] + [f"v(Q{bit})" for bit in range(BITS)]
    names += list(extra)
    lines = ["* saved nodes"]
    for start in range(0, len(names), 8):
        lines.append(".save " + " ".join(names[start:start + 8]))
    lines.append("")
    return lines


# ----------------------------------------------------------------------------
# Control scripts
# ----------------------------------------------------------------------------

def index_of(time_ns):
    return int(round(time_ns * 1000 / STEP_PS))


def read_checks(cycles, timing=True):
    """Errors at the sample point and time on the wrong side, every read."""
    lines = ["* reads"]
    held = None
    for index, cycle in enumerate(cycles):
        if cycle.kind == "idle" and held is not None:
            # A CE-low cycle must leave Q as the last read set it.
            stop = index_of(edge_ns(index + 1) - SAMPLE_BEFORE_NS)
            lines.append(f"* cycle {index}: idle, Q holds {held:02X}")
            for bit in range(BITS):
                wrong = f"v(q{bit}) lt thr" if (held >> bit) & 1 else f"v(q{bit}) gt thr"
                lines.append(f"let wrong = {wrong}")
                lines.append(f"let bit_errors = bit_errors + wrong[{stop}]")
            continue
        if cycle.kind != "read":
            continue
        held = cycle.expect
        start = index_of(edge_ns(index))
        stop = index_of(edge_ns(index + 1) - SAMPLE_BEFORE_NS)
        lines.append(f"* cycle {index}: read word {cycle.word}, expect {cycle.expect:02X}")
        for bit in range(BITS):
            expect = (cycle.expect >> bit) & 1
            wrong = f"v(q{bit}) lt thr" if expect else f"v(q{bit}) gt thr"
            lines.append(f"let wrong = {wrong}")
            lines.append(f"let bit_errors = bit_errors + wrong[{stop}]")
            if timing:
                lines.append(f"let late = mean(wrong[{start},{stop}]) * {stop - start + 1} * {STEP_PS}p")
                lines.append("let t_q = (late gt t_q) * late + (late le t_q) * t_q")
    lines.append("")
    return lines


def hazard_checks(cycles, part):
    """Peaks of wordlines and write selects that must stay closed."""
    rows = range(WORDS_PER_PART // 2 * part, WORDS_PER_PART // 2 * (part + 1))
    stop_index = index_of(edge_ns(len(cycles)))
    first = index_of(FIRST_EDGE_NS)
    lines = [f"if part_found eq {part}"]
    for row in range(ROWS):
        if row in rows:
            continue
        lines.append(f"let peak = vecmax(v(xm.wl{row})[{first},{stop_index}])")
        lines.append("let wl_peak = (peak gt wl_peak) * peak + (peak le wl_peak) * wl_peak")
    for index, cycle in enumerate(cycles):
        start = index_of(edge_ns(index))
        stop = min(index_of(edge_ns(index + 1)), stop_index)
        selected = None
        if cycle.kind != "idle":
            selected = WORDS_PER_PART // 2 * part + cycle.word // 2
        for row in rows:
            if row == selected:
                continue
            lines.append(f"let peak = vecmax(v(xm.wl{row})[{start},{stop}])")
            lines.append("let wl_peak = (peak gt wl_peak) * peak + (peak le wl_peak) * wl_peak")
    lines.append("end")
    return lines


def wsel_checks(cycles):
    lines = ["* write selects"]
    stop_index = index_of(edge_ns(len(cycles)))
    for index, cycle in enumerate(cycles):
        start = index_of(edge_ns(index))
        stop = min(index_of(edge_ns(index + 1)), stop_index)
        for column in range(2):
            if cycle.kind == "write" and cycle.word % 2 == column:
                continue
            lines.append(f"let peak = vecmax(v(xm.wsel{column})[{start},{stop}])")
            lines.append("let wsel_peak = (peak gt wsel_peak) * peak + (peak le wsel_peak) * wsel_peak")
    lines.append("")
    return lines


def write_floor_checks(cycles):
    """Highest floor of the written bitline of bit 0, over every write."""
    lines = ["* written bitline floor, bit 0"]
    first = True
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        column = cycle.word % 2
        low_side = "bl" if (cycle.data & 1) == 0 else "blb"
        start = index_of(edge_ns(index))
        stop = index_of(edge_ns(index) + PERIOD_NS / 2)
        lines.append(f"let floor_now = vecmin(v(xm.xbit0.xslice.{low_side}{column})[{start},{stop}])")
        if first:
            lines.append("let bl_floor = floor_now")
            first = False
        else:
            lines.append("let bl_floor = (floor_now gt bl_floor) * floor_now"
                         " + (floor_now le bl_floor) * bl_floor")
    lines.append("")
    return lines


def macro_deck(screen=0):
    cycles = macro_cycles()
    check_sequence(cycles, part_words(), q_start=0)
    stop_ns = edge_ns(len(cycles))
    window = [index for index, cycle in enumerate(cycles) if cycle.label == "power"]
    power_from = edge_ns(window[0])
    power_to = edge_ns(window[-1] + 1)

    if screen:
        lines = ["figmar whole-macro bench with SCREEN high, one part of eight words", ""]
        lines += banner("macro_screen.sp", "whole macro on the early sense tap")
    else:
        lines = ["figmar whole-macro bench, 100 MHz, one part of eight words", ""]
        lines += banner("macro.sp", "whole macro, pattern, power and hazards")
    lines += includes()
    lines += cell_map_comment()
    lines += sequence_comment(cycles, [
        "* Sequence, words within the part (add 8 * part for the address). Q",
        "* starts at 00, and every read flips every bit of Q except those named",
        "* in the last column. The code reads flip four bits each, the most that",
        "* AA, CC and F0 allow, and Q7 stays high through all three."])
    lines += supplies()
    lines += macro_instance()
    lines += ["* The part number comes from the run's own .param part, which a",
              "* default here would override, so the deck defines none.",
              "Vpart partno 0 {part}", ""]
    lines += stimulus(cycles, fixed={"A4": "{vdd*floor(part/2)}",
                                     "A3": "{vdd*(part-2*floor(part/2))}"}, screen=screen)
    lines += presets(part_preset)
    wl = [f"v(xm.wl{row})" for row in range(ROWS)]
    bitlines = [f"v(xm.xbit0.xslice.{side}{column})" for side in ("bl", "blb") for column in (0, 1)]
    lines += saves(["v(partno)"] + wl + ["v(xm.wsel0)", "v(xm.wsel1)"] + bitlines
                   + ["i(VVDD)", "i(VVDDA)"])
    lines += options(stop_ns)

    lines += [".control",
              "run",
              "linearize",
              f"meas tran supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
              f"meas tran pwr_vdd avg i(VVDD) from={power_from}n to={power_to}n",
              f"meas tran pwr_vdda avg i(VVDDA) from={power_from}n to={power_to}n",
              "let power_uw = -1e6 * supply * (pwr_vdd + pwr_vdda)",
              "let thr = supply / 2",
              "let part_found = floor(v(partno)[0] + 0.5)",
              "let bit_errors = 0",
              "let t_q = 0",
              "let wl_peak = 0",
              "let wsel_peak = 0",
              ""]
    lines += read_checks(cycles)
    for part in range(PARTS):
        lines += hazard_checks(cycles, part)
    lines.append("")
    lines += wsel_checks(cycles)
    lines += write_floor_checks(cycles)
    lines += ["let t_q_ns = 1e9 * t_q",
              "echo \"bit_errors = $&bit_errors\"",
              "echo \"power_uw = $&power_uw\"",
              "echo \"t_q_ns = $&t_q_ns\"",
              "echo \"wl_unselected_peak_v = $&wl_peak\"",
              "echo \"wsel_peak_v = $&wsel_peak\"",
              "echo \"bl_write_min_v = $&bl_floor\"",
              ".endc",
              "",
              ".end",
              ""]
    return lines


def cell_map_comment():
    lines = ["* Preset pattern by row (r) and column (c), (r + c) mod 2. The part's",
             "* own rows start inverted."]
    for row in range(ROWS):
        bits = "".join(str(pattern_bit(row, column)) for column in range(COLUMNS))
        lines.append(f"*   row {row:2d}  {bits}")
    lines.append("")
    return lines


def sequence_comment(cycles, heading):
    lines = list(heading)
    for index, cycle in enumerate(cycles):
        kept = ""
        if cycle.kind == "write":
            text = f"write word {cycle.word} <- {cycle.data:02X}"
        elif cycle.kind == "read":
            text = f"read  word {cycle.word} -> {cycle.expect:02X}"
            bits = [f"Q{bit}" for bit in reversed(range(BITS)) if (cycle.keeps >> bit) & 1]
            kept = " ".join(bits)
        else:
            text = "idle"
        lines.append(f"*   cycle {index:2d}  {edge_ns(index):6.1f} ns  {text:24s} "
                     f"{cycle.label:12s} {kept}".rstrip())
    lines.append("")
    return lines


def access_deck():
    cycles = access_cycles()
    check_sequence(cycles, {word: pattern_word(word) for word in range(ROWS * 2)}, q_start=0)
    stop_ns = edge_ns(len(cycles))
    lines = ["figmar read access from the CLK edge, whole macro", ""]
    lines += banner("access.sp", "read access time from CLK")
    lines += includes()
    lines += sequence_comment(cycles, ["* Sequence, full word addresses. Every read flips every bit of Q."])
    lines += supplies()
    lines += macro_instance()
    lines += stimulus(cycles)
    lines += presets(plain_preset)
    lines += saves()
    lines += options(stop_ns)
    lines += [".control", "run",
              f"meas tran supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
              "let thr = supply / 2",
              "let t_access = 0"]
    for number, index in enumerate(i for i, c in enumerate(cycles) if c.kind == "read"):
        lines.append(f"meas tran clk{number} when v(CLK)=thr rise=1 td={edge_ns(index) - 1}n")
        for bit in range(BITS):
            lines.append(f"meas tran q{bit}x{number} when v(Q{bit})=thr cross={number + 1}")
            lines.append(f"let late = q{bit}x{number} - clk{number}")
            lines.append("let t_access = (late gt t_access) * late + (late le t_access) * t_access")
    lines += ["let t_access_ns = 1e9 * t_access",
              "echo \"t_access_ns = $&t_access_ns\"",
              ".endc", "", ".end", ""]
    return lines


def leakage_deck():
    stop_ns = 120.0
    lines = ["figmar standby current, clock stopped, precharge on", ""]
    lines += banner("leakage.sp", "array and macro standby current")
    lines += includes()
    lines += supplies()
    lines += macro_instance()
    lines += ["* One CLK edge with CE low sets the registers, then the clock stops",
              "* low, so PREB stays low and every wordline stays low.",
              f"VCLK clks 0 PWL(0 0 {FIRST_EDGE_NS}n 0 {FIRST_EDGE_NS + 0.1}n {{vdd}} "
              f"{FIRST_EDGE_NS + 5}n {{vdd}} {FIRST_EDGE_NS + 5.1}n 0)",
              "XBCLK CLK clks vin 0 sg13g2_buf_4"]
    for pin in INPUTS:
        lines.append(f"V{pin} {pin.lower()}s 0 0")
        lines.append(f"XB{pin} {pin} {pin.lower()}s vin 0 sg13g2_buf_2")
    lines += ["VSCREEN screens 0 0",
              "XBSCREEN SCREEN screens vin 0 sg13g2_buf_1", ""]
    lines += presets(plain_preset)
    lines += saves(["i(VVDD)", "i(VVDDA)", "v(xm.preb)", "v(xm.wl0)"])
    lines += options(stop_ns)
    lines += [".control", "run",
              "meas tran i_vdda avg i(VVDDA) from=80n to=120n",
              "meas tran i_vdd avg i(VVDD) from=80n to=120n",
              "let i_array_ua = -1e6 * i_vdda",
              "let i_total_ua = -1e6 * (i_vdda + i_vdd)",
              "echo \"i_array_ua = $&i_array_ua\"",
              "echo \"i_total_ua = $&i_total_ua\"",
              ".endc", "", ".end", ""]
    return lines


POWER_UP_NOTE = [
    "* No uic and no .ic, so the transient starts from the operating point",
    "* with every source at 0 V. Trapezoidal integration, reltol=1e-4 and a",
    "* 100 ps step cap: a reference run at tt with reltol=1e-5 and a 20 ps",
    "* cap gave the same bit errors and a ramp peak 1.7% lower (0.799 against",
    "* 0.813 mA), for 2.9 times the CPU time.",
]


def power_up_deck(note=POWER_UP_NOTE, max_step_ps=POWER_UP_MAX_STEP_PS, extra=""):
    cycles = power_up_cycles()
    check_sequence(cycles, {}, q_start=None)
    stop_ns = edge_ns(len(cycles))
    settled_ns = RAMP_NS + PERIOD_NS / 2

    lines = ["figmar power-up from zero volts, whole macro, no preset state", ""]
    lines += banner("power_up.sp", "whole macro from zero volts")
    lines += includes()
    lines += sequence_comment(cycles, [
        "* Sequence, full word addresses. The supplies ramp from 0 to vdd over",
        f"* the first {RAMP_NS:.0f} ns with CE low. Q is unknown until the first read,",
        "* and every later read flips every bit of Q."])
    lines += supplies(f"PWL(0 0 {RAMP_NS:.1f}n {{vdd}})",
                      ["* All three ramp together, so no pin rises above the macro's supply."])
    lines += macro_instance()
    lines += stimulus(cycles)
    lines += saves(["v(vdda)", "i(VVDD)", "i(VVDDA)"])
    lines += options(stop_ns, note, start="", max_step_ps=max_step_ps, extra=extra)

    lines += [".control",
              "run",
              "",
              "* supply peaks during the ramp",
              "* They are taken on the simulator's own time points and printed",
              "* before linearize, whose new plot holds none of the measures.",
              f"meas tran vdd_low min i(VVDD) from=0 to={RAMP_NS:.1f}n",
              f"meas tran vdda_low min i(VVDDA) from=0 to={RAMP_NS:.1f}n",
              "let i_low = (vdd_low lt vdda_low) * vdd_low + (vdd_low ge vdda_low) * vdda_low",
              "let i_peak_ma = -1e3 * i_low",
              "echo \"i_peak_ma = $&i_peak_ma\"",
              "",
              "linearize v(vdd) " + " ".join(f"v(Q{bit})" for bit in range(BITS)),
              f"meas tran supply find v(vdd) at={settled_ns:.1f}n",
              "let thr = supply / 2",
              "let bit_errors = 0",
              ""]
    lines += read_checks(cycles, timing=False)
    lines += ["echo \"bit_errors = $&bit_errors\"",
              ".endc",
              "",
              ".end",
              ""]
    return lines


def main():
    for name, lines in (("macro", macro_deck()), ("macro_screen", macro_deck(screen=1)),
                        ("access", access_deck()),
                        ("leakage", leakage_deck()),
                        ("power_up", power_up_deck())):
        (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
