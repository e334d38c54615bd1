import numpy as np
import pytest

from seizecarrier.prbs import count_errors, sequence


def reference(length):
    return sequence([1, 1, 1, 1, 1, 1, 1], length)


def test_period_is_127():
    bits = reference(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_clean_stream_in_both_polarities():
    bits = reference(60)[5:]
    assert count_errors(bits).errors == 0
    inverted = count_errors(1 - bits)
    assert inverted.errors == 0 and inverted.inverted


@pytest.mark.parametrize("position", [10, 40])
def test_single_error_counted_once(position):
    bits = reference(60).copy()
    bits[position] ^= 1
    assert count_errors(bits).errors == 1


def test_error_in_seed_spreads():
    bits = reference(60).copy()
    bits[3] ^= 1
    assert count_errors(bits).errors > 5


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_output_fails(level):
    result = count_errors([level] * 48)
    assert result.errors > 10


def test_every_other_bit_is_not_prbs():
    assert count_errors([0, 1] * 30).errors > 10


def test_garbled_or_short_input_fails():
    with pytest.raises(ValueError):
        count_errors([0, 1, 2, 1, 0, 1, 1, 0])
    with pytest.raises(ValueError):
        count_errors([1, 0, 1])
