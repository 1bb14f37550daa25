import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_of(tmp_path, *names):
    for name in names:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def apply(folder, patch, *options):
    return subprocess.run(
        ["patch", "-p1", "--batch", *options, "-i", str(patch)], cwd=folder, capture_output=True, text=True
    )


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().split("\n")[0]


@pytest.mark.parametrize("patch, target", [("dac_group.patch", "cells/dac.spice"),
                                           ("unit_contact.patch", "layout/array.py")])
def test_patch_applies_cleanly(tmp_path, patch, target):
    folder = copy_of(tmp_path, target)
    result = apply(folder, FAULTS / patch, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower()


def test_dac_group_patch_leaves_out_one_unit_of_the_16_group(tmp_path):
    folder = copy_of(tmp_path, "cells/dac.spice")
    before = (folder / "cells/dac.spice").read_text().split("\n")
    result = apply(folder, FAULTS / "dac_group.patch")
    assert result.returncode == 0, result.stdout + result.stderr
    after = (folder / "cells/dac.spice").read_text().split("\n")
    removed = [line for line in before if line not in after]
    assert len(before) - len(after) == 1
    assert len(removed) == 1 and removed[0].startswith("xunit4_")
    assert sum(line.startswith("xunit4_") for line in after) == 15


def test_unit_contact_patch_leaves_out_one_contact(tmp_path):
    folder = copy_of(tmp_path, "layout/array.py")
    before = (folder / "layout/array.py").read_text()
    result = apply(folder, FAULTS / "unit_contact.patch")
    assert result.returncode == 0, result.stdout + result.stderr
    after = (folder / "layout/array.py").read_text()
    assert after.count("square(cell, VIA3, centre[0], centre[1], VIA3_SIZE)") == before.count(
        "square(cell, VIA3, centre[0], centre[1], VIA3_SIZE)")
    assert "if y0 != 40 * PITCH:" in after and "if y0 != 40 * PITCH:" not in before
