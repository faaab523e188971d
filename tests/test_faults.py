# Planted fault patches

import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
PATCHES = sorted((REPO / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_listed():
    print("\n".join(path.name for path in PATCHES))
    assert len(PATCHES) >= 16


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies(path):
    assert path.read_text().startswith("Deliberate test bug: ")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(REPO), "-i", str(path)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    # An offset only moves a hunk, but fuzz means that its context no longer matches
    assert "fuzz" not in result.stdout.lower()
