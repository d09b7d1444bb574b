"""Input stage sizer, netlist and bench tests"""

import csv
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from wingspan import ROOT, netlist, sizing
from wingspan.gmid import sweep
from wingspan.sizing import r2r
from wingspan.studies import input_stage as study

CASE = ROOT / "tests/cases/input_stage"
COMMON_MODES = (0.1, 0.3, 0.5, 0.7, 0.9)


@pytest.fixture(scope="module")
def tables():
    print("build or reuse the SKY130 tables of tt, ss_cold, sf and fs")
    sweep.build(["sky130"], corners=["tt", "ss_cold", "sf", "fs"])
    return r2r.Tables()


@pytest.fixture(scope="module")
def sized(tables):
    return r2r.size(r2r.load_choice(sizing.load()), tables)


# Sizer

def test_pairs_and_sense_devices_are_low_threshold(sized):
    for name in ("MN1", "MN2", "MRN1", "MRN2", "MSN", "MSNO", "MSNX"):
        print(f"{name}: {sized.devices[name].model}")
        assert sized.devices[name].model == "sky130_fd_pr__nfet_01v8_lvt"
    for name in ("MP1", "MP2", "MRP1", "MRP2", "MSP", "MSPO", "MOD", "MOX"):
        print(f"{name}: {sized.devices[name].model}")
        assert sized.devices[name].model == "sky130_fd_pr__pfet_01v8_lvt"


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
    for name, reference, share in (("MSPO", "MSP", choice.clearance), ("MSNX", "MSN", choice.clearance),
                                   ("MSNO", "MSN", 1.0), ("MTN", "MBT", 1.0)):
        device, base = sized.devices[name], sized.devices[reference]
        print(f"{name}: {device.units} units of {device.unit_w} um against {base.units} of {base.unit_w} um")
        assert device.unit_w == base.unit_w
        assert device.units == round(share * base.units)


def test_clearance_must_be_whole_tenths(tables):
    choice = replace(r2r.load_choice(sizing.load()), clearance=0.95)
    with pytest.raises(sizing.SizingError, match="tenths"):
        r2r.size(choice, tables)


def test_unknown_key_fails():
    block = sizing.load()
    block["input_stage"]["pair_width"] = 3
    with pytest.raises(sizing.SizingError, match="unknown keys pair_width"):
        r2r.load_choice(block)


def test_unknown_wiring_fails():
    block = sizing.load()
    block["input_stage"]["wiring"] = "z"
    with pytest.raises(sizing.SizingError, match="wiring is one of a, b, c"):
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


@pytest.mark.parametrize("order", [("b", "a"), ("a", "b")])
def test_winner_takes_the_least_worst_of_the_judged_corners(order):
    rows = []
    figures = {"a": {("ss_cold", 8): 9.0, ("ff_hot", 15): 4.0, ("tt", 8): 1.0, ("ff_hot", 0): 50.0},
               "b": {("ss_cold", 15): 6.0, ("ff_hot", 8): 7.0, ("tt", 8): 30.0, ("ff_hot", 0): 99.0}}
    for name in order:
        for (corner, code), value in figures[name].items():
            rows.append({"candidate": name, "corner": corner, "code": code, "simulated": f"{value}"})
    print(f"candidates in the order {order}")
    assert study.winner(rows) == ("b", 7.0)


def test_winner_counts_a_missing_figure_as_worst():
    rows = [{"candidate": "a", "corner": "ss_cold", "code": "8", "simulated": ""},
            {"candidate": "b", "corner": "ff_hot", "code": "15", "simulated": "50"}]
    assert study.winner(rows) == ("b", 50.0)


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
    found = {(row["corner"], int(row["code"])) for row in rows if row["predicted"] and row["simulated"]}
    print(f"{len(found)} corners and codes with both figures")
    assert found == {(corner, code) for corner in study.CORNERS for code in r2r.CODES}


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
    cm, gm = study.read_curve(runs["gm_stage"])
    for level, value in operating:
        index = int(np.argmin(np.abs(cm - float(level))))
        assert abs(cm[index] - float(level)) < 1e-6, f"the sweep has no point at {level} V"
        ac = gm[index] * 1e6
        print(f"cm {level} V: .ac {ac:.3f} uS, operating point {float(value):.3f} uS, {100 * (ac / float(value) - 1):+.3f}%")
        assert ac == pytest.approx(float(value), rel=0.02)
