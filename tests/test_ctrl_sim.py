import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def project_with(tmp_path, bench):
    """A copy of the runner and the controller, with a stand-in bench from tests/cases."""
    (tmp_path / "benches/ctrl_sim").mkdir(parents=True)
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "benches/ctrl_sim.sh", tmp_path / "benches")
    shutil.copy(ROOT / "rtl/scabgr_ctrl.sv", tmp_path / "rtl")
    shutil.copy(CASES / f"ctrl_sim_tb_{bench}.sv", tmp_path / "benches/ctrl_sim/scabgr_ctrl_tb.sv")
    return tmp_path


def run(project, folder="run"):
    (project / folder).mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(project / folder))
    return subprocess.run(["bash", "benches/ctrl_sim.sh"], cwd=project, env=env, capture_output=True, text=True)


def test_figures_passed_through(tmp_path):
    result = run(project_with(tmp_path, "figures"))
    assert result.returncode == 0, result.stderr
    assert "failures = 2\n" in result.stdout
    assert "unknown_outputs = 5\n" in result.stdout
    assert "failures = 2" in (tmp_path / "run/ctrl_sim.log").read_text()


@pytest.mark.parametrize("bench", ["no_unknown", "garbled", "stalled", "fatal", "broken"])
def test_bad_bench_fails(tmp_path, bench):
    assert run(project_with(tmp_path, bench)).returncode != 0


def test_figures_of_an_earlier_run_not_reused(tmp_path):
    project = project_with(tmp_path, "figures")
    assert run(project).returncode == 0
    shutil.copy(CASES / "ctrl_sim_tb_stalled.sv", project / "benches/ctrl_sim/scabgr_ctrl_tb.sv")
    assert run(project).returncode != 0
    shutil.copy(CASES / "ctrl_sim_tb_broken.sv", project / "benches/ctrl_sim/scabgr_ctrl_tb.sv")
    assert run(project).returncode != 0
    assert not (project / "run/ctrl_sim.log").exists()


def test_needs_signoff_dir(tmp_path):
    project = project_with(tmp_path, "figures")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", "benches/ctrl_sim.sh"], cwd=project, env=env, capture_output=True, text=True)
    assert result.returncode != 0
