"""Reference model of the fb-domain accumulator, for checking counts in transistor runs."""


def carries(frac, updates):
    """Carry register after each of the first `updates` fb edges from reset (acc and carry start at 0)."""
    if not 0 <= frac <= 1 << 16:
        raise ValueError(f"frac {frac} outside 0 to 65536")
    if updates < 0:
        raise ValueError("negative update count")
    acc, sequence = 0, []
    for _ in range(updates):
        total = acc + frac
        sequence.append(total >> 16)
        acc = total & 0xFFFF
    return sequence


def moduli(nint, frac, updates_before):
    """Division ratio of the cycle that starts after each given number of fb updates since reset."""
    if not 8 <= nint <= 15:
        raise ValueError(f"nint {nint} outside 8 to 15")
    table = [0] + carries(frac, max(updates_before, default=0))
    return [nint + table[count] for count in updates_before]
