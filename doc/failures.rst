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
