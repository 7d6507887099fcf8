import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = [(fault["name"], ROOT / fault["patch"])
           for config in sorted((ROOT / "signoff").glob("*.toml")) if not config.name.endswith(".limits.toml")
           for fault in tomllib.loads(config.read_text()).get("fault", [])]


def test_every_fault_has_a_patch():
    assert PATCHES
    for name, patch in PATCHES:
        assert patch.is_file(), f"fault {name}: no {patch}"


@pytest.mark.parametrize("name,patch", PATCHES, ids=[name for name, _ in PATCHES])
def test_fault_patch_applies_to_the_tree(name, patch):
    # a patch that no longer applies leaves the sign-off's faults check in error, which only the
    # whole run would show
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"fault {name}: {result.stdout}{result.stderr}"
    assert not re.search(r"FAILED|Reversed", result.stdout), result.stdout


@pytest.mark.parametrize("name,patch", PATCHES, ids=[name for name, _ in PATCHES])
def test_fault_patch_says_it_is_a_test_bug(name, patch):
    assert patch.read_text().startswith("Deliberate test bug"), f"fault {name}"
