import shutil
import sys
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


DRAWN_DAC = ("cells/dac.spice", "layout/dac.py")


@pytest.mark.parametrize("patch, targets", [("dac_group.patch", DRAWN_DAC),
                                            ("unit_contact.patch", ("layout/array.py",)),
                                            ("dac_unit_plate.patch", ("layout/dac.py",)),
                                            ("code_edge.patch", ("rtl/sequencer.sv",)),
                                            ("code_reset.patch", ("rtl/sequencer.sv",)),
                                            ("no_synchroniser.patch", ("rtl/sequencer.sv",)),
                                            ("half_unit.patch", DRAWN_DAC)])
def test_patch_applies_cleanly(tmp_path, patch, targets):
    folder = copy_of(tmp_path, *targets)
    result = apply(folder, FAULTS / patch, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower()


def patched(tmp_path, target, patch, others=()):
    """The target's text before and after the patch, applied to a copy that holds the patch's other files."""
    folder = copy_of(tmp_path, target, *others)
    before = (folder / target).read_text()
    result = apply(folder, FAULTS / patch)
    assert result.returncode == 0, result.stdout + result.stderr
    return before, (folder / target).read_text()


def changed_lines(before, after):
    before, after = before.split("\n"), after.split("\n")
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


def placement(text):
    """The dac's placement table, row 15 first, and its nets by key."""
    namespace = {}
    start, end = text.index("PLACEMENT = ["), text.index("ROWS = ")
    exec(text[start:end], namespace)
    return namespace["PLACEMENT"], namespace["NETS"]


def unit_counts(text):
    rows, nets = placement(text)
    counts = {}
    for row in rows:
        for key in row:
            counts[nets[key]] = counts.get(nets[key], 0) + 1
    return counts


def test_dac_group_patch_wires_one_unit_of_the_16_group_to_the_8_group_in_both_views(tmp_path):
    before, after = patched(tmp_path, "cells/dac.spice", "dac_group.patch", ("layout/dac.py",))
    assert changed_lines(before, after) == [("xunit4_8 LINE plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
                                             "xunit4_8 LINE plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")]
    before, after = patched(tmp_path / "layout", "layout/dac.py", "dac_group.patch", ("cells/dac.spice",))
    assert unit_counts(before)["plate4"] == 16 and unit_counts(after)["plate4"] == 15
    assert unit_counts(after)["plate3"] == unit_counts(before)["plate3"] + 1
    assert len(changed_lines(before, after)) == 1


def test_half_unit_patch_draws_the_half_unit_at_full_size_in_both_views(tmp_path):
    before, after = patched(tmp_path, "cells/dac.spice", "half_unit.patch", ("layout/dac.py",))
    assert [new for _, new in changed_lines(before, after)] == [
        "xhalf LINE plate_half sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    before, after = patched(tmp_path / "layout", "layout/dac.py", "half_unit.patch", ("cells/dac.spice",))
    assert [new for _, new in changed_lines(before, after)] == [
        "HALF = 2  # side of the half unit, as in the schematic"]


def test_dac_unit_plate_patch_moves_one_unit_from_the_64_group_to_the_32(tmp_path):
    before, after = patched(tmp_path, "layout/dac.py", "dac_unit_plate.patch")
    assert unit_counts(before)["plate6"] == 64 and unit_counts(after)["plate6"] == 63
    assert unit_counts(after)["plate5"] == 33
    assert len(changed_lines(before, after)) == 1


def test_unit_contact_patch_leaves_out_one_contact(tmp_path):
    before, after = patched(tmp_path, "layout/array.py", "unit_contact.patch")
    assert after.count("square(cell, VIA3, centre[0], centre[1], VIA3_SIZE)") == before.count(
        "square(cell, VIA3, centre[0], centre[1], VIA3_SIZE)")
    assert "if y0 != 40 * PITCH:" in after and "if y0 != 40 * PITCH:" not in before


def test_code_edge_patch_loads_code_on_the_edge_that_registers_bit_0(tmp_path):
    before, after = patched(tmp_path, "rtl/sequencer.sv", "code_edge.patch")
    load = "if (!first && phase == 4'd{})\n                CODE <= ~DAC;"
    assert before.count(load.format(13)) == 1 and load.format(12) not in before
    assert after.count(load.format(12)) == 1 and load.format(13) not in after
    # bit 0 is decided on the edge out of phase 12, and VALID stays on the edge out of phase 13
    assert "? 7'b1000000 >> (phase_next - 4'd6) : 7'd0;" in after
    assert "VALID     <= !first && phase == 4'd13;" in after
    changed = [line for line in after.split("\n") if line not in before.split("\n")]
    assert len(changed) == 1 and len(after.split("\n")) == len(before.split("\n"))


def test_code_reset_patch_leaves_code_out_of_the_reset(tmp_path):
    before, after = (text.split("\n") for text in patched(tmp_path, "rtl/sequencer.sv", "code_reset.patch"))
    removed = [line for line in before if line not in after]
    assert removed == ["            CODE      <= 7'd0;"]
    assert len(before) - len(after) == 1


def test_no_synchroniser_patch_takes_the_reset_straight_from_rst_n(tmp_path):
    before, after = patched(tmp_path, "rtl/sequencer.sv", "no_synchroniser.patch")
    assert "reset_sync" in before and "reset_sync" not in after
    assert "assign reset_n = RST_N;" in after
    assert "phase     <= reset_n ? phase_next : 4'd0;" in after


@pytest.mark.parametrize("patch", ["dac_group.patch", "half_unit.patch", "dac_unit_plate.patch"])
def test_patched_dac_script_still_draws(tmp_path, patch):
    # A fault whose build fails is no catch, so each patched copy of the script must still write its GDS.
    folder = copy_of(tmp_path, "cells/dac.spice", "layout/dac.py", "layout/array.py")
    result = apply(folder, FAULTS / patch)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn = subprocess.run([sys.executable, "layout/dac.py"], cwd=folder, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    assert (folder / "build" / "gds" / "dac.gds").stat().st_size > 0
