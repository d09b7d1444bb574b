"""Folded-cascode sizer and proof"""

import csv
import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from wingspan import kits
from wingspan.cli import main
from wingspan.sizing import SizingError, UnsolvedError, folded_cascode, miller, reach, search

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
# Elements that a signed-off cell may not hold: sources, ideal passives and controlled sources
IDEAL = re.compile(r"^\s*[VIRCLEFGHB]\w*\s", re.I)


def report_rows(kit_name):
    path = ROOT / "reports/sizing" / f"folded_cascode_{kit_name}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return {row["figure"]: row for row in csv.DictReader(lines)}


def committed(kit_name):
    """The committed cell's sizing with the bias current of its report, and the targets of its block file."""
    targets = folded_cascode.load_targets(ROOT / f"blocks/folded_cascode_{kit_name}.toml")
    ibias = float(report_rows(kit_name)["ibias"]["predicted"]) * 1e-6
    text = (ROOT / "cells" / kit_name / "folded_cascode.spice").read_text()
    return targets, folded_cascode.sizing_from_netlist(targets, text, ibias)


def operating_points(sizing, corners):
    tables = folded_cascode.Tables(sizing.targets)
    return tables, {corner: folded_cascode.predict(sizing, corner, tables) for corner in corners}


# Headroom

@pytest.mark.parametrize("kit_name", KITS)
def test_stack_one_millivolt_past_the_margin_fails_and_one_inside_passes(kit_name):
    targets, sizing = committed(kit_name)
    corners = folded_cascode.stack_corners(targets)
    print(f"{kit_name}: stacks at {', '.join(corners)}")
    tables, predictions = operating_points(sizing, corners)
    found = [stack for corner in corners for stack in folded_cascode.stacks(
        targets, corner, predictions[corner]["devices"], predictions[corner]["nodes"], 0.0)]
    tightest = min(found, key=lambda stack: stack.room - stack.need)
    slack = tightest.room - tightest.need
    print(f"least slack without margin: {1000 * slack:.1f} mV, {tightest.name} at {tightest.corner}")
    assert slack > 0.002
    for margin, fails in ((slack + 0.001, True), (slack - 0.001, False)):
        with_margin = replace(sizing, targets=replace(targets, headroom=margin))
        if fails:
            with pytest.raises(miller.HeadroomError) as caught:
                folded_cascode.check_headroom(with_margin, tables, predictions)
            message = str(caught.value)
            print(f"margin {1000 * margin:.1f} mV: {message}")
            assert tightest.name in message and tightest.corner in message
            assert re.search(r"is 1 mV short", message)
        else:
            print(f"margin {1000 * margin:.1f} mV passes")
            folded_cascode.check_headroom(with_margin, tables, predictions)


@pytest.mark.parametrize("kit_name", KITS)
def test_cascode_gate_one_millivolt_past_its_margin_fails_and_one_inside_passes(kit_name):
    _, sizing = committed(kit_name)
    corner = folded_cascode.CASCODE_CHECK_CORNER
    _, predictions = operating_points(sizing, [corner])
    values, nodes = predictions[corner]["devices"], predictions[corner]["nodes"]
    gates = folded_cascode.cascode_gates(corner, values, nodes, margin=0.0)
    tightest = min(gates, key=lambda stack: stack.room - stack.need)
    slack = tightest.room - tightest.need
    print(f"{kit_name}: least room over VDSAT at {corner}: {1000 * slack:.1f} mV, {tightest.name}")
    assert slack >= folded_cascode.CASCODE_MARGIN
    for margin, short in ((slack + 0.001, True), (slack - 0.001, False)):
        found = folded_cascode.cascode_gates(corner, values, nodes, margin=margin)
        worst = max(found, key=lambda stack: stack.shortfall_mv)
        print(f"margin {1000 * margin:.1f} mV: {worst}")
        assert (worst.room < worst.need) is short
        if short:
            assert worst.name == tightest.name and str(worst).startswith(f"stack {tightest.name} at {corner} is 1 mV short")


def test_headroom_names_the_largest_shortfall_in_both_orders():
    first = miller.Stack("tail M0 under the pair", "slow_1v62", 0.10, 0.15)
    second = miller.Stack("mirror M9 under the cascode gate VBNC", "sf_1v62", 0.20, 0.22)
    for order in ((first, second), (second, first)):
        short = [stack for stack in order if stack.room < stack.need]
        largest = max(short, key=lambda stack: stack.shortfall_mv)
        print(f"largest of {[stack.name for stack in order]}: {largest}")
        assert largest is first


def test_the_headroom_corners_are_checked():
    targets = folded_cascode.load_targets(ROOT / "blocks/folded_cascode_sky130.toml")
    corners = folded_cascode.stack_corners(targets)
    print(f"stack corners {corners}")
    assert corners == ["tt", "slow_1v62", "sf_1v62", "fs_1v62"]
    assert folded_cascode.CASCODE_CHECK_CORNER in folded_cascode.headroom_corners(targets)


# Hand calculations

@pytest.mark.parametrize("kit_name", KITS)
def test_predicted_gbw_agrees_with_gm2_over_two_pi_cl(kit_name):
    rows = report_rows(kit_name)
    targets = folded_cascode.load_targets(ROOT / f"blocks/folded_cascode_{kit_name}.toml")
    gm = float(rows["M2.gm"]["predicted"]) * 1e-6
    hand = gm / (2 * math.pi * targets.cl) / 1e6
    predicted = float(rows["gbw"]["predicted"])
    print(f"{kit_name}: predicted GBW {predicted:.3g} MHz, gm2 / (2 pi CL) {hand:.3g} MHz")
    # The capacitance of the output's devices and of the pair's gate, which the loop ties to OUT, lowers the GBW under
    # the hand figure by up to a third on SG13G2, never by a factor of 2
    assert 0.6 * hand <= predicted <= 1.05 * hand


@pytest.mark.parametrize("kit_name", KITS)
def test_predicted_slew_agrees_with_the_tail_current_over_cl(kit_name):
    rows = report_rows(kit_name)
    targets = folded_cascode.load_targets(ROOT / f"blocks/folded_cascode_{kit_name}.toml")
    tail = float(rows["tail"]["predicted"]) * 1e-6
    hand = tail / targets.cl / 1e6
    for edge in ("slew_rise", "slew_fall", "slew"):
        predicted = float(rows[edge]["predicted"])
        print(f"{kit_name}: predicted {edge} {predicted:.3g} V/us, tail / CL {hand:.3g} V/us")
        # The output's own capacitance slows both edges by up to a quarter on SG13G2, never by a factor of 2
        assert 0.6 * hand <= predicted <= hand


@pytest.mark.parametrize("kit_name", KITS)
def test_the_record_holds_predicted_beside_simulated_at_tt(kit_name):
    rows = report_rows(kit_name)
    for figure in ("gbw", "pm", "gain", "iq", "slew", "swing_low", "swing_high", "M2.gm", "M6.gds"):
        row = rows[figure]
        print(f"{kit_name} {figure}: predicted {row['predicted']}, simulated {row['simulated']}, {row['verdict']}")
        assert row["predicted"] and row["simulated"]


# Output reach

def test_reach_finds_unequal_edges_in_both_orders():
    for low_edge, high_edge in ((0.2, 0.35), (0.35, 0.2)):
        # A gain of 60 dB that falls 10 dB for each 50 mV past each edge
        def gain_db(level):
            return 60 - 200 * max(0.0, low_edge - level) - 200 * max(0.0, level - (1.8 - high_edge))
        low, high = reach.reach(gain_db, 1.8, 0.9)
        print(f"edges {low_edge}, {high_edge}: found {low:.4f} V from VSS and {high:.4f} V from VDD")
        # The gain is 6 dB down 30 mV past each edge
        assert low == pytest.approx(low_edge - 0.03, abs=1e-4)
        assert high == pytest.approx(high_edge - 0.03, abs=1e-4)


def test_reach_without_a_drop_on_one_side_fails():
    with pytest.raises(SizingError, match="toward the high rail"):
        reach.reach(lambda level: 60 - 200 * max(0.0, 0.2 - level), 1.8, 0.9)


def test_reach_where_no_level_carries_the_current_fails():
    with pytest.raises(SizingError, match="no output level"):
        reach.reach(lambda level: None, 1.8, 0.9)


def test_reach_counts_a_level_the_tables_cannot_answer_as_past_the_edge():
    from wingspan import gmid

    def gain_db(level):
        if level > 1.5:
            raise gmid.LookupRangeError("outside")
        return 60 - 200 * max(0.0, 0.2 - level)
    low, high = reach.reach(gain_db, 1.8, 0.9)
    print(f"found {low:.4f} V and {high:.4f} V")
    assert 1.8 - 1.52 <= high <= 1.8 - 1.5


# Targets and netlists

def test_a_kit_named_nokit_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    text = (ROOT / "blocks/folded_cascode_sky130.toml").read_text().replace('kit = "sky130"', 'kit = "nokit"')
    path.write_text(text)
    with pytest.raises(kits.KitError, match="nokit"):
        folded_cascode.load_targets(path)


def test_a_missing_garbled_or_other_block_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no targets file"):
        folded_cascode.load_targets(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("block = folded_cascode\n[targets\n")
    with pytest.raises(SizingError, match="garbled.toml"):
        folded_cascode.load_targets(garbled)
    with pytest.raises(SizingError, match="the folded-cascode sizer reads block"):
        folded_cascode.load_targets(ROOT / "blocks/miller_sky130.toml")
    looser = tmp_path / "looser.toml"
    looser.write_text((ROOT / "blocks/folded_cascode_sky130.toml").read_text().replace("swing_mv = 50", "swing_mv = 51"))
    with pytest.raises(SizingError, match="swing_mv = 51 is looser than 50"):
        folded_cascode.load_targets(looser)


def test_the_command_refuses_nokit_and_a_missing_file(capsys, tmp_path):
    assert main(["size", "folded-cascode", "--kit", "nokit", "--cl", "2p", "--gbw", "10meg", "--pm", "60",
                 "--gain", "60"]) == 1
    assert "nokit" in capsys.readouterr().out
    assert main(["size", "folded-cascode", "--targets", str(tmp_path / "absent.toml")]) == 1
    assert "no targets file" in capsys.readouterr().out


@pytest.mark.parametrize("kit_name", KITS)
def test_the_committed_netlist_holds_kit_devices_only(kit_name):
    text = (ROOT / "cells" / kit_name / "folded_cascode.spice").read_text()
    kit = kits.kit(kit_name)
    models = {device.name for device in kit.devices.values()}
    body = [line for line in text.splitlines() if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    print(f"{kit_name}: {len(body)} instance lines")
    assert text.startswith("* Generated by `wingspan netlist` from blocks/folded_cascode_")
    assert len(body) == len(folded_cascode.DEVICES)
    for line in body:
        assert not IDEAL.match(line), line
        words = line.split()
        assert words[0].startswith("XM") and words[5] in models, line
    ports = re.search(r"^\.subckt folded_cascode (.*)$", text, re.M).group(1).split()
    assert ports == ["INP", "INN", "OUT", "VDD", "VSS", "IBIAS"]


def test_a_netlist_with_a_garbled_or_missing_device_fails():
    targets, _ = committed("sky130")
    text = (ROOT / "cells/sky130/folded_cascode.spice").read_text()
    with pytest.raises(SizingError, match="cannot read the size of XM3"):
        folded_cascode.sizing_from_netlist(targets, re.sub(r"(XM3 .*) w=5", r"\1 w=five", text), 1e-6)
    with pytest.raises(SizingError, match="lacks MB9"):
        folded_cascode.sizing_from_netlist(targets, re.sub(r"^XMB9 .*$", "", text, flags=re.M), 1e-6)


# Search down the ranked list

class Case(SimpleNamespace):
    """Targets with their tables and screened choices. Print it by name only, because a failing test prints its
    arguments and the screened choices run to megabytes."""

    def __repr__(self):
        return f"Case({self.name})"


@pytest.fixture(scope="module")
def sg13g2_at_20meg():
    """The SG13G2 block file at GBW 20 MHz, with its tables and screened choices, worked out once."""
    targets = replace(folded_cascode.load_targets(ROOT / "blocks/folded_cascode_sg13g2.toml"), gbw=20e6)
    tables = folded_cascode.Tables(targets)
    cache = folded_cascode.RoleCache(targets, tables, folded_cascode.headroom_corners(targets), targets.corners)
    goals = folded_cascode.aims(targets)
    print("screening the SG13G2 choices at GBW 20 MHz")
    screened = folded_cascode.screen_choices(targets, tables, cache, goals, print)
    return Case(name="SG13G2 at GBW 20 MHz", targets=targets, tables=tables, cache=cache, goals=goals,
                screened=screened)


def searched(case, targets=None, picked=None, budget=None):
    """The sizing of a search of the case, or None, and its tally; picked holds the fields of one choice to search."""
    targets = targets or case.targets
    tally = folded_cascode.Tally()
    choices = only(case, picked) if picked else case.screened
    sizing = folded_cascode._search(targets, case.tables, case.cache, folded_cascode.aims(targets), choices, print,
                                    budget=budget, tally=tally)
    return sizing, tally


def test_a_search_that_spends_its_budget_fails_and_does_not_refuse(sg13g2_at_20meg):
    with pytest.raises(SizingError) as caught:
        searched(sg13g2_at_20meg, budget=3)
    message = str(caught.value)
    print(message)
    assert isinstance(caught.value, search.BudgetError) and not isinstance(caught.value, search.ReachError)
    assert re.match(r"the folded-cascode search ran out of its budget of 3 full predictions after judging \d+ "
                    r"candidates?, so those not judged may still meet every aim", message)
    assert "cannot meet" not in message


def only(case, fields):
    """The screened entry of the one choice that the fields pick, in a list."""
    found = [entry for entry in case.screened
             if all(getattr(entry[2].choice, name) == value for name, value in fields.items())]
    assert len(found) == 1, f"{len(found)} choices match {fields}"
    return found


# The choice of the 20 MHz sizing: its least PM is 76.0 deg at ff_hot, and with fewer tail units it loses headroom
CHOSEN = {"pair_gm_id": 20.0, "pair_l": 0.5, "source_gm_id": 11.0, "source_l": 4.0, "cascode_gm_id": 20.0,
          "cascode_l": 0.3, "ncascode_l": 1.0, "mirror_gm_id": 8.0, "mirror_l": 2.0, "room": 0.06, "fold": 1.0}


def test_a_refusal_names_the_aim_the_corner_and_the_shortfall_that_bind(sg13g2_at_20meg):
    # Ask for PM 73 deg, an aim of 76 deg, from the chosen choice alone
    case = sg13g2_at_20meg
    strict = replace(case.targets, pm=73.0)
    sizing, tally = searched(case, strict, CHOSEN)
    assert sizing is None
    error = folded_cascode.out_of_reach(strict, case.tables, case.cache, folded_cascode.aims(strict),
                                        only(case, CHOSEN), print, tally)
    message = str(error)
    print(message)
    assert isinstance(error, search.ReachError)
    found = re.search(r"at GBW 21 MHz the nearest candidate misses PM ([\d.]+) deg against the aim of 76 deg at "
                      r"(\w+), ([\d.]+) deg short", message)
    assert found, message
    value, corner, short = float(found[1]), found[2], float(found[3])
    assert corner in strict.corners and value < 76.0
    # The value is worded to four digits
    assert short == pytest.approx(76.0 - value, abs=0.006)


def test_the_back_off_stops_where_a_lower_gbw_cannot_change_the_verdict(sg13g2_at_20meg):
    # This choice leaves the cascode gate VBPC short of room at ff_hot, which no GBW moves
    case = sg13g2_at_20meg
    picked = {**CHOSEN, "cascode_l": 0.5}
    sizing, tally = searched(case, picked=picked)
    assert sizing is None
    lines = []
    error = folded_cascode.out_of_reach(case.targets, case.tables, case.cache, case.goals, only(case, picked),
                                        lines.append, tally)
    message = str(error)
    print(message)
    assert not lines, "the back-off was tried"
    assert re.search(r"the nearest candidate fails headroom: stack .* at \w+ is \d+ mV short", message)
    assert "lowering the GBW cannot change the verdict, because the candidates fell to a headroom stack (1)" in message


# Settling of the operating point

def twenty_megahertz():
    """The sizing of the block file at GBW 20 MHz, whose NMOS cascode M7 runs in triode at ff_hot."""
    targets = replace(folded_cascode.load_targets(ROOT / "blocks/folded_cascode_sg13g2.toml"), gbw=20e6)
    text = (ROOT / "tests/cases/folded_cascode_sg13g2_20meg.spice").read_text()
    return folded_cascode.sizing_from_netlist(targets, text, 8.60548e-6)


def test_a_cascode_in_triode_settles_and_carries_its_branch_current():
    sizing = twenty_megahertz()
    tables = folded_cascode.Tables(sizing.targets)
    values, nodes, currents = folded_cascode.operating_point(sizing, "ff_hot", tables)
    m7 = values["M7"]
    print(f"ff_hot: M7 VDS {1000 * m7['vds']:.1f} mV, {m7['id'] * 1e6:.3f} uA against the branch's "
          f"{currents['branch1'] * 1e6:.3f} uA, gm {m7['gm'] * 1e6:.1f} uS")
    # The nets only settle where each device carries the current that its branch brings
    assert m7["vds"] < 0.1
    assert m7["id"] == pytest.approx(currents["branch1"], rel=2e-3)


def test_an_operating_point_that_does_not_settle_fails_and_misses_every_aim(monkeypatch):
    sizing = twenty_megahertz()
    tables = folded_cascode.Tables(sizing.targets)
    monkeypatch.setattr(folded_cascode, "SETTLE_STEPS", 3)
    with pytest.raises(UnsolvedError) as caught:
        folded_cascode.operating_point(sizing, "ff_hot", tables)
    print(caught.value)
    assert "did not settle in 3 steps" in str(caught.value)
    found = folded_cascode._full_figures(tables, sizing, "ff_hot")
    print(f"figures of the unsettled point: {found}")
    assert all(found[key] is None for key in ("gbw", "pm", "gain_db", "headroom"))
