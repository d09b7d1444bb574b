"""Kit facts and model set-up"""

import math
import tomllib

import pytest

from wingspan import ROOT, kits

# Drain current from the design review, finding R12
SKY130_REFERENCE_UA = 32.89


def operating_point(device, w, l, vgs, vds):
    """A deck body that biases one device and prints its drain current."""
    return "\n".join([
        f"xm1 d g 0 0 {device} w={w} l={l}",
        f"vg g 0 {vgs}",
        f"vd d 0 {vds}",
        ".op",
        ".control",
        "run",
        "let drain_current = -i(vd)",
        "print drain_current",
        ".endc",
    ])


def test_unknown_kit_names_the_kits():
    with pytest.raises(kits.KitError) as error:
        kits.kit("nokit")
    print(error.value)
    for name in kits.KITS:
        assert name in str(error.value)


@pytest.mark.parametrize("kit_name, corner", [("sky130", "slow_1v08"), ("sg13g2", "slow_1v62"), ("sky130", "typical"),
                                              ("sky130", "sf_1v08"), ("sg13g2", "fs_1v62")])
def test_unknown_corner_names_the_corners(kit_name, corner):
    kit = kits.kit(kit_name)
    with pytest.raises(kits.KitError) as error:
        kit.corner(corner)
    print(error.value)
    assert kit.name in str(error.value)
    for name in kit.corners:
        assert name in str(error.value)


@pytest.mark.parametrize("kit_name, name, process, vdd", [
    ("sky130", "sf_1v62", "sf", 1.62), ("sky130", "fs_1v62", "fs", 1.62),
    ("sg13g2", "sf_1v08", "sf", 1.08), ("sg13g2", "fs_1v08", "fs", 1.08),
])
def test_headroom_corners_sit_at_minus_40_and_the_lowest_supply(kit_name, name, process, vdd):
    kit = kits.kit(kit_name)
    corner = kit.corner(name)
    print(f"{kit.name}: {corner}, table {kit.table_corner(name)}")
    assert (corner.process, corner.temp, corner.vdd) == (process, -40, vdd)
    assert corner.vdd == kit.vdd_low
    assert (corner.res, corner.cap) == ("typ", "typ")
    # Check that the corner is no spec corner and has a table of its own
    assert not corner.spec and name not in kit.spec_corners()
    assert kit.table_corner(name) == name and name in kit.table_corners()


@pytest.mark.parametrize("kit_name, limits", [("sky130", "r2r_opamp.limits.toml"), ("sg13g2", "r2r_opamp_sg13g2.limits.toml")])
def test_spec_corners_are_those_of_the_locked_limits_and_come_first(kit_name, limits):
    kit = kits.kit(kit_name)
    entries = tomllib.loads((ROOT / "signoff" / limits).read_text())["corner"]
    names = tuple(entry["name"] for entry in entries)
    print(f"{kit.name}: spec {', '.join(kit.spec_corners())}; all {', '.join(kit.corners)}")
    assert kit.spec_corners() == names
    assert tuple(kit.corners)[:len(names)] == names
    for entry in entries:
        corner = kit.corner(entry["name"])
        assert (corner.process, corner.temp, corner.vdd) == (entry["process"], entry["temp"], entry["vdd"]), entry["name"]


def test_sky130_models_come_from_the_combined_set(ngspice):
    lines = kits.SKY130.model_lines("tt")
    print("\n".join(lines))
    assert any("libs.tech/combined/sky130.lib.spice" in line for line in lines)

    # Bias one nfet_01v8 as in the design review, finding R12
    device = kits.SKY130.device("nfet").name
    run = ngspice(kits.SKY130, "tt", operating_point(device, 1, 0.15, 0.9, 0.9), name="nfet_01v8_op")
    current = run.value("drain_current")
    assert current is not None, f"ngspice printed no drain current:\n{run.log[-2000:]}"
    current_ua = current * 1e6
    print(f"nfet_01v8 W=1 L=0.15 at VGS=VDS=0.9 V, tt, 27 C: {current_ua:.3f} uA against {SKY130_REFERENCE_UA} uA")
    assert current_ua == pytest.approx(SKY130_REFERENCE_UA, rel=0.01)


def test_sg13g2_runs_with_sky130_exported(ngspice, monkeypatch):
    # Export the other kit's name, as this machine does
    monkeypatch.setenv("PDK", "sky130A")
    environment = kits.SG13G2.run_environment()
    print(f"PDK={environment['PDK']} PDK_ROOT={environment['PDK_ROOT']}")
    assert environment["PDK"] == "ihp-sg13g2"

    device = kits.SG13G2.device("nfet").name
    run = ngspice(kits.SG13G2, "tt", operating_point(device, "1u", "0.13u", 0.6, 0.6), name="sg13_lv_nmos_op",
                  environment=environment)
    current = run.value("drain_current")
    assert current is not None, f"ngspice printed no drain current:\n{run.log[-2000:]}"
    print(f"sg13_lv_nmos W=1u L=0.13u at VGS=VDS=0.6 V, tt, 27 C: {current * 1e6:.3f} uA")
    assert math.isfinite(current) and current > 1e-6
