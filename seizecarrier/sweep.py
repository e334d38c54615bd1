"""Step size, INL and load duty cycle of an interpolator sweep written by benches/interpolator_sweep.sp."""

import argparse
import math
import os
import sys
from pathlib import Path

CODES = 64
IDEAL_STEP_DEG = 360.0 / CODES
PERIOD_S = 1 / 1.4e9
# the deck holds each code for at most one period of the controller's 175 MHz clock
LONGEST_HOLD_S = 1 / 175e6
SWEEP_FILE = "interpolator_sweep.txt"
HARMONIC = "third_harmonic_pct"


class SweepError(Exception):
    pass


def parse_sweep(path: Path):
    """Phases in degrees and load crossings in seconds by code, and the summing-node third
    harmonic if the deck wrote one."""
    if not path.exists():
        raise SweepError(f"{path} missing: the deck did not write its sweep")
    phases, crossings, harmonic = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        expected = 2 if fields[0] == HARMONIC else 4
        if len(fields) != expected:
            raise SweepError(f"{path}:{number}: expected {expected} fields, got {line!r}")
        values = []
        for field in fields[1:]:
            try:
                value = float(field)
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: not finite: {field!r}")
            values.append(value)
        if fields[0] == HARMONIC:
            harmonic = values[0]
            continue
        try:
            code = int(fields[0])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a code: {fields[0]!r}") from None
        if not 0 <= code < CODES or code in phases:
            raise SweepError(f"{path}:{number}: code {code} out of range or repeated")
        phase, rise, fall = values
        # the deck writes phases in [0, 360); anything else is a failed measurement
        if not 0.0 <= phase < 360.0:
            raise SweepError(f"{path}:{number}: phase {phase} of code {code} outside 0..360")
        # a crossing is a time from the start of the code's hold, or -1 where the load did
        # not cross before the next code
        for value in (rise, fall):
            if value != -1 and not 0.0 < value < LONGEST_HOLD_S:
                raise SweepError(f"{path}:{number}: crossing {value} of code {code} is no time")
        phases[code] = phase
        crossings[code] = (rise, fall)
    if len(phases) != CODES:
        raise SweepError(f"{path}: {len(phases)} of {CODES} codes")
    return ([phases[code] for code in range(CODES)],
            [crossings[code] for code in range(CODES)], harmonic)


def duty_error_deg(rise: float, fall: float) -> float:
    """Departure of the high phase from half a period, in degrees of carrier."""
    # a window one period long without both crossings holds no clock cycle
    if rise < 0 or fall < 0:
        return 180.0
    high = (fall - rise) % PERIOD_S
    return abs(360.0 * high / PERIOD_S - 180.0)


def steps(phases):
    """Phase step from each code to the next, the last one from code 63 back to 0."""
    result = []
    for code in range(CODES):
        step = (phases[(code + 1) % CODES] - phases[code]) % 360.0
        # a step past half a cycle is taken as a step backwards
        if step > 180.0:
            step -= 360.0
        result.append(step)
    return result


def inl(phases):
    """Deviation of each code's phase from the ideal 5.625-degree line, mean offset removed."""
    unwrapped = [phases[0]]
    for value in steps(phases)[:-1]:
        unwrapped.append(unwrapped[-1] + value)
    error = [phase - IDEAL_STEP_DEG * code for code, phase in enumerate(unwrapped)]
    mean = sum(error) / len(error)
    return [value - mean for value in error]


def figures(phases, crossings=None):
    """min_step_deg, max_step_deg and inl_deg of a 64-code sweep, and load_duty_error_deg,
    the worst over the codes, where the load's crossings are given."""
    step = steps(phases)
    result = {
        "min_step_deg": min(step),
        "max_step_deg": max(step),
        "inl_deg": max(abs(value) for value in inl(phases)),
    }
    if crossings is not None:
        result["load_duty_error_deg"] = max(duty_error_deg(*pair) for pair in crossings)
    return result


def printed(log: Path, name: str) -> bool:
    if not log.exists():
        return False
    prefix = name + " "
    return any(line.strip().startswith(prefix) and "=" in line
               for line in log.read_text(errors="replace").splitlines())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder of the deck (default: $SIGNOFF_DIR, else the current one)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        phases, crossings, harmonic = parse_sweep(folder / SWEEP_FILE)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures(phases, crossings).items():
        print(f"{name} = {value:.4f}")
    if harmonic is not None and not printed(folder / "run.log", HARMONIC):
        print(f"{HARMONIC} = {harmonic:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
