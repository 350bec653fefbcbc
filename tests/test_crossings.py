import os
import sys

import pytest

from crossings import run

FAKE_SIGNOFF = """\
#!{python}
import sys
from pathlib import Path

bench, corner = sys.argv[3], sys.argv[5]
folder = Path(f"build/signoff/crossings.sim.{{bench}}/spec/{{bench}}/{{corner}}")
folder.mkdir(parents=True, exist_ok=True)
(folder / ("command.log" if bench == "lock" else "run.log")).write_text(
    "vcepk               =  9.9e-01 at=  1.1e-08\\nvce_pk = 0.99\\n")
(folder / "lock.dat").write_text("0 0\\n")
print(f"{{bench}} {{corner}}: vce_pk=0.99")
sys.exit({code})
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "OUTPUT", tmp_path / "build" / "crossings")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def fake_signoff(project, code):
    script = project / "bin" / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, code=code))
    script.chmod(0o755)


def test_figures_leave_out_meas_lines():
    text = "cmax                =  1.2e+00 at=  1.1e-08\nswing_mvpd = 334.7\nlocked = 1\n"
    assert run.figures_of(text) == {"swing_mvpd": 334.7, "locked": 1.0}


def test_every_bench_at_every_crossing_is_tabulated(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["core", "lock"]) == 0
    out = capsys.readouterr().out
    assert out.count(": vce_pk=0.99") == 2 * len(run.CORNERS)
    assert (project / "build" / "crossings" / "fast_hot_low" / "lock.log").is_file()
    header = (project / "build" / "crossings" / "figures.csv").read_text().splitlines()[0]
    assert header == "figure," + ",".join(run.CORNERS)


def test_failed_bench_stops_the_run(project, capsys):
    fake_signoff(project, 1)
    assert run.main(["core", "lock"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "core at slow_cold_high: signoff sim exited 1" in err


def test_bench_run_alone_keeps_the_other_figures(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["core"]) == 0
    assert run.main(["lock", "--corner", "fast_hot_low"]) == 0
    rows = (project / "build" / "crossings" / "figures.csv").read_text().splitlines()
    assert "core.vce_pk,0.99,0.99,0.99,0.99" in rows
    assert "lock.vce_pk,,0.99,," in rows


def test_every_run_folder_is_kept(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["lock", "--corner", "fast_hot_low"]) == 0
    kept = project / "build" / "crossings" / "fast_hot_low"
    assert (kept / "lock" / "command.log").is_file()
    assert not (kept / "lock" / "lock.dat").exists()
    assert "lock fast_hot_low: vce_pk=0.99" in (kept / "lock" / "signoff.out").read_text()


def test_failed_bench_keeps_its_logs(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["lock", "--corner", "fast_hot_low"]) == 0
    fake_signoff(project, 1)
    assert run.main(["lock", "--corner", "fast_hot_low"]) == 1
    kept = project / "build" / "crossings" / "fast_hot_low"
    assert not (kept / "lock.log").exists()
    assert (kept / "lock" / "command.log").is_file()
    assert "lock fast_hot_low: vce_pk=0.99" in (kept / "lock" / "signoff.out").read_text()
    assert "logs in build/crossings/fast_hot_low/lock" in capsys.readouterr().err


def test_unknown_crossing_is_refused(project, capsys):
    assert run.main(["core", "--corner", "typical"]) == 2
