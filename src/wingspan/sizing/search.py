"""Search at every corner"""

import math
from collections import Counter
from dataclasses import dataclass, field

from wingspan.sizing import PartError, SizingError


class ReachError(SizingError):
    """A target that no candidate meets at every corner; best holds the Winner behind the best figure, if any."""

    def __init__(self, message, best=None, value=None):
        super().__init__(message)
        self.best = best
        self.value = value


@dataclass(frozen=True)
class Target:
    """A figure that must reach at least `least` at every corner; scale and unit only print it."""
    figure: str
    least: float
    name: str
    unit: str = ""
    scale: float = 1.0

    def met(self, figures):
        value = figures.get(self.figure)
        return value is not None and math.isfinite(value) and value >= self.least

    def show(self, value):
        if value is None:
            return f"{self.name} not reached"
        return f"{self.name} {value / self.scale:.4g} {self.unit}".rstrip()


@dataclass
class Verdict:
    """What one candidate showed: figures holds the corners predicted, in the order they ran."""
    meets: bool
    figures: dict
    corner: str = None
    missed: tuple = ()
    dropped: str = None


@dataclass
class Winner:
    candidate: object
    current: float
    figures: dict


@dataclass
class Search:
    """Judges candidates at every corner and keeps the least-current one that meets every target.

    predict(candidate, corner) answers a dict of figures. current(candidate) answers what the search
    minimises. A candidate is predicted first at the corner that bound the last candidate, and at the
    others only while it passes. A candidate whose part the kit cannot make (PartError) is dropped.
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

    def __post_init__(self):
        self.order = list(self.order or self.corners)
        missing = [corner for corner in self.order if corner not in self.corners]
        if missing or len(self.order) != len(self.corners):
            raise ValueError(f"the corner order {self.order} is not the corner set {self.corners}")

    def figures_at(self, candidate, corner):
        """One prediction, counted; PartError passes through."""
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
        figures = {}
        for corner in list(self.order):
            try:
                if known and corner in known:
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
                return Verdict(False, figures, corner, missed)
        cost = self.current(candidate)
        if self.best is None or cost < self.best.current:
            self.best = Winner(candidate, cost, figures)
        return Verdict(True, figures)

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
