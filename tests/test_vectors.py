import subprocess
from pathlib import Path

import pytest

from seizecarrier import model, vectors

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("code, expected", [
    (0, (0, 0, 0x0000)),
    (15, (0, 0, 0x7FFF)),
    (16, (1, 0, 0xFFFF)),
    (31, (1, 0, 0x0001)),
    (32, (1, 1, 0x0000)),
    (48, (0, 1, 0xFFFF)),
    (63, (0, 1, 0x0001)),
])
def test_decode(code, expected):
    assert model.decode(code) == expected


def test_edge_code_wraps():
    outputs = model.Controller().clock(0, 0, 0, 5)
    assert outputs.edge == model.decode(53) == (0, 1, 0x07FF)


def codes(preset, lates):
    controller = model.Controller()
    controller.clock(0, 0, 0, preset)
    return [controller.clock(1, late).code for late in lates]


def test_majority_sequence():
    assert codes(10, [1, 1, 1, 1, 0, 0, 0, 0, 0]) == [11, 12, 13, 12, 11, 10, 9, 10, 11]


def test_oldest_and_newest_samples_make_a_majority():
    # late_sync and history[1] late, history[0] early: the fifth edge steps down
    assert codes(20, [1, 0, 1, 0, 0, 0, 0]) == [21, 22, 23, 24, 23, 24, 25]


def test_steps_wrap_both_ways():
    assert codes(62, [0, 0, 0]) == [63, 0, 1]
    controller = model.Controller()
    controller.clock(0, 1, 0, 1)
    assert [controller.clock(1, 1).code for _ in range(3)] == [2, 3, 4]
    for _ in range(3):
        controller.clock(1, 1, 1, 0)
    assert [controller.clock(1, 1).code for _ in range(2)] == [63, 62]


def test_hand_worked_vectors_match_the_model():
    hand = vectors.read_vectors(CASES / "controller_vectors_hand.txt")
    controller = model.Controller()
    for vector in hand:
        outputs = controller.clock(vector.reset_n, vector.late, vector.preset_load, vector.preset_code)
        assert outputs == vector.outputs


def test_sequence():
    sequence = vectors.sequence()
    assert len(sequence) >= 1000
    assert sequence[0].reset_n == 0
    assert any(vector.reset_n == 0 for vector in sequence[100:])
    assert {(63, 0), (0, 63)} <= vectors.steps(sequence)
    loaded = {vector.preset_code for vector in sequence if vector.reset_n and vector.preset_load}
    assert {0, 15, 16, 31, 32, 48, 63} <= loaded
    assert vectors.sequence() == sequence


def test_round_trip(tmp_path):
    sequence = vectors.sequence()
    vectors.write_vectors(tmp_path / "vectors.txt", sequence)
    assert vectors.read_vectors(tmp_path / "vectors.txt") == sequence


@pytest.mark.parametrize("name", ["controller_vectors_absent.txt", "controller_vectors_missing_line.txt",
                                  "controller_vectors_garbled.txt", "controller_vectors_no_count.txt"])
def test_bad_vector_file_fails(name):
    with pytest.raises(vectors.VectorError):
        vectors.read_vectors(CASES / name)


def test_bench_output():
    text = (CASES / "controller_bench_output.txt").read_text()
    assert vectors.bench_figures("bench", text) == {"failures": 0, "checks": 1222}
    text = (CASES / "controller_reset_output.txt").read_text()
    assert vectors.bench_figures("reset", text) == {"unknown_outputs": 0}


@pytest.mark.parametrize("kind, name", [
    ("bench", "controller_bench_output_no_checks.txt"),
    ("bench", "controller_bench_output_garbled.txt"),
    ("bench", "controller_bench_output_twice.txt"),
    ("reset", "controller_bench_output.txt"),
    ("reset", "controller_reset_output_known_start.txt"),
])
def test_bad_bench_output_fails(kind, name):
    with pytest.raises(vectors.BenchError):
        vectors.bench_figures(kind, (CASES / name).read_text())


def test_empty_bench_output_fails():
    with pytest.raises(vectors.BenchError):
        vectors.bench_figures("bench", "")


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vectors.main(["bench"]) != 0


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controller_bench")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(vectors.BENCHES["bench"]),
                    str(vectors.CONTROLLER)], check=True)
    return folder / "bench.vvp"


def bench_run(testbench, vector_file):
    result = subprocess.run(["vvp", "-n", str(testbench), f"+vectors={vector_file}"],
                            capture_output=True, text=True, check=True)
    return vectors.bench_figures("bench", result.stdout)


def test_bench_reads_hand_worked_vectors(testbench):
    assert bench_run(testbench, CASES / "controller_vectors_hand.txt") == {"failures": 0, "checks": 5}


def test_bench_counts_a_wrong_code(testbench):
    assert bench_run(testbench, CASES / "controller_vectors_wrong_code.txt") == {"failures": 1, "checks": 5}


@pytest.mark.parametrize("name", ["controller_vectors_absent.txt", "controller_vectors_missing_line.txt",
                                  "controller_vectors_garbled.txt", "controller_vectors_no_count.txt"])
def test_bench_fails_on_a_bad_vector_file(testbench, name):
    assert bench_run(testbench, CASES / name)["failures"] > 0
