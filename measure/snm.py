# ============================================================================
# snm.py    hold SNM from stepped series noise sources
# ============================================================================
"""Seevinck's SNM: the largest series noise voltage that keeps the state.

A DC sweep steps the two series sources together from 0 upwards while the
cell starts in a seeded state. The state is kept while the stored node stays
above its partner. The SNM of one state is the last step before the first
flip; the cell's SNM is the smaller of its two states.
"""


def state_snm(noise, high, low):
    """The last noise voltage of the sweep at which HIGH is still above LOW.

    NOISE must rise strictly. A sweep that starts flipped gives 0, and one
    that never flips gives its last step, which the caller must treat as a
    lower bound.
    """
    if not (len(noise) == len(high) == len(low)) or not noise:
        raise ValueError("sweep vectors are empty or differ in length")
    if any(b <= a for a, b in zip(noise, noise[1:])):
        raise ValueError("noise voltage does not rise strictly")
    if high[0] <= low[0]:
        return 0.0
    kept = noise[0]
    for vn, h, l in zip(noise, high, low):
        if h <= l:
            break
        kept = vn
    return kept


def flipped(noise, high, low):
    """True when the sweep reaches a flip, so its SNM is not a lower bound."""
    return any(h <= l for h, l in zip(high, low))


def cell_snm(state_one, state_zero):
    """The cell's SNM from the two seeded states' (noise, high, low) sweeps."""
    return min(state_snm(*state_one), state_snm(*state_zero))
