"""Lock of the bang-bang loop from its code record: reversal, unwrapped mean and excursion."""

from dataclasses import dataclass

import numpy as np

CODES = 64
LIMIT_CYCLE = 80e-9
# the acquisition row's test of a lock: the code keeps within six codes of its mean
BAND = 6.0


class NoLock(ValueError):
    """The record ends before any turn has been followed by a whole limit cycle inside the band."""


class LockLost(ValueError):
    """The code left the band after its lock; carries that lock."""

    def __init__(self, message: str, lock: "HeldLock"):
        super().__init__(message)
        self.lock = lock


def unwrap(codes) -> np.ndarray:
    """Codes summed from their steps, so that a limit cycle across 63 and 0 stays continuous."""
    values = np.asarray(codes, dtype=float)
    steps = np.diff(values)
    steps = (steps + CODES / 2) % CODES - CODES / 2
    return np.concatenate(([values[0]], values[0] + np.cumsum(steps)))


def steps_of(times, codes) -> tuple[np.ndarray, np.ndarray]:
    """Times and unwrapped values of the code where it changes."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.size != codes.size or times.size < 2:
        raise ValueError("code record is empty or its columns differ in length")
    if np.any(np.diff(times) < 0):
        raise ValueError("code record is not in time order")
    changes = np.concatenate(([True], codes[1:] != codes[:-1]))
    return times[changes], unwrap(codes[changes])


@dataclass
class Lock:
    reversal_time: float
    end_time: float
    mean: float


@dataclass
class HeldLock(Lock):
    # largest distance of the code from the mean, from the lock to the record's end
    excursion: float


def find_lock(times, codes, cycle: float = LIMIT_CYCLE) -> Lock:
    """First reversal of the code's direction, then the mean over a whole limit cycle after it.

    The mean is the time average of the unwrapped code from the reversal to the end of the first
    whole cycle at least `cycle` long, so a half-code mean is kept.
    """
    step_times, values = steps_of(times, codes)
    directions = np.sign(np.diff(values))
    reversal = None
    for index in range(1, directions.size):
        if directions[index] != directions[index - 1]:
            reversal = index
            break
    if reversal is None:
        raise ValueError("the code never reverses, so the loop did not lock")
    start = step_times[reversal]
    end = start + cycle
    record_end = float(np.asarray(times)[-1])
    if end > record_end:
        raise ValueError(f"record ends {record_end * 1e9:.1f} ns, before a whole limit cycle after the reversal")
    # extend to the next return to the reversal's value, so the window holds whole cycles
    later = [t for t, v in zip(step_times, values) if t >= end and v == values[reversal]]
    if later and later[0] <= record_end:
        end = later[0]
    return Lock(reversal_time=float(start), end_time=float(end),
                mean=time_average(step_times, values, start, end))


def receiver_lock(times, codes, after: float, band: float = BAND, cycle: float = LIMIT_CYCLE) -> HeldLock:
    """Lock as a receiver sees it: the first turn after `after` from which the code stays within
    band codes of its mean for a whole limit cycle.

    A turn that the code leaves within the cycle (the steps up after reset, or a turn on the way
    to the lock) is passed over. Once locked, a later excursion beyond the band fails the run
    rather than moving the lock.
    """
    step_times, values = steps_of(times, codes)
    record_end = float(np.asarray(times)[-1])
    directions = np.sign(np.diff(values))
    turns = [index for index in range(1, directions.size)
             if directions[index] != directions[index - 1] and step_times[index] >= after]
    for index in turns:
        start = float(step_times[index])
        end = start + cycle
        if end > record_end:
            break
        mean = time_average(step_times, values, start, end)
        if farthest(step_times, values, mean, start, end) > band:
            continue
        found = HeldLock(reversal_time=start, end_time=end, mean=mean,
                         excursion=farthest(step_times, values, mean, start, record_end))
        if found.excursion > band:
            raise LockLost(f"the code locked at {start * 1e9:.1f} ns near {mean % CODES:.1f} and later "
                           f"went {found.excursion:.1f} codes from it", found)
        return found
    raise NoLock(f"no turn before {(record_end - cycle) * 1e9:.1f} ns keeps the code within {band:g} codes "
                 f"of its mean for {cycle * 1e9:.0f} ns")


def farthest(step_times, values, mean: float, start: float, end: float) -> float:
    """Largest distance of the code from a mean between two times."""
    inside = (step_times >= start) & (step_times < end)
    held = values[np.searchsorted(step_times, start, side="right") - 1]
    visited = np.append(values[inside], held)
    return float(np.max(np.abs(visited - mean)))


def time_average(step_times, values, start: float, end: float) -> float:
    """Average of a piecewise-constant record between two times."""
    if end <= start:
        raise ValueError("empty averaging window")
    edges = np.clip(np.append(step_times, np.inf), start, end)
    widths = np.diff(edges)
    return float(np.sum(widths * values) / (end - start))


def excursion(times, codes, start: float, end: float) -> tuple[float, float]:
    """Mean of the code over a window and the largest distance of the code from it."""
    step_times, values = steps_of(times, codes)
    mean = time_average(step_times, values, start, end)
    return mean, farthest(step_times, values, mean, start, end)


def settled_lock(times, codes, settled: float, start: float, band: float = 4.0) -> float:
    """Lock code of a run that starts away from lock: the whole-cycle mean after pull-in.

    Pull-in ends at the last step after settled (the controller's reset) and before start that
    leaves the code over band codes from its mean after start. The lock is then taken as
    find_lock takes it, from the first reversal that follows. Where the record holds no whole
    limit cycle after pull-in, the mean after start is given instead.
    """
    times = np.asarray(times, dtype=float)
    step_times, values = steps_of(times, codes)
    rough = time_average(step_times, values, start, float(times[-1]))
    far = np.nonzero((step_times >= settled) & (step_times < start) & (np.abs(values - rough) > band))[0]
    pulled_in = step_times[far[-1] + 1] if far.size else settled
    keep = times >= pulled_in
    try:
        return find_lock(times[keep], np.asarray(codes)[keep]).mean
    except ValueError:
        return rough


def start_offset(start_code: float, lock_mean: float) -> float:
    """Distance of a start code from the locked mean, the shorter way round the 64 codes."""
    distance = abs(start_code - lock_mean) % CODES
    return float(min(distance, CODES - distance))


def limit_cycle(times, codes, start: float) -> tuple[float, float]:
    """Span in codes and period in seconds of the limit cycle after start, between its second and
    last reversal, because the half cycle after the first reversal still carries the
    acquisition's overshoot."""
    step_times, values = steps_of(times, codes)
    directions = np.sign(np.diff(values))
    reversals = np.nonzero(directions[1:] != directions[:-1])[0] + 1
    reversals = reversals[step_times[reversals] >= start][1:]
    if reversals.size < 2:
        raise ValueError("fewer than three reversals after lock, so no half limit cycle after the overshoot")
    first, last = reversals[0], reversals[-1]
    span = float(values[first:last + 1].max() - values[first:last + 1].min())
    period = 2 * float(step_times[last] - step_times[first]) / (reversals.size - 1)
    return span, period
