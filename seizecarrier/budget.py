"""Sampling-phase budget of the data sample at each corner, from the runs of a sign-off run.

The data sample sits 90 degrees after the rising crossing that the loop tracks, so a hard
decision on BPSK keeps its sign while the sum of the phase errors below stays under 90 degrees.
"""

import argparse
import json
import math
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


def worst_skew_deg(runs: Path, corner: str) -> tuple[float, str]:
    """Largest edge-to-data clock skew of the corner's demod runs, in degrees of carrier."""
    folders = sorted(path for path in (runs / "demod").glob(f"{corner}*")
                     if path.name == corner or path.name.startswith(f"{corner}_sample_"))
    if not folders:
        raise BudgetError(f"{runs / 'demod'}: no demod run at {corner}")
    try:
        skews = {folder.name: spice.figure(folder / "post.log", "clock_skew_ps") for folder in folders}
    except ValueError as error:
        raise BudgetError(str(error)) from None
    name = max(skews, key=lambda key: abs(skews[key]))
    return abs(skews[name]) * 1e-12 * model.CARRIER_HZ * 360.0, name


def timing_quantization() -> tuple[float, float]:
    """Largest distance of the chosen sample from its bit's centre, and least distance from a
    bit edge, in seconds, for the 4/9 carrier-to-bit ratio."""
    bit = model.CARRIER_PER_BIT * model.PERIOD_S
    return model.PERIOD_S / 2, bit / 2 - model.PERIOD_S / 2


def corner_budget(runs: Path, corner: str) -> list[Item]:
    record = read_json(runs / "model" / corner / "model.json")
    measured = record["sweep_phases"]
    if len(measured) != model.CODES:
        raise BudgetError(f"model.json at {corner}: {len(measured)} sweep phases")
    largest_step = max(sweep.steps(measured))
    excursion_codes = math.ceil(record["limit_cycle_span_codes"] / 2)
    skew, skew_run = worst_skew_deg(runs, corner)
    centre, edge = timing_quantization()
    # the sample is never nearer an edge than half a phase flip, so the ratio costs no phase
    quantization = 0.0 if edge > model.FLIP_S / 2 else 90.0
    model_run = f"model/{corner}"
    return [
        Item("INL", max(abs(value) for value in sweep.inl(measured)), f"{model_run}, extracted sweep"),
        Item("step, half the largest", largest_step / 2, f"{model_run}, extracted sweep"),
        Item(f"limit cycle, {excursion_codes} codes at the largest step", excursion_codes * largest_step,
             f"{model_run}, model loop and extracted sweep"),
        Item(f"timing quantization ({centre * 1e12:.0f} ps from the centre, {edge * 1e12:.0f} ps from an edge)",
             quantization, "4/9 ratio, model timing"),
        Item(f"limiter noise, {NOISE_SIGMAS:.0f} sigma (estimate from .noise)", NOISE_SIGMAS * record["jitter_deg"],
             f"{model_run}, model_noise"),
        Item("duty-cycle error, 3 sigma", record["duty_three_sigma_deg"], f"{model_run}, 10 mismatch runs"),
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
