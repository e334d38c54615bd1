"""Bit errors against PRBS 2^7-1 (x^7 + x^6 + 1), seeded on the first seven counted bits."""

from dataclasses import dataclass

import numpy as np

ORDER = 7


def sequence(seed: list[int], length: int) -> np.ndarray:
    """PRBS 2^7-1 continued from seven seed bits, b[n] = b[n-6] xor b[n-7]."""
    if len(seed) != ORDER:
        raise ValueError(f"a seed has {ORDER} bits, not {len(seed)}")
    bits = list(int(bit) for bit in seed)
    while len(bits) < length:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:length], dtype=int)


@dataclass
class Count:
    bits: int
    errors: int
    inverted: bool


def count_errors(received) -> Count:
    """Errors of a received stream, in the better polarity.

    A polarity whose seed is all zeros is skipped, because the register then stays at zero and a
    stuck output would count as error-free.
    """
    stream = np.asarray(received, dtype=int)
    if stream.ndim != 1 or not np.isin(stream, (0, 1)).all():
        raise ValueError("received bits must be a flat list of 0 and 1")
    if stream.size < ORDER + 1:
        raise ValueError(f"{stream.size} bits are too few to seed and check a PRBS")
    best = None
    for inverted in (False, True):
        bits = 1 - stream if inverted else stream
        seed = bits[:ORDER]
        if not seed.any():
            continue
        errors = int(np.count_nonzero(sequence(list(seed), bits.size) != bits))
        if best is None or errors < best.errors:
            best = Count(bits=int(stream.size), errors=errors, inverted=inverted)
    assert best is not None  # one polarity always has a non-zero seed
    return best
