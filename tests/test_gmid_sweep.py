"""gm/ID sweep runs and raw files"""

import shutil

import numpy as np
import pytest

from wingspan import kits
from wingspan.gmid import Table, TableError, sweep
from wingspan.gmid.table import table_path


def small_plan(corner="tt"):
    """An SG13G2 sweep at two L and two VSB, because its models load in a fraction of a second."""
    return sweep.Plan(kits.SG13G2, corner, "nfet", lengths=(1.0, 2.0), vsb=(0.0, 0.1))


@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    """One finished small sweep: its plan and run folder."""
    plan = small_plan()
    folder = tmp_path_factory.mktemp("sweep") / "run"
    print(f"run {plan.name} at two L in {folder}")
    sweep.run_ngspice(plan, folder, plan.deck())
    return plan, folder


def test_small_sweep_parses_into_the_grid(finished):
    plan, folder = finished
    arrays = sweep.parse(plan, folder)
    shape = (2, 2, len(plan.vds), len(plan.vgs))
    print(f"shape {arrays['id'].shape}, id at VGS = VDS = 0.6 V: {arrays['id'][0, 0, 14, 30]:.4g} A")
    assert all(values.shape == shape for values in arrays.values())
    assert np.all(arrays["id"] > 0)
    # Check the sense of each axis: current rises with VGS and VDS and falls with VSB
    assert arrays["id"][0, 0, 14, 30] > arrays["id"][0, 0, 14, 29]
    assert arrays["id"][0, 0, 14, 30] > arrays["id"][0, 0, 2, 30]
    assert arrays["id"][0, 0, 14, 30] > arrays["id"][0, 1, 14, 30]
    assert np.all(arrays["cgs"][0, 0, 14, 25:] > 0), "cgs is stored positive, as -dQg/dVs"


@pytest.mark.parametrize("damage", ["cut", "garbled", "missing", "empty"])
def test_damaged_raw_file_fails(finished, tmp_path, damage):
    plan, folder = finished
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    raw = copy / sweep.raw_name(1)
    if damage == "cut":
        raw.write_bytes(raw.read_bytes()[: raw.stat().st_size * 2 // 3])
    elif damage == "garbled":
        data = bytearray(raw.read_bytes())
        data[:200] = b"x" * 200
        raw.write_bytes(bytes(data))
    elif damage == "missing":
        raw.unlink()
    else:
        raw.write_bytes(b"")
    with pytest.raises(TableError) as error:
        sweep.parse(plan, copy)
    print(error.value)


def test_sweep_in_the_wrong_order_fails(finished, tmp_path):
    plan, folder = finished
    swapped = small_plan()
    swapped.vgs, swapped.vds = swapped.vds, swapped.vgs
    with pytest.raises(TableError, match="does not follow the grid"):
        sweep.parse(swapped, folder)


def test_cut_raw_file_writes_no_table(tmp_path):
    plan = small_plan()

    def simulate_and_cut(plan, folder, deck):
        sweep.run_ngspice(plan, folder, deck)
        raw = folder / sweep.raw_name(0)
        raw.write_bytes(raw.read_bytes()[:4000])

    root = tmp_path / "tables"
    with pytest.raises(TableError) as error:
        sweep.build_one(plan, "models", "ngspice-45", root=root, runs=tmp_path / "runs", simulate=simulate_and_cut)
    print(error.value)
    assert not table_path("sg13g2", "tt", "nfet", root).exists()
    assert not list(root.rglob("*.npz*"))


def test_table_is_stored_in_single_precision(finished, tmp_path):
    plan, folder = finished
    arrays = sweep.parse(plan, folder)
    path = tmp_path / "table.npz"
    print(f"writing {plan.name} to {path}")
    sweep.write_table(path, {"device": plan.device_key}, arrays)
    with np.load(path) as stored:
        for quantity, values in arrays.items():
            assert stored[quantity].dtype == np.float32
            # float32 holds about 7 digits, so each value comes back within 1e-7 of itself
            assert np.allclose(stored[quantity], values, rtol=1e-7, atol=0)


def test_raw_files_are_removed_once_the_table_is_written(tmp_path):
    plan = small_plan()
    runs = tmp_path / "runs"
    print(f"building {plan.name} into {tmp_path}")
    status, path, _, _ = sweep.build_one(plan, "models", "ngspice-45", root=tmp_path / "tables", runs=runs)
    folder = runs / plan.kit.name / plan.corner / plan.device_key
    assert status == "built" and path.is_file()
    assert (folder / "sweep.sp").is_file()
    assert not list(folder.glob("*.raw"))


def test_table_is_rebuilt_only_when_its_inputs_change(tmp_path):
    plan = small_plan()
    root = tmp_path / "tables"
    runs = tmp_path / "runs"
    first = sweep.build_one(plan, "models-a", "ngspice-45", root=root, runs=runs)
    again = sweep.build_one(plan, "models-a", "ngspice-45", root=root, runs=runs)
    changed = sweep.build_one(plan, "models-b", "ngspice-45", root=root, runs=runs)
    print(f"first {first[0]}, same inputs {again[0]}, other model hash {changed[0]}")
    assert (first[0], again[0], changed[0]) == ("built", "current", "built")
    table = Table.load(first[1])
    assert table.header["model_hash"] == "models-b"
    assert table.header["kit"] == "sg13g2" and table.header["device"] == "sg13_lv_nmos"
    assert table.header["w_um"] == 5.0 and table.header["ngspice"] == "ngspice-45"


def test_slow_low_supply_corner_shares_the_cold_slow_table():
    for kit in kits.KITS.values():
        low = next(name for name, corner in kit.corners.items() if corner.vdd < kit.vdd)
        print(f"{kit.name}: {low} uses the table of {kit.table_corner(low)}; tables at {', '.join(kit.table_corners())}")
        assert kit.table_corner(low) == "ss_cold"
        assert low not in kit.table_corners()
        # Expect the seven spec tables in their order, then one a headroom corner
        headroom = tuple(name for name, corner in kit.corners.items() if not corner.spec)
        assert len(headroom) == 2
        assert kit.table_corners() == tuple(name for name in kit.spec_corners() if name != low) + headroom


def test_every_device_grid_starts_at_its_least_length():
    for kit in kits.KITS.values():
        for key, device in kit.devices.items():
            grid = kit.length_grid(key)
            print(f"{kit.name} {device.name}: {len(grid)} L from {grid[0]} um, least {device.least_l} um")
            assert grid[0] == device.least_l
            assert sweep.Plan(kit, "tt", key).lengths.min() >= device.least_l


def test_grid_below_least_length_is_refused():
    with pytest.raises(TableError, match="least L of 0.35"):
        sweep.Plan(kits.SKY130, "tt", "pfet_lvt", lengths=(0.25, 0.35))


@pytest.mark.parametrize("arguments, message", [
    (["tables", "--kit", "nokit"], "no kit 'nokit'; the kits are sky130, sg13g2"),
    (["tables", "--kit", "sky130", "--corner", "typical"], "kit sky130 has no corner 'typical'; it has tt"),
    (["tables", "--kit", "sg13g2", "--device", "nfet_lvt"], "kit sg13g2 has no device 'nfet_lvt'; it has nfet, pfet"),
])
def test_command_names_what_exists(arguments, message, capsys):
    from wingspan import cli

    assert cli.main(arguments) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert message in printed


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        sweep.ngspice_version()
    from wingspan import spice

    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(kits.SG13G2, tmp_path / "run", "deck", "* empty\n.end\n")


def test_a_group_of_devices_in_one_run_agrees_with_each_device_alone(tmp_path):
    kit = kits.SKY130
    group = [sweep.Plan(kit, "tt", key, lengths=(0.5, 1.0), vsb=(0.0, 0.6), prefix=f"x{key}_") for key in ("nfet", "nfet_lvt")]
    folder = tmp_path / "group"
    print(f"run {' and '.join(plan.name for plan in group)} in one deck")
    sweep.run_ngspice(group[0], folder, sweep.group_deck(group))
    together = sweep.parse_group(group, folder)
    # Run the second device alone, whose instances follow the first device's in the group's deck
    plan, arrays = group[1], together[1]
    alone = tmp_path / plan.device_key
    print(f"run {plan.name} alone")
    sweep.run_ngspice(plan, alone, plan.deck())
    single = sweep.parse(plan, alone)
    for quantity, values in arrays.items():
        # Newton may stop a part in 10^7 apart at a few points, as the runs solve different circuits
        assert np.allclose(values, single[quantity], rtol=1e-6, atol=0), (plan.name, quantity)
    assert not np.allclose(together[0]["id"], arrays["id"]), "the group's two devices must differ"


def test_a_group_of_mixed_polarity_is_refused():
    group = [sweep.Plan(kits.SKY130, "tt", "nfet"), sweep.Plan(kits.SKY130, "tt", "pfet")]
    with pytest.raises(TableError, match="polarity"):
        sweep.group_deck(group)


def test_the_plans_group_by_kit_corner_polarity_and_vsb_grid():
    found = sweep.groups(sweep.plans(["sky130", "sg13g2"], ["tt"]))
    names = [[plan.name for plan in group] for group in found]
    print(f"groups at tt: {names}")
    assert sorted(map(sorted, names)) == [["sg13g2/tt/nfet"], ["sg13g2/tt/pfet"], ["sky130/tt/nfet"],
                                          ["sky130/tt/nfet_lvt"], ["sky130/tt/pfet"], ["sky130/tt/pfet_lvt"]]


@pytest.mark.parametrize("kit_name, key, stop, count", [
    ("sky130", "nfet", 1.2, 7), ("sky130", "pfet", 1.2, 7), ("sky130", "nfet_lvt", 1.8, 10), ("sky130", "pfet_lvt", 1.8, 10),
    ("sg13g2", "nfet", 0.8, 9), ("sg13g2", "pfet", 0.8, 9),
])
def test_each_device_sweeps_its_own_vsb_grid(kit_name, key, stop, count):
    kit = kits.kit(kit_name)
    plan = sweep.Plan(kit, "tt", key, lengths=(1.0, 2.0))
    print(f"{plan.name}: VSB {plan.vsb.tolist()}")
    assert plan.vsb[0] == 0 and plan.vsb[-1] == stop and len(plan.vsb) == count
    assert np.allclose(np.diff(plan.vsb), kit.sweep.vsb_step)
    assert tuple(plan.vsb) == kit.vsb_grid(key) == kit.vsb_grid(kit.device(key).name)


def test_a_group_of_two_vsb_grids_is_refused():
    group = [sweep.Plan(kits.SKY130, "tt", key, lengths=(1.0, 2.0), prefix=f"x{key}_") for key in ("nfet", "nfet_lvt")]
    with pytest.raises(TableError, match="VSB steps") as error:
        sweep.group_deck(group)
    print(error.value)


def test_a_vsb_stop_of_no_device_is_refused():
    with pytest.raises(kits.KitError, match="nokit_nmos") as error:
        kits.Kit(name="nokit", vdd=1.8, vdd_low=1.62, devices={"nfet": kits.SKY130.devices["nfet"]}, corners={},
                 sweep=kits.Sweep(0.025, 0.05, 0.05, 0.2, 1.2, vsb_stops={"nokit_nmos": 1.8}))
    print(error.value)


def test_raw_reader_agrees_with_spicelib(finished):
    from spicelib import RawRead

    plan, folder = finished
    path = folder / sweep.raw_name(1)
    found = sweep.read_raw(path, len(plan.vds) * len(plan.vgs))
    raw = RawRead(str(path), traces_to_read="*", verbose=False)
    reference = {name.lower(): np.asarray(raw.get_trace(name).get_wave(0), dtype=float) for name in raw.get_trace_names()}
    print(f"{len(found)} traces of {len(found['v(g)'])} points read from {path.name}")
    assert sorted(found) == sorted(reference)
    for name, values in reference.items():
        assert values.tobytes() == found[name].tobytes(), name


def test_longest_runs_start_first(monkeypatch):
    started = []

    def record(group, models, version, root=None, runs=None, force=False, simulate=None):
        started.append(group)
        return [("current", None, 1, 0.0) for _ in group]

    monkeypatch.setattr(sweep, "build_group", record)
    sweep.build(["sg13g2", "sky130"], ["tt"], jobs=1)
    names = [" and ".join(plan.name for plan in group) for group in started]
    print("\n".join(names))
    works = [sweep.work(group) for group in started]
    assert works == sorted(works, reverse=True)
    assert [group[0].kit.name for group in started] == ["sky130"] * 4 + ["sg13g2"] * 2
