"""Sign of the detector's averaged late_full output at each sampling offset."""

import math
import os
import sys
from pathlib import Path

OFFSETS = (15, 30, 45, 60, 75, -15, -30, -45, -60, -75)
FILENAME = "detector_sign.txt"


class DetectorError(Exception):
    pass


def read_points(path: Path) -> dict[int, float]:
    if not path.is_file():
        raise DetectorError(f"{path}: no such file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise DetectorError(f"{path}:{number}: expected offset and value, read {text!r}")
        try:
            offset, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise DetectorError(f"{path}:{number}: not a number in {text!r}") from None
        if not math.isfinite(value) or offset != round(offset):
            raise DetectorError(f"{path}:{number}: bad point {text!r}")
        if int(offset) in points:
            raise DetectorError(f"{path}:{number}: offset {int(offset)} given twice")
        points[int(offset)] = value
    missing = [offset for offset in OFFSETS if offset not in points]
    if missing:
        raise DetectorError(f"{path}: no reading at offsets {missing}")
    unknown = sorted(set(points) - set(OFFSETS))
    if unknown:
        raise DetectorError(f"{path}: unexpected offsets {unknown}")
    return points


def wrong_signs(points: dict[int, float]) -> int:
    # a late offset must read positive and an early one negative; zero reads as neither
    return sum(1 for offset, value in points.items() if value * offset <= 0)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args:
        path = Path(args[0])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / FILENAME
    try:
        points = read_points(path)
    except DetectorError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print(f"wrong_signs = {wrong_signs(points)}")
    print(f"points = {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
