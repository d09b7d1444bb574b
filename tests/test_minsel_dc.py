"""minsel_dc bench tests"""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wingspan import kits
from wingspan.commands.size import parse_value

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "minsel_dc.py"
DECK = ROOT / "benches" / "minsel_dc.spice"
IDEAL = ROOT / "tests" / "cases" / "minsel_dc_ideal.spice"
FALLBACK_LOG = ROOT / "tests" / "cases" / "minsel_dc_fallback_run_log.txt"
FIGURE = re.compile(r"^\s*[\w.]+\s*=\s*[-+]?[\d.]+(?:[eE][-+]?\d+)?\s*$")

specification = importlib.util.spec_from_file_location("minsel_dc", SCRIPT)
minsel_dc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(minsel_dc)

# Tail current of the deck at its default code 8, 1.2 uA (8 + 1/4)
TAIL = 9.9e-6
GMIN = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
TRUE_GMIN = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed", "Note: Starting source stepping",
            "Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
MESSAGE = "ngspice solved this point only through its transient operating point"
COLUMNS = ("time", "percent", "source1", "source2", "i1", "i2", "iout", "tail")
# Each sweep starts at 9 % and reaches the grid's first point, 10 %, 1 s later
START_PERCENT = 9
STARTED, ENDED = "minsel_dc: sweeps started", "minsel_dc: sweeps ended"


def make_log(notes=None, before=(STARTED,), after=(ENDED,)):
    """Make a run.log as the deck's ngspice run writes it, with the echo lines of before and after around the
    transient, notes[None] ahead of them all, notes["run"] ahead of the run's operating point and notes["end"]
    after the transient's end."""
    notes = notes or {}
    lines = ["", "Note: Compatibility modes selected: hs a", "", "",
             "Circuit: minsel_dc: dc transfer of the minimum-current selector", "", *notes.get(None, []), *before,
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "Using SPARSE 1.3 as Direct Linear Solver",
             *notes.get("run", []), "", "Initial Transient Solution", "--------------------------", "",
             f"{'Node':<39}Voltage", f"{'----':<39}-------", f"{'ramp1':<30} {START_PERCENT:>15g}",
             f"{'ramp2':<30} {25:>15g}", "", "", "No. of Data Rows : 2963", *after, *notes.get("end", []),
             "Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


# Add a solved point 3 ns before these grid points, as ngspice does where it steps up to a corner of the ramp
NEAR_PERCENT = (14, 47, 95)
NEAR_STEP = 3e-9


def grid_time(swept, held, percent):
    """Return the time in the run at which a sweep's swept input stands at percent."""
    return minsel_dc.sweep_start(minsel_dc.sweep_file(swept, held)) + percent - START_PERCENT


def file_steps():
    """Return the rows of a sweep file in order as (percent, step from it), each point of the ramp and a point half a
    second after it, with a point just before the grid points of NEAR_PERCENT."""
    steps = []
    for percent in (START_PERCENT, *minsel_dc.GRID_PERCENT):
        if percent in NEAR_PERCENT:
            steps.append((percent, -NEAR_STEP))
        steps.append((percent, 0.0))
        if percent != minsel_dc.GRID_PERCENT[-1]:
            steps.append((percent, 0.5))
    return steps


def sweep_lines(tail, swept, held, output):
    """Return the rows of one sweep as wrdata writes every solved point in it, with each input equal to its source
    and iout = output(swept, held, i1, i2) at each grid point."""
    rows = []
    for percent, step in file_steps():
        swept_current, held_current = tail / 100 * (percent + step), tail / 100 * held
        i1, i2 = (swept_current, held_current) if swept == "in1" else (held_current, swept_current)
        judged = step == 0.0 and percent in minsel_dc.GRID_PERCENT
        iout = output(swept, held, i1, i2) if judged else min(i1, i2)
        rows.append((grid_time(swept, held, percent) + step, percent + step, i1, i2, i1, i2, iout, tail))
    return rows


def grid_line(percent):
    """Return the index in a sweep file's lines, header first, of the grid point at percent."""
    return 1 + file_steps().index((percent, 0.0))


def write_sweeps(folder, output, tails=None, log=None):
    """Write the six sweeps with iout = output(swept, held, i1, i2) at each grid point, and a run.log beside them."""
    header = "".join(f" {name:<16}" for name in COLUMNS)
    for swept in minsel_dc.INPUTS:
        for held in minsel_dc.HELD_PERCENT:
            tail = (tails or {}).get((swept, held), TAIL)
            lines = [header]
            for values in sweep_lines(tail, swept, held, output):
                lines.append("".join(f" {value:.15e} " for value in values))
            (Path(folder) / minsel_dc.sweep_file(swept, held)).write_text("\n".join(lines) + "\n")
    (Path(folder) / "run.log").write_text(make_log() if log is None else log)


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


def assert_fails(folder, naming=None):
    result = run_post(folder)
    assert result.returncode == 1
    assert result.stderr.startswith("minsel_dc:")
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    if naming:
        assert naming in result.stderr
    return result


def rewrite_sweep(folder, swept, held, change):
    """Replace the lines of one sweep file by change(lines)."""
    path = Path(folder) / minsel_dc.sweep_file(swept, held)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def test_deck_parameters_match_block():
    print("reading the deck's code, unit and bias ratios")
    parameters = {}
    for line in re.findall(r"^\.param\s+(.*)$", DECK.read_text(), re.MULTILINE | re.IGNORECASE):
        parameters.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    print(f"found {parameters}")
    assert parse_value(parameters["code"], "code") == 8
    assert parse_value(parameters["unit"], "unit") == pytest.approx(1.2e-6, rel=1e-12)
    for name in ("ibn_ratio", "ibc_ratio"):
        assert name in parameters
        assert math.isfinite(parse_value(parameters[name], name))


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
    print("reading the same sweeps in the other order")
    assert minsel_dc.cross_pct(dict(reversed(equal.items()))) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("short, counted", [(0.99e-9, True), (1.01e-9, False)])
def test_ratio_tolerance(short, counted):
    print(f"putting 7 % at a ratio {short:g} of itself short of 1.2, where the script {'counts' if counted else 'skips'} it")
    sweeps = {"a": [(1.2e-6 * (1 - short), 1.0e-6, 1.07e-6)]}
    assert minsel_dc.error_pct(sweeps) == pytest.approx(7.0 if counted else 0.0, abs=1e-9)


@pytest.mark.parametrize("apart, equal", [(0.99e-6, True), (1.01e-6, False)])
def test_equal_sources_tolerance(apart, equal):
    print(f"putting sources {apart:g} of their value apart, which the script {'takes' if equal else 'does not take'} as equal")
    source = 1.1e-6 * (1 + apart)
    sweeps = {("in1", 25): [(source, 1.1e-6, 1.0e-6)]}
    if equal:
        assert minsel_dc.cross_pct(sweeps) == pytest.approx(100 * (source - 1.0e-6) / source, rel=1e-9)
    else:
        with pytest.raises(minsel_dc.MeasurementError, match="0 points with equal inputs"):
            minsel_dc.cross_pct(sweeps)


def test_ideal_data_reads_zero(tmp_path):
    print("reading an ideal selector with a clean log")
    write_sweeps(tmp_path, ideal)
    assert figures(run_post(tmp_path)) == {"err_pct": 0.0, "cross_pct": 0.0}


def test_error_just_past_limit(tmp_path):
    def output(swept, held, i1, i2):
        if swept == "in2" and held == 50 and i2 == pytest.approx(TAIL * 0.80):
            return 1.0501 * min(i1, i2)
        return min(i1, i2)

    print("putting a 5.01 % error at I2 = 80 % against I1 = 50 %")
    write_sweeps(tmp_path, output)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(5.01, abs=1e-4)


def test_cross_just_past_limit(tmp_path):
    def output(swept, held, i1, i2):
        if swept == "in1" and i1 == i2 and held == 100:
            return 0.8499 * i1
        return min(i1, i2)

    print("putting a 15.01 % error at equal inputs of 100 %")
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
    print("removing one sweep file")
    write_sweeps(tmp_path, ideal)
    (tmp_path / minsel_dc.sweep_file("in2", 50)).unlink()
    assert_fails(tmp_path, naming=minsel_dc.sweep_file("in2", 50))


def test_no_folder_fails(tmp_path):
    print("reading a run folder that does not exist")
    assert_fails(tmp_path / "absent")


@pytest.mark.parametrize("damage, naming", [
    ("garbled", "line 41: not a number"), ("short line", "line 41: expected 8 numbers"),
    ("nan", "line 41: non-finite value"), ("inf in i1", "line 41: non-finite value"), ("header", "line 1: expected columns"),
    ("truncated", f"no solved point at {grid_time('in1', 100, 116)} s (116 %)"), ("cut mid-number", "ends mid-line"),
    ("no final newline", "ends mid-line")])
def test_damaged_file_fails(tmp_path, damage, naming):
    print(f"damaging one sweep with {damage}")
    write_sweeps(tmp_path, ideal)
    path = tmp_path / minsel_dc.sweep_file("in1", 100)
    text = path.read_text()
    lines = text.splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e-0", "x-0", 1)
    elif damage == "short line":
        lines[40] = lines[40][:30]
    elif damage == "nan":
        lines[40] = lines[40].rsplit(None, 1)[0] + "  nan"
    elif damage == "inf in i1":
        # Put it where no other check reads, so that only the check of finite numbers catches it
        fields = lines[40].split()
        fields[4] = "inf"
        lines[40] = "  ".join(fields)
    elif damage == "header":
        lines = lines[1:]
    elif damage == "truncated":
        # Keep the point of equal inputs at 100 %, so that only the point count catches the loss.
        lines = lines[:-10]
    if damage == "cut mid-number":
        path.write_text(text[:-8])
    elif damage == "no final newline":
        path.write_text(text.rstrip("\n"))
    else:
        path.write_text("\n".join(lines) + "\n")
    result = assert_fails(tmp_path, naming=naming)
    assert minsel_dc.sweep_file("in1", 100) in result.stderr


def test_held_value_off_grid_fails(tmp_path):
    print("holding I2 at 25.5 % of tail, off the swept grid")
    write_sweeps(tmp_path, ideal)

    def off_grid(lines):
        for index in range(1, len(lines)):
            fields = lines[index].split()
            fields[3] = fields[5] = f"{TAIL * 0.255:.10e}"
            lines[index] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in1", 25, off_grid)
    assert_fails(tmp_path, naming="held source")


def test_missing_equal_point_fails():
    print("measuring a sweep without a point of equal inputs")
    sweeps = {("in1", 25): [(1.0e-6, 1.1e-6, 1.0e-6), (2.0e-6, 1.1e-6, 1.1e-6)]}
    with pytest.raises(minsel_dc.MeasurementError, match="0 points with equal inputs"):
        minsel_dc.cross_pct(sweeps)
    print("measuring a sweep with two points of equal inputs")
    sweeps = {("in1", 25): [(1.1e-6, 1.1e-6, 1.1e-6), (2.0e-6, 1.1e-6, 1.1e-6),
                            (1.1e-6, 1.1e-6, 1.1e-6)]}
    with pytest.raises(minsel_dc.MeasurementError, match="2 points with equal inputs"):
        minsel_dc.cross_pct(sweeps)


# Tail current

@pytest.mark.parametrize("change, fails", [(0.99e-9, False), (1.01e-9, True)])
def test_tail_differs_in_one_row(tmp_path, change, fails):
    print(f"moving the tail of sweep_in2_held_50.txt line 41 by {change:g} of itself")
    write_sweeps(tmp_path, ideal)

    def moved(lines):
        fields = lines[40].split()
        fields[7] = f"{TAIL * (1 + change):.17e}"
        lines[40] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in2", 50, moved)
    if fails:
        assert_fails(tmp_path, naming="sweep_in2_held_50.txt line 41")
    else:
        assert figures(run_post(tmp_path)) == {"err_pct": 0.0, "cross_pct": 0.0}


def test_unequal_tails_in_different_files_fail(tmp_path):
    print("writing sweep_in2_held_100.txt at code 9, each file true to its own tail")
    write_sweeps(tmp_path, ideal, tails={("in2", 100): 1.2e-6 * 9.25})
    assert_fails(tmp_path, naming="sweep_in2_held_100.txt line 2")


def test_missing_tail_column_fails(tmp_path):
    print("dropping the tail column of sweep_in1_held_50.txt")
    write_sweeps(tmp_path, ideal)
    rewrite_sweep(tmp_path, "in1", 50, lambda lines: [line.rsplit(None, 1)[0] for line in lines])
    assert_fails(tmp_path, naming="sweep_in1_held_50.txt")


# Time column

@pytest.mark.parametrize("change, naming", [
    ("time from the sweep's own start", ": no solved point at 117 s (10 %), the nearest is 111 s"),
    ("percent one step ahead", f" line {grid_line(10) + 1}: sweep point 11 %, expected 10 %")])
def test_time_off_percent_fails(tmp_path, change, naming):
    print(f"writing sweep_in2_held_25.txt, which starts at 116 s, with {change}")
    write_sweeps(tmp_path, ideal)
    start = minsel_dc.sweep_start("sweep_in2_held_25.txt")

    def moved(lines):
        for index in range(1, len(lines)):
            fields = lines[index].split()
            if change == "time from the sweep's own start":
                # Write the times as the bench of six runs wrote them, from 0 s in each sweep
                fields[0] = f"{float(fields[0]) - start:.15e}"
            else:
                fields[1] = f"{float(fields[1]) + 1:.15e}"
            lines[index] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in2", 25, moved)
    assert_fails(tmp_path, naming=f"sweep_in2_held_25.txt{naming}")


def test_missing_grid_point_fails(tmp_path):
    print("removing the solved point at 30 % from sweep_in1_held_50.txt, keeping the points half a second around it")
    write_sweeps(tmp_path, ideal)
    rewrite_sweep(tmp_path, "in1", 50, lambda lines: lines[:grid_line(30)] + lines[grid_line(30) + 1:])
    assert_fails(tmp_path, naming=f"sweep_in1_held_50.txt: no solved point at {grid_time('in1', 50, 30)} s (30 %)")


def test_time_going_back_fails(tmp_path):
    print("swapping the point at 30 % with the point half a second after it")
    write_sweeps(tmp_path, ideal)

    def swapped(lines):
        index = grid_line(30)
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
        return lines

    rewrite_sweep(tmp_path, "in2", 100, swapped)
    time = grid_time("in2", 100, 30)
    assert_fails(tmp_path, naming=f"sweep_in2_held_100.txt line {grid_line(30) + 2}: time {time} s comes before {time + 0.5} s")


def test_equal_printed_times_pass(tmp_path):
    print("printing the point half a second after 30 % at the time of the point before it, as 11 digits can")
    write_sweeps(tmp_path, ideal)

    def repeated(lines):
        fields = lines[grid_line(30) + 1].split()
        fields[0] = lines[grid_line(30)].split()[0]
        lines[grid_line(30) + 1] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in1", 100, repeated)
    assert figures(run_post(tmp_path)) == {"err_pct": 0.0, "cross_pct": 0.0}


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("error_on_nearer", [True, False])
def test_nearest_point_is_picked(tmp_path, near_first, error_on_nearer):
    print(f"putting two solved points around 30 %, the nearer {'first' if near_first else 'second'}, "
          f"with a 9 % error on the {'nearer' if error_on_nearer else 'farther'} one")
    write_sweeps(tmp_path, ideal)
    nearer, farther = (-2e-7, 4e-7) if near_first else (2e-7, -4e-7)

    def two_points(lines):
        fields = lines[grid_line(30)].split()
        rows = []
        for step in sorted((nearer, farther)):
            swept_source = TAIL / 100 * (30 + step)
            error = 1.09 if (step == nearer) == error_on_nearer else 1.0
            values = [grid_time("in1", 50, 30) + step, 30 + step, swept_source, float(fields[3]), swept_source, float(fields[5]),
                      error * min(swept_source, float(fields[5])), TAIL]
            rows.append("  ".join(f"{value:.17e}" for value in values))
        return lines[:grid_line(30)] + rows + lines[grid_line(30) + 1:]

    rewrite_sweep(tmp_path, "in1", 50, two_points)
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(9.0 if error_on_nearer else 0.0, abs=1e-4)


def test_old_five_columns_fail(tmp_path):
    print("writing sweep_in1_held_100.txt in the old .dc format, v-sweep i1 i2 iout tail")
    write_sweeps(tmp_path, ideal)

    def old(lines):
        return ["  ".join(["v-sweep", *lines[0].split()[4:]])] + ["  ".join(line.split()[3:]) for line in lines[1:]]

    rewrite_sweep(tmp_path, "in1", 100, old)
    assert_fails(tmp_path, naming="sweep_in1_held_100.txt line 1: expected columns time percent source1 source2")


def test_six_columns_without_sources_fail(tmp_path):
    print("writing sweep_in2_held_25.txt without its source columns, as the ramp bench of commit dd74247 wrote it")
    write_sweeps(tmp_path, ideal)

    def without_sources(lines):
        return ["  ".join(field for index, field in enumerate(line.split()) if index not in (2, 3)) for line in lines]

    rewrite_sweep(tmp_path, "in2", 25, without_sources)
    assert_fails(tmp_path, naming="sweep_in2_held_25.txt line 1: expected columns")


# Operating-point fallbacks in run.log

def test_fallback_log_names_its_point(tmp_path):
    print(f"reading {FALLBACK_LOG.name}, with a fallback at the run's operating point")
    write_sweeps(tmp_path, ideal)
    shutil.copy(FALLBACK_LOG, tmp_path / "run.log")
    result = assert_fails(tmp_path)
    assert result.stderr.splitlines() == [f"minsel_dc: sweep in1 held 25 at 9 %: {MESSAGE}"]


def test_two_fallbacks_give_one_line(tmp_path):
    print("putting two fallback blocks ahead of the run's operating point")
    write_sweeps(tmp_path, ideal, log=make_log({"run": FALLBACK + FALLBACK}))
    result = assert_fails(tmp_path)
    assert result.stderr.splitlines() == [f"minsel_dc: sweep in1 held 25 at 9 %: {MESSAGE}"]


def test_fallback_after_the_sweeps_fails(tmp_path):
    print("putting a fallback block after the transient's end")
    write_sweeps(tmp_path, ideal, log=make_log({"end": FALLBACK}))
    result = assert_fails(tmp_path)
    assert result.stderr.splitlines() == [f"minsel_dc: sweep in1 held 25 at 9 %: {MESSAGE}"]


def test_fallback_before_the_sweeps_fails(tmp_path):
    print("putting a fallback block ahead of the transient")
    write_sweeps(tmp_path, ideal, log=make_log({None: FALLBACK}))
    result = assert_fails(tmp_path, naming="before the sweeps started")
    assert MESSAGE not in result.stderr


@pytest.mark.parametrize("place", [None, "run"])
@pytest.mark.parametrize("notes", [GMIN, TRUE_GMIN])
def test_gmin_notes_are_not_fallbacks(tmp_path, place, notes):
    print(f"putting {len(notes)} gmin stepping notes {'ahead of the transient' if place is None else 'in it'}")
    write_sweeps(tmp_path, ideal, log=make_log({place: notes}))
    assert figures(run_post(tmp_path)) == {"err_pct": 0.0, "cross_pct": 0.0}


@pytest.mark.parametrize("damage", ["no start", "no end", "repeated start", "repeated end", "unknown line",
                                    "end before start", "six sweeps", "cut"])
def test_damaged_log_fails(tmp_path, damage):
    print(f"damaging run.log: {damage}")
    before, after = [STARTED], [ENDED]
    if damage == "no start":
        before, naming = [], "no line 'minsel_dc: sweeps started'"
    elif damage == "no end":
        after, naming = [], "no line 'minsel_dc: sweeps ended'"
    elif damage == "repeated start":
        before, naming = [STARTED, STARTED], "sweeps started a second time"
    elif damage == "repeated end":
        after, naming = [ENDED, ENDED], "sweeps ended a second time"
    elif damage == "unknown line":
        after, naming = [ENDED, "minsel_dc: sweeps resumed"], "unknown line 'minsel_dc: sweeps resumed'"
    elif damage == "end before start":
        before, after, naming = [ENDED], [STARTED], "sweeps ended before sweeps started"
    elif damage == "six sweeps":
        # Write the echo lines of the bench that ran each sweep as a transient of its own
        before, after = [f"minsel_dc: {title}" for title in minsel_dc.SWEEPS], []
        naming = "no line 'minsel_dc: sweeps started'"
    log = make_log(before=before, after=after)
    if damage == "cut":
        log = log[:log.index("No. of Data Rows")]
        naming = "no line 'minsel_dc: sweeps ended'"
    write_sweeps(tmp_path, ideal, log=log)
    assert_fails(tmp_path, naming=naming)


def test_missing_log_fails(tmp_path):
    print("removing run.log")
    write_sweeps(tmp_path, ideal)
    (tmp_path / "run.log").unlink()
    assert_fails(tmp_path, naming="run.log")


# Deck

def deck_cards():
    """Return the cards of the deck, continuation lines joined and comment lines dropped."""
    cards = []
    for line in DECK.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def pwl_corners(name):
    """Return the (time, value) corners of one PWL source of the deck."""
    card = next(card for card in deck_cards() if card.split()[0] == name)
    numbers = [float(word) for word in card[card.index("PWL(") + 4:card.rindex(")")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level(corners, time):
    """Return a PWL source's value at a time that lies on one of its corners."""
    return next(value for at, value in corners if at == time)


def test_deck_schedule_matches_script():
    print("reading the corners of VRAMP1 and VRAMP2 against the script's schedule")
    corners = {"in1": pwl_corners("VRAMP1"), "in2": pwl_corners("VRAMP2")}
    sweep_seconds = minsel_dc.GRID_PERCENT[-1] - START_PERCENT
    windows = []
    for swept, held in minsel_dc.ORDER:
        start = minsel_dc.sweep_start(minsel_dc.sweep_file(swept, held))
        windows.append((start, start + sweep_seconds))
        other = "in2" if swept == "in1" else "in1"
        inside = {name: [(time, value) for time, value in points if start <= time <= start + sweep_seconds]
                  for name, points in corners.items()}
        print(f"sweep {swept} held {held} from {start} s: {len(inside[swept])} corners of {swept}, "
              f"{len(inside[other])} of {other}")
        # Check a corner at each whole second of the swept input and the held input on its value
        assert inside[swept] == [(start + percent - START_PERCENT, percent)
                                 for percent in range(START_PERCENT, minsel_dc.GRID_PERCENT[-1] + 1)]
        assert inside[other] == [(start, held), (start + sweep_seconds, held)]
    for name, points in corners.items():
        times = [time for time, _ in points]
        assert times == sorted(set(times)), f"{name} has corners out of order"
        assert all(any(start <= time <= end for start, end in windows) for time in times), f"{name} has a corner in a move"
    print("checking that each move lasts MOVE_SECONDS and keeps the larger input the larger one")
    for (_, end), (start, _) in zip(windows, windows[1:]):
        assert start - end == minsel_dc.MOVE_SECONDS
        ending = level(corners["in1"], end) - level(corners["in2"], end)
        starting = level(corners["in1"], start) - level(corners["in2"], start)
        print(f"move from {end} s to {start} s: in1 - in2 from {ending:g} % to {starting:g} %")
        assert ending * starting > 0
    print("checking the transient's stop time and the deck's steps between sweeps")
    text = DECK.read_text()
    assert re.findall(r"(?m)^tran 1 (\S+) 0 1$", text) == [f"{windows[-1][1]:g}"]
    steps = re.findall(r"(?m)^\s*let start = start \+ (\S+)$", text)
    assert steps and set(steps) == {f"{sweep_seconds + minsel_dc.MOVE_SECONDS:g}"}


def test_netlist_leaves_inputs_at_their_dc_sources():
    print("reading the gains of ER1 and ER2, which the operating point and .dc users of the circuit need at 0")
    cards = {card.split()[0]: card.split() for card in deck_cards()}
    assert cards["ER1"][1:] == ["p1", "p1a", "ramp1", "0", "0"]
    assert cards["ER2"][1:] == ["p2", "p2a", "ramp2", "0", "0"]


def test_unknown_sweep_file_has_no_start():
    print("asking for the start of a file that the deck does not write")
    with pytest.raises(minsel_dc.MeasurementError, match="sweep_in1_held_75.txt is not a sweep file"):
        minsel_dc.sweep_start("sweep_in1_held_75.txt")


def test_deck_on_ideal_selector(tmp_path):
    print(f"running the deck on the ideal selector in {tmp_path}")
    kit = kits.SKY130
    bench = DECK.read_text().splitlines()
    deck = [bench[0], *kit.header_lines("tt"), f".temp {kit.corner('tt').temp}", f".param vdd={kit.vdd:g}",
            IDEAL.read_text(), *bench[1:]]
    (tmp_path / "minsel_dc.spice").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
    # Run ngspice line-buffered into one stream, as signoff does, so that each note stays in its place in the log.
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "minsel_dc.spice"], cwd=tmp_path,
                            env=kit.run_environment(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=600)
    log = result.stdout
    (tmp_path / "run.log").write_text(log)
    print(log[-2000:])
    assert result.returncode == 0
    assert "error" not in log.lower()
    assert not [line for line in log.splitlines() if FIGURE.match(line)]
    print("checking that the run solved one operating point")
    assert log.count("Initial Transient Solution") == 1
    values = figures(run_post(tmp_path))
    assert values["err_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["cross_pct"] == pytest.approx(3.0, abs=0.01)
    print("checking that each sweep file runs from 9 % at its start to 120 % at its end")
    for swept, held in minsel_dc.ORDER:
        name = minsel_dc.sweep_file(swept, held)
        rows = minsel_dc.read_sweep(tmp_path / name)
        start = minsel_dc.sweep_start(name)
        (_, first), (_, last) = rows[0], rows[-1]
        print(f"{name}: {len(rows)} rows from {first[0]:g} s to {last[0]:g} s")
        assert (first[0], first[1]) == pytest.approx((start, START_PERCENT), abs=1e-9)
        assert (last[0], last[1]) == pytest.approx((grid_time(swept, held, 120), 120), abs=1e-9)


@pytest.mark.parametrize("source, columns", [("swept", (2, 4)), ("held", (3, 5))])
@pytest.mark.parametrize("offset, fails", [(1.01e-6, True), (0.99e-6, False), (-1.01e-6, True), (-0.99e-6, False)])
def test_source_off_grid_by_the_tolerance(tmp_path, source, columns, offset, fails):
    print(f"moving the {source} source at 30 % and the current it delivers by {offset:g} of their value")
    write_sweeps(tmp_path, ideal)

    def moved(lines):
        fields = lines[grid_line(30)].split()
        assert (float(fields[0]), float(fields[1])) == (grid_time("in1", 50, 30), 30)
        for column in columns:
            fields[column] = f"{float(fields[column]) * (1 + offset):.17e}"
        lines[grid_line(30)] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in1", 50, moved)
    if fails:
        assert_fails(tmp_path, naming=f"sweep_in1_held_50.txt line {grid_line(30) + 1}: {source} source")
    else:
        figures(run_post(tmp_path))


@pytest.mark.parametrize("column, label, swept, held, row, expected", [
    (4, "in1", "in1", 50, 21, 1.0), (5, "in2", "in2", 100, 21, 1.0), (4, "in1", "in1", 25, 0, 1.0),
    (4, "in1", "in1", 25, 21, 0.0)])
def test_share_lost_at_an_input_counts_as_error(tmp_path, column, label, swept, held, row, expected):
    print(f"taking 1 % of {label}'s source at row {row} of sweep {swept} held {held}, with OUT following what the inputs receive")
    write_sweeps(tmp_path, ideal)

    def short(lines):
        fields = lines[grid_line(minsel_dc.GRID_PERCENT[row])].split()
        fields[column] = f"{float(fields[column - 2]) * 0.99:.17e}"
        received1, received2 = float(fields[4]), float(fields[5])
        fields[6] = f"{min(received1, received2):.17e}"
        lines[grid_line(minsel_dc.GRID_PERCENT[row])] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, swept, held, short)
    # A selector that passes the smaller received current reads 1 % short of the smaller source. Where the
    # short input is the larger one, OUT still equals the smaller source and the error stays at zero.
    assert figures(run_post(tmp_path))["err_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("column, offset, fails, naming", [
    (1, 1.01e-6, True, "sweep point"), (1, 0.99e-6, False, None),
    (0, 1.01e-6, True, f"no solved point at {grid_time('in2', 50, 30)} s"), (0, 0.99e-6, False, None),
    (0, -1.01e-6, True, f"no solved point at {grid_time('in2', 50, 30)} s"), (0, -0.99e-6, False, None)])
def test_grid_point_off_by_the_tolerance(tmp_path, column, offset, fails, naming):
    print(f"moving column {column} of the 30 % row by {offset:g}")
    write_sweeps(tmp_path, ideal)

    def moved(lines):
        fields = lines[grid_line(30)].split()
        assert (float(fields[0]), float(fields[1])) == (grid_time("in2", 50, 30), 30)
        fields[column] = f"{float(fields[column]) + offset:.17e}"
        lines[grid_line(30)] = "  ".join(fields)
        return lines

    rewrite_sweep(tmp_path, "in2", 50, moved)
    if fails:
        assert_fails(tmp_path, naming=naming)
    else:
        figures(run_post(tmp_path))
