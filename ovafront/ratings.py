from dataclasses import dataclass

from .errors import InputError

# KIT RATINGS
# npn13G2 (process specification, section 3.1), least values
BVCEO_V = 1.4
BVCBO_V = 3.8
BVEBO_V = 1.0
ICMAX_MA = 3.5  # per emitter
# The wiring's current densities hold for 11 years at this temperature (section 2.15)
WIRING_C = 105.0


@dataclass(frozen=True)
class Check:
    label: str
    column: str
    kind: str  # "max" or "min"
    limit: float
    unit: str

    def holds(self, value):
        return value <= self.limit if self.kind == "max" else value > self.limit

    def text(self, value):
        return f"{self.label} {value:.3f} {self.unit}".rstrip()


@dataclass(frozen=True)
class Rating:
    value: float
    check: Check  # the check that sets the rating, or the closest one when nothing above was run
    worst: tuple  # (corner, value) of that check at the rating
    beyond: tuple  # (step, corner, value) of its first miss above the rating, or None


def tone_checks(core_ma):
    return [
        Check("Q2 Vce", "q2_vce_max_v", "max", BVCEO_V, "V"),
        Check("Q1 Vce", "q1_vce_max_v", "max", BVCEO_V, "V"),
        Check("Q1 reverse Vbe", "q1_vbe_rev_v", "max", BVEBO_V, "V"),
        Check("Q2 reverse Vbe", "q2_vbe_rev_v", "max", BVEBO_V, "V"),
        Check("Q2 base current", "q2_base_ua", "min", 0.0, "uA"),
        Check("core current", "core_ma", "max", core_ma, "mA"),
    ]


def worst_of(check, values):
    """(corner, value) farthest towards the check's limit; values is [(corner, value)] in any order."""
    if not values:
        raise InputError(f"no values for {check.label}")
    pick = max if check.kind == "max" else min
    return pick(values, key=lambda item: item[1])


def margin(check, value):
    """Distance to the limit over the limit's scale, negative past it."""
    scale = abs(check.limit) or 1.0
    return (check.limit - value) / scale if check.kind == "max" else (value - check.limit) / scale


def highest_holding(steps, checks):
    """Highest step at which every check holds at every corner, at that step and every step under it.

    steps is [(step, {corner: {column: value}})] with steps rising.
    """
    if not steps:
        raise InputError("no steps to rate")
    if any(later[0] <= earlier[0] for earlier, later in zip(steps, steps[1:])):
        raise InputError("the steps do not rise")
    rated = None
    for index, (step, corners) in enumerate(steps):
        misses = []
        for check in checks:
            values = [(corner, figures[check.column]) for corner, figures in corners.items()]
            corner, value = worst_of(check, values)
            if not check.holds(value):
                misses.append((check, corner, value))
        if misses:
            if rated is None:
                check, corner, value = misses[0]
                raise InputError(f"{check.text(value)} at {corner} misses its limit at the first step, {step:g}")
            check, corner, value = misses[0]
            below = steps[index - 1][1]
            worst = worst_of(check, [(name, figures[check.column]) for name, figures in below.items()])
            return Rating(rated, check, worst, (step, corner, value))
        rated = step

    # Every step held: name the check with the least margin at the top step
    top = steps[-1][1]
    closest = min(checks, key=lambda check: margin(check, worst_of(check, [(name, figures[check.column]) for name, figures in top.items()])[1]))
    worst = worst_of(closest, [(name, figures[closest.column]) for name, figures in top.items()])
    return Rating(rated, closest, worst, None)
