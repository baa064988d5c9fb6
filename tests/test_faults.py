# Planted fault patches
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_a_fault_says_it_is_deliberate_and_applies(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    # Apply it to a copy of the files it names, never to the tree.
    for line in patch.read_text().splitlines():
        if line.startswith("+++ b/"):
            name = line[len("+++ b/"):].strip()
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / name).write_bytes((ROOT / name).read_bytes())
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_a_fault_is_listed_for_signoff(patch):
    configuration = tomllib.loads((ROOT / "signoff" / "bb_buffer.toml").read_text())
    listed = [entry.get("patch") for entry in configuration.get("fault", [])]
    assert str(patch.relative_to(ROOT)) in listed
