"""Search at every corner"""

import math
from collections import Counter
from dataclasses import dataclass, field

from wingspan.sizing import BudgetError, PartError, SizingError


class ReachError(SizingError):
    """A target that no candidate meets at every corner; best holds the Winner behind the best figure, if any."""

    def __init__(self, message, best=None, value=None):
        super().__init__(message)
        self.best = best
        self.value = value


@dataclass(frozen=True)
class Target:
    """A figure that must reach at least `least` at every corner; scale and unit only print it.

    A miss is measured as the aim over the value less one when ratio is set, as for the GBW, and as the aim less the
    value otherwise. It counts in shortfall units, so that the misses of different figures compare.
    """
    figure: str
    least: float
    name: str
    unit: str = ""
    scale: float = 1.0
    ratio: bool = False
    shortfall_unit: float = 1.0

    def met(self, figures):
        value = figures.get(self.figure)
        return value is not None and math.isfinite(value) and value >= self.least

    def show(self, value):
        if value is None:
            return f"{self.name} not reached"
        return f"{self.name} {value / self.scale:.4g} {self.unit}".rstrip()

    def shortfall(self, value):
        """How far the value falls short of the aim in shortfall units: 0 when met, infinite when not reached."""
        if value is None or not math.isfinite(value) or (self.ratio and value <= 0):
            return math.inf
        short = self.least / value - 1 if self.ratio else self.least - value
        return max(short, 0.0) / self.shortfall_unit

    def missed_words(self, value, corner):
        """A miss in words, such as "PM 67.98 deg against the aim of 68 deg at ss_hot, 0.02 deg short"."""
        aim = f"{self.least / self.scale:.4g} {self.unit}".rstrip()
        if value is None or not math.isfinite(value):
            return f"{self.show(None)} against the aim of {aim} at {corner}"
        if self.ratio:
            short = f"{100 * (1 - value / self.least):.3g}%"
        else:
            short = f"{(self.least - value) / self.scale:.3g} {self.unit}".rstrip()
        return f"{self.show(value)} against the aim of {aim} at {corner}, {short} short"


@dataclass
class Verdict:
    """What one candidate showed: figures holds the corners predicted, in the order they ran.

    A miss also holds the target that bound it, the missed target of the largest shortfall at the corner, and that
    shortfall in shortfall units.
    """
    meets: bool
    figures: dict
    corner: str = None
    missed: tuple = ()
    dropped: str = None
    bound: Target = None
    shortfall: float = None


@dataclass
class Miss:
    """One candidate that failed: its shortfall in shortfall units, what bound it in words, and its current."""
    candidate: object
    shortfall: float
    words: str
    corner: str = None
    current: float = None


@dataclass
class Nearest:
    """The miss of least shortfall of those offered; an equal shortfall goes to the lower current, then to the first.

    Several searches may share one, so that a sizer that searches in batches words one nearest miss for all of them.
    """
    miss: Miss = None
    offered: int = 0

    def offer(self, miss):
        """Keep the miss if it is nearer than the one kept; answers whether it was kept."""
        self.offered += 1
        if self.miss is None or self._rank(miss) < self._rank(self.miss):
            self.miss = miss
            return True
        return False

    @staticmethod
    def _rank(miss):
        return miss.shortfall, math.inf if miss.current is None else miss.current

    def words(self):
        """The nearest miss as a clause, "" if none.

        For example "the nearest candidate misses PM 67.98 deg against the aim of 68 deg at ss_hot, 0.02 deg short".
        """
        return "" if self.miss is None else f"the nearest candidate {self.miss.words}"


@dataclass
class Winner:
    candidate: object
    current: float
    figures: dict


def nearest_words(full, estimate):
    """The nearest miss of the full prediction in words, or of the estimate when no candidate reached the full
    prediction; "" when neither missed."""
    if full.miss is not None:
        return full.words()
    if estimate.miss is not None:
        return f"{estimate.words()} in the estimate, and no candidate reached the full prediction"
    return ""


class Unmoved(Exception):
    """A back-off step whose search failed for reasons that no lower aim moves."""


@dataclass
class Search:
    """Judges candidates at every corner and keeps the least-current one that meets every target.

    predict(candidate, corner) answers a dict of figures. current(candidate) answers what the search
    minimises. A candidate is predicted first at the corner that bound the last candidate, and at the
    others only while it passes. A candidate whose part the kit cannot make (PartError) is dropped.

    A budget limits the predictions by count. The prediction past it raises BudgetError, which is a failure of
    the search and not a refusal of the targets, so let it pass through any handler of SizingError.

    Every failed verdict is offered to nearest, which keeps the miss of least shortfall: the target that bound the
    candidate at the corner where it stopped, measured as that target measures it. Misses that the targets do not
    see, such as a stack short of headroom, are offered with offer(). nearest_words() words the nearest miss for a
    refusal, for example "the nearest candidate misses PM 67.98 deg against the aim of 68 deg at ss_hot, 0.02 deg
    short". The shortfall is taken at the corner where judging stopped, so the candidate may miss by more elsewhere.
    Pass one Nearest to several searches to word one nearest miss for all of them. A sizer that judges a candidate
    again after a miss, say with more current, should leave the search its own Nearest and offer only the last
    verdict of each candidate, as miss(candidate, verdict) gives it, to the Nearest that it words.
    """
    corners: list
    predict: object
    targets: list
    current: object
    order: list = field(default=None)
    best: Winner = None
    judged: int = 0
    predictions: int = 0
    judging: int = 0
    dropped: int = 0
    bindings: Counter = field(default_factory=Counter)
    dropped_reason: str = None
    budget: int = None
    nearest: Nearest = field(default_factory=Nearest)
    busy: bool = field(default=False, repr=False)

    def __post_init__(self):
        self.order = list(self.order or self.corners)
        missing = [corner for corner in self.order if corner not in self.corners]
        if missing or len(self.order) != len(self.corners):
            raise ValueError(f"the corner order {self.order} is not the corner set {self.corners}")

    def figures_at(self, candidate, corner):
        """One prediction, counted; PartError passes through, and a prediction past the budget raises BudgetError."""
        if self.budget is not None and self.predictions >= self.budget:
            done = self.judged - self.busy
            raise BudgetError(f"the search ran out of its budget of {self.budget} predictions after judging {done} "
                              f"candidate{'' if done == 1 else 's'}")
        self.predictions += 1
        return self.predict(candidate, corner)

    def figures_or_drop(self, candidate, corner):
        """One prediction, counted, or None when the candidate needs a part the kit cannot make, which drops it."""
        try:
            return self.figures_at(candidate, corner)
        except PartError as error:
            self.dropped += 1
            self.dropped_reason = str(error)
            return None

    def judge(self, candidate, known=None):
        """The candidate's verdict. known holds figures already predicted, by corner, which are not predicted again."""
        self.judged += 1
        self.busy = True
        try:
            return self._judge(candidate, known or {})
        finally:
            self.busy = False

    def _judge(self, candidate, known):
        figures = {}
        for corner in list(self.order):
            try:
                if corner in known:
                    found = known[corner]
                else:
                    found = self.figures_at(candidate, corner)
                    self.judging += 1
            except PartError as error:
                self.dropped += 1
                self.dropped_reason = str(error)
                return Verdict(False, figures, corner, dropped=str(error))
            figures[corner] = found
            missed = tuple(target for target in self.targets if not target.met(found))
            if missed:
                self._bind(corner)
                bound = max(missed, key=lambda target: target.shortfall(found.get(target.figure)))
                verdict = Verdict(False, figures, corner, missed, bound=bound,
                                  shortfall=bound.shortfall(found.get(bound.figure)))
                self.nearest.offer(self.miss(candidate, verdict))
                return verdict
        cost = self.current(candidate)
        if self.best is None or cost < self.best.current:
            self.best = Winner(candidate, cost, figures)
        return Verdict(True, figures)

    def miss(self, candidate, verdict):
        """The Miss of a failed verdict: the target that bound it, its value and its shortfall where judging stopped."""
        value = verdict.figures[verdict.corner].get(verdict.bound.figure)
        return Miss(candidate, verdict.shortfall, f"misses {verdict.bound.missed_words(value, verdict.corner)}",
                    verdict.corner, self.current(candidate))

    def offer(self, candidate, shortfall, words, corner=None):
        """Offer a miss to the nearest, in shortfall units; words follow "the nearest candidate", as "misses ..."."""
        return self.nearest.offer(Miss(candidate, shortfall, words, corner, self.current(candidate)))

    def nearest_words(self):
        """The nearest miss of this search in words, or "" when no candidate missed."""
        return self.nearest.words()

    def _bind(self, corner):
        # Move the binding corner to the front, because the next candidate is most likely to miss there too
        self.bindings[corner] += 1
        self.order.remove(corner)
        self.order.insert(0, corner)

    def least(self, candidates):
        """The least-current candidate meeting every target at every corner, judged in rising current; None if none."""
        for candidate in sorted(candidates, key=self.current):
            if self.judge(candidate).meets:
                return self.best
        return None

    def summary(self):
        return (f"{self.judged} candidates judged with {self.judging} predictions against {self.judged * len(self.corners)} "
                f"at every corner, {self.predictions - self.judging} more predictions before judging, {self.dropped} "
                f"dropped for parts the kit cannot make")


def reach(run, target, trials, steps=4):
    """The best figure of one target with every other target held, as (value, corner, winner) or None.

    run(least) searches again with the target's least value set to least and answers a Winner or None.
    trials are lower aims in falling order; the first one met is bisected against the one above it.
    The value is the winner's figure at its worst corner.
    """
    above = target.least
    met = None
    for aim in trials:
        winner = run(aim)
        if winner is not None:
            met = (aim, winner)
            break
        above = aim
    if met is None:
        return None
    low, winner = met
    for _ in range(steps):
        middle = math.sqrt(low * above) if low > 0 and above > 0 else 0.5 * (low + above)
        found = run(middle)
        if found is not None:
            low, winner = middle, found
        else:
            above = middle
    corner, value = worst(winner.figures, target)
    return value, corner, winner


def pick(values, sense):
    """The corner of the least (sense "min") or greatest ("max") value: (corner, value). None values lose."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense is min or max, not {sense!r}")
    known = {corner: value for corner, value in values.items() if value is not None and math.isfinite(value)}
    missing = [corner for corner in values if corner not in known]
    if missing:
        return missing[0], None
    if not known:
        raise ValueError("no values to pick the worst from")
    choose = min if sense == "min" else max
    corner = choose(known, key=lambda name: known[name])
    return corner, known[corner]


def worst(figures, target):
    """The corner of the least value of a target's figure over the corners of figures, and that value."""
    return pick({corner: found.get(target.figure) for corner, found in figures.items()}, "min")
