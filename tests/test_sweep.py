import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from seizecarrier import sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


PERIOD = 1 / 1.4e9


def write(folder: Path, phases, harmonic=None, crossings=None):
    if crossings is None:
        crossings = [(1.45e-9, 1.45e-9 + PERIOD / 2)] * len(phases)
    lines = ["# code phase_deg load_rise_s load_fall_s"]
    lines += [f"{code} {phase % 360.0:.6f} {rise:.6e} {fall:.6e}"
              for code, (phase, (rise, fall)) in enumerate(zip(phases, crossings))]
    if harmonic is not None:
        lines.append(f"third_harmonic_pct {harmonic}")
    (folder / sweep.SWEEP_FILE).write_text("\n".join(lines) + "\n")


def from_steps(start, steps):
    """Phases of codes 0..63 built from the 64 steps, the last one back to code 0."""
    assert len(steps) == 64 and math.isclose(sum(steps), 360.0)
    phases = [start]
    for step in steps[:-1]:
        phases.append(phases[-1] + step)
    return phases


def run(folder: Path):
    return subprocess.run([sys.executable, "-m", "seizecarrier.sweep", str(folder)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_ideal_line():
    figures = sweep.figures(from_steps(30.0, [5.625] * 64))
    assert figures["min_step_deg"] == pytest.approx(5.625)
    assert figures["max_step_deg"] == pytest.approx(5.625)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)


def test_known_answer():
    # one wide step at code 10 and one narrow at code 40 lift codes 11..40 by 3.375 degrees,
    # so the error is 0 or 3.375 and the mean 3.375 * 30 / 64
    steps = [5.625] * 64
    steps[10] = 9.0
    steps[40] = 2.25
    figures = sweep.figures([phase % 360.0 for phase in from_steps(100.0, steps)])
    assert figures["min_step_deg"] == pytest.approx(2.25)
    assert figures["max_step_deg"] == pytest.approx(9.0)
    assert figures["inl_deg"] == pytest.approx(3.375 - 3.375 * 30 / 64)


def test_backward_sweep_fails_min_step():
    # phase falling with code is a sweep in the wrong direction
    figures = sweep.figures([(200.0 - 5.625 * code) % 360.0 for code in range(64)])
    assert figures["min_step_deg"] == pytest.approx(-5.625)
    assert figures["max_step_deg"] == pytest.approx(-5.625)


def test_non_monotonic_step_is_negative():
    steps = [5.625] * 64
    steps[20] = -2.0
    steps[21] = 5.625 + 7.625
    figures = sweep.figures(from_steps(0.0, steps))
    assert figures["min_step_deg"] == pytest.approx(-2.0)
    assert figures["max_step_deg"] == pytest.approx(13.25)


@pytest.mark.parametrize("early, late", [(2.0, 3.0), (3.0, 2.0)])
def test_smallest_step_in_either_order(early, late):
    steps = [5.625] * 64
    steps[3] = early
    steps[50] = late
    steps[30] += 2 * 5.625 - early - late
    assert sweep.figures(from_steps(0.0, steps))["min_step_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("early, late", [(9.5, 8.0), (8.0, 9.5)])
def test_largest_step_in_either_order(early, late):
    steps = [5.625] * 64
    steps[5] = early
    steps[58] = late
    steps[30] -= (early + late - 2 * 5.625) / 2
    steps[31] -= (early + late - 2 * 5.625) / 2
    assert sweep.figures(from_steps(0.0, steps))["max_step_deg"] == pytest.approx(9.5)


@pytest.mark.parametrize("first, second", [(4.0, -2.5), (-2.5, 4.0)])
def test_inl_in_either_order(first, second):
    # a bump of one sign around code 8 and of the other around code 48
    error = [0.0] * 64
    error[8] = first
    error[48] = second
    phases = [5.625 * code + error[code] for code in range(64)]
    mean = (first + second) / 64
    assert sweep.figures(phases)["inl_deg"] == pytest.approx(4.0 - mean)


def test_wrap_from_last_code_to_first_is_a_step():
    # the worst step is the one from code 63 back to code 0, with the cycle wrapping mid-sweep
    steps = [5.625] * 64
    steps[63] = 1.0
    steps[20] = 5.625 + 4.625
    phases = [phase % 360.0 for phase in from_steps(200.0, steps)]
    figures = sweep.figures(phases)
    assert figures["min_step_deg"] == pytest.approx(1.0)
    assert figures["max_step_deg"] == pytest.approx(10.25)


def test_half_cycle_sweep_is_caught():
    # half a cycle over the 64 codes leaves a step back of 177 degrees at the wrap
    figures = sweep.figures([(10.0 + 2.8125 * code) % 360.0 for code in range(64)])
    assert figures["min_step_deg"] == pytest.approx(2.8125 - 180.0)
    assert figures["max_step_deg"] == pytest.approx(2.8125)
    assert figures["inl_deg"] == pytest.approx(2.8125 * 31.5)


def test_double_cycle_sweep_is_caught():
    figures = sweep.figures([(10.0 + 11.25 * code) % 360.0 for code in range(64)])
    assert figures["min_step_deg"] == pytest.approx(11.25)
    assert figures["max_step_deg"] == pytest.approx(11.25)
    assert figures["inl_deg"] == pytest.approx(5.625 * 31.5)


def test_duty_known_answer():
    # high for 0.4 of a period is 36 degrees short of half
    rise = 1.5e-9
    assert sweep.duty_error_deg(rise, rise + 0.4 * PERIOD) == pytest.approx(36.0, abs=1e-6)
    assert sweep.duty_error_deg(rise, rise + 0.55 * PERIOD) == pytest.approx(18.0, abs=1e-6)


def test_duty_fall_before_rise():
    # low for 150 ps from 1.40 ns, so high for 564.3 ps of the 714.3 ps period
    assert sweep.duty_error_deg(1.55e-9, 1.40e-9) == pytest.approx(104.4, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(-1, 1.6e-9), (1.5e-9, -1), (-1, -1)])
def test_duty_without_crossing_is_a_lost_phase(rise, fall):
    assert sweep.duty_error_deg(rise, fall) == 180.0


@pytest.mark.parametrize("first, second", [(0.45, 0.58), (0.58, 0.45)])
def test_worst_duty_in_either_order(first, second):
    crossings = [(1.5e-9, 1.5e-9 + PERIOD / 2)] * 64
    crossings[6] = (1.5e-9, 1.5e-9 + first * PERIOD)
    crossings[41] = (1.5e-9, 1.5e-9 + second * PERIOD)
    figures = sweep.figures([5.625 * code for code in range(64)], crossings)
    assert figures["load_duty_error_deg"] == pytest.approx(0.08 * 360.0, abs=1e-6)


def test_script_prints_duty(tmp_path):
    crossings = [(1.45e-9, 1.45e-9 + PERIOD / 2)] * 64
    crossings[7] = (1.9e-9, 1.9e-9 + 0.3 * PERIOD - PERIOD)
    write(tmp_path, [5.625 * code for code in range(64)], crossings=crossings)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["load_duty_error_deg"] == pytest.approx(72.0, abs=1e-3)


def test_crossings_late_in_the_longest_hold(tmp_path):
    # eight carrier periods is the longest hold, so its last crossings come just before 5.714 ns
    crossings = [(5.55e-9, 5.55e-9 + 0.45 * PERIOD - PERIOD)] * 64
    write(tmp_path, [5.625 * code for code in range(64)], crossings=crossings)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["load_duty_error_deg"] == pytest.approx(18.0, abs=1e-3)


def test_script_prints_figures_and_harmonic(tmp_path):
    write(tmp_path, [5.625 * code + 17.0 for code in range(64)], harmonic=3.25)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["min_step_deg"] == pytest.approx(5.625, abs=1e-3)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["third_harmonic_pct"] == pytest.approx(3.25)


def test_parse_sweep_gives_phases_and_harmonic(tmp_path):
    write(tmp_path, [5.625 * code + 3.0 for code in range(64)], harmonic=4.5)
    phases, _, harmonic = sweep.parse_sweep(tmp_path / sweep.SWEEP_FILE)
    assert phases[10] == pytest.approx(59.25)
    assert harmonic == pytest.approx(4.5)


def test_harmonic_not_repeated_when_deck_printed_it(tmp_path):
    write(tmp_path, [5.625 * code for code in range(64)], harmonic=3.25)
    (tmp_path / "run.log").write_text("third_harmonic_pct = 3.25\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "third_harmonic_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("case", sorted(CASES.glob("sweep_bad_*.txt")), ids=lambda path: path.stem)
def test_bad_file_fails(tmp_path, case):
    (tmp_path / sweep.SWEEP_FILE).write_text(case.read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sweep:" in result.stderr
