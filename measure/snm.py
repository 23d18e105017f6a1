# ============================================================================
# snm.py    hold SNM from ramped series noise sources
# ============================================================================
"""Seevinck's SNM: the largest series noise voltage that keeps the state.

The two series sources are ramped slowly in a transient, first against one
stored state until the cell flips, then back through zero against the other.
The SNM of a state is the noise voltage at which its storage nodes cross.
"""


def ramp_value(points, time):
    """The value of a PWL ramp, (time, value) points in rising time, at TIME."""
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("a ramp needs two or more points in rising time")
    if not points[0][0] <= time <= points[-1][0]:
        raise ValueError(f"time {time:g} is outside the ramp")
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError("unreachable")


def flip_snm(points, crossing, window):
    """|noise| at the crossing time CROSSING, which must lie inside WINDOW.

    WINDOW is the (start, end) of the ramp segment that pushes the state. A
    crossing outside it means the cell flipped before the push or never did.
    """
    start, end = window
    if not start <= crossing <= end:
        raise ValueError(f"the cell crossed at {crossing:g} s, outside the push "
                         f"from {start:g} to {end:g} s")
    return abs(ramp_value(points, crossing))


def cell_snm(one, zero):
    """The cell's SNM, the smaller of its two states' figures."""
    if one < 0 or zero < 0:
        raise ValueError("an SNM is never negative")
    return min(one, zero)
