"""PRBS generators and 16-bit word packing."""

import numpy as np

# Each output bit is the new feedback bit, and state bit 0 holds the newest bit sent.


def _fibonacci(count, state, length, tap):
    mask = (1 << length) - 1
    if not 0 < state <= mask:
        raise ValueError(f"state must be a non-zero {length}-bit value, got {state:#x}")
    if count < 0:
        raise ValueError("count must not be negative")

    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        feedback = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[n] = feedback
    return bits


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1, so a[n] = a[n-6] ^ a[n-7]."""
    return _fibonacci(count, state, 7, 6)


def prbs15(count, state=0x7FFF):
    """Bits of x^15 + x^14 + 1, so a[n] = a[n-14] ^ a[n-15]."""
    return _fibonacci(count, state, 15, 14)


def words16(bits):
    """Pack bits into 16-bit words, the first bit of each group into bit 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % 16:
        raise ValueError(f"need a flat run of whole words, got {bits.size} bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")

    weights = 1 << np.arange(16, dtype=np.uint32)
    return (bits.reshape(-1, 16).astype(np.uint32) @ weights).astype(np.uint16)


def bits_from_words16(words):
    """Unpack 16-bit words, bit 0 of each word first."""
    words = np.asarray(words)
    if words.ndim != 1:
        raise ValueError("words must be a flat array")
    if np.any((words < 0) | (words > 0xFFFF)):
        raise ValueError("words must fit in 16 bits")

    shifts = np.arange(16, dtype=np.uint32)
    bits = (words.astype(np.uint32)[:, None] >> shifts) & 1
    return bits.reshape(-1).astype(np.uint8)
