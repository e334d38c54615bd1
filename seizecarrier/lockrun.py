"""Acquisition and hold runs of the whole demodulator: lock is found in a first run, then the loop
restarts from a code a known distance away in a second run at the same corner and sample."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from seizecarrier import demod, lock, prbs

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "demod.sp"
SEARCH = 200e-9

MODES = {
    # settling after release, and the whole run after release
    "acquire": {"settle": 150e-9, "length": 235e-9},
    "hold": {"settle": 60e-9, "length": 145e-9},
}


def deck(parameters: dict[str, float]) -> str:
    """The demod deck with the signoff header and cells, and the given parameters set."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    for name, value in parameters.items():
        body, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.6g}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the demod deck has no single .param {name}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder: Path, parameters: dict[str, float]) -> demod.Record:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(parameters))
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", text,
                                           flags=re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return demod.read_record(folder / "demod.dat", float(os.environ.get("SIGNOFF_VDD", "1.8")))


def start_code(mode: str, side: int, mean: float) -> int:
    if mode == "acquire":
        return math.floor(mean) - 14 if side < 0 else math.ceil(mean) + 14
    return round(mean)


def run(mode: str, side: int, input_vpp: float, predicted: int, folder: Path) -> dict[str, float]:
    first = simulate(folder / "search", {"input_vpp": input_vpp, "preset_code": predicted % 64,
                                         "stop": demod.RESET + SEARCH})
    if demod.unknown_code(first, demod.SETTLED):
        raise ValueError("the controller's code reads x in the search run")
    found = lock.find_lock(first.time, first.code)

    start = start_code(mode, side, found.mean)
    settle, length = MODES[mode]["settle"], MODES[mode]["length"]
    second = simulate(folder / "restart", {"input_vpp": input_vpp, "preset_code": start % 64,
                                           "stop": demod.RESET + length})
    if demod.unknown_code(second, demod.SETTLED):
        raise ValueError("the controller's code reads x in the restart run")
    window = demod.RESET + settle
    mean, worst = lock.excursion(second.time, second.code, window, second.time[-1])
    bits, _, _ = demod.received_bits(second, window, second.time[-1])
    count = prbs.count_errors(bits)
    return {"start_offset_codes": lock.start_offset(start, found.mean),
            "lock_code": found.mean % 64,
            "code_excursion": worst,
            "bits": count.bits,
            "errors": count.errors}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--predicted", type=int, default=0, help="code predicted from the carrier phase")
    args = parser.parse_args(argv)
    side = int(float(os.environ.get("SIGNOFF_START_SIDE", "1")))
    input_vpp = float(os.environ.get("SIGNOFF_INPUT_VPP", "0.05"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/lockrun"))
    try:
        figures = run(args.mode, side, input_vpp, args.predicted, folder)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"{args.mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
