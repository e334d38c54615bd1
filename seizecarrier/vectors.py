"""Vectors of the controller's testbench from the model's controller, and the two Icarus benches."""

import argparse
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from seizecarrier import model

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "controller.sv"
BENCHES = {
    "bench": ROOT / "benches" / "controller_bench.sv",
    "reset": ROOT / "benches" / "controller_reset.sv",
}
FIGURES = {
    "bench": ("failures", "checks"),
    "reset": ("output_bits", "unknown_before_reset", "unknown_outputs"),
}
VECTOR_FILE = "controller_vectors.txt"
COLUMNS = ("reset_n", "late", "preset_load", "preset_code", "late_delay_ps", "code",
           "data_sign_i", "data_sign_q", "data_unit", "edge_sign_i", "edge_sign_q", "edge_unit")

SEED = 11
PERIOD_PS = 1e6 / 175.0
# the testbench drives the synchronous inputs a quarter period after the edge, so late moves after
# them and well before the next edge
LATE_DELAY_PS = (round(0.3 * PERIOD_PS), round(0.9 * PERIOD_PS))
STEP_DEG = 360.0 / model.CODES
SIMULATION_TIMEOUT_S = 300


class VectorError(Exception):
    pass


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Vector:
    reset_n: int
    late: int
    preset_load: int
    preset_code: int
    late_delay_ps: int
    outputs: model.Outputs


class Recorder:
    """Clocks the model's controller and keeps each cycle as a vector."""

    def __init__(self, seed: int):
        self.controller = model.Controller()
        self.generator = random.Random(seed)
        self.vectors: list[Vector] = []
        self.patterns: set[tuple] = set()

    def bit(self) -> int:
        return self.generator.randrange(2)

    def append(self, reset_n: int, late: int, preset_load: int, preset_code: int, outputs: model.Outputs):
        delay = self.generator.randint(*LATE_DELAY_PS)
        self.vectors.append(Vector(reset_n, late, preset_load, preset_code, delay, outputs))

    def clock(self, reset_n: int, late: int, preset_load: int = 0, preset_code: int | None = None):
        # preset_code is random whenever it should be ignored
        if preset_code is None:
            preset_code = self.generator.randrange(model.CODES)
        state = self.controller
        if reset_n and not preset_load:
            self.patterns.add((state.late_sync, state.history[0], state.history[1]))
        self.append(reset_n, late, preset_load, preset_code, state.clock(reset_n, late, preset_load, preset_code))

    def closed_loop(self, crossing_deg: float, cycles: int, start_code: int, jitter_deg: float, seed: int):
        phases = [STEP_DEG * code for code in range(model.CODES)]
        self.append(0, 0, 0, start_code, model.Controller().clock(0, 0, 0, start_code))
        for cycle in model.loop(phases, crossing_deg, cycles, start_code, jitter_deg, seed, self.controller):
            self.append(1, cycle.late, 0, self.generator.randrange(model.CODES), cycle.outputs)


def sequence(seed: int = SEED) -> list[Vector]:
    record = Recorder(seed)

    # first reset and free running
    for _ in range(3):
        record.clock(0, 1, 0, 40)
    for _ in range(40):
        record.clock(1, record.bit())

    # preset loads, held with late moving
    for code in (0, 63, 17, 48, 31, 32, 15, 16, 47):
        for _ in range(4):
            record.clock(1, record.bit(), 1, code)
        for _ in range(6):
            record.clock(1, record.bit())

    # up through 63 to 0, then down through 0 to 63
    for _ in range(4):
        record.clock(1, 0, 1, 60)
    for _ in range(12):
        record.clock(1, 0)
    for _ in range(4):
        record.clock(1, 1, 1, 3)
    for _ in range(12):
        record.clock(1, 1)

    # every majority pattern, from a de Bruijn sequence of order three
    for _ in range(4):
        for late in (0, 0, 0, 1, 0, 1, 1, 1):
            record.clock(1, late)

    # reset in mid-run, with the synchroniser and history full of ones
    for _ in range(6):
        record.clock(1, 1)
    for _ in range(2):
        record.clock(0, 1, 0, 9)
    for _ in range(8):
        record.clock(1, 0)
    record.clock(0, 0, 1, 52)
    for _ in range(6):
        record.clock(1, record.bit())

    # closed loop: acquisition, then a lock whose limit cycle crosses 63 to 0
    record.closed_loop(crossing_deg=100.0, cycles=400, start_code=50, jitter_deg=2.0, seed=3)
    record.closed_loop(crossing_deg=272.0, cycles=300, start_code=56, jitter_deg=1.0, seed=4)

    # random late with occasional preset loads and resets
    for _ in range(300):
        draw = record.generator.random()
        if draw < 0.02:
            record.clock(0, record.bit(), record.bit())
        elif draw < 0.07:
            record.clock(1, record.bit(), 1)
        else:
            record.clock(1, record.bit())

    missing = {(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)} - record.patterns
    if missing:
        raise VectorError(f"majority patterns never met: {sorted(missing)}")
    return record.vectors


def steps(vectors: list[Vector]) -> set[tuple[int, int]]:
    """Code transitions between two cycles out of reset and preset."""
    found = set()
    for before, after in zip(vectors, vectors[1:]):
        if after.reset_n and not after.preset_load:
            found.add((before.outputs.code, after.outputs.code))
    return found


def format_vector(vector: Vector) -> str:
    outputs = vector.outputs
    return (f"{vector.reset_n} {vector.late} {vector.preset_load} {vector.preset_code} {vector.late_delay_ps} "
            f"{outputs.code} {outputs.data[0]} {outputs.data[1]} {outputs.data[2]:04x} "
            f"{outputs.edge[0]} {outputs.edge[1]} {outputs.edge[2]:04x}")


def write_vectors(path: Path, vectors: list[Vector]) -> None:
    lines = ["# generated by python3 -m seizecarrier.vectors from the model's controller",
             "# " + " ".join(COLUMNS),
             f"cycles {len(vectors)}"]
    lines += [format_vector(vector) for vector in vectors]
    path.write_text("\n".join(lines) + "\n")


def parse_vector(text: str) -> Vector:
    fields = text.split()
    if len(fields) != len(COLUMNS):
        raise ValueError(f"{len(fields)} fields, not {len(COLUMNS)}")
    if not re.fullmatch(r"[0-9a-f]{4}", fields[8]) or not re.fullmatch(r"[0-9a-f]{4}", fields[11]):
        raise ValueError("units are not four hexadecimal digits")
    if not all(field.isdigit() for index, field in enumerate(fields) if index not in (8, 11)):
        raise ValueError("not a decimal number")
    values = [int(field, 16) if index in (8, 11) else int(field) for index, field in enumerate(fields)]
    reset_n, late, preset_load, preset_code, delay, code, data_i, data_q, data_units, edge_i, edge_q, edge_units \
        = values
    if any(bit not in (0, 1) for bit in (reset_n, late, preset_load, data_i, data_q, edge_i, edge_q)):
        raise ValueError("a one-bit field is not 0 or 1")
    if preset_code >= model.CODES or code >= model.CODES:
        raise ValueError("a code is out of range")
    if not LATE_DELAY_PS[0] <= delay <= LATE_DELAY_PS[1]:
        raise ValueError(f"late delay {delay} ps is outside {LATE_DELAY_PS}")
    outputs = model.Outputs(code, (data_i, data_q, data_units), (edge_i, edge_q, edge_units))
    return Vector(reset_n, late, preset_load, preset_code, delay, outputs)


def read_vectors(path: Path) -> list[Vector]:
    if not path.is_file():
        raise VectorError(f"{path}: no such file")
    expected = None
    vectors = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        if expected is None:
            match = re.fullmatch(r"cycles (\d+)", line)
            if not match:
                raise VectorError(f"{path}:{number}: expected the cycle count, read {line!r}")
            expected = int(match.group(1))
            continue
        try:
            vectors.append(parse_vector(line))
        except ValueError as error:
            raise VectorError(f"{path}:{number}: {error} in {line!r}") from None
    if expected is None:
        raise VectorError(f"{path}: no cycle count")
    if len(vectors) != expected:
        raise VectorError(f"{path}: {len(vectors)} vectors, not {expected}")
    return vectors


def read_figures(text: str, names) -> dict[str, int]:
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, not once")
        figures[name] = int(found[0])
    return figures


def bench_figures(kind: str, text: str) -> dict[str, int]:
    """The figures that a bench's printout gives to the sign-off."""
    figures = read_figures(text, FIGURES[kind])
    if kind == "reset":
        # outputs known before the first edge would make the test prove nothing
        if figures["unknown_before_reset"] != figures["output_bits"]:
            raise BenchError(f"{figures['unknown_before_reset']} of {figures['output_bits']} output bits "
                             "were unknown before reset, so the registers did not start unknown")
        return {"unknown_outputs": figures["unknown_outputs"]}
    return figures


def run(command: list[str], folder: Path, log_name: str) -> str:
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {SIMULATION_TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return text


def simulate(kind: str, folder: Path) -> dict[str, int]:
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = []
    if kind == "bench":
        write_vectors(folder / VECTOR_FILE, sequence())
        plusargs = [f"+vectors={VECTOR_FILE}"]
    compiled = f"controller_{kind}.vvp"
    run(["iverilog", "-g2012", "-o", compiled, str(BENCHES[kind]), str(CONTROLLER)], folder,
        f"controller_{kind}_compile.log")
    return bench_figures(kind, run(["vvp", "-n", compiled, *plusargs], folder, f"controller_{kind}.log"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("write", "bench", "reset"),
                        help="write the vector file, or run the self-checking bench or the reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("vectors: no run folder, set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        if args.action == "write":
            folder.mkdir(parents=True, exist_ok=True)
            write_vectors(folder / VECTOR_FILE, sequence())
            return 0
        figures = simulate(args.action, folder)
    except (VectorError, BenchError, OSError) as error:
        print(f"vectors: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
