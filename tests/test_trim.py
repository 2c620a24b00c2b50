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


# bridge trim, tm = 10

from pathlib import Path

from sartools.trim import BridgeFit, bisect_flip, bridge_code_text, committed_bridge_code, search_bridge

CASES = Path(__file__).parent / "cases"


def bridge_part(error_at_zero, offset, step, bridge_step=0.43):
    """tm = 10 decisions of a part with a known bridge error and comparator offset, in LSB.

    The cycle 2 pattern puts minus the bridge error on the comparator, the
    cycle 3 pattern plus it, and the trip point rises with the trim code.
    """
    def decisions(btrim, ctrim):
        error = error_at_zero - bridge_step * btrim
        trip = offset + (ctrim - 15.5) * step
        return (-error > trip, error > trip)
    return decisions


def fitted(part):
    flips = search_bridge(part)
    return BridgeFit([minus - plus for plus, minus in flips])


@pytest.mark.parametrize("trip", [2.5, 9.5, 15.5, 16.5, 30.5])
def test_flip_bisection_finds_the_first_low_code(trip):
    assert bisect_flip(lambda code: code < trip) == int(trip + 0.5)


def test_flip_bisection_takes_five_frames():
    calls = []
    bisect_flip(lambda code: calls.append(code) or code < 12)
    assert len(calls) == 5


@pytest.mark.parametrize("trip", [-3, 0.5, 31.5, 40])
def test_flip_bisection_refuses_the_edge_of_the_range(trip):
    with pytest.raises(TrimError):
        bisect_flip(lambda code: code < trip)


def test_flip_bisection_refuses_a_non_bit():
    with pytest.raises(TrimError):
        bisect_flip(lambda code: 1)


@pytest.mark.parametrize("error_at_zero, code", [(1.29, 3), (1.72, 4), (0.43, 1), (0.86, 2), (2.58, 6)])
@pytest.mark.parametrize("offset", [-1.3, 0.0, 0.7])
@pytest.mark.parametrize("step", [0.31, 0.5, 0.58])
def test_bridge_search_sets_the_code_nearest_the_crossing(error_at_zero, code, offset, step):
    fit = fitted(bridge_part(error_at_zero, offset, step))
    print(f"error {error_at_zero} LSB, offset {offset} LSB, step {step} LSB: crossing {fit.crossing:.2f}, code {fit.code}")
    assert fit.code == code
    assert fit.crossing == pytest.approx(error_at_zero / 0.43, abs=0.4)
    assert fit.comparator_step == pytest.approx(step, rel=0.12)


@pytest.mark.parametrize("error_at_zero, code", [(-0.5, 0), (-0.1, 0), (3.3, 7), (4.0, 7)])
def test_bridge_search_clamps_the_code(error_at_zero, code):
    fit = fitted(bridge_part(error_at_zero, 0.3, 0.58))
    assert fit.code == code
    assert fit.crossing == pytest.approx(error_at_zero / 0.43, abs=0.4)


@pytest.mark.parametrize("error_at_zero", [0.2, 1.1, 2.45])
def test_bridge_search_with_a_coarse_comparator_step(error_at_zero):
    # A step of two bridge steps quantises every code alike, so the crossing
    # is known only to about 0.65 code.
    fit = fitted(bridge_part(error_at_zero, 0.4, 0.85))
    assert fit.crossing == pytest.approx(error_at_zero / 0.43, abs=0.65)
    assert fit.comparator_step == pytest.approx(0.85, rel=0.16)


@pytest.mark.parametrize("offset", [-1.3, 0.7])
def test_bridge_errors_before_and_after(offset):
    fit = fitted(bridge_part(1.72, offset, 0.5))
    assert fit.code == 4
    assert fit.error_before == pytest.approx(1.72 - 3 * 0.43, abs=0.16)
    assert fit.error_after == pytest.approx(0.0, abs=0.16)
    assert fit.measured_error(3) == pytest.approx(1.72 - 3 * 0.43, abs=0.25)
    assert fit.measured_error(4) == pytest.approx(0.0, abs=0.25)


def test_bridge_error_has_the_sign_of_a_heavy_lsb_array():
    assert fitted(bridge_part(2.5, 0.0, 0.5)).error_before > 0.8
    assert fitted(bridge_part(0.5, 0.0, 0.5)).error_before < -0.5


def test_offset_cancels_in_the_difference():
    flips = search_bridge(bridge_part(1.72, 2.5, 0.5))
    plus, minus = flips[3]
    assert (plus + minus) / 2 == pytest.approx(16 - 2.5 / 0.5, abs=1)
    assert minus - plus == pytest.approx(2 * (1.72 - 3 * 0.43) / 0.5, abs=1)


def test_bridge_search_shares_frames_between_polarities():
    frames = []
    part = bridge_part(1.5, 0.0, 0.5)
    search_bridge(lambda btrim, ctrim: frames.append((btrim, ctrim)) or part(btrim, ctrim))
    assert len(frames) == len(set(frames))
    assert len(frames) <= 8 * 9


def test_bridge_search_refuses_swapped_polarities():
    part = bridge_part(1.5, 0.0, 0.5)
    with pytest.raises(TrimError):
        fitted(lambda btrim, ctrim: part(btrim, ctrim)[::-1])


def test_bridge_search_refuses_a_flip_at_the_edge():
    with pytest.raises(TrimError):
        search_bridge(bridge_part(1.5, 9.0, 0.5))


def test_bridge_search_refuses_a_frame_without_two_decisions():
    with pytest.raises(TrimError):
        search_bridge(lambda btrim, ctrim: True)


@pytest.mark.parametrize("differences", [
    [0] * 8,
    [3, 3, 3, 3, 3, 3, 3, 3],
    [4, 4, 4, 3, 3, 3, 3, 3],
])
def test_bridge_fit_refuses_a_flat_line(differences):
    with pytest.raises(TrimError):
        BridgeFit(differences)


def test_bridge_fit_refuses_a_line_too_steep_for_a_comparator_step():
    # a 0.1 LSB comparator step is the steepest line a part can give
    BridgeFit([28, 20, 12, 4, -4, -12, -20, -28])
    with pytest.raises(TrimError):
        BridgeFit([35, 25, 15, 5, -5, -15, -25, -35])


def test_bridge_fit_halves_the_difference():
    fit = BridgeFit([7, 5, 3, 1, -1, -3, -5, -7])
    assert fit.comparator_step == pytest.approx(0.43)
    assert fit.crossing == pytest.approx(3.5)
    assert fit.measured_error(0) == pytest.approx(7 * 0.43 / 2)
    assert fit.error(0) == pytest.approx(3.5 * 0.43)


@pytest.mark.parametrize("differences, code", [
    ([9, 7, 5, 3, 1, -1, -3, -5], 5),
    ([-1, -3, -5, -7, -9, -11, -13, -15], 0),
    ([21, 19, 17, 15, 13, 11, 9, 7], 7),
    ([5, 3, 1, -1, -3, -5, -7, -9], 3),
    ([7, 5, 3, 1, -1, -3, -5, -7], 4),
])
def test_bridge_fit_clamps_and_rounds(differences, code):
    assert BridgeFit(differences).code == code


@pytest.mark.parametrize("differences", [
    [7, 5, 3, 1, -1, -3, -5],
    [7, 5, 3, 1, -1, -3, -5, -7, -9],
    [7, 5, 3, None, -1, -3, -5, -7],
    [7, 5, 3, "1", -1, -3, -5, -7],
    [7, 5, 3, True, -1, -3, -5, -7],
    [7, 5, 3, float("nan"), -1, -3, -5, -7],
    None,
])
def test_bridge_fit_refuses_garbled_differences(differences):
    with pytest.raises(TrimError):
        BridgeFit(differences)


def test_bridge_fit_refuses_a_stray_difference():
    with pytest.raises(TrimError):
        BridgeFit([7, 5, 3, 1, -1, 6, -5, -7])


def test_bridge_code_file_reads_back(tmp_path):
    path = tmp_path / "bridge_code.txt"
    path.write_text(bridge_code_text(5, 4.81, "python3 -m sartools.bridge_bench", "tt, 1.2 V, 27 C"))
    assert path.read_text().startswith("# ")
    assert committed_bridge_code(path) == 5


def test_committed_code_reads_a_case():
    assert committed_bridge_code(CASES / "bridge_code_good.txt") == 2


@pytest.mark.parametrize("case", [
    "bridge_code_no_generator.txt",
    "bridge_code_out_of_range.txt",
    "bridge_code_two_codes.txt",
    "bridge_code_fraction.txt",
    "bridge_code_truncated.txt",
    "bridge_code_missing.txt",
])
def test_committed_code_refuses_a_garbled_file(case):
    with pytest.raises(TrimError):
        committed_bridge_code(CASES / case)


def test_committed_code_refuses_a_binary_file(tmp_path):
    path = tmp_path / "bridge_code.txt"
    path.write_bytes(b"\xff\xfe# generated by\nbtrim = 3\n")
    with pytest.raises(TrimError):
        committed_bridge_code(path)


@pytest.mark.parametrize("code", [-1, 8, 2.0, True])
def test_bridge_code_text_refuses_a_bad_code(code):
    with pytest.raises(TrimError):
        bridge_code_text(code, 2.0, "python3 -m sartools.bridge_bench", "tt")
