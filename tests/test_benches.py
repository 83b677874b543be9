"""Bench deck tests"""

from pathlib import Path

import pytest

from sugtrim import benches, spec, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
BISECTION = benches.Bisection()
RESOLUTION = BISECTION.resolution_mv
EXPECT = ("pretrim_mv", "cycles")


def with_comparator(deck, offset_mv, hysteresis_mv=0.0, softness="1u"):
    """Offset deck on the ideal clocked comparator, with vdd set as signoff sets it."""
    title, rest = deck.split("\n", 1)
    return (f"{title}\n.param vdd=1.8 vos_case={offset_mv}m hys_case={hysteresis_mv}m soft_case={softness}\n"
            f".include {CASES / 'comparator_ideal.spice'}\n{rest}")


def ideal_run(tmp_path, offset_mv, hysteresis_mv=0.0, softness="1u"):
    print(f"offset deck on the ideal comparator, offset {offset_mv} mV, hysteresis {hysteresis_mv} mV")
    deck = with_comparator(benches.offset_deck(QUANTIZER), offset_mv, hysteresis_mv, softness)
    return spice.run(deck, tmp_path / "run", expect=EXPECT)


def planted(deck, old, new, reason):
    """A copy of the deck with a deliberate test bug, named on the line after the title."""
    assert deck.count(old) == 1, f"the planted bug no longer applies: {old!r}"
    title, rest = deck.replace(old, new).split("\n", 1)
    return f"{title}\n* deliberate test bug: {reason}\n{rest}"


def reference(trip_mv, hysteresis_mv=0.0, bisection=BISECTION):
    """The bench's figure worked out in Python, for a trip point more than the hysteresis from 0.

    A decision is high when the input is above the trip point moved by the hysteresis
    towards the last decision. The first decision, at 0, needs no memory.
    """
    assert abs(trip_mv) > hysteresis_mv
    value, last, decisions = 0.0, 0, []
    for weight in bisection.weights_mv:
        high = value > trip_mv - hysteresis_mv * last
        decisions.append(high)
        value += -weight if high else weight
        last = 1 if high else -1
    if len(set(decisions)) == 1:
        return -bisection.range_mv if decisions[0] else bisection.range_mv
    return value


# committed deck

def test_deck_is_current():
    assert (ROOT / "benches" / "offset.sp").read_text() == benches.offset_deck(QUANTIZER)


def test_deck_rules():
    deck = benches.offset_deck(QUANTIZER)
    assert deck.splitlines()[0].startswith("comparator pre-trim offset")
    assert "written by python3 -m sugtrim.benches" in deck.splitlines()[0]
    assert deck.count("set num_threads=1") == 1
    assert "Vdd vdd 0 {vdd}\n" in deck
    assert "Vclk clk 0 PULSE(0 {vdd} 12.5n 50p 50p 12.45n 25n)\n" in deck
    assert "Xdut vinp vinn vcm ibias clk outp outn valid vdd vss comparator\n" in deck
    assert deck.count("tran ") == 1 and " 0 200p\n" in deck
    assert "meas" not in deck and "print" not in deck


def test_input_sources_read_bridged_nodes_only():
    deck = benches.offset_deck(QUANTIZER)
    sources = [line for line in deck.splitlines() if line[:1] in "BE+" and "v(" in line]
    assert sources and not any(name in line for line in sources for name in ("outp", "outn", "clk"))


def test_bisection_cycles():
    assert BISECTION.weights_mv == pytest.approx([12.8, 6.4, 3.2, 1.6, 0.8, 0.4, 0.2, 0.1, 0.05])
    assert RESOLUTION == pytest.approx(0.1)
    deck = benches.offset_deck(QUANTIZER)
    assert "tran 25n 225n 0 200p\n" in deck
    assert "echo cycles = 9\n" in deck
    assert deck.count("d_dff") == 2 and deck.count("Aup") == 9 and deck.count("Adown") == 9


@pytest.mark.parametrize("bisection", [benches.Bisection(decisions=1), benches.Bisection(range_mv=0),
                                       benches.Bisection(step_delay_ns=0), benches.Bisection(step_delay_ns=12.4),
                                       benches.Bisection(edge_ps=0), benches.Bisection(max_step_ps=-1)])
def test_bisection_rejected(bisection):
    with pytest.raises(ValueError):
        benches.offset_deck(QUANTIZER, bisection)


def test_step_just_inside_high_phase():
    # 12.35 ns, three 10 ps logic delays and a 100 ps edge end 20 ps before the clock falls
    deck = benches.offset_deck(QUANTIZER, benches.Bisection(step_delay_ns=12.35))
    assert "Vread read 0 PULSE(0 {vdd} 24.85n " in deck


def test_reference_model():
    assert reference(5.03) == pytest.approx(5.05)
    assert reference(25.53) == 25.6 and reference(-25.53) == -25.6
    # a trip point 1 mV above 5.33 mV is passed by every later high decision
    assert reference(5.33, 1.0) == pytest.approx(6.35)


# decisions on an ideal comparator

@pytest.mark.parametrize("offset, figure", [
    (5.03, 5.05),
    (-5.03, -5.05),
    (0.07, 0.05),
    (-0.07, -0.05),
    (12.81, 12.85),
    (-17.77, -17.75),
])
def test_ideal_offset(tmp_path, offset, figure):
    figures = ideal_run(tmp_path, offset)
    assert figures.every["pretrim_mv"] == [pytest.approx(figure, abs=1e-6)]
    assert abs(figures["pretrim_mv"] - offset) <= RESOLUTION / 2
    assert figures["cycles"] == 9


@pytest.mark.parametrize("offset, figure", [
    (25.47, 25.45),
    (25.57, 25.6),
    (25.63, 25.6),
    (-25.47, -25.45),
    (-25.57, -25.6),
    (-25.63, -25.6),
])
def test_range_ends(tmp_path, offset, figure):
    figures = ideal_run(tmp_path, offset)
    assert figures["pretrim_mv"] == pytest.approx(figure, abs=1e-6)
    assert figures["cycles"] == 9


@pytest.mark.parametrize("offset, figure", [(1000, 25.6), (-1000, -25.6)])
def test_stuck_output_gives_range_end(tmp_path, offset, figure):
    figures = ideal_run(tmp_path, offset)
    assert figures.every["pretrim_mv"] == [figure]
    assert figures["cycles"] == 9


# With hysteresis h every decision is right about the trip point T to within h, so the
# figure keeps |figure - T| < h + resolution / 2. A ramp from below is low up to T + h
# and always reads T + h within half its step. The bisection's bound is no better, but
# its error changes size and sign with T (about 0.6 h on average over T).
@pytest.mark.parametrize("hysteresis", [0.5, 1.0, 2.0])
def test_reference_hysteresis_bound(hysteresis):
    trips = [sign * (hysteresis + 0.013 + 0.01 * step) for sign in (1, -1) for step in range(2000)]
    errors = [abs(reference(trip, hysteresis) - trip) for trip in trips]
    assert max(errors) < hysteresis + RESOLUTION / 2
    assert max(errors) > hysteresis
    assert sum(errors) / len(errors) < 0.7 * hysteresis


@pytest.mark.parametrize("offset, hysteresis", [(3.13, 1.0), (-3.13, 1.0), (6.33, 1.0), (8.07, 0.5)])
def test_hysteresis_closer_than_ramp(tmp_path, offset, hysteresis):
    figures = ideal_run(tmp_path, offset, hysteresis)
    assert figures["pretrim_mv"] == pytest.approx(reference(offset, hysteresis), abs=1e-6)
    assert abs(figures["pretrim_mv"] - offset) < hysteresis - RESOLUTION / 2


@pytest.mark.parametrize("offset, hysteresis", [(5.33, 1.0), (-5.33, 1.0), (18.63, 0.5), (10.83, 2.0)])
def test_hysteresis_bound(tmp_path, offset, hysteresis):
    figures = ideal_run(tmp_path, offset, hysteresis)
    assert figures["pretrim_mv"] == pytest.approx(reference(offset, hysteresis), abs=1e-6)
    assert abs(figures["pretrim_mv"] - offset) < hysteresis + RESOLUTION / 2
    assert abs(figures["pretrim_mv"] - offset) > hysteresis / 2


# runs that must not give a figure

def test_missing_cell_fails(tmp_path):
    deck = benches.offset_deck(QUANTIZER).replace("\n", "\n.param vdd=1.8\n", 1)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", expect=EXPECT)


def test_unresolved_decision_voids_run(tmp_path):
    # outp and outn sit near mid-supply once the input is within about 1 mV of the trip point
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        ideal_run(tmp_path, 5.03, softness="1m")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "neither or both" in log and "pretrim_mv" not in log


def test_decision_read_as_both_voids_run(tmp_path):
    deck = planted(with_comparator(benches.offset_deck(QUANTIZER), 5.03), "[read outp outn]", "[read outp outp]",
                   "outp is read for both decisions")
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(deck, tmp_path / "run", expect=EXPECT)
    assert "neither or both" in (tmp_path / "run" / "run.log").read_text()


# A shift of vinn moves the input that the comparator sees away from what the decisions give.
@pytest.mark.parametrize("shift_uv, voids", [(0.5, False), (2.0, True), (-2.0, True)])
def test_input_check_limit(tmp_path, shift_uv, voids):
    deck = planted(with_comparator(benches.offset_deck(QUANTIZER), 5.03), "Einn vinn vcm vdiff 0 -0.5",
                   f"Einn vinn shifted vdiff 0 -0.5\nVshift shifted vcm {shift_uv}u", f"vinn is shifted by {shift_uv} uV")
    if voids:
        with pytest.raises(spice.SpiceError, match="exited with 1"):
            spice.run(deck, tmp_path / "run", expect=EXPECT)
        assert "the input ended at" in (tmp_path / "run" / "run.log").read_text()
    else:
        assert spice.run(deck, tmp_path / "run", expect=EXPECT)["pretrim_mv"] == pytest.approx(5.05, abs=1e-6)


def test_broken_input_voids_run(tmp_path):
    deck = planted(with_comparator(benches.offset_deck(QUANTIZER), 5.03), "Einp vinp vcm vdiff 0 0.5",
                   "Einp vinp vcm vdiff 0 0.25", "vinp takes a quarter of the difference in place of half")
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(deck, tmp_path / "run", expect=EXPECT)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "the input ended at" in log and "pretrim_mv" not in log


@pytest.mark.parametrize("new, reason", [
    ("echo pretrim_mv = nan", "the figure is printed as nan"),
    ("echo pretrim_mv $&figure", "the figure is printed without its equals sign"),
])
def test_garbled_or_missing_figure_fails(tmp_path, new, reason):
    deck = planted(with_comparator(benches.offset_deck(QUANTIZER), 5.03), "echo pretrim_mv = $&figure", new, reason)
    with pytest.raises(spice.SpiceError, match="pretrim_mv"):
        spice.run(deck, tmp_path / "run", expect=EXPECT)
