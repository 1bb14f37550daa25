import shutil
import subprocess
from pathlib import Path

import pytest

from benches import sequencer

FAULTS = Path(__file__).resolve().parent / "faults"


def patched_sequencer(tmp_path, patch):
    folder = tmp_path / "project"
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(sequencer.SEQUENCER, folder / "rtl" / "sequencer.sv")
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / patch)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rtl" / "sequencer.sv"


def test_figures_read_with_their_lines():
    assert sequencer.read_figure("failures = 0\n", "sequencer_bench") == 0
    text = ("failure: every_count: CODE 1 for a count of 0, edge 42 after release\n"
            "failure: release_9_ps: STORE did not fall, edge 16 after release\n"
            "failures = 2\n")
    assert sequencer.read_figure(text, "sequencer_bench") == 2
    assert sequencer.read_figure("unknown: CODE[0]\nunknown: VALID\nunknown_outputs = 2\n", "sequencer_reset") == 2


@pytest.mark.parametrize("text", [
    "",
    "failure: every_count: CODE 1 for a count of 0, edge 42 after release\n",
    "failures = one\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "VCD info: dumpfile opened for output.\nfailures = 0\n",
    "failure: every_count: CODE 1 for a count of 0, edge 42 after release\nfailures = 0\n",
    "failures = 3\n",
    "unknown_outputs = 0\n",
])
def test_garbled_or_missing_bench_lines_fail(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.read_figure(text, "sequencer_bench")


@pytest.mark.parametrize("text", [
    "",
    "unknown: CODE[0]\n",
    "unknown_outputs = x\n",
    "unknown: \nunknown_outputs = 1\n",
    "unknown: CODE[0]\nunknown_outputs = 0\n",
    "failures = 0\n",
])
def test_garbled_or_missing_reset_lines_fail(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.read_figure(text, "sequencer_reset")


def test_sequencer_passes_both_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main() == 0
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"


def test_code_loaded_on_the_bit_zero_edge_is_counted(tmp_path):
    source = patched_sequencer(tmp_path, "code_edge.patch")
    text = sequencer.simulate("sequencer_bench", tmp_path / "run", source)
    assert sequencer.read_figure(text, "sequencer_bench") > 0
    # every even count reads one high
    wrong = [line.split(",")[0] for line in text.split("\n") if line.startswith("failure: every_count: CODE ")
             and "for a count of" in line]
    assert wrong == [f"failure: every_count: CODE {count + 1} for a count of {count}" for count in range(0, 65, 2)]


def test_code_left_out_of_the_reset_is_counted(tmp_path):
    source = patched_sequencer(tmp_path, "code_reset.patch")
    text = sequencer.simulate("sequencer_reset", tmp_path / "run", source)
    assert sequencer.read_figure(text, "sequencer_reset") == 7
    assert text.split("\n")[:7] == [f"unknown: CODE[{bit}]" for bit in range(6, -1, -1)]


def test_logic_benches_cannot_see_the_synchroniser_removed(tmp_path):
    # Icarus has no recovery time, so only the flow's reset_register_pins sees this fault.
    source = patched_sequencer(tmp_path, "no_synchroniser.patch")
    assert sequencer.read_figure(sequencer.simulate("sequencer_bench", tmp_path / "run", source), "sequencer_bench") == 0
    assert sequencer.read_figure(sequencer.simulate("sequencer_reset", tmp_path / "run", source), "sequencer_reset") == 0


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer.main() != 0


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sequencer.main() != 0
    assert capsys.readouterr().out == ""


def test_bench_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "sequencer.sv"
    source.write_text(sequencer.SEQUENCER.read_text().replace("endmodule", ""))
    with pytest.raises(sequencer.BenchError):
        sequencer.simulate("sequencer_bench", tmp_path / "run", source)
