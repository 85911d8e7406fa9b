# Run-minute table
import os
import subprocess
import sys
from pathlib import Path

import pytest

from quadclk.runtime import LayoutError, configuration_runs, run_seconds, table

ROOT = Path(__file__).resolve().parent.parent
START = 1_800_000_000


def make_run(folder, offsets):
    # write one file per offset, each stamped that many seconds after START
    folder.mkdir(parents=True)
    for number, offset in enumerate(offsets):
        path = folder / f"file{number}"
        path.write_text("x")
        os.utime(path, (START + offset, START + offset))


def make_configuration(root):
    make_run(root / "spec" / "quad" / "tt_fin_2e9", [0, 5, 48])
    make_run(root / "spec" / "quad" / "slow_fin_1.6e9", [10, 70])
    make_run(root / "spec" / "servo" / "tt", [0, 30])
    (root / "spec" / "table.md").write_text("table")
    return root


def test_run_spans_oldest_to_newest_file(tmp_path):
    print("checking one run folder's span, in a nested file as well")
    make_run(tmp_path / "run", [3, 100, 40])
    assert run_seconds(tmp_path / "run") == pytest.approx(97)
    make_run(tmp_path / "run" / "inner", [130])
    assert run_seconds(tmp_path / "run") == pytest.approx(127)


def test_sums_each_bench(tmp_path):
    print("checking runs and durations of each bench")
    runs = configuration_runs(make_configuration(tmp_path / "quadclk"))
    assert sorted(runs[("", "quad")]) == pytest.approx([48, 60])
    assert runs[("", "servo")] == pytest.approx([30])


def test_fault_runs_are_kept_apart(tmp_path):
    print("checking that a fault's runs are listed under its own folder")
    root = make_configuration(tmp_path / "quadclk")
    make_run(root / "faults" / "swapped_outputs" / "run" / "spec" / "quad" / "tt_fin_2e9", [0, 20])
    make_run(root / "faults" / "clean-spec" / "run" / "spec" / "quad" / "tt_fin_2e9", [0, 25])
    runs = configuration_runs(root)
    assert runs[("faults/swapped_outputs", "quad")] == pytest.approx([20])
    assert runs[("faults/clean-spec", "quad")] == pytest.approx([25])
    assert sorted(runs[("", "quad")]) == pytest.approx([48, 60])


def test_table_totals(tmp_path):
    print("checking the printed totals")
    first = make_configuration(tmp_path / "quadclk")
    second = tmp_path / "core"
    make_run(second / "spec" / "core_ac" / "tt", [0, 12])
    text, errors = table([first, second])
    print(text)
    assert errors == []
    lines = text.splitlines()
    assert lines[2].split() == ["quad", "2", "54.0", "1.8"]
    assert lines[3].split() == ["servo", "1", "30.0", "0.5"]
    assert lines[4].split() == ["total", "3", "2.3"]
    assert lines[-1] == "all configurations: 4 runs, 2.5 run-minutes"


def test_missing_configuration_fails(tmp_path):
    print("checking that a missing configuration folder is reported and leaves no total")
    make_configuration(tmp_path / "quadclk")
    text, errors = table([tmp_path / "quadclk", tmp_path / "crossings"])
    print(text)
    assert len(errors) == 1 and "no configuration folder" in errors[0]
    assert text.splitlines()[-1] == "all configurations: no total, 1 of 2 could not be read"
    assert "run-minutes" not in text.splitlines()[-1]


def test_empty_run_folder_fails(tmp_path):
    print("checking that a run folder with no files fails")
    root = make_configuration(tmp_path / "quadclk")
    (root / "spec" / "quad" / "fast_fin_2e9").mkdir()
    with pytest.raises(LayoutError, match="holds no files"):
        configuration_runs(root)


def test_unreadable_layout_fails(tmp_path):
    print("checking that a file in place of a run folder, or no spec folder, fails")
    root = make_configuration(tmp_path / "quadclk")
    (root / "spec" / "quad" / "run.log").write_text("log")
    with pytest.raises(LayoutError, match="where run folders belong"):
        configuration_runs(root)
    (tmp_path / "bare").mkdir()
    with pytest.raises(LayoutError, match="no spec folder"):
        configuration_runs(tmp_path / "bare")


def test_command_fails_with_message(tmp_path):
    print("checking the command's exit status and message on a missing folder, after the readable ones")
    make_configuration(tmp_path / "quadclk")
    command = [sys.executable, "-m", "quadclk.runtime", str(tmp_path / "quadclk"), str(tmp_path / "none")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(f"  {result.stderr.strip()}")
    assert result.returncode == 1
    assert "quad" in result.stdout
    assert "no total" in result.stdout
    assert "no configuration folder" in result.stderr
    command = [sys.executable, "-m", "quadclk.runtime", str(tmp_path / "quadclk")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "all configurations: 3 runs, 2.3 run-minutes"
