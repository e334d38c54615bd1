"""Sampling-phase budget of the data sample at each corner, from the runs of a sign-off run.

The data sample sits 90 degrees after the rising crossing that the loop tracks, so a hard
decision on BPSK keeps its sign while the sum of the phase errors below stays under 90 degrees.
"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from seizecarrier import model, spice, sweep

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LIMIT_DEG = 90.0
# jitter taken at 7 sigma, for an error rate of 1e-12
NOISE_SIGMAS = 7.0


class BudgetError(Exception):
    pass


@dataclass
class Item:
    name: str
    degrees: float
    source: str


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None


def corner_runs(bench: Path, corner: str) -> list[Path]:
    """Run folders of a bench at the corner, without mismatch and with each sample."""
    folders = sorted(path for path in bench.glob(f"{corner}*")
                     if path.name == corner or path.name.startswith(f"{corner}_sample_"))
    if not folders:
        raise BudgetError(f"{bench}: no run at {corner}")
    return folders


def worst_skew_deg(runs: Path, corner: str) -> tuple[float, str]:
    """Largest edge-to-data clock skew of the corner's demod runs, in degrees of carrier."""
    folders = corner_runs(runs / "demod", corner)
    try:
        skews = {folder.name: spice.figure(folder / "command.log", "clock_skew_ps") for folder in folders}
    except ValueError as error:
        raise BudgetError(str(error)) from None
    name = max(skews, key=lambda key: abs(skews[key]))
    return abs(skews[name]) * 1e-12 * model.CARRIER_HZ * 360.0, name


def worst_excursion(runs: Path, corner: str) -> tuple[float, str]:
    """Largest distance of the code from its locked mean over the corner's acquisition and hold
    runs, in codes, with the run that gave it."""
    excursions = {}
    for bench in ("acquire", "hold"):
        folders = sorted((runs / bench).glob(f"{corner}_*"))
        if not folders:
            raise BudgetError(f"{runs / bench}: no run at {corner}")
        for folder in folders:
            try:
                excursions[f"{bench}/{folder.name}"] = spice.figure(folder / "command.log", "code_excursion")
            except ValueError as error:
                raise BudgetError(str(error)) from None
    name = max(excursions, key=excursions.get)
    return excursions[name], name


def sweep_runs(runs: Path, corner: str) -> dict:
    """Phases and load crossings of the corner's interpolator sweeps, without and with mismatch."""
    result = {}
    for folder in corner_runs(runs / "interpolator_sweep", corner):
        phases, crossings, _ = sweep.parse_sweep(folder / sweep.SWEEP_FILE)
        result[folder.name] = (phases, crossings)
    return result


def worst_sweep(runs: Path, corner: str) -> dict:
    """Largest INL, largest step and worst-code duty-cycle error over the corner's sweeps, each
    with the run that gave it."""
    figures = {name: sweep.figures(*pair) for name, pair in sweep_runs(runs, corner).items()}
    worst = {}
    for key in ("inl_deg", "max_step_deg", "load_duty_error_deg"):
        name = max(figures, key=lambda run: figures[run][key])
        worst[key] = (figures[name][key], f"interpolator_sweep/{name}")
    return worst


def timing_quantization() -> tuple[float, float]:
    """Largest distance of the chosen sample from its bit's centre, and least distance from a
    bit edge, in seconds, for the 4/9 carrier-to-bit ratio."""
    bit = model.CARRIER_PER_BIT * model.PERIOD_S
    return model.PERIOD_S / 2, bit / 2 - model.PERIOD_S / 2


def corner_budget(runs: Path, corner: str) -> list[Item]:
    record = read_json(runs / "model" / corner / "model.json")
    worst = worst_sweep(runs, corner)
    inl, inl_run = worst["inl_deg"]
    largest_step, step_run = worst["max_step_deg"]
    duty, duty_run = worst["load_duty_error_deg"]
    excursion_codes, excursion_run = worst_excursion(runs, corner)
    skew, skew_run = worst_skew_deg(runs, corner)
    centre, edge = timing_quantization()
    # the sample is never nearer an edge than half a phase flip, so the ratio costs no phase
    quantization = 0.0 if edge > model.FLIP_S / 2 else 90.0
    model_run = f"model/{corner}"
    return [
        Item("INL", inl, f"{inl_run}, extracted"),
        Item("step, half the largest", largest_step / 2, f"{step_run}, extracted"),
        Item(f"limit cycle, {excursion_codes:.2f} codes at the largest step", excursion_codes * largest_step,
             f"{excursion_run}, {step_run}"),
        Item(f"timing quantization ({centre * 1e12:.0f} ps from the centre, {edge * 1e12:.0f} ps from an edge)",
             quantization, "4/9 ratio, model timing"),
        Item(f"limiter noise, {NOISE_SIGMAS:.0f} sigma (estimate from .noise)", NOISE_SIGMAS * record["jitter_deg"],
             f"{model_run}, model_noise"),
        Item("limiter duty-cycle error, 3 sigma", record["duty_three_sigma_deg"], f"{model_run}, 10 mismatch runs"),
        # the edge clock's error parts the two lock points and the data clock's moves the sample,
        # each by half its duty-cycle error
        Item("interpolator duty-cycle error, half the worst code of each clock", duty, f"{duty_run}, extracted"),
        Item("edge-to-data clock skew", skew, f"demod/{skew_run}"),
    ]


def table(runs: Path) -> str:
    lines = ["| corner | item | degrees | run |", "|---|---|---|---|"]
    for corner in CORNERS:
        items = corner_budget(runs, corner)
        for item in items:
            lines.append(f"| {corner} | {item.name} | {item.degrees:.1f} | {item.source} |")
        total = sum(item.degrees for item in items)
        lines.append(f"| {corner} | **sum, against {LIMIT_DEG:.0f}** | **{total:.1f}** | margin {LIMIT_DEG - total:.1f} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/seizecarrier/spec"),
                        help="spec folder of a sign-off run (default: the last signoff run)")
    args = parser.parse_args(argv)
    try:
        print(table(args.runs))
    except (BudgetError, KeyError, sweep.SweepError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
