# ----------------------------------------------------------------------------
# test_faults.py    planted fault patches against the present sources
# ----------------------------------------------------------------------------
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_says_it_is_a_test_bug(path):
    with open(path) as handle:
        first = handle.readline()
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_applies_to_the_sources(path):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", path],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout
