# ==============================================================================
# prbs.py        PRBS generators and PPD-coded wire streams
# ==============================================================================

import numpy as np

from . import ppd

# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 23: (23, 18), 31: (31, 28)}


def prbs(order, count, seed=1):
    """count bits of PRBS-order from a Fibonacci register started at seed."""
    if order not in TAPS:
        raise ValueError(f"no taps for PRBS{order}")
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS seed must not be zero")
    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & mask
    return bits


# ------------------------------------------------------------------------------
# Coded streams
# ------------------------------------------------------------------------------

def code_words(bits):
    """Group a bit stream into ABC words, three bits per UI."""
    usable = len(bits) // 3 * 3
    return np.asarray(bits[:usable], dtype=np.int8).reshape(-1, 3)


def wire_levels(words):
    """Four wire streams (P_O, N_O, P_E, N_E) of a group of two pairs."""
    levels = np.array([ppd.encode_wires(*map(int, word)) for word in words], dtype=np.int8)
    return levels.T


def group_stream(order, seed, count):
    """count UIs of one PPD group: ABC words and its four wire streams."""
    words = code_words(prbs(order, 3 * count, seed))
    return words, wire_levels(words)


def ones_per_ui(levels):
    """Wires at 1 in each UI, summed over the given wire streams."""
    return np.asarray(levels).sum(axis=0)


def find_step(ones, low, high, start=0, stop=None):
    """First UI index at or after start where ones goes from low to high."""
    ones = np.asarray(ones)
    stop = len(ones) if stop is None else stop
    for index in range(max(start, 1), stop):
        if ones[index - 1] == low and ones[index] == high:
            return index
    return None
