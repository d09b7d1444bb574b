"""Input stage sizer, netlist and bench tests"""

import csv
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from wingspan import ROOT, gmid, kits, netlist, sizing, spice
from wingspan.gmid import sweep
from wingspan.sizing import r2r
from wingspan.studies import input_stage as study

CASE = ROOT / "tests/cases/input_stage"
COMMON_MODES = (0.1, 0.3, 0.5, 0.7, 0.9)


@pytest.fixture(scope="module")
def tables():
    print("build or reuse the SKY130 tables of tt, ss_cold, sf, fs and ff_hot")
    sweep.build(["sky130"], corners=["tt", "ss_cold", "sf", "fs", "ff_hot"])
    return r2r.Tables()


@pytest.fixture(scope="module")
def sized(tables):
    return r2r.size(r2r.load_choice(sizing.load()), tables)


# Sizer

def test_pairs_and_replicas_are_low_threshold(sized):
    for name in ("MN1", "MN2", "MRN1", "MRN2"):
        print(f"{name}: {sized.devices[name].model}")
        assert sized.devices[name].model == "sky130_fd_pr__nfet_01v8_lvt"
    for name in ("MP1", "MP2", "MRP1", "MRP2"):
        print(f"{name}: {sized.devices[name].model}")
        assert sized.devices[name].model == "sky130_fd_pr__pfet_01v8_lvt"


def test_sense_and_copy_devices_follow_the_block_file(sized):
    choice = sized.choice
    kit = kits.SKY130
    for names, key in ((("MSP", "MSPO"), choice.sense_n_device), (("MSN", "MSNO", "MSNX"), choice.sense_p_device),
                       (("MOD", "MOX"), choice.copy_device)):
        for name in names:
            print(f"{name}: {sized.devices[name].model}, chosen {key}")
            assert sized.devices[name].model == kit.device(key).name


def test_pairs_have_equal_gm_at_the_mid_code(sized, tables):
    choice = sized.choice
    current = choice.tail()
    gm = {}
    for name, key, share in (("MN1", "nfet_lvt", 1.0), ("MP1", "pfet_lvt", choice.clearance - choice.floor)):
        device = sized.devices[name]
        table = tables.get("tt", key)
        gate = r2r._gate_for(table, device, share * current / 2, vds=0.5, vsb=0.0)
        gm[name] = float(table.values(device.l, 0.5, 0.0, gate, ("gm",))["gm"]) * device.w / table.width
        print(f"{name}: gm {gm[name] * 1e6:.2f} uS at {share * current / 2 * 1e6:.3f} uA")
    assert gm["MN1"] == pytest.approx(gm["MP1"], rel=0.01)


def test_rail_current_devices_are_long(sized):
    for name in ("MBT", "MTN", "MRTN", "MBTP", "MBP", "MRTP", "MTP", "MPD"):
        print(f"{name}: L {sized.devices[name].l} um")
        assert sized.devices[name].l >= 4


def test_ratios_are_whole_units(sized):
    choice = sized.choice
    fraction = choice.sense_fraction
    for name, reference, share in (("MSPO", "MSP", choice.clearance), ("MSNX", "MSN", choice.clearance),
                                   ("MSNO", "MSN", 1.0), ("MOX", "MOD", 1.0), ("MTN", "MBT", 1.0),
                                   ("MRTN", "MBT", fraction), ("MBTP", "MBT", fraction), ("MBP", "MTP", fraction),
                                   ("MRTP", "MTP", fraction), ("MPD", "MTP", fraction), ("MRN1", "MN1", fraction),
                                   ("MRP1", "MP1", fraction)):
        device, base = sized.devices[name], sized.devices[reference]
        print(f"{name}: {device.units} units of {device.unit_w} um against {base.units} of {base.unit_w} um")
        assert device.unit_w == base.unit_w
        assert device.units == round(share * base.units)


@pytest.mark.parametrize("key, value", [("clearance", 0.95), ("sense_fraction", 0.25)])
def test_ratios_must_be_whole_tenths(tables, key, value):
    choice = replace(r2r.load_choice(sizing.load()), **{key: value})
    with pytest.raises(sizing.SizingError, match=f"{key} {value} is not a whole number of tenths"):
        r2r.size(choice, tables)


def test_unknown_key_fails():
    block = sizing.load()
    block["input_stage"]["pair_width"] = 3
    with pytest.raises(sizing.SizingError, match="unknown keys pair_width"):
        r2r.load_choice(block)


def test_unknown_sense_device_fails():
    block = sizing.load()
    block["input_stage"]["sense_n_device"] = "nfet"
    with pytest.raises(sizing.SizingError, match="sense_n_device is one of pfet, pfet_lvt, not 'nfet'"):
        r2r.load_choice(block)


# Headroom (design review, finding R1)

def test_stack_just_past_the_margin_fails():
    found = r2r.stack("slow_1v62", 0.55, 0.54, 0.1, 0.1, 1.62, 0.05 + 0.28 + 0.001)
    print(found)
    with pytest.raises(r2r.HeadroomError, match=r"at slow_1v62 is 1\.0 mV short"):
        r2r.check_stack(found)


def test_stack_just_inside_the_margin_passes():
    found = r2r.stack("slow_1v62", 0.55, 0.54, 0.1, 0.1, 1.62, 0.05 + 0.28 - 0.001)
    print(found)
    assert r2r.check_stack(found).shortfall_mv == pytest.approx(-1.0)


@pytest.mark.parametrize("offset_mv, fails", [(1.0, True), (-1.0, False)])
def test_sizer_headroom_one_millivolt_either_side(sized, tables, offset_mv, fails):
    # Move the margin so that the tightest corner's need lies 1 mV above or below the supply
    stacks = r2r.check_headroom(sized, tables)
    tightest = max(stacks, key=lambda entry: entry.need - entry.vdd)
    margin = tightest.margin + (tightest.vdd - tightest.need) + offset_mv / 1000
    moved = r2r.Sizing(replace(sized.choice, headroom=margin), sized.devices)
    print(f"tightest corner {tightest.corner}, margin {margin * 1000:.1f} mV")
    if fails:
        with pytest.raises(r2r.HeadroomError, match=rf"at {tightest.corner} is 1\.0 mV short"):
            r2r.check_headroom(moved, tables)
    else:
        r2r.check_headroom(moved, tables)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_headroom_names_the_larger_shortfall(sized, tables, order, monkeypatch):
    made = [r2r.stack("sf", 0.9, 0.9, 0.1, 0.1, 1.62, 0.05), r2r.stack("fs", 0.9, 0.8, 0.1, 0.1, 1.62, 0.05)]
    queue = [made[index] for index in order]
    monkeypatch.setattr(r2r, "corner_stack", lambda *arguments: queue.pop(0))
    with pytest.raises(r2r.HeadroomError, match="at sf is 430.0 mV short"):
        r2r.check_headroom(sized, tables, corners=("sf", "fs"))


@pytest.mark.parametrize("offset_mv, fails", [(1.0, True), (-1.0, False)])
def test_rendering_a_block_past_the_tightest_stack_fails(sized, tables, offset_mv, fails):
    stacks = r2r.check_headroom(sized, tables)
    tightest = max(stacks, key=lambda entry: entry.need - entry.vdd)
    block = sizing.load()
    block["input_stage"]["headroom"] = tightest.margin + (tightest.vdd - tightest.need) + offset_mv / 1000
    print(f"render input_stage with headroom {block['input_stage']['headroom'] * 1000:.1f} mV")
    if fails:
        with pytest.raises(r2r.HeadroomError, match=rf"at {tightest.corner} is 1\.0 mV short"):
            netlist.render("input_stage", block)
    else:
        assert ".subckt input_stage" in netlist.render("input_stage", block)


# Leakage of the mirror outputs (design review, finding V2)

@pytest.mark.parametrize("percent, fails", [(6.0, True), (4.0, False)])
def test_leak_one_point_either_side_of_the_limit(percent, fails):
    found = [r2r.Leak("MSPO", percent / 100 * 54e-9, 54e-9)]
    print(found[0])
    if fails:
        with pytest.raises(r2r.LeakageError, match=r"MSPO leaks .*, 6\.00% of its 54 nA at code 0"):
            r2r.check_leaks(found)
    else:
        assert r2r.check_leaks(found) == found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_leak_names_the_worst_output(order):
    made = [r2r.Leak("MSNO", 0.07 * 60e-9, 60e-9), r2r.Leak("MOX", 0.09 * 54e-9, 54e-9)]
    with pytest.raises(r2r.LeakageError, match="MOX leaks"):
        r2r.check_leaks([made[index] for index in order])


def test_committed_stage_passes_the_leakage_check(sized, tables):
    for entry in r2r.check_leakage(sized, tables):
        print(entry)
        assert entry.ratio < r2r.LEAKAGE_LIMIT


def test_leak_agrees_with_one_operating_point(sized, tables, tmp_path):
    # Read the same device's current at VGS = 0 and VDS = 1.8 V at ff_hot from a single ngspice .op
    device = sized.devices["MSNO"]
    kit = kits.SKY130
    deck = "\n".join(["* leak of MSNO", *kit.header_lines("ff_hot"), f".temp {kit.corner('ff_hot').temp}",
                      "VD d 0 1.8", f"XM d 0 0 0 {device.spice()}", ".control", "op",
                      f"print @m.xm.m{device.model}[id]", ".endc", ".end"]) + "\n"
    done = spice.run(kit, tmp_path, "leak", deck)
    assert done.returncode == 0, spice.tail(done.log)
    simulated = float(re.search(r"\[id\] = (\S+)", done.log).group(1))
    predicted = r2r.leak_of(sized, tables, "MSNO")
    print(f"MSNO at ff_hot: table {predicted * 1e9:.4f} nA, .op {simulated * 1e9:.4f} nA")
    # Allow 30%, because the table is drawn at W 5 um and scaled, and a 0.66 um unit leaks about a fifth more a um
    assert predicted == pytest.approx(simulated, rel=0.3)


# Supply current

def test_supply_by_hand(sized, tables):
    # Rebuild the count from the branch currents of the operating point at half the supply
    choice = sized.choice
    found = r2r.operating(sized, tables, "tt", 8, cm=0.9)
    tail, fraction = choice.tail(8), choice.sense_fraction
    rail_n, rail_p = float(found.rail_n[0]), float(found.rail_p[0])
    in1 = fraction * (choice.clearance * rail_n + choice.floor * tail)
    in2 = fraction * rail_p
    out = min(in1, in2)
    p_tail = max(0.0, choice.clearance * in2 - out) / fraction
    expected = (tail + 0.4 * fraction * tail + fraction * tail + fraction * rail_n + in1 + fraction * rail_p
                + 2 * (in2 - out) + 0.2 * fraction * tail + 0.21 * 0.2 * fraction * tail + 2 * out + fraction * p_tail
                + p_tail)
    print(f"rails {rail_n * 1e6:.3f} and {rail_p * 1e6:.3f} uA, by hand {expected * 1e6:.3f} uA")
    assert r2r.supply(sized, tables, "tt", 8) == pytest.approx(expected, rel=1e-9)


def test_start_up_tail_follows_the_block_file():
    # MST copies MPB's current at the ratio of their W/L
    sized = sizing.devices(sizing.load(), "minsel")
    ratio = (sized["MST"].w / sized["MST"].l) / (sized["MPB"].w / sized["MPB"].l)
    print(f"MST against MPB: {ratio:.4f}")
    assert r2r.STARTUP_TAIL == pytest.approx(ratio, rel=1e-9)


def test_supply_agrees_with_the_operating_point_bench(sized, tables, tmp_path):
    folder = tmp_path / "supply"
    found = study.branches(ROOT / "cells/sky130/input_stage.spice", "tt", 8, folder)
    simulated = found[0.9]["iq_ua"]
    predicted = r2r.supply(sized, tables, "tt", 8) * 1e6
    print(f"tt, code 8, 0.9 V: predicted {predicted:.2f} uA, stage_op {simulated:.2f} uA")
    assert predicted == pytest.approx(simulated, rel=0.03)
    assert simulated <= 35


def test_supply_report_has_every_corner_and_code_under_the_aim_at_tt():
    with open(ROOT / "reports/studies/input_stage_supply.csv") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    found = {(row["corner"], int(row["code"])): row for row in rows if row["predicted_ua"] and row["simulated_ua"]}
    print(f"{len(found)} corners and codes with both figures")
    assert set(found) == {(corner, code) for corner in (*study.CORNERS, "slow_1v62") for code in r2r.CODES}
    assert float(found["tt", 8]["simulated_ua"]) <= 35


def test_stage_op_reader_refuses_a_missing_or_garbled_figure():
    good = "".join(f"stage_op: common mode {level} V\n" + "".join(f"{name} = 1.0\n" for name in study.BRANCHES)
                   for level in (0.1, 0.9, 1.7))
    assert sorted(study.read_branches(good)) == [0.1, 0.9, 1.7]
    with pytest.raises(study.StudyError, match="printed no floor_ua"):
        study.read_branches(good.replace("floor_ua = 1.0\n", "", 1))
    with pytest.raises(study.StudyError, match="printed iq_ua = 'nan-ish'"):
        study.read_branches(good.replace("iq_ua = 1.0", "iq_ua = nan-ish", 1))
    with pytest.raises(study.StudyError, match="2 common modes, expected 3"):
        study.read_branches(good[:good.rindex("stage_op:")])


def test_stage_op_deck_refuses_a_device_the_cell_lacks(tmp_path):
    cell = tmp_path / "input_stage.spice"
    cell.write_text("\n".join(line for line in (ROOT / "cells/sky130/input_stage.spice").read_text().splitlines()
                              if not line.startswith("XMFL")) + "\n")
    with pytest.raises(study.StudyError, match="reads device mfl"):
        study.operating_deck(cell, "tt", 0)


def test_benches_run_the_selector_at_the_block_files_fraction():
    fraction = r2r.load_choice(sizing.load()).sense_fraction
    for bench in ("gm_stage.spice", "gm_stage_op.spice", "stage_op.spice", "minsel_dc.spice"):
        found = re.findall(r"(?m)^\.param sense_fraction=(\S+)$", (ROOT / "benches" / bench).read_text())
        print(f"{bench}: sense_fraction {found}")
        assert [float(value) for value in found] == [fraction]


# Prediction

def test_deviation_by_hand():
    gm = np.full(181, 100e-6)
    gm[40], gm[120] = 110e-6, 90e-6
    print("100 (110 - 90) / (110 + 90) = 10")
    assert r2r.deviation(gm) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("values", [[1.0, np.nan, 2.0], [1.0], [1.0, 0.0, 2.0], [1.0, -1.0]])
def test_deviation_refuses_bad_curves(values):
    with pytest.raises(sizing.SizingError):
        r2r.deviation(np.array(values) * 1e-6)


def test_prediction_covers_the_rail_to_rail_grid(sized, tables):
    cm, gm, gm_n, gm_p = r2r.predict(sized, tables, "tt", 8)
    print(f"{len(cm)} points, gm {gm.min() * 1e6:.1f} to {gm.max() * 1e6:.1f} uS")
    assert cm[0] == 0 and cm[-1] == pytest.approx(1.8) and np.allclose(np.diff(cm), 0.01)
    assert np.all(gm > 0) and np.allclose(gm, gm_n + gm_p)
    # Only the P pair works at the low rail and only the N pair at the high rail
    assert gm_n[0] < 0.01 * gm[0] and gm_p[-1] < 0.01 * gm[-1]


# Lookups refuse outside the tables' grids

@pytest.mark.parametrize("axis, offset_mv, fails", [("VDS", 1.0, True), ("VDS", -1.0, False)])
def test_tail_current_one_millivolt_either_side_of_the_top_edge(sized, tables, axis, offset_mv, fails):
    table = tables.get("tt", "nfet")
    edge = float(table.grids[axis][-1])
    vds = edge + offset_mv / 1000
    print(f"MTN at VDS {vds:.4f} V against the grid's top {edge:g} V")
    if fails:
        with pytest.raises(gmid.LookupRangeError, match=rf"VDS = {vds:g} is outside"):
            r2r._tail_current(table, sized.devices["MTN"], 0.6, vds)
    else:
        assert r2r._tail_current(table, sized.devices["MTN"], 0.6, vds) > 0


def test_tail_current_under_the_grid_is_straight_to_the_origin(sized, tables):
    table = tables.get("tt", "nfet")
    first = float(table.grids["VDS"][0])
    at_first = float(r2r._tail_current(table, sized.devices["MTN"], 0.6, first))
    half = float(r2r._tail_current(table, sized.devices["MTN"], 0.6, first / 2))
    print(f"{at_first * 1e6:.4f} uA at {first:g} V, {half * 1e6:.4f} uA at half of it")
    assert half == pytest.approx(at_first / 2, rel=1e-12)


@pytest.mark.parametrize("axis, offset_mv, fails", [("VSB", 1.0, True), ("VSB", -1.0, False), ("VDS", -1.0, True),
                                                    ("VDS", 1.0, False)])
def test_pair_lookup_one_millivolt_either_side_of_an_edge(sized, tables, axis, offset_mv, fails):
    table = tables.get("tt", "nfet_lvt")
    pair = sized.devices["MN1"]
    gate = np.array([0.5])
    vdd, summing = 1.8, 0.2
    if axis == "VSB":
        source = float(table.grids["VSB"][-1]) + offset_mv / 1000
        vdd = source + 1.0 + summing
    else:
        source = (vdd - summing) - (float(table.grids["VDS"][0]) + offset_mv / 1000)
    level = gate + source
    print(f"{axis}: source {source:.4f} V, drain {vdd - summing:.4f} V")
    if fails:
        with pytest.raises(gmid.LookupRangeError, match=rf"{axis} = "):
            r2r._drawn(table, pair, level, gate, vdd, summing)
    else:
        assert r2r._drawn(table, pair, level, gate, vdd, summing)[0] > 0


def test_prediction_refuses_a_pair_squeezed_off_the_grid(sized, tables):
    # Hold the N pair's drains so near its tail that its VDS leaves the grid before it carries its tail
    squeezed = r2r.Sizing(replace(sized.choice, summing_margin=1.5), sized.devices)
    with pytest.raises(gmid.LookupRangeError, match="VDS|VSB"):
        r2r.predict(squeezed, tables, "tt", 8)


# Netlist

def test_committed_netlist_is_current(tables):
    print("render input_stage from blocks/r2r_opamp.toml")
    assert netlist.render("input_stage", sizing.load()) == (ROOT / "cells/sky130/input_stage.spice").read_text()


def test_cell_holds_kit_devices_and_one_selector_only():
    text = (ROOT / "cells/sky130/input_stage.spice").read_text()
    body = text[text.index(".subckt"):text.index(".ends")].splitlines()[1:]
    instances = [line for line in body if line.strip() and not line.startswith("*")]
    print(f"{len(instances)} instances")
    assert all(line.startswith("X") for line in instances), "an element other than a subcircuit instance"
    selectors = [line for line in instances if line.split()[-1] == "minsel"]
    assert len(selectors) == 1
    for line in instances:
        if line not in selectors:
            assert " sky130_fd_pr__" in line, line


def test_committed_report_has_every_corner_and_code():
    with open(ROOT / "reports/sizing/input_stage_sky130.csv") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    found = {(row["corner"], int(row["code"])): row for row in rows if row["simulated"]}
    print(f"{len(found)} corners and codes with a simulated figure")
    assert set(found) == {(corner, code) for corner in study.CORNERS for code in r2r.CODES}
    # Each prediction is a figure or a refusal that names the grid edge it would have crossed
    for key, row in found.items():
        print(key, row["predicted"] or row["note"][:100])
        assert row["predicted"] or re.match(r"no prediction: .* needs (VDS|VSB) past", row["note"])


# Bench against the operating point (design review, finding R4)

def test_ac_gm_agrees_with_operating_point_gm(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    project = tmp_path / "project"
    for path in ("cells/sky130/minsel.spice", "cells/sky130/input_stage.spice", "benches/gm_stage.spice",
                 "benches/gm_stage.py", "benches/gm_stage_op.spice"):
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, project / path)
    (project / "signoff").mkdir()
    shutil.copy(CASE / "signoff/input_stage.toml", project / "signoff/input_stage.toml")
    runs = {}
    for bench in ("gm_stage", "gm_stage_op"):
        print(f"signoff sim signoff/input_stage.toml {bench} --schematic")
        done = subprocess.run(["signoff", "sim", "signoff/input_stage.toml", bench, "--schematic"], cwd=project,
                              capture_output=True, text=True, timeout=900)
        print(done.stdout[-1500:], done.stderr[-1500:])
        assert done.returncode == 0
        runs[bench] = project / f"build/signoff/input_stage.sim.{bench}/spec/{bench}/tt"
    log = (runs["gm_stage_op"] / "run.log").read_text()
    operating = re.findall(r"common mode (\S+) V\s+gm_op_us = (\S+)", log)
    assert len(operating) == len(COMMON_MODES), "the operating-point bench printed too few points"
    cm, gm = (np.array(values) for values in study.read_curve(runs["gm_stage"]))
    for level, value in operating:
        index = int(np.argmin(np.abs(cm - float(level))))
        assert abs(cm[index] - float(level)) < 1e-6, f"the sweep has no point at {level} V"
        ac = gm[index] * 1e6
        print(f"cm {level} V: .ac {ac:.3f} uS, operating point {float(value):.3f} uS, {100 * (ac / float(value) - 1):+.3f}%")
        assert ac == pytest.approx(float(value), rel=0.02)
