"""Runs of the whole demodulator: from reset, acquisition and hold.

A demod run starts from reset at a carrier phase set by its corner and mismatch sample, and goes on
until 48 bits have been counted after its lock. Acquisition and hold runs start from a code a known
distance from the lock predicted for their corner and amplitude, and measure that lock in the same
run, as the whole-cycle mean code after pull-in. Where the measured distance falls outside the
range that the row needs, a second run restarts from the lock that the first one found, and only
the second run's figures are given.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from seizecarrier import demod, lock, prbs, spice

DECK = spice.ROOT / "benches" / "demod.sp"
TRANSIENT = "tran 2p {stop} 0 100p"
TABLE = ("wrdata demod.dat data late code_0 code_1 code_2 code_3 code_4 code_5 data_level bit_clock "
         "v(rf_p)-v(rf_n) v(xdut.limited_p)-v(xdut.limited_n) "
         "v(xdut.xdetector.clock_p)-v(xdut.xdetector.clock_n) v(xdut.xdetector.edge_p)-v(xdut.xdetector.edge_n) "
         "v(xdut.edge_clock_p)-v(xdut.edge_clock_n) v(xdut.data_clock_p)-v(xdut.data_clock_n)")
POWER_WINDOW = 100e-9

MODES = {
    # settling after release, the whole run after release, and the start distances taken as they are
    "acquire": {"settle": 150e-9, "length": 235e-9, "accepted": (14.0, 64.0)},
    "hold": {"settle": 60e-9, "length": 145e-9, "accepted": (0.0, 1.5)},
}
# The lock of a run differs from that of another run at the same corner by up to about 1.3
# codes, so a restart is placed 15.75 codes from the lock that the first one found, to stay 14
# from its own. A start beyond 16 codes reaches the other lock, 32 codes away, as far again.
ACQUIRE_DISTANCE = 14.25
RESTART_DISTANCE = 15.75

# a demod run ends once 48 bits follow its lock, read every 10 ns from 130 ns; the latest end is
# a lock at the 150 ns that the lock-time row allows after reset, then a whole limit cycle
BITS = 48
FIRST_LOOK = 130e-9
LOOK_EVERY = 10e-9
LONGEST = demod.RESET + 150e-9 + lock.LIMIT_CYCLE + 5e-9

# Carrier phase of each demod run in degrees, by corner and mismatch sample (0 without mismatch).
# 90 is where every run locked before at a quadrant's end; the samples place the lock at the
# quadrant's ends, its middle and its quarters, and at 270 the other data polarity.
CARRIER_PHASES = {
    ("tt", 0): 90, ("tt", 1): 22.5, ("tt", 2): 157.5,
    ("ss_hot", 0): 90, ("ss_hot", 1): 135, ("ss_hot", 2): 270,
    ("ss_cold", 0): 90, ("ss_cold", 1): 0, ("ss_cold", 2): 225,
    ("ff_cold", 0): 90, ("ff_cold", 1): 337.5, ("ff_cold", 2): 202.5,
}


def deck(parameters: dict[str, float]) -> str:
    """The demod deck with the signoff header and cells, and the given parameters set."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.6g}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the demod deck has no single .param {name}")
    return spice.with_signoff(text)


def vdd() -> float:
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def read(folder: Path) -> demod.Record:
    return demod.read_record(folder / "demod.dat", vdd())


def simulate(folder: Path, parameters: dict[str, float], stop: float, enough=None,
             longest: float | None = None) -> tuple[demod.Record, float]:
    """One run to stop, or on in stretches to longest until enough(record); returns the record
    and the power in mW over its last 100 ns."""
    def finish(reached):
        return (f"meas tran core_current avg vcore#branch from={reached - POWER_WINDOW:.6g} to={reached:.6g}",
                "print core_current")

    check = (lambda path: enough(read(path))) if enough else (lambda path: True)
    _, printed = spice.run_until(folder, deck(parameters), TRANSIENT, stop, longest or stop, LOOK_EVERY,
                              TABLE, check, finish)
    found = re.findall(r"^core_current = (\S+)$", printed, flags=re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"no supply current printed in {folder}, see run.log")
    return read(folder), -float(found[0]) * vdd() * 1000


def timing_figures(record: demod.Record, start: float) -> dict[str, float]:
    timing = demod.clock_timing(record, start)
    low, middle, high = np.percentile(timing.sampling_phases, [10, 50, 90])
    return {"edge_buffer_delay_ps": timing.edge_delay * 1e12,
            "data_buffer_delay_ps": timing.data_delay * 1e12,
            "clock_skew_ps": (timing.data_delay - timing.edge_delay) * 1e12,
            "sampling_phase_deg": middle,
            "sampling_phase_low_deg": low,
            "sampling_phase_high_deg": high}


def locked_bits(record: demod.Record) -> int:
    """Bits counted after the receiver's lock so far, or 0 before a lock."""
    try:
        found = lock.receiver_lock(record.time, record.code, demod.SETTLED)
    except lock.NoLock:
        return 0
    except lock.LockLost:
        return BITS
    bits, _, _ = demod.received_bits(record, found.reversal_time, record.time[-1])
    return bits.size


def from_reset(folder: Path, input_vpp: float, phase: float) -> dict[str, float]:
    parameters = {"input_vpp": input_vpp, "carrier_phase": phase}
    record, power = simulate(folder, parameters, FIRST_LOOK, lambda record: locked_bits(record) >= BITS, LONGEST)
    if demod.unknown_code(record, demod.SETTLED):
        raise ValueError(f"the controller's code reads x in {folder}")
    # a lock that the code leaves later is still measured, and its excursion fails its row
    try:
        found = lock.receiver_lock(record.time, record.code, demod.SETTLED)
    except lock.LockLost as lost:
        print(f"demod: {lost}", file=sys.stderr)
        found = lost.lock
    bits, limiter_delay, _ = demod.received_bits(record, found.reversal_time, record.time[-1])
    count = prbs.count_errors(bits)
    spread, cycles = demod.late_phase_spread(record, demod.SETTLED)
    figures = {"carrier_phase_deg": phase,
               "run_ns": record.time[-1] * 1e9,
               "lock_time_ns": (found.reversal_time - demod.RESET) * 1e9,
               "lock_code": found.mean % 64,
               "lock_excursion_codes": found.excursion,
               "power_mw": power,
               "limiter_delay_ps": limiter_delay * 1e12,
               "bits": count.bits,
               "errors": count.errors,
               "late_phase_disagreements": spread,
               "late_cycles_read": cycles}
    try:
        span, period = lock.limit_cycle(record.time, record.code, found.reversal_time)
        figures.update(limit_cycle_span_codes=span, limit_cycle_period_ns=period * 1e9)
    except ValueError as error:
        print(f"demod: limit cycle not measured: {error}", file=sys.stderr)
    figures.update(timing_figures(record, found.reversal_time))
    return figures


def start_code(mode: str, side: int, mean: float, distance: float = ACQUIRE_DISTANCE) -> int:
    if mode == "acquire":
        return math.floor(mean - distance) if side < 0 else math.ceil(mean + distance)
    return round(mean)


def measure(mode: str, start: int, input_vpp: float, folder: Path) -> dict[str, float]:
    settle, length = MODES[mode]["settle"], MODES[mode]["length"]
    record, _ = simulate(folder, {"input_vpp": input_vpp, "preset_code": start % 64}, demod.RESET + length)
    if demod.unknown_code(record, demod.SETTLED):
        raise ValueError(f"the controller's code reads x in {folder}")
    window = demod.RESET + settle
    _, worst = lock.excursion(record.time, record.code, window, record.time[-1])
    locked = lock.settled_lock(record.time, record.code, demod.SETTLED, window)
    bits, _, _ = demod.received_bits(record, window, record.time[-1])
    count = prbs.count_errors(bits)
    figures = {"carrier_phase_deg": float(demod_phase()),
               "start_offset_codes": lock.start_offset(start, locked),
               "lock_code": locked % 64,
               "code_excursion": worst,
               "bits": count.bits,
               "errors": count.errors}
    # a hold run starts inside its limit cycle, an acquisition run only after its settling time
    try:
        span, period = lock.limit_cycle(record.time, record.code, demod.SETTLED if mode == "hold" else window)
        figures.update(limit_cycle_span_codes=span, limit_cycle_period_ns=period * 1e9)
    except ValueError as error:
        print(f"{mode}: limit cycle not measured: {error}", file=sys.stderr)
    figures.update(timing_figures(record, window))
    return figures


def demod_phase() -> float:
    """The demod deck's own carrier phase, which acquisition and hold runs keep."""
    found = re.findall(r"^\.param carrier_phase = (\S+)$", DECK.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the demod deck has no single .param carrier_phase")
    return float(found[0])


def run(mode: str, side: int, input_vpp: float, predicted: float, folder: Path) -> dict[str, float]:
    low, high = MODES[mode]["accepted"]
    figures = measure(mode, start_code(mode, side, predicted), input_vpp, folder / "first")
    figures["runs"] = 1
    if low <= figures["start_offset_codes"] <= high:
        return figures
    start = start_code(mode, side, figures["lock_code"], RESTART_DISTANCE)
    figures = measure(mode, start, input_vpp, folder / "restart")
    figures["runs"] = 2
    return figures


def predictions(text: str) -> dict[str, float]:
    """Lock codes by corner, or by corner and start side or input amplitude, written as
    tt=13.5,tt/-1=12.5,tt/0.8=7.5."""
    table = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        try:
            table[name.strip()] = float(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a corner=code pair: {item!r}") from None
    return table


def predicted(table: dict[str, float], corner: str, side: int, input_vpp: float) -> float:
    """The lock predicted for a run: by corner and start side (tt/-1, tt/+1), by corner and
    amplitude (tt/0.8), or by corner alone."""
    for name in (f"{corner}/{side:+d}", f"{corner}/{input_vpp:g}", corner):
        if name in table:
            return table[name]
    raise KeyError(f"no lock code predicted for corner {corner}, side {side:+d}, {input_vpp:g} V")


def sample() -> int:
    """The mismatch sample of this run, 0 where the corner's header leaves mismatch off."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.findall(r"^\.param MC_MM_SWITCH=(\S+)$", header, flags=re.MULTILINE)
    if len(switch) != 1:
        raise ValueError(f"{os.environ['SIGNOFF_HEADER']} sets MC_MM_SWITCH {len(switch)} times, not once")
    return int(os.environ["SIGNOFF_SEED"]) if float(switch[0]) else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["demod", *sorted(MODES)])
    parser.add_argument("--predicted", type=predictions,
                        help="lock code predicted for each corner, or corner and side or amplitude, as tt=13.5,tt/-1=12.5,tt/0.8=7.5")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    side = int(float(os.environ.get("SIGNOFF_START_SIDE", "1")))
    input_vpp = float(os.environ.get("SIGNOFF_INPUT_VPP", "0.05"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/lockrun"))
    try:
        if args.mode == "demod":
            # a run outside CI may set its own phase (signoff sim ... --at carrier_phase=0)
            phase = os.environ.get("SIGNOFF_CARRIER_PHASE")
            key = (corner, sample())
            if phase is None and key not in CARRIER_PHASES:
                raise KeyError(f"no carrier phase for corner {corner}, sample {key[1]}")
            figures = from_reset(folder, input_vpp, float(phase) if phase is not None else CARRIER_PHASES[key])
        else:
            if args.predicted is None:
                raise KeyError(f"{args.mode} needs --predicted")
            figures = run(args.mode, side, input_vpp, predicted(args.predicted, corner, side, input_vpp), folder)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"{args.mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
