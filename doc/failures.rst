.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
figmar design failures
=======================

Each failure met while the design was built is listed with its cause and
fix, in the order in which it was met.

1. Duplicate device names in ctrl
=================================

The first whole-macro deck stopped with "device already exists" on
``xm.xctrl.xns0b``. The 3-stack of the S0 select and the S0B inverter both
used the names ``XNS0B`` and ``XPS0B`` (and ``XNS1B``, ``XPS1B`` for S1).
The inverter devices were renamed ``XNS0N``, ``XPS0N``, ``XNS1N`` and
``XPS1N``.

2. Whole-macro operating point does not converge
================================================

With every cell and latch preset by ``.ic``, the operating point of the
whole macro fell through dynamic gmin stepping into true gmin stepping and
had not finished after five minutes at tt. The decks now start the
transient from the presets with ``uic``. The first cycle of every deck has
CE low, so the registers, the precharge and the sense amplifiers settle for
one clock period before the first access.

3. Register outputs merged with their pins
==========================================

The first whole-macro power figure was twice the specification's limit,
and the VDD current held at about 2 mA through the low phase after a
write of FF. The top level named each register output after its pin in
lower case (pin ``WE``, output ``we``). ngspice folds case, so every
register drove its own input pin against the bench's kit buffer, and the
macro ran with no input registers at all. The outputs are now ``we_q`` and
``we_qb`` and the like. tools/levels.py now stops with an error when two
spellings of one net differ only in case, and tests/test_levels.py holds
that check to the original naming.

4. Deck defaults override the run's parameters
==============================================

The macro decks carried ``.param part=0 screen=0`` as defaults. In ngspice
the last definition of a parameter wins, and the deck's line comes after
the run's own, so every part simulated part 0 and the SCREEN run ran on the
normal tap. The decks now define neither. The SCREEN run has a deck of its
own (benches/macro_screen.sp) with the pin tied high.

5. Measures lost after linearize
================================

The macro deck's control script measured the supply and the power window,
then called ``linearize``. That makes a new plot, in which the measured
scalars do not exist, so every read check failed and ``bit_errors`` stayed
at its starting zero. The deck now linearizes first and measures on the
linearized plot.

6. Timestep too small in the clock buffer
=========================================

With gear integration, KLU and a 200 ps step cap, a macro run at tt and
1.2 V stopped at 71.9 ns with "timestep too small" on ``xm.xctrl.ck1``, the
first inverter of the clock buffer. Trapezoidal integration with KLU ran
that deck to its end, but stopped on the same node at 34.2 ns in a run at
0.95 V and 0 C (tt models), in a quiet stretch of the clock's high phase.
The first 40 ns of that run then passed with four settings: trapezoidal
with a 100 ps cap (80 s), gear with KLU and rshunt (93 s), trapezoidal with
rshunt (70 s) and gear without KLU (101 s). The decks use trapezoidal
integration, KLU and a 100 ps cap, which adds no element to the circuit.
Since the sense latch fires in reads only, every macro deck, the 0.95 V
parts included, runs to its end with a 1 ns cap, and the decks use that.

7. Wordline peak from the start of the transient
================================================

The first part 3 run at tt gave ``wl_unselected_peak_v`` of 0.128 V,
against the project's limit of 0.1 V. Every wordline showed the same peak
at time zero, where the transient starts from the presets with ``uic`` and
the decoder has not yet pulled the driver inputs high. After the first
clock edge no unselected wordline rose above 6 mV (0.95 V run). The check
now starts at the first CLK rise, as the row is written.

8. Mux opened after the wordline
================================

With the sense chain shortened to fire about 0.2 ns after the wordline, the
split at the sense inputs at ss, 0 C was only 91 mV while the bitlines had
split by 255 mV. S0B, which opens the mux's PMOS, was driven by an inverter
from S0 and loaded by sixteen PMOS gates, so it fell 150 ps after the
wordline had risen, and until then both sense nodes floated at their
precharged level. The select NAND and the S0 and S0B drivers were resized
(S0B now 3 um and 6 um on four fingers), so S0B falls with the wordline. The
split at the sense inputs rose to 155 mV. The remaining difference is the RC
lag of the mux into the sense nodes while the bitline ramps.

9. Offset from the sense equaliser
==================================

The sense precharge was first made to wait for SAE with an equaliser stack
of one device on PREB and one on SAE. Its PREB device sat on the SBL side
only, so the rising PREB coupled 9 mV more into SBL than into SBLB, and a
read of 0 gave a 30% larger split than a read of 1. The equaliser was
removed; both precharge devices pass one header device on SAE, and the two
sense nodes now start equal to within 0.01 mV.

10. Output latch waited for QEN
===============================

After the first output inverters were sped up, SAE to Q at ss, 0 C was still
0.49 ns. QEN rose 180 ps after SAE and the latch's local enable phase 250 ps
after it, so the resolved sense output waited for the enable. QEN now opens
with the read clock, ahead of SAE. This is safe because the latch moves only
on a falling sense output, and both outputs stay high until the amplifier
has resolved. SAE to Q fell to 0.38 ns.

11. Slow first output inverter
==============================

The senseamp's first output inverters had a 0.15 um PMOS to set a low
switching point. Their output rose 150 ps after SAE at ss. The dip of the
winning node at the tail's turn-on was measured at about 0.15 V, so the PMOS
was widened to 0.6 um (switching point near 0.45 V), which still leaves that
dip well clear.

12. Layout generator and script traps
=====================================

The slice layout met these while it was first drawn:

- Magic's MOS generator draws at the edit cell's origin, so devices piled up
  on each other. Each size now goes into a cell of its own, placed with
  ``getcell``.
- ``load`` picked up stale ``.mag`` files of an earlier run and drew over
  them. The script never saves ``.mag`` files and writes only GDS.
- Creating a device cell switched the edit cell, so later wires and port
  labels landed inside a device cell (M3.d errors, and LVS reported a port
  without a label). Every device cell is now made before the top cell is
  loaded.
- With a bottom gate contact the generator does not centre source and drain
  contacts on the device origin (160 M1.b errors). Their positions are now
  read back from the drawn cell.
- Minimum-area and spacing rules that Magic's own checks passed or flagged
  late: pSD.j (tie to n-FET, cell widened to 4.20 um), M2.d (wordline via
  pad, extended to 0.72 um), Act.d (n-well tie, widened to 0.41 um) and
  pSD.k (KLayout only, substrate tie made 0.66 um tall).
- The first planted layout fault moved a cell by 0.2 um, which pushed
  diffusion under a neighbour's gate, and Magic's extraction had not ended
  after 3 minutes, so the fault counted as not caught. A 0.02 um step opens
  the bitlines without new devices and LVS reports it in seconds.

13. Lumped bitline short of fringe capacitance
==============================================

With the lumped devices on fifteen fingers, the lumped bitline carried
0.392 fF less than the fifteen cells (of 2.19 fF), because the kit divides
the outer gate-to-drain fringe by ng. At ff the split error was 2.69% and the
droop error 11.5%, so lumped_leakage failed. The missing fringe is added from
each bitline to the lumped wordline, after which an AC run of the two
bitlines agrees exactly.

14. Wordline load counted twice
===============================

The first split run on the drawn cells gave 44.7 mV at ss, 0 C, where the
same circuit with schematic cells gave 106 mV, and split_ratio fell to 1.8.
The read path loaded each wordline with eight slices' extracted wire
(31.7 fF), while the sixteen bitcells on it were now the drawn cell, whose
own extraction already carries 1.85 fF of that wire each. The wordline rose
about 50 ps later and slower. The read path now adds only the 2.0 fF that
the cells do not carry.

15. PREB coupled into one bitline of each pair
==============================================

Against the extracted slice, the lumped column's split at SAE was 11% below
the drawn column's at tt (lumped_vs_full failed). Before the wordline rose,
the drawn column's BLB already sat 23 to 30 mV above its BL. The PREB riser
on Metal2 at the column boundary ran beside blb0 and bl1 for about 4 um
(0.53 fF against 0.15 fF on bl0), so the rising PREB lifted one bitline of
each pair: an offset in favour of one data value in column 0 and of the
other in column 1. SAE, S0B and the sense tail were also coupled unequally
to sbl and sblb (up to 0.09 fF). The routing was redrawn symmetric about
each pair.

16. Lumped leakage droop off by more than 5%
============================================

``lumped_leakage`` compares the droop of the high bitline of the lumped
column with the drawn column's, with every wordline low and the precharge
off for 20 ns, at ff and ss, 100 C. It is missed after three attempts and
stays on ``signoff/pending``:

1. Droop after a read, in the column bench: 7.0% at ff and 30% at ss
   against the extracted slice, where the schematic slice had given 0.17%
   and 0.36%.
2. A droop bench of its own (``benches/droop.sp``) from a precharged start,
   with the drawn slice's PREB-to-bitline coupling added to the lumped
   column: 20.1% at ff and 54.2% at ss.
3. The same bench without the added coupling: 5.8% at ff and 22.0% at ss;
   with the lumped access drains set to the drawn column's totals, 6.2% at
   ff and 22.7% at ss (``signoff sim signoff/figmar.toml droop`` at ff and
   ss, 100 C, on the extracted slice).

Cause, not found. At ss, 100 C the bitline droops only about 0.2 mV in
20 ns, and most of that is the off precharge device discharging the 38 to
50 mV lift that PREB's rising edge couples onto the bitline. The lift was
first taken for the cause, but the crossings run (doc/crossings.rst) shows
the two columns' lifts within 1.5 mV of each other while their droops differ
by 23 to 38% at ss, 100 C and by 1.7 to 6.5 times at sf, so the gap lies in
the leakage paths rather than in the lift. Left open until the rest of the
specification is built.

17. Settings reference on the slice's schematic
===============================================

The macro decks' settings were chosen against a reference run of part 0 at
tt with gear and reltol=1e-5 (140.52 uW). That run and the cheaper runs
beside it held the slice's schematic, which carries no wire because the
drawn layout replaces it, so each bitline lacked about 10 fF and the power
was 23% below the 182.3 uW that the whole sign-off run then gave on the
extracted slice. The reference was run again on the extracted slice (gear,
reltol=1e-5, 100 ps cap): 181.99 uW, t_q 1.36 ns, 0 bit errors, 3,230 s of
CPU. The decks' settings gave 182.29 uW (0.17% above), t_q 1.38 ns (one
20 ps output step) and 0 bit errors, so they stand, and the decks now quote
the new reference.

18. Read bitlines swing almost to ground at tt
==============================================

The whole sign-off run gave 182.3 uW at tt against the plan's 150 uW budget
(the 300 uW limit is met), with 35.5 uW of it drawn from VDDA. A rerun of
the same deck (macro part 0 at tt, extracted slice) with more nodes saved
showed each read cycle drawing 276 to 281 fC from VDDA, and 309 to 318 fC
each write cycle. In a read, bit 0's selected bitline fell from 1.17 V to
0.14 V in the 0.25 ns around SAE and reached ground before the wordline
fell. Column 1's bitline fell alike although the read selected column 0,
which points at the cells themselves discharging the bitlines within about
0.5 ns at tt (column 1's select was not saved). The
split command reports 157 mV between the sense inputs at SAE at tt, but the
macro's sense inputs were not saved, so the two benches have not yet been
compared at the same node. Not fixed: the cause of the fast discharge in
the macro, and a wordline that falls earlier at the fast corners, are left
open on ``signoff/pending`` (``power_budget``).

19. Register hold time at the pins above zero
=============================================

A register-level run (the 15 input registers, ctrl and rowdec, inputs
driven by kit buffers and moved across the CLK rise in 25 ps steps) showed
an input taken as the new value when it changed up to 57 to 81 ps after
the CLK pin at ff, 1.32 V, 100 C, and up to about 206 ps after at ss,
1.08 V, 0 C. The master closes three inverters after the CLK pin (ctrl's
ck1 and CLKI, then the register's own ckb), while D reached it through one
inverter, so a controller that launches on the same edge could be caught
by its own new address. The input path now runs through three inverters,
the middle one long (n 0.15/2.0 um, p 0.15/0.38 um), sized by repeating the
register-level run for each trial at ff and ss (reltol=1e-4). Trials with a
shorter n (1.5 um) kept only 0.09 to 0.14 ns of hold margin on the falling
edge at ff, and a longer p (0.45 um) pushed the setup at ss to 0.28 to
0.33 ns on the rising edge. With the final sizes the same run gave the new
value only for changes at least 0.17 to 0.22 ns ahead of CLK at ff (hold
about -0.17 ns at the pins) and a setup of 0.24 to 0.29 ns at ss. The
whole-macro pin-timing bench measures the figures that the datasheet
gives. The macro bench drew 185.6 uW at tt in the sign-off run after the
change against 182.3 uW before it (1.8 % more). The extra current was not
broken down, and the slow stage's long input edges are the likely cause.

20. Same-edge controller caught by the register hold at ss
==========================================================

The march deck at ss, with the registers as they were before entry 19,
gave 56 register errors and 80 bit errors. The controller launches on the
CLK rise that the macro samples, so WE reached its pin 177 to 187 ps after
CLK and the register's input node 213 to 227 ps after it, while the master
closed only at 275 to 300 ps (ckb) and 341 to 362 ps (ckp). The registers
took the next cycle's values. With the input path of entry 19 the deck
passed at tt and ss.

21. XSPICE lowers the transient tolerance
=========================================

The first march runs cost 1.8 times the CPU of a macro run of the same
length. Any XSPICE device drops ngspice's trtol from 7 to 1 for the whole
circuit. The march deck sets ``xtrtol=7`` before the run, and a reference
run (gear, reltol=1e-5, 100 ps cap, trtol=1) gave the same pass, bit
errors, pin errors and a launch delay within 5 ps at tt.

22. d_cosim bit order and silent failures
=========================================

A four-bit smoke test showed that d_cosim takes a vector's bits from the
top bit down (the first node is ``in[N-1]``), so the cosimulated wrapper's
concatenations follow the deck's node order. A missing .vvp or a library
that does not load only prints a warning, and ngspice exits with 0. The
sign-off command refuses a missing .vvp, and a library that does not load
leaves done low, so the deck prints 0. ``linearize`` pads a run that
stopped early out to its stop time, so the deck takes the last simulated
time before it linearizes and passes no run that stopped early.

23. Model package hidden by its bench
=====================================

Running benches/model.py as a script put benches/ first on the module
path, so ``import model`` found the bench itself. The bench removes its own
folder from the path and loads split.py from its file. The model's
threshold search also assumed the sign of the device law near the lowest
supply, and now bisects on a sign change in either direction.

24. Model split at the latch
============================

The first split equation (read current times the time from wordline to
SAE over the bitline capacitance) gave 293 mV where the read path showed
160 mV at the latch, because the sense nodes lag the bitline through the
mux. The model takes the mux time constant from an AC point at 1 GHz
(43 ps at tt) and subtracts it, which gives 211 mV. The rest of the gap is
left, because access follows the split only through a log term.

25. Controller sources and Icarus 13
====================================

``checker`` is a keyword of SystemVerilog from the 2009 standard on, so
Icarus stopped at the controller's port list under ``-g2012``. The
controller and its wrapper are compiled inside ``begin_keywords
"1800-2005"``. Locals named ``before``, ``within`` and ``edge`` in the bench
were renamed for the same reason. Icarus 13 also rejects assignment to an
array slice and ``automatic`` declarations inside procedural blocks, and
only warns ("sorry") on constant bit-selects in always_comb, so the bench
script fails on any "sorry" from the compile. A reset asserted at time 0
could come before the registers waited on the edge, so the reset test
drops rst_n at 1 ns.

26. No per-corner slack in the stock flow's reports
===================================================

The stock flow's report gives only the worst setup over all corners, and
OpenROAD 26Q2 has no ``worst_slack_corner``. The flow's final report hook
calls ``sta::worst_slack -corner NAME -max`` and ``-min`` for each corner
and writes them to a report of its own, which flow/flow.py reads.

27. March run at ff stops at 70 ns
==================================

With the input path of entry 19, the march deck at ff stopped at 70 ns
(a CLK rise) on "timestep too small" with the macro decks' 1 ns step cap,
while tt and ss ran through. The same run from the same folder went past
70 ns with gear integration, with trtol=1 and with a 100 ps step cap, of
which the cap ran fastest. The march deck now caps the step at 100 ps,
the cap of its reference run. The cause of the stop was not found.

28. Pin-timing measurement on its first waves
=============================================

The first read of the pin-timing waves stopped twice. ngspice keeps the
case of the deck's names in the wrdata header (``v(CLK)``), so the vector
lookup now folds case. CLKD rises only in access cycles, so sweep cycles
with CE low had no CLKD to hold the registers to. Every cycle is now held
to the earliest CLKD of the run. Both were mended before the sign-off
run, and the tests build their waves with a CLKD in every cycle, so the
second case is covered by the pin-timing run itself.

29. Looser charge tolerance moves the sense timing
==================================================

A looser charge tolerance was tried on part 0 of the macro bench, against
the same part with the landed settings (trapezoidal, reltol=1e-4, the
default chgtol of 1e-14). With chgtol=1e-13 the run was about 45% cheaper,
but the least split between the sense inputs at SAE moved from 129.5 to
157.7 mV at ss, 1.08 V and from 107.7 to 163.4 mV at 0.95 V. With
chgtol=3e-14 it moved 2.3% at ss and 2.4% at tt, but 10.6% at ff (202.8
against 224.3 mV), because SAE came 16 ps later in every read. With
chgtol=2e-14 the ff run stopped at 120 ns on "timestep too small" at
xm.xctrl.ck1. A 200 ps step cap cost 7% more iterations than the 1 ns cap
over the first 13 cycles at ss, and abstol=1e-10 with vntol=1e-5 saved
nothing. The whole-macro decks therefore keep the default chgtol, and the
CPU came out of the sequence and the other benches instead.

30. Access settings against their own reference
===============================================

The access deck used the macro decks' settings, which had been checked
against a reference of the macro bench at tt only. Against its own
reference at ss (gear, reltol=1e-5, 100 ps cap), the access came out
7.8 ps long at 0 C and 11.8 ps long at 100 C, beyond the 10 ps kept for a
timing row. Gear with reltol=1e-4 was worse (16 and 20 ps). Trapezoidal
integration with reltol=1e-5 is within 3.1 ps at both temperatures, at
about twice the CPU of an access run (374 s).

31. Macro part 2 at ff stops at 70 ns
=====================================

In the whole CI run of fa56446, part 2 of the macro bench at ff stopped
on "timestep too small" at the CLK rise at 70 ns (node xm.xctrl.ck1), with
the 1 ns step cap that the other 15 parts ran through. It is the stop of
entry 27, met by the march deck at the same corner. The same deck from
the same folder ran past 70 ns with a 300 ps or a 100 ps cap. The macro
decks now cap the step at 100 ps, as the march deck does, because that
cap has run every march corner as well. It costs about 18% more CPU than
the 300 ps cap over the first 90 ns. With it, parts 0 to 3 at ff ran
through with 0 bit errors, the least split at SAE 203.2 to 205.0 mV
against 199.8 mV with reltol=1e-5, and about 1,040 s of CPU a part, and
macro_screen at ff also ran through (build/exp, outside CI).

32. Offset flip point taken from the output latch
=================================================

The offset search judged each trial by SO - SOB at the end of the run.
Near the flip point both outputs were still high at 0.9 ns at ss, 0 C, so
the sign came from their overshoot, which put some flip points 1.5 mV off
and the offset sigma about 2% high. The search now judges SBL - SBLB,
which the latch holds from early in its regeneration. The offset sigma at
ss, 0 C moved from 9.81 to 9.59 mV and split_ratio from 8.90 to 9.10.

33. Operating point of the model's bitline deck
===============================================

With nodesets on the cells alone, the operating point of the model's
bitline deck needed dynamic gmin stepping, which dropped the nodesets and
left the cell under evaluation and the output latch at their metastable
points. Every node of the deck now has its idle level as a nodeset. In
the CI run of fa56446 no deck of the split command and none of the
model's read-path, bitline and sense runs stepped gmin. Four of the
model's write-margin runs at ss (wm.sp) still did, which cost little.

34. CI time script printed no CPU
=================================

The first .ci/run that printed its times gave "CI CPU time: 0 s" after
101 min of wall time, because ``times`` ran in a pipe, whose subshell has
no children of its own. The script now writes ``times`` to a file from
the shell itself and reads it back.
