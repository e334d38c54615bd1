"""Bits, code and clock timing of a whole-demodulator run, read from the table that its deck writes."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seizecarrier import waves

CARRIER = 1.4e9
PERIOD = 1 / CARRIER
BIT_PERIOD = 9 / (4 * CARRIER)
CONTROLLER_PERIOD = 8 * PERIOD
# reset_until of the demod deck, and two controller cycles for the registers to load
RESET = 20e-9
SETTLED = RESET + 2 * CONTROLLER_PERIOD
COLUMNS = ["time", "data", "late", "code_0", "code_1", "code_2", "code_3", "code_4", "code_5",
           "data_level", "bit_clock"]
DIFFERENTIAL = ["rf", "limited", "data_clock", "edge_clock", "edge_pins", "data_pins"]


@dataclass
class Record:
    time: np.ndarray
    data: np.ndarray
    late: np.ndarray
    code: np.ndarray
    code_levels: np.ndarray
    data_level: np.ndarray
    bit_clock: np.ndarray
    rf: np.ndarray
    limited: np.ndarray
    data_clock: np.ndarray
    edge_clock: np.ndarray
    edge_pins: np.ndarray
    data_pins: np.ndarray
    vdd: float


def read_record(path: Path, vdd: float) -> Record:
    table = waves.read_table(path, COLUMNS)
    names = list(table)
    # the differential columns follow bit_clock, under the expressions that made them
    tail = names[names.index("bit_clock") + 1:]
    if len(tail) != len(DIFFERENTIAL):
        raise ValueError(f"{path} needs {', '.join(DIFFERENTIAL)} columns after bit_clock")
    levels = np.stack([table[f"code_{bit}"] for bit in range(6)], axis=1)
    code = (levels > vdd / 2).astype(int) @ (1 << np.arange(6))
    return Record(time=table["time"], data=table["data"], late=table["late"], code=code, code_levels=levels,
                  data_level=table["data_level"], bit_clock=table["bit_clock"], vdd=vdd,
                  **{name: table[column] for name, column in zip(DIFFERENTIAL, tail)})


def unknown_code(record: Record, after: float) -> bool:
    """True where a code bit stays between the rails, as a bridge shows an x, after a settling time.

    A bridge edge passes through the middle in about 50 ps, so only a level held there for 200 ps
    counts.
    """
    window = record.time > after
    levels = record.code_levels[window]
    middle = ((levels > 0.3 * record.vdd) & (levels < 0.7 * record.vdd)).any(axis=1)
    longest, start = 0.0, None
    for time, flag in zip(record.time[window], middle):
        if flag and start is None:
            start = time
        elif not flag and start is not None:
            longest = max(longest, time - start)
            start = None
    if start is not None:
        longest = max(longest, record.time[-1] - start)
    return longest > 200e-12


def late_phase_spread(record: Record, after: float, phases: int = 16) -> tuple[int, int]:
    """Controller cycles in which the late tap reads differently at phases spread over a carrier period.

    Returns the cycles that disagree and the cycles read. The controller clock rises at an eighth
    of a carrier period in every eighth period, as the bench makes it.
    """
    first = int(np.ceil((after - PERIOD / 8) / CONTROLLER_PERIOD))
    last = int((record.time[-1] - PERIOD - PERIOD / 8) / CONTROLLER_PERIOD)
    if last <= first:
        raise ValueError("too short a record to read the late tap")
    edges = PERIOD / 8 + CONTROLLER_PERIOD * np.arange(first, last)
    reads = np.array([waves.sample(record.time, record.late, edges + k * PERIOD / phases) > record.vdd / 2
                      for k in range(phases)])
    disagree = ~(reads == reads[0]).all(axis=0)
    return int(disagree.sum()), int(edges.size)


def circular_median(offsets, period: float) -> float:
    """Median of offsets taken modulo a period, centred where they cluster."""
    phases = np.mod(offsets, period)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / period)))
    centre = np.mod(angle / (2 * np.pi) * period, period)
    spread = np.mod(phases - centre + period / 2, period) - period / 2
    return float(np.mod(centre + np.median(spread), period))


def preceding(events, times) -> np.ndarray:
    """For each time, the latest event at or before it (nan where there is none)."""
    index = np.searchsorted(events, times, side="right") - 1
    result = np.full(len(times), np.nan)
    valid = index >= 0
    result[valid] = np.asarray(events)[index[valid]]
    return result


def buffer_delay(time, pins, inside, start: float) -> float:
    """Delay of a clock buffer from the rising crossings at its pins to those inside, after a time."""
    before = waves.crossings(time, pins, 0.0, direction=1)
    after = waves.crossings(time, inside, 0.0, direction=1)
    before, after = before[before > start], after[after > start]
    if before.size < 10 or after.size < 10:
        raise ValueError("a detector clock has too few rising edges after lock")
    after = after[after > before[0]]
    return circular_median(after - preceding(before, after), PERIOD)


@dataclass
class ClockTiming:
    edge_delay: float
    data_delay: float
    sampling_phases: np.ndarray


def clock_timing(record: Record, start: float) -> ClockTiming:
    """Clock buffer delays inside the detector, and the data clock's phase after each carrier crossing.

    The data latches sample on both edges of the data clock, so every crossing of that clock is a
    sampling instant, and its phase is taken after the last crossing of the limited carrier, in
    degrees of the carrier from 0 to 180 (90 is the peak).
    """
    edge_delay = buffer_delay(record.time, record.edge_pins, record.edge_clock, start)
    data_delay = buffer_delay(record.time, record.data_pins, record.data_clock, start)
    instants = waves.crossings(record.time, record.data_clock, 0.0)
    carrier = waves.crossings(record.time, record.limited, 0.0)
    if carrier.size < 10:
        raise ValueError("the limiter output does not switch")
    instants = instants[(instants > start) & (instants > carrier[0])]
    if instants.size < 10:
        raise ValueError("too few data clock edges after lock")
    phases = 360.0 * (instants - preceding(carrier, instants)) / PERIOD
    return ClockTiming(edge_delay, data_delay, np.mod(phases, 180.0))


def received_bits(record: Record, start: float, end: float) -> tuple[np.ndarray, float, float]:
    """Half-rate data samples nearest each bit centre at the detector input, between two times.

    Returns the bits, the limiter delay and the output latency that were used.
    """
    vdd = record.vdd
    samples = waves.crossings(record.time, record.data_clock, 0.0, direction=1)
    if samples.size < 10:
        raise ValueError("the data clock has too few rising edges")

    data_edges = waves.crossings(record.time, record.data, vdd / 2)
    data_edges = data_edges[data_edges > samples[0]]
    if data_edges.size < 4:
        raise ValueError("the data output does not switch")
    latency = circular_median(data_edges - preceding(samples, data_edges), PERIOD)

    bit_edges = waves.crossings(record.time, record.bit_clock, vdd / 2, direction=1)
    flips = waves.crossings(record.time, record.data_level, 0.0)
    if bit_edges.size < 4 or flips.size < 2:
        raise ValueError("the bit clock or the bench's data does not switch")
    flips = flips[flips > bit_edges[0]]
    launch = float(np.median(flips - preceding(bit_edges, flips)))

    carrier_in = waves.crossings(record.time, record.rf, 0.0)
    carrier_out = waves.crossings(record.time, record.limited, 0.0)
    carrier_out = carrier_out[carrier_out > carrier_in[0]]
    if carrier_out.size < 10:
        raise ValueError("the limiter output does not switch")
    # the limiter's delay is taken to be under half a carrier period
    limiter_delay = circular_median(carrier_out - preceding(carrier_in, carrier_out), PERIOD / 2)

    bits = []
    for edge in bit_edges:
        centre = edge + launch + BIT_PERIOD / 2 + limiter_delay
        if centre < start:
            continue
        # a bit counts only once its sample and the decision after it are both in the record
        if centre + PERIOD / 2 > samples[-1]:
            break
        nearest = samples[np.argmin(np.abs(samples - centre))]
        read = nearest + latency + PERIOD / 2
        if read > end or read > record.time[-1]:
            break
        bits.append(int(waves.sample(record.time, record.data, read) > vdd / 2))
    return np.array(bits, dtype=int), limiter_delay, latency
