import math

import numpy as np
import pytest

from seizecarrier import lock, model, modelrun, spice, sweep

STEP = 360.0 / model.CODES


def arctangent_currents():
    angles = np.radians(STEP * np.arange(model.UNITS + 1))
    law = np.sin(angles) / (np.sin(angles) + np.cos(angles))
    return np.diff(law) / np.diff(law).mean()


def sinusoidal(currents, q_lag_deg=90.0, third=0.0):
    """An interpolator with pure quadrature drive whose summing node is its gate drive."""
    runs = {}
    for code in modelrun.DRIVE_CODES:
        _, sign_i, sign_q = model.quadrant_state(code)
        gate_i = np.zeros(len(model.HARMONICS), dtype=complex)
        gate_q = np.zeros(len(model.HARMONICS), dtype=complex)
        gate_i[1], gate_i[3] = 1.0, third
        gate_q[1], gate_q[3] = np.exp(-1j * math.radians(q_lag_deg)), third * np.exp(-3j * math.radians(q_lag_deg))
        gate_i *= (-1) ** sign_i
        gate_q *= (-1) ** sign_q
        share = np.concatenate(([0.0], np.cumsum(currents))) / currents.sum()
        q_units = model.quadrant_state(code)[0]
        summing = (1 - share[q_units]) * gate_i + share[q_units] * gate_q
        runs[code] = model.DriveRun(code, gate_i, gate_q, summing, 60.0)
    return model.Interpolator(np.asarray(currents, dtype=float), runs)


def peak_inl(phases) -> float:
    return max(abs(value) for value in sweep.inl(phases))


def test_arctangent_weights_on_sines_are_linear():
    phases = model.interpolator_phases(sinusoidal(arctangent_currents()))
    assert peak_inl(phases) < 0.1
    assert np.allclose(sweep.steps(phases), STEP, atol=0.1)


def test_uniform_weights_give_the_textbook_error():
    phases = model.interpolator_phases(sinusoidal(np.ones(model.UNITS)))
    peak = peak_inl(phases)
    assert 3.6 < peak < 4.6


def test_third_harmonic_costs_linearity():
    clean = model.interpolator_phases(sinusoidal(arctangent_currents()))
    distorted = model.interpolator_phases(sinusoidal(arctangent_currents(), third=0.09))
    assert peak_inl(distorted) > 4 * peak_inl(clean) + 1.0


def test_swapped_quadrature_runs_backwards():
    phases = model.interpolator_phases(sinusoidal(arctangent_currents(), q_lag_deg=-90.0))
    assert all(step < 0 for step in sweep.steps(phases))


def test_inl_agreement_takes_the_worst_code_in_either_order():
    ideal = [STEP * code for code in range(model.CODES)]
    bent = list(ideal)
    bent[5] += 2.0
    bent[40] -= 1.0
    assert model.inl_agreement(ideal, bent) == pytest.approx(model.inl_agreement(bent, ideal))
    assert 1.9 < model.inl_agreement(ideal, bent) < 2.1


def test_unit_currents_from_the_thermometer():
    weights = arctangent_currents()
    voltages = 0.05 * (1 - np.concatenate(([0.0], np.cumsum(weights))) / weights.sum())
    assert np.allclose(model.unit_currents(voltages), weights)
    with pytest.raises(ValueError):
        model.unit_currents(voltages[::-1])
    with pytest.raises(ValueError):
        model.unit_currents(voltages[:-1])


def test_crossing_jitter_known_answer():
    # 1 mV rms on a 10 mV peak carrier is 0.1 rad
    assert model.crossing_jitter_deg(1e-3, 0.02) == pytest.approx(math.degrees(0.1))


def test_duty_three_sigma():
    assert model.duty_three_sigma_deg([3.0, -3.0, 3.0, -3.0]) == pytest.approx(9.0)
    assert model.duty_three_sigma_deg([1.0, 5.0]) == model.duty_three_sigma_deg([5.0, 1.0])
    with pytest.raises(ValueError):
        model.duty_three_sigma_deg([2.0])


def test_ideal_loop_limit_cycle():
    # -4 to +3 codes about a half-code mean over 14 controller cycles
    record = model.loop([STEP * code for code in range(model.CODES)], 100.0, 400, 0)
    codes = [cycle.outputs.code for cycle in record[100:]]
    period = model.CARRIER_PER_CONTROLLER * model.PERIOD_S
    span, cycle = lock.limit_cycle(np.arange(len(codes)) * period, codes, 0.0)
    assert span == 7
    assert cycle == pytest.approx(14 * period)


def test_bit_errors_known_answers():
    phases = [STEP * code for code in range(model.CODES)]
    assert model.bit_errors(phases, model.Detector(2.0, 10.0), 100.0, 5000, 1) == 0
    # a falling crossing moved by half a period leaves no correct half
    assert model.bit_errors(phases, model.Detector(0.0, 180.0), 100.0, 5000, 1) == 5000
    # 60 degrees rms of jitter puts about one sample in eight past a crossing
    errors = model.bit_errors(phases, model.Detector(60.0, 0.0), 100.0, 5000, 1)
    assert 400 < errors < 1000


def test_garbled_block_runs_fail(tmp_path):
    garbled = tmp_path / "model_units.txt"
    garbled.write_text("# polarity q_units summing_v\n1 0 0.05\n1 1 zero\n")
    with pytest.raises((RuntimeError, ValueError)):
        modelrun.read_units(garbled)
    with pytest.raises(OSError):
        modelrun.read_units(tmp_path / "missing.txt")
    short = tmp_path / "model_drive_0.txt"
    short.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(RuntimeError):
        modelrun.read_drive(short, 0)
    log = tmp_path / "model_noise.txt"
    log.write_text("gain = 35.2\n")
    with pytest.raises(ValueError):
        spice.figure(log, "output_noise_v")
    log.write_text("gain = nan\n")
    with pytest.raises(ValueError):
        spice.figure(log, "gain")
