"""step and swing bench tests"""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wingspan import kits, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"step": ROOT / "benches" / "step.spice", "swing": ROOT / "benches" / "swing.spice"}
SCRIPTS = {"step": ROOT / "benches" / "step.py", "swing": ROOT / "benches" / "swing.py"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
NAMES = {"step": ("slew_rise_vus", "slew_fall_vus", "slew_vus"),
         "swing": ("swing_low_mv", "swing_high_mv", "headroom_mv")}
PARAMETERS = {"vdd": 1.8, "cm": 0.5, "cl": 2e-12, "ibias": 5e-6}
WRAPPER = """.subckt dut INP INN OUT VDD VSS
XBLOCK INP INN OUT VDD VSS IBIAS {block}
IBIAS VDD IBIAS {{ibias}}
.ends dut"""


def load(name):
    specification = importlib.util.spec_from_file_location(f"{name}_post", SCRIPTS[name])
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


step_post = load("step")
swing_post = load("swing")

# Bench defaults
HOLD = 5e-6
RAMP = 1e-9
DROP_DB = 6.0

# Thermal voltage at 27 C, from the exact SI values of k and q
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


# Behavioural cells

def slewer(source, sink, offset=0.0, gm=1e-3):
    """A transconductor into OUT whose current gm (v(INP) - v(INN) + offset) is limited to +source and -sink."""
    return f"""* Current-limited transconductor
.subckt slewer INP INN OUT VDD VSS IBIAS
BSLEW VSS OUT I = min(max({gm:g}*(V(INP)-V(INN)+{offset:g}), {-sink:g}), {source:g})
RBIAS IBIAS VSS 10k
.ends slewer
"""


def follower(gm):
    """A linear transconductor into OUT without a limit, so that its buffer settles as one exponential."""
    return f"""* Linear transconductor
.subckt follower INP INN OUT VDD VSS IBIAS
GFOLLOW VSS OUT INP INN {gm:g}
RBIAS IBIAS VSS 10k
.ends follower
"""


# Element values of the clamp cell
CLAMP = {"gain": 1e4, "series": 10e3, "high": 0.95, "low": 0.75, "saturation": 1e-15}


def clamp(diodes=True):
    """A voltage gain into OUT through a series resistor, with a diode from OUT to a level HIGH and one from a
    level LOW to OUT. The diodes bend the gain down toward each rail, and without them the gain stays flat."""
    lines = ["* Diode-clamped amplifier", ".subckt clamp INP INN OUT VDD VSS IBIAS",
             f"EDRIVE DRIVE VSS INP INN {CLAMP['gain']:g}", f"RSERIES DRIVE OUT {CLAMP['series']:g}"]
    if diodes:
        lines += [f"VHIGH HIGH VSS {CLAMP['high']:g}", f"VLOW LOW VSS {CLAMP['low']:g}",
                  "DHIGH OUT HIGH clampdiode", "DLOW LOW OUT clampdiode",
                  f".model clampdiode D(is={CLAMP['saturation']:g} n=1)"]
    lines += ["RBIAS IBIAS VSS 10k", ".ends clamp"]
    return "\n".join(lines) + "\n"


# Hand figures

def slewer_figures(source, sink):
    """Each edge slews at the limited current over CL, in V/us."""
    rise = source / PARAMETERS["cl"] / 1e6
    fall = sink / PARAMETERS["cl"] / 1e6
    return {"slew_rise_vus": rise, "slew_fall_vus": fall, "slew_vus": min(rise, fall)}


def follower_figure(gm):
    """The output settles as v = step (1 - exp(-t/tau)) with tau = CL/gm, once the 1 ns ramp of the input has
    ended. It passes 20 % and 80 % tau ln 4 apart, so the slew is 0.6 step / (tau ln 4)."""
    step = 0.3 * PARAMETERS["vdd"]
    tau = PARAMETERS["cl"] / gm
    return 0.6 * step / (tau * math.log(4)) / 1e6


def clamp_figures(drop=DROP_DB, load=1e12):
    """The gain from INP - INN to OUT is gain / (1 + R/Rload + R gd), where R is the series resistor and
    gd = Is/Vt exp(Vd/Vt) the conductance of the diode that conducts. On the plateau between the diodes gd is
    nil, so the gain falls drop dB under its peak where R gd = (10^(drop/20) - 1)(1 + R/Rload), that is where
    the diode carries Vd = Vt ln((10^(drop/20) - 1)(1 + R/Rload) Vt / (R Is)). The edges lie Vd above HIGH
    and Vd below LOW. The bench's feedback resistors and the diodes' gmin move Vd by under 1 uV."""
    series, saturation = CLAMP["series"], CLAMP["saturation"]
    forward = THERMAL_VOLTAGE * math.log((10 ** (drop / 20) - 1) * (1 + series / load) * THERMAL_VOLTAGE
                                         / (series * saturation))
    low = 1e3 * (CLAMP["low"] - forward)
    high = 1e3 * (PARAMETERS["vdd"] - CLAMP["high"] - forward)
    return {"swing_low_mv": low, "swing_high_mv": high, "headroom_mv": max(low, high)}


# Runs

def deck(bench, cell, block, early="", late=""):
    """The deck as the proof code builds it: header, parameters, cell, wrapper and bench, and then any later
    .param line."""
    values = " ".join(f"{name}={value:g}" for name, value in PARAMETERS.items())
    lines = [f"* {bench} bench on {block}", ".temp 27", f".param {values} {early}".rstrip(), f".include {cell}",
             WRAPPER.format(block=block), DECKS[bench].read_text().rstrip()]
    if late:
        lines.append(f".param {late}")
    return "\n".join(lines + [".end"]) + "\n"


def run_bench(folder, bench, cell_text, block, early="", late=""):
    """Run a bench on a behavioural cell and then its post script, and return both."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    cell = folder / f"{block}.spice"
    cell.write_text(cell_text)
    print(f"running {bench}.spice on {block} in {folder}")
    done = spice.run(kits.kit("sky130"), folder, bench, deck(bench, cell, block, early, late))
    print(f"ngspice exited with {done.returncode} after {done.seconds:.2f} s")
    assert done.returncode == 0, spice.tail(done.log)
    assert "error" not in done.log.lower(), spice.tail(done.log)
    return done, run_post(bench, folder)


def run_post(bench, folder):
    print(f"running {bench}.py on {folder}")
    result = subprocess.run([sys.executable, str(SCRIPTS[bench]), str(folder)], capture_output=True, text=True,
                            cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def figures(bench, result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    assert set(found) == set(NAMES[bench])
    return found


def assert_fails(bench, folder, naming=None):
    result = run_post(bench, folder)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{bench}:")
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    if naming:
        assert naming in result.stderr
    return result


def read_columns(path):
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


# Decks

def deck_parameters(bench):
    parameters = {}
    for line in re.findall(r"^\.param\s+(.*)$", DECKS[bench].read_text(), re.MULTILINE | re.IGNORECASE):
        parameters.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    return parameters


@pytest.mark.parametrize("bench, defaults", [
    ("step", {"step_low": "{(cm-0.15)*vdd}", "step_high": "{(cm+0.15)*vdd}", "step_hold": "5u", "step_ramp": "1n",
              "step_max": "1n"}),
    ("swing", {"swing_drop": "6", "swing_step": "10m", "swing_load": "1e12"})])
def test_deck_defaults(bench, defaults):
    print(f"reading the .param lines of {bench}.spice")
    parameters = deck_parameters(bench)
    print(f"found {parameters}")
    assert parameters == defaults
    text = DECKS[bench].read_text()
    assert text.startswith("* "), "the bench text goes inside a deck, so its first line must be a comment"
    assert re.search(r"^XDUT inp \w+ out vdd 0 dut$", text, re.MULTILINE)
    assert not re.search(r"^\.end\s*$", text, re.MULTILINE | re.IGNORECASE)


# step in ngspice

@pytest.mark.parametrize("source, sink, offset", [(10e-6, 4e-6, 0.02), (3e-6, 8e-6, -0.015)])
def test_step_slewer(tmp_path, source, sink, offset):
    expected = slewer_figures(source, sink)
    print(f"source {source * 1e6:g} uA, sink {sink * 1e6:g} uA, offset {offset * 1e3:g} mV, hand figures {expected}")
    done, result = run_bench(tmp_path / "run", "step", slewer(source, sink, offset), "slewer")
    found = figures("step", result)
    for name, value in expected.items():
        print(f"{name}: measured {found[name]:.6g}, hand {value:.6g}, off by {100 * (found[name] / value - 1):+.4f} %")
        assert found[name] == pytest.approx(value, rel=0.01)
    worse = "slew_fall_vus" if sink < source else "slew_rise_vus"
    assert found["slew_vus"] == found[worse]
    # Check that the levels are the output's own, which the offset moves off the input's
    columns = read_columns(tmp_path / "run" / "step.txt")
    level = step_post.value_at(columns, "output", HOLD)
    print(f"the output rests at {level:.6f} V before the rising edge, the input at {(0.5 - 0.15) * 1.8:.6f} V")
    assert level == pytest.approx((0.5 - 0.15) * 1.8 + offset, abs=1e-5)


def test_step_exponential_edge(tmp_path):
    gm = 200e-6
    expected = follower_figure(gm)
    tau = PARAMETERS["cl"] / gm
    print(f"a linear buffer of tau {tau * 1e9:g} ns, whose 20 %-80 % time of {tau * math.log(4) * 1e9:.2f} ns "
          f"spans about 14 steps of 1 ns; hand slew {expected:.6g} V/us")
    done, result = run_bench(tmp_path / "run", "step", follower(gm), "follower")
    found = figures("step", result)
    for name in NAMES["step"]:
        print(f"{name}: measured {found[name]:.6g}, off by {100 * (found[name] / expected - 1):+.4f} %")
        assert found[name] == pytest.approx(expected, rel=0.002)


def test_step_too_slow_to_settle(tmp_path):
    print("a buffer that slews at 0.05 V/us, which needs 10.8 us for the 0.54 V step and has 5 us")
    done, result = run_bench(tmp_path / "run", "step", slewer(0.1e-6, 0.1e-6), "slewer")
    assert result.returncode == 1
    assert result.stderr.startswith("step:")
    assert "has not settled before the falling edge" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# A deck sets a bench parameter with a .param line after the bench. ngspice 45 keeps the last definition of a
# name for every use in the deck, those before it included, so a value on the deck's first .param line, ahead of
# the bench's default, is lost without a warning.
@pytest.mark.parametrize("place", ["late", "early"])
def test_step_parameters_set_by_deck(tmp_path, place):
    setting = "step_low=0.5 step_high=1.1 step_hold=4u"
    print(f"setting {setting} on a .param line {'after' if place == 'late' else 'before'} the bench")
    options = {place: setting}
    done, result = run_bench(tmp_path / place, "step", slewer(10e-6, 4e-6), "slewer", **options)
    columns = read_columns(tmp_path / place / "step.txt")
    hold = columns["hold"][0]
    low = step_post.value_at(columns, "input", hold)
    high = step_post.value_at(columns, "input", 2 * hold)
    print(f"the run held {hold * 1e6:g} us and stepped the input from {low:.4f} V to {high:.4f} V")
    if place == "late":
        assert (hold, low, high) == pytest.approx((4e-6, 0.5, 1.1), rel=1e-9)
    else:
        assert (hold, low, high) == pytest.approx((HOLD, 0.63, 1.17), rel=1e-9)
    found = figures("step", result)
    assert found == pytest.approx(slewer_figures(10e-6, 4e-6), rel=0.01)


# swing in ngspice

def test_swing_clamp(tmp_path):
    expected = clamp_figures()
    print(f"hand figures {expected}")
    done, result = run_bench(tmp_path / "run", "swing", clamp(), "clamp")
    found = figures("swing", result)
    for name, value in expected.items():
        print(f"{name}: measured {found[name]:.4f} mV, hand {value:.4f} mV, off by {found[name] - value:+.4f} mV")
        assert found[name] == pytest.approx(value, abs=1.0)
    assert found["headroom_mv"] == found["swing_high_mv"]
    columns = read_columns(tmp_path / "run" / "swing.txt")
    steps = {round(after - before, 9) for before, after in zip(columns["level"], columns["level"][1:])}
    print(f"{len(columns['level'])} levels in steps of {steps} V")
    assert steps == {0.01}
    print("checking the peak gain against the cell's 80 dB")
    peak = max(columns["gain_db"])
    assert peak == pytest.approx(20 * math.log10(CLAMP["gain"]), abs=0.01)


def test_swing_parameters_set_by_deck(tmp_path):
    setting = "swing_load=10k swing_drop=3 swing_step=5m"
    expected = clamp_figures(drop=3, load=10e3)
    print(f"setting {setting} on a .param line after the bench; hand figures {expected}")
    done, result = run_bench(tmp_path / "run", "swing", clamp(), "clamp", late=setting)
    found = figures("swing", result)
    for name, value in expected.items():
        print(f"{name}: measured {found[name]:.4f} mV, hand {value:.4f} mV, off by {found[name] - value:+.4f} mV")
        assert found[name] == pytest.approx(value, abs=1.0)
    columns = read_columns(tmp_path / "run" / "swing.txt")
    steps = {round(after - before, 9) for before, after in zip(columns["level"], columns["level"][1:])}
    assert steps == {0.005}
    assert set(columns["drop_db"]) == {3.0}
    # The 10 kohm load against the 10 kohm series resistor halves the gain
    assert max(columns["gain_db"]) == pytest.approx(20 * math.log10(CLAMP["gain"] / 2), abs=0.01)


def test_swing_flat_gain_gives_no_figure(tmp_path):
    print("a cell without diodes, whose gain never falls")
    done, result = run_bench(tmp_path / "run", "swing", clamp(diodes=False), "clamp")
    assert result.returncode == 1
    assert result.stderr.startswith("swing:")
    assert "on the low side" in result.stderr and "on the high side" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# step post script on written files

def step_rows(rise=5e6, fall=2e6, offset=0.0, gain=1.0, fall_to=1.0, drift=0.0, interval=5e-9):
    """Rows of a step.txt whose output ramps at rise and fall V/s between settled levels. The output steps gain
    times the input, falls fall_to of the way back, and drifts by drift V over the last fifth of the hold
    before the falling edge."""
    low, high = 0.63, 1.17
    out_low = low + offset
    out_high = out_low + gain * (high - low)
    out_end = out_high - fall_to * (out_high - out_low)
    corners = {HOLD, HOLD + RAMP, 2 * HOLD, 2 * HOLD + RAMP, HOLD + (out_high - out_low) / rise,
               2 * HOLD + (out_high - out_end) / fall, 2 * HOLD - 0.2 * HOLD}
    count = round(3 * HOLD / interval)
    times = sorted({index * interval for index in range(count + 1)} | corners)

    def input_at(time):
        if time <= HOLD:
            return low
        if time <= HOLD + RAMP:
            return low + (high - low) * (time - HOLD) / RAMP
        if time <= 2 * HOLD:
            return high
        if time <= 2 * HOLD + RAMP:
            return high - (high - low) * (time - 2 * HOLD) / RAMP
        return low

    def output_at(time):
        if time <= HOLD:
            return out_low
        if time <= 2 * HOLD:
            level = min(out_high, out_low + rise * (time - HOLD))
            return level + drift * max(0.0, time - 1.8 * HOLD) / (0.2 * HOLD)
        return max(out_end, out_high + drift - fall * (time - 2 * HOLD))

    return [(time, input_at(time), output_at(time), HOLD) for time in times]


def write_step(folder, rows=None, **shape):
    rows = step_rows(**shape) if rows is None else rows
    lines = ["".join(f" {name:<16}" for name in step_post.COLUMNS)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    path = Path(folder) / step_post.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_step_written_edges(tmp_path):
    print("ramps of 5 V/us up and 2 V/us down with a 40 mV offset")
    write_step(tmp_path, rise=5e6, fall=2e6, offset=0.04)
    found = figures("step", run_post("step", tmp_path))
    assert found == pytest.approx({"slew_rise_vus": 5, "slew_fall_vus": 2, "slew_vus": 2}, rel=1e-6)
    print("ramps of 1.5 V/us up and 4 V/us down")
    write_step(tmp_path, rise=1.5e6, fall=4e6)
    found = figures("step", run_post("step", tmp_path))
    assert found == pytest.approx({"slew_rise_vus": 1.5, "slew_fall_vus": 4, "slew_vus": 1.5}, rel=1e-6)


@pytest.mark.parametrize("fall_to, naming", [(0.19, "the falling edge never reaches 20 %"),
                                             (0.79, "the falling edge never reaches 80 %"), (0.81, None)])
def test_step_fall_short(tmp_path, fall_to, naming):
    print(f"an output that falls {100 * fall_to:g} % of the way back")
    write_step(tmp_path, fall_to=fall_to)
    if naming:
        assert_fails("step", tmp_path, naming=naming)
    else:
        assert figures("step", run_post("step", tmp_path))["slew_fall_vus"] == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("fraction, fails", [(1.01e-3, True), (0.99e-3, False)])
def test_step_unsettled_before_edge(tmp_path, fraction, fails):
    print(f"an output that drifts {fraction:g} of the input step before the falling edge")
    write_step(tmp_path, drift=fraction * 0.54)
    if fails:
        assert_fails("step", tmp_path, naming="has not settled before the falling edge")
    else:
        figures("step", run_post("step", tmp_path))


@pytest.mark.parametrize("gain, fails", [(0.89, True), (0.91, False), (1.09, False), (1.11, True)])
def test_step_output_off_input_step(tmp_path, gain, fails):
    print(f"an output that steps {gain:g} times the input")
    write_step(tmp_path, gain=gain)
    if fails:
        assert_fails("step", tmp_path, naming="so the buffer does not follow its input")
    else:
        assert figures("step", run_post("step", tmp_path))["slew_rise_vus"] == pytest.approx(5, rel=1e-6)


@pytest.mark.parametrize("what, change, fails", [("hold", 1.01e-9, True), ("hold", 0.99e-9, False),
                                                ("input", 1.01e-6, True), ("input", 0.99e-6, False)])
def test_step_tolerances(tmp_path, what, change, fails):
    rows = step_rows()
    if what == "hold":
        print(f"one row's hold off by {change:g} of itself")
        time, value, output, hold = rows[40]
        rows[40] = (time, value, output, hold * (1 + change))
    else:
        print(f"the input ending {change * 1e6:g} uV over its low level")
        time, value, output, hold = rows[-1]
        rows[-1] = (time, value + change, output, hold)
    path = write_step(tmp_path, rows)
    # Write the changed rows with more digits than wrdata's, so that the change survives
    lines = path.read_text().splitlines()
    index = 41 if what == "hold" else len(lines) - 1
    lines[index] = "".join(f" {value:.15e} " for value in rows[index - 1])
    path.write_text("\n".join(lines) + "\n")
    if fails:
        assert_fails("step", tmp_path, naming="differs from" if what == "hold" else "not at its low level")
    else:
        figures("step", run_post("step", tmp_path))


def test_step_missing_file_fails(tmp_path):
    print("reading a run folder without step.txt")
    assert_fails("step", tmp_path, naming="cannot read")


@pytest.mark.parametrize("damage", ["empty", "cut mid-number", "garbled", "short line", "header", "nan", "inf",
                                    "time going back", "cut in time", "hold differs", "input stays up",
                                    "input steps down", "header only"])
def test_step_damaged_file_fails(tmp_path, damage):
    print(f"damaging step.txt: {damage}")
    path = write_step(tmp_path)
    text = path.read_text()
    lines = text.splitlines()
    namings = {"empty": "is empty", "cut mid-number": "ends mid-line", "garbled": "not a number",
               "short line": "expected 4 numbers", "header": "expected columns", "nan": "not a finite number",
               "inf": "not a finite number", "time going back": "comes before", "cut in time": "before three holds",
               "hold differs": "differs from", "input stays up": "not at its low level",
               "input steps down": "does not step up", "header only": "too few for a step"}
    if damage == "empty":
        lines = []
    elif damage == "garbled":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "short line":
        lines[40] = lines[40][:40]
    elif damage == "header":
        lines[0] = lines[0].replace("output", "out")
    elif damage in ("nan", "inf"):
        fields = lines[40].split()
        fields[2] = damage
        lines[40] = " ".join(fields)
    elif damage == "time going back":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "cut in time":
        lines = lines[:len(lines) * 9 // 10]
    elif damage == "hold differs":
        fields = lines[40].split()
        fields[3] = f"{HOLD * (1 + 2e-9):.10e}"
        lines[40] = " ".join(fields)
    elif damage == "input stays up":
        fields = lines[-1].split()
        fields[1] = f"{0.63 + 2e-6:.10e}"
        lines[-1] = " ".join(fields)
    elif damage == "input steps down":
        rows = [(time, 1.8 - value, output, hold) for time, value, output, hold in step_rows()]
        lines = write_step(tmp_path, rows).read_text().splitlines()
    elif damage == "header only":
        lines = lines[:2]
    if damage == "cut mid-number":
        path.write_text(text[:-8])
    elif damage == "empty":
        path.write_text("")
    else:
        path.write_text("\n".join(lines) + "\n")
    assert_fails("step", tmp_path, naming=namings[damage])


# swing post script on written files

# Gain plateau and slope of the written curves
PLATEAU = (0.3, 1.4)
SLOPE_DB_V = 100.0
PEAK_DB = 80.0


def swing_rows(vdd=1.8, step=0.01, drop=DROP_DB, low_depth=None, high_depth=None, first=0.0):
    """Rows of a swing.txt with the output on its set level and a gain that is flat on PLATEAU and falls
    SLOPE_DB_V dB per volt outside it, at most low_depth and high_depth dB on each side."""
    count = round((vdd - first) / step)
    rows = []
    for index in range(count + 1):
        level = first + index * step
        below = SLOPE_DB_V * max(0.0, PLATEAU[0] - level)
        above = SLOPE_DB_V * max(0.0, level - PLATEAU[1])
        if low_depth is not None:
            below = min(below, low_depth)
        if high_depth is not None:
            above = min(above, high_depth)
        rows.append((level, level, PEAK_DB - below - above, vdd, drop))
    return rows


def write_swing(folder, rows=None, **shape):
    rows = swing_rows(**shape) if rows is None else rows
    lines = ["".join(f" {name:<16}" for name in swing_post.COLUMNS)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    path = Path(folder) / swing_post.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_swing_written_curve(tmp_path):
    # The gain falls 6 dB at 60 mV outside the plateau, at 0.24 V and at 1.46 V
    print("a plateau from 0.3 V to 1.4 V and 100 dB/V outside it")
    write_swing(tmp_path)
    found = figures("swing", run_post("swing", tmp_path))
    assert found == pytest.approx({"swing_low_mv": 240, "swing_high_mv": 340, "headroom_mv": 340}, abs=1e-4)
    print("the same with a drop of 3 dB, 30 mV outside the plateau")
    write_swing(tmp_path, drop=3)
    found = figures("swing", run_post("swing", tmp_path))
    assert found == pytest.approx({"swing_low_mv": 270, "swing_high_mv": 370, "headroom_mv": 370}, abs=1e-4)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("depth, fails", [(5.99, True), (6.01, False)])
def test_swing_gain_short_of_drop(tmp_path, side, depth, fails):
    print(f"a gain that falls at most {depth} dB on the {side} side")
    write_swing(tmp_path, **{f"{side}_depth": depth})
    if fails:
        result = assert_fails("swing", tmp_path, naming=f"never falls 6 dB under its peak of 80 dB on the {side} side")
        other = "high" if side == "low" else "low"
        assert f"the {other} side alone reads" in result.stderr
    else:
        found = figures("swing", run_post("swing", tmp_path))
        assert found["swing_low_mv" if side == "low" else "swing_high_mv"] == pytest.approx(
            240 if side == "low" else 340, abs=1e-4)


def test_swing_edge_from_peak_outward(tmp_path):
    print("a gain that dips 7 dB at 0.5 V on its plateau and recovers there")
    rows = [(level, output, gain - (7.0 if abs(level - 0.5) < 0.015 else 0.0), vdd, drop)
            for level, output, gain, vdd, drop in swing_rows()]
    write_swing(tmp_path, rows)
    # The walk upward from the peak at 0.3 V meets the dip first, where 74 dB lies between 80 dB at 0.48 V
    # and 73 dB at 0.49 V, and never reaches the plateau's end at 1.4 V
    found = figures("swing", run_post("swing", tmp_path))
    assert found["swing_low_mv"] == pytest.approx(240, abs=1e-4)
    assert found["swing_high_mv"] == pytest.approx(1e3 * (1.8 - (0.48 + 6 / 7 * 0.01)), abs=1e-4)


@pytest.mark.parametrize("what, change, fails", [("step", 1.01e-6, True), ("step", 0.99e-6, False),
                                                ("vdd", 1.01e-9, True), ("vdd", 0.99e-9, False),
                                                ("drop", 1.01e-9, True), ("drop", 0.99e-9, False)])
def test_swing_tolerances(tmp_path, what, change, fails):
    print(f"one row's {what} off by {change:g}")
    # Use steps of 9 mV, so that a level moved by 1 uV leaves both its steps under 10 mV
    rows = swing_rows(step=0.009)
    level, output, gain, vdd, drop = rows[40]
    if what == "step":
        rows[40] = (level - change, output, gain, vdd, drop)
    elif what == "vdd":
        rows[40] = (level, output, gain, vdd + change, drop)
    else:
        rows[40] = (level, output, gain, vdd, drop + change)
    path = write_swing(tmp_path, rows)
    # Write the changed row with more digits than wrdata's, so that the change survives
    lines = path.read_text().splitlines()
    lines[41] = "".join(f" {value:.15e} " for value in rows[40])
    path.write_text("\n".join(lines) + "\n")
    if fails:
        assert_fails("swing", tmp_path, naming={"step": "differs from the first step", "vdd": "vdd",
                                                 "drop": "drop"}[what])
    else:
        figures("swing", run_post("swing", tmp_path))


def test_swing_missing_file_fails(tmp_path):
    print("reading a run folder without swing.txt")
    assert_fails("swing", tmp_path, naming="cannot read")


@pytest.mark.parametrize("damage, naming", [
    ("empty", "is empty"), ("cut mid-number", "ends mid-line"), ("garbled", "not a number"),
    ("short line", "expected 5 numbers"), ("header", "expected columns"), ("nan", "not a finite number"),
    ("inf", "not a finite number"), ("step over 10 mV", "exceeds 0.01 V"), ("uneven step", "differs from the first"),
    ("first level", "first level"), ("last level", "last level"), ("vdd differs", "vdd"),
    ("drop differs", "drop"), ("no drop", "is not a positive drop"), ("header only", "too few rows")])
def test_swing_damaged_file_fails(tmp_path, damage, naming):
    print(f"damaging swing.txt: {damage}")
    path = write_swing(tmp_path)
    text = path.read_text()
    lines = text.splitlines()

    def change(index, column, value):
        fields = lines[index].split()
        fields[column] = value
        lines[index] = " ".join(fields)

    if damage == "garbled":
        lines[40] = lines[40].replace("e-", "x-", 1).replace("e+", "x+", 1)
    elif damage == "short line":
        lines[40] = lines[40][:40]
    elif damage == "header":
        lines[0] = lines[0].replace("gain_db", "gain")
    elif damage in ("nan", "inf"):
        change(40, 2, damage)
    elif damage == "step over 10 mV":
        # 180 steps of 10.01 mV reach a supply of 1.8018 V
        lines = write_swing(tmp_path, vdd=180 * 0.01001, step=0.01001).read_text().splitlines()
    elif damage == "uneven step":
        change(40, 0, f"{0.39 - 2e-6:.10e}")
    elif damage == "first level":
        lines = write_swing(tmp_path, first=0.01).read_text().splitlines()
    elif damage == "last level":
        lines = lines[:-1]
    elif damage == "vdd differs":
        change(40, 3, f"{1.8 + 2e-9:.10e}")
    elif damage == "drop differs":
        change(40, 4, f"{6 + 2e-9:.10e}")
    elif damage == "no drop":
        lines = write_swing(tmp_path, drop=0).read_text().splitlines()
    elif damage == "header only":
        lines = lines[:3]
    if damage == "cut mid-number":
        path.write_text(text[:-8])
    elif damage == "empty":
        path.write_text("")
    else:
        path.write_text("\n".join(lines) + "\n")
    assert_fails("swing", tmp_path, naming=naming)
