# ======================================================================
# prbs.py : PRBS-7 pattern and its source waveforms
# ======================================================================

PERIOD = 127
SEED = 0x7F


def prbs7(count, seed=SEED):
    """Bits of x^7 + x^6 + 1, oldest first, from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS-7 seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def lanes(bits, ways=4):
    """Split a serial stream into interleaved streams, bit n to stream n mod ways."""
    return [bits[way::ways] for way in range(ways)]


def pwl(levels, start, period, edge, high, low=0.0):
    """PWL points holding each level for one period, edges centred on the boundaries."""
    points = [(0.0, high if levels[0] else low)]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * period
        before = high if levels[index - 1] else low
        after = high if levels[index] else low
        points.append((boundary - edge / 2, before))
        points.append((boundary + edge / 2, after))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def write_bits(path, bits):
    with open(path, "w") as handle:
        handle.write("".join(str(bit) for bit in bits) + "\n")
