import numpy as np
import pytest

from seizecarrier import lock
from seizecarrier.lock import excursion, find_lock, settled_lock, start_offset, unwrap

CYCLE = 1 / 175e6


def record(path):
    """Codes held for one controller cycle each."""
    times = np.arange(len(path)) * CYCLE
    return times, np.array(path) % 64


def limit_cycle(centre, repeats):
    # -4..+3 about a half-code mean, 14 cycles
    shape = [0, 1, 2, 3, 2, 1, 0, -1, -2, -3, -4, -3, -2, -1]
    return [centre + step for step in shape * repeats]


def approach(start, centre):
    return list(range(start, centre))


def test_mean_of_limit_cycle_is_half_code():
    times, codes = record(approach(20, 30) + limit_cycle(30, 3))
    lock = find_lock(times, codes)
    assert lock.mean == pytest.approx(29.5, abs=0.01)


def test_limit_cycle_across_63_to_0():
    times, codes = record(approach(50, 62) + limit_cycle(62, 3))
    lock = find_lock(times, codes)
    assert lock.mean % 64 == pytest.approx(61.5, abs=0.01)
    assert start_offset(lock.mean - 14, lock.mean) == pytest.approx(14)


def test_approach_from_above():
    times, codes = record(list(range(45, 30, -1)) + limit_cycle(30, 3))
    assert find_lock(times, codes).mean == pytest.approx(29.5, abs=0.01)


def test_no_reversal_fails():
    times, codes = record(list(range(0, 40)))
    with pytest.raises(ValueError):
        find_lock(times, codes)


def test_short_record_fails():
    times, codes = record(approach(20, 30) + limit_cycle(30, 1)[:8])
    with pytest.raises(ValueError):
        find_lock(times, codes)


@pytest.mark.parametrize("order", [1, -1])
def test_excursion_finds_worst_side(order):
    path = [30] * 10 + [30 + 7 * order] + [30] * 10
    times, codes = record(path)
    mean, worst = excursion(times, codes, 0, times[-1])
    assert worst == pytest.approx(7 - abs(mean - 30), abs=0.5)
    assert worst > 6


def test_unwrap_keeps_direction():
    assert list(unwrap([62, 63, 0, 1])) == [62, 63, 64, 65]
    assert list(unwrap([1, 0, 63])) == [1, 0, -1]


def test_start_offset_both_ways():
    assert start_offset(10, 60.5) == pytest.approx(13.5)
    assert start_offset(60.5, 10) == pytest.approx(13.5)


@pytest.mark.parametrize("start", [14, 46])
def test_settled_lock_skips_pull_in_and_overshoot(start):
    # three steps away from lock before turning, as after reset, then pull-in and limit cycles
    path = list(range(start, start + 3)) + list(range(start + 3, 30, -1 if start > 30 else 1))
    # a code left from reset, within the band of the lock, comes first
    times, codes = record([28] + path + limit_cycle(30, 3))
    window = times[len(path) + 1]
    assert settled_lock(times, codes, times[1], window) % 64 == pytest.approx(29.5, abs=0.01)


def test_settled_lock_without_a_whole_cycle_is_the_mean():
    times, codes = record(approach(20, 30) + limit_cycle(30, 1)[:10])
    window = times[10]
    mean, _ = excursion(times, codes, window, times[-1])
    assert settled_lock(times, codes, times[1], window) == pytest.approx(mean)
    assert mean == pytest.approx(np.mean(codes[10:-1]), abs=0.01)


def test_limit_cycle_of_a_triangle():
    # -4 to +3 about a half code, 14 controller periods of 5.714 ns, across 63 to 0
    period = 8 / 1.4e9
    pattern = [60, 61, 62, 63, 0, 1, 2, 3, 2, 1, 0, 63, 62, 61]
    codes = pattern * 6
    times = [index * period for index in range(len(codes))]
    span, cycle = lock.limit_cycle(times, codes, 0.0)
    assert span == 7
    assert cycle == pytest.approx(14 * period)


def test_limit_cycle_without_reversals_fails():
    period = 8 / 1.4e9
    codes = [code % 64 for code in range(40)]
    with pytest.raises(ValueError):
        lock.limit_cycle([index * period for index in range(40)], codes, 0.0)


def reset_steps(start):
    """The three codes up that the controller steps after reset, whatever the phase."""
    return [start, start + 1, start + 2, start + 3]


def test_receiver_lock_passes_over_a_false_early_turn():
    path = reset_steps(20) + list(range(22, 6, -1)) + limit_cycle(6, 3)
    times, codes = record(path)
    found = lock.receiver_lock(times, codes, after=0.0)
    assert found.reversal_time == pytest.approx(times[path.index(6, 4)], abs=CYCLE)
    assert found.mean == pytest.approx(5.5, abs=0.01)
    assert find_lock(times, codes).reversal_time < found.reversal_time
    assert found.excursion == pytest.approx(3.5, abs=0.01)


def test_receiver_lock_of_a_limit_cycle_across_63_to_0():
    times, codes = record(reset_steps(44) + list(range(48, 62)) + limit_cycle(62, 3))
    found = lock.receiver_lock(times, codes, after=0.0)
    assert found.mean % 64 == pytest.approx(61.5, abs=0.01)


def test_receiver_lock_fails_on_a_slip_and_relock():
    path = reset_steps(20) + list(range(22, 10, -1)) + limit_cycle(10, 2) + list(range(10, 0, -1))
    path += limit_cycle(0, 2)
    times, codes = record(path)
    with pytest.raises(lock.LockLost):
        lock.receiver_lock(times, codes, after=0.0)


def test_receiver_lock_fails_on_a_record_that_never_settles():
    wide = [0, 2, 4, 6, 8, 10, 12, 14, 12, 10, 8, 6, 4, 2]
    times, codes = record(reset_steps(20) + [30 + step for step in wide * 4])
    with pytest.raises(lock.NoLock):
        lock.receiver_lock(times, codes, after=0.0)


def test_receiver_lock_needs_a_whole_cycle_after_the_turn():
    path = reset_steps(20) + list(range(22, 10, -1)) + limit_cycle(10, 1)[:10]
    times, codes = record(path)
    with pytest.raises(lock.NoLock):
        lock.receiver_lock(times, codes, after=0.0)


def test_a_lost_lock_carries_the_lock_and_its_excursion():
    path = reset_steps(20) + list(range(22, 10, -1)) + limit_cycle(10, 2) + list(range(10, 0, -1))
    times, codes = record(path + limit_cycle(0, 2))
    with pytest.raises(lock.LockLost) as lost:
        lock.receiver_lock(times, codes, after=0.0)
    assert lost.value.lock.mean == pytest.approx(9.5, abs=0.01)
    assert lost.value.lock.excursion == pytest.approx(13.5, abs=0.01)
