"""Search at every corner"""

import pytest

from wingspan.sizing import PartError, passives, search

CORNERS = ["tt", "ss_hot", "ff_hot"]
# Each made-up candidate is (name, current, {corner: gbw}); a None gbw stands for a part the kit cannot make
GOAL = [search.Target("gbw", 10.0, "GBW", "MHz")]


def toy_search(log):
    def predict(candidate, corner):
        log.append((candidate[0], corner))
        value = candidate[2][corner]
        if value is None:
            raise PartError(f"{candidate[0]} needs a resistor under the fixed head")
        return {"gbw": value}

    return search.Search(list(CORNERS), predict, GOAL, lambda candidate: candidate[1])


def test_a_miss_stops_the_candidate_and_its_corner_is_predicted_first_next():
    log = []
    found = toy_search(log)
    first = ("first", 1.0, {"tt": 12.0, "ss_hot": 9.0, "ff_hot": 12.0})
    second = ("second", 2.0, {"tt": 12.0, "ss_hot": 9.5, "ff_hot": 12.0})
    verdict = found.judge(first)
    print(f"first: {log}")
    assert not verdict.meets and verdict.corner == "ss_hot" and log == [("first", "tt"), ("first", "ss_hot")]
    assert found.order[0] == "ss_hot"
    log.clear()
    verdict = found.judge(second)
    print(f"second: {log}")
    assert not verdict.meets and log == [("second", "ss_hot")]
    assert found.judging == 3 and found.judged == 2


def test_the_least_current_that_meets_every_corner_wins_in_either_order():
    cheap_miss = ("cheap", 1.0, {"tt": 12.0, "ss_hot": 9.99, "ff_hot": 12.0})
    middle = ("middle", 2.0, {"tt": 10.0, "ss_hot": 10.0, "ff_hot": 10.0})
    dear = ("dear", 3.0, {"tt": 20.0, "ss_hot": 20.0, "ff_hot": 20.0})
    for candidates in ([cheap_miss, middle, dear], [dear, middle, cheap_miss]):
        found = toy_search([])
        winner = found.least(candidates)
        print(f"{[entry[0] for entry in candidates]}: {winner.candidate[0]}")
        assert winner.candidate is middle and set(winner.figures) == set(CORNERS)
    # A candidate judged alone keeps the least current so far
    found = toy_search([])
    for candidate in (dear, middle):
        assert found.judge(candidate).meets
    assert found.best.candidate is middle


def test_a_part_the_kit_cannot_make_drops_the_candidate_only():
    log = []
    found = toy_search(log)
    unmakeable = ("unmakeable", 0.5, {"tt": 12.0, "ss_hot": None, "ff_hot": 12.0})
    makeable = ("makeable", 1.0, {"tt": 11.0, "ss_hot": 11.0, "ff_hot": 11.0})
    winner = found.least([unmakeable, makeable])
    print(f"dropped {found.dropped}: {found.dropped_reason}; winner {winner.candidate[0]}")
    assert found.dropped == 1 and "fixed head" in found.dropped_reason
    assert winner.candidate is makeable


def test_none_meeting_answers_none_and_a_missing_figure_misses():
    found = toy_search([])
    assert found.least([("low", 1.0, {"tt": 9.0, "ss_hot": 9.0, "ff_hot": 9.0})]) is None
    assert not GOAL[0].met({"gbw": None}) and not GOAL[0].met({"gbw": float("nan")})
    assert GOAL[0].met({"gbw": 10.0}) and not GOAL[0].met({"gbw": 9.999})


def test_reach_bisects_to_the_best_figure_met():
    # The made-up sizer meets any GBW aim up to 7 MHz and reaches 2% over its aim at the worst corner
    asked = []

    def run(least):
        asked.append(least)
        if least > 7.0:
            return None
        return search.Winner(("sized", least), least, {"tt": {"gbw": 1.5 * least}, "ss_hot": {"gbw": 1.02 * least}})

    value, corner, winner = search.reach(run, GOAL[0], [10.0 / 2 ** step for step in range(1, 9)], steps=6)
    print(f"asked {[round(aim, 3) for aim in asked]}, best {value:.3f} at {corner}")
    assert corner == "ss_hot" and winner.candidate[1] <= 7.0
    assert 7.0 * 1.02 * 2 ** (-1 / 64) <= value <= 7.0 * 1.02
    assert search.reach(lambda least: None, GOAL[0], [5.0, 2.5]) is None


def test_the_corner_order_must_be_the_corner_set():
    with pytest.raises(ValueError):
        search.Search(list(CORNERS), None, GOAL, None, order=["tt", "ss_hot"])


def test_a_resistor_under_the_fixed_head_is_a_part_error():
    # The SKY130 case that stopped the first sizer: 695.515 ohm against the fixed 963.314 ohm
    parts = passives.Passives("sky130", "tt", 2e-15, 1e-16, 963.314, 1000.0, 1e-16, 1e-16)
    with pytest.raises(PartError, match="695.515 ohm is under the resistor's fixed 963.314 ohm"):
        parts.resistor_length(695.515)
    assert parts.resistor_length(963.314 + 1000.0) == pytest.approx(1.0)
