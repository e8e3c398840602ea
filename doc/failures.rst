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

7. Wordline peak from the start of the transient
================================================

The first part 3 run at tt gave ``wl_unselected_peak_v`` of 0.128 V,
against the project's limit of 0.1 V. Every wordline showed the same peak
at time zero, where the transient starts from the presets with ``uic`` and
the decoder has not yet pulled the driver inputs high. After the first
clock edge no unselected wordline rose above 6 mV (0.95 V run). The check
now starts at the first CLK rise, as the row is written.
