import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "requirements.txt", tmp_path)
    shutil.copytree(ROOT / "ilfd", tmp_path / "ilfd",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


@pytest.mark.parametrize("arguments", [
    ["lock", "FIN=10.0X"],
    ["lock", "PIN=-10dBw"],
    ["lock", "VTUNE=1.5"],
    ["lock", "VTUNE=-0.1"],
    ["lock", "CORNER=nokit"],
    ["lock", "BAND=16"],
    ["lock", "BAND=-1"],
    ["lockrange", "VTUNE=abc"],
    ["lockrange", "BAND=3.5"],
    ["lock", "DIVIDE=4"],
    ["lock", "DIVIDE=1"],
    ["lockrange", "DIVIDE=3.0"],
    ["lockrange", "DIVIDE=three"],
])
def test_refused_in_one_line_touching_nothing(project, arguments):
    before = sorted(path.name for path in project.iterdir())
    result = subprocess.run(["make", "--no-print-directory", *arguments], cwd=project,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert arguments[1].split("=")[0] in lines[0]
    assert sorted(path.name for path in project.iterdir()) == before


@pytest.mark.parametrize("target", ["lock", "lockrange"])
@pytest.mark.parametrize("divide", ["2", "3"])
def test_accepted_ratio_reaches_the_entry_point(project, target, divide):
    result = subprocess.run(["make", "--no-print-directory", "-n", target, f"DIVIDE={divide}"],
                            cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"-m ilfd.makelock {target} " in result.stdout
    assert result.stdout.rstrip().endswith(f"DIVIDE={divide}")


def test_ratio_defaults_to_two(project):
    result = subprocess.run(["make", "--no-print-directory", "-n", "lockrange"], cwd=project,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("DIVIDE=2")
