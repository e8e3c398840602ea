.. ---------------------------------------------------------------------------
.. crossings.rst    block benches at the supply and temperature crossings
.. ---------------------------------------------------------------------------

==================
figmar crossings
==================

1. Run
======

CI holds each row at its own corners. ``make crossings`` runs the block
benches once more, outside CI, at every process of the kit (ss, ff, sf, fs)
with the supply at both ends of its range (1.08 V and 1.32 V) and the
temperature at both ends (0 C and 100 C). These 16 points hold every crossing
that the plan names. The benches are rsnm and wm (cell margins, 100 samples a
point), split (30 draws of the read path and 50 offset draws a point),
leakage (whole macro), column and droop (lumped against drawn column). rsnm
and wm then run again with a second seed set.

The figures below come from one run of ``make crossings`` on eight cores
(55 min 52 s of wall time, 435 min of CPU time), with logs in
``build/crossings/main`` and ``build/crossings/seed2``. Every bench that
holds the bitcell or the slice ran on its Magic extraction (capacitance only)
and the rest on the schematic. The command's own tables label every value
"schematic", but the netlist of the slice in the same run folder is the
extracted one (its first line reads "slice, extracted by Magic").

2. Findings
===========

Every row is met at every crossing except ``lumped_leakage``, which is
already on ``signoff/pending`` after three recorded attempts
(doc/failures.rst, 16). No block stopped working at any point, so no new
project row was needed.

* The split ratio is lowest at ss, 1.08 V, 0 C (8.92), which is the locked ss
  corner, and stays between 8.9 and 12.3 at 1.08 V. At 1.32 V it rises to
  12.9 to 15.3, because the bitline moves faster than the chain speeds up.
* The screen guard depends only on the process, because the command takes
  it at fixed points of its own. It is 0.82 to 0.88, highest at fs, and the
  screen margin is 8.98 to 11.26.
* The lumped column's split is within 1.65% of the drawn column's at every
  point.
* The array's standby current is highest at ff, 1.32 V, 100 C (0.638 uA
  against 1 uA). The whole macro draws 2.41 uA there, most of it in the
  periphery, which no row limits.
* The read noise margin is lowest at ff, 1.08 V, 100 C: 88.3 mV in the first
  seed set and 84.4 mV in the second. The Q-high lobe gave 92.4 mV and
  76.6 mV in the two sets, so the mean less 3 sigma of 100 samples moves by
  up to 16 mV between seed sets. The write margin is at least 255.6 mV.
* The droop comparison fails at 11 of 16 points, and at each of them the
  lumped column droops more than the drawn one. At ss, 0 C the drawn
  column's high bitline droops by 1 to 3 uV in 20 ns, below the deck's own
  tolerance of about 10 uV, so those two percentages carry no information.
  Elsewhere the lumped column droops 1.2 to 1.4 times as much at ss, 100 C,
  1.4 to 1.7 times at ff, 0 C and 1.7 to 6.5 times at sf. The lifts that
  PREB couples onto the two bitlines stay within 1.5 mV of each other, so
  the difference lies in the leakage paths, and it is not explained yet. At
  fs every point is within 5%, and at ff, 100 C the error is 3.9% at 1.08 V
  and 6.2% at 1.32 V.

3. Tables
=========

The tables are typed out from the run's logs by ``tools/crossings_table.py``
at the end of ``make crossings``.

.. include:: crossings_tables.rst
