"""Offset summary of a sign-off run"""

import pytest

from sugtrim import summary


def make_run(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_mean_and_sigma_hand(tmp_path):
    # values 1, 2, 4: mean 7/3, sample variance (16/9 + 1/9 + 25/9) / 2 = 7/3
    for index, value in enumerate((1.0, 2.0, 4.0), start=1):
        make_run(tmp_path, f"tt_sample_{index}", f"pretrim_mv = {value}\ncycles = 55\n")
    make_run(tmp_path, "tt", "pretrim_mv = 0.05\n")
    corners = summary.read_offsets(tmp_path)
    mean, sigma = summary.statistics(corners["tt"]["samples"].values())
    assert mean == pytest.approx(7 / 3)
    assert sigma == pytest.approx((7 / 3) ** 0.5)
    assert corners["tt"]["nominal"] == 0.05
    assert "tt" in summary.report(corners)


def test_corner_names_with_underscores(tmp_path):
    make_run(tmp_path, "ss_hot_sample_2", "pretrim_mv = -1.5\n")
    make_run(tmp_path, "ss_hot", "pretrim_mv = 0.1\n")
    corners = summary.read_offsets(tmp_path)
    assert corners["ss_hot"]["samples"] == {2: -1.5}


def test_least_and_greatest_either_order(tmp_path):
    for order in ((3.0, -2.0), (-2.0, 3.0)):
        root = tmp_path / str(order[0])
        root.mkdir()
        for index, value in enumerate(order, start=1):
            make_run(root, f"tt_sample_{index}", f"pretrim_mv = {value}\n")
        line = summary.report(summary.read_offsets(root)).splitlines()[1].split()
        assert float(line[-2]) == -2.0 and float(line[-1]) == 3.0


@pytest.mark.parametrize("text", ["cycles = 55\n", "pretrim_mv = 1.2.3\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    make_run(tmp_path, "tt_sample_1", text)
    with pytest.raises(summary.SummaryError):
        summary.read_offsets(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.read_offsets(tmp_path / "absent")
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(summary.SummaryError):
        summary.read_offsets(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(summary.SummaryError):
        summary.statistics([1.0])


def timed_run(root, name, seconds):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("pretrim_mv = 0.1\n")
    deck_time = 1_000_000.0
    import os
    os.utime(folder / "run.sp", (deck_time, deck_time))
    os.utime(folder / "run.log", (deck_time + seconds, deck_time + seconds))


def test_budget_just_within_and_just_over(tmp_path):
    timed_run(tmp_path / "offset", "tt_sample_1", 300.0)
    timed_run(tmp_path / "offset", "tt_sample_2", 300.0)
    assert summary.budget_report(tmp_path, {"offset": 600.0}).splitlines()[1].endswith("within")
    assert summary.budget_report(tmp_path, {"offset": 599.0}).splitlines()[1].endswith("over")


def test_each_bench_against_its_own_budget(tmp_path):
    timed_run(tmp_path / "offset", "tt", 100.0)
    timed_run(tmp_path / "noise", "tt", 301.0)
    lines = summary.budget_report(tmp_path, {"offset": 600.0, "noise": 300.0}).splitlines()
    assert lines[1].split()[0] == "offset" and lines[1].endswith("within")
    assert lines[2].split()[0] == "noise" and lines[2].endswith("over")
    assert set(summary.BUDGETS) == {"offset", "noise", "kickback"}


def test_longest_run_either_order(tmp_path):
    for order in ((10.0, 50.0), (50.0, 10.0)):
        root = tmp_path / str(order[0])
        for index, seconds in enumerate(order, start=1):
            timed_run(root / "offset", f"tt_sample_{index}", seconds)
        line = summary.budget_report(root, {"offset": 600.0}).splitlines()[1].split()
        assert float(line[3]) == 50.0 and float(line[2]) == 60.0


def test_missing_bench_or_deck_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.budget_report(tmp_path, {"offset": 600.0})
    folder = tmp_path / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("pretrim_mv = 0.1\n")
    with pytest.raises(summary.SummaryError):
        summary.budget_report(tmp_path, {"offset": 600.0})


def write_report(path, seconds):
    import json
    path.write_text(json.dumps({"checks": {"spec": {"status": "open", "seconds": seconds}}}))


def test_spec_seconds_from_report(tmp_path):
    timed_run(tmp_path / "offset", "tt_sample_1", 30.0)
    write_report(tmp_path / "report.json", 199.3)
    lines = summary.budget_report(tmp_path, {"offset": 600.0}, tmp_path / "report.json").splitlines()
    print("\n".join(lines))
    assert lines[0].split()[2] == "wall_total_s"
    assert lines[-1] == "spec check: 199 s of wall time (report.json)"


@pytest.mark.parametrize("text", [None, "{", '{"checks": {}}', '{"checks": {"spec": {"seconds": "fast"}}}',
                                  '{"checks": {"spec": {"seconds": -1}}}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(summary.SummaryError, match="report.json"):
        summary.check_seconds(path)
