"""Model bins and lookup between grid L"""

import dataclasses

import numpy as np
import pytest

from wingspan import ROOT, bins, kits
from wingspan.gmid import LookupRangeError, Table, TableError, check

CASE = ROOT / "tests/cases/bins"
# Bins of the made-up table, in um: a step at 1 um, as SKY130's bins have
EDGES = [[0.5, 1.0], [1.0, 2.0], [2.0, None]]
LENGTHS = [0.5, 0.6, 0.75, 0.9999, 1.0, 1.2, 1.5, 1.9998, 2.0]
STEP = 1.3
GRIDS = {"l_um": LENGTHS, "vsb": [0.0, 0.2, 0.4, 0.6], "vds": [0.1 * step for step in range(1, 13)],
         "vgs": [0.05 * step for step in range(1, 25)]}


def current(length, vsb, vds, vgs):
    """A smooth made-up drain current in A, a third higher in the bin from 1 um."""
    scale = np.where(length >= 1.0, STEP, 1.0)
    return scale * 1e-5 / length ** 0.8 * np.exp(2 * vgs - 0.3 * vsb) * (1 + 0.05 * vds / length)


def made_up(edges=EDGES):
    axes = np.meshgrid(*(np.array(GRIDS[key]) for key in ("l_um", "vsb", "vds", "vgs")), indexing="ij")
    values = current(*axes)
    arrays = {name: np.full(values.shape, 1e-15) for name in ("gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg",
                                                              "csd", "css", "vth", "vdsat")}
    arrays.update(id=values, gm=2 * values, gds=0.05 * values / axes[0])
    header = {"kit": "made-up", "corner": "tt", "device": "stepped", "w_um": 5.0, "least_l_um": 0.5, "temp": 27,
              "grids": GRIDS, "l_bins": edges}
    return Table(header, arrays, source="made-up stepped table")


def test_reader_takes_the_bins_at_the_table_width():
    found = bins.read([CASE / "models_fet.spice"], "made_up_nfet", 5.0)
    print(f"bins of made_up_nfet at W 5 um: {found}")
    assert found == ((0.15, 0.5), (0.5, 2.0), (2.0, 20.2))


def test_reader_finds_the_kit_edges():
    kit = kits.SKY130
    found = kit.length_bins("nfet")
    print(f"sky130 nfet_01v8 bins at W 5 um: {found}")
    assert (0.15, 0.18) in found and (0.18, 0.25) in found and (4.0, 8.0) in found
    grid = kit.length_grid("nfet")
    # Give each bin its lower end and a point just under its upper end
    for low, high in found:
        if high <= 8.0:
            inside = [length for length in grid if low <= length < high]
            print(f"bin {low:g} to {high:g} um: {len(inside)} points, {inside[0]:g} to {inside[-1]:g}")
            assert inside[0] == low and high * 0.999 < inside[-1] < high


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("garbled", "no subcircuit made_up_nfet"),
    ("no limit", "lacks lmax"),
    ("gap", "uncovered or covered twice"),
    ("binary", "cannot read the model file"),
])
def test_reader_on_a_missing_or_garbled_file_fails(tmp_path, damage, message):
    text = (CASE / "models_fet.spice").read_text()
    (tmp_path / "models_fet_long.spice").write_text((CASE / "models_fet_long.spice").read_text())
    path = tmp_path / "models_fet.spice"
    if damage == "garbled":
        path.write_text(text.replace(".subckt", "*subckt"))
    elif damage == "no limit":
        path.write_text(text.replace("lmax = 5E-7", ""))
    elif damage == "gap":
        path.write_text(text.replace("lmin = 5E-7", "lmin = 6E-7"))
    elif damage == "binary":
        path.write_bytes(b"\xff\xfe\x00garbage" * 40)
    with pytest.raises(bins.BinError, match=message) as error:
        bins.read([path], "made_up_nfet", 5.0)
    print(error.value)


def test_kit_without_its_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = dataclasses.replace(kits.SKY130, name="nokit")
    with pytest.raises(kits.KitError, match="is missing") as error:
        kit.length_grid("nfet")
    print(error.value)


def test_bin_edge_lands_in_the_bin_above():
    table = made_up()
    at = dict(VDS=0.6, VSB=0.2, VGS=0.5)
    above = table.lookup("ID", L=1.0, **at)
    below = table.lookup("ID", L=0.9999, **at)
    print(f"ID at L = 1 um {above:.5g} A, at 0.9999 um {below:.5g} A, ratio {above / below:.4f}")
    assert above == pytest.approx(float(current(1.0, 0.2, 0.6, 0.5)), rel=1e-9)
    assert above / below == pytest.approx(STEP, rel=1e-3)


def test_no_interpolation_across_a_bin_edge():
    table = made_up()
    lengths = np.array([0.9, 0.9995, 1.0005, 1.1, 1.9999, 2.0])
    found = table.lookup("ID", L=lengths, VDS=0.6, VSB=0.2, VGS=0.5)
    expected = current(lengths, 0.2, 0.6, 0.5)
    for length, value, truth in zip(lengths, found, expected):
        print(f"L = {length:g} um: table {value:.5g} A, made-up {truth:.5g} A, {100 * (value / truth - 1):+.4f}%")
    assert found == pytest.approx(expected, rel=1e-4)
    # Show what crossing would cost: one table without the bins mixes the two sides
    mixed = made_up(edges=None).lookup("ID", L=0.9995, VDS=0.6, VSB=0.2, VGS=0.5)
    print(f"without bins L = 0.9995 um reads {100 * (mixed / expected[1] - 1):+.2f}%")
    assert abs(mixed / expected[1] - 1) > 0.01


def test_between_grid_points_follow_a_smooth_curve():
    table = made_up()
    rng = np.random.default_rng(3)
    lengths = np.exp(rng.uniform(np.log(0.5), np.log(2.0), 200))
    found = table.lookup("ID", L=lengths, VDS=0.6, VSB=0.2, VGS=0.5)
    worst = np.max(abs(found / current(lengths, 0.2, 0.6, 0.5) - 1))
    print(f"worst error at 200 random L between grid points: {100 * worst:.4f}%")
    assert worst < 1e-3


def test_refused_range_raises_and_names_the_range():
    table = made_up()
    table.refused = [kits.Refusal("stepped", ("tt",), 1.2, 1.5, "made up for this test")]
    assert table.lookup("ID", L=[1.2, 1.5], VDS=0.6, VGS=0.5).min() > 0
    with pytest.raises(LookupRangeError, match=r"refused range 1.2 < L < 1.5 um, where made up for this test") as error:
        table.lookup("ID", L=[1.0, 1.3], VDS=0.6, VGS=0.5)
    print(error.value)


def test_kit_refusals_reach_the_table():
    for kit in kits.KITS.values():
        for entry in kit.refusals:
            print(f"{kit.name} {entry.device_key} {','.join(entry.corners)}: {entry.low:g} <= L < {entry.high:g} um, "
                  f"{entry.reason}")
            assert entry.low < entry.high and entry.reason
            assert entry.device_key in kit.devices and set(entry.corners) <= set(kit.table_corners())


def test_bins_that_miss_the_grid_fail():
    with pytest.raises(TableError, match="do not cover the L grid") as error:
        made_up(edges=[[0.5, 1.0], [2.0, None]])
    print(error.value)


def test_fixed_seed_gives_the_same_points():
    table = made_up()
    first = check.between_points(table)
    again = check.between_points(table)
    other = check.between_points(table, seed=check.SEED + 1)
    for point in first:
        print(f"{point['region']}: L {point['l_um']:g} um, VGS {point['vgs']:g}, VDS {point['vds']:g}, VSB {point['vsb']:g}")
    assert first == again
    assert first != other
    assert len(first) == check.BETWEEN_POINTS >= 10
    grids = table.grids
    for point in first:
        assert point["l_um"] not in LENGTHS and 0.5 < point["l_um"] < 2.0
        for axis, key in (("VGS", "vgs"), ("VDS", "vds"), ("VSB", "vsb")):
            assert grids[axis][0] <= point[key] <= grids[axis][-1]


def test_between_points_skip_a_refused_range():
    table = made_up()
    table.refused = [kits.Refusal("stepped", ("tt",), 0.5, 1.5, "made up for this test")]
    found = check.between_points(table, count=12)
    print(f"L of 12 points outside the refused range: {sorted(point['l_um'] for point in found)}")
    assert all(point["l_um"] > 1.5 for point in found)
