"""gm/ID tables of both kits at tt"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from wingspan import ROOT, kits
from wingspan.gmid import LookupRangeError, check, load, sweep

CASE = ROOT / "tests/cases/table_point"


@pytest.fixture(scope="session")
def tables():
    """The tt tables of both kits, built where their inputs changed and reused otherwise."""
    print("build or reuse the tt tables of both kits")
    results, _ = sweep.build(list(kits.KITS), corners=["tt"])
    return {(result["plan"].kit.name, result["plan"].device_key): result["path"] for result in results}


@pytest.mark.parametrize("kit_name", list(kits.KITS))
def test_tables_agree_with_single_operating_points(tables, kit_name, tmp_path):
    rows = check.check_corner(kits.kit(kit_name), "tt", folder=tmp_path / "check")
    listed = check.listed_misses()
    for row in rows:
        print(f"{row['device']} {row['region']} VGS={row['vgs']} VDS={row['vds']} VSB={row['vsb']} {row['quantity']}: "
              f"table {row['table']} op {row['op']} ({row['error_pct']}%)")
    unlisted = [row for row in rows if row["verdict"] != "pass" and check.miss_key(row) not in listed]
    kinds = [row["kind"] for row in rows]
    assert kinds.count("grid") == 3 * 3 * len(kits.kit(kit_name).devices)
    assert kinds.count(check.BETWEEN) == check.BETWEEN_POINTS * 3 * len(kits.kit(kit_name).devices)
    assert not unlisted, f"{len(unlisted)} values off by more than {check.LIMIT_PCT}% and not listed as a miss"


@pytest.mark.parametrize("kit_name", list(kits.KITS))
def test_weak_inversion_gm_id_by_hand(tables, kit_name):
    # Hand calculation: in weak inversion gm/ID = 1/(n UT), with n between 1.05 and 1.6 for a bulk device
    kit = kits.kit(kit_name)
    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    low, high = 1 / (1.6 * thermal), 1 / (1.05 * thermal)
    for key in kit.devices:
        table = load(kit.name, "tt", key)
        peak = table.peak_gm_id(1.0, kit.vdd / 2, 0.0)
        weak_vgs = table.lookup("VGS", L=1.0, VDS=kit.vdd / 2, GM_ID=0.9 * peak)
        threshold = table.lookup("VTH", L=1.0, VDS=kit.vdd / 2, VGS=weak_vgs)
        print(f"{table.header['device']}: peak gm/ID {peak:.2f} 1/V, so n = {1 / (peak * thermal):.3f}; "
              f"expected {low:.1f} to {high:.1f}; 90% of it at VGS {weak_vgs:.3f} V under VTH {threshold:.3f} V")
        assert low <= peak <= high
        assert weak_vgs < threshold
        # Check the sense: current rises with VGS and gm/ID falls above the peak
        current = table.lookup("ID", L=1.0, VDS=kit.vdd / 2, VGS=[weak_vgs, weak_vgs + 0.1])
        assert current[1] > current[0]
        assert table.lookup("GM_ID", L=1.0, VDS=kit.vdd / 2, VGS=weak_vgs + 0.3) < 0.9 * peak


@pytest.mark.parametrize("kit_name, key, lengths", [
    ("sky130", "nfet", (0.1703, 0.21, 0.2131, 0.388, 2.9)),
    ("sky130", "pfet", (0.1565, 0.388, 0.77)),
    ("sg13g2", "nfet", (0.15, 0.227, 0.6, 3.3)),
])
def test_lookup_between_grid_lengths_against_a_second_simulation(tables, kit_name, key, lengths, tmp_path):
    # Run a fresh .op at L values off the grid, including those of the first check
    kit = kits.kit(kit_name)
    table = load(kit.name, "tt", key)
    cases = [{"device_key": key, "w_um": table.width, "l_um": length, "vgs": vgs, "vds": kit.vdd / 2, "vsb": 0.1}
             for length in lengths for vgs in (0.45 * kit.vdd, 0.6 * kit.vdd)]
    assert not any(case["l_um"] in table.grids["L"] for case in cases)
    measured = check.simulate(kit, "tt", cases, tmp_path / "check")
    worst = 0.0
    for case, op in zip(cases, measured):
        for quantity in check.COMPARED:
            predicted = float(table.lookup(quantity, L=case["l_um"], VDS=case["vds"], VSB=case["vsb"], VGS=case["vgs"]))
            error = 100 * (predicted / op[quantity] - 1)
            worst = max(worst, abs(error))
            print(f"{table.header['device']} L {case['l_um']:g} VGS {case['vgs']:.3g} {quantity}: table {predicted:.5g} "
                  f"op {op[quantity]:.5g} ({error:+.3f}%)")
    assert worst <= check.LIMIT_PCT


def test_lookup_just_under_least_length_raises(tables):
    table = load("sky130", "tt", "pfet_lvt")
    assert table.lookup("GM_ID", L=0.35, VDS=0.9, VGS=0.7) > 0
    with pytest.raises(LookupRangeError, match="L = 0.349 um is below its least L of 0.35 um") as error:
        table.lookup("GM_ID", L=0.349, VDS=0.9, VGS=0.7)
    print(error.value)


@pytest.mark.parametrize("kit_name", list(kits.KITS))
def test_each_table_holds_its_device_vsb_grid(tables, kit_name):
    kit = kits.kit(kit_name)
    for key in kit.devices:
        table = load(kit.name, "tt", key)
        edge = float(table.grids["VSB"][-1])
        print(f"{table.header['device']}: VSB {table.header['grids']['vsb']}")
        assert tuple(table.header["grids"]["vsb"]) == kit.vsb_grid(key)
        # Answer 1 mV inside the edge and refuse 1 mV past it
        assert table.lookup("ID", L=1.0, VDS=kit.vdd / 2, VSB=round(edge - 0.001, 3), VGS=0.8 * kit.vdd) > 0
        with pytest.raises(LookupRangeError, match=rf"VSB = {round(edge + 0.001, 3)} is outside") as error:
            table.lookup("ID", L=1.0, VDS=kit.vdd / 2, VSB=round(edge + 0.001, 3), VGS=0.8 * kit.vdd)
        print(error.value)


def test_unknown_kit_and_missing_table_name_what_exists(tmp_path):
    with pytest.raises(kits.KitError, match="no kit 'nokit'; the kits are sky130, sg13g2"):
        load("nokit", "tt", "nfet")
    with pytest.raises(kits.KitError, match="has no device 'nfet_hvt'"):
        load("sky130", "tt", "nfet_hvt")
    with pytest.raises(Exception, match="build it with `wingspan tables --kit sky130 --corner ff_hot`"):
        load("sky130", "ff_hot", "nfet", root=tmp_path)


def test_sg13g2_point_with_sky130_exported(tables, monkeypatch, tmp_path):
    # Export the other kit's name, as this machine does (design review, finding R7)
    monkeypatch.setenv("PDK", "sky130A")
    kit = kits.SG13G2
    rows = check.check_corner(kit, "tt", ["nfet"], folder=tmp_path / "check", environment=kit.run_environment(), between=0)
    for row in rows:
        print(f"{row['device']} {row['region']} {row['quantity']}: table {row['table']} op {row['op']} ({row['error_pct']}%)")
    assert all(row["verdict"] == "pass" for row in rows)


def test_table_point_against_signoff_schematic_run(tables, tmp_path):
    # Simulate one point through signoff, whose model set the table must share (design review, finding R12)
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    project = tmp_path / "project"
    shutil.copytree(CASE, project)
    print(f"signoff sim signoff/table_point.toml point --schematic in {project}")
    done = subprocess.run(["signoff", "sim", "signoff/table_point.toml", "point", "--schematic"], cwd=project,
                          capture_output=True, text=True, timeout=600)
    print(done.stdout[-2000:], done.stderr[-2000:])
    assert done.returncode == 0
    printed = dict(re.findall(r"(id_ua|gm_us|gds_us)=([-\d.eE+]+)", done.stdout))
    assert set(printed) == {"id_ua", "gm_us", "gds_us"}, "signoff printed no figures"
    bench = (CASE / "benches/point.spice").read_text()
    bias = {name: float(value) for name, value in re.findall(r"^V([DGB]) \w+ 0 (\S+)", bench, re.M)}
    table = load("sky130", "tt", "nfet")
    at = dict(L=1.0, VDS=bias["D"], VSB=-bias["B"], VGS=bias["G"])
    for figure, quantity, scale in (("id_ua", "ID", 1e6), ("gm_us", "GM", 1e6), ("gds_us", "GDS", 1e6)):
        predicted = table.lookup(quantity, **at) * scale
        simulated = float(printed[figure])
        print(f"{quantity}: table {predicted:.5g}, signoff {simulated:.5g}, {100 * (predicted / simulated - 1):+.3f}%")
        assert predicted == pytest.approx(simulated, rel=0.01)


def test_plot_is_written(tables, tmp_path):
    from wingspan.gmid import plot

    path = plot.plot("sky130", "tt", "nfet", out=tmp_path)
    print(f"wrote {path}, {path.stat().st_size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lookup_is_vectorised(tables):
    table = load("sky130", "tt", "nfet")
    length = np.linspace(0.15, 8, 2000)
    found = table.lookup("GM_GDS", L=length, VDS=0.9, VSB=0.2, VGS=0.8)
    print(f"gm/gds at 2000 L: {found[0]:.1f} at 0.15 um to {found[-1]:.1f} at 8 um")
    assert found.shape == (2000,) and np.all(np.isfinite(found))
    assert found[-1] > 10 * found[0]
