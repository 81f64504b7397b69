# ==============================================================================
# test_ppd.py        PPD map, encoder and decoder
# ==============================================================================

import itertools

import numpy as np
import pytest

from menip import ppd, prbs


def test_encoder_reproduces_every_row():
    for bits, pair in ppd.MAP.items():
        assert ppd.encode(*bits) == pair


def test_decoder_inverts_every_row():
    for bits, (odd, even) in ppd.MAP.items():
        assert ppd.decode(odd, even) == bits


def test_map_uses_eight_distinct_pair_combinations():
    assert len(set(ppd.MAP.values())) == 8
    assert (1, 1) not in ppd.MAP.values()


def test_no_pair_carries_one_one():
    for a, b, c in itertools.product((0, 1), repeat=3):
        p_odd, n_odd, p_even, n_even = ppd.encode_wires(a, b, c)
        assert not (p_odd and n_odd)
        assert not (p_even and n_even)


def test_ten_ones_in_thirty_two_wire_uis():
    total = sum(sum(ppd.encode_wires(*bits)) for bits in ppd.MAP)
    assert total == 10


def test_illegal_pair_raises():
    with pytest.raises(ValueError):
        ppd.pair_symbol(1, 1)


def test_symbol_from_decisions():
    assert ppd.symbol_from_decisions(1, 0) == 1
    assert ppd.symbol_from_decisions(0, 0) == 0
    assert ppd.symbol_from_decisions(0, 1) == -1
    assert ppd.symbol_from_decisions(1, 1) is None


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254, seed=1)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs_rejects_zero_seed_and_unknown_order():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs(8, 10)


def test_step_search_finds_first_rise_only():
    ones = [2, 0, 1, 0, 4, 0, 4]
    assert prbs.find_step(ones, 0, 4) == 4
    assert prbs.find_step(ones, 0, 4, start=5) == 6
    assert prbs.find_step(ones, 4, 0) == 5
    assert prbs.find_step(ones, 3, 4) is None
