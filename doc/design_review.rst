Design review
=============

The quantizer plan was read three times before design work, each time for one kind of failure: ordinary operation, limits and mode changes, and budgets. Each reading saw only the specification and the plan, and worked its cases in ngspice and Python. The findings DR-1 to DR-12 below are the result, and the plan holds every fix. A second reading of the plan (issue 6) added the cases R2-1 to R2-5.

The column "Covered by" names the test or run that shows the fix. Where the part is not built yet, it names the build step of the plan that will add the test, and the row of ``signoff/pending`` that stays open until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A successive-approximation trim search on the decision sign alone truncates, so the residual can reach a whole step (1.10 mV step at ss 85 °C).
     - blocks residual offset
     - A calibration-only trim cell rounds the search to the nearest code. See R2-2 for its size.
     - Partly. ``rtl/tb/tb_trim_cal.v``: an offset 0.9 step from a trim level ends 0.1 step from zero, sweeps across one step and the whole range stay within half a step, and without the calibration cell the search truncates to 0.9 step. The offset bench at ss_hot comes with step 7. Pending: ``quantizer:spec:residual_offset*``.
   * - DR-2
     - Trim step and range scale with 1/gm, which moves about 31 % over the corners, so range at cold and step at hot cannot both close at 2.6 mV offset sigma.
     - blocks residual offset
     - Offset sigma at most 2.0 mV, range and residual evaluated at all 15 corners.
     - Built. ``sugtrim size`` evaluates the range at the corner of largest gm and the residual at the corner of smallest gm, from ngspice operating points at the 15 corners (``doc/sizing.md``: range 11.32 mV against 6.93 mV at ss_m40, residual 0.679 mV at ff_85). ``tests/test_size.py::test_range_binds_cold_and_residual_hot`` and ``test_residual_just_past`` cover the inequalities. The 200-sample characterisation is not built yet (``sugtrim:characterise:corners``).
   * - DR-3
     - The 15-to-16 trim step varies with sqrt(31) times the current-cell sigma, and monotonicity alone needs only 6 % matching.
     - degrades margin
     - Current-cell sigma at most 1 %, and the largest local step enters the residual budget.
     - Partly. ``sugtrim size`` sizes the trim unit for a cell sigma of 0.65 % at ff_m40 against 1 %, and the residual budget holds the largest local step at the 15/16 code. The Monte Carlo of the trim cells is not built yet (steps 3 and 7). Pending: ``quantizer:spec:residual_offset*``.
   * - DR-4
     - An NMOS-input StrongARM fed by the pre-amplifier output carries under 1 µA at cold and does not resolve in 12.5 ns.
     - blocks conversion at cold
     - PMOS-input StrongARM with outputs reset low, NOR SR latch.
     - Built. ``sugtrim op`` on the extracted comparator prints the latch evaluation current at all 15 corners (42.3 µA at ff_m40 to 75.2 µA at ss_85 in the ``.ci/run`` of commit d026d26, ``doc/comparator.rst``). CI runs it through ``make op``.
   * - DR-5
     - Transmission-gate input and top-plate switches distort at slow-cold (SNDR 30.3 dB at sf -40 °C with an ideal quantizer).
     - blocks SNDR at cold
     - Bootstrapped NMOS input switch, top-plate switch sized at ss -40 °C, third-harmonic equation at every corner. See R2-3 for its stress.
     - Partly. ``sugtrim size`` evaluates the tracking third harmonic of the bootstrapped switch at every corner (-108 dBc at ss_85, first order in its on-resistance) and sizes the top-plate switch for tracking at ss_m40. The switches and the fft bench are not built yet (steps 3 and 4). Pending: ``quantizer:spec:sndr*``.
   * - DR-6
     - Sign-off at tt, ss hot and ff cold only, which are the easiest corners for the latch and the switches.
     - misses failures
     - ss_cold is a fourth locked corner. The 15 corners run in characterisation.
     - ``signoff run signoff/quantizer.toml`` runs the four corners of the locked limits. Pending: ``sugtrim:characterise:corners``.
   * - DR-7
     - With 64 units a side a dropped MSB unit gives -0.246 LSB DNL, inside the 0.25 LSB row.
     - planted fault not caught
     - 32 units a side, LSB unit at the centre of an odd array.
     - Not built yet (steps 3 and 5). Pending: ``sugtrim:fault:msb_unit_dropped``.
   * - DR-8
     - A 45 mV offset lies outside every ramp, so the measure fails and the run is void.
     - planted fault not caught
     - An offset bench that prints the end of its range when the decision never changes, and a nominal residual row at every corner.
     - Partly. ``benches/offset.sp`` bisects the input over ±25.6 mV and prints +25.6 or -25.6 mV exactly when its decision never changes. ``tests/test_benches.py`` checks this on an ideal comparator with a stuck output of each sense and with offsets just inside and just past each end. The fault run comes with the trim in step 7. Pending: ``sugtrim:fault:input_finger_removed``.
   * - DR-9
     - The trim-bit fault planted as a net short makes the matrix singular or is overridden by the bench.
     - planted fault not caught
     - The patch cuts trim[4] from its steering gates and ties them to VSS, leaving the port open.
     - Not built yet (step 7). Pending: ``sugtrim:fault:trim_bit_shorted``.
   * - DR-10
     - The kit scales nfet mismatch by a geometry factor (1.06 at 8/1, 2.36 at 1/0.15), so one A_VT over all sizes predicts the input pair about 2x high.
     - breaks prediction row
     - Fit per geometry and predict each device at its own size.
     - Built. ``sugtrim fit`` measures every comparator geometry and fits the kit's form in 1/W and 1/L, and the sizing takes each device's A_VT at its own geometry. The committed fit gives 10.64 mV um at nfet 1/0.15 and 4.85 mV um at 8/1 (ratio 2.19), and the best single coefficient for those two points misses each by 37 % (``tests/test_fit.py::test_geometry_factor_between_short_and_long``). ``sugtrim predictions`` prints the offset sigma against the sizing: 1.542 mV on 200 schematic samples at tt against 1.400 mV predicted (ratio 1.10, 95 % interval 1.404 mV to 1.710 mV, ``doc/offset_sigma.csv``).
   * - DR-11
     - CI estimated at 100 to 400 CPU-minutes.
     - CI over 60 minutes
     - Per-bench CPU budgets, 200 ps maximum step checked against 10 ps, a 9-cycle bisection for the offset, short FFT, models by .include.
     - ``doc/timing.rst`` gives each bench's measured CPU time and the 200 ps against 10 ps comparison: the offset bench's six runs at tt gave the same figures at both steps. CI prints each bench's run time against its budget (``sugtrim offset-summary``).
   * - DR-12
     - The tail node sits at 0.11 V to 0.15 V, so a simple mirror gives 34 µA to 36 µA instead of 40 µA.
     - degrades margin
     - Input pair in low inversion, tail biased by a replica of its drain voltage, trim sized from the simulated tail current.
     - Built. ``sugtrim op`` on the extracted comparator gives 39.85 µA to 40.10 µA of tail current with the tail drain at 0.147 V to 0.248 V over the 15 corners, in the ``.ci/run`` of commit d026d26 (``doc/comparator.rst``). ``sugtrim size`` sizes the trim unit from the simulated tail and gm at each corner.

Second review
-------------

The second review read the plan and the specification only, and simulated nothing. Every case below held when checked against the plan. Four of them concern parts that are not built yet, so their fixes are written as rules in ``doc/quantizer.rst``, which those parts must keep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - During calibration the top plates float, because only track closes the top-plate switches. After a 1 V input they return to about 1 V, every vote agrees and the search ends at code 0 or 31.
     - blocks residual offset
     - While cal is high the top-plate switches are closed, the input switches stay open whatever track does, and every bottom plate is at VCM. A quantizer bench calibrates straight after a full-scale conversion.
     - Fixed in the netlist. ``tests/test_cells.py`` raises cal with track high straight after a full-scale sample at tt: the top plates sit at 0.8994 V and differ by 12 µV, and every bottom plate is at vcm. The quantizer bench that calibrates after a conversion comes with step 7. Pending: ``sugtrim:calibration:monte_carlo``.
   * - R2-2
     - A steered trim cell moves the current difference by two units a code, so a half-unit cell that is only switched on shifts the threshold by a quarter step and the search leaves up to 0.75 step.
     - blocks residual offset
     - The calibration-only cell is one whole unit, switched on at the side that centres the search error. The Icarus and transistor-level cases sweep the offset across one step.
     - Fixed. The case holds in a behavioural model of the search: ``tests/test_equations.py`` finds a worst residual of 0.75 step with a half-unit cell and 0.5 step with a one-unit cell, over 4,001 offsets. The calibration cell of ``comparator_trim`` is one unit, and ``tests/test_trim.py`` checks at tt that it moves the threshold by minus half a step within 10 %, and that the step agrees with 2 I_unit / gm_in within 15 %. The transistor-level search comes with step 7. Pending: ``quantizer:spec:residual_offset*``.
   * - R2-3
     - When tracking starts after a low sample, the bootstrapped gate reaches input plus VDD while the bottom plates are still at VREFN, about 3.0 V gate to drain on a 1.8 V device.
     - device stress
     - An unboosted transmission gate brings the bottom plates near the input before the boosted gate rises. A bench checks peak gate-source and gate-drain voltages for full-scale steps both ways.
     - Fixed in the netlist. ``tests/test_switching.py`` steps the lean switching full scale both ways at tt, ss -40 °C and ff -40 °C: the input switches peak at 1.712 V to 1.718 V, and no other pair of terminals passes 1.9 V for more than 100 ps, apart from the drain-to-body junction of the gate pull-down's cascode (see CR-4).
   * - R2-4
     - The terminating unit never switches, so after the sixth decision the top plates still hold the error before it, and no port brings the top plates out. The error-feedback ADC cannot get the 6-bit residue.
     - blocks reuse
     - Top-plate ports, and one side's terminating unit switched by the sixth decision (half an LSB). ef_loop uses the residue that this switching leaves.
     - Fixed in the netlist and the logic (CR-3). ``topp`` and ``topn`` are ports, and ``term_p`` or ``term_n`` moves one side's terminating unit after the sixth decision. The ef_loop bench is not built yet. Pending: ``sugtrim:bench:ef_loop``.
   * - R2-5
     - The noise bench sizes its transient noise source from .noise on the pre-amplifier only, so the S-curve leaves out the latch noise (0.45 mV read where 0.54 mV is true).
     - misses failures
     - Noise sources for the latch devices in the transient S-curve, sized at each corner. A test raises only the latch noise and checks the rise of noise.input_rms_mv.
     - Built. ``benches/noise.sp`` sizes a differential noise current on the latch's regeneration nodes from ``.noise`` at its metastable point, at each corner, beside the pre-amplifier's input source (``doc/noise.rst``). ``tests/test_noise.py::test_latch_noise_rise`` raises only the latch noise on a model comparator and checks the rise against ``comparator_noise``. On the extracted comparator the four locked corners read 0.103 mV to 0.134 mV against the 0.5 mV row (``signoff sim`` of the bench on the working tree on top of commit 4ccf92f).

Findings of the sizing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The pre-amplifier's output pole is 7.5 ns to 9 ns, so in the 12.5 ns before the next evaluation it does not forget a large input. On the schematic at tt, +30 mV followed by -10 mV was decided high.
     - blocks conversion
     - Two NMOS switches, gated by the latch outputs lp and ln, short the pre-amplifier outputs from the latch decision until clk falls. ``sugtrim size`` sizes them so that the imbalance they leave stays within a quarter of the residual-offset row (R3-2).
     - ``tests/test_memory.py``: ±0.6 V then ∓0.5 mV is decided right at tt and ss -40 °C, and a copy without the equalizer fails at -5 mV. The change's own review is in the next table.
   * - S-2
     - Once the equalizer and ``valid`` were drawn, the extracted comparator had -1.7 mV of offset without mismatch at tt, against -0.1 mV on the schematic. Most of it came from ``sn`` taking a detour past ``valid`` because ``sp`` was routed first.
     - degrades margin (eats trim range)
     - The router takes ``sn`` and ``xn`` before ``sp`` and ``xp``, which gives +0.3 mV at tt, ss_hot and ff_cold. The order was found by trying variants, and the two nets of the pair are still not mirrored, so the fix is fragile.
     - The offset bench's runs without mismatch, printed by ``sugtrim offset-summary`` in CI. No check gates this figure.

Review of the equalizer
-----------------------

The equalizer changes the comparator of the plan, so one fresh reading saw only the specification, the plan and the change, and worked its cases on a stand-in comparator of its own in ngspice. It found three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E-1
     - The DAC moves when clk falls, which is when the equalizer opens, so the pre-amplifier integrates the DAC's settling. After an MSB decision at -0.6 V, the next decision is shifted by 20 mV to 57 mV, and a behavioural SAR model gives a peak DNL of 0.66 LSB at tt.
     - blocks DNL
     - The comparator has an output ``valid`` (lp or ln). The SAR logic captures each decision and moves that cycle's group on the rising edge of ``valid``, so the DAC settles while the outputs are still shorted, with the falling edge of clk as the fallback when ``valid`` never rises.
     - ``tests/test_memory.py``: with a 1 ns DAC, a move at the falling edge still decides -5 mV high at tt and fs 85 °C, and a move 2 ns after the decision decides ∓0.5 mV right at tt, ss -40 °C, ss 85 °C and fs 85 °C. ``rtl/tb/tb_sar_logic.v`` checks that every DAC move comes at a rising edge of ``valid`` and fails on ``rtl/tb/faults/sar_falling_edge.patch``. The step-recovery check on the quantizer comes with the carry bench (step 4). Pending: ``quantizer:spec:dnl*``.
   * - E-2
     - The pre-amplifier's common mode rises to about 0.95 V at 85 °C, so the equalizer has little overdrive and leaves up to 370 mV between the outputs at fs 85 °C when the input is still large.
     - high
     - E-1's timing removes the large input at release, since the DAC has settled by then. The switch is sized at the corner of the highest common mode (``equalizer_level_v`` in the sizing).
     - ``tests/test_memory.py`` at ss 85 °C and fs 85 °C, as above.
   * - E-3
     - The budgets divided the latch's offset and noise by the settled gain, while the pre-amplifier reaches only part of it from balance in half a cycle.
     - medium
     - ``sugtrim size`` refers the latch by the gain at the decision, A (1 - exp(-T/τ)), and scales the pre-amplifier noise by sqrt(1 - exp(-2x)) / (1 - exp(-x)).
     - ``tests/test_equations.py::test_developed_gain_hand`` and ``test_developed_noise_factor_hand``. The noise bench with the equalizer in the netlist is not built yet. Pending: ``quantizer:spec:noise*``.

Review of what landed
---------------------

A review of the landed comparator, sizing and command line ran the tests, used the commands as a new user would, re-ran parts of the sizing and simulated the schematic at several corners. The serious findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Reversing an "at least" or the DNL comparison of the sizing's budgets, or writing "met" for the area, left every test green.
     - misses failures
     - Each budget has a case just inside and just past its limit, in both senses, and each worst-corner pick is tested with unequal values in both orders. A garbled or missing figure fails the budgets.
     - ``tests/test_size.py``. Each flip was applied to a scratch copy and failed the new tests.
   * - R3-2
     - The pre-amplifier settling budget read 0 ns at all 15 corners, because its tolerance (0.125 LSB times the attenuation, about 3.8 mV) was almost four times the residual-offset row, and ties kept the first corner.
     - misses failures
     - The equalizer's imbalance under a saturating input is held to a quarter of the residual-offset row, with the trim residual in the rest, and the worst corner is picked by value over limit. The budget was then not met (1.185 mV at ss_85), so the sizing loop widens the equalizer from 4 µm to 20 µm (0.213 mV at ss_85).
     - ``tests/test_memory.py::test_equalized_imbalance_against_a_transient`` (1.111 mV simulated against 1.185 mV predicted at ss_85 for the 4 µm equalizer), and the memory cases on the sized comparator.
   * - R3-3
     - The supply estimate read 62.9 µA at fs 85 °C where a transient of the quantizer draws 163 µA to 172 µA, and the area estimate was below the drawn trimmed comparator alone.
     - breaks prediction row
     - ``sugtrim/estimates.py`` counts static paths and switched charge from the netlist at every corner, and the area from the drawn density of the comparator cells.
     - ``tests/test_estimates.py``: 143.6 µA estimated against 177.1 µA simulated for the whole quantizer at fs 85 °C (0.81), and 9,781 µm² against 9,094 µm² drawn for the trimmed comparator.
   * - R3-4
     - ``sugtrim netlist --sizes`` with an unreadable file sized anyway, overwrote another sizes.json and exited 0.
     - high
     - A file that exists but cannot be read fails with its name, and nothing is written.
     - ``tests/test_cli.py``
   * - R3-5
     - ``sugtrim layout`` with garbled, missing or incomplete sizes ended in a traceback, a width of 1e6 µm ran for minutes, and ``-j 0`` quietly ran 4 jobs.
     - high
     - Sizes are checked against bounds before drawing, each error names the file, key or value, and a job count below 1 is refused.
     - ``tests/test_cli.py``, ``tests/test_layout.py::test_missing_sizes_fail``
   * - R3-6
     - The extracted trimmed comparator held 50,651 resistors, 49,253 of them in one vss mesh, and one clock cycle did not finish in 25 CPU-minutes.
     - blocks the calibration and quantizer benches
     - The trim array's tap strips are contacted by single licons at most 20 µm apart instead of along their length, which brings the netlist to 3,354 resistors. KLU also needs a pivot tolerance of 0.01 (``pivrel`` in ``signoff/quantizer.toml``), without which a time point takes about 40 Newton iterations on this netlist.
     - ``doc/timing.rst``: 1.2 s a clock cycle at tt against 0.18 s for the comparator. ``tests/test_layout.py`` checks the tap contacts of the trim array and their reach.

Review of the lean switching
----------------------------

The plan's changes after the first landing were reviewed once before they were built (CR-1 to CR-5 in the plan's review). The rows below say what covers each in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The bench table did not fit the CI hour at 1,495 MOSFETs and about 15 s of CPU a clock cycle.
     - CI over 60 minutes
     - One bootstrap a side, one decoder a group for both sides: 497 MOSFETs.
     - ``tests/test_switching.py`` holds the count at 500 or fewer. ``doc/timing.rst``: 1.13 s a clock cycle at tt on the schematic against 4.14 s in the same deck before. ``make cosim-step`` (not in CI): the d_cosim bench at a 200 ps maximum step agrees with 50 ps within 2.9 µV at all 24 decisions, for 5.0 s against 9.0 s a clock cycle. The extracted quantizer is not drawn yet.
   * - CR-2
     - Transient noise puts a breakpoint at every noise step, so a fine step multiplies the cost of a cycle, and a 200 ps source under-reads the noise behind a 50 ps node.
     - CI over 60 minutes, noise under-read
     - The latch's noise source runs only in a window around each decision, with its step set from the latch's integration time (1.96 ns to 2.39 ns on the extracted comparator) and checked against half that step at tt. The noise sequences are written into the deck by the generator with a fixed seed, and their corners keep clear of the clock's.
     - ``tests/test_noise.py`` (step against a quarter of the integration time, corner clearance, a model run). The latch integrates for 1.96 ns to 2.39 ns on the extracted comparator at the locked corners and 0.88 ns on the schematic at tt, measured by each run. At tt, with 320 decisions a run, the bench read 0.0796 ± 0.0110 mV with a 200 ps latch step and 0.0827 ± 0.0109 mV with 100 ps, 4 % apart with a combined standard error of 19 %. At a 10 ps maximum step the bench gave the same 80 decisions as at 200 ps. A run costs 228 s to 304 s of CPU (``doc/timing.rst``).
   * - CR-3
     - A terminating unit switched as one more group of the complementary decoder moves the residue by a whole LSB.
     - blocks reuse
     - Each side's terminating unit has its own control, term_p or term_n, and only the side that the sixth decision names goes to vrefn.
     - ``rtl/tb/tb_sar_logic.v`` (side, timing and a residue within half an LSB over a ramp; fails on ``sar_term_swapped.patch`` and ``sar_term_early.patch``) and ``tests/test_switching.py`` (residue across code 40 within ±0.5 LSB times the attenuation; the wrong side reads -0.79 LSB and fails).
   * - CR-4
     - Two helper devices of the bootstrap held about 2.0 V drain to source while tracking and 2.6 V at its end.
     - device stress
     - A second cascode in the gate pull-down, no clamp sense of the boosted gate, and the bottom plate grounded before the gate is pulled down.
     - ``tests/test_switching.py`` at tt, ss -40 °C and ff -40 °C, both step directions: worst 2.006 V drain to source for 37 ps, nothing above 1.9 V for more than 100 ps. The pull-down cascode's drain-to-body junction holds about 3.19 V while tracking, as the boosted gate does to the substrate in any bootstrap; the test bounds it at 3.4 V, so the rule of no pair above VDD is not met for that junction.
   * - CR-5
     - The top plates hold the error times the attenuation, and the port wiring lowers the attenuation budget, which had no margin.
     - degrades the stretch row
     - The residue's scale is stated in ``doc/quantizer.rst``, and the sizing counts 14 fF a side of port wiring (``top_plate_wiring_ff`` 24 fF), which grows the unit capacitor until the attenuation holds 0.800 at sf -40 °C.
     - ``doc/sizing.md``. The ef_loop bench that divides by the extracted attenuation is not built yet. Pending: ``sugtrim:bench:ef_loop``.

Findings of the comparator benches
----------------------------------

The offset, noise and kickback benches of issue 11 found the cases below. Each row says what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CB-1
     - The comparator's valid is NOR(lp, ln). Near the trip point lp and ln rise together before regeneration parts them, so the NOR fires at a fixed time while outp comes later by τ ln(1/input). Through valid_delay, valid rises less than 0.25 ns after outp for inputs within 0.60 mV of the trip point at ff -40 °C (0.11 mV at tt 27 °C, 0.10 mV at ss -40 °C) on the schematic, and within 8.5 mV at ff -40 °C on the extracted comparator. A decision that changes the SR latch can then be captured as the previous one, for inputs up to 0.13 mV on the schematic, where the margin is below the flip-flop's 0.14 ns setup.
     - low
     - None built. A wrong decision moves a code transition, with no bound after extraction, and the top plates still hold the true residue. The fix, when wanted, is a valid that needs one latch output high and the other low (no delay at large inputs, and near the trip point the regeneration the decision needs anyway); a longer valid_delay only moves the failing input down, at about 0.5 ns more at ss -40 °C to reach 0.01 mV.
     - ``tests/test_valid.py::test_valid_rises_after_a_decision_near_the_trip_point``, xfail (strict): 0.6 mV above the trip point at ff_m40 the margin is 0.224 ns. The 10 mV cases pass at every corner on the schematic (least 0.310 ns at fs_m40). After extraction, inside the quantizer, they fail at tt, ss -40 °C and fs -40 °C.
   * - CB-2
     - The kickback dummies over-compensate. As a dummy's shorted drain falls, its channel adds up to about 20 fF to its 5 fF of overlap, against 5 fF to 9 fF of gate-drain capacitance in the input device, so with the latch fired at 1 LSB the top-plate difference moves 0.06 to 0.08 LSB towards the threshold. The loop filter reads the residue in that latched state.
     - low
     - None built. Shorter dummies would lower the over-compensation, but no run has tried them.
     - ``signoff run`` prints ``kickback.top_plate_lsb`` through a stretch row without a limit (0.32 to 0.44 LSB worst, at 23 LSB while latched; 0.04 to 0.05 LSB after reset). ``tests/test_kickback.py`` compares the latched kick at 1 LSB with a hand calculation from the input pair's and the dummies' capacitances (-0.096 LSB by hand against -0.084 LSB simulated at tt).
   * - CB-3
     - Near the trip point the SR latch outputs of the extracted comparator crossed mid-supply up to 5.24 ns after the clock edge, so an offset bench that reads the decision 5 ns after the edge voided tt sample 2.
     - void runs
     - The bisection reads each decision, and steps the input, 10 ns after the rising clock edge, while the equalizer still holds the pre-amplifier's outputs together.
     - ``tests/test_benches.py`` on the ideal comparator; the sign-off's 49 offset runs.
