"""Block runs of the model at one corner, then the model's figures.

Run as a command bench: signoff gives the corner's header and netlists, and every deck runs in
$SIGNOFF_DIR with them included.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from seizecarrier import lock, model, shared, spice, sweep

BENCHES = spice.ROOT / "benches"
CONTROLLER_PERIOD_S = model.CARRIER_PER_CONTROLLER * model.PERIOD_S
DRIVE_CODES = range(0, model.CODES, 8)
# the drive runs' output crossing is taken where the sweep takes its own
SETTLED_S = 3.45e-9
RUN_END_S = 4.2e-9
DUTY_SEEDS = range(1, 11)
INPUT_VPP = 0.02
MODEL_BITS = 100_000
CARRIER_PHASES = 8


def mismatch_header(folder: Path, seed: int) -> str:
    """The corner's header with device mismatch switched on at a fixed seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise RuntimeError("the corner header has no single mismatch switch and seed to set")
    path = folder / f"header_seed_{seed}.spice"
    path.write_text(text)
    return str(path)


def simulate(name: str, folder: Path, run_name: str | None = None, header: str | None = None) -> Path:
    """Runs benches/NAME.sp in a folder of its own, or takes the same run from another bench of
    the sign-off run, and returns that folder."""
    text = spice.with_signoff((BENCHES / f"{name}.sp").read_text(), header)
    return shared.run(folder / (run_name or name), text)


def read_units(path: Path) -> np.ndarray:
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (2 * (model.UNITS + 1), 3):
        raise RuntimeError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, not 34 of 3")
    positive = table[table[:, 0] == 1]
    negative = table[table[:, 0] == -1]
    if not (np.array_equal(positive[:, 1], np.arange(17)) and np.array_equal(negative[:, 1], np.arange(17))):
        raise RuntimeError(f"{path}: the unit counts are not 0 to 16 for both polarities")
    return model.unit_currents((positive[:, 2] - negative[:, 2]) / 2)


def rising(times, values, after: float) -> float:
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0) & (times[:-1] > after))[0]
    if index.size == 0:
        raise RuntimeError(f"no rising crossing after {after * 1e9:.2f} ns")
    i = index[0]
    return times[i] + (-values[i]) / (values[i + 1] - values[i]) * (times[i + 1] - times[i])


def read_drive(path: Path, code: int) -> model.DriveRun:
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 10 or table[-1, 0] < RUN_END_S * 0.999:
        raise RuntimeError(f"{path}: not five signals to {RUN_END_S * 1e9:.1f} ns")
    times = table[:, 0]
    clock, gate_i, gate_q, summing, output = (table[:, column] for column in (1, 3, 5, 7, 9))
    end = times[-1]
    reference = model.phasors(times, clock, end)[1]
    turn = np.array([(reference / abs(reference)) ** k for k in model.HARMONICS])
    output_crossing = rising(times, output, SETTLED_S)
    summing_crossing = rising(times, summing, output_crossing - model.PERIOD_S / 2)
    delay = 360.0 * (output_crossing - summing_crossing) / model.PERIOD_S
    return model.DriveRun(code, model.phasors(times, gate_i, end) / turn, model.phasors(times, gate_q, end) / turn,
                          model.phasors(times, summing, end) / turn, delay)


def pin_gain_db(log: Path) -> float:
    """The gain at the carrier that the limiter_gain deck measures from the pins."""
    found = re.findall(r"^gain_db\s+=\s+(\S+)", log.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{log}: gain_db measured {len(found)} times, not once")
    return float(found[0])


def figures(folder: Path) -> dict:
    """Block runs, the extracted sweep and the model's figures at the corner."""
    currents = read_units(simulate("model_units", folder) / "model_units.txt")
    drive = simulate("model_drive", folder)
    runs = {code: read_drive(drive / f"model_drive_{code}.txt", code) for code in DRIVE_CODES}
    interpolator = model.Interpolator(currents, runs)

    measured, _, _ = sweep.parse_sweep(simulate("interpolator_sweep", folder) / sweep.SWEEP_FILE)

    noise = simulate("model_noise", folder) / "model_noise.txt"
    noise_gain = spice.figure(noise, "gain")
    input_noise_v = spice.figure(noise, "output_noise_v") / noise_gain
    # the noise is referred to the pins, so its gain must be limiter_gain's own
    gain_db = pin_gain_db(simulate("limiter_gain", folder) / "run.log")

    duty = []
    for seed in DUTY_SEEDS:
        run = simulate("limiter_duty", folder, f"limiter_duty_seed_{seed}", mismatch_header(folder, seed))
        duty.append(spice.figure(run / "run.log", "duty_error_deg"))

    phases = model.interpolator_phases(interpolator)
    model_inl = np.array(sweep.inl(phases))
    sweep_inl = np.array(sweep.inl(measured))
    detector = model.Detector(model.crossing_jitter_deg(input_noise_v, INPUT_VPP), model.duty_three_sigma_deg(duty))

    errors = 0
    per_phase = MODEL_BITS // CARRIER_PHASES
    spans, periods = [], []
    for index in range(CARRIER_PHASES):
        crossing_deg = 360.0 * index / CARRIER_PHASES
        errors += model.bit_errors(phases, detector, crossing_deg, per_phase, seed=index + 1)
        record = model.loop(phases, crossing_deg, 400, 0)
        codes = [cycle.outputs.code for cycle in record[100:]]
        span, period = lock.limit_cycle(np.arange(len(codes)) * CONTROLLER_PERIOD_S, codes, 0.0)
        spans.append(span)
        periods.append(period)

    result = {
        "inl_agreement_deg": model.inl_agreement(phases, measured),
        "errors": errors,
        "bits": per_phase * CARRIER_PHASES,
        "inl_deg": float(np.max(np.abs(model_inl))),
        "sweep_inl_deg": float(np.max(np.abs(sweep_inl))),
        "max_step_deg": max(sweep.steps(phases)),
        "min_step_deg": min(sweep.steps(phases)),
        "unit_current_ratio": float(currents.max() / currents.min()),
        "input_noise_uv": input_noise_v * 1e6,
        "noise_gain_error_db": abs(20 * np.log10(noise_gain) - gain_db),
        "jitter_deg": detector.jitter_deg,
        "duty_three_sigma_deg": detector.duty_deg,
        "limit_cycle_span_codes": float(max(spans)),
        "limit_cycle_period_ns": float(np.mean(periods)) * 1e9,
    }
    record = dict(result, corner=os.environ.get("SIGNOFF_CORNER", ""), model_phases=list(map(float, phases)),
                  sweep_phases=list(map(float, measured)), model_inl=list(map(float, model_inl)),
                  sweep_inl=list(map(float, sweep_inl)), duty_errors_deg=duty)
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return result


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/model")).resolve()
    try:
        result = figures(folder)
    except (OSError, RuntimeError, ValueError, KeyError, sweep.SweepError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
