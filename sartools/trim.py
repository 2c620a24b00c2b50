"""Trim searches that a tester runs on the converter's codes and decisions."""

import math
import re
from pathlib import Path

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


BRIDGE_CODES = 8
CENTRE_CODE = 3
# nominal shift of the LSB-array weight for one bridge trim step
BRIDGE_STEP_LSB = 0.43
# comparator steps outside this range mean the line is not a bridge measurement
LEAST_COMPARATOR_STEP_LSB = 0.1
GREATEST_COMPARATOR_STEP_LSB = 2.0
# a flip difference further than this from the fitted line is not quantisation
GREATEST_RESIDUAL_CODES = 2.5


def bisect_flip(decides_high, bits=TRIM_BITS):
    """First comparator trim code at which one polarity's decision goes low.

    A larger trim code raises the trip point, so the decisions run high, then
    low. Each step sets one bit, and the code above the last high one has
    always been tried, so both sides of the flip are measured.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if checked_bit(decides_high(trial), f"at trim {trial}"):
            code = trial

    top = (1 << bits) - 1
    if code == 0 or code == top:
        raise TrimError(f"flip code at the edge of the trim range (last high code {code})")
    return code + 1


def search_bridge(decisions, codes=BRIDGE_CODES, bits=TRIM_BITS):
    """Flip codes t+ and t- at every bridge code.

    decisions(btrim, ctrim) runs one tm = 10 frame and returns its two
    decisions: cycle 2 (MSB unit up on the P side) and cycle 3 (swapped).
    A frame serves both bisections wherever they try the same trim code.
    """
    flips = []
    for btrim in range(codes):
        frames = {}

        def decided(ctrim, polarity):
            if ctrim not in frames:
                pair = decisions(btrim, ctrim)
                if not isinstance(pair, tuple) or len(pair) != 2:
                    raise TrimError(f"frame at btrim {btrim}, ctrim {ctrim} gave {pair!r}, not two decisions")
                frames[ctrim] = pair
            return frames[ctrim][polarity]

        plus = bisect_flip(lambda ctrim: decided(ctrim, 0), bits)
        minus = bisect_flip(lambda ctrim: decided(ctrim, 1), bits)
        flips.append((plus, minus))
    return flips


def checked_difference(value, code):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
        raise TrimError(f"flip difference {value!r} at bridge code {code} is not a number")
    return float(value)


class BridgeFit:
    """Least-squares line through t- - t+ over the bridge codes.

    The bridge error is the weight of the whole LSB array with its dummy less
    that of one MSB unit, positive when the LSB array is too heavy. It is
    (t- - t+) x comparator step / 2, and every bridge step lowers it by
    bridge_step LSB, so the line must fall.
    """

    def __init__(self, differences, bridge_step=BRIDGE_STEP_LSB, centre=CENTRE_CODE):
        if not isinstance(differences, (list, tuple)) or len(differences) != BRIDGE_CODES:
            raise TrimError(f"need {BRIDGE_CODES} flip differences, got {differences!r}")
        self.differences = [checked_difference(value, code) for code, value in enumerate(differences)]
        self.bridge_step = bridge_step
        self.centre = centre

        # fit the line
        count = len(self.differences)
        mean_code = (count - 1) / 2
        mean_difference = sum(self.differences) / count
        spread = sum((code - mean_code) ** 2 for code in range(count))
        self.slope = sum((code - mean_code) * (value - mean_difference)
                         for code, value in enumerate(self.differences)) / spread
        self.intercept = mean_difference - self.slope * mean_code

        # refuse a line that no bridge gives
        if self.slope >= 0:
            raise TrimError(f"t- - t+ rises by {self.slope:.3g} codes a bridge step; the polarities are swapped")
        self.comparator_step = 2 * bridge_step / -self.slope
        if not LEAST_COMPARATOR_STEP_LSB <= self.comparator_step <= GREATEST_COMPARATOR_STEP_LSB:
            raise TrimError(f"slope {self.slope:.3g} codes a bridge step gives a comparator step of "
                            f"{self.comparator_step:.3g} LSB")
        worst = max(abs(value - self.line(code)) for code, value in enumerate(self.differences))
        if worst > GREATEST_RESIDUAL_CODES:
            raise TrimError(f"a flip difference lies {worst:.2f} codes off the fitted line")

        self.crossing = -self.intercept / self.slope
        # round a crossing midway between two codes up, whatever the parity
        self.code = min(max(math.floor(self.crossing + 0.5), 0), BRIDGE_CODES - 1)

    def line(self, code):
        return self.intercept + self.slope * code

    def error(self, code):
        """Bridge error in LSB at a bridge code, from the fitted line."""
        return self.line(code) * self.comparator_step / 2

    def measured_error(self, code):
        """Bridge error in LSB at a bridge code, from its own flip codes."""
        return self.differences[code] * self.comparator_step / 2

    @property
    def error_before(self):
        return self.error(self.centre)

    @property
    def error_after(self):
        return self.error(self.code)


COMMITTED_CODE_LINE = r"^btrim\s*=\s*(\S+)$"


def bridge_code_text(code, crossing, command, corner):
    """A bridge code file: comments naming its generator, then the code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < BRIDGE_CODES:
        raise TrimError(f"bridge code {code!r} is not a 3-bit code")
    return (
        f"# Bridge trim code, generated by {command}; do not edit by hand.\n"
        f"# tm = 10 search on nominal devices at {corner}.\n"
        f"# fitted zero crossing {crossing:.3f}\n"
        f"btrim = {code}\n"
    )


def committed_bridge_code(path):
    """The bridge code of a generated code file, or TrimError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"no bridge code file {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise TrimError(f"{path} is not text") from error

    lines = [line.strip() for line in text.splitlines() if line.strip()]
    comments = [line for line in lines if line.startswith("#")]
    values = [line for line in lines if not line.startswith("#")]
    if not any("generated by" in line for line in comments):
        raise TrimError(f"{path} does not name its generator")
    if len(values) != 1 or lines[-1] != values[0]:
        raise TrimError(f"{path} must end in its one line that is not a comment")
    found = re.match(COMMITTED_CODE_LINE, values[0])
    if not found or not re.fullmatch(r"[0-7]", found.group(1)):
        raise TrimError(f"{path}: {values[0]!r} is not a line btrim = 0 to 7")
    return int(found.group(1))
