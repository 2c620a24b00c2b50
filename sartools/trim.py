"""Trim searches that a tester runs on the converter's codes and decisions."""

CODES = 1024
MIDDLE = 512
TRIM_BITS = 5


class TrimError(ValueError):
    """A search that got an impossible answer from the part."""


def checked_code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise TrimError(f"offset-mode code {value!r} is not a 10-bit code")
    return value


def checked_bit(value, where):
    if not isinstance(value, bool):
        raise TrimError(f"decision {value!r} {where} is not a bit")
    return value


def search_trim(offset_code, bits=TRIM_BITS, decides_high=None):
    """Comparator trim code that puts the offset-mode code at the 511/512 boundary.

    offset_code(c) converts once with the top plates shorted and trim code c.
    A larger trim code raises the comparator's trip point, so a code of 512 or
    more asks for a larger trim code. The search sets one bit a step, then
    compares the two codes on either side of the boundary.

    decides_high(c), where given, takes the first decision of an offset-mode
    conversion alone, which is bit 9 of its code, so each bit costs a short
    frame and only the last two steps are whole conversions.
    """
    if decides_high is None:
        def decides_high(code):
            return checked_code(offset_code(code)) >= MIDDLE

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if checked_bit(decides_high(trial), f"at trim {trial}"):
            code = trial

    top = (1 << bits) - 1
    if code == top:
        return code
    below = checked_code(offset_code(code))
    above = checked_code(offset_code(code + 1))
    if below < MIDDLE <= above:
        raise TrimError(f"offset-mode codes {below} and {above} run the wrong way at trim {code}")
    return code if abs(below - (MIDDLE - 0.5)) <= abs(above - (MIDDLE - 0.5)) else code + 1


def bisect_trip(decides_high, bracket, steps):
    """Input at which the first decision flips, by bisection within +-bracket.

    decides_high(x) samples the DC differential input x and returns True when
    the comparator finds it above its trip point.
    """
    low, high = -bracket, bracket
    for _ in range(steps):
        middle = (low + high) / 2
        if checked_bit(decides_high(middle), f"at {middle:.6g}"):
            high = middle
        else:
            low = middle

    resolution = 2 * bracket / 2 ** steps
    trip = (low + high) / 2
    if abs(trip) > bracket - resolution:
        raise TrimError(f"trip point at {trip:.6g} lies at the edge of the +-{bracket:g} bracket")
    return trip
