"""gm_stage post script tests"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gm_stage.py"
FIGURE = re.compile(r"^\s*[\w.]+\s*=\s*[-+]?[\d.]+(?:[eE][-+]?\d+)?\s*$")

specification = importlib.util.spec_from_file_location("gm_stage", SCRIPT)
gm_stage = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gm_stage)

VDD = 1.8
STEP = 0.010
POINTS = 181
GM = 100e-6


def make_rows(points=POINTS, step=STEP, gm=None, vdd=None):
    """Return rows of (cm, gm, gn, gp, vdd) for an even sweep from 0 to vdd, gm[index] overriding a flat 100 uS."""
    vdd = step * (points - 1) if vdd is None else vdd
    rows = []
    for index in range(points):
        value = (gm or {}).get(index, GM)
        rows.append({"cm": index * step, "gm": value, "gn": value / 2, "gp": value / 2, "vdd": vdd})
    return rows


def write_curve(folder, rows, columns=gm_stage.COLUMNS):
    """Write rows as wrdata does with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<23}" for name in columns)]
    for row in rows:
        lines.append("".join(f" {row[name]:.15e} " if isinstance(row[name], float) else f" {row[name]} "
                             for name in columns))
    path = Path(folder) / gm_stage.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder=None, cwd=ROOT, environment=None):
    print(f"running the post script on {folder or 'its default folder'}")
    arguments = [sys.executable, str(SCRIPT)] + ([str(folder)] if folder is not None else [])
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=cwd, env=environment)
    print(result.stdout + result.stderr)
    return result


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert not FIGURE.match(lines[1])
    name, value = lines[0].split(" = ")
    assert name == "gm_dev_pct"
    return float(value)


def assert_fails(folder, naming=None):
    result = run_post(folder)
    assert result.returncode == 1
    assert result.stderr.startswith("gm_stage:")
    assert len(result.stderr.splitlines()) == 1
    assert "gm_dev_pct" not in result.stdout
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    if naming:
        assert naming in result.stderr
    return result


def test_hand_calculation(tmp_path):
    print("putting 110 uS at 0.5 V and 90 uS at 1.2 V on a flat 100 uS")
    # 100 (110 - 90) / (110 + 90) = 100 * 20 / 200 = 10
    rows = make_rows(gm={50: 110e-6, 120: 90e-6})
    value, highest, lowest = gm_stage.deviation([row["gm"] for row in rows])
    assert value == pytest.approx(10.0, abs=1e-9)
    assert (highest, lowest) == (50, 120)
    write_curve(tmp_path, rows)
    result = run_post(tmp_path)
    assert figure(result) == pytest.approx(10.0, abs=1e-9)
    assert result.stdout.splitlines()[1] == "gm_stage: 181 points, gm from 90.0 uS at 1.200 V to 110.0 uS at 0.500 V"


@pytest.mark.parametrize("order", ["max before min", "min before max"])
def test_max_and_min_in_both_orders(tmp_path, order):
    print(f"putting the {order} among unequal values")
    # Values near the max and min, so that a near miss picks the wrong point
    gm = {index: GM + 5e-6 * math.sin(index / 7) for index in range(POINTS)}
    early, late = (30, 150) if order == "max before min" else (150, 30)
    gm.update({early: 120e-6, early + 1: 119.9e-6, late: 80e-6, late - 1: 80.1e-6})
    values = [gm[index] for index in range(POINTS)]
    # 100 (120 - 80) / (120 + 80) = 20
    value, highest, lowest = gm_stage.deviation(values)
    assert value == pytest.approx(20.0, abs=1e-9)
    assert (highest, lowest) == (early, late)
    write_curve(tmp_path, make_rows(gm=gm))
    result = run_post(tmp_path)
    assert figure(result) == pytest.approx(20.0, abs=1e-9)
    assert result.stdout.splitlines()[1] == (f"gm_stage: 181 points, gm from 80.0 uS at {late / 100:.3f} V "
                                             f"to 120.0 uS at {early / 100:.3f} V")


def test_read_curve_finds_columns_in_any_order(tmp_path):
    print("writing the columns as vdd gp cm gn gm")
    rows = make_rows(gm={10: 104e-6})
    path = write_curve(tmp_path, rows, columns=("vdd", "gp", "cm", "gn", "gm"))
    columns = gm_stage.read_curve(path)
    assert columns["cm"] == pytest.approx([row["cm"] for row in rows], abs=1e-15)
    assert columns["gm"][10] == pytest.approx(104e-6, rel=1e-12)
    assert columns["line"][:2] == [2, 3]
    assert figure(run_post(tmp_path)) == pytest.approx(100 * 4 / 204, abs=1e-4)


def test_folder_defaults(tmp_path):
    write_curve(tmp_path, make_rows(gm={0: 102e-6}))
    print("naming the folder in SIGNOFF_DIR")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    assert figure(run_post(environment=environment)) == pytest.approx(100 * 2 / 202, abs=1e-4)
    print("running in the folder without SIGNOFF_DIR")
    environment.pop("SIGNOFF_DIR")
    assert figure(run_post(cwd=tmp_path, environment=environment)) == pytest.approx(100 * 2 / 202, abs=1e-4)


# Grid limits

@pytest.mark.parametrize("step, fails", [(0.0100, False), (0.0100000005, False), (0.010000002, True), (0.0101, True)])
def test_step_limit(tmp_path, step, fails):
    print(f"sweeping in steps of {step:.10g} V")
    write_curve(tmp_path, make_rows(step=step))
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 3: cm step")
    else:
        assert figure(run_post(tmp_path)) == 0.0


@pytest.mark.parametrize("offset, fails", [(0.9e-6, False), (2e-6, True), (-2e-6, True)])
def test_first_cm(tmp_path, offset, fails):
    print(f"moving the first cm to {offset:g} V")
    rows = make_rows()
    rows[0]["cm"] = offset
    write_curve(tmp_path, rows)
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 2: first cm")
    else:
        assert figure(run_post(tmp_path)) == 0.0


@pytest.mark.parametrize("offset, fails", [(-0.9e-6, False), (2e-6, True), (-2e-6, True)])
def test_last_cm(tmp_path, offset, fails):
    print(f"moving the last cm {offset:g} V off vdd")
    rows = make_rows()
    rows[-1]["cm"] = VDD + offset
    write_curve(tmp_path, rows)
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 182: last cm")
    else:
        assert figure(run_post(tmp_path)) == 0.0


@pytest.mark.parametrize("offset, fails", [(0.9e-6, False), (2e-6, True)])
def test_uneven_step(tmp_path, offset, fails):
    print(f"lengthening one 9 mV step by {offset:g} V")
    rows = make_rows(step=0.009, vdd=180 * 0.009 + offset)
    for row in rows[91:]:
        row["cm"] += offset
    write_curve(tmp_path, rows)
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 93: cm step")
    else:
        assert figure(run_post(tmp_path)) == 0.0


def test_falling_cm_fails(tmp_path):
    print("sweeping a dead supply of 0 V")
    write_curve(tmp_path, make_rows(step=0.0))
    assert_fails(tmp_path, naming="does not rise")


@pytest.mark.parametrize("change, fails", [(0.5e-9, False), (2e-9, True)])
def test_vdd_changing(tmp_path, change, fails):
    print(f"moving vdd on row 41 by {change:g} V")
    rows = make_rows()
    rows[40]["vdd"] += change
    write_curve(tmp_path, rows)
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 42: vdd")
    else:
        assert figure(run_post(tmp_path)) == 0.0


@pytest.mark.parametrize("least, fails", [(1e-12, False), (0.0, True), (-1e-6, True)])
def test_least_gm(tmp_path, least, fails):
    print(f"putting gm {least:g} S at 0.9 V")
    write_curve(tmp_path, make_rows(gm={90: least}))
    if fails:
        assert_fails(tmp_path, naming="gm_stage.txt line 92: gm")
    else:
        assert figure(run_post(tmp_path)) == pytest.approx(100 * (GM - least) / (GM + least), abs=1e-4)


@pytest.mark.parametrize("points, fails", [(1, True), (2, False)])
def test_row_count(tmp_path, points, fails):
    print(f"writing {points} rows")
    write_curve(tmp_path, make_rows(points=points))
    if fails:
        assert_fails(tmp_path, naming="too few rows (1)")
    else:
        assert figure(run_post(tmp_path)) == 0.0


# Damaged files

def test_missing_file_fails(tmp_path):
    print("reading a folder without gm_stage.txt")
    assert_fails(tmp_path, naming="gm_stage.txt")


@pytest.mark.parametrize("missing", gm_stage.COLUMNS)
def test_missing_column_fails(tmp_path, missing):
    print(f"dropping the column {missing}")
    write_curve(tmp_path, make_rows(), columns=[name for name in gm_stage.COLUMNS if name != missing])
    assert_fails(tmp_path, naming=f"no column {missing}")


@pytest.mark.parametrize("damage, value", [("garbled", "1.0x-04"), ("nan", "nan"), ("infinite", "inf")])
def test_bad_number_fails(tmp_path, damage, value):
    print(f"putting a {damage} gm on row 61")
    rows = make_rows()
    rows[60]["gm"] = value
    write_curve(tmp_path, rows)
    assert_fails(tmp_path, naming="gm_stage.txt line 62: column gm")


@pytest.mark.parametrize("damage", ["short row", "cut mid-number", "empty"])
def test_damaged_file_fails(tmp_path, damage):
    print(f"damaging gm_stage.txt: {damage}")
    path = write_curve(tmp_path, make_rows())
    text = path.read_text()
    if damage == "short row":
        lines = text.splitlines()
        lines[70] = lines[70].rsplit(None, 1)[0]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "cut mid-number":
        path.write_text(text[:-8])
    else:
        path.write_text("")
    assert_fails(tmp_path, naming="gm_stage.txt")
