import os
import sys
import tomllib

import pytest

from crossings import run

FAKE_SIGNOFF = """\
#!{python}
import sys
from pathlib import Path

name, bench, corner = Path(sys.argv[2]).stem, sys.argv[3], sys.argv[5]
folder = Path(f"build/signoff/{{name}}.sim.{{bench}}/spec/{{bench}}/{{corner}}")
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


# the variant's crossings

def test_variant_runs_its_own_configuration_and_benches(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["--divide", "3"]) == 0
    out = capsys.readouterr().out
    assert out.count(": vce_pk=0.99") == len(run.SETUPS[3].benches) * len(run.CORNERS)
    kept = project / "build" / "crossings3"
    assert (kept / "fast_hot_low" / "half.log").is_file()
    assert (kept / "slow_cold_high" / "lock" / "command.log").is_file()
    assert not (project / "build" / "crossings").exists()
    rows = (kept / "figures.csv").read_text().splitlines()
    assert "split.vce_pk,0.99,0.99,0.99,0.99" in rows


def test_variant_and_divider_tables_stay_apart(project, capsys):
    fake_signoff(project, 0)
    assert run.main(["core", "--corner", "fast_hot_low"]) == 0
    assert run.main(["lock", "--corner", "fast_hot_low", "--divide", "3"]) == 0
    divider = (project / "build" / "crossings" / "figures.csv").read_text().splitlines()
    variant = (project / "build" / "crossings3" / "figures.csv").read_text().splitlines()
    assert divider[1:] == ["core.vce_pk,,0.99,,"]
    assert variant[1:] == ["lock.vce_pk,,0.99,,"]


def test_divider_bench_is_refused_for_the_variant(project, capsys):
    assert run.main(["core", "--divide", "3"]) == 2
    assert "unknown bench or crossing core" in capsys.readouterr().err


def test_every_crossing_bench_is_in_its_configuration():
    for setup in run.SETUPS.values():
        with open(run.ROOT / setup.config, "rb") as stream:
            config = tomllib.load(stream)
        names = {bench["name"] for bench in config["bench"]}
        assert set(setup.benches) == names
        assert config["include"] == "crossings/corners.toml"


def test_variant_crossings_simulate_the_variant_cells():
    with open(run.ROOT / "crossings" / "crossings3.toml", "rb") as stream:
        crossings = tomllib.load(stream)
    with open(run.ROOT / "signoff" / "ilfd3.toml", "rb") as stream:
        signoff = tomllib.load(stream)
    assert crossings["library"] == signoff["library"]
    assert crossings["cell"] == signoff["cell"]


def test_shared_corners_are_the_crossings():
    with open(run.ROOT / "crossings" / "corners.toml", "rb") as stream:
        corners = tomllib.load(stream)
    assert tuple(corner["name"] for corner in corners["corner"]) == run.CORNERS
