"""Acquisition and hold runs of the whole demodulator.

Each run starts from a code a known distance from the lock predicted for its corner and amplitude,
and measures that lock in the same run, as the whole-cycle mean code after pull-in. Where the
measured distance falls outside the range that the row needs, a second run restarts from the lock
that the first one found, and only the second run's figures are given.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from seizecarrier import demod, lock, prbs, spice

DECK = spice.ROOT / "benches" / "demod.sp"

MODES = {
    # settling after release, the whole run after release, and the start distances taken as they are
    "acquire": {"settle": 150e-9, "length": 235e-9, "accepted": (14.0, 64.0)},
    "hold": {"settle": 60e-9, "length": 145e-9, "accepted": (0.0, 1.5)},
}
# The lock of a run differs from that of another run at the same corner by up to about 1.3
# codes, so a restart is placed 15.75 codes from the lock that the first run found, to stay 14
# from its own. A start beyond 16 codes reaches the other lock, 32 codes away, as far again.
ACQUIRE_DISTANCE = 14.25
RESTART_DISTANCE = 15.75


def deck(parameters: dict[str, float]) -> str:
    """The demod deck with the signoff header and cells, and the given parameters set."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.6g}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the demod deck has no single .param {name}")
    return spice.with_signoff(text)


def simulate(folder: Path, parameters: dict[str, float]) -> demod.Record:
    spice.run(folder, deck(parameters))
    return demod.read_record(folder / "demod.dat", float(os.environ.get("SIGNOFF_VDD", "1.8")))


def start_code(mode: str, side: int, mean: float, distance: float = ACQUIRE_DISTANCE) -> int:
    if mode == "acquire":
        return math.floor(mean - distance) if side < 0 else math.ceil(mean + distance)
    return round(mean)


def measure(mode: str, start: int, input_vpp: float, folder: Path) -> dict[str, float]:
    settle, length = MODES[mode]["settle"], MODES[mode]["length"]
    record = simulate(folder, {"input_vpp": input_vpp, "preset_code": start % 64, "stop": demod.RESET + length})
    if demod.unknown_code(record, demod.SETTLED):
        raise ValueError(f"the controller's code reads x in {folder}")
    window = demod.RESET + settle
    _, worst = lock.excursion(record.time, record.code, window, record.time[-1])
    locked = lock.settled_lock(record.time, record.code, demod.SETTLED, window)
    bits, _, _ = demod.received_bits(record, window, record.time[-1])
    count = prbs.count_errors(bits)
    return {"start_offset_codes": lock.start_offset(start, locked),
            "lock_code": locked % 64,
            "code_excursion": worst,
            "bits": count.bits,
            "errors": count.errors}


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
    """Lock codes by corner, or by corner and input amplitude, written as tt=13.5,tt/0.8=7.5."""
    table = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        try:
            table[name.strip()] = float(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a corner=code pair: {item!r}") from None
    return table


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--predicted", type=predictions, required=True,
                        help="lock code predicted for each corner, or corner and amplitude, as tt=13.5,tt/0.8=7.5")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    side = int(float(os.environ.get("SIGNOFF_START_SIDE", "1")))
    input_vpp = float(os.environ.get("SIGNOFF_INPUT_VPP", "0.05"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/lockrun"))
    try:
        key = next((name for name in (f"{corner}/{input_vpp:g}", corner) if name in args.predicted), None)
        if key is None:
            raise KeyError(f"no lock code predicted for corner {corner} at {input_vpp:g} V")
        figures = run(args.mode, side, input_vpp, args.predicted[key], folder)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"{args.mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
