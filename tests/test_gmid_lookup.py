"""gm/ID lookup on a made-up table"""

import json

import numpy as np
import pytest

from wingspan import kits
from wingspan.gmid import LookupRangeError, Table, TableError
from wingspan.gmid import check, sweep, table as table_module

SLOPE = 1.3
TEMP = 27
THERMAL = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19
GRIDS = {"l_um": [0.5, 1.0, 2.0], "vsb": [0.0, 0.2, 0.4, 0.6, 0.8], "vds": [0.1 * step for step in range(1, 13)],
         "vgs": [0.025 * step for step in range(49)]}


def ekv(length, vsb, vds, vgs):
    """Drain current and gm of a long-channel EKV device, in A and A/V."""
    threshold = 0.45 + 0.3 * (np.sqrt(0.7 + vsb) - np.sqrt(0.7))
    x = (vgs - threshold) / (2 * SLOPE * THERMAL)
    beta = 200e-6 * 5 / length
    soft = np.logaddexp(0, x)
    sigmoid = 1 / (1 + np.exp(-x))
    saturation = (1 + 0.05 * vds / length) * (1 - np.exp(-vds / THERMAL))
    current = 2 * SLOPE * beta * THERMAL**2 * soft**2 * saturation
    gm = 2 * beta * THERMAL * soft * sigmoid * saturation
    return current, gm, threshold


def made_up(grids=GRIDS):
    axes = np.meshgrid(*(np.array(grids[key]) for key in ("l_um", "vsb", "vds", "vgs")), indexing="ij")
    current, gm, threshold = ekv(*axes)
    arrays = {name: np.full(current.shape, 1e-15) for name in table_module.QUANTITIES}
    arrays.update(id=current, gm=gm, gds=current * 0.05 / axes[0], vth=threshold, vdsat=np.full(current.shape, 0.1))
    header = {"kit": "made-up", "corner": "tt", "device": "ekv", "w_um": 5.0, "least_l_um": 0.5, "temp": TEMP,
              "grids": grids}
    return header, arrays


@pytest.fixture(scope="module")
def table():
    header, arrays = made_up()
    return Table(header, arrays, source="made-up EKV table")


def test_grid_points_return_the_stored_values(table):
    header, arrays = made_up()
    print("compare lookups at grid points with the stored arrays, every axis in its own place")
    for index in [(0, 0, 0, 20), (1, 2, 5, 30), (2, 4, 11, 48), (0, 3, 7, 10)]:
        length, vsb, vds, vgs = (GRIDS[key][position] for key, position in zip(("l_um", "vsb", "vds", "vgs"), index))
        found = table.lookup("ID", L=length, VDS=vds, VSB=vsb, VGS=vgs)
        assert found == pytest.approx(arrays["id"][index], rel=1e-9)


def test_between_grid_points_within_a_tenth_of_a_percent(table):
    rng = np.random.default_rng(7)
    count = 200
    length = rng.choice(GRIDS["l_um"], count)
    vsb = rng.uniform(0.05, 0.75, count)
    vds = rng.uniform(0.25, 1.15, count)
    vgs = rng.uniform(0.3, 1.1, count)
    current, gm, _ = ekv(length, vsb, vds, vgs)
    found_id = table.lookup("ID", L=length, VDS=vds, VSB=vsb, VGS=vgs)
    found_gm = table.lookup("GM", L=length, VDS=vds, VSB=vsb, VGS=vgs)
    worst = max(np.max(abs(found_id / current - 1)), np.max(abs(found_gm / gm - 1)))
    print(f"worst error of id and gm at {count} points between grid points: {100 * worst:.4f}%")
    assert worst < 1e-3


def test_gm_id_lookup_inverts_the_vgs_lookup(table):
    targets = np.array([5.0, 10.0, 20.0, 25.0])
    vgs = table.lookup("VGS", L=1.0, VDS=0.6, VSB=0.1, GM_ID=targets)
    back = table.lookup("GM_ID", L=1.0, VDS=0.6, VSB=0.1, VGS=vgs)
    print(f"VGS at gm/ID {targets.tolist()}: {np.round(vgs, 4).tolist()}")
    assert back == pytest.approx(targets, rel=1e-6)
    assert np.all(np.diff(vgs) < 0), "a higher gm/ID must sit at a lower VGS"


def test_weak_inversion_peak_is_one_over_n_ut(table):
    expected = 1 / (SLOPE * THERMAL)
    peak = table.peak_gm_id(1.0, 0.6, 0.0)
    print(f"peak gm/ID {peak:.2f} against 1/(n UT) = {expected:.2f}")
    assert peak == pytest.approx(expected, rel=0.01)


def test_leakage_spike_above_one_over_ut_is_left_out():
    header, arrays = made_up()
    # Fake a leakage artefact: gm at the first VGS far above what 1/UT allows
    arrays["gm"][:, :, :, 1] = arrays["id"][:, :, :, 1] * 3 / THERMAL
    table = Table(header, arrays, source="made-up table with a spike")
    peak = table.peak_gm_id(1.0, 0.6, 0.0)
    print(f"peak gm/ID with a spike of 3/UT at VGS = 25 mV: {peak:.2f}")
    assert peak < 1 / THERMAL
    vgs = table.lookup("VGS", L=1.0, VDS=0.6, GM_ID=15)
    assert vgs > 0.3


def test_ratios_and_derived_figures(table):
    at = dict(L=1.0, VDS=0.6, VSB=0.0, VGS=0.7)
    assert table.lookup("ID_W", **at) == pytest.approx(table.lookup("ID", **at) / 5.0)
    assert table.lookup("GM_GDS", **at) == pytest.approx(table.lookup("GM", **at) / table.lookup("GDS", **at))
    assert table.lookup("FT", **at) == pytest.approx(table.lookup("GM", **at) / (2 * np.pi * table.lookup("CGG", **at)))
    shape = table.lookup("GM_ID", L=[[0.5], [1.0]], VDS=0.6, VGS=[0.5, 0.6, 0.7]).shape
    print(f"broadcast shape {shape}")
    assert shape == (2, 3)


@pytest.mark.parametrize("where, message", [
    (dict(L=1.0, VDS=1.3, VGS=0.5), r"VDS = 1.3 is outside the table's grid of 0.1 to 1.2"),
    (dict(L=1.0, VDS=0.6, VGS=1.21), r"VGS = 1.21 is outside the table's grid of 0 to 1.2"),
    (dict(L=1.0, VDS=0.6, VSB=-0.01, VGS=0.5), r"VSB = -0.01 is outside the table's grid of 0 to 0.8"),
    (dict(L=2.5, VDS=0.6, VGS=0.5), r"L = 2.5 is outside the table's grid of 0.5 to 2"),
    (dict(L=0.49, VDS=0.6, VGS=0.5), r"L = 0.49 um is below its least L of 0.5 um"),
    (dict(L=1.0, VDS=0.6, GM_ID=60), r"GM_ID = 60 is outside the reach of"),
    (dict(L=1.0, VDS=0.6, GM_ID=-3), r"GM_ID must be positive"),
])
def test_outside_the_grid_names_the_range(table, where, message):
    with pytest.raises(LookupRangeError, match=message) as error:
        table.lookup("GM_ID" if "VGS" in where else "VGS", **where)
    print(error.value)


@pytest.mark.parametrize("expression", ["GM_FOO", "ID_W_L", "gm/id", ""])
def test_unknown_expression_fails(table, expression):
    with pytest.raises(TableError) as error:
        table.lookup(expression, L=1.0, VDS=0.6, VGS=0.5)
    print(error.value)


def test_vgs_and_gm_id_together_fail(table):
    with pytest.raises(TableError, match="either VGS or GM_ID"):
        table.lookup("ID", L=1.0, VDS=0.6, VGS=0.5, GM_ID=10)


@pytest.mark.parametrize("damage, message", [
    (lambda header, arrays: arrays.pop("gds"), "quantity gds is missing"),
    (lambda header, arrays: arrays.update(gm=arrays["gm"][:, :, :, :-1]), "gm has shape"),
    (lambda header, arrays: arrays["cgg"].__setitem__((0, 0, 0, 0), np.nan), "cgg holds values that are not finite"),
    (lambda header, arrays: header["grids"].__setitem__("vgs", GRIDS["vgs"][::-1]), "grid VGS is not a rising list"),
    (lambda header, arrays: header.pop("w_um"), "header lacks"),
    (lambda header, arrays: arrays["id"].__setitem__((0, 0, 0, 0), -1.0), "id is not positive everywhere"),
])
def test_damaged_table_fails(damage, message):
    header, arrays = made_up()
    header = json.loads(json.dumps(header))
    damage(header, arrays)
    with pytest.raises(TableError, match=message) as error:
        Table(header, arrays, source="damaged")
    print(error.value)


def test_garbled_and_cut_files_fail(tmp_path, table):
    header, arrays = made_up()
    whole = tmp_path / "whole.npz"
    np.savez_compressed(whole, header=np.array(json.dumps(header)), **arrays)
    assert Table.load(whole).lookup("ID", L=1.0, VDS=0.6, VGS=0.7) > 0
    cut = tmp_path / "cut.npz"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not a table\n" * 50)
    headless = tmp_path / "headless.npz"
    np.savez_compressed(headless, **arrays)
    for path in (cut, garbled, headless, tmp_path / "missing.npz"):
        with pytest.raises(TableError) as error:
            Table.load(path)
        print(error.value)


@pytest.mark.parametrize("table_value, op_value, verdict", [
    (1.00999, 1.0, "pass"), (1.01001, 1.0, "fail"), (0.99001, 1.0, "pass"), (0.98999, 1.0, "fail"),
    (float("nan"), 1.0, "fail"), (1.0, 0.0, "fail"),
])
def test_check_limit_of_one_percent(table_value, op_value, verdict):
    error, found = check.compare(table_value, op_value)
    print(f"table {table_value} against op {op_value}: {error:.4f}% {found}")
    assert found == verdict


def test_worst_row_in_both_orders():
    rows = [{"error_pct": "0.500", "device": "a"}, {"error_pct": "-0.900", "device": "b"}]
    assert check.worst(rows)["device"] == "b"
    assert check.worst(rows[::-1])["device"] == "b"
    with_nan = rows + [{"error_pct": "nan", "device": "c"}]
    assert check.worst(with_nan)["device"] == "c"
    assert check.worst(with_nan[::-1])["device"] == "c"
    with pytest.raises(TableError):
        check.worst([])


def test_missing_or_garbled_print_fails():
    good = "p0_id = 1.0e-06\np0_gm = 2.0e-05\np0_gds = 3.0e-08\n"
    assert check.read_values(good, 1) == [{"id": 1e-06, "gm": 2e-05, "gds": 3e-08}]
    for log in (good.replace("p0_gds = 3.0e-08\n", ""), good.replace("3.0e-08", "garbage"), ""):
        with pytest.raises(TableError) as error:
            check.read_values(log, 1)
        print(error.value)


def test_check_point_lies_between_grid_points():
    grid = [0.0, 0.025, 0.05, 0.075]
    assert check.midpoint(grid, 0.03) == 0.0375
    assert check.midpoint(grid, 0.075) == 0.0625
    assert check.midpoint(grid, -1) == 0.0125


def test_lagrange_weights_agree_for_few_and_many_rows():
    rng = np.random.default_rng(7)
    points = np.sort(rng.uniform(0, 1, (table_module.SMALL_BATCH + 36, 4)), axis=1)
    at = rng.uniform(0, 1, len(points))
    many = table_module._lagrange(points, at)
    few = np.vstack([table_module._lagrange(points[index:index + 1], at[index:index + 1]) for index in range(len(points))])
    print(f"largest difference between the two ways: {np.max(abs(many - few)):.2e}")
    assert np.allclose(many, few, rtol=1e-12, atol=1e-12)
    # Reproduce a cubic exactly, which four nodes must
    cubic = lambda x: 2 * x ** 3 - x ** 2 + 0.5 * x - 3
    assert np.allclose((many * cubic(points)).sum(axis=1), cubic(at))
    assert np.allclose((few * cubic(points)).sum(axis=1), cubic(at))


def kit_grid_table(key):
    """A made-up EKV table on the VSB, VDS and VGS grids of a SKY130 device, at three L."""
    plan = sweep.Plan(kits.SKY130, "tt", key, lengths=(0.5, 1.0, 2.0))
    grids = {"l_um": plan.lengths.tolist(), "vsb": plan.vsb.tolist(), "vds": plan.vds.tolist(), "vgs": plan.vgs.tolist()}
    header, arrays = made_up(grids)
    header.update(kit="sky130", device=plan.device.name, device_key=key)
    return Table(header, arrays, source=f"made-up table on the grids of {plan.name}")


@pytest.mark.parametrize("key, edge", [("nfet_lvt", 1.8), ("pfet_lvt", 1.8), ("nfet", 1.2), ("pfet", 1.2)])
def test_vsb_one_millivolt_past_the_grid_edge_is_refused(key, edge):
    table = kit_grid_table(key)
    inside = round(edge - 0.001, 3)
    current = table.lookup("ID", L=1.0, VDS=0.9, VSB=inside, VGS=1.2)
    expected = ekv(1.0, inside, 0.9, 1.2)[0]
    print(f"{table.header['device']}: ID at VSB {inside} is {current:.4g} A against {expected:.4g} A")
    assert current == pytest.approx(expected, rel=1e-3)
    past = round(edge + 0.001, 3)
    message = rf"{table.header['device']} at tt: VSB = {past} is outside the table's grid of 0 to {edge:g}"
    with pytest.raises(LookupRangeError, match=message) as error:
        table.lookup("ID", L=1.0, VDS=0.9, VSB=past, VGS=1.2)
    print(error.value)


def test_check_points_cover_each_device_vsb_grid():
    wide = check.between_points(kit_grid_table("nfet_lvt"))
    header, arrays = made_up(dict(kit_grid_table("nfet_lvt").header["grids"], vsb=kits.SKY130.vsb_grid("nfet")))
    header.update(kit="sky130", device=kits.SKY130.device("nfet_lvt").name, device_key="nfet_lvt")
    narrow = check.between_points(Table(header, arrays, source="made-up table to 1.2 V"))
    print("VSB of the check points to 1.8 V:", [point["vsb"] for point in wide])
    print("VSB of the same draws to 1.2 V:  ", [point["vsb"] for point in narrow])
    assert max(point["vsb"] for point in wide) > 1.2
    assert all(0 <= point["vsb"] <= 1.8 for point in wide)
    # Draw the same L, VGS and VDS from the same seed, with VSB spread over the wider grid
    for one, other in zip(wide, narrow):
        assert (one["l_um"], one["vgs"], one["vds"]) == (other["l_um"], other["vgs"], other["vds"])
        assert one["vsb"] == pytest.approx(1.5 * other["vsb"], abs=2e-4)
