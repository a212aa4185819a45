"""Code numbers of the lane's knobs and the bits that carry them (docs/conventions.md, 'Codes').

Every function raises ValueError on a code outside its range; none clips.
"""

LEVEL_BITS = 4        # pre-driver level trim, thermometer, per rail (MSB, LSB)
DEEMPH_BITS = 7       # driver de-emphasis, thermometer
PI_CODES = 64         # 2 quadrant bits and 16 thermometer units
PI_UNITS = 16
THRESHOLD_BITS = 5    # slicer threshold selector, binary
THRESHOLD_CODES = 1 << THRESHOLD_BITS


def _check(name, code, low, high):
    if isinstance(code, bool) or not isinstance(code, int) or not low <= code <= high:
        raise ValueError(f"{name} code {code!r} is not a whole number from {low} to {high}")


def thermometer(count, width):
    """Bits b0..b(width-1), the first `count` of them 1."""
    _check("thermometer", count, 0, width)
    return [1 if bit < count else 0 for bit in range(width)]


def level_bits(code):
    """l0..l3 of one rail's pre-drivers for level code 0..4."""
    return thermometer(code, LEVEL_BITS)


def deemph_bits(code):
    """d0..d6 of the driver for de-emphasis code 0..7."""
    return thermometer(code, DEEMPH_BITS)


def pi_bits(code):
    """(s0, s1, [t0..t15]) for PI code 0..63: quadrant code // 16 in binary, code % 16 as thermometer."""
    _check("PI", code, 0, PI_CODES - 1)
    quadrant, units = divmod(code, PI_UNITS)
    return quadrant & 1, quadrant >> 1, thermometer(units, PI_UNITS)


def threshold_bits(code):
    """c0..c4 (c0 the least significant) of one threshold selector for code 0..31."""
    _check("threshold", code, 0, THRESHOLD_CODES - 1)
    return [(code >> bit) & 1 for bit in range(THRESHOLD_BITS)]


PEAKING_CODES = 4     # receive equaliser's peaking code, 2 bits (pk0 + 2*pk1)
PEAKING_RESET = 1     # the code out of reset: the equaliser's response of its calibration


def peaking_bits(code):
    """(pk0, pk1) of the receive equaliser for peaking code 0..3 (code = pk0 + 2*pk1)."""
    _check("peaking", code, 0, PEAKING_CODES - 1)
    return code & 1, code >> 1
