"""PRBS-7, x^7 + x^6 + 1, as the logic's generator and the benches' transmitter make it."""

SEED = 0x7F
PERIOD = 127


def prbs7(count, seed=SEED):
    """Bits x[n] = x[n-6] ^ x[n-7], from a seven-bit register loaded with seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS-7 seed is a nonzero seven-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
