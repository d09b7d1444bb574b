"""minsel_kick and stage_kick bench tests"""

import importlib.util
import math
import re
from pathlib import Path

import pytest

from wingspan import kits, spice

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def load(name):
    specification = importlib.util.spec_from_file_location(f"{name}_post", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


kick = load("minsel_kick")
stage = load("stage_kick")

TAIL = 1.98e-6
START, STOP = 2e-6, 22e-6
POINTS = 400


# Made-up runs

def selector_rows(in1, in2, error=lambda time: 0.0, points=POINTS, stop=STOP):
    """Rows of one minsel_kick file: the output at the smaller source times (1 + error(time))."""
    source1, source2 = in1 / 100 * TAIL, in2 / 100 * TAIL
    smaller = min(source1, source2)
    times = [index * stop / (points - 1) for index in range(points)]
    return [[time, source1, source2, smaller * (1 + error(time)), START, STOP] for time in times]


def write_rows(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def selector_log(cases=kick.CASES, extra=""):
    lines = []
    for in1, in2 in cases:
        for step in ("2E-08", "1E-08"):
            lines += [f"minsel_kick: case in1 {in1} in2 {in2} step {step}", "Initial Transient Solution", extra]
    return "\n".join(lines) + "\n"


def selector_run(folder, errors=None, log=None):
    """A run folder with every case's two files; errors maps (in1, divide) to an error function of time."""
    folder.mkdir(exist_ok=True)
    errors = errors or {}
    for in1, in2 in kick.CASES:
        for divide in kick.DIVIDES:
            rows = selector_rows(in1, in2, errors.get((in1, divide), lambda time: 0.0))
            write_rows(folder / kick.case_file(in1, divide), kick.COLUMNS, rows)
    (folder / "run.log").write_text(selector_log() if log is None else log)
    return folder


def stage_rows(supply=lambda time: 20e-6, pair=lambda time: 8e-6, points=POINTS):
    times = [index * STOP / (points - 1) for index in range(points)]
    return [[time, supply(time), pair(time), 9.9e-6, START, STOP] for time in times]


def stage_run(folder, supplies=None, log=None):
    folder.mkdir(exist_ok=True)
    supplies = supplies or {}
    for tenths in stage.TENTHS:
        for divide in stage.DIVIDES:
            rows = stage_rows(supplies.get((tenths, divide), lambda time: 20e-6))
            write_rows(folder / stage.case_file(tenths, divide), stage.COLUMNS, rows)
    if log is None:
        log = "".join(f"stage_kick: common mode {tenths} tenths of the supply at step {step}\n"
                      for tenths in stage.TENTHS for step in ("2E-08", "1E-08"))
    (folder / "run.log").write_text(log)
    return folder


def ripple(amplitude, offset=0.0, frequency=1e6):
    return lambda time: offset + amplitude * math.sin(2 * math.pi * frequency * time)


# minsel_kick: figures

def test_a_flat_output_reads_its_own_error(tmp_path):
    print("an output 2 % over the smaller input at every case")
    folder = selector_run(tmp_path / "run", {(in1, divide): (lambda time: 0.02) for in1, _ in kick.CASES
                                             for divide in kick.DIVIDES})
    worst, _ = kick.measure(folder)
    assert worst["avg_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert worst["peak_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert worst["step_change_pct"] == pytest.approx(0.0, abs=1e-9)


def test_average_of_a_ramp_by_hand(tmp_path):
    # The error rises from 0 at 2 us to 4 % at 22 us, so by hand its mean over the window is 2 % and its peak 4 %.
    print("an error that rises linearly across the window")
    rising = lambda time: max(0.0, 0.04 * (time - START) / (STOP - START))
    folder = selector_run(tmp_path / "run", {(10, divide): rising for divide in kick.DIVIDES})
    worst, cases = kick.measure(folder)
    average, peak = cases[10, 100]
    assert average == pytest.approx(2.0, rel=1e-3)
    assert peak == pytest.approx(4.0, rel=1e-3)
    assert worst["avg_err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_a_ripple_averages_out_but_sets_the_peak(tmp_path):
    # Twenty whole periods of 1 MHz fit the window, so the average error is the offset alone.
    print("a ripple of 3 % about an offset of 0.5 %")
    folder = selector_run(tmp_path / "run", {(50, divide): ripple(0.03, 0.005) for divide in kick.DIVIDES})
    worst, _ = kick.measure(folder)
    assert worst["avg_err_pct"] == pytest.approx(0.5, abs=0.02)
    assert worst["peak_err_pct"] == pytest.approx(3.5, abs=0.02)


@pytest.mark.parametrize("order", [(10, 100), (100, 10)])
def test_worst_case_in_either_order(tmp_path, order):
    print(f"the worse case is IN1 at {order[0]} %")
    first, second = order
    errors = {}
    for divide in kick.DIVIDES:
        errors[first, divide] = lambda time: 0.03
        errors[second, divide] = lambda time: -0.01
    worst, _ = kick.measure(selector_run(tmp_path / "run", errors))
    assert worst["avg_err_pct"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("divide", [1, 2])
def test_a_step_change_in_either_run_is_reported(tmp_path, divide):
    print(f"only the run with the step divided by {divide} reads 0.15 % high")
    folder = selector_run(tmp_path / "run", {(100, divide): lambda time: 0.0015})
    worst, _ = kick.measure(folder)
    assert worst["step_change_pct"] == pytest.approx(0.15, abs=1e-6)
    # The figures come from the run at half the step
    assert worst["avg_err_pct"] == pytest.approx(0.15 if divide == 2 else 0.0, abs=1e-6)


# minsel_kick: refusals

def test_just_enough_points_pass_and_one_fewer_fails(tmp_path):
    for points, passes in ((kick.LEAST_POINTS, True), (kick.LEAST_POINTS - 1, False)):
        print(f"{points} points inside the window")
        folder = selector_run(tmp_path / f"run_{points}")
        # Place exactly `points` rows inside the window and one on each side of it
        times = [START + (index + 1) * (STOP - START) / (points + 1) for index in range(points)]
        times = [0.0] + times + [STOP * 1.01]
        rows = [[time, 0.1 * TAIL, TAIL, 0.1 * TAIL, START, STOP] for time in times]
        write_rows(folder / kick.case_file(10, 2), kick.COLUMNS, rows)
        if passes:
            kick.measure(folder)
        else:
            with pytest.raises(kick.MeasurementError, match="fewer than"):
                kick.measure(folder)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("cut", "ends mid-line"),
    ("columns", "expected columns"),
    ("backwards", "comes before"),
    ("short", "before the window ends"),
    ("moving source", "a source moves inside the window"),
    ("wrong source", "are not at 10 % and 100 %"),
    ("window", "differs from"),
])
def test_a_damaged_case_file_fails(tmp_path, damage, message):
    print(f"damage: {damage}")
    folder = selector_run(tmp_path / "run")
    path = folder / kick.case_file(10, 2)
    rows = selector_rows(10, 100)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("2.0000000000e-06", "2.0e-06x", 1))
    elif damage == "cut":
        path.write_text(path.read_text().rstrip("\n")[:-3])
    elif damage == "columns":
        write_rows(path, ("time", "source1", "source2", "iout", "start", "end"), rows)
    elif damage == "backwards":
        rows[100][0], rows[101][0] = rows[101][0], rows[100][0]
        write_rows(path, kick.COLUMNS, rows)
    elif damage == "short":
        write_rows(path, kick.COLUMNS, selector_rows(10, 100, stop=STOP * 0.99))
    elif damage == "moving source":
        rows[200][2] *= 1 + 1e-4
        write_rows(path, kick.COLUMNS, rows)
    elif damage == "wrong source":
        for row in rows:
            row[2] *= 2
        write_rows(path, kick.COLUMNS, rows)
    elif damage == "window":
        rows[150][5] *= 1.001
        write_rows(path, kick.COLUMNS, rows)
    with pytest.raises(kick.MeasurementError, match=message):
        kick.measure(folder)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("cut", "holds 5 of the 6 runs"),
    ("order", "where the deck runs"),
    ("extra", "a run more than the deck makes"),
    ("garbled", "is garbled"),
    ("fallback", "transient fallback"),
    ("early fallback", "comes before the first run"),
])
def test_a_damaged_log_fails(tmp_path, damage, message):
    print(f"log damage: {damage}")
    logs = {
        "missing": None,
        "cut": "\n".join(selector_log().splitlines()[:-3]) + "\n",
        "order": selector_log(cases=((50, 100), (10, 100), (100, 50))),
        "extra": selector_log() + "minsel_kick: case in1 10 in2 100 step 1E-08\n",
        "garbled": selector_log().replace("in1 50", "in1 5x0", 1),
        "fallback": selector_log(extra="Transient op started"),
        "early fallback": "Transient op started\n" + selector_log(),
    }
    folder = selector_run(tmp_path / "run", log=logs[damage] or "")
    if damage == "missing":
        (folder / "run.log").unlink()
    with pytest.raises(kick.MeasurementError, match=message):
        kick.measure(folder)


def test_main_prints_the_figures_and_fails_on_a_bad_run(tmp_path, capsys, monkeypatch):
    folder = selector_run(tmp_path / "run")
    assert kick.main(["minsel_kick.py", str(folder)]) == 0
    printed = dict(FIGURE.findall(capsys.readouterr().out))
    assert set(printed) == {"avg_err_pct", "peak_err_pct", "step_change_pct"}
    (folder / kick.case_file(50, 1)).unlink()
    assert kick.main(["minsel_kick.py", str(folder)]) == 1
    assert FIGURE.findall(capsys.readouterr().out) == []
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert kick.main(["minsel_kick.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# stage_kick: figures and refusals

def test_stage_deviations_by_hand(tmp_path):
    # A supply ripple of 0.4 uA on 20 uA is 2 % of it; a P pair ripple of 0.099 uA is 1 % of the 9.9 uA tail.
    print("ripples of 2 % on the supply and 1 % of the tail on the P pair")
    folder = tmp_path / "run"
    stage_run(folder)
    rows = stage_rows(supply=lambda time: 20e-6 + (0.4e-6 * math.sin(2 * math.pi * 1e6 * time) if time > 1e-6 else 0),
                      pair=lambda time: 8e-6 + (0.099e-6 * math.sin(2 * math.pi * 1e6 * time) if time > 1e-6 else 0))
    for divide in stage.DIVIDES:
        write_rows(folder / stage.case_file(5, divide), stage.COLUMNS, rows)
    worst, cases = stage.measure(folder)
    assert cases[5][0] == pytest.approx(2.0, rel=2e-3)
    assert cases[5][1] == pytest.approx(1.0, rel=2e-3)
    assert worst["supply_dev_pct"] == pytest.approx(2.0, rel=2e-3)
    assert worst["step_change_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(1, 9), (9, 1)])
def test_stage_worst_common_mode_in_either_order(tmp_path, order):
    print(f"the worse common mode is {order[0]} tenths")
    supplies = {}
    for divide in stage.DIVIDES:
        supplies[order[0], divide] = lambda time: 20e-6 * (1.03 if time > 1e-6 else 1)
        supplies[order[1], divide] = lambda time: 20e-6 * (0.99 if time > 1e-6 else 1)
    worst, _ = stage.measure(stage_run(tmp_path / "run", supplies))
    assert worst["supply_dev_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("late start", "not at its operating point"),
    ("no tail", "not a positive current"),
    ("few points", "fewer than"),
    ("log", "holds 5 of the 6 runs"),
    ("fallback", "transient fallback"),
])
def test_stage_refusals(tmp_path, damage, message):
    print(f"damage: {damage}")
    folder = stage_run(tmp_path / "run")
    path = folder / stage.case_file(9, 1)
    rows = stage_rows()
    if damage == "late start":
        write_rows(path, stage.COLUMNS, rows[1:])
    elif damage == "no tail":
        for row in rows:
            row[3] = 0.0
        write_rows(path, stage.COLUMNS, rows)
    elif damage == "few points":
        write_rows(path, stage.COLUMNS, stage_rows(points=stage.LEAST_POINTS))
    elif damage == "log":
        (folder / "run.log").write_text("".join((folder / "run.log").read_text().splitlines(True)[:-1]))
    elif damage == "fallback":
        (folder / "run.log").write_text((folder / "run.log").read_text() + "Transient op started\n")
    with pytest.raises(stage.MeasurementError, match=message):
        stage.measure(folder)


def test_stage_run_needs_signoff(tmp_path, monkeypatch, capsys):
    print("the command outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert stage.main(["stage_kick.py", "--run", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_stage_deck_takes_the_code():
    text = stage.stage_command.deck(stage.DECK, "header.spice", "cells.spice", stage.MeasurementError, code="0")
    assert ".param code=0" in text and ".param code=8" not in text
    assert f".include {stage.stage_command.STAGE}" in text
    with pytest.raises(stage.MeasurementError, match="must set .param code once"):
        stage.stage_command.deck(ROOT / "benches/minsel_dc.py", "header.spice", "cells.spice", stage.MeasurementError,
                                 code="0")


# Both decks on behavioural cells, worked out by hand

SELECTOR = """* Behavioural selector: OUT sinks 1 % over the smaller input, with a 2 % ripple at 1 MHz
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
VIN1 IN1 VSS 0.6
VIN2 IN2 VSS 0.2
VBN IBN VSS 0.6
VBC IBC VSS 1.0
BOUT OUT VSS I = min(i(VIN1), -i(VIN2)) * (1.01 + 0.02 * sin(2 * 3.141592653589793 * 1e6 * time))
.ends minsel
"""

STAGE = """* Behavioural input stage: 20 uA with a 0.4 uA ripple and the P pair's 8 uA from the supply
.subckt input_stage INP INN VDD VSS NS1 NS2 PS1 PS2 ITAIL IBN IBC
VTAIL ITAIL VSS 0.6
VBN IBN VSS 0.6
VBC IBC VSS 1.0
BSUPPLY VDD VSS I = 20u + 0.4u * sin(2 * 3.141592653589793 * 1e6 * time)
IP1 VDD PS1 4u
IP2 VDD PS2 4u
INS1 NS1 VSS 1u
INS2 NS2 VSS 1u
.ends input_stage
"""


def run_deck(folder, text):
    kit = kits.SKY130
    corner = kit.corner("tt")
    header = "\n".join([*kit.header_lines("tt"), f".temp {corner.temp}", f".param vdd={corner.vdd}"])
    (folder / "header.spice").parent.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header + "\n")
    return spice.run(kit, folder, "run", text)


def test_minsel_kick_deck_on_a_behavioural_selector(tmp_path):
    # By hand: the average error is the 1 % offset, the peak 1 % + 2 % = 3 %, and the two steps agree.
    print("minsel_kick on a selector 1 % high with a 2 % ripple")
    folder = tmp_path / "kick"
    folder.mkdir()
    (folder / "cell.spice").write_text(SELECTOR)
    body = (ROOT / "benches/minsel_kick.spice").read_text()
    title, rest = body.split("\n", 1)
    kit = kits.SKY130
    deck = "\n".join([title, *kit.header_lines("tt"), ".temp 27", ".param vdd=1.8", ".include cell.spice", rest])
    done = spice.run(kit, folder, "run", deck)
    (folder / "run.log").write_text(done.log)
    assert done.returncode == 0, spice.tail(done.log)
    worst, cases = kick.measure(folder)
    print(f"figures {worst}")
    assert worst["avg_err_pct"] == pytest.approx(1.0, abs=0.02)
    assert worst["peak_err_pct"] == pytest.approx(3.0, abs=0.05)
    assert worst["step_change_pct"] < 0.05


def test_stage_kick_deck_on_a_behavioural_stage(tmp_path, monkeypatch):
    # By hand: the supply draws 20 uA and the P pair's 8 uA, so a ripple of 0.4 uA is 1.43 % of it; the P pair
    # does not move at all.
    print("stage_kick on a stage whose supply ripples by 0.4 uA")
    folder = tmp_path / "stage"
    run_deck(folder, "")
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / "stage.spice").write_text(STAGE)
    monkeypatch.setattr(stage.stage_command, "STAGE", folder / "stage.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    (folder / ".spiceinit").write_text("\n".join(kits.SKY130.spiceinit()) + "\n")
    stage.stage_command.simulate(folder, stage.DECK, stage.LOG, stage.MeasurementError)
    worst, _ = stage.measure(folder)
    print(f"figures {worst}")
    assert worst["supply_dev_pct"] == pytest.approx(100 * 0.4 / 28, abs=0.02)
    assert worst["p_pair_dev_pct"] == pytest.approx(0.0, abs=1e-3)
