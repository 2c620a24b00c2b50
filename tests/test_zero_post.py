import pytest

from sartools.waves import WaveError
from sartools.zero_post import code_delta


def test_delta_is_the_worse_trim_code():
    codes = [0, 505, 505, 506, 506, 519, 519, 517, 517]
    assert code_delta(codes) == pytest.approx(2.0)


def test_delta_in_the_other_order():
    codes = [0, 505, 505, 508, 508, 519, 519, 518, 518]
    assert code_delta(codes) == pytest.approx(3.0)


def test_delta_averages_each_mode():
    codes = [0, 510, 511, 511, 512, 500, 500, 500, 500]
    assert code_delta(codes) == pytest.approx(1.0)


def test_short_record_fails():
    with pytest.raises(WaveError):
        code_delta([512] * 8)
