import pytest

from sartools.trim import TrimError, bisect_trip, search_trim

LSB = 2.0 / 1024


def part(untrimmed_trip, step):
    """Offset-mode code of a part whose trip point rises with the trim code."""
    def offset_code(code):
        trip = untrimmed_trip + (code - 15.5) * step
        return int(round(511.5 - trip / LSB))
    return offset_code


@pytest.mark.parametrize("untrimmed", [-6.0 * LSB, -1.3 * LSB, 0.2 * LSB, 2.7 * LSB, 7.1 * LSB])
@pytest.mark.parametrize("step", [0.5 * LSB, 0.95 * LSB])
def test_search_lands_within_one_step(untrimmed, step):
    code = search_trim(part(untrimmed, step))
    trip = untrimmed + (code - 15.5) * step
    assert abs(trip) <= step


def test_search_moves_the_right_way():
    assert search_trim(part(-5 * LSB, 0.5 * LSB)) > 16
    assert search_trim(part(5 * LSB, 0.5 * LSB)) < 15


def test_search_counts_conversions():
    calls = []

    def offset_code(code):
        calls.append(code)
        return part(1.0 * LSB, 0.5 * LSB)(code)

    search_trim(offset_code)
    assert len(calls) <= 8


@pytest.mark.parametrize("bad", [None, 1024, -1, 511.5, "512", True])
def test_search_refuses_garbled_codes(bad):
    with pytest.raises(TrimError):
        search_trim(lambda code: bad)


def test_search_refuses_a_part_that_runs_backwards():
    calls = []

    def offset_code(code):
        calls.append(code)
        if len(calls) <= 5:
            return part(0.0, 0.5 * LSB)(code)
        # the last two conversions disagree with the search
        return 400 if len(calls) == 6 else 700

    with pytest.raises(TrimError):
        search_trim(offset_code)


@pytest.mark.parametrize("trip", [-0.0123, -0.0004, 0.0, 0.0021, 0.0187])
def test_bisection_finds_the_trip_point_of_either_sign(trip):
    found = bisect_trip(lambda x: x > trip, 0.032, 10)
    assert found == pytest.approx(trip, abs=0.064 / 1024)


def test_bisection_takes_the_given_number_of_steps():
    calls = []
    bisect_trip(lambda x: calls.append(x) or x > 0.001, 0.032, 10)
    assert len(calls) == 10


@pytest.mark.parametrize("trip", [-0.05, 0.05])
def test_bisection_fails_outside_the_bracket(trip):
    with pytest.raises(TrimError):
        bisect_trip(lambda x: x > trip, 0.032, 10)


def test_bisection_refuses_a_non_bit():
    with pytest.raises(TrimError):
        bisect_trip(lambda x: 1, 0.032, 10)


def first_decisions(offset_code, calls):
    """Bit 9 of the offset-mode code, as a short frame would give it."""
    def decides_high(code):
        calls.append(code)
        return offset_code(code) >= 512
    return decides_high


@pytest.mark.parametrize("untrimmed", [-6.0 * LSB, -1.3 * LSB, 0.2 * LSB, 2.7 * LSB, 7.1 * LSB])
def test_decision_search_agrees_with_the_conversion_search(untrimmed):
    offset_code = part(untrimmed, 0.5 * LSB)
    decisions = []
    assert search_trim(offset_code, decides_high=first_decisions(offset_code, decisions)) == search_trim(offset_code)
    assert len(decisions) == 5


def test_decision_search_converts_twice():
    conversions = []

    def offset_code(code):
        conversions.append(code)
        return part(1.0 * LSB, 0.5 * LSB)(code)

    search_trim(offset_code, decides_high=first_decisions(part(1.0 * LSB, 0.5 * LSB), []))
    assert len(conversions) == 2


@pytest.mark.parametrize("bad", [None, 1, "1", 0.0])
def test_decision_search_refuses_a_non_bit(bad):
    with pytest.raises(TrimError):
        search_trim(part(0.0, 0.5 * LSB), decides_high=lambda code: bad)
