"""PRBS sequences."""

import numpy as np

PRBS7_LENGTH = 127


def lfsr_bits(n, state, width, tap):
    """Bits of the Fibonacci LFSR x^width + x^tap + 1, starting with the state bits, MSB first.

    Bit b[i] = b[i - width] xor b[i - tap] holds past the seed, so the bits can be filled in
    blocks of `tap` at a time.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state < (1 << width):
        raise ValueError(f"state must be a non-zero {width}-bit integer, got {state!r}")

    bits = np.empty(max(n, width), dtype=np.uint8)
    bits[:width] = [(int(state) >> shift) & 1 for shift in range(width - 1, -1, -1)]

    # fill in blocks that only read bits already made
    start = width
    while start < len(bits):
        stop = min(start + tap, len(bits))
        bits[start:stop] = bits[start - width:stop - width] ^ bits[start - tap:stop - tap]
        start = stop
    return bits[:n].copy()


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1); the first seven are the state, MSB first."""
    return lfsr_bits(n, state, 7, 6)


def prbs31(n, state=0x7FFFFFFF):
    """n bits of PRBS31 (x^31 + x^28 + 1); the first 31 are the state, MSB first."""
    return lfsr_bits(n, state, 31, 28)


def prbs7_period():
    """One 127-bit period of PRBS7 from the all-ones state."""
    return prbs7(PRBS7_LENGTH)


def is_prbs7_period(bits):
    """True when the bits are exactly one PRBS7 period, in any rotation.

    Raises ValueError on values other than 0 and 1.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    if len(bits) != PRBS7_LENGTH:
        return False
    doubled = np.tile(prbs7_period(), 2).tobytes()
    return bits.astype(np.uint8).tobytes() in doubled
