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
       ``split_ratio_screen`` printed. The planted chain fault is open.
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
     - Open: comes with the drawn slice (``slice_layout`` on the pending
       list).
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
