"""The planted faults apply to the current sources.

signoff applies each patch to a copy before it runs the fault, so a patch
whose context no longer matches would void that fault's run.
"""

import subprocess

import pytest

from sartools.deck import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")
