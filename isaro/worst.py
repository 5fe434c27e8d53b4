"""Worst-of selection of a figure across runs."""

import math

MIN_IS_WORSE = "min"
MAX_IS_WORSE = "max"


def worst(figures, direction):
    """Return (value, run) of the worst entry of {run: value}."""
    if direction not in (MIN_IS_WORSE, MAX_IS_WORSE):
        raise ValueError(f"direction must be {MIN_IS_WORSE!r} or {MAX_IS_WORSE!r}, not {direction!r}")
    if not figures:
        raise ValueError("no runs to choose from")
    bad = [run for run, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"runs {bad} have no finite value")

    pick = min if direction == MIN_IS_WORSE else max
    run = pick(figures, key=figures.get)
    return figures[run], run
