#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_deck.py    types out the whole-macro benches
# ----------------------------------------------------------------------------
"""Writes benches/macro_body.spice, and the decks that include it:
macro.sp, macro_screen.sp, access.sp, leakage.sp, power_up.sp, march.sp
and pin_timing.sp."""

from pathlib import Path

ROOT           = Path(__file__).resolve().parent.parent
ROWS           = 16
BITS           = 8
COLUMNS        = 2 * BITS
PARTS          = 4
WORDS_PER_PART = 8

PERIOD_NS            = 10.0
FIRST_EDGE_NS        = 10.0
STEP_PS              = 20
MAX_STEP_PS          = 1000
POWER_UP_MAX_STEP_PS = 100
EDGE_PS              = 100
SAMPLE_BEFORE_NS     = 0.1
REGISTER_AFTER_NS    = 2.0
RAMP_NS              = 100.0
BODY                 = "macro_body.spice"
PRESET               = "macro_preset.spice"

INPUTS = ["CE", "WE", "A4", "A3", "A2", "A1", "A0"] + \
         [f"D{bit}" for bit in reversed(range(BITS))]
REGISTERS = [pin.lower() for pin in INPUTS]
KINDS = {"idle": 0, "write": 1, "read": 2}

# march C- controller through d_cosim
MARCH_LAST       = 3
COSIM_VVP        = "$ROOT/build/cosim/march.vvp"
COSIM_DELAY_PS   = 10
BRIDGE_DELAY_PS  = 10
RESET_RELEASE_NS = 2.0
START_NS         = 5.0
STATUS = ["done", "fail"] + [f"fail_a{bit}" for bit in reversed(range(5))]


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
# Sequences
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

    # Word 0 is written last, and word 2 (one row up, same columns, opposite
    # data) is read next, so a stale write select or wordline of the write
    # corrupts the first read.
    for word in (1, 2, 3, 4, 5, 6, 7, 0):
        cycles.append(Cycle("write", word, pattern[word], label="pattern"))

    # The words are read in an order that alternates FF and 00, so every read
    # flips every bit of Q. The output latches start at 00.
    for word in (2, 0, 1, 3, 5, 4, 6, 7):
        cycles.append(Cycle("read", word, expect=pattern[word], label="power"))
        cycles.append(Cycle("write", word, inverse[word], label="power"))

    # Words 1 and 3 share the odd columns across a row boundary and hold
    # opposite data, so a stale wordline of one read corrupts the next.
    for word in (0, 1, 3, 2, 4, 5, 7, 6):
        cycles.append(Cycle("read", word, expect=inverse[word], label="inverse"))

    # Every bit gets its own three-bit code, so crossed data wires show. The
    # first code write follows a read one row up in the same columns, whose
    # cells the cell check then finds intact. Any two of the codes differ in
    # four bits, so each code read flips four bits of Q at most, and Q0
    # (code 000) stays low after the 00 of word 6.
    codes = {4: (0xAA, 0x55), 5: (0xCC, 0x99), 6: (0xF0, 0xC3)}
    for word, (code, _) in codes.items():
        cycles.append(Cycle("write", word, code, label="codes"))
    for word, (code, keeps) in codes.items():
        cycles.append(Cycle("read", word, expect=code, keeps=keeps, label="codes"))

    cycles.append(Cycle("idle", label="last sample"))
    return cycles


def word_contents(cycles, words):
    """Contents of every word at the end of each cycle."""
    words = dict(words)
    contents = []
    for cycle in cycles:
        if cycle.kind == "write":
            words[cycle.word] = cycle.data
        contents.append(dict(words))
    return contents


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


MARCH_ELEMENTS = [
    ("up w0",    1, [("write", 0)]),
    ("up r0 w1", 1, [("read", 0), ("write", 1)]),
    ("up r1 w0", 1, [("read", 1), ("write", 0)]),
    ("dn r0 w1", 0, [("read", 0), ("write", 1)]),
    ("dn r1 w0", 0, [("read", 1), ("write", 0)]),
    ("up r0",    1, [("read", 0)]),
]


def march_cycles(last=MARCH_LAST):
    """March C- on words 0 to last over the checkerboard, as the macro
    registers it. The controller is reset and started before the first CLK
    rise, launches the first operation at the second rise, and compares the
    last Q and raises done at the rise after the last read."""
    cycles = [Cycle("idle", label="start"), Cycle("idle", label="launch")]
    q_now = None
    for name, ascending, operations in MARCH_ELEMENTS:
        words = range(last + 1) if ascending else reversed(range(last + 1))
        for word in words:
            for kind, value in operations:
                data = pattern_word(word) ^ (0xFF if value else 0x00)
                if kind == "write":
                    cycles.append(Cycle("write", word, data, label=name))
                    continue
                keeps = 0 if q_now is None else ~(q_now ^ data) & 0xFF
                cycles.append(Cycle("read", word, expect=data, keeps=keeps, label=name))
                q_now = data
    cycles.append(Cycle("idle", label="done"))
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


def index_of(time_ns):
    return int(round(time_ns * 1000 / STEP_PS))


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


# ----------------------------------------------------------------------------
# Shared body
# ----------------------------------------------------------------------------

def ruled(title):
    rule = "* " + "-" * 76
    return [rule, f"* {title}", rule, ""]


def banner(name, text):
    rule = "* " + "-" * 76
    return [rule, f"* {name}    {text}", rule,
            "* Generated by tools/macro_deck.py; edit the script, not this file.", ""]


def includes():
    return [".include $ROOT/netlist/bit.spice",
            ".include $ROOT/netlist/figmar.spice",
            f".include $ROOT/benches/{BODY}",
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


def body_file():
    """The macro, its pin buffers and its output loads, which every
    whole-macro deck includes. The decks drive the buffers' inputs (the pin
    name in lower case with an s) and set the supplies vdd, vdda and vin."""
    data = " ".join(f"D{bit}" for bit in reversed(range(BITS)))
    outs = " ".join(f"Q{bit}" for bit in reversed(range(BITS)))
    rule = "* " + "-" * 76
    lines = [rule, f"* {BODY}    whole macro with pin buffers and loads", rule,
             "* Generated by tools/macro_deck.py; edit the script, not this file.", "",
             "* macro",
             f"Xm CLK CE WE A4 A3 A2 A1 A0 {data}",
             f"+ {outs} SCREEN vdd vdda 0 figmar",
             "",
             "* output load, 10 fF and a kit inverter on every Q"]
    for bit in range(BITS):
        lines.append(f"CQ{bit} Q{bit} 0 10f")
        lines.append(f"XQL{bit} ql{bit} Q{bit} vin 0 sg13g2_inv_1")
    lines += ["", "* pin buffers, from the stimulus supply",
              "XBCLK CLK clks vin 0 sg13g2_buf_4"]
    lines += [f"XB{pin} {pin} {pin.lower()}s vin 0 sg13g2_buf_2" for pin in INPUTS]
    lines += ["XBSCREEN SCREEN screens vin 0 sg13g2_buf_1", ""]
    return lines


def body(supply_level="{vdd}", supply_note=()):
    return (ruled("Macro, supplies and loads") + includes()
            + supplies(supply_level, supply_note))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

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


def clock():
    return ["* clock, 100 MHz, through a kit buffer",
            f"VCLK clks 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_PS}p {EDGE_PS}p "
            f"{PERIOD_NS / 2 - EDGE_PS / 1000:.3f}n {PERIOD_NS}n)",
            ""]


def stopped_clock():
    return ["* One CLK edge with CE low sets the registers, then the clock stops",
            "* low, so PREB stays low and every wordline stays low.",
            f"VCLK clks 0 PWL(0 0 {FIRST_EDGE_NS}n 0 {FIRST_EDGE_NS + 0.1}n {{vdd}} "
            f"{FIRST_EDGE_NS + 5}n {{vdd}} {FIRST_EDGE_NS + 5.1}n 0)"]


def screen(value=0, heading=True):
    lines = ["", "* screen pin, static"] if heading else []
    return lines + [f"VSCREEN screens 0 {level(value)}", ""]


def stimulus(cycles, fixed=None, screen_level=0):
    """Kit buffers on every pin. Inputs move at each CLK fall."""
    fixed = fixed or {}
    lines = ruled("Stimulus") + clock()
    lines.append("* inputs, set half a cycle ahead of each CLK rise")
    for pin in INPUTS:
        if pin in fixed:
            lines.append(f"V{pin} {pin.lower()}s 0 {fixed[pin]}")
        else:
            steps = []
            for index, cycle in enumerate(cycles):
                when = 0.0 if index == 0 else edge_ns(index) - PERIOD_NS / 2
                steps.append((when, level(pin_levels(cycle)[pin])))
            lines.append(f"V{pin} {pin.lower()}s 0 PWL({pwl(steps)})")
    return lines + screen(screen_level)


def standby_stimulus():
    lines = ruled("Stimulus") + stopped_clock()
    for pin in INPUTS:
        lines.append(f"V{pin} {pin.lower()}s 0 0")
    return lines + screen(heading=False)


def controller_stimulus():
    """The march controller in Icarus drives every input through the same
    kit buffers, and reads the buffered CLK and the loaded Q."""
    ports_in = ["ctl_clk", "ctl_rst_n", "ctl_start", "ctl_checker"] + \
               [f"ctl_q{bit}" for bit in reversed(range(BITS))]
    ports_out = [f"ctl_{pin.lower()}" for pin in INPUTS] + [f"ctl_{name}" for name in STATUS]
    analog_in = ["CLK", "resets", "starts", "checkers"] + \
                [f"Q{bit}" for bit in reversed(range(BITS))]
    analog_out = [f"{pin.lower()}s" for pin in INPUTS] + [f"status_{name}" for name in STATUS]

    lines = ruled("March C- controller") + [
        "* make netlists compiles rtl/march_cosim.sv and rtl/march_c.sv into the",
        "* .vvp below. Every XSPICE delay is set, because each defaults to 1 ns.",
        "* The controller launches CE, WE, A and D on the CLK rise that the macro",
        "* samples, so they reach the pins only a bridge delay and a kit buffer",
        "* after CLK, close to the hold time at the pins (design review D12).",
        f".model ctl_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM_VVP}\"]",
        f"+ delay={COSIM_DELAY_PS}p",
        f".model ctl_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}",
        f"+ rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p",
        f".model ctl_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}",
        f"+ input_load=1f t_rise={EDGE_PS}p t_fall={EDGE_PS}p",
        "",
        "* reset, start and background",
        f"VRESET resets 0 PWL(0 0 {RESET_RELEASE_NS:.3f}n 0 "
        f"{RESET_RELEASE_NS + EDGE_PS / 1000:.3f}n {{vdd}})",
        f"VSTART starts 0 PWL(0 0 {START_NS:.3f}n 0 {START_NS + EDGE_PS / 1000:.3f}n {{vdd}})",
        "VCHECKER checkers 0 {vdd}",
        "",
        "* bridges and controller",
        "ACTL_IN  [" + " ".join(analog_in) + "]",
        "+ [" + " ".join(ports_in) + "] ctl_adc",
        "ACTL     [" + " ".join(ports_in) + "]",
        "+ [" + " ".join(ports_out) + "] ctl_cosim",
        "ACTL_OUT [" + " ".join(ports_out) + "]",
        "+ [" + " ".join(analog_out) + "] ctl_dac",
        "",
    ]
    return lines + screen()


# ----------------------------------------------------------------------------
# Presets, saves and options
# ----------------------------------------------------------------------------

def presets(cell_value):
    """.ic lines for every cell and the output latches."""
    lines = ruled("Presets") + ["* cell presets"]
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


def preset_file():
    """The checkerboard in every cell, the output latches at 0 and the
    registers at 0, for the decks that start from a known array."""
    rule = "* " + "-" * 76
    return ([rule, f"* {PRESET}    checkerboard presets of the whole macro", rule,
             "* Generated by tools/macro_deck.py; edit the script, not this file.", ""]
            + presets(plain_preset)[4:])


def plain_presets():
    return ruled("Presets") + [f".include $ROOT/benches/{PRESET}", ""]


def part_preset(row, column):
    """The part's own rows start inverted, so that its first writes flip."""
    bit = pattern_bit(row, column)
    return f"(floor({row}/4)=={'part'}) ? {1 - bit}*vdd : {bit}*vdd"


def plain_preset(row, column):
    return f"{pattern_bit(row, column)}*vdd"


def saves(extra=()):
    names = ["v(CLK)", "v(vdd)"] + [f"v(Q{bit})" for bit in range(BITS)]
    names += list(extra)
    lines = ruled("Simulation") + ["* saved nodes"]
    for start in range(0, len(names), 8):
        lines.append(".save " + " ".join(names[start:start + 8]))
    lines.append("")
    return lines


STEP_NOTE = [
    "* The output step sets the checks' time grid. Trapezoidal integration",
    "* with reltol=1e-4, held against part 0 with reltol=1e-5 at every corner",
    "* of the rows: the same bit errors, the least split at SAE within 1.5%",
    "* (ss, ff, 0.95 V, and SCREEN high at ss and ff), hazard peaks within",
    "* 4.9% and the written bitline floor within 0.2 mV, at half the CPU. At",
    "* tt, against gear with reltol=1e-5 and a 100 ps cap on the 45-cycle",
    "* part, power was within 0.17%. Those runs capped the step at 1 ns, but",
    "* part 2 at ff then stopped on a too-small time step at the CLK rise at",
    "* 70 ns, so the step is capped at 100 ps, as in the march deck. A charge",
    "* tolerance of 3e-14 moved SAE 16 ps at ff, so chgtol keeps its default.",
]

MACRO_MAX_STEP_PS = 100

LEAKAGE_NOTE = [
    "* The macro decks' settings. A reference run at ff with gear,",
    "* reltol=1e-5 and a 100 ps cap gave the same array current to five",
    "* digits (0.63753 uA).",
]

ACCESS_NOTE = [
    "* The output step sets the checks' time grid, and the 1 ns cap lets the",
    "* internal step grow past it between edges. Trapezoidal integration",
    "* with reltol=1e-5, because the macro decks' reltol=1e-4 gave an access",
    "* 11.8 ps longer than a reference run with gear, reltol=1e-5 and a",
    "* 100 ps cap at ss, 100 C (1.9753 against 1.9635 ns, 487 s of CPU a run).",
    "* This setting gave 1.9681 and 1.9613 ns at 0 C and 100 C, within 3.1 ps",
    "* of the reference at both, in 374 s of CPU a run.",
]

MARCH_NOTE = [
    "* The output step sets the checks' time grid. The deck runs trapezoidal",
    "* integration with reltol=1e-4 and trtol=7, as the macro deck does, and",
    "* a 100 ps step cap, because with the macro deck's 1 ns cap the ff run",
    "* stopped on a too-small time step at 70 ns. A reference run at tt with",
    "* gear, reltol=1e-5, a 100 ps cap and trtol=1 (4,631 s of CPU) gave the",
    "* same pass and the same bit and pin errors as the 1 ns cap, and a launch",
    "* delay 4.5 ps shorter (0.138 against 0.143 ns). Reference runs at ss and",
    "* ff with reltol=1e-5 gave the same pass and errors and launch delays",
    "* within 6.6 ps.",
]
MARCH_MAX_STEP_PS = 100

POWER_UP_NOTE = [
    "* No uic and no .ic, so the transient starts from the operating point",
    "* with every source at 0 V. Trapezoidal integration, reltol=1e-4 and a",
    "* 100 ps step cap. Reference runs with reltol=1e-5 at tt, ss and ff gave",
    "* the same bit errors and ramp peaks 0.6%, 5.4% and 1.2% apart (0.815,",
    "* 0.438 and 1.255 mA), for about twice the CPU time.",
]


def options(stop_ns, note=STEP_NOTE, start=" uic", max_step_ps=MAX_STEP_PS, extra="",
            method="trap", trtol=7):
    return (["* simulation"] + note +
            [f".option method={method} klu{extra}",
             f".tran {STEP_PS}p {stop_ns:.1f}n 0 {max_step_ps}p{start}",
             ""])


# Each deck's settings, chosen against its own reference runs (the note)
SETTINGS = {
    "macro":        dict(note=STEP_NOTE, max_step_ps=MACRO_MAX_STEP_PS),
    "macro_screen": dict(note=STEP_NOTE, max_step_ps=MACRO_MAX_STEP_PS),
    "access":       dict(note=ACCESS_NOTE, extra=" reltol=1e-5"),
    "leakage":      dict(note=LEAKAGE_NOTE),
    "power_up":     dict(note=POWER_UP_NOTE, start="", max_step_ps=POWER_UP_MAX_STEP_PS),
    "march":        dict(note=MARCH_NOTE, max_step_ps=MARCH_MAX_STEP_PS),
}


# ----------------------------------------------------------------------------
# Sequence tables
# ----------------------------------------------------------------------------

def sequence_comment(cycles, heading, keeps=True):
    lines = ruled("Sequence") + list(heading)
    for index, cycle in enumerate(cycles):
        kept = ""
        if cycle.kind == "write":
            text = f"write word {cycle.word} <- {cycle.data:02X}"
        elif cycle.kind == "read":
            text = f"read  word {cycle.word} -> {cycle.expect:02X}"
            if keeps:
                bits = [f"Q{bit}" for bit in reversed(range(BITS)) if (cycle.keeps >> bit) & 1]
                kept = " ".join(bits)
        else:
            text = "idle"
        lines.append(f"*   cycle {index:2d}  {edge_ns(index):6.1f} ns  {text:24s} "
                     f"{cycle.label:12s} {kept}".rstrip())
    lines.append("")
    return lines


def cell_map_comment():
    lines = ["* Preset pattern by row (r) and column (c), (r + c) mod 2. The part's",
             "* own rows start inverted."]
    for row in range(ROWS):
        bits = "".join(str(pattern_bit(row, column)) for column in range(COLUMNS))
        lines.append(f"*   row {row:2d}  {bits}")
    lines.append("")
    return lines


def compose(name, values):
    return f"compose {name:10s} values " + " ".join(str(value) for value in values)


def cycle_table(cycles):
    """The sequence as vectors: kind (0 idle, 1 write, 2 read), word and the
    data that a write stores or a read expects."""
    words = [cycle.word if cycle.kind != "idle" else 0 for cycle in cycles]
    data = [cycle.data if cycle.kind == "write" else
            cycle.expect if cycle.kind == "read" else 0 for cycle in cycles]
    return ["* sequence table, one entry a cycle: kind (0 idle, 1 write, 2 read),",
            "* word, and the data written or expected",
            compose("kind", [KINDS[cycle.kind] for cycle in cycles]),
            compose("word", words),
            compose("data", data),
            ""]


def grid():
    """Sample indices on the linearized grid."""
    return [f"let first      = {index_of(FIRST_EDGE_NS)}",
            f"let per_cycle  = {index_of(PERIOD_NS)}",
            f"let before     = {index_of(SAMPLE_BEFORE_NS)}",
            ""]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

BIT_LIST = " ".join(str(bit) for bit in range(BITS))
ROW_LIST = " ".join(str(row) for row in range(ROWS))


def q_checks(timing=True):
    """Q at the end of every read, and of every idle cycle after one, and
    the time that Q spends on the wrong side during each read."""
    lines = ["* Q, every read and every idle cycle after one",
             "let held = -1",
             "let cycle = 0",
             "while cycle < length(kind)",
             "  let start = first + per_cycle * cycle",
             "  let stop = start + per_cycle - before",
             "  if kind[cycle] eq 2",
             "    let held = data[cycle]",
             "  end",
             "  if (kind[cycle] eq 2) + (kind[cycle] eq 0) * (held ge 0)",
             f"    foreach bit {BIT_LIST}",
             "      let want = floor(held / 2^$bit) % 2",
             "      let wrong = want * (v(q$bit) lt thr) + (1 - want) * (v(q$bit) gt thr)",
             "      let bit_errors = bit_errors + wrong[stop]"]
    if timing:
        lines += ["      if kind[cycle] eq 2",
                  f"        let late = mean(wrong[start,stop]) * (stop - start + 1) * {STEP_PS}p",
                  "        let t_q = (late gt t_q) * late + (late le t_q) * t_q",
                  "      end"]
    lines += ["    end",
              "  end",
              "  let cycle = cycle + 1",
              "end",
              ""]
    return lines


def hazard_checks(cycles):
    """Wordlines and write selects that must stay closed, and the floor of
    the written bitline of bit 0."""
    last = index_of(edge_ns(len(cycles)))
    rows_per_part = WORDS_PER_PART // 2
    return [
        "* wordlines of the other parts, over the whole run",
        f"foreach row {ROW_LIST}",
        f"  if floor($row / {rows_per_part}) ne part_found",
        f"    let peak = vecmax(v(xm.wl$row)[first,{last}])",
        "    let wl_peak = (peak gt wl_peak) * peak + (peak le wl_peak) * wl_peak",
        "  end",
        "end",
        "",
        "* the part's own rows, write selects and written bitline, each cycle",
        "let bl_floor = -1e30",
        "let cycle = 0",
        "while cycle < length(kind)",
        "  let start = first + per_cycle * cycle",
        "  let stop = start + per_cycle",
        "  let selected = (kind[cycle] eq 0) * (-1)"
        f" + (kind[cycle] ne 0) * floor(word[cycle] / 2)",
        f"  foreach row {ROW_LIST}",
        f"    if (floor($row / {rows_per_part}) eq part_found)"
        f" * (($row - {rows_per_part} * part_found) ne selected)",
        "      let peak = vecmax(v(xm.wl$row)[start,stop])",
        "      let wl_peak = (peak gt wl_peak) * peak + (peak le wl_peak) * wl_peak",
        "    end",
        "  end",
        "  foreach column 0 1",
        "    if (kind[cycle] ne 1) + ((word[cycle] % 2) ne $column)",
        "      let peak = vecmax(v(xm.wsel$column)[start,stop])",
        "      let wsel_peak = (peak gt wsel_peak) * peak + (peak le wsel_peak) * wsel_peak",
        "    end",
        "    if (kind[cycle] eq 1) * ((word[cycle] % 2) eq $column)",
        "      if data[cycle] % 2",
        "        let floor_now = vecmin(v(xm.xbit0.xslice.blb$column)"
        f"[start,start + {index_of(PERIOD_NS / 2)}])",
        "      else",
        "        let floor_now = vecmin(v(xm.xbit0.xslice.bl$column)"
        f"[start,start + {index_of(PERIOD_NS / 2)}])",
        "      end",
        "      let bl_floor = (floor_now gt bl_floor) * floor_now"
        " + (floor_now le bl_floor) * bl_floor",
        "    end",
        "  end",
        "  let cycle = cycle + 1",
        "end",
        "",
    ]


def cell_checks(cycles, words):
    """Every cell of the part's words at the end of each cycle, against the
    contents that the sequence leaves. A write that also lands in a stale
    row shows here in the cycle that does it. Each word's nodes are listed
    for the four parts, eight bits a part."""
    contents = word_contents(cycles, words)
    lines = ["* cells of the part's words at the end of every cycle",
             "* table of each word's contents, one entry a cycle"]
    for word in range(WORDS_PER_PART):
        lines.append(compose(f"held{word}", [state[word] for state in contents]))
    lines += ["let cycle = 0",
              "while cycle < length(kind)",
              "  let stop = first + per_cycle * (cycle + 1) - before"]
    for word in range(WORDS_PER_PART):
        nodes = [cell_node(part * WORDS_PER_PART // 2 + word_row(word), word_column(word, bit))
                 for part in range(PARTS) for bit in range(BITS)]
        lines += ["  let entry = 0",
                  f"  foreach node {' '.join(nodes)}",
                  f"    if floor(entry / {BITS}) eq part_found",
                  f"      let want = floor(held{word}[cycle] / 2^(entry % {BITS})) % 2",
                  "      let wrong = want * (v($node)[stop] lt thr) + (1 - want) * (v($node)[stop] gt thr)",
                  "      let cell_errors = cell_errors + wrong",
                  "    end",
                  "    let entry = entry + 1",
                  "  end"]
    lines += ["  let cycle = cycle + 1",
              "end",
              ""]
    return lines


def sense_checks(cycles):
    """Split between bit 0's sense inputs as SAE rises in each read, taken
    on the simulator's own time points before linearize."""
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    return ["* split at SAE, bit 0, every read",
            f"meas tran sense_supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
            "let sense_thr = sense_supply / 2",
            "let sense_split = 1",
            compose("reads", reads),
            "let number = 0",
            "while number < length(reads)",
            f"  let read_from = {FIRST_EDGE_NS}n + {PERIOD_NS}n * reads[number]",
            "  meas tran t_sae when v(xm.sae)=sense_thr rise=1 td=$&read_from",
            "  meas tran sense_high find v(xm.xbit0.xslice.sbl) at=$&t_sae",
            "  meas tran sense_low find v(xm.xbit0.xslice.sblb) at=$&t_sae",
            "  let split_now = abs(sense_high - sense_low)",
            "  let sense_split = (split_now lt sense_split) * split_now"
            " + (split_now ge sense_split) * sense_split",
            "  let number = number + 1",
            "end",
            "let sense_split_mv = 1e3 * sense_split",
            "echo \"sense_split_min_mv = $&sense_split_mv\"",
            "unlet sense_supply sense_thr sense_split reads number read_from",
            "unlet t_sae sense_high sense_low split_now sense_split_mv",
            ""]


def echo(names):
    return [f"echo \"{printed} = $&{value}\"" for printed, value in names]


def control(lines):
    return ruled("Checks") + [".control"] + lines + [".endc", "", ".end", ""]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def macro_deck(screen_level=0):
    cycles = macro_cycles()
    check_sequence(cycles, part_words(), q_start=0)
    stop_ns = edge_ns(len(cycles))
    window = [index for index, cycle in enumerate(cycles) if cycle.label == "power"]
    power_from = edge_ns(window[0])
    power_to = edge_ns(window[-1] + 1)

    if screen_level:
        lines = ["figmar whole-macro bench with SCREEN high, one part of eight words", ""]
        lines += banner("macro_screen.sp", "whole macro on the early sense tap")
    else:
        lines = ["figmar whole-macro bench, 100 MHz, one part of eight words", ""]
        lines += banner("macro.sp", "whole macro, pattern, power and hazards")
    lines += sequence_comment(cycles, [
        "* Words within the part (add 8 * part for the address). Q starts at",
        "* 00, and every read flips every bit of Q except those named in the",
        "* last column. The code reads flip four bits each, the most that AA, CC",
        "* and F0 allow, and Q0 stays low through all three.", ""])
    lines += cell_map_comment()
    lines += body()
    lines += ["* The part number comes from the run's own .param part, which a",
              "* default here would override, so the deck defines none.",
              "Vpart partno 0 {part}", ""]
    lines += stimulus(cycles, fixed={"A4": "{vdd*floor(part/2)}",
                                     "A3": "{vdd*(part-2*floor(part/2))}"},
                      screen_level=screen_level)
    lines += presets(part_preset)
    wl = [f"v(xm.wl{row})" for row in range(ROWS)]
    bitlines = [f"v(xm.xbit0.xslice.{side}{column})" for side in ("bl", "blb") for column in (0, 1)]
    sense = ["v(xm.sae)", "v(xm.xbit0.xslice.sbl)", "v(xm.xbit0.xslice.sblb)"]
    cells = [f"v({cell_node(row, column)})" for row in range(ROWS) for column in range(COLUMNS)]
    lines += saves(["v(partno)"] + wl + ["v(xm.wsel0)", "v(xm.wsel1)"] + bitlines + sense
                   + ["i(VVDD)", "i(VVDDA)"] + cells)
    lines += options(stop_ns, **SETTINGS["macro_screen" if screen_level else "macro"])

    lines += control(
        ["run",
         ""]
        + sense_checks(cycles)
        + ["linearize",
         f"meas tran supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
         f"meas tran pwr_vdd avg i(VVDD) from={power_from}n to={power_to}n",
         f"meas tran pwr_vdda avg i(VVDDA) from={power_from}n to={power_to}n",
         "let power_uw = -1e6 * supply * (pwr_vdd + pwr_vdda)",
         "let thr = supply / 2",
         "let part_found = floor(v(partno)[0] + 0.5)",
         "let bit_errors = 0",
         "let cell_errors = 0",
         "let wl_peak = 0",
         "let wsel_peak = 0",
         ""]
        + cycle_table(cycles) + grid() + q_checks(timing=False)
        + cell_checks(cycles, part_words()) + hazard_checks(cycles)
        + ["* a corrupted cell counts as a bit error",
           "let q_errors = bit_errors",
           "let bit_errors = q_errors + cell_errors"]
        + echo([("bit_errors", "bit_errors"), ("q_errors", "q_errors"),
                ("cell_errors", "cell_errors"), ("power_uw", "power_uw"),
                ("wl_unselected_peak_v", "wl_peak"),
                ("wsel_peak_v", "wsel_peak"), ("bl_write_min_v", "bl_floor")]))
    return lines


def access_deck():
    cycles = access_cycles()
    check_sequence(cycles, {word: pattern_word(word) for word in range(ROWS * 2)}, q_start=0)
    stop_ns = edge_ns(len(cycles))
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    lines = ["figmar read access from the CLK edge, whole macro", ""]
    lines += banner("access.sp", "read access time from CLK")
    lines += sequence_comment(cycles, ["* Full word addresses. Every read flips every bit of Q.", ""])
    lines += body()
    lines += stimulus(cycles)
    lines += plain_presets()
    lines += saves()
    lines += options(stop_ns, **SETTINGS["access"])
    lines += control(
        ["run",
         f"meas tran supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
         "let thr = supply / 2",
         "let t_access = 0",
         "",
         "* Q crossings against the CLK rise of each read. Every read flips",
         "* every Q, so the n-th read is the n-th crossing.",
         compose("reads", reads),
         "let number = 0",
         "while number < length(reads)",
         f"  let clk_from = {FIRST_EDGE_NS - 1}n + {PERIOD_NS}n * reads[number]",
         "  meas tran clk_rise when v(CLK)=thr rise=1 td=$&clk_from",
         "  let crossing = number + 1",
         f"  foreach bit {BIT_LIST}",
         "    meas tran q_cross when v(Q$bit)=thr cross=$&crossing",
         "    let late = q_cross - clk_rise",
         "    let t_access = (late gt t_access) * late + (late le t_access) * t_access",
         "  end",
         "  let number = number + 1",
         "end",
         "",
         "let t_access_ns = 1e9 * t_access"]
        + echo([("t_access_ns", "t_access_ns")]))
    return lines


def leakage_deck():
    stop_ns = 120.0
    lines = ["figmar standby current, clock stopped, precharge on", ""]
    lines += banner("leakage.sp", "array and macro standby current")
    lines += body()
    lines += standby_stimulus()
    lines += plain_presets()
    lines += saves(["i(VVDD)", "i(VVDDA)", "v(xm.preb)", "v(xm.wl0)"])
    lines += options(stop_ns, **SETTINGS["leakage"])
    lines += control(
        ["run",
         "meas tran i_vdda avg i(VVDDA) from=80n to=120n",
         "meas tran i_vdd avg i(VVDD) from=80n to=120n",
         "let i_array_ua = -1e6 * i_vdda",
         "let i_total_ua = -1e6 * (i_vdda + i_vdd)"]
        + echo([("i_array_ua", "i_array_ua"), ("i_total_ua", "i_total_ua")]))
    return lines


def power_up_deck():
    cycles = power_up_cycles()
    check_sequence(cycles, {}, q_start=None)
    stop_ns = edge_ns(len(cycles))
    settled_ns = RAMP_NS + PERIOD_NS / 2

    lines = ["figmar power-up from zero volts, whole macro, no preset state", ""]
    lines += banner("power_up.sp", "whole macro from zero volts")
    lines += sequence_comment(cycles, [
        "* Full word addresses. The supplies ramp from 0 to vdd over the first",
        f"* {RAMP_NS:.0f} ns with CE low. Q is unknown until the first read, and every",
        "* later read flips every bit of Q.", ""])
    lines += body(f"PWL(0 0 {RAMP_NS:.1f}n {{vdd}})",
                  ["* All three ramp together, so no pin rises above the macro's supply."])
    lines += stimulus(cycles)
    lines += saves(["v(vdda)", "i(VVDD)", "i(VVDDA)"])
    lines += options(stop_ns, **SETTINGS["power_up"])

    lines += control(
        ["run",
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
        + cycle_table(cycles) + grid() + q_checks(timing=False)
        + echo([("bit_errors", "bit_errors")]))
    return lines


def first_changes(cycles):
    """For every input pin, the cycles of its first rise and first fall
    when every cycle before it sets the pin. Reads leave D unset and idle
    cycles leave A and D unset once the run has started."""
    changes = []
    for pin in INPUTS:
        value, started = 0, False
        found = {}
        for index, cycle in enumerate(cycles):
            started = started or cycle.kind != "idle"
            unset = (pin.startswith("D") and cycle.kind == "read") or \
                    (pin[0] in "AD" and cycle.kind == "idle" and started)
            if unset:
                break
            now = pin_levels(cycle)[pin]
            if now != value:
                found.setdefault("rise" if now else "fall", index)
            value = now
        changes += [(pin, way, index) for way, index in found.items()]
    return changes


def march_deck():
    cycles = march_cycles()
    check_sequence(cycles, {}, q_start=None)
    stop_ns = edge_ns(len(cycles))
    last_read = max(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    changes = first_changes(cycles)

    lines = [f"figmar march C- through d_cosim, words 0 to {MARCH_LAST}, checkerboard", ""]
    lines += banner("march.sp", "whole macro under the march C- controller")
    lines += sequence_comment(cycles, [
        f"* Words 0 to {MARCH_LAST} (rows 0 and 1) on the checkerboard background, as the",
        "* macro registers them at each CLK rise. The controller launches each",
        "* operation one rise earlier and compares Q one rise later.", ""],
        keeps=False)
    lines += body()
    lines += ruled("Stimulus") + clock()
    lines += controller_stimulus()
    lines += plain_presets()
    lines += saves([f"v({pin})" for pin in INPUTS] + [f"v(status_{name})" for name in STATUS]
                   + [f"v(xm.{register}_q)" for register in REGISTERS])
    lines += options(stop_ns, **SETTINGS["march"])

    lines += control(
        ["* XSPICE drops trtol from 7 to 1 when an A device is present. Set it",
         "* back, so the macro steps as in the other whole-macro decks.",
         f"set xtrtol={SETTINGS['march'].get('trtol', 7)}",
         "run",
         "",
         "* A run that stopped early passes nothing. linearize pads such a run",
         "* out to the stop time, so the last simulated time is kept before it.",
         "let simulated = time[length(time) - 1]",
         "set simulated_to = \"$&simulated\"",
         "linearize",
         f"let complete = $simulated_to ge {stop_ns - SAMPLE_BEFORE_NS:.1f}n",
         "",
         f"meas tran supply find v(vdd) at={FIRST_EDGE_NS / 2}n",
         "let thr = supply / 2",
         "let bit_errors = 0",
         "let pin_errors = 0",
         "let reg_errors = 0",
         ""]
        + cycle_table(cycles) + grid()
        + ["if complete"]
        + ["  " + line if line else "" for line in q_checks(timing=False)
           + pin_checks() + register_checks() + launch_checks(changes)
           + status_checks(last_read)]
        + ["else",
           "  let march_pass = 0",
           "  let t_launch_ns = 0",
           "  let done_end = 0",
           "  let fail_seen = 0",
           "  let fail_address = -1",
           "end",
           ""]
        + echo([("march_pass", "march_pass"), ("bit_errors", "bit_errors"),
                ("pin_errors", "pin_errors"), ("reg_errors", "reg_errors"),
                ("t_launch_ns", "t_launch_ns"), ("done_seen", "done_end"),
                ("fail_seen", "fail_seen"), ("fail_addr", "fail_address")]))
    return lines


def input_checks(title, count, node, sample):
    """Inputs against the table: CE and WE every cycle, A in every access
    and D in every write. node maps a pin to its net."""
    address = " ".join(node(f"A{bit}") for bit in range(5))
    data = " ".join(node(f"D{bit}") for bit in range(BITS))
    return [
        title,
        "let cycle = 0",
        "while cycle < length(kind)",
        f"  let sample = first + per_cycle * cycle {sample}",
        f"  let {count} = {count} + ((v({node('CE')})[sample] gt thr) ne (kind[cycle] ne 0))",
        f"  let {count} = {count} + ((v({node('WE')})[sample] gt thr) ne (kind[cycle] eq 1))",
        "  let bit = 0",
        f"  foreach net {address}",
        "    let want = floor(word[cycle] / 2^bit) % 2",
        f"    let {count} = {count} + (kind[cycle] ne 0) * ((v($net)[sample] gt thr) ne want)",
        "    let bit = bit + 1",
        "  end",
        "  let bit = 0",
        f"  foreach net {data}",
        "    let want = floor(data[cycle] / 2^bit) % 2",
        f"    let {count} = {count} + (kind[cycle] eq 1) * ((v($net)[sample] gt thr) ne want)",
        "    let bit = bit + 1",
        "  end",
        "  let cycle = cycle + 1",
        "end",
        "",
    ]


def pin_checks():
    return input_checks("* pins just before each CLK rise", "pin_errors",
                        lambda pin: pin, "- before")


def register_checks():
    return input_checks(
        "* registers 2 ns after each CLK rise, which a hold failure at the pins "
        "upsets", "reg_errors", lambda pin: f"xm.{pin.lower()}_q",
        f"+ {index_of(REGISTER_AFTER_NS)}")


def launch_checks(changes):
    """Delay from the CLK rise at the pin to the first change of each input,
    which the macro's hold time must stay below."""
    lines = ["* launch delay, CLK rise to the first rise and fall of each input",
             "* The search starts after reset, because the bridges drive mid-rail",
             "* until the controller has been reset.",
             "meas tran clk_first when v(CLK)=thr rise=1",
             "let t_launch = 1",
             "let entry = 0",
             compose("launch", [index - 1 for way in ("rise", "fall")
                                for _, kind, index in changes if kind == way])]
    for way in ("rise", "fall"):
        pins = [pin for pin, kind, _ in changes if kind == way]
        lines += [f"foreach pin {' '.join(pins)}",
                  f"  meas tran t_change when v($pin)=thr {way}=1 td={FIRST_EDGE_NS - PERIOD_NS / 2}n",
                  f"  let late = t_change - clk_first - {PERIOD_NS}n * launch[entry]",
                  "  let t_launch = (late lt t_launch) * late + (late ge t_launch) * t_launch",
                  "  let entry = entry + 1",
                  "end"]
    lines += ["let t_launch_ns = 1e9 * t_launch", ""]
    return lines


def status_checks(last_read):
    """done low until the last Q is compared and high at the end, fail low
    throughout."""
    done_by = index_of(edge_ns(last_read + 1) - SAMPLE_BEFORE_NS)
    end = f"length(time) - 1"
    return [
        "* controller status, through its own bridges",
        f"let done_early = vecmax(v(status_done)[first,{done_by}]) gt thr",
        f"let done_end = v(status_done)[{end}] gt thr",
        f"let fail_seen = vecmax(v(status_fail)[first,{end}]) gt thr",
        "let fail_address = 0",
        "foreach bit 4 3 2 1 0",
        f"  let fail_address = 2 * fail_address + (v(status_fail_a$bit)[{end}] gt thr)",
        "end",
        "let march_pass = done_end * (1 - done_early) * (1 - fail_seen)"
        " * (bit_errors eq 0) * (pin_errors eq 0) * (reg_errors eq 0)",
        "",
    ]


# ----------------------------------------------------------------------------
# Pin timing
# ----------------------------------------------------------------------------

# Source offsets of the sweep against the CLK source. The pins see them
# shifted by the difference of the kit buffers, which the check measures.
PIN_OFFSETS_PS = list(range(-450, 151, 25))
PIN_NOTE = [
    "* The macro decks' settings. Against a reference run at ff with gear,",
    "* reltol=1e-5 and a 100 ps cap (2,238 s of CPU), setup and hold moved by",
    "* at most 0.3 ps and the Q times by at most 10 ps.",
]
SETTINGS["pin_timing"] = dict(note=PIN_NOTE)


def pin_cycles():
    """Reads that flip every Q, then one sweep cycle per offset."""
    cycles = [Cycle("idle", label="settle")]
    for word in (1, 0, 1, 0):
        cycles.append(Cycle("read", word, expect=pattern_word(word), label="Q timing"))
    return cycles


def pin_stimulus(reads, offsets_ps):
    """The read cycles' levels half a cycle ahead, then every input toggles
    once near each CLK rise of the sweep. Even pins of the list start low
    and odd ones high, so every offset sees both edges."""
    first = len(reads)
    lines = ruled("Stimulus") + clock()
    lines += ["* inputs, the reads set half a cycle ahead, then the sweep",
              "* Each input moves once a cycle at the offset of the table, starting",
              "* from the CLK source's own edge, so that both cross half supply 50 ps",
              "* later at the sources."]
    for index, pin in enumerate(INPUTS):
        steps = []
        for number, cycle in enumerate(reads):
            when = 0.0 if number == 0 else edge_ns(number) - PERIOD_NS / 2
            steps.append((when, level(pin_levels(cycle)[pin])))
        value = index % 2
        steps.append((edge_ns(first) - PERIOD_NS / 2, level(value)))
        for number, offset in enumerate(offsets_ps):
            value ^= 1
            steps.append((edge_ns(first + number) + offset / 1000, level(value)))
        lines.append(f"V{pin} {pin.lower()}s 0 PWL({pwl(steps)})")
    return lines + screen()


def pin_deck():
    reads = pin_cycles()
    check_sequence(reads, {word: pattern_word(word) for word in range(ROWS * 2)}, q_start=0)
    offsets = PIN_OFFSETS_PS
    first = len(reads)
    stop_ns = edge_ns(first + len(offsets)) + PERIOD_NS / 2
    lines = ["figmar setup and hold at the pins, and Q from CLK, whole macro", ""]
    lines += banner("pin_timing.sp", "setup, hold and Q timing at the pins")
    table = ["* Full word addresses. Every read flips every bit of Q, then every",
             "* input moves once near each CLK rise of the sweep, at the offsets",
             "* below from the CLK source (ps):"]
    for start in range(0, len(offsets), 10):
        numbers = " ".join(f"{offset:5d}" for offset in offsets[start:start + 10])
        table.append(f"*   cycles {first + start:2d} on  {numbers}")
    lines += sequence_comment(reads, table + [""])
    lines += body()
    lines += pin_stimulus(reads, offsets)
    lines += plain_presets()
    names = ["v(xm.clkd)"] + [f"v({pin})" for pin in INPUTS] + \
            [f"v(xm.{register}_q)" for register in REGISTERS]
    lines += saves(names)
    lines += options(stop_ns, **SETTINGS["pin_timing"])
    waves = ["v(CLK)"] + names + [f"v(Q{bit})" for bit in range(BITS)]
    lines += control(
        ["run",
         "set wr_singlescale",
         "set wr_vecnames",
         "* benches/pin_timing.py reads the waves and prints the figures",
         f"wrdata pin_timing.txt {' '.join(waves)}"])
    return lines


DECKS = {
    "macro": lambda: macro_deck(),
    "macro_screen": lambda: macro_deck(screen_level=1),
    "access": access_deck,
    "leakage": leakage_deck,
    "power_up": lambda: power_up_deck(),
    "march": lambda: march_deck(),
    "pin_timing": pin_deck,
}


def main():
    (ROOT / "benches" / BODY).write_text("\n".join(body_file()))
    (ROOT / "benches" / PRESET).write_text("\n".join(preset_file()))
    for name, build in DECKS.items():
        (ROOT / "benches" / f"{name}.sp").write_text("\n".join(build()))


if __name__ == "__main__":
    main()
