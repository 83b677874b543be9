Quantizer
=========

The quantizer samples a differential input on the bottom plates of two MiM capacitor arrays and converts it to 6 bits in 6 clock cycles with Vcm-based switching. Each array holds 32 units in binary groups of 16, 8, 4, 2 and 1, and one terminating unit. The trimmed comparator of ``doc/comparator.rst`` resolves one bit a cycle. ``sugtrim netlist`` writes the whole quantizer into ``build/netlist/quantizer.spice``. Its layout is not drawn yet. This page gives the rules that the parts keep, including those that came out of the second design review (``doc/design_review.rst``).

Because bottom-plate sampling inverts the sample, the array on the comparator's ``vinp`` samples ``vinn``, and the other array samples ``vinp``. ``outp`` is then high when ``vinp`` is above ``vinn``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vinp, vinn
     - in
     - differential input, 0.3 V to 1.5 V each
   * - vrefp, vrefn, vcm
     - in
     - 1.5 V, 0.3 V and 0.9 V
   * - ibias
     - in
     - 10 µA, sunk
   * - clk
     - in
     - comparator clock, evaluates while high
   * - track
     - in
     - high while the bottom plates follow the input and the top plates are held at vcm
   * - dac_p[4:0], dac_n[4:0], dac_en[4:0]
     - in
     - per-group decisions and enables from the SAR logic
   * - term_p, term_n
     - in
     - from the SAR logic after the sixth decision, high to send that side's terminating unit to vrefn
   * - cal
     - in
     - foreground calibration
   * - trim[4:0]
     - in
     - trim code, offset binary
   * - outp, outn
     - out
     - comparator decision
   * - valid
     - out
     - the decision is valid; the SAR logic moves the DAC on its rising edge
   * - topp, topn
     - out
     - top plates, which hold the residue after the sixth decision, scaled by the top-plate attenuation (0.80 to 0.82)
   * - vdd, vss
     - supply
     - 1.8 V and ground

Bottom-plate switching
----------------------

Every bottom plate has an input switch, a pre-charge transmission gate to its input, a vcm transmission gate and the reference switches (a PMOS to vrefp and an NMOS to vrefn, the terminating units vrefn only). One bootstrap a side drives the gates of all six input switches of that side, ``gp`` and ``gn``, because they share the input and the timing. Each binary group is one cell with both sides' plates and one decoder, because the two sides take complementary decisions: ``dac_p`` high sends the positive plate to vrefp and the negative plate to vrefn. Each side's terminating unit is a cell of its own, controlled by ``term_p`` or ``term_n``. The quantizer's own logic delays ``track`` for the top-plate switches to open first, closes the shared pre-charge, sequences both bootstraps and raises ``vok`` and ``h`` once both boosted gates are down.

.. list-table::
   :header-rows: 1

   * - Cell
     - Copies
     - MOSFETs each
     - Contents
   * - bootstrap
     - 2
     - 11
     - capacitor CB and its charging PMOS, bottom-plate ground and input switch, the pass PMOS and its three helpers, and the gate pull-down MCU, MCL, MOFF with the pull-up MUP of their middle node ``m1``
   * - group16 to group1
     - 1 each
     - 44
     - 14 switches of both plates, the decoder (one NAND2, two NOR3, one NAND4 and three inverters)
   * - terminal
     - 2
     - 24
     - 6 switches and the decoder of one terminating unit
   * - quantizer
     - 1
     - 74
     - top-plate switches and drivers, track, pre-charge, boost and hold timing
   * - comparator_trim, valid_delay
     - 1 each
     - 125 and 8
     - trimmed comparator and the delay of ``valid``

The quantizer holds 497 MOSFETs in all (``sugtrim netlist`` prints every cell's count), and ``tests/test_switching.py`` holds it at 500 or fewer.

When ``track`` rises, the groups open their vcm and reference switches, and four delay stages later the pre-charge closes and brings every plate near its input. Two stages after that, the bootstrap connects its capacitor to the gate, which rises to the input plus about 1.7 V, and the pre-charge opens. When the boost ends, the bootstrap first grounds the capacitor's bottom plate while the pass device is still on, which brings the gate down to about VDD, and only a delay later pulls the gate to ground through the two cascodes MCU and MCL. The cascodes therefore never hold more than VDD, and ``m1`` stays at VDD through tracking, so it can be sensed as a logic node: the vcm switches close once ``m1`` of both sides is low. The delays that only matter when ``track`` rises are built from inverters whose device that turns on is long and narrow, because a long device that turns off fast kicks its output past the rail.

``tests/test_switching.py`` steps the input full scale both ways at tt 27 °C, ss -40 °C and ff -40 °C, with each side's plates last at the reference opposite to the next input and the comparator stubbed, and checks every terminal pair of the 364 MOSFETs of the switching cells and the quantizer's own logic. A run on the working tree after commit 862e655 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst pair
     - Longest above 1.9 V
     - Cascode junction
     - Least break-before-make gap
     - Supply, tracking and holding
   * - tt 27 °C
     - MPCT2P drain-source 1.996 V, 12 ps above 1.9 V
     - SW2.MRAPN gate-drain, 97 ps (1.950 V)
     - 3.189 V
     - 40 ps
     - 0.112 µA and 0.052 µA
   * - ss -40 °C
     - MPCT0P drain-source 2.006 V, 37 ps above 1.9 V
     - SW2.MRAPN gate-drain, 98 ps (1.936 V)
     - 3.192 V
     - 40 ps
     - 0.089 µA and 0.065 µA
   * - ff -40 °C
     - MPCT2P drain-source 2.006 V, 12 ps above 1.9 V
     - SW2.MRAPN gate-drain, 92 ps (1.946 V)
     - 3.183 V
     - 15 ps
     - 0.078 µA and 0.064 µA

The input switches peak at 1.712 V to 1.718 V gate to source and gate to drain. At every corner the plates come within 0.002 mV of the input by the end of two clock cycles of tracking and within 1 µV of vcm before the first decision, and the top plates within 0.21 mV of vcm. At tt the vrefp switch settles seven time constants 0.95 ns (16 units) and 1.41 ns (1 unit) after its gate falls, against 1.31 ns from the sizing.

The residue test drives the quantizer at tt with the decisions of an ideal SAR for five inputs across code 40. While the comparator holds the sixth decision, the top-plate difference reads -0.395, -0.198, 0.000, +0.198 and +0.395 LSB times the attenuation (0.822), against -0.4, -0.2, 0, +0.2 and +0.4 ideally, and -0.423 to +0.425 LSB after the comparator has reset. The terminating unit switched on the wrong side reads -0.791 LSB, which fails the check.

One clock cycle of the whole quantizer at tt on the schematic, at a 200 ps maximum step, costs 1.13 s of CPU (11.30 s for 10 cycles, 6,946 Newton iterations over 1,813 time points), against 4.14 s (41.37 s, 7,064 iterations over 1,817 time points) with the previous switching in the same deck.

Rules that the parts keep
-------------------------

Calibration mode
   While ``cal`` is high, the top-plate switches are closed, so both top plates sit at vcm, the input switches stay open whatever ``track`` does, and every bottom plate is at vcm. The comparator therefore sees its own offset only, even straight after a full-scale conversion (R2-1). At tt, with ``track`` high just after a full-scale sample, the top plates sit at 0.8994 V and differ by 12 µV (``tests/test_cells.py``). Drive ``start`` of ``rtl/trim_cal.v`` high for one clock cycle. The search starts again at every falling edge of ``clk`` at which ``start`` is high and ``cal`` is low, so a ``start`` held high keeps the quantizer in calibration mode.

Rounding cell
   The trim cells are steered between the two pre-amplifier outputs, so one code step moves the current difference by two units. The calibration-only cell is one whole unit, switched on at one output while ``cal`` is high, which shifts the threshold by half a step. The sign-only search then leaves at most half the local step (DR-1, R2-2).

Device stress
   No device of the switching, the quantizer's own logic included, may hold more than VDD + 0.1 V between any two of its terminals (gate to source, gate to drain, drain to source, and the body to the source and the drain), except for an edge spike of at most VDD + 0.25 V that stays above VDD + 0.1 V for at most 100 ps. The one exception is the drain of the pull-down's upper cascode MCU. It sits on the boosted gate, so its junction to the substrate holds the input plus VDD while tracking, as the boosted gate does in any bootstrap, and it is held below 3.4 V instead.

Break-before-make
   Each switch of a bottom plate closes only once the others of its plate are seen open. The vcm and reference switches sense each other's gates, and the vcm switches wait for both boosted gates to be pulled down and the pre-charge to be open (``vok``). The pre-charge closes a fixed delay after ``track`` rises (four of the six stages before ``late``), in which the reference and vcm switches open. ``dac_p`` and ``dac_n`` must be complements while a group's ``dac_en`` is high, because the decoder of a group does not sense its own two reference pairs against each other.

Static current
   Every logic node swings rail to rail while tracking and while holding, so the switching draws only leakage between the edges.

Residue
   After the sixth decision, ``term_p`` or ``term_n`` sends one side's terminating unit to vrefn, which moves the top-plate difference by half an LSB (R2-4, CR-3). The residue on ``topp`` and ``topn`` is the input less the code centre times the attenuation, within ±0.5 LSB times the attenuation, both while the comparator holds the sixth decision and after it has reset. The sizing counts 14 fF a side for the wiring to the ports, 150 µm of minimum-width met3 at the kit's 12.37 aF/µm² and 40.99 aF/µm, in the top-plate parasitic (``top_plate_wiring_ff``, 24 fF with the wiring to the comparator).

Decision capture
   The SAR logic captures ``outp`` on the rising edge of ``valid``. The comparator's own ``valid`` leads its outputs, so the quantizer delays it through the ``valid_delay`` cell, and ``valid`` must rise at least 0.25 ns after ``outp`` or ``outn`` crosses mid-supply at every corner (``tests/test_valid.py``, ``doc/comparator.rst``). The schematic meets this for 10 mV decisions. The extracted comparator does not, because ``valid`` rises less than 0.25 ns after ``outp`` for 10 mV decisions at tt, ss -40 °C and fs -40 °C, so the SAR logic cannot count on this margin.

Noise bench
   The transient S-curve of the noise bench carries noise sources for the latch's devices as well as the pre-amplifier's, each sized at its corner (R2-5).

Conversion with the SAR logic
-----------------------------

The SAR logic (``rtl/sar_logic.v``) steps through eight phases of one clock cycle each. ``track`` rises at the falling edge of ``clk`` in phase 7 and falls at the falling edge in phase 1, half a cycle before the first decision (the MSB) in phase 2. Decision k is captured at the rising edge of ``valid`` in phase k + 1, while the comparator's equalizer is on, and group 5 - k moves at once. When ``valid`` does not rise, the falling edge of ``clk`` captures the SR latch instead.

The first conversion after power-up is wrong, because the bootstrap capacitors charge only while ``track`` is low, so discard it.

When ``outp`` is high, group g of the positive side goes to vrefn (``dac_p`` low) and group g of the negative side to vrefp (``dac_n`` high), which lowers the top-plate difference by 2^g LSB.

The sixth decision moves no group. It sends one terminating unit to vrefn instead, the positive side's when ``outp`` is high (``term_p``) and the negative side's when it is low (``term_n``). This moves the top-plate difference by half an LSB, so ``topp`` and ``topn`` then hold the residue, the input less the code centre, within ±0.5 LSB times the attenuation. The control is high from the capture of the sixth decision in phase 7 until ``track`` rises at the falling edge of ``clk`` in the same phase, so the loop filter must sample the top plates within that half cycle. At every other time both controls are low and the terminating units sit at vcm or track the input. When ``valid`` does not rise in phase 7, the falling edge of ``clk`` captures the sixth decision just as ``track`` rises, so the code is still right but that conversion leaves no residue. ``rtl/tb/tb_sar_logic.v`` checks the side and timing of both controls, and the residue of its DAC model over a ramp through all 64 codes.

``make cosim`` runs ``rtl/sar_logic.v`` in Icarus Verilog through ngspice's d_cosim against ``build/netlist/quantizer.spice`` at tt, with the trim at code 16, at a 200 ps maximum step. It reads each code, the top-plate difference 0.2 ns before each of the six clock edges where the comparator decides, and the residue 1 ns before ``track`` rises. The four input levels, -0.88125 V, -0.09375 V, +0.31875 V and +1.10625 V, lie half an LSB from the edges of their codes. ``benches/cosim/check.py`` passes a conversion whose code is the ideal one and whose residue is within half an LSB. ``make cosim-step`` runs the bench at 200 ps and at 50 ps side by side, and fails when the top-plate difference before any decision differs by more than 0.5 mV between the two runs. The bench is too slow for CI, which builds the netlist but does not run it. It covers tt only, without mismatch.

A run of ``make cosim-step`` on the working tree on top of commit 34a37e3 converted the four levels to 8, 29, 40 and 61, their ideal codes, at both steps. Before the sixth decision, the top-plate difference was ±16.6 mV, half an LSB times an attenuation of 0.885, and the residue after the terminating unit was within 6.3 µV of zero, as it should be for levels at the centre of their codes. Before the first decision the difference was -0.7407 V for -0.88125 V, an attenuation of 0.841. The attenuation is larger for small top-plate differences than for large ones, and both figures are above the 0.811 that the sizing predicts at tt 27 °C (``doc/sizing.md``). For the 656 fF of DAC capacitance a side (32 units of 20.5 fF), the two attenuations mean about 85 fF and 124 fF of top-plate parasitic, where the sizing counts 152.2 fF, so the sizing's attenuation errs on the safe side. The 200 ps and 50 ps runs agreed within 2.9 µV at every decision (``doc/timing.rst``).

Kickback bench
--------------

The kickback bench (``benches/kickback.sp``, written by ``python3 -m sugtrim.kickback``) measures how far the
differential top-plate voltage moves when the comparator fires on floating top plates. Plain sources drive the
SAR controls and the clock, which fires only at the planned edges. Each of the two conversions tracks one LSB,
+1 LSB in the first and -1 LSB in the second, and fires twice with the DAC held. In the next cycle the clock
stays low while groups 4 and 3 move 24 LSB against the sample, and the comparator fires twice more at -23 or
+23 LSB. A run is 16 clock cycles at a 200 ps maximum step.

For each decision the bench reads the top plates 0.2 ns before the rising edge, 0.2 ns before the falling
edge (latched) and 0.2 ns before the next rising edge (after reset). The post-processing
(``python3 -m sugtrim.kickback --post``) divides each differential change by 37.5 mV times the attenuation
that the run measures at the first decisions, so the kick is given in LSB of the input, on the scale that
the decisions and the residue read use. It prints the worst magnitude as ``kickback.top_plate_lsb``, the
worst of each kind as ``latched_lsb`` and ``reset_lsb``, the worst common-mode change in mV as
``common_mv``, and the attenuation. A run fails when a decision is unresolved or against the sign of its
level, or when the attenuation lies outside 0.5 to 1.0.

.. list-table:: Schematic, ``signoff run`` of a copy of ``signoff/quantizer.toml`` with the bench and a stretch row, ``--only spec``, working tree on top of commit 492c050
   :header-rows: 1

   * - Corner
     - top_plate_lsb
     - reset_lsb
     - Latched kick at 1 LSB
     - common_mv
     - Attenuation
   * - tt
     - 0.431
     - 0.053
     - 0.077
     - 2.0
     - 0.889
   * - ss_hot
     - 0.384
     - 0.049
     - 0.070
     - 3.2
     - 0.911
   * - ss_cold
     - 0.318
     - 0.041
     - 0.057
     - 2.7
     - 0.894
   * - ff_cold
     - 0.444
     - 0.054
     - 0.078
     - 3.7
     - 0.855

The worst figure comes from the latched state at 23 LSB. There the equalizer removes a saturated
pre-amplifier output and the tail moves by about 0.14 V. That state never meets a decision or the residue
read, because the DAC moves and the comparator resets first, and after reset the kick falls to 0.05 LSB.
At 1 LSB the latched kick is 0.06 to 0.08 LSB toward the threshold, and its sense follows the decision.
``tests/test_kickback.py`` checks this kick at tt against a hand calculation from the gate-drain and
gate-source capacitances of the input pair and the dummies (ngspice operating points along the path) and
the top-plate capacitance. It gives -0.096 LSB against -0.084 LSB simulated. The dummies over-compensate at
this level, because their channel adds up to 20 fF as their shorted drain falls, against 5 fF to 9 fF of
gate-drain capacitance in the input device.

kT/C noise
----------

The kT/C noise is measured by ``python3 -m sugtrim predictions``. It runs the tracking network of ``build/netlist/quantizer.spice`` at tt 27 °C with track high, the comparator in reset and the boosted gates held at vcm + 0.9 vdd by sources, because the bootstrap capacitor has no DC path. What the quantizer keeps is the charge that the top-plate switches bring onto the plates, so the deck integrates the sensed switch currents and takes its noise from 1 Hz to 1 THz. Referred to the input by the array capacitance, the noise is 0.1119 mV against 0.112 mV predicted by 2kT/(32 Cu) (working tree on top of 6314eda). With the top-plate capacitance that the deck measures (714.5 fF differentially, against 655.4 fF of array), sqrt(2kT C_top)/C_array gives 0.1174 mV. The measured value is 0.953 of that, because the kit's top-plate switch gives 0.908 of kT/C on a capacitor, and the biased comparator adds about 5 %. With resistor switches and the comparator unbiased, the deck gives the hand value within 0.3 %. You will read 0.197 mV from the top plates' voltage while tracking, but that is not the sampled noise: at high frequency the bottom plates float with the top plates.

Supply current and area
-----------------------

``sugtrim size`` estimates the supply current at every corner from the netlist as it is drawn up (``sugtrim/estimates.py``). The comparator draws its tail, bias and trim currents, and its latch charges its nodes once a clock cycle. The switching cells and the quantizer's own gates are held through the tracking phase in a transient, because an operating point cannot hold the bootstrap capacitors' charge. Their static current in each later state comes from operating points weighted by the time each state lasts in a conversion, and every net whose stored charge grows between two states draws that charge from the supply. A count of stored charge leaves out the short-circuit current of the gates while their inputs cross mid-supply, so the estimate reads about a sixth low against a transient.

The table compares the estimate with a transient of the whole quantizer through one conversion at each corner (``python3 benches/supply/run.py``, on the sizes of a fresh ``sugtrim design`` of the working tree on top of commit 2e9f5bc with the lean switching of 497 MOSFETs). ``tests/test_estimates.py`` repeats the comparison at fs 85 °C and for one group cell, and fails beyond 25 %.

.. list-table:: Supply current over one conversion, vdd and vrefp, on the schematic with the input at vcm
   :header-rows: 1

   * - Corner
     - Transient (µA)
     - Estimate (µA)
     - Ratio
   * - tt_m40
     - 86.5
     - 73.0
     - 0.84
   * - tt_27
     - 87.3
     - 74.1
     - 0.85
   * - tt_85
     - 89.8
     - 75.8
     - 0.84
   * - ss_m40
     - 86.2
     - 72.8
     - 0.84
   * - ss_27
     - 86.4
     - 73.8
     - 0.85
   * - ss_85
     - 89.3
     - 74.8
     - 0.84
   * - ff_m40
     - 87.1
     - 73.2
     - 0.84
   * - ff_27
     - 88.6
     - 74.8
     - 0.84
   * - ff_85
     - 95.8
     - 79.7
     - 0.83
   * - sf_m40
     - 84.6
     - 71.8
     - 0.85
   * - sf_27
     - 86.2
     - 72.9
     - 0.85
   * - sf_85
     - 88.0
     - 74.1
     - 0.84
   * - fs_m40
     - 87.1
     - 74.5
     - 0.86
   * - fs_27
     - 89.6
     - 75.5
     - 0.84
   * - fs_85
     - 92.5
     - 78.0
     - 0.84

The area estimate gives every MOSFET finger its drawn footprint, its width grown by 0.68 µm of gate ends and its length by 0.29 µm of contacted diffusion, times a density of 4.40. Both figures and the density come from ``comparator.gds`` and ``comparator_trim.gds`` as drawn. Each capacitor array takes an odd array of 7 by 9 slots with its ring of dummy units at the unit's side plus 2 µm, and each bootstrap capacitor its plate plus the same spacing. The trimmed comparator comes to 9781 µm² against 9094 µm² drawn, and the quantizer to 18,448 µm² with the lean switching (``doc/sizing.md``).
