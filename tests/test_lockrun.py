import argparse

import pytest

from seizecarrier import lock, lockrun


@pytest.mark.parametrize("mean", [12.0, 12.5, 62.5])
@pytest.mark.parametrize("side", [-1, 1])
def test_acquire_start_is_just_over_fourteen_codes_away(mean, side):
    start = lockrun.start_code("acquire", side, mean)
    assert 14.25 <= lock.start_offset(start, mean) <= 15.25
    assert (start - mean) * side > 0


def test_hold_starts_at_the_nearest_code():
    assert lockrun.start_code("hold", 1, 12.4) == 12
    assert lockrun.start_code("hold", -1, 12.6) == 13


def test_predictions_by_corner():
    assert lockrun.predictions("tt=12.5,ss_hot=11,tt/0.8=7.5") == {"tt": 12.5, "ss_hot": 11.0, "tt/0.8": 7.5}
    for garbled in ["tt:12.5", "tt=twelve", "tt=12.5,,"]:
        with pytest.raises(argparse.ArgumentTypeError):
            lockrun.predictions(garbled)


def test_prediction_by_side_then_amplitude_then_corner():
    table = {"tt": 12.0, "tt/-1": 11.5, "tt/0.8": 13.0}
    assert lockrun.predicted(table, "tt", -1, 0.05) == 11.5
    assert lockrun.predicted(table, "tt", 1, 0.05) == 12.0
    assert lockrun.predicted(table, "tt", 1, 0.8) == 13.0
    with pytest.raises(KeyError):
        lockrun.predicted(table, "ss_hot", 1, 0.05)


def fake_measure(offsets):
    """A measure() that reports the given start offsets in turn and records its starts."""
    calls = []

    def measure(mode, start, input_vpp, folder):
        offset = offsets[len(calls)]
        calls.append(start)
        return {"start_offset_codes": offset, "lock_code": 20.5, "code_excursion": 3.0,
                "bits": 50, "errors": 0}
    return measure, calls


@pytest.mark.parametrize("mode, offsets, runs", [
    ("acquire", [14.5], 1), ("acquire", [13.5], 2), ("acquire", [17.0], 1),
    ("hold", [1.0], 1), ("hold", [2.5], 2),
])
def test_restart_only_outside_the_accepted_distance(monkeypatch, tmp_path, mode, offsets, runs):
    measure, calls = fake_measure(offsets + [14.5 if mode == "acquire" else 0.5])
    monkeypatch.setattr(lockrun, "measure", measure)
    figures = lockrun.run(mode, 1, 0.05, 12.5, tmp_path)
    assert figures["runs"] == runs == len(calls)
    if runs == 2:
        # the restart is taken from the lock that the first run found
        assert calls[1] == lockrun.start_code(mode, 1, 20.5, lockrun.RESTART_DISTANCE)
        if mode == "acquire":
            assert lock.start_offset(calls[1], 20.5) >= 15.75


@pytest.mark.parametrize("switch, seed, expected", [("0", "1", 0), ("1", "1", 1), ("1", "2", 2)])
def test_sample_follows_the_headers_mismatch_switch(monkeypatch, tmp_path, switch, seed, expected):
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_hot\n.param MC_MM_SWITCH={switch}\n.option seed={seed}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert lockrun.sample() == expected


def test_every_corner_and_sample_has_a_carrier_phase_and_the_samples_spread():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        phases = [lockrun.CARRIER_PHASES[(corner, sample)] for sample in (0, 1, 2)]
        assert len(set(phases)) == 3
    # within a quadrant of lock: its ends (0), middle (8) and the quarters between
    places = {round((phase - 90) / 5.625) % 16 for phase in lockrun.CARRIER_PHASES.values()}
    assert {0, 4, 8, 12} <= places
