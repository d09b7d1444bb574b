"""Relaxed targets against strict ones"""

import csv
from pathlib import Path

import pytest

from wingspan.cli import main
from wingspan.commands import relaxed
from wingspan.gmid import check

ROOT = Path(__file__).resolve().parents[1]
ISSUE_PAIRS = ("folded_cascode_sg13g2_gbw", "miller_sky130_load")

GOOD = """
[miller_sky130_gbw]
block = "miller"
kit = "sky130"
kind = "gbw"
strict = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 2p --gbw 5meg --pm 60 --gain 60 --cm 0.6"
"""


def sized(current_ua, bias_ua=1.0):
    return relaxed.Outcome(relaxed.SIZED, current_ua * 1e-6, bias_ua * 1e-6)


def refused():
    return relaxed.Outcome(relaxed.REFUSED, message="cannot meet GBW 5 MHz at every corner of the set")


def pairs_file(tmp_path, text):
    path = tmp_path / "pairs.toml"
    path.write_text(text)
    return path


def made_up_row(key, strict, relaxed_outcome):
    pair = relaxed.Pair(key, "miller", "sky130", "gbw", "size miller ...", "size miller ...")
    return relaxed.row(pair, strict, relaxed_outcome)


# Verdict

def test_relaxed_just_inside_the_grid_step_passes():
    # 3% of 100 uA is over the 1 uA bias unit, so 103 uA is allowed
    print("strict 100 uA with a bias unit of 1 uA, relaxed 102.99 uA")
    assert relaxed.allowed_current(sized(100.0)) == pytest.approx(103e-6)
    assert relaxed.verdict(sized(100.0), sized(102.99)) == relaxed.PASS


def test_relaxed_just_past_the_grid_step_fails():
    print("strict 100 uA with a bias unit of 1 uA, relaxed 103.01 uA")
    assert relaxed.verdict(sized(100.0), sized(103.01)) == "relaxed takes more current"


def test_relaxed_one_bias_unit_over_passes_despite_rounding():
    # 17 and 18 units of 8.13 uA, where 17 units plus one is a rounding under 18 units
    bias = 8.13e-6
    strict = relaxed.Outcome(relaxed.SIZED, 17 * bias, bias)
    step_up = relaxed.Outcome(relaxed.SIZED, 18 * bias, bias)
    print(f"strict 17 bias units, relaxed 18: {step_up.current!r} A against {relaxed.allowed_current(strict)!r} A allowed")
    assert step_up.current > relaxed.allowed_current(strict)
    assert relaxed.verdict(strict, step_up) == relaxed.PASS


def test_bias_unit_sets_the_step_when_it_is_over_3_percent():
    print("strict 20 uA with a bias unit of 2.5 uA: allowed 22.5 uA")
    assert relaxed.allowed_current(sized(20.0, 2.5)) == pytest.approx(22.5e-6)
    assert relaxed.verdict(sized(20.0, 2.5), sized(22.4, 2.5)) == relaxed.PASS
    assert relaxed.verdict(sized(20.0, 2.5), sized(22.6, 2.5)) == "relaxed takes more current"


def test_relaxed_refused_fails():
    print("strict sized, relaxed refused")
    assert relaxed.verdict(sized(100.0), refused()) == "relaxed refused"


def test_strict_refused_is_not_a_pass():
    print("strict refused, relaxed sized, and both refused")
    assert relaxed.verdict(refused(), sized(50.0)) == "strict refused"
    assert relaxed.verdict(refused(), refused()) == "strict refused and relaxed refused"


def test_a_crash_is_not_a_pass():
    crashed = relaxed.Outcome(relaxed.FAILED, message="KeyError: 'M5'")
    print("strict sized, relaxed crashed")
    assert relaxed.verdict(sized(100.0), crashed) == "relaxed failed"
    entry = made_up_row("made_up", sized(100.0), crashed)
    unlisted, crashes, _ = relaxed.judge_rows([entry], {relaxed.miss_key("made_up")})
    print(f"listed, yet crashed: {crashes}")
    assert not unlisted and crashes == ["made_up"]


# Pending list

@pytest.mark.parametrize("error, outcome", [("budget", relaxed.FAILED), ("reach", relaxed.REFUSED)])
def test_a_spent_budget_is_a_failure_and_a_refusal_is_not(error, outcome, monkeypatch, tmp_path):
    from wingspan.sizing import BudgetError, miller

    def stopped(targets, progress=print):
        if error == "budget":
            raise BudgetError("the Miller search spent its budget of 10 predictions")
        raise miller.ReachError("cannot meet GBW 5 MHz at every corner of the set")

    monkeypatch.setattr(miller, "size", stopped)
    found = relaxed.size_one(["size", "miller", "--kit", "sky130", "--cl", "2p", "--gbw", "5meg", "--pm", "60",
                              "--gain", "60"], tmp_path / "side")
    print(f"{error}: {found.outcome}, {found.message}")
    assert found.outcome == outcome


def test_failing_pair_fails_unless_listed():
    rows = [made_up_row("made_up_pass", sized(100.0), sized(90.0)),
            made_up_row("made_up_listed", sized(100.0), refused()),
            made_up_row("made_up_unlisted", sized(100.0), sized(120.0))]
    listed = {relaxed.miss_key("made_up_listed"), "miss:tables:sky130:tt:nfet:weak"}
    unlisted, crashed, stale = relaxed.judge_rows(rows, listed)
    print(f"not listed {unlisted}, crashed {crashed}, listed and passing {stale}")
    assert unlisted == ["miss:sizing:relaxed:made_up_unlisted"]
    assert not crashed and not stale


def test_listed_pair_that_passes_is_reported():
    rows = [made_up_row("made_up_pass", sized(100.0), sized(90.0))]
    _, _, stale = relaxed.judge_rows(rows, {relaxed.miss_key("made_up_pass")})
    print(f"listed and passing {stale}")
    assert stale == ["miss:sizing:relaxed:made_up_pass"]


# Report

def test_report_starts_with_the_command_that_wrote_it(tmp_path):
    rows = [made_up_row("made_up", sized(100.0), refused())]
    path = relaxed.write_report(rows, tmp_path / "relaxed.csv", "wingspan relaxed")
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0] == "# Generated by `wingspan relaxed`; do not edit."
    read = list(csv.DictReader(lines[1:]))
    assert list(read[0]) == relaxed.COLUMNS
    assert read[0]["verdict"] == "relaxed refused"
    assert read[0]["allowed_ua"] == "103.00"
    assert read[0]["message"].startswith("relaxed: cannot meet")


# Pairs file

def test_committed_pairs_cover_each_kind_of_each_block_and_kit():
    pairs = relaxed.read_pairs()
    print(f"{len(pairs)} pairs in {relaxed.PAIRS}")
    found = {(pair.block, pair.kit, pair.kind) for pair in pairs}
    for block in relaxed.BLOCKS:
        for kit in ("sky130", "sg13g2"):
            for kind in relaxed.KINDS:
                assert (block, kit, kind) in found, (block, kit, kind)
    keys = [pair.key for pair in pairs]
    assert set(ISSUE_PAIRS) <= set(keys)
    issue = {pair.key: pair for pair in pairs}
    assert issue["miller_sky130_load"].relaxed == "size miller --kit sky130 --cl 20p --gbw 2meg --pm 65 --gain 75 --cm 0.6"
    assert issue["folded_cascode_sg13g2_gbw"].strict == "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"


def test_good_pairs_file_is_read(tmp_path):
    pairs = relaxed.read_pairs(pairs_file(tmp_path, GOOD))
    print(pairs)
    assert [pair.key for pair in pairs] == ["miller_sky130_gbw"]


@pytest.mark.parametrize("change, words", [
    (('kind = "gbw"\n', ""), "lacks kind"),
    (('block = "miller"', 'block = "telescopic"'), "unknown block 'telescopic'"),
    (('kind = "gbw"', 'kind = "swing"'), "unknown kind 'swing'"),
    (('kit = "sky130"', 'kit = "gf180"'), "unknown kit 'gf180'"),
    (('kind = "gbw"', 'kind = "gbw"\nnote = "x"'), "unknown fields note"),
    (('kind = "gbw"', 'kind = "load"'), "kind load lowers cl"),
    (("--gbw 5meg", "--gbw 20meg"), "is not under the strict side's"),
    (("--gbw 5meg --pm 60", "--gbw 5meg --pm 55"), "the sides differ in pm"),
    (("--gbw 5meg", "--gbw 5x"), "unknown suffix"),
    (("--gbw 5meg", "--gbw 5meg --no-prove"), "sets --no-prove"),
    (("--gbw 5meg", "--gbw 5meg --bogus"), "unrecognized arguments"),
    (('relaxed = "size miller', 'relaxed = "size folded-cascode'), "sizes folded_cascode, not block miller"),
    (('relaxed = "size miller --kit sky130', 'relaxed = "size miller --kit sg13g2'), "sizes on sg13g2, not kit sky130"),
    (('strict = "size', 'strict = "prove'), "does not start with size"),
])
def test_bad_pair_fails_naming_file_and_pair(tmp_path, change, words):
    path = pairs_file(tmp_path, GOOD.replace(*change))
    with pytest.raises(relaxed.RelaxedError) as caught:
        relaxed.read_pairs(path)
    message = str(caught.value)
    print(message)
    assert str(path) in message and "'miller_sky130_gbw'" in message
    assert words in message


def test_sides_that_differ_in_a_block_file_field_fail(tmp_path):
    # The block file asks for 25 mV of headroom and the command line for the default 50 mV
    text = """
[folded_cascode_sg13g2_gbw]
block = "folded_cascode"
kit = "sg13g2"
kind = "gbw"
strict = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"
relaxed = "size folded-cascode --kit sg13g2 --cl 2p --gbw 20meg --pm 65 --gain 50 --cm 0.55"
"""
    with pytest.raises(relaxed.RelaxedError) as caught:
        relaxed.read_pairs(pairs_file(tmp_path, text))
    print(caught.value)
    assert "'folded_cascode_sg13g2_gbw'" in str(caught.value) and "the sides differ in" in str(caught.value)
    assert "headroom" in str(caught.value)


@pytest.mark.parametrize("text, words", [("[miller_sky130_gbw\nblock = 1", "Expected ']'"), ("", "holds no pairs"),
                                         ("miller_sky130_gbw = 3", "is not a table")])
def test_garbled_pairs_file_fails_naming_the_file(tmp_path, text, words):
    path = pairs_file(tmp_path, text)
    with pytest.raises(relaxed.RelaxedError) as caught:
        relaxed.read_pairs(path)
    print(caught.value)
    assert str(path) in str(caught.value) and words in str(caught.value)


def test_missing_pairs_file_fails(tmp_path):
    with pytest.raises(relaxed.RelaxedError, match="no pairs file"):
        relaxed.read_pairs(tmp_path / "none.toml")
    print("a missing pairs file fails")


def test_unknown_only_key_fails_before_any_sizing(capsys, tmp_path):
    code = main(["relaxed", "--only", "miller_sky130_swing", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1 and "--only miller_sky130_swing" in printed and "no such pair" in printed
    assert not any(tmp_path.iterdir())


# Issue cases through the command

@pytest.mark.slow
def test_issue_pairs_size_or_are_listed(capsys, tmp_path):
    """Run both issue pairs through `wingspan relaxed`; each side must size or its pair must be a listed miss."""
    print(f"running wingspan relaxed --only {' '.join(ISSUE_PAIRS)}; this takes about two minutes")
    code = main(["relaxed", "--jobs", "2", "--only", *ISSUE_PAIRS, "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    report = tmp_path / "relaxed.csv"
    lines = report.read_text().splitlines()
    assert lines[0].startswith("# Generated by `wingspan relaxed")
    rows = {entry["key"]: entry for entry in csv.DictReader(lines[1:])}
    assert sorted(rows) == sorted(ISSUE_PAIRS)
    listed = check.listed_misses()
    for key, entry in rows.items():
        print(f"{key}: strict {entry['strict_outcome']} {entry['strict_current_ua']} uA, relaxed "
              f"{entry['relaxed_outcome']} {entry['relaxed_current_ua']} uA, {entry['verdict']}")
        for side in relaxed.SIDES:
            assert entry[f"{side}_outcome"] != relaxed.FAILED, f"{key} {side} crashed: {entry['message']}"
            assert entry[f"{side}_outcome"] == relaxed.SIZED or relaxed.miss_key(key) in listed, \
                f"{key} {side} {entry[f'{side}_outcome']} and not listed: {entry['message']}"
        assert entry["verdict"] == relaxed.PASS or relaxed.miss_key(key) in listed, f"{key}: {entry['verdict']}"
        assert (tmp_path / key / "strict" / "size.log").is_file()
    assert code == 0
