"""CI time report tests"""

import json
import os
from pathlib import Path

import pytest

from wingspan import ROOT, ci_time

CASES = ROOT / "tests" / "cases" / "ci_time"
REPORT = CASES / "report.json"
OUTPUT = CASES / "ci_output.txt"
BENCHES = ["minsel_dc", "minsel_kick", "stage_kick", "minsel_power_up", "stage_power_up"]
# Summed run seconds of each bench, which share the spec check's time
RUNS = {"minsel_dc": 300.0, "minsel_kick": 60.0, "stage_kick": 90.0, "minsel_power_up": 40.0, "stage_power_up": 120.0}
FAULTS = ["selector_mirror_1to2"]
PENDING = {"release:bench:loop", "release:fault:cc_halved", "release:bench:gm_cm", "release:fault:selector_mirror_1to2_gm",
           "release:bench:codes", "release:fault:bias_bit_stuck", "release:bench:mc", "release:bench:offset",
           "release:bench:psrr_cmrr", "release:bench:step", "release:bench:swing", "release:fault:input_w_cut",
           "release:stretch:sg13g2_rows"}


def write_report(folder, change):
    """Write the case report.json after change(report) into folder and return its path."""
    report = json.loads(REPORT.read_text())
    change(report)
    path = Path(folder) / "report.json"
    path.write_text(json.dumps(report))
    return path


def rows_by_part(rows):
    return {name: (share, seconds, notes) for name, share, seconds, notes in rows}


def test_hand_calculation():
    print("timing the case CI output and report.json")
    stages = ci_time.parse_stages(OUTPUT.read_text())
    checks = ci_time.read_checks(REPORT)
    rows = rows_by_part(ci_time.share_rows(stages, checks, BENCHES, FAULTS, PENDING, RUNS))
    # stages before sign-off: 1 + 2 + 276 + 96 + 42 + 36 = 453 s
    assert rows[ci_time.PARTS[0].name][1] == pytest.approx(453.0)
    # DRC 6.1 s, LVS 1.7 s and extraction 7.0 s side by side: 7.0 s
    assert rows[ci_time.PARTS[1].name][1] == pytest.approx(7.0)
    # the selector's bench 147.2 s and its fault 112.3 s: 259.5 s
    assert rows[ci_time.PARTS[2].name][1] == pytest.approx(259.5)
    # the rest of the 270 s sign-off stage: 270 - 7.0 - 259.5 = 3.5 s
    rest = [row for row in rows if row.startswith("rest of the sign-off stage")]
    assert rows[rest[0]][1] == pytest.approx(3.5)
    loop = rows[ci_time.PARTS[3].name]
    assert loop[1] is None
    assert loop[2] == ["bench `loop` not built (pending `release:bench:loop`)",
                       "fault `cc_halved` not built (pending `release:fault:cc_halved`)"]
    text = ci_time.render(ci_time.share_rows(stages, checks, BENCHES, FAULTS, PENDING, RUNS), stages, "commit 0000000")
    print(text)
    # whole run: 453 + 270 = 723 s, 12.05 min
    assert "| whole CI run | 55 | 12.1 | yes | limit 60 min |" in text
    assert "| `minsel_dc`, its code rows and its fault | 8 | 4.3 | yes |" in text


def test_point_cost_by_hand(tmp_path):
    print("costing 13 runs of 666 grid points in a 161 s spec check on two cores")
    # 161 s x 2 cores / (13 x 666 points) = 0.03719 core-seconds a point
    assert ci_time.point_cost(161.0, 13) == pytest.approx(0.037190, rel=1e-4)
    for name in ("tt", "ff_hot", "ss_cold_code_0"):
        (tmp_path / name).mkdir()
    (tmp_path / "table.md").write_text("not a run\n")
    assert ci_time.count_runs(tmp_path) == 3
    with pytest.raises(ci_time.CiTimeError, match="holds no run"):
        ci_time.count_runs(tmp_path / "absent")


@pytest.mark.parametrize("first, second", [(6.0, 9.5), (9.5, 6.0)])
def test_layout_part_takes_the_longer_check(tmp_path, first, second):
    print(f"giving DRC {first} s and extraction {second} s")

    def change(report):
        report["checks"]["drc"]["seconds"] = first
        report["checks"]["pex"]["seconds"] = second

    checks = ci_time.read_checks(write_report(tmp_path, change))
    stages = ci_time.parse_stages(OUTPUT.read_text())
    rows = rows_by_part(ci_time.share_rows(stages, checks, BENCHES, FAULTS, PENDING, RUNS))
    assert rows[ci_time.PARTS[1].name][1] == pytest.approx(9.5)


@pytest.mark.parametrize("check", ["spec", "faults", "drc"])
def test_missing_check_fails(tmp_path, check):
    print(f"removing the check {check} from report.json")
    path = write_report(tmp_path, lambda report: report["checks"].pop(check))
    with pytest.raises(ci_time.CiTimeError, match=f"has no check {check}"):
        ci_time.read_checks(path)


@pytest.mark.parametrize("value", ["147 s", None, -1.0, float("inf"), True])
def test_garbled_check_time_fails(tmp_path, value):
    print(f"setting the spec check's time to {value!r}")

    def change(report):
        report["checks"]["spec"]["seconds"] = value

    with pytest.raises(ci_time.CiTimeError, match="check spec"):
        ci_time.read_checks(write_report(tmp_path, change))


def test_check_without_time_fails(tmp_path):
    print("removing the faults check's time")
    path = write_report(tmp_path, lambda report: report["checks"]["faults"].pop("seconds"))
    with pytest.raises(ci_time.CiTimeError, match="check faults has no time"):
        ci_time.read_checks(path)


def test_partial_run_fails(tmp_path):
    print("marking faults as not run, as --only leaves it")
    path = write_report(tmp_path, lambda report: report.update(not_run=["faults"]))
    with pytest.raises(ci_time.CiTimeError, match="not a whole run"):
        ci_time.read_checks(path)


@pytest.mark.parametrize("damage", ["missing", "not json", "no checks"])
def test_unreadable_report_fails(tmp_path, damage):
    print(f"reading a report.json that is {damage}")
    path = tmp_path / "report.json"
    if damage == "not json":
        path.write_text(REPORT.read_text()[:200])
    elif damage == "no checks":
        path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(ci_time.CiTimeError):
        ci_time.read_checks(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("=== tables took 4.6 min (276 s)\n", ""), "no time for the stage tables"),
    (lambda text: text.replace("(276 s)", "(27x s)"), "stage 'tables' has time '27x'"),
    (lambda text: text.replace("=== make test took 1.6 min (96 s)", "=== make test took 1.6 min"), "cannot read the stage time"),
    (lambda text: text + "=== tables took 0.1 min (6 s)\n", "ends a second time"),
    (lambda text: text + "=== lint took 0.1 min (6 s)\n", "stage lint")])
def test_damaged_ci_output_fails(change, message):
    print(f"reading CI output that should fail with {message!r}")
    with pytest.raises(ci_time.CiTimeError, match=message.replace("(", r"\(").replace(")", r"\)")):
        ci_time.parse_stages(change(OUTPUT.read_text()))


def test_two_benches_in_one_spec_time_fail():
    print("three benches in one spec check, with no run times to share its time")
    stages = ci_time.parse_stages(OUTPUT.read_text())
    checks = ci_time.read_checks(REPORT)
    with pytest.raises(ci_time.CiTimeError, match="cannot be split without their run times"):
        ci_time.share_rows(stages, checks, BENCHES, FAULTS, PENDING)


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_spec_time_is_shared_by_run_time(first, second):
    # By hand: 147.2 s shared 1:3 gives 36.8 s and 110.4 s, and in the other order the reverse
    print(f"minsel_dc ran {first} s and minsel_kick {second} s in all")
    split = ci_time.split_spec(147.2, ["minsel_dc", "minsel_kick"], {"minsel_dc": first, "minsel_kick": second})
    assert split["minsel_dc"] == pytest.approx(147.2 * first / 120.0)
    assert split["minsel_kick"] == pytest.approx(147.2 * second / 120.0)
    stages = ci_time.parse_stages(OUTPUT.read_text())
    rows = rows_by_part(ci_time.share_rows(stages, ci_time.read_checks(REPORT), BENCHES, FAULTS, PENDING,
                                           {**RUNS, "minsel_dc": first, "minsel_kick": second}))
    # the whole spec check and the fault still land in the selector's part: 147.2 + 112.3 s
    assert rows[ci_time.PARTS[2].name][1] == pytest.approx(259.5)


def test_run_times_from_the_run_folders(tmp_path):
    # By hand: tt runs from 100 s to 130 s and ss_cold from 200 s to 245 s, 75 s; the kick's one run 12 s
    print("timing made-up run folders by their files")
    for bench, run, start, stop in (("minsel_dc", "tt", 100, 130), ("minsel_dc", "ss_cold", 200, 245),
                                    ("minsel_kick", "tt", 300, 312)):
        folder = tmp_path / bench / run
        folder.mkdir(parents=True)
        for name, when in (("run.sp", start), ("run.log", (start + stop) / 2), ("post.log", stop)):
            (folder / name).write_text("x\n")
            os.utime(folder / name, (when, when))
    assert ci_time.run_seconds(tmp_path, ["minsel_dc", "minsel_kick"]) == {"minsel_dc": 75.0, "minsel_kick": 12.0}
    with pytest.raises(ci_time.CiTimeError, match="holds no run of the bench stage_kick"):
        ci_time.run_seconds(tmp_path, ["minsel_dc", "stage_kick"])
    with pytest.raises(ci_time.CiTimeError, match="no run time of the bench minsel_kick"):
        ci_time.split_spec(147.2, ["minsel_dc", "minsel_kick"], {"minsel_dc": 75.0, "minsel_kick": 0.0})


@pytest.mark.parametrize("benches, pending, message", [
    (BENCHES, PENDING - {"release:bench:loop"}, "bench loop is neither"),
    (BENCHES + ["ripple"], PENDING, "bench ripple of"),
    (BENCHES, PENDING - {"release:stretch:sg13g2_rows"}, "release:stretch:sg13g2_rows is not pending")])
def test_untimed_part_fails(benches, pending, message):
    print(f"building the share table with {benches} and {len(pending)} pending rows")
    stages = ci_time.parse_stages(OUTPUT.read_text())
    checks = ci_time.read_checks(REPORT)
    with pytest.raises(ci_time.CiTimeError, match=message):
        ci_time.share_rows(stages, checks, benches, FAULTS, pending, {**RUNS, "ripple": 1.0})


def test_part_over_its_share_is_named(tmp_path):
    print("giving the selector's fault 400 s, which puts its part over 8 minutes")

    def change(report):
        report["checks"]["faults"]["seconds"] = 400.0

    checks = ci_time.read_checks(write_report(tmp_path, change))
    stages = ci_time.parse_stages(OUTPUT.read_text().replace("(270 s)", "(560 s)"))
    text = ci_time.render(ci_time.share_rows(stages, checks, BENCHES, FAULTS, PENDING, RUNS), stages, "commit 0000000")
    # 147.2 + 400 = 547.2 s, 9.12 min, 1.12 over the share of 8
    assert "| `minsel_dc`, its code rows and its fault | 8 | 9.1 | no |" in text
    assert "misses its share by 1.1 minutes" in text


def test_repository_benches_and_faults_belong_to_parts():
    print(f"mapping the benches and faults of {ci_time.CONFIG} and the rows of {ci_time.PENDING} onto the plan's parts")
    benches, faults = ci_time.read_config(ROOT / ci_time.CONFIG)
    pending = ci_time.read_pending(ROOT / ci_time.PENDING)
    stages = ci_time.parse_stages(OUTPUT.read_text())
    runs = {name: 1.0 for name in benches}
    rows = ci_time.share_rows(stages, ci_time.read_checks(REPORT), benches, faults, pending, runs)
    assert len(rows) == len(ci_time.PARTS) + 1
