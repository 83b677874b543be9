Bench run times
===============

Every bench has a budget in CPU time, and CI prints each bench's time against it. The
times below were measured on the comparator schematic (``build/netlist/comparator.spice``),
with one ngspice thread a run. Measure them again once the extracted netlist exists,
because its parasitics slow every transient.

CI budget
---------

The plan gives the benches about 150 CPU-minutes, so that CI ends within 60 minutes on 8 cores and within 90 on 2. A clean clone of commit 0f33eb4, run by ``.ci/run`` with CI=true and an empty HOME on two cores (``taskset -c 0,1``), took 2,593 s in all: 1,147 s for the tests and 1,386 s for ``make signoff``, whose spec check took 1,049 s. The same commit on six cores (``taskset -c 2-7``, run at the same time) took 1,766 s. The table gives each bench of that two-core sign-off against the plan's table. A run's time is the wall time from the write of its deck to the last write of its log (``sugtrim offset-summary``), which is at least its CPU time with one ngspice thread a run and no more runs than cores. A simulation job of another session shared the machine during the run.

.. list-table:: Benches of the two-core sign-off of commit 0f33eb4, extracted comparator unless the row says otherwise
   :header-rows: 1

   * - Bench
     - Runs
     - Clock cycles a run (plan)
     - Time a run
     - All runs
     - Budget in ``sugtrim/summary.py``
   * - offset, bisection before trim
     - 49
     - 9 (at most 60 with calibration and the after-trim bisection)
     - 6.6 s to 17.9 s
     - 615 s
     - 600 s
   * - noise
     - 4
     - 97 (at most 100)
     - 279 s to 368 s
     - 1,234 s
     - 1,200 s
   * - kickback, quantizer schematic
     - 4
     - 16 (at most 16)
     - 36 s to 43 s
     - 157 s
     - 300 s
   * - carry, fft, linearity, ef_loop
     - not built
     - 60, 300 (plan)
     -
     -
     -

The three benches come to 2,006 s, about 33 CPU-minutes, with the offset and noise benches just over their budgets. The rest of the plan can be projected from the measured costs a clock cycle at a 200 ps maximum step: 1.2 s for the extracted trimmed comparator, and 2.3 s to 2.8 s for the quantizer schematic (kickback bench) or 5.0 s through d_cosim. The offset bench with the calibration and the after-trim bisection on the trimmed comparator, 49 runs of up to 60 cycles, would take about 3,500 s. The carry bench, 4 runs of 60 cycles, would take about 600 s on the schematic, and the 32-point FFT, 4 runs of 256 cycles, about 2,600 s on the schematic. With the noise and kickback benches the whole plan comes to about 8,100 s, or 135 CPU-minutes, on the schematic quantizer, inside the 150. Extraction multiplies the quantizer's cost (the comparator's factor is about 6 at 50 ps and 2 to 6 by the plan), and with a factor of 2 to 6 on the carry and FFT benches the projection becomes 190 to 400 CPU-minutes. The tests took 1,147 s of the two-core run, the largest single share, and the cost a clock cycle of the extracted quantizer stays the design figure that decides whether the plan fits.

CPU time
--------

The offset bench runs 49 times in a sign-off: 30 samples at tt, 5 at each of ss_hot, ss_cold and ff_cold, and one run without mismatch at each of the four corners. On the extracted comparator (parasitics "rc", about 1,500 resistors) a clock cycle costs about seven times what it costs on the schematic. Two changes keep the sign-off inside the CI hour. The ramp was cut from 55 to 39 cycles (4 mV coarse and 0.2 mV fine steps), and ngspice solves with KLU (``options = "klu rshunt=1e12 pivrel=0.01"`` in ``signoff/quantizer.toml``), which halved the time of a run. Note that KLU alone stalled one of the 49 runs (tt sample 30 of the layout with the equalizer): its fine ramp did not pass 50 ns in 40 s, where the default solver took 147 s for the whole run. A 1 TΩ shunt on every node removes the stall, and the run then takes 57 s and gives the same -0.90 mV. The pivot tolerance of 0.01 is needed by the trimmed comparator (next sections). It leaves the offsets of the five tt samples below unchanged and costs the comparator's offset runs about 17 % more CPU (34.2 s against 29.2 s for tt sample 1, run side by side).

.. list-table:: Extracted comparator, ``signoff run -j 2 signoff/quantizer.toml`` at commit 8736ffb
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Measured
     - Budget
   * - drc, lvs, pex of the comparator
     - 8 s, 1 s and 3 s
     - 8 min for three cells
   * - offset bench, 49 runs
     - 2,637 s of run time (26 s to 66 s a run), 22 min of wall time on 2 cores
     - 600 s
   * - whole sign-off
     - 44 CPU-minutes, 22 minutes of wall time
     - about 65 CPU-minutes for every part of the plan

A clean clone of commit 31f073d, run by ``.ci/run`` with CI=true and an empty HOME on two cores (``taskset -c 0,1``), took 206 s for the tests and 1,531 s for the sign-off of both comparator cells, with 2,632 s of offset runs. The whole job stayed near half an hour, inside the CI hour. A clean clone of commit 862e655, run the same way, took 402 s for the tests and 1,190 s for the sign-off, 1,616 s in all. Its 49 offset runs took 2,078 s of wall time, the longest 68 s, and the spec check 1,063 s.

At commit 8736ffb, with the ramp bench, the offset bench was over its budget by a factor of 4.4. The budget assumed 54 ms for a 25 ns cycle, and a cycle of the extracted comparator costs about 1.4 s. CI prints the offset bench's runs against this budget on each run (``sugtrim offset-summary``). signoff records no CPU time for a single run, so the summary gives each run's wall time, from the write of its deck to the last write of its log, and the wall time of the whole spec check from ``report.json``. With one ngspice thread a run and no more runs than cores, the wall time is at least the CPU time.

The offset bench now finds the trip point by bisection in 9 clock cycles at a 200 ps maximum step, where the ramp took 39 cycles at 50 ps. On the extracted comparator at tt (working tree on top of commit 492c050, ``signoff sim signoff/quantizer.toml offset --corner tt --samples 5 -j 3``), a run took 10.1 s to 11.8 s of CPU, against 109.5 s to 123.2 s for the ramp deck of the same six runs on the same machine. The machine was shared (load average about 11), so repeated runs of the same deck differ by up to about 20 %. Because of its XSPICE flip-flops, the deck runs at the trtol of 1 that ngspice sets for a circuit with A devices. ``set xtrtol=7`` would keep the default of 7 and cut about 13 % of the Newton iterations (4,877 against 5,629 on tt sample 1, with the same figure), but the bench does not use it.

The d_cosim bench of the whole quantizer (``make cosim``, four conversions, 900 ns) took 891 s of ngspice on one thread with the first switching at a 50 ps maximum step, and 90 s to 144 s in three runs with the lean switching of 497 MOSFETs (working tree on top of commit ccad01f). It now runs at a 200 ps maximum step. CI does not run it.

.. list-table:: Whole quantizer on the schematic at tt, 10 clock cycles at a 200 ps maximum step, one ngspice thread, ``rusage all``
   :header-rows: 1

   * - Switching
     - MOSFETs
     - CPU a clock cycle
     - Newton iterations in 10 cycles
     - Time points
   * - one bootstrap and decoder a group and side
     - 1,495
     - 4.14 s
     - 7,064
     - 1,817
   * - lean: one bootstrap a side, one decoder a group
     - 497
     - 1.13 s
     - 6,946
     - 1,813

Both rows come from the same deck, run on the working tree on top of commit ccad01f with the netlist of each switching.

The d_cosim bench was run at 200 ps and at 50 ps side by side, each on one ngspice thread (``make cosim-step``, working tree on top of commit 34a37e3, netlist of a fresh ``sugtrim design``). Its input levels lie half an LSB from the edges of their codes. Both runs gave the ideal codes 8, 29, 40 and 61. The top-plate difference 0.2 ns before each of the 24 decisions differs by 2.9 µV at most between the two steps, where ``benches/cosim/check.py`` allows 0.5 mV. The least margin of a decision is about 16.6 mV.

.. list-table:: d_cosim bench, 36 clock cycles at tt on the schematic, ``rusage all``
   :header-rows: 1

   * - Maximum step
     - Analysis CPU
     - CPU a clock cycle
     - Newton iterations
     - Accepted time points
   * - 200 ps
     - 180.6 s
     - 5.0 s
     - 43,029
     - 9,390
   * - 50 ps
     - 324.5 s
     - 9.0 s
     - 77,234
     - 21,300

A clock cycle of this bench costs about four times as much as a cycle of the 10-cycle deck above, with 1,195 Newton iterations a cycle against 695. The cause is not measured yet. A first run of the same two decks, also side by side, took 146.8 s and 297.2 s with the same iteration counts.

The schematic runs below came first, on the first version of the offset bench, whose ramps took 55 cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Run
     - CPU time
   * - offset
     - one run at tt without mismatch, 55 clock cycles at a 50 ps maximum step
     - 13.0 s in ngspice, 14.5 s through signoff
   * - offset
     - ``--samples 5``: five samples at each of tt, ss_hot, ss_cold and ff_cold, and one
       run without mismatch at each (24 runs)
     - about 300 s (about 40 s on 8 cores)
   * - op
     - 15 corners, one run at a time
     - 10.5 s

An offset run of that first ramp bench cost about 0.23 s of CPU a 25 ns clock cycle on the schematic, model loading included. The
bench prints the number of cycles it simulated as ``offset.cycles``. The ramp bench gave 39, or 17 when the coarse
ramp found no crossing, and the bisection bench of today gives 9.

You can repeat the measurements from the project root with these commands:

.. code-block:: sh

   /usr/bin/time signoff sim signoff/quantizer.toml offset --schematic --corner tt --samples 0 -j 1
   /usr/bin/time signoff sim signoff/quantizer.toml offset --schematic --samples 5
   /usr/bin/time python3 -m sugtrim.op --netlist build/netlist/comparator.spice -j 1

The ngspice time is that of ``ngspice -b run.sp`` in a copy of the run folder, made as in
the next section.

Extracted trimmed comparator
----------------------------

No bench runs on ``comparator_trim`` yet, but the calibration and quantizer benches will. Its tap strips were first contacted along their whole length. Magic joins every tap licon of the trim array through one substrate sheet, and signoff reduces the network to the nodes that devices and capacitors use, so the vss net of that layout came out as 49,253 resistors among 755 nodes, some tied to 274 others. The strips are now contacted by single licons at most 20 µm apart (``TAP_PITCH`` in ``sugtrim/layout/trim.py``). Every diffusion of the array stays within the 15 µm latch-up reach of a contact, and the comparator's own layout is unchanged.

The table counts the elements of each extracted netlist and gives the cost of a transient of it at tt. The deck includes the kit's models and options as signoff's run decks do, drives the cell as ``benches/offset.sp`` does with ±4 mV that changes sign every cycle, holds the trim code at 10000 with ``cal`` low, and runs ``tran 25n 100n 0 200p`` on one ngspice thread. The CPU time is ngspice's analysis time from ``rusage all``, without model loading. The two slow runs were cut short, as the table says. The netlists after the change come from ``signoff run signoff/quantizer.toml --only drc,lvs,pex`` on the working tree on top of commit 72ed869, and the one before it from ``signoff extract signoff/quantizer.toml comparator_trim`` at commit 72ed869.

.. list-table:: Extracted netlists at tt, options ``klu rshunt=1e12`` unless the row adds one
   :header-rows: 1
   :widths: 34 11 11 9 15 20

   * - Netlist
     - Resistors
     - Capacitors
     - Devices
     - Newton iterations a time point
     - CPU time a clock cycle
   * - comparator
     - 1,313
     - 617
     - 74
     - 3.1
     - 0.18 s
   * - comparator_trim, strips contacted along their length
     - 50,651
     - 1,376
     - 191
     - 27 in the first 0.1 ns
     - 15 min for the first 0.49 ns
   * - comparator_trim, single tap contacts
     - 3,354
     - 1,376
     - 191
     - 39
     - 266 s, one cycle
   * - comparator_trim, strips contacted along their length, ``pivrel=0.01``
     - 50,651
     - 1,376
     - 191
     - 3.2
     - 8.2 s
   * - comparator_trim, single tap contacts, ``pivrel=0.01``
     - 3,354
     - 1,376
     - 191
     - 3.3
     - 1.2 s

The sparser netlist alone does not make the trimmed comparator cheap. With KLU at ngspice's default pivot tolerance (``pivrel`` of 0.001), the time step collapses and each time point takes about 40 Newton iterations, where ngspice's own sparse solver takes 3.3 on the same netlist. KLU refactors with the pivots of its last full factorization, and on this netlist those pivots lose accuracy as the time step changes. Adding ``pivrel=0.01`` to the options brings the iterations back to 3.3 and leaves the comparator at 0.18 s a cycle.

Noise bench
-----------

The noise bench runs 97 clock cycles at a 200 ps maximum step: 8 search runs of 2 cycles without noise, and an S-curve of 81 cycles with noise. Each noise value is a breakpoint, so the bench keeps its noise corners on a grid clear of the clock: with its pre-amplifier corners in the middle of each falling clock edge a tt run took more than 11 minutes before it was stopped, against 4 minutes after the grid moved. The table gives the analysis time of each part at tt on the extracted comparator, from a copy of the sign-off run folder run by ``ngspice -b`` with ``rusage`` after each transient (``build/noise/check/tt_200p``, working tree on top of commit 4ccf92f).

.. list-table:: Noise bench at tt on the extracted comparator, one ngspice thread
   :header-rows: 1

   * - Part
     - Simulated
     - Accepted time points
     - Analysis CPU
   * - search, 8 runs without noise
     - 8 × 50 ns
     - 301 a run
     - 10.9 s
   * - static latch case
     - 200 ns
     - 4,711
     - 10.5 s
   * - static pre-amplifier case
     - 2 µs
     - 18,291
     - 74.1 s
   * - S-curve
     - 81 cycles
     - 30,285
     - 149.4 s, 1.84 s a cycle
   * - whole run, model loading and both ``.noise`` included
     - 
     - 
     - 248.5 s


A search run costs about 0.6 s a cycle, so the noise sequences make a cycle about three times dearer. ``signoff sim build/noise/cfg/quantizer.toml noise -j 2`` ran the four locked corners in 1,014 CPU-seconds, 228 s to 304 s a run (9 min 9 s of wall time on 2 cores). The static pre-amplifier case is 30 % of a run; it needs 2 µs because the pre-amplifier's 9 ns pole leaves about 110 independent samples in the window, which gives the rms to about 5 %.

The 200 ps maximum step was checked against 10 ps at tt: a copy of the tt run folder of ``build/noise/runs/corners``, run again by ``ngspice -b`` with every transient at 10 ps (working tree on top of commit 4ccf92f), gave the same 80 decisions and the same 0.1125 mV, because the noise sequences are fixed. It took 2,282 s of CPU against 249 s at 200 ps. The latch's 200 ps noise step was checked against 100 ps at tt with 320 decisions a run: 0.0796 ± 0.0110 mV against 0.0827 ± 0.0109 mV, in 844 s and 1,147 s of CPU.

Kickback bench
--------------

The kickback bench runs 16 clock cycles (400 ns) on the quantizer schematic at a 200 ps maximum step, once at
each of the four sign-off corners. The CPU times are the user time of ``ngspice -b run.sp`` in copies of the
run folders of ``signoff run`` (working tree on top of commit 492c050), measured with ``/usr/bin/time`` on a
machine with a load average of 12 to 15 on 8 cores. ngspice's ``rusage`` analysis time follows wall time
when the process does not get a whole core, so use the user time.

.. list-table:: Kickback bench on the schematic, 16 clock cycles, one ngspice thread
   :header-rows: 1

   * - Corner
     - User CPU
     - Transient iterations
     - Time points (accepted)
   * - tt
     - 37.6 s
     - 9,163
     - 2,587 (2,464)
   * - ss_hot
     - 37.0 s
     - 9,072
     - 2,572 (2,449)
   * - ss_cold
     - 38.7 s
     - 9,359
     - 2,589 (2,456)
   * - ff_cold
     - 44.8 s
     - 10,197
     - 2,652 (2,505)

The four runs take 158 CPU-seconds, and the spec check of ``signoff run -j 2`` took 122 s of wall time.
A clock cycle costs 2.3 s to 2.8 s, the model and netlist loading included (about 3 s a run).

The step was checked at tt against 10 ps in a copy of the same run folder. The 10 ps run gave
``top_plate_lsb`` 0.4305 against 0.4310 and ``reset_lsb`` 0.0530 against 0.0532. It took 442 s of user
CPU, 109,121 iterations and 40,152 time points, against 38.8 s, 9,163 and 2,587 at 200 ps.

Supply bench
------------

``benches/supply/run.py`` runs, at each corner, the sizing's operating point, the supply estimate's decks (a tracking transient at a 0.2 ns maximum step, then operating points) and a transient of the whole quantizer through one conversion (8 clock cycles at a 200 ps maximum step). On the lean switching of 497 MOSFETs it took 16 s to 23 s of wall time a corner, three corners at a time, on the working tree on top of commit 2e9f5bc (the table in ``doc/quantizer.rst``). CI does not run it; ``tests/test_estimates.py`` runs its fs 85 °C corner.

Time-step check
---------------

The offset bench runs at a 200 ps maximum step. To check this step, the run decks of the extracted comparator at tt without mismatch and of the five Monte Carlo samples at tt (``signoff sim signoff/quantizer.toml offset --corner tt --samples 5 -j 3`` on the working tree on top of commit 492c050) were run again at 10 ps, with ``ngspice -b`` in copies of their run folders. The CPU time is the user time from ``/usr/bin/time``.

.. list-table:: offset.pretrim_mv in mV, and CPU seconds of each run
   :header-rows: 1

   * - Run
     - 200 ps
     - 10 ps
     - CPU at 200 ps
     - CPU at 10 ps
   * - tt without mismatch
     - -0.25
     - -0.25
     - 11.6
     - 100.4
   * - sample 1
     - -2.35
     - -2.35
     - 11.4
     - 118.4
   * - sample 2
     - 3.45
     - 3.45
     - 10.6
     - 108.2
   * - sample 3
     - -2.35
     - -2.35
     - 10.1
     - 113.8
   * - sample 4
     - -0.45
     - -0.45
     - 11.8
     - 109.2
   * - sample 5
     - -3.05
     - -3.05
     - 10.4
     - 92.5

The two steps give the same offsets, and a run costs about 9 times more CPU at 10 ps. Every bisection interval (figure ± 0.05 mV) also lies inside the interval that the ramp of the previous bench gave for the same run (figure ± 0.1 mV: -0.3, -2.3, 3.5, -2.3, -0.5 and -3.1 mV).

To repeat the check on sample 1, copy its run folder after the ``--samples 5`` run above and change the maximum step:

.. code-block:: sh

   mkdir -p build/step && cd build/step
   cp ../signoff/quantizer.sim.offset/spec/offset/tt_sample_1/run.sp .
   cp ../signoff/quantizer.sim.offset/spec/offset/tt_sample_1/cells.spice .
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
   sed 's/ 0 200p$/ 0 10p/' run.sp > run_10ps.sp
   /usr/bin/time ngspice -b run.sp
   /usr/bin/time ngspice -b run_10ps.sp

Note that signoff selects ngspice's HSPICE compatibility mode itself, and its run folders
hold no ``.spiceinit``. Without the one written above, ngspice reads the kit's models
differently, and an earlier run of sample 1 gave -0.05 mV in place of -1.05 mV.
