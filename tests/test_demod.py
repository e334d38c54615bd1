import dataclasses

import numpy as np
import pytest

from seizecarrier import demod, prbs, waves
from seizecarrier.demod import BIT_PERIOD, PERIOD

VDD = 1.8
STEP = 1e-12


def synthetic(delay=150e-12, latency=200e-12, length=120e-9, flip_output=False, edge_buffer=30e-12,
              data_buffer=40e-12):
    """A record whose bits are known: prbs data on a bpsk carrier, sampled at the carrier peaks."""
    time = np.arange(0, length, STEP)
    bit_edges = (np.arange(int(length / BIT_PERIOD) + 1) + 0.5) * BIT_PERIOD
    bit_clock = np.where(np.mod(time - BIT_PERIOD / 2, BIT_PERIOD) < BIT_PERIOD / 2, VDD, 0.0)
    bit_clock[time < BIT_PERIOD / 2] = 0.0
    bits = prbs.sequence([1, 0, 1, 1, 0, 0, 1], bit_edges.size + 1)
    launch = 70e-12
    index = np.searchsorted(bit_edges + launch, time)
    data_level = 2.0 * bits[index] - 1
    rf = 0.025 * data_level * np.sin(2 * np.pi * time / PERIOD)
    limited = np.tanh(np.interp(time - delay, time, rf) / 0.005)
    first_peak = delay + PERIOD / 4
    data_clock = np.sin(2 * np.pi * (time - first_peak) / PERIOD)
    samples = first_peak + PERIOD * np.arange(int(length / PERIOD))
    values = np.interp(samples, time, limited) > 0
    if flip_output:
        values = ~values
    data = np.full(time.size, 0.0)
    for sample_time, value in zip(samples, values):
        data[time >= sample_time + latency] = VDD if value else 0.0
    levels = np.zeros((time.size, 6))
    data_pins = np.sin(2 * np.pi * (time - first_peak + data_buffer) / PERIOD)
    edge_clock = np.sin(2 * np.pi * (time - first_peak + PERIOD / 4) / PERIOD)
    edge_pins = np.sin(2 * np.pi * (time - first_peak + PERIOD / 4 + edge_buffer) / PERIOD)
    return demod.Record(time=time, data=data, late=data.copy(), code=np.zeros(time.size, dtype=int), code_levels=levels,
                        data_level=data_level, bit_clock=bit_clock, rf=rf, limited=limited,
                        data_clock=data_clock, edge_clock=edge_clock, edge_pins=edge_pins, data_pins=data_pins,
                        vdd=VDD)


def test_known_stream_has_no_errors():
    record = synthetic()
    bits, delay, latency = demod.received_bits(record, 10e-9, record.time[-1])
    assert bits.size >= 60
    assert prbs.count_errors(bits).errors == 0
    assert delay == pytest.approx(150e-12, abs=5e-12)
    assert latency == pytest.approx(200e-12, abs=5e-12)


@pytest.mark.parametrize("delay", [60e-12, 300e-12])
def test_limiter_delay_either_side(delay):
    record = synthetic(delay=delay)
    bits, found, _ = demod.received_bits(record, 10e-9, record.time[-1])
    assert found == pytest.approx(delay, abs=5e-12)
    assert prbs.count_errors(bits).errors == 0


def test_inverted_output_is_the_other_polarity():
    record = synthetic(flip_output=True)
    bits, _, _ = demod.received_bits(record, 10e-9, record.time[-1])
    result = prbs.count_errors(bits)
    assert result.errors == 0 and result.inverted


def test_latency_follows_a_later_output():
    record = synthetic(latency=200e-12)
    shifted = demod.Record(**{**record.__dict__, "data": np.interp(record.time - PERIOD / 2 + 40e-12,
                                                                   record.time, record.data)})
    bits, _, latency = demod.received_bits(shifted, 10e-9, record.time[-1])
    assert latency == pytest.approx(200e-12 + PERIOD / 2 - 40e-12, abs=5e-12)
    assert prbs.count_errors(bits).errors == 0


def test_stuck_data_output_fails():
    record = synthetic()
    stuck = demod.Record(**{**record.__dict__, "data": np.zeros(record.time.size)})
    with pytest.raises(ValueError):
        demod.received_bits(stuck, 10e-9, record.time[-1])


def test_unknown_code_found_and_short_edges_ignored():
    record = synthetic(length=20e-9)
    levels = record.code_levels.copy()
    levels[(record.time > 5e-9) & (record.time < 5.05e-9), 2] = VDD / 2
    edge = demod.Record(**{**record.__dict__, "code_levels": levels})
    assert not demod.unknown_code(edge, 1e-9)
    levels[(record.time > 8e-9) & (record.time < 9e-9), 4] = VDD / 2
    held = demod.Record(**{**record.__dict__, "code_levels": levels})
    assert demod.unknown_code(held, 1e-9)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        demod.read_record(tmp_path / "none.dat", VDD)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time data\n0 1\n1e-12 x\n")
    with pytest.raises(ValueError):
        demod.read_record(garbled, VDD)


def test_late_phase_spread_counts_a_glitch():
    record = synthetic(length=60e-9)
    # one real change, inside the 16 reads of the sixth controller cycle
    change = PERIOD / 8 + 5 * demod.CONTROLLER_PERIOD + PERIOD / 2
    steady = np.where(record.time > change, VDD, 0.0)
    clean = demod.Record(**{**record.__dict__, "late": steady})
    disagree, cycles = demod.late_phase_spread(clean, 5e-9)
    assert disagree == 1 and cycles > 5
    # a stale opposite sample early in every carrier period, as a transparent latch would give
    glitch = steady.copy()
    glitch[np.mod(record.time, PERIOD) < 0.2 * PERIOD] = VDD - glitch[np.mod(record.time, PERIOD) < 0.2 * PERIOD]
    stale = demod.Record(**{**record.__dict__, "late": glitch})
    disagree, cycles = demod.late_phase_spread(stale, 5e-9)
    assert disagree == cycles


@pytest.mark.parametrize("edge_buffer, data_buffer", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_clock_skew_and_sampling_phase(edge_buffer, data_buffer):
    record = synthetic(length=40e-9, edge_buffer=edge_buffer, data_buffer=data_buffer)
    timing = demod.clock_timing(record, 5e-9)
    assert timing.edge_delay == pytest.approx(edge_buffer, abs=1e-12)
    assert timing.data_delay == pytest.approx(data_buffer, abs=1e-12)
    # the data clock crosses at the limited carrier's peaks, except beside a phase flip
    assert np.median(timing.sampling_phases) == pytest.approx(90.0, abs=1.0)


def test_sampling_phase_follows_a_late_clock():
    record = synthetic(length=40e-9)
    late = demod.Record(**{**record.__dict__, "data_clock": np.interp(record.time - 20e-12, record.time,
                                                                      record.data_clock)})
    timing = demod.clock_timing(late, 5e-9)
    assert np.median(timing.sampling_phases) == pytest.approx(90.0 + 360 * 20e-12 / PERIOD, abs=1.0)


def test_clock_timing_fails_without_edges():
    record = synthetic(length=40e-9)
    stopped = demod.Record(**{**record.__dict__, "edge_clock": np.zeros(record.time.size)})
    with pytest.raises(ValueError):
        demod.clock_timing(stopped, 5e-9)


def cut(record, end):
    keep = record.time <= end
    return demod.Record(**{field.name: value[keep] if isinstance(value, np.ndarray) else value
                           for field in dataclasses.fields(record)
                           for value in [getattr(record, field.name)]})


def test_a_record_cut_after_a_data_edge_counts_no_unsettled_bit():
    record = synthetic(length=80e-9)
    edges = waves.crossings(record.time, record.data, VDD / 2)
    for edge in edges[edges > 40e-9]:
        for after in np.arange(1e-12, BIT_PERIOD, 100e-12):
            short = cut(record, edge + after)
            bits, _, _ = demod.received_bits(short, 10e-9, short.time[-1])
            assert prbs.count_errors(bits).errors == 0, f"cut at {(edge + after) * 1e9:.3f} ns"
