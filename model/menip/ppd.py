# ==============================================================================
# ppd.py        Paired pseudo-differential map, encoder and decoder
# ==============================================================================

"""PPD map of three bits onto the odd (O) and even (E) wire pairs.

The equations follow the encoder and decoder of "A 16.5-Tb/s/mm Noise-Tolerant
Transceiver with Crosstalk-Equalized Twisted Channel and Paired
Pseudo-Differential Signaling", Fig. 3. A pair symbol is +1 for wires (1, 0),
0 for (0, 0) and -1 for (0, 1).
"""

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

# ABC -> (O, E), the eight rows that RTL, model and benches share
MAP = {
    (1, 1, 1): (+1, 0),
    (1, 1, 0): (+1, -1),
    (1, 0, 1): (0, 0),
    (1, 0, 0): (0, -1),
    (0, 1, 1): (-1, +1),
    (0, 1, 0): (-1, 0),
    (0, 0, 1): (0, +1),
    (0, 0, 0): (-1, -1),
}


def encode_wires(a, b, c):
    """Wire levels (P_O, N_O, P_E, N_E) of one code word."""
    p_odd = a & b
    n_odd = (1 - a) & (b | (1 - c))
    p_even = (1 - a) & c
    n_even = (a | (1 - b)) & (1 - c)
    return p_odd, n_odd, p_even, n_even


def pair_symbol(positive, negative):
    """Pair symbol of two wire levels; (1, 1) is illegal."""
    if positive and negative:
        raise ValueError("pair carries (1, 1)")
    return positive - negative


def encode(a, b, c):
    """Pair symbols (O, E) of one code word, from the wire equations."""
    p_odd, n_odd, p_even, n_even = encode_wires(a, b, c)
    return pair_symbol(p_odd, n_odd), pair_symbol(p_even, n_even)


def thresholds(symbol):
    """Decisions (H, L) of a pair: above its H threshold, above its L threshold."""
    return int(symbol > 0), int(symbol >= 0)


def decode(odd, even):
    """Bits ABC from the two pairs' slicer decisions."""
    high_odd, low_odd = thresholds(odd)
    high_even, low_even = thresholds(even)
    a = low_odd & (1 - high_even)
    b = ((1 - low_odd) & low_even) | high_odd
    c = (low_odd & low_even) | high_even
    return a, b, c


def symbol_from_decisions(high, below_low):
    """Pair symbol from an H decision and an L slicer output.

    The L slicer sees the pair inverted, so its output is 1 when the pair is
    below the L threshold. An H of 1 with the pair below L is no symbol and
    gives None.
    """
    if high and below_low:
        return None
    if high:
        return +1
    return -1 if below_low else 0
