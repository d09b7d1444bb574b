"""Selector margin check tests"""

import pytest

from wingspan import spice
from wingspan import selector_margin as margin
from wingspan.gmid import check

CELL = """* made-up selector
.subckt sel A B OUT VDD VSS BIAS
XM1 n1 g1 B VSS nfet w=1 l=1
XM2 n2 BIAS vb VSS nfet
+ w=1 l=1
XM3 n3 BIAS B VSS nfet w=1 l=1
XM4 n4 g1 VSS VSS nfet w=1 l=1
XM5 a5 p1 VDD VDD pfet w=1 l=1
.ends sel
"""
BENCH = """made-up bench
.param code=8 unit=1u
XMOBC bias ref supply supply sky130_fd_pr__pfet_01v8 w=8 l=2
XU inA inB out supply 0 bias sel
.control
op
.endc
.end
"""


def made_up_plan():
    return margin.plan(CELL, BENCH)


def made_up_points(vds=0.5, changes=None, code=8):
    """Points of one code at every state, each loop device at vds unless changes[(device, state)] says otherwise."""
    changes = changes or {}
    points = {}
    for state in margin.STATES:
        held = {device: changes.get((device, state), vds) for device in margin.LOOP}
        points[code, state] = margin.Point(held, headroom=0.3, vsg=0.8)
    return points


VALUES = {"v(xu.n1)": 0.40, "v(inb)": 0.15, "v(xu.n2)": 0.60, "v(xu.vb)": 0.20, "v(xu.n3)": 0.90, "v(xu.n4)": 0.55,
          "v(supply)": 1.8, "v(bias)": 1.6, "v(xu.p1)": 1.0, "@m.xmobc.msky130_fd_pr__pfet_01v8[vdsat]": -0.12}


def printed(plan, skip=None, garble=None):
    """The stdout of a made-up run at VALUES, the code and the inputs as each point line names them.

    skip leaves out one (code, state, vector) line; garble replaces v(xu.n2) at code 8 in1=25% in2=100%.
    """
    lines = []
    for code in margin.CODES:
        for in1, in2 in margin.STATES:
            lines += [f"margin: code={code} in1={in1} in2={in2}", "No. of Data Rows : 1"]
            for vector in plan.vectors():
                if (code, (in1, in2), vector) == skip:
                    continue
                value = {margin.CODE_VECTOR: code, "@vp1[dc]": in1, "@vp2[dc]": in2}.get(vector, VALUES.get(vector, 0.5))
                text = f"{value:e}"
                if garble and (code, (in1, in2), vector) == (8, (25, 100), "v(xu.n2)"):
                    text = garble
                lines.append(f"{vector} = {text}")
    return "\n".join(lines) + "\n"


def test_required_margin_by_hand():
    # Hand calculation: 4 kT/q at 300.15 K is 4 x 8.617333e-5 x 300.15 = 103.46 mV, plus 50 mV gives 153.46 mV.
    # At 398.15 K it is 137.24 mV, plus 50 mV gives 187.24 mV.
    print(f"required at 27 C {margin.required(27) * 1e3:.2f} mV, at 125 C {margin.required(125) * 1e3:.2f} mV")
    assert margin.required(27) == pytest.approx(0.1534, abs=1e-4)
    assert margin.required(125) == pytest.approx(0.1872, abs=1e-4)


@pytest.mark.parametrize("temp", [27, 125])
@pytest.mark.parametrize("device", margin.LOOP)
def test_one_millivolt_each_side_of_the_margin(temp, device):
    needs = margin.required(temp)
    state = (10, 120)
    print(f"{device} at {temp} C needs {needs:.4f} V; trying 1 mV short and 1 mV inside")
    short = margin.judge("tt", temp, made_up_points(changes={(device, state): needs - 0.001}))
    assert [(failure.device, failure.state) for failure in short] == [(device, state)]
    assert short[0].short_mv == pytest.approx(1.0, abs=1e-6)
    assert short[0].key == f"miss:minsel_margin:{device}:tt:code8"
    assert "short by 1 mV" in str(short[0])
    assert margin.judge("tt", temp, made_up_points(changes={(device, state): needs + 0.001})) == []


@pytest.mark.parametrize("order", ["first", "second"])
def test_least_margin_over_states(order):
    needs = margin.required(27)
    states = [(10, 12), (25, 100)]
    values = [needs - 0.002, needs - 0.010]
    if order == "second":
        values.reverse()
    print(f"M2 at {states[0]} {values[0]:.4f} V and at {states[1]} {values[1]:.4f} V")
    points = made_up_points(changes={("M2", state): value for state, value in zip(states, values)})
    failures = margin.judge("tt", 27, points)
    assert len(failures) == 1
    assert failures[0].state == states[values.index(min(values))]
    assert failures[0].short_mv == pytest.approx(10.0, abs=1e-6)
    assert float(margin.rows("tt", points)[0]["M2_vds_mv"]) == pytest.approx(min(values) * 1e3, abs=0.05)


def test_m1_and_m4_judged_only_where_in1_below_in2():
    reversed_states = [(in1, in2) for in1, in2 in margin.STATES if in1 > in2]
    print(f"M1 and M4 at 1 mV in {reversed_states}")
    tiny = {(device, state): 0.001 for device in ("M1", "M4") for state in reversed_states}
    assert margin.judge("tt", 27, made_up_points(changes=tiny)) == []
    failures = margin.judge("tt", 27, made_up_points(changes={("M1", (25, 100)): 0.001}))
    assert [failure.key for failure in failures] == ["miss:minsel_margin:M1:tt:code8"]


def test_converter_headroom_judged_at_code_15_and_slow_1v62():
    points = made_up_points(code=15)
    points[15, (10, 12)] = margin.Point(points[15, (10, 12)].vds, headroom=0.049, vsg=0.8)
    print("MOBC headroom 49 mV at code 15")
    failures = margin.judge("slow_1v62", -40, points)
    assert [failure.key for failure in failures] == ["miss:minsel_margin:MOBC:slow_1v62:code15"]
    assert margin.judge("tt", 27, points) == []


def test_plan_reads_nets_from_the_netlists():
    plan = made_up_plan()
    print(plan)
    assert plan.terminals["M1"] == ("v(xu.n1)", "v(xu.g1)", "v(inb)")
    assert plan.terminals["M2"] == ("v(xu.n2)", "v(bias)", "v(xu.vb)")
    assert plan.terminals["M4"] == ("v(xu.n4)", "v(xu.g1)", "0")
    assert plan.terminals["M5"] == ("v(xu.a5)", "v(xu.p1)", "v(supply)")
    assert plan.terminals["MOBC"] == ("v(bias)", "v(ref)", "v(supply)")
    assert plan.vdsat == "@m.xmobc.msky130_fd_pr__pfet_01v8[vdsat]"


def test_deck_replaces_code_and_control():
    deck = margin.deck("tt", BENCH, made_up_plan())
    print(deck[-600:])
    assert ".param unit=1u" in deck
    assert ".param code=8" not in deck and ".param code=0" in deck
    assert deck.count(".control") == 1
    assert deck.count("alterparam code=") == len(margin.CODES)
    assert deck.count("\nop\n") == len(margin.CODES) * len(margin.STATES)


def test_parse_reads_every_point():
    plan = made_up_plan()
    points = margin.parse(printed(plan), plan)
    print(f"{len(points)} points read")
    assert len(points) == len(margin.CODES) * len(margin.STATES)
    point = margin.figures(plan, points[8, (10, 120)])
    print(point)
    # By hand from VALUES: M1 0.40 - 0.15, M2 0.60 - 0.20, M3 0.90 - 0.15, M4 0.55 - 0 (its source on VSS),
    # headroom 1.8 - 1.6 - |-0.12|, VSG of M5 1.8 - 1.0
    assert point.vds == pytest.approx({"M1": 0.25, "M2": 0.40, "M3": 0.75, "M4": 0.55})
    assert point.headroom == pytest.approx(0.08)
    assert point.vsg == pytest.approx(0.8)


@pytest.mark.parametrize("garble", ["abc", "nan", "5.0e-01junk"])
def test_parse_raises_on_a_garbled_value(garble):
    plan = made_up_plan()
    print(f"v(xu.n2) reads {garble!r}")
    with pytest.raises(margin.MarginError, match="v\\(xu.n2\\)"):
        margin.parse(printed(plan, garble=garble), plan)


def test_parse_raises_on_a_missing_value():
    plan = made_up_plan()
    print("v(xu.n3) left out at code 15 in1=100% in2=25%")
    with pytest.raises(margin.MarginError, match="printed no v\\(xu.n3\\)"):
        margin.parse(printed(plan, skip=(15, (100, 25), "v(xu.n3)")), plan)


def test_parse_raises_on_a_missing_point():
    plan = made_up_plan()
    text = printed(plan)
    cut = text.index("margin: code=15")
    print("the run stops before code 15")
    with pytest.raises(margin.MarginError, match="no operating point for code 15"):
        margin.parse(text[:cut], plan)


def test_parse_raises_on_a_point_at_the_wrong_code():
    plan = made_up_plan()
    text = printed(plan).replace(f"{margin.CODE_VECTOR} = {15:e}", f"{margin.CODE_VECTOR} = {8:e}")
    print("code 15 points print code 8")
    with pytest.raises(margin.MarginError, match="ran at code 8"):
        margin.parse(text, plan)


def test_failed_run_raises(monkeypatch, tmp_path):
    def failed(kit, folder, name, deck, environment=None, init=()):
        return spice.Finished(1, "", "Error: made-up failure", 0.1)

    monkeypatch.setattr(margin.spice, "run", failed)
    print("ngspice stands in with exit code 1")
    with pytest.raises(margin.MarginError, match="exited with 1"):
        margin.run_corner("tt", tmp_path, made_up_plan(), BENCH)


def test_failing_keys_match_pending(tmp_path):
    print("run the margin check on the committed cell and bench at every corner")
    table, failures = margin.run(build=tmp_path)
    print(margin.format_table(table))
    for failure in failures:
        print(f"{failure} ({failure.key})")
    failing = {failure.key for failure in failures}
    listed = {key for key in check.listed_misses() if key.startswith(margin.PREFIX + ":")}
    unlisted, stale = sorted(failing - listed), sorted(listed - failing)
    for key in unlisted:
        print(f"fails but is not listed in signoff/pending: {key}")
    for key in stale:
        print(f"listed in signoff/pending but passes: {key}")
    assert len(table) == len(margin.corners()) * len(margin.CODES)
    assert failing == listed, f"{len(unlisted)} failing keys not listed, {len(stale)} listed keys that pass"
