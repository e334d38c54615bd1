"""Early/late sign of each data polarity and DETFF3's capture window, from the tables that
benches/detector_window.sp writes with the clocks' high times stretched and shortened."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seizecarrier import waves
from seizecarrier.detector import OFFSETS

PERIOD_S = 1 / 1.4e9
START_S = 4e-9
# a capture up to about 0.7 ns after a phase flip at the pins can hold the flip's own
# crossing, delayed by the limiter, so 1 ns after each flip is left out
FLIP_SETTLE_S = 1e-9
COLUMNS = ["time", "pattern", "edge_clock", "data_clock", "si", "sq", "sq_shift", "late_full"]
TABLE = re.compile(r"detector_window_(-?\d+(?:\.\d+)?)_(-?\d+)\.txt")
MARGINS = "detector_window_margins.txt"


class WindowError(Exception):
    pass


@dataclass
class Capture:
    time: float
    polarity: int
    rising: bool
    decision: float
    setup: float
    hold: float
    buffer: float


def edges(times, values):
    """Crossings of zero in time order, each with its direction (1 rising, -1 falling)."""
    rising = waves.crossings(times, values, direction=1)
    falling = waves.crossings(times, values, direction=-1)
    moments = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(len(rising), int), -np.ones(len(falling), int)])
    order = np.argsort(moments)
    return moments[order], directions[order]


def last_before(moments, time):
    index = np.searchsorted(moments, time) - 1
    return index if index >= 0 else None


def captures(table) -> list[Capture]:
    """DETFF3's decisions, one at each edge of SQ_shift, leaving out the start and the
    captures that can hold crossings from both sides of a phase flip."""
    times = table["time"]
    flips = waves.crossings(times, table["pattern"])
    clock_moments, clock_directions = edges(times, table["data_clock"])
    shift_moments, shift_directions = edges(times, table["sq_shift"])
    sq_moments = waves.crossings(times, table["sq"])
    si_moments = waves.crossings(times, table["si"])

    result = []
    for index in range(len(shift_moments) - 1):
        moment = shift_moments[index]
        if moment < START_S or np.any((flips <= moment) & (moment < flips + FLIP_SETTLE_S)):
            continue
        clock = last_before(clock_moments, moment)
        sq = last_before(sq_moments, moment)
        previous_si = last_before(si_moments, moment)
        if clock is None or sq is None or previous_si is None or previous_si + 1 >= len(si_moments):
            continue
        # SQ follows the data clock's edge by DETFF2's mux and the SQ buffer, well inside half a period
        if moment - clock_moments[clock] > PERIOD_S / 2:
            raise WindowError(f"SQ_shift edge at {moment * 1e9:.3f} ns follows no data clock edge")
        middle = (moment + shift_moments[index + 1]) / 2
        result.append(Capture(
            time=moment,
            polarity=int(shift_directions[index] * clock_directions[clock]),
            rising=bool(shift_directions[index] > 0),
            decision=float(waves.sample(times, table["late_full"], middle)),
            setup=float(moment - si_moments[previous_si]),
            hold=float(si_moments[previous_si + 1] - moment),
            buffer=float(moment - sq_moments[sq]),
        ))
    return result


def high_error_deg(times, values) -> float:
    """Mean departure of the clock's high time from half a period, after the start."""
    rises = waves.crossings(times, values, direction=1)
    falls = waves.crossings(times, values, direction=-1)
    highs = []
    for rise in rises[rises >= START_S]:
        later = falls[falls > rise]
        if len(later):
            highs.append(later[0] - rise)
    if not highs:
        raise WindowError("no whole high phase of a clock after the start")
    return 360.0 * float(np.mean(highs)) / PERIOD_S - 180.0


def find_tables(folder: Path) -> dict[tuple[float, int], Path]:
    tables = {}
    for path in folder.glob("detector_window_*.txt"):
        match = TABLE.fullmatch(path.name)
        if match:
            tables[(float(match.group(1)), int(match.group(2)))] = path
    errors = sorted({error for error, _ in tables})
    if not errors or errors[0] >= 0 or errors[-1] <= 0:
        raise WindowError(f"{folder}: tables for both a stretched and a shortened high time are needed")
    for error in errors:
        missing = [offset for offset in OFFSETS if (error, offset) not in tables]
        if missing:
            raise WindowError(f"{folder}: high time {error:+g} deg has no table at offsets {missing}")
        unknown = sorted(offset for high, offset in tables if high == error and offset not in OFFSETS)
        if unknown:
            raise WindowError(f"{folder}: unexpected offsets {unknown}")
    return tables


def judge(folder: Path):
    """Figures, and the margin table's lines, for one run folder."""
    tables = find_tables(folder)
    points = {}
    duty = {}
    for (error, offset), path in sorted(tables.items()):
        try:
            table = waves.read_table(path, COLUMNS)
        except (FileNotFoundError, ValueError) as problem:
            raise WindowError(str(problem)) from None
        for polarity in (1, -1):
            points.setdefault((error, offset, polarity), [])
        for capture in captures(table):
            points[(error, offset, capture.polarity)].append(capture)
        for clock in ("edge_clock", "data_clock"):
            duty.setdefault((clock, error), []).append(high_error_deg(table["time"], table[clock]))

    everything = [capture for group in points.values() for capture in group]
    if not everything:
        raise WindowError(f"{folder}: DETFF3 made no capture in any table")
    wrong = 0
    for (_, offset, _), group in points.items():
        # a point without a capture has shown nothing, so it counts as wrong
        if not group or any(capture.decision * offset <= 0 for capture in group):
            wrong += 1

    degree = PERIOD_S / 360
    figures = {
        "wrong_signs": wrong,
        "points": sum(1 for group in points.values() if group),
        "fewest_captures": min(len(group) for group in points.values()),
        "least_decision_mv": 1e3 * min(capture.decision * np.sign(offset)
                                       for (_, offset, _), group in points.items() for capture in group),
        "hold_margin_ps": 1e12 * min(capture.hold for capture in everything),
        "hold_margin_deg": min(capture.hold for capture in everything) / degree,
        "setup_margin_ps": 1e12 * min(capture.setup for capture in everything),
        "sq_buffer_min_ps": 1e12 * min(capture.buffer for capture in everything),
        "sq_buffer_max_ps": 1e12 * max(capture.buffer for capture in everything),
    }
    for (clock, error), values in sorted(duty.items()):
        name = clock.split("_")[0]
        stretch = "long" if error > 0 else "short"
        figures[f"{name}_high_error_{stretch}_deg"] = float(np.mean(values))

    lines = ["# high_error_deg polarity half captures hold_min_ps setup_min_ps decision_min_mv"]
    for error in sorted({key[0] for key in points}, reverse=True):
        for polarity in (1, -1):
            for rising in (True, False):
                group = [capture for (high, offset, sign), captured in points.items()
                         if high == error and sign == polarity
                         for capture in captured if capture.rising == rising]
                if not group:
                    continue
                hold = 1e12 * min(capture.hold for capture in group)
                setup = 1e12 * min(capture.setup for capture in group)
                decision = 1e3 * min(abs(capture.decision) for capture in group)
                lines.append(f"{error:+g} {polarity:+d} {'rise' if rising else 'fall'} {len(group)} "
                             f"{hold:.1f} {setup:.1f} {decision:.1f}")
    return figures, lines


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0]) if args else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, lines = judge(folder)
    except WindowError as error:
        print(f"detector_window: {error}", file=sys.stderr)
        return 1
    (folder / MARGINS).write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
