# Makefile and plot script messages

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments, **environment):
    command = ["make", "-n", "-C", str(ROOT), *arguments]
    print(f"  {' '.join(command)} with {environment}")
    env = {**os.environ, **environment}
    return subprocess.run(command, capture_output=True, text=True, env=env)


def test_make_stops_without_kit(tmp_path):
    print("checking that make stops with a message when PDK_ROOT holds no ihp-sg13g2")
    (tmp_path / "nokit").mkdir()
    result = make("netlist", PDK_ROOT=str(tmp_path))
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"PDK_ROOT={tmp_path} holds no ihp-sg13g2" in result.stderr


def test_make_stops_without_pdk_root():
    print("checking that make stops with a message when PDK_ROOT is empty")
    result = make("typical", PDK_ROOT="")
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_make_runs_with_kit():
    print("checking that make plans the netlists when the kit is there")
    result = make("netlist", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0, result.stderr


def test_plots_name_missing_run(tmp_path):
    print("checking that the plot script names the command that makes a missing run folder")
    lock = tmp_path / "lock"
    (lock / "spec").mkdir(parents=True)
    command = [sys.executable, str(ROOT / "doc" / "plots.py"), str(tmp_path / "run"), str(lock),
               "--name", "run", "--lock-name", "lock"]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(f"  {result.stderr.strip()}")
    assert result.returncode != 0
    assert "make it with `signoff run signoff/quadclk.toml`" in result.stderr
    result = subprocess.run(command[:2] + [str(lock), str(tmp_path / "none")] + command[4:], capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert "quad_lock --corner tt --at fin=2e9 --samples 30 --out build/signoff/lock_tt" in result.stderr


def test_signoff_prints_run_minutes_last():
    print("checking that make signoff prints the run-minute table after every configuration")
    result = make("signoff", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0, result.stderr
    recipe = result.stdout
    table = "python3 -m quadclk.runtime build/signoff/core build/signoff/crossings build/signoff/quadclk || status=1"
    assert table in recipe
    assert recipe.index("done;") < recipe.index(table) < recipe.index("exit $status")
