"""The d_cosim quantizer bench: its deck, its code check and its step comparison"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cosim"


def load(name):
    sys.path.insert(0, str(BENCH))
    try:
        module_spec = importlib.util.spec_from_file_location(f"cosim_{name}", BENCH / f"{name}.py")
        module = importlib.util.module_from_spec(module_spec)
        module_spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(BENCH))
    return module


# Figures of one run of benches/cosim/run.py (the deck at its 200 ps maximum step) on the
# working tree on top of commit 34a37e3, rounded to six digits.
LOG = """Circuit: quantizer conversions
level = 1.8
code1 = 8
top1_1 = -0.740718
top1_2 = -0.234908
top1_3 = 0.0166334
top1_4 = -0.111509
top1_5 = -0.0490788
top1_6 = -0.0165866
residue1 = 9.21e-07
code2 = 29
top2_1 = -0.0804446
top2_2 = 0.422515
top2_3 = 0.173192
top2_4 = 0.0491221
top2_5 = -0.0165788
top2_6 = 0.0166371
residue2 = 1.08e-06
code3 = 40
top3_1 = 0.266182
top3_2 = -0.234902
top3_3 = 0.0166275
top3_4 = -0.111556
top3_5 = -0.0491107
top3_6 = -0.0165937
residue3 = -6.29e-06
code4 = 61
top4_1 = 0.931355
top4_2 = 0.422539
top4_3 = 0.173193
top4_4 = 0.0490911
top4_5 = -0.0165835
top4_6 = 0.0166324
residue4 = -4.96e-06
"""


@pytest.fixture(scope="module")
def check():
    return load("check")


@pytest.fixture(scope="module")
def runner():
    return load("run")


@pytest.fixture(scope="module")
def levels(check):
    return check.input_levels((BENCH / "quantizer_tt.sp").read_text())


def test_ideal_codes(check):
    assert [check.ideal_code(level) for level in (-1.3, -1.2, -0.9, -0.1, 0.0, 0.3, 1.1, 1.2)] == [0, 0, 8, 29, 32, 40, 61, 63]


def test_bench_levels_lie_half_an_lsb_from_code_edges(check, levels):
    assert levels == [-0.88125, -0.09375, 0.31875, 1.10625]
    for level in levels:
        assert check.ideal_code(level - check.LSB_V / 2 + 1e-6) == check.ideal_code(level + check.LSB_V / 2 - 1e-6)
        assert check.ideal_code(level - check.LSB_V / 2 - 1e-6) != check.ideal_code(level + check.LSB_V / 2 + 1e-6)


def test_codes_pass(check, levels):
    rows = check.judge(LOG, levels)
    assert [row[2] for row in rows] == [8, 29, 40, 61]
    assert all(row[-1] for row in rows)


@pytest.mark.parametrize("code, passed", [(28, False), (29, True), (30, False)])
def test_code_must_be_ideal(check, levels, code, passed):
    rows = check.judge(LOG.replace("code2 = 29", f"code2 = {code}"), levels)
    assert rows[1][-1] is passed and all(row[-1] for index, row in enumerate(rows) if index != 1)


@pytest.mark.parametrize("residue, passed", [(-0.01874, True), (-0.01876, False), (0.01874, True), (0.01876, False)])
def test_residue_within_half_an_lsb(check, levels, residue, passed):
    rows = check.judge(LOG.replace("residue3 = -6.29e-06", f"residue3 = {residue}"), levels)
    assert rows[2][-1] is passed


@pytest.mark.parametrize("log", [LOG.replace("code3 = 40\n", ""), LOG.replace("code3 = 40", "code3 = 4O"),
                                 LOG.replace("residue2 = 1.08e-06\n", ""), LOG.replace("residue2 = 1.08e-06", "residue2 = nan"),
                                 LOG.replace("code3 = 40", "code3 = nan"), LOG.replace("code3 = 40", "code3 = 40.5"),
                                 LOG.replace("code3 = 40", "code3 = 64"), ""])
def test_missing_or_garbled_code_fails(check, levels, log):
    with pytest.raises(check.CheckError):
        check.judge(log, levels)


def test_main_fails_on_garbled_log(check, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("code4 = 61", "code4 = x"))
    assert check.main([str(log)]) == 1
    assert "FAIL" in capsys.readouterr().out
    log.write_text(LOG)
    assert check.main([str(log)]) == 0


def test_no_conversions_fails(check):
    with pytest.raises(check.CheckError):
        check.judge(LOG, [])
    with pytest.raises(check.CheckError):
        check.compare(LOG, LOG, 0)


def test_deck_without_levels_fails(check, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8\n")
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert check.main([str(log), "--deck", str(deck)]) == 1


# the top-plate difference before each decision, at two maximum steps

def test_equal_runs_agree(check):
    rows = check.compare(LOG, LOG, 4)
    assert len(rows) == 24 and all(row[-1] for row in rows)


@pytest.mark.parametrize("shift, passed", [(0.49e-3, True), (0.51e-3, False), (-0.49e-3, True), (-0.51e-3, False)])
def test_step_gap_just_inside_and_past_the_tolerance(check, shift, passed):
    other = LOG.replace("top3_5 = -0.0491107", f"top3_5 = {-0.0491107 + shift:.7f}")
    for first, second in ((LOG, other), (other, LOG)):
        rows = {row[0]: row[-1] for row in check.compare(first, second, 4)}
        assert rows.pop("top3_5") is passed
        assert all(rows.values())


@pytest.mark.parametrize("broken", [LOG.replace("top2_4 = 0.0491221\n", ""), LOG.replace("top2_4 = 0.0491221", "top2_4 = nan"),
                                    LOG.replace("top2_4 = 0.0491221", "top2_4 = 0.049l"), ""])
def test_missing_or_garbled_top_fails(check, broken):
    for first, second in ((LOG, broken), (broken, LOG)):
        with pytest.raises(check.CheckError):
            check.compare(first, second, 4)


def test_main_compares_against_another_log(check, tmp_path, capsys):
    log, other = tmp_path / "run.log", tmp_path / "other.log"
    log.write_text(LOG)
    other.write_text(LOG.replace("top1_6 = -0.0165866", "top1_6 = -0.0175866"))
    assert check.main([str(log), "--against", str(other)]) == 1
    assert "step check: 23 of 24" in capsys.readouterr().out
    other.write_text(LOG)
    assert check.main([str(log), "--against", str(other)]) == 0
    assert check.main([str(log), "--against", str(tmp_path / "missing.log")]) == 1


def test_deck_runs_at_200_ps(runner):
    deck = (BENCH / "quantizer_tt.sp").read_text()
    assert runner.TRAN.findall(deck) == [("tran ", "200p", " 900n 0 ", "200p")]


def test_with_step_sets_both_steps(runner):
    deck = (BENCH / "quantizer_tt.sp").read_text()
    changed = runner.with_step(deck, "50p")
    assert runner.TRAN.findall(changed) == [("tran ", "50p", " 900n 0 ", "50p")]
    assert changed.replace("tran 50p 900n 0 50p", "tran 200p 900n 0 200p") == deck


@pytest.mark.parametrize("deck, step", [("title\n.end\n", "50p"), ("tran 1p 2n 0 1p\ntran 1p 2n 0 1p\n", "50p"),
                                        ("tran 1p 2n 0 1p\n", "fifty")])
def test_with_step_refuses_a_deck_or_step_it_cannot_set(runner, deck, step):
    with pytest.raises(ValueError):
        runner.with_step(deck, step)
