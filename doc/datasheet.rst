.. ---------------------------------------------------------------------------
.. datasheet.rst    figmar 256-bit SRAM macro datasheet
.. ---------------------------------------------------------------------------

===========================================
figmar 32 x 8 SRAM macro, IHP SG13G2
===========================================

1. Description
==============

figmar is a 256-bit single-port 6T SRAM hard macro, organised as 32 words
of 8 bits, for the local scratchpads of an inference accelerator. It runs
from 1.08 to 1.32 V (1.2 V nominal) and 0 to 100 C at 100 MHz on sg13_lv
devices, and reads within 3.5 ns of the clock edge at 1.08 V. A march C-
controller in SystemVerilog tests it from a tester pin, and the SCREEN pin
fires sense enable early, so that a bit with a weak read current fails at
wafer sort rather than in the field.

The array holds 16 rows of 16 columns. A[4:1] select the row through a
static NAND decoder and A[0] one column of each pair through a 2:1
transmission-gate mux, so bit i of word w lives in row w/2 and column
2i + (w mod 2). One bit holds a drawn slice (two 16-cell columns with
their precharge and write drivers, the mux and one latch sense amplifier)
with the write-data driver and the output latch beside it.

Every figure below names the run that made it and its source: "extracted"
means the slice and bitcell ran from their extracted layout (capacitance
only) with the other blocks on their schematics, "schematic" that no drawn
block was in the run, and "model" that it comes from the Python error and
noise model. Figures marked CI come from the whole sign-off run in .ci/run
of the commit named in section 9.

2. Pins
=======

The subcircuit is ``figmar CLK CE WE A4 A3 A2 A1 A0 D7 .. D0 Q7 .. Q0
SCREEN VDD VDDA VSS``. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - The rising edge registers CE, WE, A and D. The high phase is the
       access, the low phase the precharge.
   * - CE
     - input
     - Access enable. With CE low no wordline, write driver or sense
       amplifier moves, and Q holds.
   * - WE
     - input
     - High writes D to word A, low reads word A to Q.
   * - A[4:0]
     - input
     - Word address.
   * - D[7:0]
     - input
     - Write data.
   * - Q[7:0]
     - output
     - Read data, held until the next read.
   * - SCREEN
     - input
     - High selects the early sense-enable tap. Static during a test.
   * - VDD
     - supply
     - Periphery.
   * - VDDA
     - supply
     - Bitcells and bitline precharge.
   * - VSS
     - ground
     - Common ground.

3. Operation
============

A read or a write takes one clock cycle. The registers take CE, WE, A and
D at the rising edge of CLK. CLKD rises once the slowest register and
predecoder have settled, which a replica of their path sets at every
corner, and the bitline precharge ends, the wordline rises and, in a
write, the write selects open from it. In a read the sense-enable chain
starts from the read clock, SAE fires on the normal tap, the latch
resolves, QEN copies its state into the output latch, and the wordline
falls with SAE. In a write the chain does not fire, the wordline stays up
for the whole high phase and Q holds. When CLK falls, wordline, write
select and SAE fall, then the precharge restores the bitlines for the rest
of the low phase.

The cycle is drawn below for a read followed by a write, at ss, 1.08 V,
0 C (CLK to SAE and CLK to Q from the split command of the CI run).

.. code-block:: text

   CLK      __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
   CE WE A  ==X=== read w ============X========= write w' ===========X==
   D        ==X===================================X= data ===========X==
   WL (w)   _____/‾‾‾‾‾‾‾‾\___________________________________________
   WL (w')  ______________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\______
   SAE      ____________/‾‾‾\_____________________________________________
   Q        ===== old ======X=== data of w =================================
            |<-- 1.53 ns -->|     (CLK to SAE)
            |<--- 1.91 ns --->|   (CLK to Q)

4. Electrical characteristics
=============================

The table below gives the main figures at the three corners of the
sign-off run: tt (1.2 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V, 100 C).
Rows that the specification places elsewhere name their point.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Quantity
     - tt
     - ss
     - ff
     - Source and run
   * - Read access from CLK (ns)
     - 1.233
     - 1.979 (0 C)
     - 0.891
     - extracted, access bench at ss, the model bench's access run at tt and ff, CI
   * - Read access at ss, 100 C (ns)
     -
     - 1.975
     -
     - extracted, access bench, CI
   * - Macro power, 100 MHz, write and read alternating (uW)
     - 185.6
     - 146.0
     - 241.5
     - extracted, macro bench, worst part, CI
   * - Bit errors, checkerboard and inverse, every word
     - 0
     - 0
     - 0
     - extracted, macro bench parts 0 to 3, CI
   * - Split at SAE over offset sigma, worst of 0 C and 100 C
     - 12.31
     - 8.90
     - 14.94
     - lumped column, split command, CI
   * - Offset sigma of the sense amplifier (mV)
     - 9.79
     - 9.81
     - 10.01
     - schematic colmux and senseamp, 50 draws, split command, CI
   * - Array standby current, 1.32 V, 100 C (uA)
     -
     -
     - 0.638
     - extracted, leakage bench, CI (whole macro 2.47 uA)
   * - Peak supply current while both supplies ramp from 0 V (mA)
     - 0.82
     - 0.41
     - 1.27
     - extracted, power_up bench, CI

The bitcell's noise margins are mean minus three sigma of 100 mismatch
draws on the extracted cell, at the points that the specification names.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Figure
     - Point and run
   * - Read static noise margin, worst lobe
     - 88.31 mV
     - ff, 1.08 V, 100 C, rsnm bench, CI
   * - Read noise margin, Q-low and Q-high lobe
     - 84.37 and 92.35 mV
     - same run
   * - Write margin on the bitline, worst side
     - 268.95 mV
     - ss, 1.08 V, 0 C, wm bench, CI
   * - Write margin, BL and BLB side
     - 269.5 and 280.8 mV
     - same run

The nominal cell's butterfly at ff, 1.08 V, 100 C is shown below (rsnm
deck, nominal draw, extracted cell, ``make curves``).

.. image:: butterfly_ff_1v08.png

5. Pin timing
=============

Setup and hold at the pins come from the pin_timing deck, which runs the
whole macro with the extracted slice and moves every input across the CLK
rise, one offset a cycle in 25 ps steps, with half of the inputs rising
and half falling. A new value counts only if its register settles once and
before CLKD. Offsets are taken between the pins' own half-supply
crossings, and each figure is rounded to the failing side of the sweep.
Q timing is taken from four reads ahead of the sweep, which flip every Q.

The figures are listed below (pin_timing bench on the extracted slice,
CI). A run of the same deck outside CI gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 100 C
     - Row
   * - Setup of CE, WE, A and D before CLK, worst edge
     - 0.287 ns
     - 0.258 ns
     - ``pin_setup``, at most 0.3 ns
   * - Hold of CE, WE, A and D after CLK, worst edge
     - -0.236 ns
     - -0.185 ns
     - ``pin_hold``, at most -0.15 ns
   * - Earliest Q change after CLK
     - 1.967 ns
     - 0.882 ns
     -
   * - Latest Q after CLK, four reads
     - 1.980 ns
     - 0.891 ns
     - ``access_time`` holds 3.5 ns

These figures hold at the two corners of the table. Over the specified
range the setup is longer at ss, 1.08 V, 100 C, where it exceeds 0.3 ns,
and the hold is closer to zero at ff, 1.32 V, 0 C.

A negative hold means that an input may change that long before the CLK
rise and still be taken as the old value, so a controller that launches
on the same edge meets it with 0.185 ns to spare at ff, 1.32 V, 100 C.
The controller's flow takes a setup of 0.29 ns, a hold of -0.18 ns, an
earliest Q of 0.88 ns and the specification's 3.5 ns as the latest Q
(flow/constraint.sdc).

6. Test mode and screen
=======================

rtl/march_c.sv runs march C- {up or down w0; up (r0, w1); up (r1, w0);
down (r0, w1); down (r1, w0); up or down r0} over words 0 to LAST (a
parameter, 31 for the whole macro), one access a cycle. A rising edge on
start launches a run. The controller launches each access on a CLK rise,
the macro registers it on the next rise, and Q is compared one rise
later, so the expected word and its address travel two stages behind the
access. The first failing address is kept, and done rises after the last
compare. With checker high the background is a physical checkerboard (the
word of address w is 00 or FF by w[1] xor w[0], so words run 00, FF, FF,
00), and with checker low it is solid. rtl/figmar_bist.sv muxes the system
port and the controller onto the macro, selected by test. Its ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Clock of the controller and the macro, asynchronous reset (low).
   * - sys_ce, sys_we, sys_addr[4:0], sys_d[7:0]
     - input
     - System port, passed to the macro while test is low.
   * - sys_q[7:0]
     - output
     - Q of the macro.
   * - test, start, checker
     - input
     - Test mode, start of a run, checkerboard background.
   * - done, fail, fail_addr[4:0]
     - output
     - End of a run, a miss seen, first failing address.
   * - mem_ce, mem_we, mem_addr[4:0], mem_d[7:0], mem_q[7:0]
     - both
     - Macro side.

The controller's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Figure
     - Run
   * - Self-checking bench, cases with a wrong outcome (51 cases)
     - 0
     - ctrl_bench, Icarus, behavioural macro model
   * - Unknown outputs after reset (30 bits, 29 samples)
     - 0
     - ctrl_reset, Icarus
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - 4.19 ns
     - ctrl_flow, stock OpenROAD flow
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - 0.115 ns
     - ctrl_flow
   * - Routing violations
     - 0
     - ctrl_flow
   * - March C- on the macro over words 0 to 3, checkerboard
     - pass
     - march deck (d_cosim, extracted slice), tt, ss and ff

The bench's cases cover a good memory with both backgrounds, four
stuck-at bits, four transition faults, five coupling faults and four
addresses that also write a neighbour, each checked for its first failing
address against a reference march run on the fault's own definition, and
a second controller with LAST = 3. The flow takes the pin figures of
section 5, and every figure of the table comes from CI.

The march run through d_cosim covers the 32 cells of rows 0 and 1, both
mux selects, all eight sense amplifiers and Q drivers, and the half-select
of each write. It does not read a column just after writing it, keeps
A4 to A2 and SCREEN at 0, and runs one background. The rest of the array
is covered on transistors by the macro bench, and both backgrounds over
all 32 words by the controller bench on the behavioural model.

The SCREEN pin moves sense enable to a strong NAND on the last chain node,
so it fires earlier on a smaller split. The split command gives a screen
split at 1.2 V, 27 C of at most 0.903 of the normal split at 1.08 V, 0 C
and 100 C, for the nominal cell and for the weakest of 30 draws (screen
guard), and the weakest draw's screen split is still 9.05 offset sigma
(CI). A bit that passes the screen on the tester keeps at least the
normal tap's margin over the field's range. The split between the sense
inputs at ss, 1.08 V, 0 C is drawn below for both taps (split command,
nominal draw, ``make curves``).

.. image:: split_ss.png

7. Model
========

The Python model (model/) predicts access time and bit-failure
probability against supply from block runs at its corner: cell read
current, bitline capacitance and mux lag, CLK to wordline and CLK to SAE,
SAE to Q at two splits, the sense amplifier's offset, each read-noise
lobe's mean and sigma, both write sides, and the split's mean and spread
from lumped-column draws. Access is CLK to SAE plus the slower of the
read-0 and read-1 sense delays, whose log term follows the split. The
failure probability sums the Gaussian tails of both read-noise lobes, both
write sides and both sense polarities, the last with the split less the
offset and the root sum of both sigmas. Its statistics are moved to other
supplies by a slope of the means taken from runs at 0.9 V and 1.32 V,
with the sigmas held, and both are assumptions.

The model bench runs its blocks and the whole-macro access at the same
corner, and its figures are listed below (model bench, CI; the access
reference is the extracted slice).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - ss
     - ff
   * - Access, model
     - 1.182 ns
     - 1.887 ns
     - 0.858 ns
   * - Access, extracted slice
     - 1.233 ns
     - 1.979 ns
     - 0.891 ns
   * - Model error (``model_access``, at most 10 %)
     - 4.15 %
     - 4.66 %
     - 3.62 %
   * - Bit-failure probability at 1.08 V (``bit_failure``, below 1e-6)
     - 1.2e-16
     - 6.6e-14
     - 1.8e-19

The model reads about 4 % fast at every corner, because its CLK to SAE
comes from the split command's read path (0.959 ns at tt against 0.988 ns
in the whole macro) and its sense and output delay is 14 to 21 ps short.
Its split at the latch is about 30 % above the read path's (211 mV against
160 mV at tt), which costs little time because access follows the split
through a log term. The sense tail dominates the failure probability at
tt and ss, and the read-upset tail at ff. The curves below come from
``make model_curves`` at tt (the model at six supplies, the extracted
slice's access at 0.9, 1.08, 1.2 and 1.32 V). At 0.9 V the model reads
7.1 % fast and predicts 7.2e-9. Failure probability was not simulated on
transistors. The curves were run before the registers' input path of
doc/failures.rst, 19, was changed, and its new devices moved the
mismatch draws, so the CI run of the same bench gives 1.2e-16 at tt and
1.08 V where the curves give 6.8e-19. The points of that run are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Supply
     - Access, model
     - Access, extracted
     - Model error
     - Failure probability
   * - 0.90 V
     - 2.391 ns
     - 2.574 ns
     - 7.10 %
     - 7.2e-9
   * - 0.95 V
     - 2.017 ns
     - not run
     -
     - 2.3e-11
   * - 1.00 V
     - 1.752 ns
     - not run
     -
     - 4.4e-14
   * - 1.08 V
     - 1.458 ns
     - 1.563 ns
     - 6.70 %
     - 6.8e-19
   * - 1.20 V
     - 1.182 ns
     - 1.233 ns
     - 4.15 %
     - 4.1e-27
   * - 1.32 V
     - 1.006 ns
     - 1.022 ns
     - 1.55 %
     - 1.8e-36

.. image:: supply_curves.png

8. Layout
=========

The slice is drawn by layout/slice.tcl with the kit's Magic device
generators and measures 8.36 um by 34.67 um (289.8 um2). Eight slices abut
into the array, 66.9 um by 34.7 um without the row periphery, which is not
drawn. The bitcell is 4.00 um by 1.36 um (5.44 um2) under ordinary logic
rules. The slice passes the kit's DRC deck and LVS against its schematic
(signoff/slice.toml, CI).

.. image:: slice_layout.png

9. Specification rows
=====================

The specification's rows are listed below with the worst figure over
each row's corners, from the whole sign-off run in .ci/run of commit
ba0bad7 (CI in the sections above).

The run of commit fa56446 moved three of them. The access bench now runs
with reltol=1e-5, which its own reference at ss asked for, and gave
1.968 ns at 0 C and 1.961 ns at 100 C. The offset search now judges the
sense inputs rather than the latch outputs, which gave a split ratio of
9.10 at ss, 0 C and a screen margin of 9.26. The model then read 3.43 %,
4.13 % and 2.40 % fast at tt, ss and ff, with bfp_1v08 of 4.4e-14 at ss.
The README's section 2 lists that run.

.. list-table::
   :header-rows: 1
   :widths: 28 32 22 18

   * - Row
     - Limit
     - Worst figure
     - Status
   * - ``function_typical``
     - 0 bit errors
     - 0
     - met
   * - ``function``
     - 0 bit errors, every corner
     - 0
     - met
   * - low_voltage (stretch)
     - 0 bit errors at 0.95 V, ss, 0 C
     - 0
     - met
   * - ``access_time``
     - at most 3.5 ns, ss, 0 C and 100 C
     - 1.979 ns
     - met
   * - ``read_snm``
     - at least 60 mV
     - 88.31 mV
     - met
   * - ``write_margin``
     - at least 120 mV
     - 268.95 mV
     - met
   * - ``split_ratio``
     - at least 6
     - 8.90
     - met
   * - ``lumped_vs_full``
     - at most 5 %
     - 1.17 %
     - met
   * - ``standby_leakage``
     - at most 1 uA
     - 0.638 uA
     - met
   * - ``power``
     - at most 300 uW
     - 185.6 uW
     - met
   * - ``model_access``
     - at most 10 %
     - 4.66 %
     - met
   * - bit_failure (stretch)
     - below 1e-6
     - 6.6e-14
     - met
   * - ``march``
     - pass, every corner
     - pass
     - met
   * - ``controller_bench``
     - 0 failures
     - 0
     - met
   * - ``controller_reset``
     - 0 unknown outputs
     - 0
     - met
   * - ``controller_setup``
     - slack at least 0
     - 4.19 ns
     - met
   * - ``controller_hold``
     - slack at least 0
     - 0.115 ns
     - met
   * - ``controller_route``
     - 0 violations
     - 0
     - met

The project's own rows follow. lumped_leakage stays on the pending list
with its best figure after three recorded attempts (doc/failures.rst,
16). The specification's rule script (LU.b and the wide-line spacing
rules) is not written, because the kit's DRC deck that the sign-off
command runs already executes those rules on the slice and the bitcell.

.. list-table::
   :header-rows: 1
   :widths: 28 32 22 18

   * - Row
     - Limit
     - Worst figure
     - Status
   * - ``function_screen``
     - 0 bit errors with SCREEN high
     - 0
     - met
   * - ``power_up``
     - 0 bit errors after the ramp
     - 0
     - met
   * - ``hazard_wordline``
     - at most 0.1 V
     - 32.6 mV
     - met
   * - ``hazard_wsel``
     - at most 0.1 V
     - 45.3 mV
     - met
   * - ``screen_guard``
     - at most 1
     - 0.903
     - met
   * - ``screen_margin``
     - at least 6
     - 9.05
     - met
   * - read_snm_q0, read_snm_q1
     - at least 60 mV
     - 84.37, 92.35 mV
     - met
   * - write_margin_q0, write_margin_q1
     - at least 120 mV
     - 269.5, 280.8 mV
     - met
   * - ``lumped_vs_full_hot``
     - at most 5 %
     - 1.48 %
     - met
   * - ``lumped_leakage``
     - at most 5 %
     - 22.7 % (best 6.2 % at ff)
     - missed, pending after three attempts
   * - ``pin_hold``
     - at most -0.15 ns
     - -0.185 ns
     - met
   * - ``pin_setup``
     - at most 0.3 ns
     - 0.287 ns
     - met
