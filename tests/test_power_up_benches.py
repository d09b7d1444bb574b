"""minsel_power_up and stage_power_up bench tests"""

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


cell = load("minsel_power_up")
stage = load("stage_power_up")

TAIL = 1.98e-6
START, STOP = 45e-6, 50e-6


def write_rows(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# minsel_power_up: made-up runs

def cell_rows(in1, error=lambda time: 0.0, points=400, stop=STOP):
    source1, source2 = in1 / 100 * TAIL, TAIL
    smaller = min(source1, source2)
    times = [index * stop / (points - 1) for index in range(points)]
    return [[time, source1, source2, smaller * (1 + error(time)), START, STOP] for time in times]


def cell_log(order=None):
    order = order or [(in1, ramp) for in1 in cell.CASES for ramp in cell.RAMPS]
    return "".join(f"minsel_power_up: case in1 {in1} in2 100 ramp {ramp} us\n" for in1, ramp in order)


def cell_run(folder, errors=None, log=None):
    folder.mkdir(exist_ok=True)
    errors = errors or {}
    for in1 in cell.CASES:
        for ramp in cell.RAMPS:
            write_rows(folder / cell.case_file(in1, ramp), cell.COLUMNS,
                       cell_rows(in1, errors.get((in1, ramp), lambda time: 0.0)))
    (folder / "run.log").write_text(cell_log() if log is None else log)
    return folder


def test_a_selector_stuck_at_the_larger_input_reads_its_error_by_hand(tmp_path):
    # By hand: an output at IN2, 100 %, against IN1 at 3 % is 97 / 3 = 3233.3 % off the smaller input.
    print("the floor case stuck at the larger input after the 1 us ramp")
    folder = cell_run(tmp_path / "run", {(3, 1): lambda time: 100 / 3 - 1})
    worst, cases = cell.measure(folder)
    assert cases[3, 1] == pytest.approx(100 * 97 / 3, rel=1e-6)
    assert worst["floor_err_pct"] == pytest.approx(100 * 97 / 3, rel=1e-6)
    assert worst["half_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_average_over_the_window_by_hand(tmp_path):
    # The error falls from 4 % at 45 us to 0 at 50 us, a mean of 2 % over the window.
    print("an error that falls linearly across the window")
    folder = cell_run(tmp_path / "run", {(50, 10): lambda time: max(0.0, 0.04 * (STOP - time) / (STOP - START))})
    worst, cases = cell.measure(folder)
    assert cases[50, 10] == pytest.approx(2.0, rel=0.02)
    assert worst["half_err_pct"] == pytest.approx(cases[50, 10])


@pytest.mark.parametrize("order", [(1, 10), (10, 1)])
def test_worst_ramp_in_either_order(tmp_path, order):
    print(f"the worse ramp is {order[0]} us")
    folder = cell_run(tmp_path / "run", {(3, order[0]): lambda time: 0.03, (3, order[1]): lambda time: -0.01})
    worst, _ = cell.measure(folder)
    assert worst["floor_err_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("backwards", "comes before"),
    ("short", "before the window ends"),
    ("few points", "fewer than"),
    ("wrong source", "are not at 3 % and 100 %"),
    ("moving source", "a source moves inside the window"),
    ("log cut", "holds 3 of the 4 runs"),
    ("log order", "where the deck runs"),
])
def test_a_damaged_cell_run_fails(tmp_path, damage, message):
    print(f"damage: {damage}")
    folder = cell_run(tmp_path / "run")
    path = folder / cell.case_file(3, 10)
    rows = cell_rows(3)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("4.5000000000e-05", "4.5e-05z", 1))
    elif damage == "backwards":
        rows[380][0], rows[381][0] = rows[381][0], rows[380][0]
        write_rows(path, cell.COLUMNS, rows)
    elif damage == "short":
        write_rows(path, cell.COLUMNS, cell_rows(3, stop=STOP * 0.99))
    elif damage == "few points":
        write_rows(path, cell.COLUMNS, cell_rows(3, points=150))
    elif damage == "wrong source":
        for row in rows:
            row[1] *= 2
        write_rows(path, cell.COLUMNS, rows)
    elif damage == "moving source":
        rows[-5][2] *= 1.001
        write_rows(path, cell.COLUMNS, rows)
    elif damage == "log cut":
        (folder / "run.log").write_text("".join(cell_log().splitlines(True)[:3]))
    elif damage == "log order":
        (folder / "run.log").write_text(cell_log([(3, 10), (3, 1), (50, 1), (50, 10)]))
    with pytest.raises(cell.MeasurementError, match=message):
        cell.measure(folder)


def test_just_enough_points_pass(tmp_path):
    folder = cell_run(tmp_path / "run")
    for count, passes in ((cell.LEAST_POINTS, True), (cell.LEAST_POINTS - 1, False)):
        print(f"{count} points inside the window")
        inside = [START + (index + 1) * (STOP - START) / (count + 1) for index in range(count)]
        rows = [[time, 0.03 * TAIL, TAIL, 0.03 * TAIL, START, STOP] for time in [0.0, *inside, STOP * 1.01]]
        write_rows(folder / cell.case_file(3, 1), cell.COLUMNS, rows)
        if passes:
            cell.measure(folder)
        else:
            with pytest.raises(cell.MeasurementError, match="fewer than"):
                cell.measure(folder)


# stage_power_up: made-up runs

GM = 90e-6
DELTA = 10e-3


def stage_rows(gm=GM, pair=4e-6, read=60e-6, after=61e-6, points=400, step=DELTA):
    times = [index * 62e-6 / (points - 1) for index in range(points)]
    # g steps by gm x delta at the read time
    return [[time, 1e-6 + (gm * step if time > read else 0.0), pair, 9.9e-6, read, after, step] for time in times]


def stage_run(folder, powered=None, log=None):
    """A run folder whose operating-point runs read GM and 4 uA, and whose power-up runs are `powered`."""
    folder.mkdir(exist_ok=True)
    powered = powered or {}
    for hundredths in stage.HUNDREDTHS:
        write_rows(folder / stage.case_file("operating", hundredths), stage.COLUMNS, stage_rows())
        write_rows(folder / stage.case_file("power_up", hundredths), stage.COLUMNS,
                   powered.get(hundredths, stage_rows()))
    if log is None:
        log = "".join(f"stage_power_up: common mode {hundredths} hundredths of the supply\n"
                      for hundredths in stage.HUNDREDTHS)
    (folder / "run.log").write_text(log)
    return folder


def test_stage_deviations_by_hand(tmp_path):
    # By hand: gm at 5 % of its operating point reads 95 % off, and a P pair 0.99 uA short is 10 % of the tail.
    print("a stage whose P pair came up short")
    folder = stage_run(tmp_path / "run", {2: stage_rows(gm=0.05 * GM, pair=4e-6 - 0.99e-6)})
    worst, cases = stage.measure(folder)
    assert cases[2][0] == pytest.approx(95.0, rel=1e-3)
    assert cases[2][1] == pytest.approx(10.0, rel=1e-3)
    assert cases[2][2] == pytest.approx(0.05 * GM, rel=1e-6)
    assert cases[2][3] == pytest.approx(GM, rel=1e-6)
    assert worst["gm_dev_pct"] == pytest.approx(95.0, rel=1e-3)
    assert worst["p_pair_dev_pct"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("order", [(2, 10), (10, 2)])
def test_stage_worst_common_mode_in_either_order(tmp_path, order):
    print(f"the worse common mode is {order[0]} hundredths")
    folder = stage_run(tmp_path / "run", {order[0]: stage_rows(gm=0.7 * GM), order[1]: stage_rows(gm=1.1 * GM)})
    worst, _ = stage.measure(folder)
    assert worst["gm_dev_pct"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("short", "does not reach"),
    ("order", "not in order"),
    ("no gm", "is not positive"),
    ("moving constant", "differs from"),
    ("other step", "differ from those of operating_cm_10.txt"),
    ("log", "holds 1 of the 2 runs"),
    ("fallback", "transient fallback"),
])
def test_stage_refusals(tmp_path, damage, message):
    print(f"damage: {damage}")
    folder = stage_run(tmp_path / "run")
    path = folder / stage.case_file("power_up", 10)
    rows = stage_rows()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        write_rows(path, stage.COLUMNS, [row for row in rows if row[0] < 60.5e-6])
    elif damage == "order":
        write_rows(path, stage.COLUMNS, stage_rows(read=61e-6, after=60e-6))
    elif damage == "no gm":
        write_rows(folder / stage.case_file("operating", 10), stage.COLUMNS, stage_rows(gm=0.0))
    elif damage == "moving constant":
        rows[50][6] *= 1.01
        write_rows(path, stage.COLUMNS, rows)
    elif damage == "other step":
        write_rows(path, stage.COLUMNS, stage_rows(step=2 * DELTA))
    elif damage == "log":
        (folder / "run.log").write_text("stage_power_up: common mode 2 hundredths of the supply\n")
    elif damage == "fallback":
        (folder / "run.log").write_text((folder / "run.log").read_text() + "Transient op started\n")
    with pytest.raises(stage.MeasurementError, match=message):
        stage.measure(folder)


# Both decks on behavioural cells, worked out by hand

SELECTOR = """* Behavioural selector: OUT sinks the smaller input
.subckt minsel IN1 IN2 OUT VDD VSS IBN IBC
VIN1 IN1 VSS 0.6
VIN2 IN2 VSS 0.2
VBN IBN VSS 0.6
VBC IBC VSS 1.0
BOUT OUT VSS I = min(i(VIN1), -i(VIN2))
.ends minsel
"""

# The pairs' summing-node currents move by gm per volt of differential input, scaled by V(SLOW) / 1.8. SLOW charges
# from VDD through 100 kOhm into 1 nF, so it sits at VDD at the operating point but lags the supply's power-up.
STAGE = """* Behavioural input stage: gm of 90 uS at the operating point, growing after power-up with a 100 us lag
.subckt input_stage INP INN VDD VSS NS1 NS2 PS1 PS2 ITAIL IBN IBC
VTAIL ITAIL VSS 0.6
VBN IBN VSS 0.6
VBC IBC VSS 1.0
RSLOW VDD SLOW 100k
CSLOW SLOW VSS 1n
BP1 VDD PS1 I = 2u - 22.5u * (V(INP) - V(INN)) * V(SLOW) / 1.8
BP2 VDD PS2 I = 2u + 22.5u * (V(INP) - V(INN)) * V(SLOW) / 1.8
BN1 NS1 VSS I = 2u + 22.5u * (V(INP) - V(INN)) * V(SLOW) / 1.8
BN2 NS2 VSS I = 2u - 22.5u * (V(INP) - V(INN)) * V(SLOW) / 1.8
.ends input_stage
"""


def test_minsel_power_up_deck_on_a_behavioural_selector(tmp_path):
    # By hand: a selector that follows the smaller input reads no error after either ramp.
    print("minsel_power_up on an exact behavioural selector")
    folder = tmp_path / "cell"
    folder.mkdir()
    (folder / "cell.spice").write_text(SELECTOR)
    title, rest = (ROOT / "benches/minsel_power_up.spice").read_text().split("\n", 1)
    kit = kits.SKY130
    deck = "\n".join([title, *kit.header_lines("tt"), ".temp 27", ".param vdd=1.8", ".include cell.spice", rest])
    done = spice.run(kit, folder, "run", deck)
    (folder / "run.log").write_text(done.log)
    assert done.returncode == 0, spice.tail(done.log)
    worst, _ = cell.measure(folder)
    print(f"figures {worst}")
    assert worst["floor_err_pct"] < 0.05
    assert worst["half_err_pct"] < 0.05


def test_stage_power_up_deck_on_a_behavioural_stage(tmp_path, monkeypatch):
    # By hand: SLOW follows a supply ramp of 1 us through tau = 100 us as 1 - (tau / 1 us)(e^(1 us / tau) - 1)
    # e^(-t / tau) of the supply, so the step read at 61 us finds gm at 1 - 1.00502 e^(-0.61) = 0.4539 of the
    # operating point's, 54.61 % off. The P pair carries 4 uA in both.
    print("stage_power_up on a stage whose gm lags the supply's power-up")
    folder = tmp_path / "stage"
    folder.mkdir()
    kit = kits.SKY130
    header = [*kit.header_lines("tt"), ".temp 27", ".param vdd=1.8"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / "stage.spice").write_text(STAGE)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
    monkeypatch.setattr(stage.stage_command, "STAGE", folder / "stage.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    stage.stage_command.simulate(folder, stage.DECK, stage.LOG, stage.MeasurementError)
    worst, cases = stage.measure(folder)
    print(f"figures {worst}")
    tau, ramp, read = 100e-6, 1e-6, 61e-6
    lag = 100 * (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-read / tau)
    assert cases[2][2] == pytest.approx(90e-6 * (1 - lag / 100), rel=2e-3)
    assert worst["gm_dev_pct"] == pytest.approx(lag, rel=2e-3)
    assert worst["p_pair_dev_pct"] == pytest.approx(0.0, abs=1e-3)
