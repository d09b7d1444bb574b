"""minsel_dc bench tests"""

import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "minsel_dc.py"
DECK = ROOT / "benches" / "minsel_dc.spice"
IDEAL = ROOT / "tests" / "cases" / "minsel_dc_ideal.spice"
FIGURE = re.compile(r"^\s*[\w.]+\s*=\s*[-+]?[\d.]+(?:[eE][-+]?\d+)?\s*$")

specification = importlib.util.spec_from_file_location("minsel_dc", SCRIPT)
minsel_dc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(minsel_dc)

TAIL = minsel_dc.read_tail()


def write_sweeps(folder, output):
    """Write the six sweeps as wrdata does, with iout = output(swept, held, i1, i2)."""
    for swept in minsel_dc.INPUTS:
        for held in minsel_dc.HELD_PERCENT:
            lines = [" v-sweep         i1              i2              iout           "]
            for percent in minsel_dc.GRID_PERCENT:
                swept_current, held_current = TAIL / 100 * percent, TAIL / 100 * held
                i1, i2 = (swept_current, held_current) if swept == "in1" else (held_current, swept_current)
                iout = output(swept, held, i1, i2)
                lines.append(f" {percent:.8e}  {i1:.8e}  {i2:.8e}  {iout:.8e} ")
            (Path(folder) / minsel_dc.sweep_file(swept, held)).write_text("\n".join(lines) + "\n")


def ideal(swept, held, i1, i2):
    return min(i1, i2)


def run_post(folder):
    print(f"running the post script on {folder}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == {"err_pct", "cross_pct"}
    return {name: float(value) for name, value in values.items()}


def assert_fails(folder):
    result = run_post(folder)
    assert result.returncode == 1
    assert "minsel_dc:" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_deck_parameters_match_block():
    print("comparing the deck's parameters with blocks/r2r_opamp.toml")
    block = tomllib.loads((ROOT / "blocks" / "r2r_opamp.toml").read_text())["minsel"]
    parameters = re.search(r"^\.param (.*)$", DECK.read_text(), re.MULTILINE).group(1)
    values = dict(item.split("=") for item in parameters.split())
    assert minsel_dc.spice_number(values["tail"]) == pytest.approx(block["tail_ua"] * 1e-6, rel=1e-12)
    assert minsel_dc.spice_number(values["ibn"]) == pytest.approx(block["ibn_ua"] * 1e-6, rel=1e-12)
    assert minsel_dc.spice_number(values["ibc"]) == pytest.approx(block["ibc_ua"] * 1e-6, rel=1e-12)


def test_hand_calculation():
    print("checking err_pct and cross_pct against worked examples")
    # Worst error below the smaller input, currents in uA
    #   I1 2.0, I2 1.0, out 1.05 gives ratio 2.0 and error 0.05/1.0 = 5 %
    #   I1 1.0, I2 1.5, out 0.92 gives ratio 1.5 and error 0.08/1.0 = 8 %
    #   I1 1.1, I2 1.0, out 0.50 gives ratio 1.1 and is ignored despite its 50 %
    #   so err_pct = 8 %
    below = {"a": [(2.0e-6, 1.0e-6, 1.05e-6), (1.0e-6, 1.5e-6, 0.92e-6), (1.1e-6, 1.0e-6, 0.50e-6)]}
    assert minsel_dc.error_pct(below) == pytest.approx(8.0, abs=1e-9)
    # Worst error above the smaller input
    #   I1 1.0, I2 3.0, out 1.06 gives ratio 3.0 and error 0.06/1.0 = 6 %
    #   I1 2.4, I2 2.0, out 1.97 gives ratio 1.2 and error 0.03/2.0 = 1.5 %
    #   so err_pct = 6 %
    above = {"a": [(1.0e-6, 3.0e-6, 1.06e-6), (2.4e-6, 2.0e-6, 1.97e-6)]}
    assert minsel_dc.error_pct(above) == pytest.approx(6.0, abs=1e-9)
    # Equal inputs
    #   I1 2.0, I2 2.0, out 1.80 gives error 0.20/2.0 = 10 %
    #   I1 3.0, I2 3.0, out 3.15 gives error 0.15/3.0 = 5 %
    #   so cross_pct = 10 %
    equal = {"a": [(2.0e-6, 2.0e-6, 1.80e-6), (1.0e-6, 2.0e-6, 1.0e-6)], "b": [(3.0e-6, 3.0e-6, 3.15e-6)]}
    assert minsel_dc.cross_pct(equal) == pytest.approx(10.0, abs=1e-9)


def test_ideal_data_reads_zero(tmp_path):
    write_sweeps(tmp_path, ideal)
    assert figures(run_post(tmp_path)) == {"err_pct": 0.0, "cross_pct": 0.0}


def test_error_just_past_limit(tmp_path):
    def output(swept, held, i1, i2):
        if swept == "in2" and held == 50 and i2 == pytest.approx(TAIL * 0.80):
            return 1.0501 * min(i1, i2)
        return min(i1, i2)

    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(5.01, abs=1e-4)


def test_cross_just_past_limit(tmp_path):
    def output(swept, held, i1, i2):
        if swept == "in1" and i1 == i2 and held == 100:
            return 0.8499 * i1
        return min(i1, i2)

    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path)) == pytest.approx({"err_pct": 0.0, "cross_pct": 15.01}, abs=1e-4)


@pytest.mark.parametrize("percent, expected", [(119, 0.0), (120, 7.0)])
def test_ratio_threshold(tmp_path, percent, expected):
    print(f"putting a 7 % error at I1 = {percent} % of tail against I2 = 100 %")

    def output(swept, held, i1, i2):
        if swept == "in1" and held == 100 and i1 == pytest.approx(TAIL * percent / 100):
            return 1.07 * min(i1, i2)
        return min(i1, i2)

    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(expected, abs=1e-4)


def test_ratio_threshold_below_held(tmp_path):
    print("putting 7 % at ratio 1.2 with the held input smaller and 9 % at ratio 1.19 with the swept one smaller")

    def output(swept, held, i1, i2):
        if swept == "in2" and held == 25 and i2 == pytest.approx(TAIL * 0.30):
            return 0.93 * min(i1, i2)
        if swept == "in1" and held == 50 and i1 == pytest.approx(TAIL * 0.42):
            return 1.09 * min(i1, i2)
        return min(i1, i2)

    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(7.0, abs=1e-4)


@pytest.mark.parametrize("worst", ["in1", "in2"])
def test_both_sweep_orders(tmp_path, worst):
    print(f"putting the worst error in the {worst} sweep, on each side of the held input")
    # Each error is relative to the smaller input, so a measurement against the larger one reads far off.
    errors = {("in1", 25, 60): 1.04, ("in1", 100, 30): 0.97, ("in2", 50, 20): 1.03, ("in2", 50, 110): 0.98}
    if worst == "in1":
        errors[("in1", 50, 90)] = 0.955
    else:
        errors[("in2", 100, 40)] = 1.045

    def output(swept, held, i1, i2):
        percent = round(100 * (i1 if swept == "in1" else i2) / TAIL)
        return errors.get((swept, held, percent), 1.0) * min(i1, i2)

    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(4.5, abs=1e-4)


def test_missing_file_fails(tmp_path):
    write_sweeps(tmp_path, ideal)
    (tmp_path / minsel_dc.sweep_file("in2", 50)).unlink()
    assert_fails(tmp_path)


def test_no_folder_fails(tmp_path):
    assert_fails(tmp_path / "absent")


@pytest.mark.parametrize("damage", ["garbled", "short line", "nan", "header", "truncated", "cut mid-number"])
def test_damaged_file_fails(tmp_path, damage):
    print(f"damaging one sweep with {damage}")
    write_sweeps(tmp_path, ideal)
    path = tmp_path / minsel_dc.sweep_file("in1", 100)
    text = path.read_text()
    lines = text.splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e-06", "x-06", 1)
    elif damage == "short line":
        lines[40] = lines[40][:30]
    elif damage == "nan":
        lines[40] = lines[40].rsplit(None, 1)[0] + "  nan"
    elif damage == "header":
        lines = lines[1:]
    elif damage == "truncated":
        # Keep the point of equal inputs at 100 %, so that only the point count catches the loss.
        lines = lines[:-10]
    if damage == "cut mid-number":
        path.write_text(text[:-8])
    else:
        path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_held_value_off_grid_fails(tmp_path):
    print("holding I2 at 25.5 % of tail, off the swept grid")
    write_sweeps(tmp_path, ideal)
    path = tmp_path / minsel_dc.sweep_file("in1", 25)
    lines = path.read_text().splitlines()
    for index in range(1, len(lines)):
        fields = lines[index].split()
        fields[2] = f"{TAIL * 0.255:.8e}"
        lines[index] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_missing_equal_point_fails():
    print("measuring a sweep without a point of equal inputs")
    sweeps = {("in1", 25): [(1.0e-6, 1.1e-6, 1.0e-6), (2.0e-6, 1.1e-6, 1.1e-6)]}
    with pytest.raises(minsel_dc.MeasurementError, match="0 points with equal inputs"):
        minsel_dc.cross_pct(sweeps)
    print("measuring a sweep with two points of equal inputs")
    sweeps = {("in1", 25): [(1.1e-6, 1.1e-6, 1.1e-6), (2.0e-6, 1.1e-6, 1.1e-6), (1.1e-6, 1.1e-6, 1.1e-6)]}
    with pytest.raises(minsel_dc.MeasurementError, match="2 points with equal inputs"):
        minsel_dc.cross_pct(sweeps)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_on_ideal_selector(tmp_path):
    print(f"running the deck on the ideal selector in {tmp_path}")
    bench = DECK.read_text().splitlines()
    deck = [bench[0], ".param vdd=1.8", IDEAL.read_text(), *bench[1:]]
    (tmp_path / "minsel_dc.spice").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "minsel_dc.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    print(log[-2000:])
    assert result.returncode == 0
    assert "error" not in log.lower()
    assert not [line for line in log.splitlines() if FIGURE.match(line)]
    values = figures(run_post(tmp_path))
    assert values["err_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["cross_pct"] == pytest.approx(3.0, abs=0.01)
