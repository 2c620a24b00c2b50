import math
from pathlib import Path

import numpy as np
import pytest

from sartools import model
from sartools.model_blocks import BlockError, fit_switch, figure, ktc_v_rms, read_comparator_trip
from sartools.model_bench import BridgeCodeError, read_bridge_code

CASES = Path(__file__).parent / "cases"
LSB = 2 / 1024


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def ideal_code(volts):
    return min(max(math.floor(volts / LSB) + 512, 0), 1023)


def test_ideal_model_gives_ideal_codes(work):
    print("converting DC inputs on the ideal model")
    for volts in [0.0, -1e-6, 0.3, -0.3, 0.1234, -0.7771, LSB, LSB - 1e-7, -LSB, 0.999, 1.2, -1.2, -0.9985]:
        code, = model.run_model({}, volts, 1, folder=work)
        assert code == ideal_code(volts), volts


def test_offset_mode_follows_the_offset(work):
    print("checking tm = 01 against the comparator offset and its trim")
    assert model.run_model({}, 0.3, 1, tm=1, folder=work)[0] == 512
    assert model.run_model({"cmp_offset_v": -1e-4}, 0.3, 1, tm=1, folder=work)[0] == 511
    assert model.run_model({"cmp_offset_v": 3.2e-3}, 0.3, 1, tm=1, folder=work)[0] == 513
    # a larger trim code raises the trip point and lowers the code
    trimmed = {"cmp_offset_v": 3.2e-3, "cmp_offset_code": 16, "cmp_trim_step_v": 1e-3}
    assert model.run_model(trimmed, 0.3, 1, tm=1, ctrim=20, folder=work)[0] == 511


def test_bridge_mode_follows_the_bridge_error(work):
    print("checking the two tm = 10 decisions against a bridge error")
    heavy = {"weight_l3": 8.3 / 512}
    assert model.run_model(heavy, 0.0, 1, tm=2, folder=work)[0] == 0b01 << 8
    light = {"weight_l3": 7.7 / 512}
    assert model.run_model(light, 0.0, 1, tm=2, folder=work)[0] == 0b10 << 8


def test_known_weight_error_gives_known_rollover_dnl(work):
    print("checking the rollover DNL of an MSB unit 0.3 LSB heavy and 0.3 LSB light")
    for error, rollovers_only in ((0.3, False), (-0.3, True)):
        parameters = {"weight_m0": (16 + error) / 512}
        levels = model.transition_levels(parameters, folder=work, rollovers_only=rollovers_only)
        width = (levels[1023] - levels[1]) / 1022

        # the unit's own rollover, and the larger ones where it counts with the rest
        expected = (1 + error) / (1 + error / 511) - 1
        below = (1 - error) / (1 + error / 511) - 1
        assert (levels[32] - levels[31]) / width - 1 == pytest.approx(expected, abs=1e-4)
        assert (levels[33] - levels[32]) / width - 1 == pytest.approx(expected, abs=1e-4)
        assert (levels[512] - levels[511]) / width - 1 == pytest.approx(below, abs=1e-4)
        value, code = model.rollover_from_levels(levels)
        assert value == pytest.approx(max(abs(expected), abs(below)), abs=1e-4)
        assert code % 32 in (0, 31)
        if not rollovers_only:
            linear = model.linearity(levels)
            assert model.rollover_dnl(linear["dnl"]) == (pytest.approx(value), code)
            assert linear["dnl"][100] == pytest.approx(1 / (1 + error / 511) - 1, abs=1e-4)


def test_bridge_weight_moves_with_the_bridge_code(work):
    print("checking that each bridge code takes its own LSB weights")
    parameters = {f"weight_l3_b{code}": (8 + 0.1 * code) / 512 for code in range(8)}
    assert model.rollover_from_levels(model.transition_levels(parameters, btrim=0, folder=work, rollovers_only=True))[0] < 0.01
    value, code = model.rollover_from_levels(model.transition_levels(parameters, btrim=5, folder=work, rollovers_only=True))
    assert value == pytest.approx(0.5, abs=0.01)


def test_ideal_sine_gives_ideal_sndr(work):
    print("fitting a 1024-point record of the ideal model")
    codes, fit = model.sine_record({}, noise=False, folder=work)
    ideal = 10 * math.log10((0.8 / LSB) ** 2 / 2 * 12)
    assert fit["sinad_db"] == pytest.approx(ideal, abs=0.3)


def test_noise_is_seeded(work):
    print("checking that noise is on, seeded and repeatable")
    noisy = {"cmp_noise_v_rms": 1e-3, "ktc_v_rms": 1e-3}
    first = model.run_model(noisy, 0.1, 40, noise=True, seed=3, folder=work)
    again = model.run_model(noisy, 0.1, 40, noise=True, seed=3, folder=work)
    other = model.run_model(noisy, 0.1, 40, noise=True, seed=4, folder=work)
    quiet = model.run_model(noisy, 0.1, 40, noise=False, folder=work)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert len(set(quiet)) == 1 and len(set(first)) > 1


def test_sampling_instant_takes_the_delays(work):
    print("checking the sampling instant against the clock and delays")
    run = model.run_model({"sample_delay_s": 40e-12}, {"ramp": (0.0, 1e6)}, 2, folder=work, detail=True)
    first = model.converter.FIRST_START + 1.5 * model.converter.PERIOD + 1.5e-9 + 40e-12
    assert run["instants"][0] == pytest.approx(first, abs=1e-12)
    assert run["instants"][1] - run["instants"][0] == pytest.approx(model.converter.CONVERSION, abs=1e-12)
    assert run["inputs"][0] == pytest.approx(first * 1e6, abs=1e-6)


def test_garbled_parameter_file_fails(work):
    print("checking garbled, unknown and missing parameter files")
    for name in ("model_parameters_garbled.txt", "model_parameters_unknown.txt", "no_such_file.txt"):
        with pytest.raises(model.ModelError):
            model.run_driver(work, {"conversions": 1}, parameter_file=CASES / name)
    with pytest.raises(model.ModelError):
        model.run_model({"weight_m5": 0.1}, 0.0, 1, folder=work)


def test_worst_picks_unequal_values_in_both_orders():
    print("picking the worst of unequal values in both orders")
    values = np.full(1024, np.nan)
    values[1:1023] = 0.01
    values[15], values[32] = -0.4, 0.3
    assert model.rollover_dnl(values) == (pytest.approx(0.4), 15)
    assert model.worst(values) == (pytest.approx(0.4), 15)
    values[15], values[32] = 0.3, -0.4
    assert model.rollover_dnl(values) == (pytest.approx(0.4), 32)
    values[500] = 0.9
    assert model.rollover_dnl(values)[1] == 32
    assert model.worst(values) == (pytest.approx(0.9), 500)


def test_rollover_needs_every_rollover_code():
    print("checking a DNL record with a rollover missing")
    values = np.zeros(1024)
    values[47] = np.nan
    with pytest.raises(model.ModelError):
        model.rollover_dnl(values)


def test_best_bridge_code_in_both_orders():
    print("picking the best bridge code")
    assert model.best_bridge_code({0: 0.9, 1: 0.5, 2: 0.2, 3: 0.3, 4: 0.6, 5: 0.8, 6: 1.0, 7: 1.2}) == 2
    assert model.best_bridge_code({0: 1.2, 1: 1.0, 2: 0.8, 3: 0.6, 4: 0.3, 5: 0.2, 6: 0.5, 7: 0.9}) == 5
    with pytest.raises(model.ModelError):
        model.best_bridge_code({0: 0.1, 1: 0.2})
    with pytest.raises(model.ModelError):
        model.best_bridge_code({code: (float("nan") if code == 3 else 0.5) for code in range(8)})


def test_linearity_of_known_levels():
    print("checking DNL and INL of hand-made transition levels")
    levels = np.full(1024, np.nan)
    levels[1:] = np.arange(1023) * 1e-3
    levels[100:] += 0.5e-3
    linear = model.linearity(levels)
    width = 1022.5 / 1022
    assert linear["dnl"][99] == pytest.approx(1.5 / width - 1, abs=1e-9)
    assert linear["dnl"][98] == pytest.approx(1 / width - 1, abs=1e-9)
    assert linear["inl"][100] == pytest.approx(99.5 / width - 99, abs=1e-9)
    assert linear["inl"][1] == 0 and linear["inl"][1023] == pytest.approx(0, abs=1e-9)


def test_garbled_levels_fail():
    print("checking missing and non-monotonic transition levels")
    levels = np.full(1024, np.nan)
    levels[1:] = np.arange(1023) * 1e-3
    missing = levels.copy()
    missing[500] = np.nan
    with pytest.raises(model.ModelError):
        model.linearity(missing)
    backwards = levels.copy()
    backwards[500] = 0
    with pytest.raises(model.ModelError):
        model.linearity(backwards)
    with pytest.raises(model.ModelError):
        model.parse_transitions(["12 0.1", "13"])


def test_switch_fit_recovers_gain_delay_and_cube():
    print("fitting a sampled sine with known gain, delay and cubic term")
    frequency = 2.34375e6
    instants = 1e-7 + 2e-7 * np.arange(8)
    delayed = 0.8 * np.sin(2 * math.pi * frequency * (instants + 30e-12))
    held = 0.996 * (delayed + 0.02 * delayed ** 3) + 1e-3
    fit = fit_switch(instants, held, 0.8, frequency)
    assert fit["gain"] == pytest.approx(0.996, abs=1e-6)
    assert fit["delay_s"] == pytest.approx(30e-12, abs=0.1e-12)
    assert fit["k3"] == pytest.approx(0.02, rel=1e-3)
    late = fit_switch(instants, 0.996 * 0.8 * np.sin(2 * math.pi * frequency * (instants - 30e-12)), 0.8, frequency)
    assert late["delay_s"] == pytest.approx(-30e-12, abs=0.1e-12)
    with pytest.raises(BlockError):
        fit_switch(instants[:4], held[:4], 0.8, frequency)


def test_ktc_of_a_picofarad():
    print("checking kT/C of two 1 pF plates at 27 C")
    assert ktc_v_rms(1e-12, 27) == pytest.approx(91.04e-6, rel=1e-3)
    with pytest.raises(BlockError):
        ktc_v_rms(0, 27)


def test_block_logs_need_every_figure():
    print("reading block logs with a figure missing or repeated")
    assert figure("x = 1\ntrip_in_use_v = 2.5e-4\n", "trip_in_use_v") == 2.5e-4
    with pytest.raises(BlockError):
        figure("trip_in_use_v = 1\ntrip_in_use_v = 2\n", "trip_in_use_v")
    with pytest.raises(BlockError):
        read_comparator_trip("trip_in_use_v = 2e-4\ntrip_low_v = -9e-3\n")
    trip = read_comparator_trip("trip_in_use_v = 2e-4\ntrip_low_v = -9e-3\ntrip_high_v = 9.6e-3\n")
    assert trip["trim_step_v"] == pytest.approx(0.6e-3)


def test_bridge_code_file():
    print("reading good, garbled and missing bridge code files")
    assert read_bridge_code(CASES / "bridge_code_for_model.txt") == 5
    for name in ("bridge_code_garbled_for_model.txt", "no_such_code.txt"):
        with pytest.raises(BridgeCodeError):
            read_bridge_code(CASES / name)
