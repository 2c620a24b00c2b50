import pytest

from sartools.deck import SimulationError, analysis_seconds, run_statistics, sequencer_model


def compiled_under(root):
    path = root / "build" / "rtl" / "sar_cosim.vvp"
    path.parent.mkdir(parents=True)
    path.write_text("")
    return path


def test_model_names_the_compiled_sequencer(tmp_path):
    print("checking the d_cosim model line")
    compiled = compiled_under(tmp_path / "checkout")
    line = sequencer_model(root=tmp_path / "checkout")
    assert f'sim_args=["{compiled}"]' in line
    assert 'simulation="ivlng"' in line


def test_missing_sequencer_fails(tmp_path):
    print("checking a missing compiled sequencer")
    with pytest.raises(SimulationError, match="make rtl"):
        sequencer_model(root=tmp_path / "checkout")


def test_path_with_capitals_fails(tmp_path):
    print("checking a checkout path that ngspice would lowercase")
    compiled_under(tmp_path / "Checkout")
    with pytest.raises(SimulationError, match="capitals"):
        sequencer_model(root=tmp_path / "Checkout")


def test_batch_run_names_the_sequencer_from_its_folder(tmp_path):
    print("checking the sequencer path from a run folder under a checkout with capitals")
    root = tmp_path / "Checkout"
    compiled_under(root)
    line = sequencer_model(root / "build" / "sim" / "tt", root)
    assert 'sim_args=["../../rtl/sar_cosim.vvp"]' in line


def test_run_statistics_are_read_from_rusage():
    print("checking the transient counts of a log")
    text = ("Total iterations = 27826\n"
            "Transient iterations = 27814\n"
            "Transient timepoints = 8409\n"
            "Accepted timepoints = 6504\n"
            "Rejected timepoints = 1905\n"
            "Transient iterations for the last time point = 0\n")
    assert run_statistics(text) == {"time_points": 8409, "accepted_points": 6504, "rejected_points": 1905,
                                    "iterations": 27814}
    assert run_statistics("Note: Simulation executed from .control section\n") == {}


def test_analysis_time_is_the_last_one_printed():
    log = ("Total analysis time (seconds) = 12.5 \n"
           "Transient timepoints = 10\n"
           "Total analysis time (seconds) = 909.627\n")
    assert analysis_seconds(log) == pytest.approx(909.627)


def test_missing_analysis_time_fails():
    with pytest.raises(SimulationError):
        analysis_seconds("Total elapsed time (seconds) = 910.500\n")


def test_garbled_analysis_time_fails():
    with pytest.raises(SimulationError):
        analysis_seconds("Total analysis time (seconds) = about ten\n")
