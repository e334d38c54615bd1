import shutil

import numpy as np
import pytest

from seizecarrier import detector_window
from seizecarrier.detector import OFFSETS

PERIOD = detector_window.PERIOD_S
DEGREE = PERIOD / 360
HIGH_ERROR = 9.54
FLIPS = (8.04e-9, 9.64e-9, 11.25e-9, 14.46e-9)
LATCH_DELAY = 30e-12
BUFFER_DELAY = 40e-12
RAMP = 20e-12


def polarity(time):
    return 1 - 2 * (np.searchsorted(FLIPS, time, side="right") % 2)


def clock_edges(high_error, shift):
    """Rising and falling edges of a clock whose edges each move by half the high-time error."""
    stretch = high_error * DEGREE
    result = []
    for cycle in range(26):
        result.append((cycle * PERIOD + shift - stretch / 2, 1))
        result.append((cycle * PERIOD + shift + PERIOD / 2 + stretch / 2, -1))
    return result


def wave(times, toggles, start):
    """A 0.25 V differential level that ramps through zero at each toggle where it changes."""
    points_t, points_v = [0.0], [start]
    level = start
    for moment, new in sorted(toggles):
        if new != level:
            points_t += [moment - RAMP / 2, moment + RAMP / 2]
            points_v += [level, new]
            level = new
    points_t.append(times[-1] + 1e-9)
    points_v.append(level)
    return 0.25 * np.interp(times, points_t, points_v)


def table(high_error, offset, decide=None):
    times = np.arange(3.5e-9, 16e-9, 2e-12)
    edge = clock_edges(high_error, 0.0)
    data = clock_edges(high_error, PERIOD / 4)
    # SQ takes the carrier's sign at each data clock edge, SI the early/late sign at each edge clock edge
    sq = [(moment + LATCH_DELAY, direction * polarity(moment)) for moment, direction in data]
    si = [(moment + LATCH_DELAY, direction * polarity(moment) * np.sign(offset)) for moment, direction in edge]
    shift = [(moment + BUFFER_DELAY, level) for moment, level in sq]
    late = np.full_like(times, 0.25 * np.sign(offset))
    if decide is not None:
        late = decide(times, late)
    columns = {
        "time": times,
        "pattern": polarity(times) * 1.0,
        "edge_clock": wave(times, edge, -1),
        "data_clock": wave(times, data, -1),
        "si": wave(times, si, 1),
        "sq": wave(times, sq, 1),
        "sq_shift": wave(times, shift, 1),
        "late_full": late,
    }
    return columns


def write(folder, high_error, offset, columns):
    names = detector_window.COLUMNS
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"detector_window_{high_error:g}_{offset}.txt", data, header=" ".join(names), comments="")


def write_set(folder, decide=None):
    for high_error in (HIGH_ERROR, -HIGH_ERROR):
        for offset in OFFSETS:
            write(folder, high_error, offset, table(high_error, offset, decide))


def printed(capsys, folder):
    assert detector_window.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def correct_set(tmp_path_factory):
    folder = tmp_path_factory.mktemp("correct")
    write_set(folder)
    return folder


@pytest.fixture
def copied_set(correct_set, tmp_path):
    shutil.copytree(correct_set, tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_correct_set(correct_set, capsys):
    figures = printed(capsys, correct_set)
    assert figures["wrong_signs"] == 0
    assert figures["points"] == 40
    assert figures["fewest_captures"] >= 4
    assert figures["least_decision_mv"] == pytest.approx(250)


def test_window_shrinks_by_high_time_error_and_buffer(correct_set, capsys):
    figures = printed(capsys, correct_set)
    window = PERIOD / 4 - HIGH_ERROR * DEGREE - BUFFER_DELAY
    assert figures["hold_margin_ps"] == pytest.approx(1e12 * window, abs=0.5)
    assert figures["hold_margin_deg"] == pytest.approx(window / DEGREE, abs=0.3)
    assert figures["setup_margin_ps"] == pytest.approx(1e12 * (PERIOD / 4 + BUFFER_DELAY), abs=0.5)
    assert figures["sq_buffer_min_ps"] == pytest.approx(40, abs=0.5)
    assert figures["sq_buffer_max_ps"] == pytest.approx(40, abs=0.5)


def test_high_time_errors_measured(correct_set, capsys):
    figures = printed(capsys, correct_set)
    for clock in ("edge", "data"):
        assert figures[f"{clock}_high_error_long_deg"] == pytest.approx(HIGH_ERROR, abs=0.1)
        assert figures[f"{clock}_high_error_short_deg"] == pytest.approx(-HIGH_ERROR, abs=0.1)


def test_short_window_falls_to_one_half_of_each_polarity(correct_set):
    detector_window.main([str(correct_set)])
    lines = (correct_set / detector_window.MARGINS).read_text().splitlines()[1:]
    hold = {(fields[0], fields[1], fields[2]): float(fields[4]) for fields in map(str.split, lines)}
    short = 1e12 * (PERIOD / 4 - HIGH_ERROR * DEGREE - BUFFER_DELAY)
    assert hold[("+9.54", "-1", "rise")] == pytest.approx(short, abs=0.5)
    assert hold[("+9.54", "+1", "fall")] == pytest.approx(short, abs=0.5)
    assert hold[("-9.54", "+1", "rise")] == pytest.approx(short, abs=0.5)
    assert hold[("-9.54", "-1", "fall")] == pytest.approx(short, abs=0.5)
    assert hold[("+9.54", "+1", "rise")] > short + 30


def test_one_polarity_wrong_is_one_point(copied_set, capsys):
    wrong = table(HIGH_ERROR, 30, decide=lambda times, late: np.where(
        (times > FLIPS[2] + 1e-9) & (times < FLIPS[3]), -late, late))
    write(copied_set, HIGH_ERROR, 30, wrong)
    figures = printed(capsys, copied_set)
    assert figures["wrong_signs"] == 1
    assert figures["least_decision_mv"] == pytest.approx(-250)


def test_one_wrong_capture_fails_its_point(copied_set, capsys):
    moment = 6.0e-9
    wrong = table(-HIGH_ERROR, -60, decide=lambda times, late: np.where(
        abs(times - moment) < PERIOD / 2, -late, late))
    write(copied_set, -HIGH_ERROR, -60, wrong)
    assert printed(capsys, copied_set)["wrong_signs"] == 1


def test_captures_after_a_flip_are_left_out(copied_set, capsys):
    wrong = table(HIGH_ERROR, 15, decide=lambda times, late: np.where(
        (times > FLIPS[0]) & (times < FLIPS[0] + 0.9e-9), -late, late))
    write(copied_set, HIGH_ERROR, 15, wrong)
    assert printed(capsys, copied_set)["wrong_signs"] == 0


def test_point_without_captures_is_wrong(copied_set, capsys):
    silent = table(HIGH_ERROR, 45)
    silent["sq_shift"] = np.full_like(silent["time"], 0.25)
    write(copied_set, HIGH_ERROR, 45, silent)
    figures = printed(capsys, copied_set)
    assert figures["wrong_signs"] == 2
    assert figures["points"] == 38
    assert figures["fewest_captures"] == 0


def test_missing_offset_fails(copied_set, capsys):
    (copied_set / f"detector_window_{-HIGH_ERROR:g}_75.txt").unlink()
    assert detector_window.main([str(copied_set)]) != 0
    assert "wrong_signs" not in capsys.readouterr().out


def test_one_sided_high_time_fails(tmp_path, capsys):
    for offset in OFFSETS:
        write(tmp_path, HIGH_ERROR, offset, table(HIGH_ERROR, offset))
    assert detector_window.main([str(tmp_path)]) != 0
    assert "wrong_signs" not in capsys.readouterr().out


def test_garbled_table_fails(copied_set, capsys):
    (copied_set / f"detector_window_{HIGH_ERROR:g}_15.txt").write_text("time pattern\n1 2\nthree 4\n")
    assert detector_window.main([str(copied_set)]) != 0
    assert "wrong_signs" not in capsys.readouterr().out


def test_reads_run_folder(correct_set, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(correct_set))
    assert detector_window.main([]) == 0
    assert "wrong_signs = 0" in capsys.readouterr().out
