"""Loop-gain bench tests"""

import cmath
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wingspan import kits, prove, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {"tian": ROOT / "benches" / "buffer_loop.spice", "lc": ROOT / "benches" / "buffer_loop_lc.spice"}
LOOP_FILES = {"tian": "loop.txt", "lc": "loop_lc.txt"}
IDEAL = ROOT / "tests" / "cases" / "miller_ideal.spice"
NAMES = ("gain_db", "ugf_mhz", "pm_deg", "iq_ua")
FIGURE = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
PARAMETERS = {"vdd": 1.8, "cm": 0.5, "cl": 2e-12, "ibias": 5e-6}
LOWEST_HZ = 0.1
HIGHEST_HZ = 10e9

# Element values of tests/cases/miller_ideal.spice
CELL = {"G1": 76e-6, "R1": 1e6, "C1": 21e-12, "CIN": 20e-15, "G2": 4e-3, "R2": 5e3, "RSUPPLY": 18e3, "RBIAS": 10e3}

# A buffer whose loop gain stays above 1 up to 10 GHz, its second pole missing
FLAT = """* Flat loop
.subckt miller INP INN OUT VDD VSS IBIAS
G1 VSS OUT INP INN 1
R1 OUT VSS 1k
CIN INN VSS 20f
RSUPPLY VDD VSS 18k
RBIAS IBIAS VSS 10k
.ends miller
"""

GARBLED = """* Garbled cell
.subckt miller INP INN OUT VDD VSS IBIAS
G1 N1 VSS INP INN
R1 N1 VSS
G2 OUT VSS N1
.ends miller
"""

MISNAMED = IDEAL.read_text().replace("miller", "miler")

SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[kmunpf]?)", text.lower())
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def loop_gain(frequency, bench):
    """T of the ideal cell in the bench's loop, by hand."""
    # The Tian probe keeps the load of CIN on OUT and the LC break removes it
    load = PARAMETERS["cl"] + (CELL["CIN"] if bench == "tian" else 0.0)
    gain = CELL["G1"] * CELL["R1"] * CELL["G2"] * CELL["R2"]
    first = 1 / (2 * math.pi * CELL["R1"] * CELL["C1"])
    second = 1 / (2 * math.pi * CELL["R2"] * load)
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def hand_figures(bench):
    # Bisect |T| = 1 in log frequency
    low, high = 1.0, HIGHEST_HZ
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, bench)) > 1 else (low, middle)
    return {
        "gain_db": 20 * math.log10(abs(loop_gain(LOWEST_HZ, bench))),
        "ugf_mhz": low / 1e6,
        "pm_deg": 180 + math.degrees(cmath.phase(loop_gain(low, bench))),
        "iq_ua": 1e6 * (PARAMETERS["vdd"] / CELL["RSUPPLY"] + PARAMETERS["ibias"]),
    }


def loop_kit():
    """The sky130 kit with the project root on sourcepath, where the bench finds benches/tian_probe.spice."""
    kit = kits.kit("sky130")
    return dataclasses.replace(kit, init=(*kit.init, f"setcs sourcepath = ( $sourcepath '{ROOT}' )"))


def run_bench(folder, bench, cell, text=None):
    """Run a bench on a cell file as the caller does, and return the run and its printed figures."""
    kit = loop_kit()
    values = " ".join(f"{name}={value:g}" for name, value in PARAMETERS.items())
    body = BENCHES[bench].read_text() if text is None else text
    deck = [f"* {bench} loop bench on {Path(cell).name}", f".temp {kit.corner('tt').temp:g}", f".param {values}",
            f".include {cell}", *prove.wrapper("miller"), body, ".end"]
    print(f"running {BENCHES[bench].name} on {Path(cell).name} in {folder}")
    done = spice.run(kit, folder, bench, "\n".join(deck) + "\n")
    figures = {}
    for name, value in FIGURE.findall(done.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    print(f"ngspice exited with {done.returncode} after {done.seconds:.1f} s and printed {figures}")
    return done, figures


def read_loop(path):
    """Frequency, dB and degrees of a loop file."""
    lines = Path(path).read_text().splitlines()
    assert lines[0].split() == ["frequency", "loop_db", "loop_deg"]
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return rows[:, 0], rows[:, 1], rows[:, 2]


def at(loop, target):
    """Interpolate the loop file's dB and degrees at one frequency, in log frequency."""
    scale, decibels, degrees = loop
    return np.interp(math.log(target), np.log(scale), decibels), np.interp(math.log(target), np.log(scale), degrees)


def test_hand_values_match_cell():
    print(f"reading the element values of {IDEAL.name}")
    found = {}
    for line in IDEAL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() in CELL:
            found[fields[0].upper()] = spice_number(fields[-1])
    assert found == pytest.approx(CELL, rel=1e-12)


def test_hand_calculation():
    print("checking the hand figures against the targets of a real design")
    figures = hand_figures("tian")
    print(f"hand figures {figures}")
    assert 60 <= figures["gain_db"] <= 70
    assert 8 <= figures["ugf_mhz"] <= 12
    assert 55 <= figures["pm_deg"] <= 65
    # Check the phase margin by the closed form of two real poles
    first = 1 / (2 * math.pi * CELL["R1"] * CELL["C1"])
    second = 1 / (2 * math.pi * CELL["R2"] * (PARAMETERS["cl"] + CELL["CIN"]))
    ugf = figures["ugf_mhz"] * 1e6
    closed = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    assert figures["pm_deg"] == pytest.approx(closed, abs=1e-9)


@pytest.mark.parametrize("bench", ["tian", "lc"])
def test_figures_match_hand(tmp_path, bench):
    done, figures = run_bench(tmp_path / bench, bench, IDEAL)
    assert done.returncode == 0, spice.tail(done.log)
    expected = hand_figures(bench)
    print(f"hand figures {expected}")
    assert set(figures) == set(NAMES)
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.3)
    assert figures["iq_ua"] == pytest.approx(expected["iq_ua"], rel=0.005)


@pytest.mark.parametrize("bench", ["tian", "lc"])
def test_loop_file(tmp_path, bench):
    done, figures = run_bench(tmp_path / bench, bench, IDEAL)
    assert done.returncode == 0, spice.tail(done.log)
    path = tmp_path / bench / LOOP_FILES[bench]
    print(f"reading {path}")
    scale, decibels, degrees = loop = read_loop(path)
    assert scale[0] == pytest.approx(LOWEST_HZ, rel=1e-9)
    assert scale[-1] == pytest.approx(HIGHEST_HZ, rel=1e-9)
    assert len(scale) - 1 >= 50 * math.log10(HIGHEST_HZ / LOWEST_HZ)
    assert decibels[0] == pytest.approx(figures["gain_db"], abs=1e-4)
    assert abs(degrees[0]) < 1
    decibels_at, degrees_at = at(loop, figures["ugf_mhz"] * 1e6)
    assert decibels_at == pytest.approx(0, abs=0.01)
    assert 180 + degrees_at == pytest.approx(figures["pm_deg"], abs=0.01)
    print("checking the file against the hand calculation at every point")
    expected = np.array([loop_gain(frequency, bench) for frequency in scale])
    assert decibels == pytest.approx(20 * np.log10(np.abs(expected)), abs=0.01)
    assert degrees == pytest.approx(np.degrees(np.unwrap(np.angle(expected))), abs=0.1)


def test_benches_agree(tmp_path):
    loops = {}
    ugf = None
    for bench in BENCHES:
        done, figures = run_bench(tmp_path / bench, bench, IDEAL)
        assert done.returncode == 0, spice.tail(done.log)
        loops[bench] = read_loop(tmp_path / bench / LOOP_FILES[bench])
        ugf = ugf or figures["ugf_mhz"] * 1e6
    for frequency in (ugf, ugf / 10):
        tian = at(loops["tian"], frequency)
        lc = at(loops["lc"], frequency)
        print(f"at {frequency / 1e6:.4f} MHz the Tian probe reads {tian[0]:.3f} dB {tian[1]:.2f} deg "
              f"and the LC break {lc[0]:.3f} dB {lc[1]:.2f} deg")
        assert tian[0] == pytest.approx(lc[0], abs=0.5)
        assert tian[1] == pytest.approx(lc[1], abs=1.0)


def test_probe_either_way_round(tmp_path):
    print("turning the probe round, INJECT on OUT")
    text = BENCHES["tian"].read_text()
    assert text.count("XTIAN inn out tian_probe") == 1
    turned = text.replace("XTIAN inn out tian_probe", "XTIAN out inn tian_probe")
    turned = turned.replace("{$tian_voltage}.v(inn)", "{$tian_voltage}.v(out)").replace(", v(inn))", ", v(out))")
    done, figures = run_bench(tmp_path / "turned", "tian", IDEAL, turned)
    assert done.returncode == 0, spice.tail(done.log)
    expected = hand_figures("tian")
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.3)


@pytest.mark.parametrize("bench", ["tian", "lc"])
@pytest.mark.parametrize("damage", ["missing", "garbled", "misnamed"])
def test_broken_cell_fails(tmp_path, bench, damage):
    print(f"giving the {bench} bench a {damage} cell")
    cell = tmp_path / f"{damage}.spice"
    if damage == "garbled":
        cell.write_text(GARBLED)
    elif damage == "misnamed":
        cell.write_text(MISNAMED)
    done, figures = run_bench(tmp_path / bench, bench, cell)
    print(spice.tail(done.log, 6))
    assert not figures
    assert done.returncode != 0 or "error" in done.log.lower()


@pytest.mark.parametrize("bench", ["tian", "lc"])
def test_no_crossing_prints_no_ugf(tmp_path, bench):
    cell = tmp_path / "flat.spice"
    cell.write_text(FLAT)
    done, figures = run_bench(tmp_path / bench, bench, cell)
    assert done.returncode == 0, spice.tail(done.log)
    decibels = read_loop(tmp_path / bench / LOOP_FILES[bench])[1]
    print(f"the loop gain falls to {decibels.min():.2f} dB at 10 GHz")
    assert decibels.min() > 0
    assert set(figures) == {"gain_db", "iq_ua"}
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.05)
