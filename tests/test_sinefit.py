import math

import numpy as np
import pytest

from sartools.sinefit import RecordError, fit_sine

COUNT = 32
CYCLES = 15


def tone(amplitude, cycles, count=COUNT, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_known_distortion_gives_exact_sinad_and_sfdr():
    # third harmonic folds to bin 13, 40 dB below the fundamental
    record = 512 + tone(400, CYCLES, phase=0.3) + tone(4, 3 * CYCLES)
    fit = fit_sine(record, CYCLES)
    assert fit["amplitude"] == pytest.approx(400, rel=1e-9)
    assert fit["offset"] == pytest.approx(512, rel=1e-12)
    assert fit["sinad_db"] == pytest.approx(40.0, abs=1e-9)
    assert fit["sfdr_db"] == pytest.approx(40.0, abs=1e-9)
    assert fit["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-9)


def test_more_error_gives_lower_enob():
    clean = fit_sine(512 + tone(400, CYCLES) + tone(1, 5), CYCLES)
    noisy = fit_sine(512 + tone(400, CYCLES) + tone(2, 5), CYCLES)
    assert noisy["sinad_db"] == pytest.approx(clean["sinad_db"] - 20 * math.log10(2), abs=1e-9)
    assert noisy["enob"] < clean["enob"]


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    record = tone(400, CYCLES) + tone(first, 3) + tone(second, 7)
    fit = fit_sine(record, CYCLES)
    assert fit["sfdr_db"] == pytest.approx(20 * math.log10(400 / 5.0), abs=1e-9)


def test_ideal_quantiser_lands_near_ten_bits():
    record = np.round(511.5 + tone(409.6, CYCLES, phase=0.1))
    fit = fit_sine(record, CYCLES)
    assert 9.3 < fit["enob"] < 10.5


@pytest.mark.parametrize("record, cycles", [
    ([], CYCLES),
    ([1.0] * 4, 1),
    (np.full(COUNT, np.nan), CYCLES),
    (np.zeros((4, 8)), 3),
    (tone(400, CYCLES), 16),
    (tone(400, 16, count=COUNT), 16),
    (np.full(COUNT, 512.0), CYCLES),
])
def test_garbled_or_missing_record_fails(record, cycles):
    with pytest.raises(RecordError):
        fit_sine(record, cycles)
