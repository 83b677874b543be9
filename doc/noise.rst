Noise bench
===========

The noise bench measures the comparator's input-referred noise, ``noise.input_rms_mv``, which the ``noise`` row of the specification holds to at most 0.5 mV at every locked corner. It runs on the ``comparator`` cell, extracted with parasitics "rc" in sign-off, and on the schematic with ``--schematic``. One run is one corner. It sizes its noise sources from ``.noise`` at that corner, checks them in two static cases, finds the comparator's trip point without noise, and then takes an S-curve with the noise on. A post script fits a Gaussian CDF to the S-curve and prints the figure.

``python3 -m sugtrim.noise`` writes the deck ``benches/noise.sp`` from the specification. ``python3 -m sugtrim.noise fit --log RUN.log`` fits the S-curve of a run's log, and is the bench's post script in sign-off, where it reads ``run.log`` in ``$SIGNOFF_DIR``.

Steps of a run
--------------

#. ``.noise`` of the pre-amplifier, with the clock held low and both inputs at vcm, from ``v(xdut.xp,xdut.xn)`` to the differential input. The white floor of the input-referred density sizes the pre-amplifier source. The floor is the least value of the density where the power gain is at least 1 % of its low-frequency value, because further up capacitive feedthrough holds the schematic's gain near 1 % of its low-frequency value (in amplitude) while its noise keeps falling, and the density dips to 3.4 nV/√Hz at 10 GHz against a floor of 15.5 nV/√Hz.
#. ``.noise`` of the latch at its metastable point, with the clock held high. The pre-amplifier outputs are forced to their balanced level and a noiseless 1 mS conductance ties ``lp`` to ``ln``, because the untied latch settles into one of its states. The white floor of the differential current density at ``lp`` and ``ln``, taken in the same way, sizes the latch source. It holds the noise of every latch device as the regeneration nodes see it.
#. Before that ``.noise``, the run proves that its latch source reaches both nodes: an AC current into the source must move ``lp`` down and ``ln`` up by 10 Ω to 1 MΩ each, and the tied nodes must sit between 15 % and 85 % of the supply. A misspelled node name in ngspice creates a new floating node, which fails these checks.
#. Bisection of the trip point without noise over ±5.12 mV in 8 runs. Each run is two clock cycles and takes the second decision, because the first starts from the operating point with the pre-amplifier settled to its full gain.
#. The integration time of the latch in the last search run, from the clock's mid-point to ``lp`` and ``ln`` at a quarter of the supply on average. The run stops when the latch's noise step is longer than a quarter of it.
#. Two static cases. With the latch tied as for ``.noise`` and only the latch source on, the rms of ``v(lp) - v(ln)`` over 195 ns must lie within 0.8 to 1.25 of the rms that ``.noise`` predicts for that source. With the clock held low and only the pre-amplifier source on, the same holds for ``v(xp) - v(xn)`` over 1.95 µs.
#. The S-curve: one warm-up cycle, then 80 decisions, 10 at each of ±0.0625, ±0.1875, ±0.375 and ±0.75 mV around the trip point, in a fixed shuffled order. Each level is set 10 ns after a rising clock edge and each decision is read 12 ns after one.

Note that ngspice runs ``.noise`` only with its own sparse solver, and cannot return to it once KLU has run in the same session. Each ``reset`` takes KLU back from the options, so both ``.noise`` analyses come first, each after ``option sparse``, and every transient runs with KLU.

Noise sources
-------------

Each source is a sequence of unit Gaussian values, one per step and linear in between, that ``sugtrim/noise.py`` draws with a fixed seed and writes into the deck as a PWL source. The run scales it from ``.noise``: values of rms A every step T give a one-sided density of 2 A² T at low frequency, so a density S needs a gain of sqrt(S / 2T). ngspice's own sources do not serve. ``trnoise`` gave a different sequence in every run of the same deck, with the same ``.option seed``, ``setseed`` or ``rndseed``, and ``trrandom`` held a single value in every transient after a ``reset``.

.. list-table::
   :header-rows: 1

   * - Source
     - Where
     - Step
     - Runs
   * - pre-amplifier
     - a voltage in series with the differential input (``Epre``)
     - 1 ns, about an eighth of the pre-amplifier's 8 ns to 9 ns pole
     - the static case and the whole S-curve
   * - latch
     - a differential current from ``xdut.lp`` to ``xdut.ln`` (``Glatch``)
     - 200 ps, at most a quarter of the integration time
     - the static case, and in the S-curve from 0.5 ns before to 6 ns after each rising clock edge

Outside its window the latch is reset or holds a decision, so its noise does nothing there. Every value of a sequence is a breakpoint, and a breakpoint that falls within rounding of a clock corner stops ngspice with "timestep too small". Both steps therefore divide the 25 ns clock period, and the values sit 25 ps (latch) and 125 ps (pre-amplifier) after multiples of their steps. No noise corner that runs while the clock switches comes within 50 ps of a clock or S-curve corner. An earlier version with its pre-amplifier corners in the middle of each falling clock edge ran three times slower. A sequence that is not in use is moved out of the run by a PWL delay of 1 s, so the search runs carry no noise corners.

On the extracted comparator the integration time is 1.96 ns to 2.39 ns over the locked corners, and on the schematic 0.88 ns at tt, which sets the 200 ps step.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``input_rms_mv``
     - input-referred noise from the S-curve fit, or the fit's 95 % upper bound when at most one level is mixed (mV)
   * - ``input_rms_error_mv``
     - standard error of that figure from the fit (mV), printed when the fit has one
   * - ``bounded``
     - 1 when ``input_rms_mv`` is the upper bound
   * - ``centre_mv``
     - centre of the S-curve from the trip point of the search (mV)
   * - ``trip_mv``
     - trip point of the search (mV)
   * - ``integration_ps``
     - integration time of the latch (ps)
   * - ``latch_step_ps``, ``preamp_step_ps``
     - steps of the two sequences (ps)
   * - ``preamp_nv``, ``latch_pa``
     - white floors that size the sources (nV/√Hz at the input, pA/√Hz between ``lp`` and ``ln``)
   * - ``preamp_gain``
     - low-frequency gain of the pre-amplifier from ``.noise``
   * - ``preamp_rms_mv``
     - the pre-amplifier's white input noise over its whole band, settled, without the latch (mV)
   * - ``preamp_static_ratio``, ``latch_static_ratio``
     - transient rms over the rms that ``.noise`` predicts, in the static cases
   * - ``cycles``
     - clock cycles of the search and the S-curve, 97

A run that cannot give a figure fails: an S-curve that never crosses or falls as the input rises, a decision read with ``outp`` and ``outn`` less than half the supply apart, a missing or garbled S-curve line, or any of the run's own checks above.

S-curve statistics
------------------

The fit is the maximum likelihood of a Gaussian CDF with a free centre and sigma. The table gives the spread and median of the fitted sigma over 200 simulated S-curves of the bench's levels, with the trip point off by up to 0.05 mV (``tests/test_noise.py::test_design_error``).

.. list-table::
   :header-rows: 1

   * - True sigma
     - Relative spread of the fit
     - Median over true
   * - 0.06 mV
     - 0.23
     - 1.22, a third of the S-curves give the upper bound
   * - 0.13 mV
     - 0.25
     - 0.95
   * - 0.25 mV
     - 0.23
     - 0.96
   * - 0.5 mV
     - 0.24
     - 0.96

At the sizing's prediction of about 0.13 mV the standard error is about 0.03 mV, and a figure of 0.5 mV lies about 11 standard errors away, so the bench does not fail a comparator near its prediction. Over the same 200 simulated S-curves, a comparator at 0.35 mV read above 0.5 mV in 2 % of them, one at the 0.5 mV limit in 44 %, and one at 0.7 mV in 87 %.

Step checks
-----------

The bench was checked at tt on the extracted comparator, on the working tree on top of commit 4ccf92f.

The 200 ps maximum step was checked against 10 ps by running a copy of the tt run folder of the sign-off run again with every transient at 10 ps (``build/noise/check/tt_10p``, ``ngspice -b``, with the script ``build/noise/check/step10.sh``). Because the noise sequences are fixed, both runs see the same noise, and all 80 decisions came out the same, so the figure was the same, 0.1125 mV. The trip point was the same, the integration time 1996.5 ps against 1996.9 ps, and the static ratios 1.027 and 1.020 against 1.027 and 1.045. The 10 ps run took 2,282 s of CPU against 249 s.

The latch's 200 ps noise step was checked against 100 ps with 320 decisions a run, 40 at each level, because the bench's 80 give the figure only to about a quarter (``signoff sim`` on copies of the configuration with decks written by ``noise.deck`` with ``repeats=40``, and for 100 ps a latch grid of 75 ps + 100 k ps). The 200 ps step read 0.0796 ± 0.0110 mV and the 100 ps step 0.0827 ± 0.0109 mV, 4 % apart, with a combined standard error of 19 %. The runs took 844 s and 1,147 s of CPU. A 100 ps grid cannot keep 50 ps from the clock's corners, so that deck was written with ``EDGE_CLEARANCE_PS`` lowered to 25 ps.

Results
-------

The locked corners on the extracted comparator, from ``signoff sim build/noise/cfg/quantizer.toml noise -j 2`` with ``build/noise/cfg/quantizer.toml`` a copy of ``signoff/quantizer.toml`` that adds the bench, on the working tree on top of commit 4ccf92f. The error is the fit's standard error.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``input_rms_mv``
     - Error (mV)
     - ``integration_ps``
     - ``preamp_nv``
     - ``latch_pa``
     - CPU time
   * - tt
     - 0.1125
     - 0.028
     - 1997
     - 15.66
     - 1.85
     - 241 s
   * - ss_hot
     - 0.1343
     - 0.032
     - 2044
     - 18.43
     - 1.90
     - 238 s
   * - ss_cold
     - 0.1034
     - 0.026
     - 2386
     - 12.56
     - 1.04
     - 304 s
   * - ff_cold
     - 0.1064
     - 0.027
     - 1962
     - 12.48
     - 1.77
     - 228 s

Every corner uses the same noise sequences, so the four figures are not independent samples of the fit's error.

What the figure leaves out
--------------------------

The sources carry the white floors only, so flicker noise is not in the figure. From the ``.noise`` spectra at tt, the flicker between 0.5 MHz (the length of one S-curve) and 20 MHz amounts to about 0.03 mV at the input for the pre-amplifier, and to about 25 nA rms of latch current at the tied metastable point. A static current between ``lp`` and ``ln`` moves the trip point by 2.5 µV/nA at tt, so the latch's share would be about 0.06 mV. The latch's density also comes from its metastable point, not from the integration, where its devices carry other currents.
