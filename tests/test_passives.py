"""Kit capacitor and resistor bodies"""

import json
import math
import re
import shutil

import pytest

from wingspan import kits, spice
from wingspan.gmid.check import listed_misses
from wingspan.sizing import PartError, passives
from wingspan.sizing.passives import PassiveError

KITS = ("sky130", "sg13g2")
# A geometry that the run does not hold: a plate that is not square and a third resistor length, in um
PLATE = (15.0, 10.0)
LENGTH = 20.0
# Force the resistor with a current and read the capacitances at another frequency than the tool's
CURRENT = 1e-6
FREQUENCY = 10e6
# One body of each resistor family, checked against a run of its own
FAMILIES = {"sky130": ("res_high_po_0p35", "res_high_po_5p73", "res_generic_po_1", "res_xhigh_po_0p69"),
            "sg13g2": ("rppd_0p5", "rhigh_2", "rsil_5")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The run folder and fits of each kit at tt."""
    found = {}
    for kit_name in KITS:
        folder = tmp_path_factory.mktemp(f"passives_{kit_name}")
        print(f"characterise {kit_name} at tt in {folder}")
        found[kit_name] = folder, passives.characterise(kit_name, "tt", folder)
    return found


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert found, f"the log prints no {name}"
    return float(found[-1])


def separate_run(kit, corner, folder, resistor):
    """Capacitance, resistance and body capacitance of the third geometry, from a deck of its own."""
    w, l = PLATE
    capacitor = kit.capacitors[0]
    lines = [f"* third geometry of {kit.name} at {corner}", *kit.header_lines(corner), f".temp {kit.corner(corner).temp}",
             capacitor.line.format(name="plate", plus="top", minus="0", body="0", w=w, l=l).replace(f"w={l:g}", f"w={w:g}", 1),
             "vtop top 0 dc 0 ac 1",
             resistor.instance("forced", "end", "0", "0", LENGTH),
             f"iforce 0 end dc {CURRENT}",
             resistor.instance("grounded", "0", "0", "body", LENGTH),
             "vbody body 0 dc 0 ac 1",
             ".control", "set numdgt=12", "op", f"let resistance = v(end)/{CURRENT}", "print resistance",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let capacitance = -imag(i(vtop))/(2*pi*{FREQUENCY:g})", "print capacitance",
             f"let body = -imag(i(vbody))/(2*pi*{FREQUENCY:g})", "print body", ".endc", ".end"]
    done = spice.run(kit, folder, "third", "\n".join(lines) + "\n")
    print(f"ngspice exited with {done.returncode}; log {folder}/third.log")
    assert done.returncode == 0, spice.tail(done.log)
    found = {"capacitance": printed(done.log, "capacitance"), "resistance": printed(done.log, "resistance")}
    if passives.has_body_terminal(resistor):
        found["body"] = printed(done.log, "body")
    return found


@pytest.mark.parametrize("kit_name", KITS)
def test_fits_are_plausible(runs, kit_name):
    folder, found = runs[kit_name]
    kit = kits.kit(kit_name)
    assert (found.kit, found.corner) == (kit_name, "tt")
    for body in kit.capacitors:
        fit = found.fit(body.key)
        print(f"{kit_name} {body.key}: {fit.cap_area * 1e15:.4f} fF/um^2 + {fit.cap_perimeter * 1e18:.2f} aF/um of perimeter")
        assert 0.5e-15 < fit.cap_area < 5e-15
        assert 0 <= fit.cap_perimeter < 1e-15
    for body in kit.resistors:
        fit = found.fit(body.key)
        print(f"{kit_name} {body.key}: {fit.res_fixed:.1f} ohm + {fit.res_per_um:.2f} ohm/um, "
              f"body {fit.res_cap_fixed * 1e18:.2f} aF + {fit.res_cap_per_um * 1e18:.2f} aF/um")
        assert 1 < fit.res_per_um < 10000
        assert fit.resistance(body.least) > 0
        assert (fit.res_cap_per_um > 0) == passives.has_body_terminal(body)
    assert (folder / passives.RESULT).is_file()


@pytest.mark.parametrize("kit_name", KITS)
def test_third_geometry_matches_a_separate_run(runs, kit_name, tmp_path):
    _, found = runs[kit_name]
    kit = kits.kit(kit_name)
    for key in FAMILIES[kit_name]:
        resistor = kit.body(key)
        measured = separate_run(kit, "tt", tmp_path / key, resistor)
        capacitor = found.fit(kit.capacitors[0].key)
        fit = found.fit(key)
        predicted = {"capacitance": capacitor.capacitance(*PLATE), "resistance": fit.resistance(LENGTH),
                     "body": fit.capacitance(LENGTH)}
        for name, value in measured.items():
            error = predicted[name] / value - 1
            print(f"{kit_name} {key} {name}: predicted {predicted[name]:.6g}, simulated {value:.6g}, error {100 * error:+.4f}%")
            assert abs(error) < 0.005
        assert fit.length(fit.resistance(LENGTH)) == pytest.approx(LENGTH, rel=1e-9)
    side = capacitor.side(measured["capacitance"])
    assert capacitor.capacitance(side, side) == pytest.approx(measured["capacitance"], rel=1e-9)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_capacitance_moves_the_way_the_corner_says(runs, corner, tmp_path):
    kit = kits.kit("sky130")
    key = kit.capacitors[0].key
    _, typical = runs["sky130"]
    found = passives.characterise("sky130", corner, tmp_path)
    ratio = found.fit(key).cap_area / typical.fit(key).cap_area
    speed = kit.corner(corner).cap
    print(f"sky130 {corner} (cap {speed}): cap_area {found.fit(key).cap_area * 1e15:.4f} fF/um^2, {ratio:.3f} of tt")
    assert speed in ("high", "low")
    assert ratio > 1.01 if speed == "high" else ratio < 0.99


def _at_size(fit, kind, size):
    return fit.capacitance(size, size) if kind == "capacitor" else fit.resistance(size)


@pytest.mark.parametrize("kit_name", KITS)
def test_each_body_makes_a_value_just_inside_its_range_and_refuses_one_just_outside(runs, kit_name):
    _, found = runs[kit_name]
    kit = kits.kit(kit_name)
    for body in (*kit.capacitors, *kit.resistors):
        fit = found.fit(body.key)
        # Step 0.4 of a grid step inside each end, and 0.6 outside, so that rounding to the grid keeps each side
        for size, inside in ((body.least + 0.4 * passives.GRID, True), (body.most - 0.4 * passives.GRID, True),
                             (body.least - 0.6 * passives.GRID, False), (body.most + 0.6 * passives.GRID, False)):
            value = _at_size(fit, body.kind, size)
            print(f"{kit_name} {body.key}: {value:.6g} at {size:.3f} um, {'inside' if inside else 'outside'}")
            if inside:
                part = passives.choose(kit, found, body.kind, value, "part", math.inf, [body], most=1)
                assert (part.body, part.units) == (body.key, 1)
                assert part.value(found) == pytest.approx(value, rel=0.01)
            else:
                with pytest.raises(PartError, match=body.key):
                    passives.choose(kit, found, body.kind, value, "part", math.inf, [body], most=1)


def test_a_large_capacitor_repeats_plates_and_simulates_at_its_value(runs, tmp_path):
    _, found = runs["sky130"]
    kit = kits.kit("sky130")
    part = passives.choose(kit, found, "capacitor", 8e-12, "Cc")
    print(f"8 pF on sky130: {part.describe()}, {part.value(found) * 1e12:.4f} pF")
    assert part.parallel > 1 and part.series == 1
    lines = part.lines(kit, "CC", "top", "0", "0")
    assert len(lines) == part.units and len({line.split(None, 1)[1] for line in lines}) == 1 and "m=" not in lines[0]
    # Second simulation: the instance lines themselves
    deck = ["* repeated plates", *kit.header_lines("tt"), *lines,
            "vtop top 0 dc 0 ac 1", ".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let capacitance = -imag(i(vtop))/(2*pi*{FREQUENCY:g})", "print capacitance", ".endc", ".end"]
    done = spice.run(kit, tmp_path, "plates", "\n".join(deck) + "\n")
    assert done.returncode == 0, spice.tail(done.log)
    simulated = printed(done.log, "capacitance")
    print(f"simulated {simulated * 1e12:.4f} pF")
    assert simulated == pytest.approx(part.value(found), rel=0.002)


def test_a_large_resistor_is_a_string_in_series_and_simulates_at_its_value(runs, tmp_path):
    _, found = runs["sg13g2"]
    kit = kits.kit("sg13g2")
    part = passives.choose(kit, found, "resistor", 2e6, "R")
    print(f"2 Mohm on sg13g2: {part.describe()}, {part.value(found) / 1e6:.4f} Mohm")
    assert part.series > 1
    lines = part.lines(kit, "RB", "top", "0", "0")
    deck = ["* string", *kit.header_lines("tt"), *lines, "vtop top 0 dc 0.01", ".control", "set numdgt=12", "op",
            "let resistance = 0.01/(-i(vtop))", "print resistance", ".endc", ".end"]
    done = spice.run(kit, tmp_path, "string", "\n".join(deck) + "\n")
    assert done.returncode == 0, spice.tail(done.log)
    simulated = printed(done.log, "resistance")
    print(f"simulated {simulated / 1e6:.4f} Mohm")
    assert simulated == pytest.approx(part.value(found), rel=0.002)


def test_a_value_out_of_reach_names_the_nearest_that_can_be_made(runs):
    _, found = runs["sky130"]
    kit = kits.kit("sky130")
    fit = found.fit("cap_mim_m3_1")
    # By hand: sixteen plates of the largest side are the most that one part holds
    most = passives.MOST_UNITS * fit.capacitance(30.0, 30.0)
    print(f"sky130 holds at most {most * 1e12:.4g} pF in one Cc")
    with pytest.raises(PartError) as caught:
        passives.choose(kit, found, "capacitor", 100e-12, "Cc")
    print(caught.value)
    assert f"the nearest that can be made is {most * 1e12:.4g} pF" in str(caught.value)
    assert str(caught.value).startswith("Cc of 100 pF")
    # Inside 1000 um^2 the most capacitance is sixteen plates that share the area, because each adds its perimeter
    side = math.sqrt(1000.0 / passives.MOST_UNITS)
    most = passives.MOST_UNITS * fit.capacitance(side, side)
    print(f"inside 1000 um^2 sky130 holds at most {most * 1e12:.4g} pF")
    with pytest.raises(PartError, match=re.escape(f"nearest that can be made is {most * 1e12:.4g} pF")):
        passives.choose(kit, found, "capacitor", 3e-12, "Cc", area=1000.0)


def test_the_fewest_units_win_before_the_kit_order(runs):
    _, found = runs["sky130"]
    kit = kits.kit("sky130")
    # 500 kohm is past one res_high_po piece but inside one res_xhigh_po piece
    part = passives.choose(kit, found, "resistor", 500e3, "R")
    print(f"500 kohm: {part.describe()}")
    assert part.units == 1 and part.body.startswith("res_xhigh_po")
    # 41 kohm fits the first body of the kit's order
    part = passives.choose(kit, found, "resistor", 41e3, "R")
    print(f"41 kohm: {part.describe()}")
    assert part.body == "res_high_po_0p35"


def test_bias_resistor_never_takes_a_body_that_ignores_heat(runs, tmp_path):
    kit = kits.kit("sky130")
    corners = {corner: passives.characterise("sky130", corner, tmp_path / corner) for corner in ("tt", "ss_cold", "ff_hot")}
    part, spread = passives.choose_bias_resistor(kit, corners, 500e3, "R")
    print(f"bias 500 kohm: {part.describe()}, spread {spread:.4f}")
    assert not part.body.startswith("res_xhigh_po") and kit.body(part.body).sets_bias
    assert part.units > 1


def _fake(fits):
    return passives.Passives("sky130", "tt", {key: passives.ResistorFit(*fit) for key, fit in fits.items()})


@pytest.mark.parametrize("order", [("res_high_po_0p35", "res_generic_po_1"), ("res_generic_po_1", "res_high_po_0p35")])
def test_bias_resistor_takes_the_least_spread_in_either_order(order):
    kit = kits.kit("sky130")
    # Made-up fits: res_high_po_0p35 moves 10% over the corners, res_generic_po_1 moves 4%
    moves = {"res_high_po_0p35": 0.10, "res_generic_po_1": 0.04}
    base = {"res_high_po_0p35": (1000.0, 1000.0, 0, 0), "res_generic_po_1": (0.0, 1000.0, 0, 0)}
    corners = {}
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.0 - 0.5), ("ff_hot", 1.0 + 0.5)):
        corners[corner] = _fake({key: (base[key][0], base[key][1] * (1 + moves[key] * (scale - 1) * 2), 0, 0) for key in base})
    limited = kits.Kit(**{**kit.__dict__, "resistors": tuple(kit.body(key) for key in order)})
    part, spread = passives.choose_bias_resistor(limited, corners, 20e3, "R")
    print(f"order {order}: {part.body}, spread {spread:.4f}")
    assert part.body == "res_generic_po_1"
    assert spread == pytest.approx(1.04 / 0.96, rel=1e-6)


def test_cache_answers_without_ngspice(runs, monkeypatch, tmp_path):
    folder, first = runs["sg13g2"]
    empty = tmp_path / "empty"
    empty.mkdir()
    # Leave ngspice off PATH, so that any run fails
    monkeypatch.setenv("PATH", str(empty))
    print(f"characterise sg13g2 at tt again in {folder} with PATH={empty}")
    assert passives.characterise("sg13g2", "tt", folder) == first
    print("a fresh folder must need ngspice and fail")
    with pytest.raises(PassiveError, match="ngspice is not on PATH"):
        passives.characterise("sg13g2", "tt", tmp_path / "fresh")
    # Copy the folder, because a missed cache removes the result before it runs
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    print(f"a changed deck must miss the cache in {copy}")
    monkeypatch.setattr(passives, "FREQUENCY", 2e6)
    with pytest.raises(PassiveError, match=re.escape(str(copy))):
        passives.characterise("sg13g2", "tt", copy)


def test_garbled_log_fails(runs, monkeypatch, tmp_path):
    folder, _ = runs["sky130"]
    log = (folder / f"{passives.NAME}.log").read_text()
    garbled = re.sub(r"^(capacitance_cap_mim_m3_1_1\s*=\s*)\S+", r"\g<1>1.2x#e-1?", log, flags=re.M)
    missing = re.sub(r"^resistance_res_high_po_0p35_0\s*=.*$", "", log, flags=re.M)
    assert garbled != log and missing != log
    for name, text in (("garbled", garbled), ("missing", missing), ("cut", log[:len(log) // 2])):
        run_folder = tmp_path / name

        def fake(kit, folder, deck_name, deck, environment=None, text=text):
            folder.mkdir(parents=True, exist_ok=True)
            return spice.Finished(0, text, text, 0.1)

        monkeypatch.setattr(passives.spice, "run", fake)
        print(f"a {name} log must fail")
        with pytest.raises(PassiveError, match=re.escape(str(run_folder))):
            passives.characterise("sky130", "tt", run_folder)
        assert not (run_folder / passives.RESULT).exists()


def test_non_physical_fit_fails(runs, tmp_path):
    folder, _ = runs["sg13g2"]
    log = (folder / f"{passives.NAME}.log").read_text()
    # Give the larger plate less than four times the capacitance of the smaller, so the area term turns negative
    log = re.sub(r"^(capacitance_cap_cmim_1\s*=\s*)\S+", r"\g<1>1e-13", log, flags=re.M)
    log = re.sub(r"^(capacitance_cap_cmim_0\s*=\s*)\S+", r"\g<1>9e-14", log, flags=re.M)
    print("plates at 90 and 100 fF must fail")
    with pytest.raises(PassiveError, match="cap_area"):
        passives.solve(kits.kit("sg13g2"), "tt", log, tmp_path)


def test_cached_result_is_json(runs):
    folder, found = runs["sky130"]
    result = json.loads((folder / passives.RESULT).read_text())
    print(f"cached result keys: {', '.join(result)}")
    assert result["fits"]["cap_mim_m3_1"]["cap_area"] == found.fit("cap_mim_m3_1").cap_area
    assert len(result["inputs"]) == 64


@pytest.mark.parametrize("kit_name", KITS)
def test_each_body_follows_its_card_over_temperature_or_is_a_listed_miss(kit_name, tmp_path):
    rows = passives.temperature_record(kit_name, tmp_path)
    listed = listed_misses()
    differ = []
    for row in rows:
        print(f"{kit_name} {row['body']}: {row['simulated_change_m40_pct']}% at -40 C and "
              f"{row['simulated_change_125_pct']}% at 125 C, card {row['card_change_m40_pct']}% and "
              f"{row['card_change_125_pct']}%: {row['verdict']}")
        if row["verdict"] != "pass":
            differ.append(passives.record_key(row))
    stale = sorted(key for key in listed if key.startswith(f"miss:passives:{kit_name}:") and key not in differ)
    assert not stale, f"listed misses that now pass: {stale}"
    assert not [key for key in differ if key not in listed], "bodies that differ from their cards and are not listed"
    # Every body that differs must be one that never sets a bias current
    assert all(not kits.kit(kit_name).body(key.split(":")[3]).sets_bias for key in differ)


def test_card_change_by_hand():
    # tc1 -2.47e-3 and tc2 2.7e-6 about 25 C: at 125 C the factor is 1 - 0.247 + 0.027 = 0.780, at 27 C 0.995071
    ratio = passives.card_ratio((-2.47e-3, 2.7e-6, 25.0), 125.0)
    print(f"card ratio at 125 C: {ratio:.6f}")
    assert ratio == pytest.approx(0.780 / (1 - 2.47e-3 * 2 + 2.7e-6 * 4), rel=1e-9)


def test_record_fails_on_a_missing_or_garbled_value(tmp_path):
    kit = kits.kit("sg13g2")
    lines = []
    for index in range(len(passives.TEMPERATURES)):
        for body in kit.resistors:
            lines.append(f"record_{body.key}_{index} = 1000")
    log = "\n".join(lines)
    # A value that holds still differs from every card of the kit
    assert all(row["verdict"] != "pass" for row in passives.record_rows(kit, log, tmp_path))
    for name, text in (("missing", log.replace("record_rsil_5_2 = 1000", "")),
                       ("garbled", log.replace("record_rsil_5_2 = 1000", "record_rsil_5_2 = 1x00"))):
        print(f"a {name} value must fail")
        with pytest.raises(PassiveError, match="record_rsil_5_2"):
            passives.record_rows(kit, text, tmp_path)
