"""Builds with the corner's TEMP in the environment."""

import subprocess

from sartools import model
from sartools.deck import ROOT, tool_environment


def test_sequencer_builds_with_temp_on_the_command_line():
    result = subprocess.run(["make", "--always-make", "rtl", "TEMP=105"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "rtl" / "sar_cosim.vvp").is_file()


def test_sequencer_builds_with_temp_in_the_environment():
    environment = dict(tool_environment(), TEMP="105")
    result = subprocess.run(["make", "--always-make", "rtl"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_compiles_with_temp_in_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("TEMP", "105")
    monkeypatch.setenv("TMP", "105")
    image = model.compile_model(tmp_path)
    assert image.is_file()


def test_a_temporary_folder_named_temp_is_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("TEMP", str(tmp_path))
    monkeypatch.setenv("TMP", "27")
    environment = tool_environment()
    assert environment["TEMP"] == str(tmp_path)
    assert "TMP" not in environment
