# ============================================================================
# curves.py    waveform tables of the curve benches
# ============================================================================
"""Reads ngspice's wrdata tables and samples staircase runs."""
import bisect
import math


def read_wrdata(path, vectors):
    """Rows of (time, value, value, ...) from a wrdata file of VECTORS vectors.

    wrdata writes a time column before every vector; they must agree. A short
    or unreadable row is an error.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            times = values[0::2]
            if any(abs(t - times[0]) > 1e-12 * max(1.0, abs(times[0])) for t in times):
                raise ValueError(f"{path}:{number}: the vectors' times disagree")
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: a value is not finite")
            rows.append([times[0]] + values[1::2])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return rows


def sample(rows, time):
    """Every vector at TIME, interpolated linearly between time points."""
    times = [row[0] for row in rows]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"time {time:g} is outside the run ({times[0]:g} to {times[-1]:g})")
    index = bisect.bisect_left(times, time)
    if times[index] == time or index == 0:
        return list(rows[index])
    before, after = rows[index - 1], rows[index]
    share = (time - before[0]) / (after[0] - before[0])
    return [a + share * (b - a) for a, b in zip(before, after)]


def stair_ends(rows, stair, count, before):
    """The sample BEFORE seconds ahead of the end of each of COUNT stairs.

    ngspice need not place a time point on a stair's edge, so BEFORE must
    exceed the largest time step, or the sample mixes two stairs.
    """
    return [sample(rows, (index + 1) * stair - before) for index in range(count)]


def stair_drift(rows, stair, index, column, before):
    """How far vector COLUMN moved from the middle of stair INDEX to its end sample."""
    middle = sample(rows, (index + 0.5) * stair)[column]
    end = sample(rows, (index + 1) * stair - before)[column]
    return abs(end - middle)


def window_mean(rows, column, start, end):
    """Time average of vector COLUMN from START to END, trapezoidal between time points."""
    if not end > start:
        raise ValueError("a window needs its end after its start")
    points = [(start, sample(rows, start)[column])]
    points += [(row[0], row[column]) for row in rows if start < row[0] < end]
    points.append((end, sample(rows, end)[column]))
    area = sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(points, points[1:]))
    return area / (end - start)


def settling_time(rows, column, end, band):
    """When vector COLUMN last came within BAND of its value at END, interpolated.

    0 when it never left that band before END.
    """
    final = sample(rows, end)[column]
    before = [row for row in rows if row[0] < end]
    outside = [index for index, row in enumerate(before) if abs(row[column] - final) > band]
    if not outside:
        return 0.0
    last = before[outside[-1]]
    after = before[outside[-1] + 1] if outside[-1] + 1 < len(before) else sample(rows, end)
    distance = abs(last[column] - final) - band
    share = distance / (distance + band - abs(after[column] - final))
    return last[0] + share * (after[0] - last[0])
