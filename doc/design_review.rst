.. ---------------------------------------------------------------------------
.. design_review.rst    review findings of the figmar plan
.. ---------------------------------------------------------------------------

=========================
figmar design review
=========================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in
it, each working concrete cases through it. Every finding that held is listed
below with the case that fails, its severity, the fix that the design carries
and the run that shows the fix. Rows marked open are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wordline enable and write select opened on the raw clock edge, while
       the registers still held the previous cycle's address, data and WE.
       A write to word 2 followed by a read of word 0 with opposite data
       drags the new read's bitline down through the stale write select, and
       the old row fires for about 0.3 ns on a row change.
     - breaks function
     - ``ctrl`` makes CLKD, the register clock delayed past a replica of
       register clock-to-Q and one predecode gate plus a gate of margin.
       PREB rise, WLEN, WSEL and the sense chain all start from CLKD.
     - ``macro`` bench, every part and corner: the hazard pairs, with
       ``wl_unselected_peak_v`` and ``wsel_peak_v`` held below 0.1 V by the
       project rows ``hazard_wordline`` and ``hazard_wsel``.
   * - R2
     - A split bench with its own wordline and SAE sources cannot see whether
       the delay chain tracks the bitline, never drives SCREEN, and without
       a mismatch section draws identical sense amplifiers, so the offset
       sigma reads zero.
     - false pass
     - The split and column benches run the real read path (``ctrl``,
       ``dff``, ``saechain``, a ``rowdec`` gate and ``wldrv`` with a full
       row of load). Both taps are printed. The offset sigma comes from at
       least 50 seeded draws with the corner's mismatch section, and the
       bench fails if the draws do not spread.
     - ``split`` bench at tt, ss and ff, 0 C and 100 C (``split_ratio``);
       ``split_ratio_screen`` printed. The planted fault ``fault_chain``
       (SCREEN select inverted) fails ``screen_lead`` on the ``saechain``
       bench (section 7, G3).
   * - R3
     - The sense amplifier's own precharge stayed on while SAE was low, so it
       fed the bitlines through the mux, clamped the split below 6 sigma at
       ss and held the written bitline above ground.
     - blocks ``split_ratio``
     - The sense amplifier's precharge is gated by PREB and is on only in
       the precharge phase.
     - ``split`` bench; ``macro`` prints ``bl_write_min_v``.
   * - R4
     - A checkerboard by word address lays stripes in the interleaved array,
       so no cell is read against opposite data in its own column.
     - weak coverage
     - The pattern is physical: the cell at row r, column c holds
       (r + c) mod 2, so the words run 00, FF, FF, 00.
     - ``macro`` bench presets and writes the physical pattern (the deck's
       generator maps every word to its cells).
   * - R5
     - Without SAE, ``ctrl`` could only time mux release, wordline fall and
       QEN from the clock, so with SCREEN high the latch fires against the
       bitlines and QEN may catch an unresolved output.
     - false fails at the screen
     - SAE enters ``ctrl``. Mux release, wordline fall and QEN follow it, and
       QEN closes at the clock fall, before SAE falls.
     - ``macro`` bench with SCREEN low (every row) and high (project row
       ``function_screen``).
   * - R6
     - A 128-cycle whole-macro transient takes 30 to 60 minutes on one core,
       and five corners would need twelve such runs in CI.
     - blocks CI
     - Three corners, the macro bench in four parts of eight words, block
       benches for the skew corners outside CI, no planted fault on a
       whole-macro row.
     - CPU time of one macro part at tt in the README, set as the bench's
       minutes; CI wall time recorded at each landing.
   * - R7
     - Listing leaves only leaves the drawn slice unchecked, so a bitline gap
       at a mirrored abutment or a far cell beyond 20 um of a substrate tie
       (LU.b) would pass.
     - blocks the drawn-block check
     - The slice is listed with its own layout in an analog configuration,
       with ties at least every 8 cells.
     - ``signoff/slice.toml``: DRC on the kit's deck (LU.b among its rules),
       LVS and extraction of the slice and the bitcell. The planted fault
       ``fault_layout`` (a bitline opened at a mirrored abutment) fails the
       slice's LVS.
   * - R8
     - A bit-failure model with a Gaussian tail of the smaller read lobe, one
       write side and no spread of the cell current underestimates the
       read-upset probability of a marginal cell by more than two decades.
     - false datasheet claim
     - The model sums both lobes, both write sides and a sense margin with
       the split's own spread, and prints ``bfp_1v08``.
     - Open: comes with the model (``model_bench`` on the pending list).
   * - S1
     - The physical checkerboard and its inverse hold only the words 00 and
       FF, so crossed or missing data wires at the top level (slice 5 on D3,
       Q3 and Q5 swapped) pass every read.
     - false pass
     - Every part of the macro bench also writes and reads back AA, CC and
       F0 (words 4, 5 and 6 of the part), which give every bit its own
       three-bit code, and counts their errors in ``bit_errors``.
     - ``macro`` bench, every part and corner (``function_typical``,
       ``function``, ``low_voltage``, ``function_screen``).
   * - S2
     - CLK reaches the registers through the clock buffer in ``ctrl`` while
       A, D, CE and WE arrive directly, so the macro needs hold time at its
       pins. With no pin timing given to the controller's flow, a flop that
       changes a pin shortly after the edge passes the flow and fails in
       silicon. The Q arrival is missing from the flow's setup too.
     - breaks function (controller)
     - Setup and hold at the pins and the earliest and latest Q are measured
       at ss and ff and become the controller flow's input and output
       delays, and the datasheet lists them.
     - Open: comes with the controller flow (``pin_timing`` on the pending
       list).

2. Review of the first landed circuit
=====================================

The landed netlists, benches and pending list were read, and single runs
were made of the macro, split, rsnm, wm and leakage benches, at the skew
corners too. The findings below held for the circuit as first landed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - SAE fired 0.6 ns after the split at the sense inputs had reached
       118 mV (ss, 0 C), with 854 mV at SAE and the read bitline nearly
       discharged; SAE to Q took 0.76 ns.
     - blocks the access margin once drawn
     - The chain starts from the read clock and has two stages before its
       taps, set on the drawn slice's loads so that the Monte Carlo split
       ratio lies between 8 and 12 at the worst corner. SAE to Q is 0.38 ns
       at ss, nominal cell.
     - ``split_ratio`` at every corner, 0 C and 100 C; ``access_time`` on
       the extracted slice.
   * - D2
     - The screen tap left 60 to 69% of the normal split, over 40 offset
       sigma, so a bit with half the read current passed on the tester.
     - the screen does not screen
     - Both taps read the last chain stage; the screen gate is about twice
       as strong as the normal one, so SAE comes earlier by the guard rule
       (screen split at 1.2 V, 27 C no larger than the normal split at
       1.08 V, 0 C and 100 C, nominal and weakest draw).
     - Project row ``screen_guard``, every corner; project row
       ``screen_lead`` with the planted fault ``fault_chain``.
   * - D3
     - The split rows read only a nominal cell, so the lumped column's cell
       under evaluation never carried mismatch.
     - false pass risk at low supply
     - The split command draws 30 runs of the whole read path with the
       corner's mismatch section; ``split_ratio`` is (mean - 3 sigma) over
       the offset sigma of 50 draws. It fails if either set does not
       spread.
     - ``split_ratio``, with ``split_mean_mv`` and ``split_sigma_mv``
       printed.
   * - D4
     - ``lumped_vs_full`` compared two nearly discharged bitlines, and the
       hot, fast corner was not compared.
     - weak check
     - The comparison is at the real split, against the extracted slice.
     - ``lumped_vs_full`` (tt) and project row ``lumped_vs_full_hot`` (ff).
   * - D5
     - Every deck preset its state, so start-up from zero volts was never
       shown.
     - untested mode
     - ``power_up`` bench, supplies ramped over 100 ns with no preset state.
     - Project row ``power_up``, every corner.
   * - D6
     - CI took 48 min, and integration settings moved the figures.
     - blocks the CI aim
     - Settings chosen per deck against a reltol=1e-5 reference run
       (README section 4).
     - Reference comparisons in the decks; ``ci_time`` on the pending list
       until met.
   * - D7
     - The rsnm bench let the bitlines sag to 0.86 V through the precharge
       devices, overstating the margin by 4 to 9 mV.
     - false margin
     - The bitlines are held at VDD during the sweep, the precharge off.
     - ``read_snm``.
   * - D8
     - The rows took the smaller lobe of each sample, whose sigma is smaller
       than either lobe's because the lobes are anticorrelated.
     - false margin
     - Rows on each lobe and each side.
     - Project rows ``read_snm_q0``, ``read_snm_q1``, ``write_margin_q0``,
       ``write_margin_q1``; a second seed set in doc/crossings.rst.
   * - D9
     - One device 15 times as wide leaked 0.61 to 2.49 times as much as 15
       cells.
     - the technique's own error
     - The lumped devices have 15 fingers (off-current ratio 0.99 to 1.00
       at every corner, device-level run), with the fringe that the kit
       divides by ng added back (doc/failures.rst, 13).
     - Project row ``lumped_leakage`` at ff and ss, 100 C. Missed after
       three attempts (6.2% at ff and 22.7% at ss, doc/failures.rst, 16),
       on the pending list.
   * - D10
     - The sense precharge fought the latched state for 0.5 ns a cycle.
     - costs power
     - Both sense precharge devices pass a header on SAE.
     - ``power``.
   * - D11
     - The chain fired in writes, on two equal sense nodes that stayed
       metastable for up to 2 ns.
     - useless power, simulator-dependent figures
     - The chain starts from RCLK, the read clock.
     - ``power``; the macro decks run on a 1 ns step cap in place of 100 ps.
   * - D12
     - Hold time at the pins of about 0.1 ns at ff.
     - breaks function with a same-edge controller
     - Open: comes with the pin-timing bench (``pin_timing`` on the pending
       list).
     - Open.
   * - D13
     - The output latch raised Q's driver input through its keeper alone,
       so Q fell 0.34 ns later than it rose.
     - costs access time
     - Both latch nodes are driven both ways: down through the set and reset
       stacks, up from the sense output directly.
     - ``access_time``; ``t_clk_q_ns`` of the split bench.
   * - D14
     - Half of the macro bench's reads expected the value already on Q, and
       ``bl_write_min_v`` could not move from 0.
     - false pass risk
     - Every read changes Q (the code reads in the bits their codes allow);
       the floor starts from the first write.
     - ``macro`` bench, every part and corner.

3. Review of the revised plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A wordline falling at SAE in writes too would leave a 0.4 ns write
       window at ss.
     - plan text only
     - ``ctrl`` gates wordline fall, mux and QEN with the registered WE.
     - ``function`` and ``function_screen``.
   * - P2
     - Removing two chain stages is caught only where a stage costs more
       than 50 to 100 ps.
     - weak planted fault
     - The planted chain fault wires the SCREEN select inverted.
     - ``fault_chain`` against ``screen_lead`` (section 7), which the
       inverted select fails at every corner by a lead of -24 to -55 ps.
   * - P3
     - Dropping the wire loads from the slice without setting the lumped
       column from the extraction would double the bench split.
     - false margin
     - The lumped column's bitline wire and the read path's loads come from
       the extraction of the drawn slice.
     - ``lumped_vs_full`` and ``lumped_vs_full_hot`` against the extracted
       slice.
   * - P4
     - The read-SNM and access rows might run at the wrong points.
     - none (the lock runs them where the specification says)
     - None needed.
     - ``read_snm``, ``access_time``.
   * - P5
     - The 30 min CI aim lies under the plan's own estimate.
     - blocks the CI aim
     - Tighter settings only where a figure needs them.
     - CI wall time recorded at each landing; ``ci_time`` on the pending
       list until met.

4. Review of the second step's changes
======================================

The changes of this step (read clock, QEN opened with it, screen gate, sense
precharge behind an SAE header, drawn slice and its loads, lumped column on
fingers, simulator settings) were written down as amendments to the plan and
given, with the specification and the plan, to one reviewer who had no part
in them and read nothing else.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The amendments left CE out of the read clock, so a CE-low cycle with
       WE low would raise RCLK, open QEN and the mux and fire SAE on a zero
       split, and Q could change without a read.
     - plan text only
     - CLKD itself is gated by the registered CE in ``ctrl`` (NAND of the
       replica and CE), so RCLK, QEN, the mux selects and SAE stay low in a
       CE-low cycle. The amendment now says so.
     - ``macro`` and ``power_up`` benches check that Q holds through the
       CE-low cycle after the last read (part of ``bit_errors``).
   * - N2
     - The guard is held only for the nominal cell and the weakest of 30
       draws (about 2 sigma). A cell weakened by a defect gains more read
       current from 1.08 V to 1.2 V than the nominal cell, so its guard can
       exceed 1 (estimate: 1.16 for a cell with a quarter of the nominal
       current) and it can pass the tester and fail in the field.
     - false pass risk
     - Open. A guard figure on a boundary cell (weakened until its normal
       split at 1.08 V, 0 C is about three offset sigma) is to join the
       split command, and the screen gate to be set by it.
     - Open: ``screen_boundary`` on the pending list.
   * - N3
     - The guard has no lower bound: a screen tap so early that every part
       fails on the tester still passes it.
     - weak check
     - The split command prints the weakest draw's screen split at 1.2 V,
       27 C over the offset sigma.
     - Project row ``screen_margin`` (at least 6), every corner.
   * - N4
     - With capacitance-only extraction the wordline's resistance is not
       simulated; a poly wordline across the 67 um row would lag the far
       cell by 70 to 100 ps.
     - weak check
     - The wordlines run in Metal3 from edge to edge of every slice, each
       cell's gate reached by a via stack, so the row's resistance is tens
       of ohms.
     - Drawn slice (``signoff/slice.toml``, LVS).
   * - N5
     - One macro part costs 992 s of CPU, so the macro runs alone fill
       about 33 min of CI on eight cores.
     - costs the CI aim
     - The settings were chosen against the reference (README section 4);
       the parts that judge only bit errors share the deck of the power
       row, because the locked rows name one bench.
     - ``ci_time`` on the pending list with its figure.
   * - N6
     - The read path might load the strobes with the other slices' wire
       but not their gates, so SAE would fire early in the split bench.
     - weak check
     - The read path holds the seven other slices' precharge, write driver,
       mux, tail, header and latch-enable gates as devices, beside eight
       slices' extracted wire.
     - ``split`` and ``column`` benches; ``access_time`` on the whole macro.
   * - N7
     - The split is now taken after the mux, about 0.6 of the bitline
       split, so a model that builds it from read current, time and bitline
       capacitance would overstate it.
     - false pass risk (stretch row)
     - The model is to take the split's mean and spread at the sense
       inputs from the split command.
     - Open: comes with the model (``model_bench`` on the pending list).
   * - N8
     - Plan text out of date: the screen is a stronger gate on the last
       chain node rather than an earlier node; CLK to wordline is 1.30 ns
       at ss, 0 C against the 1.2 ns budget; the mux loses about 40% of the
       bitline split against its 5% budget; QEN no longer follows SAE.
     - plan text only
     - Recorded in README section 1 and here. The access and split rows,
       which the budgets served, are met.
     - ``access_time``, ``split_ratio``.
   * - N9
     - Found in the extraction of the symmetric slice: each write pass gate's
       data contact sits beside its own bitline's contact, so DW and DWB
       couple unequally into each bitline pair (0.10 to 0.14 fF). A DW
       toggle during the split would put about 25 mV on the pair.
     - costs margin if timed wrong
     - None needed: the data registers change at the CLK edge, and CLKD,
       which releases the precharge, waits for a replica of the registers'
       clock-to-Q, so DW and DWB settle while the bitlines are still held.
     - ``macro`` bench, whose data pins change every cycle.

5. Findings in the extracted sign-off run
=========================================

The whole sign-off run on the extracted slice and the crossings run were
read against the plan's budgets. The findings below have no reviewer of
their own yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At tt the macro's read bitlines fall almost to ground within about
       0.5 ns of the wordline, so VDDA restores about 280 fC every read
       cycle and the macro draws 182.3 uW against the 150 uW budget.
     - costs power
     - Open (doc/failures.rst, 18).
     - ``power`` row (limit met); ``power_budget`` on the pending list.
   * - E2
     - The macro decks' settings were chosen against a reference run that
       held the slice's schematic, which carries no wire, so the reference
       power (140.52 uW) was that of bitlines about 10 fF lighter.
     - weak check
     - The reference was run again on the extracted slice: 181.99 uW
       against the decks' 182.29 uW (0.17%), the same bit errors, t_q one
       output step apart (doc/failures.rst, 17).
     - README section 4; the macro decks' comment.
   * - E3
     - At the sf crossings the lumped column droops up to 6.5 times as much
       as the drawn column with the wordlines low, a case that the locked
       corners do not show.
     - the technique's own error
     - Open, with ``lumped_leakage`` (doc/failures.rst, 16).
     - doc/crossings.rst; ``lumped_leakage`` on the pending list.

6. Review of the model, controller and pin-timing plan
======================================================

The plan of the last step (register hold, pin-timing bench, model,
march C- controller, d_cosim run, shared deck body) was reviewed against
the specification and the plan alone. Design review R8, S2 and D12 of the
first review belong to this step and are closed by the rows named below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - An address bit that changed 57 to 81 ps after CLK at ff (up to
       206 ps at ss) was taken as the new value, because the master closes
       three inverters after the CLK pin while D passed one.
     - breaks function with a same-edge controller
     - A slow middle stage in the register's input path (doc/failures.rst,
       19).
     - ``pin_hold`` and ``pin_setup`` at ss and ff (pin_timing bench).
   * - S2
     - No bench moved an input near the CLK edge, so the datasheet had no
       setup or hold at the pins.
     - missing datasheet figure
     - The pin_timing deck sweeps every input across the CLK rise on the
       whole macro with the extracted slice.
     - ``pin_hold``, ``pin_setup``; doc/datasheet.rst section 5.
   * - R8
     - A one-lobe, one-side failure model with no split spread gives 4e-9
       for a cell whose true read-upset probability is about 1.2e-6.
     - false datasheet claim (stretch row)
     - The model sums both lobes, both write sides and both sense
       polarities, with the split's own spread.
     - tests/test_model.py; ``bit_failure`` prints ``bfp_1v08``.
   * - P1
     - The first hold fix kept about -0.07 ns at ff against the plan's
       budget of 0 ns with 0.15 ns kept for the driver's skew, and the
       planned row (at most 0 ns) would have passed it.
     - budget missed
     - Longer devices in the slow stage give about -0.17 ns at ff and a
       setup of 0.24 to 0.29 ns at ss in the register-level run. The row
       is set at -0.15 ns. The stage is long-channel while the clock path
       is not, so the margin can move at the skew crossings, which were
       not run for the registers.
     - ``pin_hold`` (max -0.15 ns), ``pin_setup`` (max 0.3 ns).
   * - P2
     - Sampling the register 4 ns after the edge accepts an output that
       settles after CLKD, when the decoder has already opened on the old
       address, and misses a glitch that ends on the old value.
     - false datasheet claim
     - A new value counts only if the register output moves once and
       before CLKD rises, an old value only if it moves at most once, also
       before CLKD.
     - tests/test_pin_timing.py (late and glitch cases).
   * - P3
     - With every input toggling each cycle, one pin sees each edge only
       at every other offset (50 ps), and a sweep from -0.3 ns cannot
       measure a setup beyond 0.3 ns.
     - weak check
     - Half of the inputs rise and half fall at every offset, and the
       events of one edge are pooled over the inputs (25 ps). The sweep
       runs from -0.45 to +0.15 ns at the sources, every figure is rounded
       to the failing side, and a boundary that the sweep does not bracket
       fails the run.
     - tests/test_pin_timing.py.
   * - P4
     - With every input toggling, the sweep cycles read at most one word,
       so Q never changes and no Q timing can be taken.
     - missing figure
     - Four reads of words 1 and 0 (FF and 00) run ahead of the sweep, and
       Q timing is taken from them only.
     - pin_timing bench (``q_min_ns``, ``q_max_ns``); a still Q fails.
   * - P5
     - Model access is CLK to SAE plus the sense and output delay, both
       from the netlists that the access deck also runs, so a slip in one
       of them moves both sides alike.
     - fault cannot be caught
     - The model takes its sense delay, bitline capacitance and mux lag
       from block runs on the schematic sense amplifier, while the access
       deck runs the drawn slice. fault_model is a slip in the schematic's
       input pair (l=1.5 um for 0.15 um), which the slice's LVS would also
       flag.
     - ``fault_model`` against ``model_access`` (14.2 %, 14.5 % and 18.3 %
       at tt, ss and ff in model bench runs outside CI). Since section 7
       the fault is a slip in the wordline driver against
       ``model_window``, because the sense amplifier moves into a drawn
       leaf next.
   * - P6
     - The model's statistics come from each corner's own supply, so
       bfp_1v08 at ff and tt is not taken at 1.08 V.
     - false datasheet claim (stretch row)
     - The model moves the means along a slope from runs at 0.9 V and
       1.32 V and holds the sigmas. Both are assumptions, stated in the
       datasheet. Drawing the samples at 1.08 V was not done.
     - Open. ``bit_failure`` is a stretch row.
   * - P7
     - The sense tail counted once misses the opposite read by a factor
       of 2, and 20 to 30 draws give a sigma good to 13 to 16 %.
     - false datasheet claim (stretch row)
     - Both sense polarities are summed. The model's own draws are fewer
       than the rows' and no confidence bound is printed.
     - tests/test_model.py for the polarities; the bound is open.
   * - P8
     - With XSPICE defaults (1 V bridge levels, 1 ns delays) the controller
       never sees a clock and a run that stops early can print a pass.
     - false pass
     - Bridge levels at half supply, 10 ps delays, 100 ps edges; the deck
       passes only a run that reached its end with done, no fail and
       the expected inputs at the pins.
     - march bench at tt, ss and ff.
   * - P9
     - The d_cosim run covers rows 0 and 1 only, never reads a column just
       written, and keeps A4 to A2 and SCREEN at 0.
     - weak check
     - Not changed. The full array and both backgrounds are covered by
       ctrl_bench on the behavioural model, and the macro bench covers the
       rest of the array on transistors. The datasheet lists the limits.
     - ``controller_bench``, ``function``.
   * - P10
     - The flow's output delays refer to the ideal port clock while the
       controller's launch carries the clock tree's latency, so skew to
       the macro's own CLK is not timed.
     - weak check
     - Open. The macro's CLK is not brought out as a generated clock.
     - ``controller_hold`` (against the port clock only).
   * - P11
     - This step adds three march runs, two pin-timing runs, three model
       runs and a model fault at three corners, about 200 CPU-minutes.
     - costs time
     - Open, with ``ci_time``.
     - .ci/run wall time.

7. Review of the CI time and the new user's path
================================================

A review of the built macro found that the whole CI took 115 min of the
120 min that CI is given, and that a fresh clone could not run the
README's commands. The findings of that review that this step closes are
listed below with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - The whole .ci/run of ba0bad7 took 115 min 11 s of wall time and
       about 40,700 s of CPU. Whole-macro transients were 64%, the split
       and model commands 35%, and the planted chain and model faults
       reran the split and model commands at three corners on two cores
       each after everything else (5,800 s).
     - blocks every further landing
     - The faults moved to short benches (``screen_lead``,
       ``model_window``). The macro part covers its words in 40 cycles
       instead of 45, with the hazard pairs folded into the pattern and a
       cell check in place of a read-back. The split command takes its
       operating points without gmin stepping and reads the screen guard
       at 0 C only. Each whole-macro deck's settings were held against a
       tighter reference at every corner it is rowed at (README section
       4). A looser charge tolerance was rejected because it moved the
       sense timing (doc/failures.rst, 29).
     - .ci/run prints its wall and CPU time; ``ci_time`` on
       signoff/pending with the figure of the CI run of 7eb4502 (52 min 10 s
       of wall time, 22,511 s of CPU, so F5 is not closed).
   * - F6
     - ``make macro`` failed at once on a fresh clone for want of the
       slice's GDS, pytest was installed only by .ci/run, and the main
       job printed nothing for 26 minutes.
     - blocks a new user
     - Every target builds what it needs. tools/setup.sh installs what the
       tests use and .ci/run calls it. ``make macro`` says what it starts
       and prints a line as each part ends.
     - ``make macro`` in a fresh clone with an empty HOME (working tree of
       fa56446): layout built, four parts at tt with 0 bit errors and
       185.51 to 185.57 uW. The whole .ci/run of fa56446 ran tools/setup.sh
       and ``make check`` in a fresh clone with an empty HOME.
   * - G3
     - ``fault_model`` lengthened the sense pair in senseamp.spice, which
       the model's block runs stop using once the sense amplifier is a
       drawn leaf, so the fault would no longer be caught.
     - planted fault lost by the next step
     - The model's fault is a slip in the wordline driver (pull-up entered
       as 0.30 um for 3.00 um), which stays on its schematic in the model's
       runs. It fails ``model_window``, the model's wordline-to-SAE window
       from one read-path run and one bitline run (about 25 s of CPU a
       corner).
     - ``fault_model`` against ``model_window``: 109.8, 174.6 and
       85.2 ps on the clean tree at tt, ss and ff against at least 40 ps,
       -83.4, -150.6 and -65.8 ps under the fault.
   * - G5
     - 45 min and 20,000 s of CPU are one budget, because the sign-off
       keeps 7.4 cores busy and the faults run last on two cores each.
     - budget missed
     - The faults take about a minute a corner. README section 4 holds the
       schedule, each bench with its runs and CPU a run.
     - README section 4; ``ci_time``.

8. Documents against the user's reading
=======================================

The README and the datasheet were read against the decks and the pin
timing over the range. The finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Documents omitted the lumped column's 6.0 fF sense-node wire and
       gave pin setup and hold at two corners as if worst over the range.
     - misleads a user
     - Both now stated.
     - Documents only; no run.
