from pathlib import Path

import pytest

from seizecarrier import detector

CASES = Path(__file__).parent / "cases"


def figures(capsys, name):
    assert detector.main([str(CASES / name)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_correct_set(capsys):
    assert figures(capsys, "detector_correct.txt") == {"wrong_signs": "0", "points": "10"}


def test_one_swapped_sign(capsys):
    assert figures(capsys, "detector_swapped.txt") == {"wrong_signs": "1", "points": "10"}


def test_offsets_in_either_order(capsys):
    assert figures(capsys, "detector_reversed.txt") == {"wrong_signs": "0", "points": "10"}
    forward = detector.read_points(CASES / "detector_correct.txt")
    backward = detector.read_points(CASES / "detector_reversed.txt")
    assert forward == backward


def test_inverted_convention_is_all_wrong():
    points = detector.read_points(CASES / "detector_correct.txt")
    assert detector.wrong_signs({offset: -value for offset, value in points.items()}) == 10


def test_zero_reading_is_wrong():
    points = detector.read_points(CASES / "detector_correct.txt")
    points[45] = 0.0
    assert detector.wrong_signs(points) == 1


@pytest.mark.parametrize("name", ["detector_absent.txt", "detector_garbled.txt", "detector_missing_point.txt"])
def test_bad_input_fails(name, capsys):
    assert detector.main([str(CASES / name)]) != 0
    assert "wrong_signs" not in capsys.readouterr().out


def test_reads_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "detector_sign.txt").write_text((CASES / "detector_swapped.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detector.main([]) == 0
    assert "wrong_signs = 1" in capsys.readouterr().out
