"""PRBS7 (x^7 + x^6 + 1), as sent by the lane bench and checked by the logic."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 from a 7-bit non-zero seed, oldest bit first."""
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is 1 to 127, not {seed}")
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return bits


def is_prbs7(bits):
    """True when every bit from the eighth on follows x^7 + x^6 + 1 from the seven before it."""
    bits = list(bits)
    if len(bits) < 8:
        raise ValueError("at least 8 bits are needed to check PRBS7")
    return all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
