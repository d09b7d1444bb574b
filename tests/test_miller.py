"""Miller sizer and proof"""

import csv
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wingspan import kits, prove, spice
from wingspan.cli import main
from wingspan.sizing import BudgetError, SizingError, folded_cascode, miller, search
from wingspan.commands.size import parse_value

ROOT = Path(__file__).resolve().parents[1]
CHOICE = miller.Choice(pair_gm_id=16.0, pair_l=1.0, load_gm_id=11.0, load_l=1.0, sink_gm_id=12.0, sink_l=2.0)


def report_rows(kit_name, block="miller"):
    path = ROOT / "reports/sizing" / f"{block}_{kit_name}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return {row["figure"]: row for row in csv.DictReader(lines)}


# Headroom

def least_slack(targets):
    """The stack with the least room beyond its saturation voltage, with no margin asked, at the search corners."""
    tables = miller.Tables(targets)
    kit = kits.kit(targets.kit)
    cache = miller.RoleCache(targets, tables, miller.search_corners(targets, kit))
    roles = miller.role_values(CHOICE, targets, cache)
    found = [stack for corner in cache.corners
             for stack in miller.stacks(targets, corner, roles.vgs[corner], roles.vdsat[corner], tables.vdd(corner))]
    return min(found, key=lambda stack: stack.room - stack.need), roles, cache


def test_headroom_one_millivolt_past_the_margin_fails_and_one_inside_passes():
    base = miller.load_targets(ROOT / "blocks/miller_sky130.toml")
    tightest, _, _ = least_slack(replace(base, headroom=0.0))
    slack = tightest.room - tightest.need
    print(f"least slack without margin: {1000 * slack:.1f} mV, {tightest.name} at {tightest.corner}")
    assert slack > 0.002
    for margin, fails in ((slack + 0.001, True), (slack - 0.001, False)):
        targets = replace(base, headroom=margin)
        tables = miller.Tables(targets)
        cache = miller.RoleCache(targets, tables, miller.search_corners(targets, kits.kit(targets.kit)))
        roles = miller.role_values(CHOICE, targets, cache)
        found = [stack for corner in cache.corners
                 for stack in miller.stacks(targets, corner, roles.vgs[corner], roles.vdsat[corner], tables.vdd(corner))]
        if fails:
            with pytest.raises(miller.HeadroomError) as caught:
                miller.check_headroom(found)
            message = str(caught.value)
            print(f"margin {1000 * margin:.1f} mV: {message}")
            assert tightest.name in message and tightest.corner in message
            assert re.search(r"is 1 mV short", message)
        else:
            miller.check_headroom(found)
            print(f"margin {1000 * margin:.1f} mV: every stack fits")


def test_headroom_names_the_largest_shortfall_in_both_orders():
    first = miller.Stack("tail M5 under the pair", "slow_1v62", 0.10, 0.15)
    second = miller.Stack("pair M1 under the mirror diode", "ff_hot", 0.20, 0.22)
    for order in ([first, second], [second, first]):
        with pytest.raises(miller.HeadroomError) as caught:
            miller.check_headroom(order)
        assert caught.value.stack is first
        assert "slow_1v62" in str(caught.value) and "50 mV short" in str(caught.value)


def test_a_common_mode_with_no_room_for_the_tail_fails_naming_the_stack():
    targets = replace(miller.load_targets(ROOT / "blocks/miller_sky130.toml"), cm=0.35)
    with pytest.raises(miller.HeadroomError) as caught:
        miller.size(targets, progress=print)
    print(caught.value)
    assert "mV short" in str(caught.value) and "stack" in str(caught.value)


# Worst corner

def test_worst_picks_the_least_and_the_greatest_in_both_orders():
    for values in ({"tt": 10.4, "ff_hot": 9.8}, {"ff_hot": 9.8, "tt": 10.4}):
        assert search.pick(values, "min") == ("ff_hot", 9.8)
        assert search.pick(values, "max") == ("tt", 10.4)


def test_worst_reports_a_missing_figure_first():
    assert search.pick({"tt": 61.0, "ss_cold": None}, "min") == ("ss_cold", None)
    with pytest.raises(ValueError):
        search.pick({}, "min")
    with pytest.raises(ValueError):
        search.pick({"tt": 1.0}, "least")


# Targets

def test_a_kit_named_nokit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        miller.make_targets("nokit")
    path = tmp_path / "miller_nokit.toml"
    path.write_text('block = "miller"\nkit = "nokit"\n[targets]\ncl_pf = 1\ngbw_mhz = 10\npm_deg = 60\ngain_db = 50\n')
    with pytest.raises(kits.KitError, match="nokit"):
        miller.load_targets(path)


def test_a_missing_or_garbled_targets_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no targets file"):
        miller.load_targets(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('block = "miller"\nkit = "sky130\n[targets\n')
    with pytest.raises(SizingError):
        miller.load_targets(garbled)
    text = (ROOT / "blocks/miller_sky130.toml").read_text()
    for old, new, message in (("gbw_mhz = 10", "gbw_mhz = \"ten\"", "gbw_mhz"), ("gbw_mhz = 10", "", "gbw_mhz"),
                              ("gbw_pct = 5", "gbw_pct = 8", "looser"), ('block = "miller"', 'block = "ota"', "block"),
                              ("cm = 0.6", "cm = 1.4", "cm"), ('corners = ["tt", ', "corners = [", "tt")):
        path = tmp_path / "changed.toml"
        path.write_text(text.replace(old, new))
        with pytest.raises(SizingError, match=message):
            miller.load_targets(path)
        print(f"{new or 'no ' + old}: refused")


def test_spice_numbers_read_as_spice_does():
    assert parse_value("2p", "cl") == pytest.approx(2e-12)
    assert parse_value("10meg", "gbw") == pytest.approx(1e7)
    assert parse_value("10M", "gbw") == pytest.approx(1e-2)
    assert parse_value("60", "pm") == 60
    with pytest.raises(SizingError):
        parse_value("fast", "gbw")


def test_the_command_refuses_nokit_and_a_missing_file(capsys, tmp_path):
    assert main(["size", "miller", "--kit", "nokit", "--cl", "1p", "--gbw", "10meg", "--pm", "60", "--gain", "50",
                 "--out", str(tmp_path / "out")]) == 1
    assert "nokit" in capsys.readouterr().out
    assert main(["size", "miller", "--targets", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "no targets file" in capsys.readouterr().out


# Reach

def test_a_gbw_out_of_reach_names_the_figure_and_the_best_reached():
    targets = miller.make_targets("sky130", cl=2e-12, gbw=2e9, pm=60, gain_db=60, cm=0.6, corners=("tt", "ff_hot", "slow_1v62"))
    with pytest.raises(miller.ReachError) as caught:
        miller.size(targets, progress=print)
    message = str(caught.value)
    print(message)
    assert "GBW 2000 MHz" in message
    reached = re.search(r"the best GBW with PM 60 deg and gain 60 dB at CL 2 pF is ([\d.]+) MHz, at (\w+)", message)
    assert reached and 1 < float(reached[1]) < 2000 and reached[2] in targets.corners


def test_a_gain_out_of_reach_names_the_best_gain():
    targets = miller.make_targets("sky130", cl=2e-12, gbw=10e6, pm=60, gain_db=140, cm=0.6, corners=("tt", "ff_hot", "slow_1v62"))
    with pytest.raises(miller.ReachError, match=r"gain 140 dB.*no choice comes within 1 dB of the gain aim of 142 dB at "
                       r"tt: the best intrinsic gain is [\d.]+ dB, [\d.]+ dB short; the best gain with GBW 10 MHz and "
                       r"PM 60 deg at CL 2 pF is [\d.]+ dB") as caught:
        miller.size(targets, progress=print)
    print(caught.value)


# Reports and proofs

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_predicted_gbw_agrees_with_gm1_over_two_pi_cc(kit_name):
    rows = report_rows(kit_name)
    gm1 = float(rows["M1.gm"]["predicted"]) * 1e-6
    cc = float(rows["cc"]["predicted"]) * 1e-12
    hand = gm1 / (2 * math.pi * cc) / 1e6
    predicted = float(rows["gbw"]["predicted"])
    simulated = float(rows["gbw"]["simulated"])
    print(f"{kit_name}: gm1 {gm1 * 1e6:.2f} uS, Cc {cc * 1e12:.3f} pF, hand {hand:.2f} MHz, predicted {predicted:.2f} MHz, "
          f"simulated {simulated:.2f} MHz")
    # A factor of two either way, or Cc taken as the load, lands far outside these bounds
    assert 0.7 < predicted / hand < 1.45
    assert 0.7 < simulated / hand < 1.45


@pytest.mark.parametrize("block", ["miller", "folded_cascode"])
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_two_ways_of_breaking_the_loop_agree_on_the_cell(kit_name, block, tmp_path):
    kit = kits.kit(kit_name)
    targets = miller.load_targets(ROOT / f"blocks/{block}_{kit_name}.toml", block=block)
    ibias = float(report_rows(kit_name, block)["ibias"]["predicted"]) * 1e-6
    cell = ROOT / "cells" / kit_name / f"{block}.spice"
    loops = {}
    for name, bench, data in (("tian", "buffer_loop.spice", "loop.txt"), ("lc", "buffer_loop_lc.spice", "loop_lc.txt")):
        deck = "\n".join([f"* {name} loop of {block} on {kit_name}", *kit.header_lines("tt"), f".temp {kit.corner('tt').temp}",
                          f".param vdd={kit.vdd:g} cm={targets.cm:g} cl={targets.cl:.6g} ibias={ibias:.6g}",
                          f".include {cell}", *prove.wrapper(block), (ROOT / "benches" / bench).read_text(), ".end"]) + "\n"
        print(f"running {bench} on {cell.relative_to(ROOT)}")
        done = spice.run(kit, tmp_path / name, name, deck, init=prove.init_lines())
        print(f"{name}: ngspice exited with {done.returncode} in {done.seconds:.1f} s")
        assert done.returncode == 0
        loops[name] = np.array(prove.read_loop(tmp_path / name / data))
    tian, lc = loops["tian"], loops["lc"]
    assert np.allclose(tian[:, 0], lc[:, 0])
    # Expect the Tian probe to read the load of INN's gate on OUT, which the LC break leaves out
    shift = 0.0
    if block == "folded_cascode":
        sizing = folded_cascode.sizing_from_netlist(targets, cell.read_text(), ibias)
        predicted = folded_cascode.predict(sizing, "tt", folded_cascode.Tables(targets))
        devices = predicted["devices"]
        gate = devices["M2"]["cgg"]
        load = targets.cl + devices["M6"]["cdd"] + devices["M8"]["cdd"]
        shift = 20 * np.log10(load / (load + gate))
        print(f"INN's gate adds {gate * 1e15:.0f} fF to {load * 1e15:.0f} fF on OUT, {shift:.2f} dB of loop gain where "
              f"the output's capacitance sets it")
    crossing = tian[np.argmax(tian[:, 1] < 0), 0]
    for frequency in (crossing, crossing / 10):
        index = int(np.argmin(abs(tian[:, 0] - frequency)))
        magnitude = tian[index, 1] - lc[index, 1] - shift
        phase = tian[index, 2] - lc[index, 2]
        print(f"{kit_name} at {tian[index, 0] / 1e6:.3g} MHz: Tian {tian[index, 1]:.3f} dB {tian[index, 2]:.2f} deg, "
              f"LC {lc[index, 1]:.3f} dB {lc[index, 2]:.2f} deg")
        assert abs(magnitude) <= 0.5 and abs(phase) <= 1.0


def test_a_bound_just_missed_is_a_miss_in_either_sense():
    assert prove.verdict(5.001, 5, 11.0, 10) == "miss"
    assert prove.verdict(-5.001, 5, 11.0, 10) == "miss"
    assert prove.verdict(4.999, 5, 11.0, 10) == "pass"
    assert prove.verdict(-4.999, 5, 11.0, 10) == "pass"
    assert prove.verdict(1.0, 5, 9.999, 10) == "miss"
    assert prove.verdict(None, None, None, None) == "recorded"
    assert prove.verdict(float("nan"), 5, 11.0, None) == "miss"


def test_a_run_that_prints_no_figure_or_a_garbled_one_fails(tmp_path):
    assert prove.read_printed("gain_db = 61.5\nugf_mhz = 10.2\n", ["gain_db", "ugf_mhz"], tmp_path) == {
        "gain_db": 61.5, "ugf_mhz": 10.2}
    with pytest.raises(prove.ProofError, match="pm_deg"):
        prove.read_printed("gain_db = 61.5\n", ["gain_db", "pm_deg"], tmp_path)
    with pytest.raises(prove.ProofError, match="gain_db"):
        prove.read_printed("gain_db = 6x.5\n", ["gain_db"], tmp_path)
    loop = tmp_path / "loop.txt"
    loop.write_text(" frequency loop_db loop_deg\n 1.0e0 6.0e1 -1.0e0\n 1.0e1 garbled\n")
    with pytest.raises(prove.ProofError, match="cannot read"):
        prove.read_loop(loop)
    with pytest.raises(prove.ProofError, match="no loop gain file"):
        prove.read_loop(tmp_path / "absent.txt")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_committed_netlist_uses_kit_devices_only(kit_name):
    kit = kits.kit(kit_name)
    text = (ROOT / "cells" / kit_name / "miller.spice").read_text()
    assert text.startswith("* Generated by `wingspan netlist` from blocks/miller_")
    allowed = {device.name for device in kit.devices.values()} | {body.model for body in (*kit.capacitors, *kit.resistors)}
    for line in text.splitlines():
        if line.startswith("X"):
            words = [word for word in line.split() if "=" not in word]
            assert words[-1] in allowed, line
        assert not re.match(r"^[RCLVIEFGHB]", line), f"ideal element in the cell: {line}"


def test_a_missing_pending_list_fails_the_proof(tmp_path):
    targets = miller.load_targets(ROOT / "blocks/miller_sky130.toml")
    with pytest.raises(prove.ProofError, match="no pending list"):
        prove.prove_block(targets, ["tt"], tmp_path / "out", "test", pending=tmp_path / "absent", plots=tmp_path,
                          progress=print)



def committed_sizing(kit_name):
    """The committed Miller cell's devices and the bias current of its report, enough for an operating point."""
    targets = miller.load_targets(ROOT / f"blocks/miller_{kit_name}.toml")
    kit = kits.kit(kit_name)
    devices = {}
    for line in (ROOT / f"cells/{kit_name}/miller.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            fields = dict(word.split("=", 1) for word in words[6:])
            devices[words[0][1:]] = miller.Device(words[0][1:], kit.device_key(words[5]), words[5], float(fields["l"]),
                                                  int(fields.get("m", 1)), float(fields["w"]))
    ibias = float(report_rows(kit_name)["ibias"]["predicted"]) * 1e-6
    return miller.Sizing(targets, None, devices, ibias, 0.0, 0.0, None, None)


def test_an_operating_point_that_does_not_settle_fails(monkeypatch):
    sizing = committed_sizing("sky130")
    tables = miller.Tables(sizing.targets)
    values, nodes, _ = miller.operating_point(sizing, "tt", tables)
    print(f"tt settles with the tail at {1000 * nodes['TAIL']:.1f} mV")
    # Swing the pair's gate voltage by 10 mV from one call to the next, so that the tail never settles
    calls = []
    solve = miller.gate_voltage

    def swinging(table, length, vds, vsb, current):
        calls.append(1)
        return solve(table, length, vds, vsb, current) + (0.01 if len(calls) % 2 else -0.01)

    monkeypatch.setattr(miller, "gate_voltage", swinging)
    with pytest.raises(miller.UnsolvedError) as caught:
        miller.operating_point(sizing, "tt", tables)
    print(caught.value)
    assert "did not settle in 40 steps" in str(caught.value)


def test_a_part_that_no_body_makes_is_named_and_stops_the_back_off():
    # One square micrometre holds no plate of the kit, so every candidate's Cc is refused
    targets = miller.make_targets("sky130", cl=2e-12, gbw=10e6, pm=60, gain_db=60, cm=0.6, corners=("tt", "ff_hot"),
                                  part_area=1.0)
    lines = []
    with pytest.raises(miller.ReachError) as caught:
        miller.size(targets, progress=lambda line: (print(line), lines.append(line)))
    message = str(caught.value)
    print(message)
    assert re.search(r"every candidate needed a part the kit cannot make, the last one Cc of [\d.]+ pF cannot be made "
                     r"from any capacitor body of sky130 in up to 16 units inside 1 um\^2", message), message
    assert not any("out of reach, trying" in line for line in lines)


def test_a_search_that_spends_its_budget_fails_and_does_not_refuse():
    targets = miller.make_targets("sky130", cl=2e-12, gbw=10e6, pm=60, gain_db=86, cm=0.6, corners=("tt", "ff_hot"))
    # One prediction is spent by the screening of the first margin, so the second margin finds the budget gone
    with pytest.raises(SizingError) as caught:
        miller.size(targets, progress=print, budget=1)
    print(caught.value)
    assert isinstance(caught.value, BudgetError) and not isinstance(caught.value, miller.ReachError)
    assert str(caught.value).startswith("the Miller search spent its budget of 1 predictions")
