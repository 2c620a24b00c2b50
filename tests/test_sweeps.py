import pytest

from sartools.crossings import CrossingError, corner_name, crossing_corners, parse_figures
from sartools.trim_sweep import read_figures


def test_crossing_figures_are_read_for_their_bench_and_corner():
    text = ("vcm ss_1v08_m40c: pm_deg=71.2, dc_gain_db=49.8\n"
            "vcm ff_1v32_105c: pm_deg=60.1, dc_gain_db=47.0\n")
    assert parse_figures(text, "vcm", "ff_1v32_105c") == {"pm_deg": "60.1", "dc_gain_db": "47.0"}
    assert parse_figures(text, "vcm", "ss_1v08_m40c")["pm_deg"] == "71.2"


@pytest.mark.parametrize("text", ["", "vcm tt: pm_deg=70\n", "vcm ff_1v32_105c: pm_deg\n", "vcm ff_1v32_105c: =3\n"])
def test_missing_or_garbled_crossing_figures_fail(text):
    with pytest.raises(CrossingError):
        parse_figures(text, "vcm", "ff_1v32_105c")


def test_crossings_cover_the_ranges_and_the_passives():
    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    assert len(corners) == 22 and len(set(names)) == 22
    assert corner_name("ss", 1.08, -40) in names and corner_name("fs", 1.32, 105) in names
    passives = {(corner["process"], corner["passive"]) for corner in corners}
    assert ("ss", "bcs") in passives and ("ff", "wcs") in passives
    assert all(corner["passive"] is None for corner in corners if corner["process"] in ("tt", "sf", "fs"))


def test_trim_figures_are_read_from_the_bench_output():
    text = "  ctrim 16: offset-mode decision 1\noffset_before_mv = -4.25\noffset_after_mv = 0.31\nctrim_code = 9\ncpu_s = 101.5\n"
    assert read_figures(text) == {"offset_before_mv": -4.25, "offset_after_mv": 0.31, "ctrim_code": 9, "cpu_s": 101.5}


@pytest.mark.parametrize("text", ["", "offset_before_mv = 1\noffset_after_mv = 0.2\nctrim_code = 3\n",
                                  "offset_before_mv = 1\noffset_after_mv = x\nctrim_code = 3\ncpu_s = 1\n"])
def test_missing_or_garbled_trim_figures_fail(text):
    with pytest.raises(ValueError):
        read_figures(text)
