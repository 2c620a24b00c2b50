import klayout.db as db
import pytest

from sartools.layout_rules import ACTIV, CONT, METAL1, METAL3, METAL5, NWELL, PSD, TOPMETAL2, check, main


def write(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nmos_with_tie(distance):
    """An N+ active and a substrate tie whose near edge lies distance um away."""
    return [
        (ACTIV, 0, 0, 2, 1),
        (ACTIV, 2 + distance, 0, 3 + distance, 1),
        (PSD, 2 + distance - 0.2, -0.2, 3.2 + distance, 1.2),
        (CONT, 2.4 + distance, 0.4, 2.56 + distance, 0.56),
    ]


def pair(layer, width, space, run, other=0.2):
    """A line of the given width beside a narrow one, space apart, over run um."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


CLEAN = (
    nmos_with_tie(15)
    + pair(METAL1, 0.5, 0.23, 5)
    + [(shape[0], shape[1], shape[2] + 10, shape[3], shape[4] + 10) for shape in pair(METAL3, 0.5, 0.25, 5)]
    + [(shape[0], shape[1], shape[2] + 20, shape[3], shape[4] + 20) for shape in pair(METAL5, 12, 0.61, 12)]
)


def test_clean_layout_passes(tmp_path):
    print("checking a clean layout")
    assert check(write(tmp_path / "clean.gds", CLEAN)) == []
    assert main([write(tmp_path / "clean.gds", CLEAN)]) == 0


def test_far_tie_fails(tmp_path):
    print("checking LU.b with a tie 25 um away")
    lines = check(write(tmp_path / "far.gds", nmos_with_tie(25)))
    assert lines and all(line.startswith("LU.b") for line in lines)


def test_tie_in_a_well_does_not_count(tmp_path):
    print("checking LU.b with the tie inside an n-well")
    shapes = nmos_with_tie(5) + [(NWELL, 6, -1, 10, 2)]
    assert any(line.startswith("LU.b") for line in check(write(tmp_path / "well.gds", shapes)))


def test_n_active_in_a_well_is_exempt(tmp_path):
    print("checking that N+ inside an n-well needs no substrate tie")
    shapes = [(ACTIV, 0, 0, 2, 1), (NWELL, -1, -1, 3, 2)]
    assert check(write(tmp_path / "ntap.gds", shapes)) == []


@pytest.mark.parametrize("layer, width, space, name", [
    (METAL1, 0.5, 0.2, "M1 wide"),
    (METAL3, 0.5, 0.22, "M3 wide"),
])
def test_wide_line_spacing_fails(tmp_path, layer, width, space, name):
    print(f"checking {name} at {space} um")
    lines = check(write(tmp_path / "wide.gds", pair(layer, width, space, 5)))
    assert any(line.startswith(name) for line in lines)


def test_narrow_lines_may_sit_closer(tmp_path):
    print("checking that two narrow lines at 0.2 um pass")
    assert check(write(tmp_path / "narrow.gds", pair(METAL1, 0.3, 0.2, 5))) == []


def test_short_run_may_sit_closer(tmp_path):
    print("checking that a 0.8 um run at 0.2 um passes")
    assert check(write(tmp_path / "short.gds", pair(METAL1, 0.5, 0.2, 0.8))) == []


def test_ten_micron_rule_fails(tmp_path):
    print("checking Metal5 lines wider and longer than 10 um at 0.5 um")
    lines = check(write(tmp_path / "ten.gds", pair(METAL5, 12, 0.5, 12)))
    assert any(line.startswith("M5 10 um") for line in lines)


def test_top_metal2_rule_fails(tmp_path):
    print("checking TopMetal2 at 4 um over a 60 um run")
    lines = check(write(tmp_path / "tm2.gds", pair(TOPMETAL2, 6, 4, 60, other=6)))
    assert any(line.startswith("TM2 wide") for line in lines)


def test_missing_and_unreadable_gds_fail(tmp_path):
    print("checking a missing and a garbled GDS")
    assert main([str(tmp_path / "absent.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert main([str(garbled)]) == 2
