"""Search at every corner"""

import pytest

from wingspan.sizing import PartError, SizingError, search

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


# Nearest miss and budget

# A GBW aim measured as a ratio and a PM aim as a difference, each over its shortfall unit
RATIO_AIMS = [search.Target("gbw", 21e6, "GBW", "MHz", 1e6, True, 0.05),
              search.Target("pm", 68.0, "PM", "deg", shortfall_unit=3.0)]


def aims_search():
    def predict(candidate, corner):
        return candidate[2][corner]

    return search.Search(list(CORNERS), predict, RATIO_AIMS, lambda candidate: candidate[1])


def test_the_nearest_miss_is_the_least_shortfall_in_either_order():
    # 1% short of the GBW aim weighs 0.2, 0.3 deg short of the PM aim weighs 0.1, so the PM miss is nearer
    met = {"gbw": 30e6, "pm": 80.0}
    gbw_miss = ("gbw miss", 1.0, {"tt": met, "ss_hot": {"gbw": 21e6 / 1.01, "pm": 80.0}, "ff_hot": met})
    pm_miss = ("pm miss", 2.0, {"tt": met, "ss_hot": met, "ff_hot": {"gbw": 30e6, "pm": 67.7}})
    for order in ((gbw_miss, pm_miss), (pm_miss, gbw_miss)):
        found = aims_search()
        for candidate in order:
            assert not found.judge(candidate).meets
        words = found.nearest_words()
        print(f"{[entry[0] for entry in order]}: {words}")
        assert found.nearest.miss.candidate is pm_miss
        assert words == "the nearest candidate misses PM 67.7 deg against the aim of 68 deg at ff_hot, 0.3 deg short"


def test_the_nearest_miss_of_one_figure_is_the_smaller_shortfall_in_either_order():
    met = {"gbw": 30e6, "pm": 80.0}
    far = ("far", 1.0, {"tt": {"gbw": 18e6, "pm": 80.0}, "ss_hot": met, "ff_hot": met})
    near = ("near", 3.0, {"tt": {"gbw": 20.5e6, "pm": 80.0}, "ss_hot": met, "ff_hot": met})
    for order in ((far, near), (near, far)):
        found = aims_search()
        for candidate in order:
            found.judge(candidate)
        print(f"{[entry[0] for entry in order]}: {found.nearest_words()}")
        assert found.nearest.miss.candidate is near
        assert found.nearest.miss.shortfall == pytest.approx((21 / 20.5 - 1) / 0.05)
        assert "GBW 20.5 MHz against the aim of 21 MHz at tt, 2.38% short" in found.nearest_words()


def test_an_equal_shortfall_goes_to_the_lower_current_in_either_order():
    cheap = search.Miss("cheap", 0.5, "misses the cheap way", "tt", 1.0)
    dear = search.Miss("dear", 0.5, "misses the dear way", "tt", 2.0)
    for order in ((cheap, dear), (dear, cheap)):
        nearest = search.Nearest()
        for miss in order:
            nearest.offer(miss)
        print(f"{[miss.candidate for miss in order]}: {nearest.words()}")
        assert nearest.miss is cheap and nearest.offered == 2


def test_a_shared_nearest_takes_misses_of_several_searches_and_offers():
    nearest = search.Nearest()
    first, second = aims_search(), aims_search()
    first.nearest = second.nearest = nearest
    met = {"gbw": 30e6, "pm": 80.0}
    first.judge(("pm 2 deg", 1.0, {"tt": {"gbw": 30e6, "pm": 66.0}, "ss_hot": met, "ff_hot": met}))
    second.judge(("pm 1 deg", 1.0, {"tt": {"gbw": 30e6, "pm": 67.0}, "ss_hot": met, "ff_hot": met}))
    # A miss that the targets do not see, such as a stack 10 mV short, in units of 25 mV
    second.offer("stack", 0.4, "fails headroom: stack M7 at tt is 10 mV short", "tt")
    print(nearest.words())
    assert nearest.miss.candidate[0] == "pm 1 deg" and nearest.offered == 3
    assert not search.Nearest().words()


def test_a_spent_budget_raises_a_budget_error_and_not_a_refusal():
    log = []
    found = toy_search(log)
    found.budget = 4
    passing = ("passing", 1.0, {"tt": 12.0, "ss_hot": 12.0, "ff_hot": 12.0})
    assert found.judge(passing).meets
    with pytest.raises(SizingError) as caught:
        found.judge(("second", 2.0, {"tt": 12.0, "ss_hot": 12.0, "ff_hot": 12.0}))
    print(f"after {log}: {caught.value}")
    assert isinstance(caught.value, search.BudgetError) and not isinstance(caught.value, search.ReachError)
    assert str(caught.value) == "the search ran out of its budget of 4 predictions after judging 1 candidate"
    assert found.predictions == 4 and len(log) == 4
