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

Rules that the parts keep
-------------------------

Calibration mode
   While ``cal`` is high, the top-plate switches are closed, so both top plates sit at vcm, the input switches stay open whatever ``track`` does, and every bottom plate is at vcm. The comparator therefore sees its own offset only, even straight after a full-scale conversion (R2-1). At tt, with ``track`` high just after a full-scale sample, the top plates sit at 0.8994 V and differ by 12 µV (``tests/test_cells.py``).

Rounding cell
   The trim cells are steered between the two pre-amplifier outputs, so one code step moves the current difference by two units. The calibration-only cell is one whole unit, switched on at one output while ``cal`` is high, which shifts the threshold by half a step. The sign-only search then leaves at most half the local step (DR-1, R2-2).

Input switch
   The bootstrapped input switch must never see more than VDD from gate to source or gate to drain. An unboosted transmission gate brings the bottom plates near the input before the boosted gate rises, because the plates may still sit at vrefn or vrefp from the last conversion (R2-3). At tt the input switch peaks at 1.69 V gate to source and gate to drain for full-scale steps both ways (``tests/test_cells.py``).

Residue
   The noise-shaping ADC needs the error left after all six bits. One side's terminating unit is switched by the sixth decision, which moves the top plates by half an LSB, and the top plates are brought out for the loop filter. This changes the ports above, so it will get a design review of its own before it is built (R2-4).

Decision capture
   The SAR logic captures ``outp`` on the rising edge of ``valid``. The comparator's own ``valid`` leads its outputs, so the quantizer delays it through the ``valid_delay`` cell, and ``valid`` must rise at least 0.25 ns after ``outp`` or ``outn`` crosses mid-supply at every corner (``tests/test_valid.py``, ``doc/comparator.rst``).

Noise bench
   The transient S-curve of the noise bench carries noise sources for the latch's devices as well as the pre-amplifier's, each sized at its corner (R2-5).

Conversion with the SAR logic
-----------------------------

The SAR logic (``rtl/sar_logic.v``) steps through eight phases of one clock cycle each. ``track`` rises at the falling edge of ``clk`` in phase 7 and falls at the falling edge in phase 1, half a cycle before the first decision (the MSB) in phase 2. Decision k is captured at the rising edge of ``valid`` in phase k + 1, while the comparator's equalizer is on, and group 5 - k moves at once. When ``valid`` does not rise, the falling edge of ``clk`` captures the SR latch instead.

When ``outp`` is high, group g of the positive side goes to vrefn (``dac_p`` low) and group g of the negative side to vrefp (``dac_n`` high), which lowers the top-plate difference by 2^g LSB.

The sixth decision moves no group. It sends one terminating unit to vrefn instead, the positive side's when ``outp`` is high (``term_p``) and the negative side's when it is low (``term_n``). This moves the top-plate difference by half an LSB, so ``topp`` and ``topn`` then hold the residue, the input less the code centre, within ±0.5 LSB times the attenuation. The control is high from the capture of the sixth decision in phase 7 until ``track`` rises at the falling edge of ``clk`` in the same phase, so the loop filter must sample the top plates within that half cycle. At every other time both controls are low and the terminating units sit at vcm or track the input. When ``valid`` does not rise in phase 7, the falling edge of ``clk`` captures the sixth decision just as ``track`` rises, so the code is still right but that conversion leaves no residue. ``rtl/tb/tb_sar_logic.v`` checks the side and timing of both controls, and the residue of its DAC model over a ramp through all 64 codes.

``make cosim`` runs ``rtl/sar_logic.v`` in Icarus Verilog through ngspice's d_cosim against ``build/netlist/quantizer.spice`` at tt, with the trim at code 16. A run of ``benches/cosim/run.py`` on the sources of commit e907259 converted -0.9 V, -0.1 V, +0.3 V and +1.1 V to codes 8, 29, 40 and 61, which are their ideal codes, in 891 s of ngspice. It is too slow for CI, which builds the netlist but does not run this bench. The run covers tt only, without mismatch.

Supply current and area
-----------------------

``sugtrim size`` estimates the supply current at every corner from the netlist as it is drawn up (``sugtrim/estimates.py``). The comparator draws its tail, bias and trim currents, and its latch charges its nodes once a clock cycle. Each bottom-plate switch cell is held through the tracking phase in a transient, because an operating point cannot hold the bootstrap capacitor's charge. Its static current at vcm, vrefp and vrefn comes from operating points weighted by the time each state lasts in a conversion, and every net whose stored charge grows between two states draws that charge from the supply. The quantizer's own gates are counted the same way, with the switch cells' inputs as their load. The tracking phase is the largest part at fs 85 °C. The clamp MGSC charges the gate-sense node gsx in subthreshold, so gsx only reaches about 1.3 V by the end of tracking and the inverter GS1 conducts throughout, whereas its DC level with the bootstrap capacitor held at its charge is 1.58 V. A count of stored charge leaves out the short-circuit current of the gates while their inputs cross mid-supply, so the estimate reads about a fifth low against a transient.

``tests/test_estimates.py`` checks the estimate at fs 85 °C, on the sizes of ``tests/cases/cells_sizes.json`` with the input at vcm, against transients over one conversion, and fails beyond 25 %:

.. list-table::
   :header-rows: 1

   * - Compared
     - Estimate
     - Transient
     - Ratio
   * - 16-unit switch cell, vrefn to vrefp
     - 1580 fC
     - 1971 fC
     - 0.80
   * - quantizer, vdd and vrefp
     - 143.6 µA
     - 177.1 µA
     - 0.81

The area estimate gives every MOSFET finger its drawn footprint, its width grown by 0.68 µm of gate ends and its length by 0.29 µm of contacted diffusion, times a density of 4.40. Both figures and the density come from ``comparator.gds`` and ``comparator_trim.gds`` as drawn. Each capacitor array takes an odd array of 7 by 9 slots with its ring of dummy units at the unit's side plus 2 µm, and each bootstrap capacitor its plate plus the same spacing. The trimmed comparator comes to 9781 µm² against 9094 µm² drawn, and the quantizer to about 24,900 µm².
