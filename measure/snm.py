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


# ---------------------------------------------------------------- row loss
# A cell has lost its data once the difference between its storage nodes has
# fallen below this share of its settled value. A flipped cell crosses zero;
# a cell of a collapsed row ends with both nodes near VG, so it never crosses.
LOSS_SHARE = 0.25


def first_loss(times, differences, start):
    """(time, cell) of the first cell of a row to lose its data after START.

    DIFFERENCES[k] lists cell k's storage-node difference at TIMES, signed so
    that the stored state is positive. The settled value is the one at START.
    Returns None when every cell keeps its data to the end. The loss time is
    interpolated between time points, and ties go to the lower cell index.
    """
    if any(len(cell) != len(times) for cell in differences):
        raise ValueError("a cell's waveform does not match the time points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("time runs backwards")
    first = None
    for cell, values in enumerate(differences):
        settled = None
        for index, time in enumerate(times):
            if time < start:
                continue
            if settled is None:
                settled = values[index]
                if settled <= 0:
                    raise ValueError(f"cell {cell} does not hold its state at {start:g} s")
                threshold = LOSS_SHARE * settled
                continue
            if values[index] < threshold:
                before, after = values[index - 1], values[index]
                t0, t1 = times[index - 1], times[index]
                share = (before - threshold) / (before - after) if before != after else 1.0
                lost = t0 + share * (t1 - t0)
                if first is None or lost < first[0]:
                    first = (lost, cell)
                break
        if settled is None:
            raise ValueError(f"no time point after {start:g} s")
    return first
