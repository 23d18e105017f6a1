# ============================================================================
# trim.py    hold-code choice from a retention sweep
# ============================================================================
"""The trim rule: lowest retaining code plus two, capped at 15, no wrap."""

TOP_CODE = 15
MARGIN_CODES = 2


def lowest_retaining(retains):
    """Step down from code 15 and stop at the first code that fails.

    RETAINS maps every code 0..15 to True or False. Returns the last code
    that retained, or None when code 15 itself fails.
    """
    missing = [code for code in range(TOP_CODE + 1) if code not in retains]
    if missing:
        raise ValueError(f"codes not swept: {missing}")
    lowest = None
    for code in range(TOP_CODE, -1, -1):
        if not retains[code]:
            break
        lowest = code
    return lowest


def trimmed_code(retains):
    """The code that the trim keeps, or None when nothing retains."""
    lowest = lowest_retaining(retains)
    if lowest is None:
        return None
    return min(lowest + MARGIN_CODES, TOP_CODE)
