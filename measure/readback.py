# ============================================================================
# readback.py    bit-error count of a read-back
# ============================================================================
"""Turns sampled dout voltages into wrong bits against the expected words."""

# a level between these fractions of vdd is neither a 0 nor a 1
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7


def level(volts, vdd):
    """1, 0, or None for a voltage that is not a clean logic level."""
    if volts >= HIGH_FRACTION * vdd:
        return 1
    if volts <= LOW_FRACTION * vdd:
        return 0
    return None


def word_errors(expected, volts, vdd, width=16):
    """Wrong bits of one word: VOLTS[bit] against bit BIT of EXPECTED.

    An undecided level counts as wrong.
    """
    if len(volts) != width:
        raise ValueError(f"expected {width} bits, got {len(volts)}")
    errors = 0
    for bit, value in enumerate(volts):
        if level(value, vdd) != (expected >> bit) & 1:
            errors += 1
    return errors


def count_errors(expected_words, measured, vdd, width=16):
    """Total wrong bits over a read-back.

    EXPECTED_WORDS maps a read's label to its word, MEASURED maps the same
    label to the list of dout voltages. A read that is missing on either side
    is an error, never a pass.
    """
    if set(expected_words) != set(measured):
        missing = sorted(set(expected_words) ^ set(measured))
        raise ValueError(f"reads without a partner: {missing[:4]}")
    return sum(word_errors(expected_words[label], measured[label], vdd, width)
               for label in expected_words)


def checkerboard(row, inverse=False, width=16):
    """The checkerboard word of ROW: bit c is (row + c) odd, or its inverse."""
    word = 0
    for column in range(width):
        bit = (row + column) % 2
        if inverse:
            bit ^= 1
        word |= bit << column
    return word


def stored_word(q_volts, qb_volts):
    """The stored word of a row from its cells' Q and QB (stored bit = QB > Q)."""
    if len(q_volts) != len(qb_volts):
        raise ValueError("Q and QB lists differ in length")
    word = 0
    for column, (q, qb) in enumerate(zip(q_volts, qb_volts)):
        if qb > q:
            word |= 1 << column
    return word
