import math

from orach_tiles.spice import MODELS, simulate  # noqa: F401


def agrees(measured, expected, tolerance):
    """Whether a measured figure lies within a relative tolerance of the expected one."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0:
        raise ValueError(f"cannot compare {measured} with {expected}")
    return abs(measured / expected - 1) <= tolerance
