"""Tables that ngspice writes with wrdata, and the crossings read from them."""

from pathlib import Path

import numpy as np


def read_table(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the simulation wrote no table")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path} holds a line that is not numbers: {error}") from None
    if len(header) != data.shape[1] or data.shape[0] < 2:
        raise ValueError(f"{path} has {data.shape[1]} columns under {len(header)} names, or too few rows")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name not in table]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def crossings(times, values, level: float = 0.0, direction: int = 0) -> np.ndarray:
    """Times at which values cross level, linearly interpolated; direction 1 rising, -1 falling."""
    times = np.asarray(times, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    above = shifted > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    left, right = shifted[index], shifted[index + 1]
    fraction = left / (left - right)
    return times[index] + fraction * (times[index + 1] - times[index])


def sample(times, values, at) -> np.ndarray:
    """Values at the given times, linearly interpolated."""
    return np.interp(at, times, values)
