import pytest

from sartools.deck import SimulationError, sequencer_model


def compiled_under(root):
    path = root / "build" / "rtl" / "sar_cosim.vvp"
    path.parent.mkdir(parents=True)
    path.write_text("")
    return path


def test_model_names_the_compiled_sequencer(tmp_path):
    print("checking the d_cosim model line")
    compiled = compiled_under(tmp_path / "checkout")
    line = sequencer_model(tmp_path / "checkout")
    assert f'sim_args=["{compiled}"]' in line
    assert 'simulation="ivlng"' in line


def test_missing_sequencer_fails(tmp_path):
    print("checking a missing compiled sequencer")
    with pytest.raises(SimulationError, match="make rtl"):
        sequencer_model(tmp_path / "checkout")


def test_path_with_capitals_fails(tmp_path):
    print("checking a checkout path that ngspice would lowercase")
    compiled_under(tmp_path / "Checkout")
    with pytest.raises(SimulationError, match="capitals"):
        sequencer_model(tmp_path / "Checkout")
