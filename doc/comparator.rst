Comparator
==========

The comparator resolves one bit of the quantizer in each 25 ns clock cycle. It is made of a continuous pre-amplifier, a PMOS-input StrongARM latch that evaluates while ``clk`` is high, and a NOR SR latch that holds the decision until the next evaluation. ``outp`` goes high when ``vinp`` is above ``vinn``. Two cells are drawn: ``comparator`` is the core, and ``comparator_trim`` adds the offset trim of the quantizer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vinp, vinn
     - in
     - differential input, common mode at vcm
   * - vcm
     - in
     - 0.9 V, gate of the bias replica's input device
   * - ibias
     - in
     - 10 µA, sunk into the cell
   * - clk
     - in
     - evaluates while high, resets the latch while low
   * - outp, outn
     - out
     - SR latch outputs
   * - trim0 to trim4
     - in
     - trim code, offset binary (``comparator_trim`` only)
   * - cal
     - in
     - turns on the calibration cell during the trim search (``comparator_trim`` only)
   * - valid
     - out
     - high once the latch has decided, low again when clk falls
   * - vdd, vss
     - supply
     - 1.8 V and ground

Circuit
-------

The pre-amplifier is an NMOS pair loaded by diode-connected PMOS devices in parallel with a cross-coupled PMOS pair. The cross-coupled pair cancels part of the diode conductance, which sets the gain near 10. Two NMOS devices with source and drain shorted connect each input to the opposite output, and cancel the kickback that the input pair's gate-drain capacitance carries back to the inputs.

The tail is a four-unit mirror of a reference device that carries ``ibias``. The reference sits under a replica of one input device, whose gate is at ``vcm``, so its drain sits at the tail's drain voltage and the mirror copies 40 µA at every corner.

The StrongARM latch has a PMOS input pair, because the pre-amplifier output sits at 0.4 V to 0.6 V. Its outputs and internal nodes are reset low while ``clk`` is low, which is the hold state of the NOR SR latch. A NOR of the two latch outputs and an inverter give ``valid``.

The pre-amplifier's output pole is 7.5 ns to 9 ns, so on its own it would carry a large input over into the next decision. Two NMOS switches, gated by the latch outputs, short the pre-amplifier outputs from the moment the latch decides until ``clk`` falls. The SAR logic moves the DAC on the rising edge of ``valid``, so the top plates settle while the outputs are shorted, and each evaluation starts from balance with the DAC settled.

The trimmed comparator (``comparator_trim``) adds five binary trim cells and a calibration cell. Each unit is a stack of two long NMOS devices mirrored from ``ibias``. Trim bit k steers cell k into the positive pre-amplifier output when high, which acts as a positive input, and into the negative one when low. While ``cal`` is high the calibration cell sinks one unit from the negative output, which moves the threshold by half a step, so the calibration search rounds to the nearest code. The 32 units sit in one array with each binary cell in common centroid.

Valid and the decision
----------------------

``valid`` comes from a NOR of the latch outputs, which is a shorter path than the SR latch, so it rises before ``outp`` or ``outn`` has settled. With 10 mV decisions and 5 fF loads it leads them by 0.09 ns to 0.15 ns over the 15 corners. A circuit that captures the decision on ``valid`` must therefore delay it. The quantizer passes it through four long-channel inverters (cell ``valid_delay``), and the rule is that its ``valid`` rises at least 0.25 ns after ``outp`` or ``outn`` crosses mid-supply, above the 0.14 ns setup time of a sky130_fd_sc_hd__dfxtp_1 at tt. ``tests/test_valid.py`` checks the rule at every corner on the schematic. On the schematic, with the sizes of ``tests/cases/mismatch_fixture.json``, it found a least margin of 0.310 ns, at fs_m40 for a decision of ``outn`` (working tree on top of commit 6314eda). The extracted comparator fails the rule. Inside the quantizer, ``valid`` rises less than 0.25 ns after ``outp`` for 10 mV decisions at tt, ss -40 °C and fs -40 °C (quantizer runs with the extracted comparator_trim, described in the message of commit 6b041da).

On the schematic the rule holds for 10 mV decisions only. Near the trip point lp and ln rise together before regeneration parts them, and the NOR switches on their common rise, so the comparator's ``valid`` rises at a fixed time (1.99 ns after the clock edge at tt on the schematic) while ``outp`` keeps moving later by τ ln(1/input), with τ of 0.12 ns to 0.21 ns on the schematic and 0.22 ns to 0.26 ns on the extracted comparator. Through ``valid_delay`` the margin falls below 0.25 ns for inputs within 0.11 mV of the trip point at tt, 0.10 mV at ss -40 °C and 0.60 mV at ff -40 °C on the schematic with the design's sizes, and within 1.2 mV at tt and 8.5 mV at ff -40 °C on the extracted comparator (outp decisions, working tree on top of commit 6314eda, 10 ps maximum step, inputs placed from a bisection of the trip point to 2 µV). Only a decision that changes the SR latch is exposed. It can then be captured as the previous one, which moves a code transition, while the residue on the top plates stays the true one. After extraction, 10 mV decisions already fall below the flip-flop's 0.14 ns setup, so this page gives no bound on how far a code transition moves. ``tests/test_valid.py`` keeps the case 0.6 mV from the trip point at ff_m40 as an expected failure.

Sizes
-----

``sugtrim design specs/quantizer.yaml`` writes the sizes and the reason for each into ``build/quantizer/sizes.json``, and the report ``doc/sizing.md`` gives the equation and binding corner behind each. The input pair is set by its share of the offset budget, with A_VT taken at its own geometry from ``sugtrim fit``. The loads are set by the gain and by their share of the offset. The latch and the logic are at minimum length, with even finger counts for common-centroid pairs.

Layout
------

``sugtrim layout comparator`` draws the cell with klayout.db into ``build/gds/comparator.gds``. The input pair, the PMOS loads and the three latch pairs are ABBA rows, each with tied-off dummy fingers at both ends. Every port is a met3 pin labelled in the top cell. Each row's taps are placed by the generator, which refuses a row whose diffusion would lie more than 15 µm from its tap strip. Signoff's DRC judges the latch-up rules (LU.2 and LU.3 in Magic's full rules) on the drawn cell. DRC, LVS and extraction pass through ``signoff run signoff/quantizer.toml``.

Operating point
---------------

These figures come from ``sugtrim op --netlist build/extracted/comparator.spice`` on the netlist that ``signoff extract signoff/quantizer.toml comparator`` writes, as ``.ci/run`` ran it on a clean clone of commit d026d26, with the 20 µm equalizer. The latch current is the StrongARM tail current averaged from 150 ps to 300 ps after ``clk`` rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (µA)
     - Tail drain (V)
     - Latch (µA)
   * - tt_m40
     - 39.91
     - 0.169
     - 48.0
   * - tt_27
     - 39.94
     - 0.201
     - 55.1
   * - tt_85
     - 39.98
     - 0.225
     - 59.8
   * - ss_m40
     - 39.86
     - 0.156
     - 58.5
   * - ss_27
     - 39.91
     - 0.188
     - 69.6
   * - ss_85
     - 39.94
     - 0.212
     - 75.2
   * - ff_m40
     - 39.95
     - 0.182
     - 42.3
   * - ff_27
     - 39.98
     - 0.214
     - 46.8
   * - ff_85
     - 40.10
     - 0.239
     - 50.7
   * - sf_m40
     - 39.95
     - 0.192
     - 44.5
   * - sf_27
     - 39.97
     - 0.224
     - 51.3
   * - sf_85
     - 39.98
     - 0.248
     - 55.5
   * - fs_m40
     - 39.85
     - 0.146
     - 52.9
   * - fs_27
     - 39.91
     - 0.178
     - 60.2
   * - fs_85
     - 39.99
     - 0.202
     - 65.3

Offset before trim
------------------

The offset bench (``benches/offset.sp``) finds the trip point by bisection of the differential input. The input starts at 0 mV and each decision moves it by half the remaining range towards the trip point: 12.8 mV after the first decision, then 6.4 mV, and so on down to 0.05 mV after the ninth. It moves down after ``outp`` and up after ``outn``. After nine decisions (nine clock cycles) the input sits at the midpoint of a 0.1 mV interval, which the bench prints as ``offset.pretrim_mv``. When the decision never changes, it prints the end of the range, +25.6 mV or -25.6 mV exactly, so any trip point beyond ±25.5 mV reads as the range end. The range covers the widest trim range (±14.4 mV at ff_85) with 11 mV to spare. Each decision is read 10 ns after its rising clock edge, and the input steps at the same moment, while the equalizer still holds the pre-amplifier outputs together. On the extracted comparator the SR latch outputs crossed mid-supply up to 5.0 ns after the edge. The decisions are held in XSPICE flip-flops, and the input is set from their bridged outputs only. A run whose decisions are not exactly one of ``outp`` and ``outn``, or whose input does not match its decisions, stops with an error and prints no figure. ``sugtrim offset-summary`` collects the figure from every run of a sign-off.

The figures below come from the two-core CI run of commit 0f33eb4, with the bisection bench (``signoff run signoff/quantizer.toml`` on the extracted comparator with parasitics "rc", printed by ``sugtrim offset-summary``). The samples use signoff's fixed mismatch seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - No mismatch (mV)
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - tt
     - 30
     - -0.25
     - -0.063
     - 1.737
     - -3.05
     - 3.65
   * - ss_hot
     - 5
     - -0.25
     - -0.970
     - 2.711
     - -3.05
     - 3.55
   * - ss_cold
     - 5
     - -0.15
     - -0.890
     - 2.242
     - -2.95
     - 2.75
   * - ff_cold
     - 5
     - -0.15
     - -0.930
     - 2.459
     - -2.95
     - 3.15

The sizing predicts 1.40 mV at tt_27 (``doc/sizing.md``). The next section compares it with 200 samples. The samples at the other corners are the first five draws of the tt samples, which happen to read wide (-3.05 mV to +3.65 mV at tt too), so their sigmas say little on their own. The -0.15 mV to -0.25 mV without mismatch is what is left of the routing offset described in ``doc/design_review.rst`` (S-2), within the 0.2 mV resolution of the fine ramp. The layout with the 4 µm equalizer, at commit 31f073d, gave a sigma of 1.66 mV at tt and +0.1 mV to +0.3 mV without mismatch. Widening the equalizer changed the order in which the kit draws each device's mismatch, so no sample can be compared one for one between the two runs.

Offset sigma against the sizing
--------------------------------

The pre-trim offset sigma was measured on 200 schematic samples at tt, outside CI, with ``signoff sim signoff/quantizer.toml offset --schematic --corner tt --samples 200 -j 1 --out build/predictions/offset200`` on commit 34a37e3, which still used the ramp bench with 0.2 mV fine steps. ``doc/offset_sigma.csv`` holds the figures. The sigma is 1.542 mV, and the chi-square distribution puts its 95 % confidence interval at 1.404 mV to 1.710 mV. The mean is -0.106 mV. The sizing predicts 1.400 mV at tt_27, so the measured sigma is 1.10 times the prediction, within the 25 % that the prediction row asks for. Blocks of 30 consecutive samples of the same run read 1.24 mV to 1.70 mV, which is the spread to expect of the 30 samples of a sign-off. The same 30 seeds that the sign-off draws at tt read 1.57 mV on the schematic of this run and 1.75 mV on the extracted comparator of commit d026d26. ``python3 -m sugtrim predictions`` prints the comparison after each sign-off. It judges the committed 200-sample figure and the kT/C noise against the 25 % band, and prints the sigma of the sign-off's own 30 extracted samples beside them as a score, because 30 samples know a sigma only to about ±13 %.

To find each device's share, the same bench was run without mismatch, with a DC step in series with one device's gate in each direction. Each share is the slope times the kit's threshold sigma of the pair.

.. list-table::
   :header-rows: 1

   * - Pair
     - Threshold sigma (mV)
     - Slope
     - Share (mV)
     - Sizing term (mV)
   * - pre-amplifier input, 20/1
     - 1.097
     - 1.000
     - 1.097
     - 1.085
   * - diode loads, 13/2
     - 1.624
     - 0.280
     - 0.455
     - 0.456
   * - cross-coupled loads, 9/2
     - 1.952
     - 0.200
     - 0.390
     - 0.392
   * - latch input, 4/0.5
     - 5.856
     - 0.100
     - 0.586
     - 0.650
   * - latch cross-coupled NMOS, 1/0.15
     - 28.87
     - 0.0125
     - 0.361
     - not counted
   * - latch cross-coupled PMOS, 2/0.15
     - 15.12
     - 0.0075
     - 0.113
     - not counted

The shares add in quadrature to 1.43 mV, inside the confidence interval of the 200 samples. The sizing leaves out the latch's cross-coupled pairs, which add 0.38 mV in quadrature, and it refers the latch input pair through the developed gain of 8.5 where the bench shows a slope of 0.10. The two nearly cancel. Every other device, including the tail, the resets and the equalizer, moved the offset by less than the bench's 0.2 mV resolution at a 40 mV step.

The cell is 1510 µm² in this run (1419 µm² with the 4 µm equalizer), and the trimmed comparator 9094 µm².
