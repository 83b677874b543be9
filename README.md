# sugtrim

sugtrim sizes, draws and verifies SAR quantizers on SKY130. You give it a YAML specification, and it returns device sizes, SPICE netlists, layouts drawn with klayout.db and the testbench decks. The first design is the 6-bit differential SAR quantizer at 5 MS/s in `specs/quantizer.yaml`, which a noise-shaping ADC will reuse.

The comparator core is built so far: an NMOS-input pre-amplifier with diode and cross-coupled PMOS loads, a replica-biased tail and an output equalizer, a PMOS-input StrongARM latch whose outputs reset low, and a NOR SR latch. Every size of the quantizer comes from an equation evaluated at the 15 corners. The trimmed comparator is drawn as well, and the SAR logic and the calibration state machine are written in Verilog (`rtl/`). The capacitor DAC and the quantizer top are not laid out yet. `signoff/pending` lists everything of the specification that is not built or not met.

## Setting up

You need the sky130A kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Icarus Verilog, Python 3.10 or newer, and the sign-off command `signoff`. The project's sign-off is `signoff`: only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on `signoff/pending`.

From a fresh clone, two commands do the whole set-up. Each installs the Python package (`pip install -e .`) first.

| Command | What it does |
|---|---|
| `make signoff` | sizes the comparator, writes its netlist and layout, and runs `signoff run signoff/quantizer.toml` |
| `make test` | runs the unit tests, then the Icarus testbenches of the SAR logic and the calibration in `rtl/` |

`bash .ci/run` is the CI job. It installs missing tools with apt-get, runs both commands and prints `signoff/pending`.

## Commands

| Command | Result |
|---|---|
| `sugtrim check-spec specs/quantizer.yaml` | validates the specification and prints its summary |
| `sugtrim fit specs/quantizer.yaml` | Monte Carlo at tt_mm on nfet and pfet pairs at every comparator geometry and others, and on MiM pairs, into `build/fit/mismatch.json` (200 pairs a structure, fixed seeds) |
| `sugtrim size specs/quantizer.yaml` | sizes the quantizer at the 15 corners from ngspice operating points and the fit, into `build/quantizer/sizes.json` and the report `build/quantizer/sizing.md` |
| `sugtrim design specs/quantizer.yaml` | fits the standard structures first when there is no fit yet, then fits and sizes until the fit holds every comparator geometry, and writes the comparator, trimmed comparator and quantizer netlists into `build/netlist/` |
| `sugtrim netlist specs/quantizer.yaml` | writes the same netlists from the existing sizes, sizing first from `build/fit/mismatch.json` when they are missing or stale |
| `sugtrim layout comparator` | draws `build/gds/comparator.gds` from the sizes (`sugtrim layout comparator_trim` draws the trimmed comparator) |
| `sugtrim op` | operating point of the extracted comparator at the 15 corners |
| `sugtrim predictions` | after a sign-off, the predicted offset sigma and kT/C noise beside the measured ones, with their ratio (`make predictions`) |
| `sugtrim offset-summary` | pre-trim offset of each corner of the last sign-off, and the benches' run times |
| `make op` | extracts the comparator and runs `sugtrim op` on it |
| `make cosim` | runs the SAR logic in Icarus Verilog against the quantizer netlist through d_cosim at tt, at a 200 ps maximum step (about 2.5 minutes) |
| `make kickback` | runs the kickback bench on the quantizer schematic at the four sign-off corners (about 160 CPU-seconds) |
| `make cosim-step` | runs the same bench at 200 ps and at 50 ps side by side and compares the top-plate difference before each decision (about 5 minutes) |

`make signoff` runs `sugtrim design`, so a fresh clone fits and sizes before it draws. `doc/sizing.md` is the committed copy of the sizing report, and the sign-off fails when it differs from the one just built.

## Code

| Package or module | Job |
|---|---|
| `sugtrim/spec.py` | reads and checks the specification |
| `sugtrim/fit/` | mismatch Monte Carlo (`measure`), the fitted forms (`form`) and the fit file (`coefficients`) |
| `sugtrim/kit.py` | the kit's matching and MiM parameters |
| `sugtrim/equations.py` | the sizing equations |
| `sugtrim/size.py` | design choices and the sizing loop |
| `sugtrim/sizing_op.py`, `sugtrim/budgets.py`, `sugtrim/report.py` | operating-point decks of the sizing, the budgets at every corner, the sizing report |
| `sugtrim/switch_sizes.py` | bootstrap, driver and finger sizes derived from sizes.json |
| `sugtrim/estimates.py` | supply-current and area estimates from the netlist: static paths, switched charge and drawn density |
| `sugtrim/netlist/` | netlist elements and one module a cell (comparator, trim, switches, DAC, quantizer) |
| `sugtrim/layout/` | device primitives, placement, routing and the comparator layouts |
| `sugtrim/benches.py`, `sugtrim/op.py`, `sugtrim/summary.py` | bench decks, the extracted comparator's operating point, the offset summary |
| `sugtrim/kickback.py` | the kickback bench deck and the figures of its runs |
| `sugtrim/noise.py` | the noise bench deck, its noise sequences and the S-curve fit |
| `sugtrim/predictions.py` | predicted figures against measured ones |

## Documents

- `doc/design_review.rst` holds the findings of the plan's design reviews and what covers each.
- `doc/comparator.rst` describes the comparator and gives its operating point and pre-trim offset.
- `doc/sizing.md` is the sizing report.
- `doc/quantizer.rst` gives the rules for the quantizer parts still to be built.
- `doc/noise.rst` describes the noise bench.
- `doc/timing.rst` gives the CPU time of each bench.
