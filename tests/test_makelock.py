import json
import os
import sys

import pytest

from ilfd import makelock

PENDING = """\
ilfd:spec:model_agreement  not built: the Adler model is not written yet
lockrange_stretch          492 MHz at 0 dBm, against the stretch 500 MHz
"""

EDGES = """\
ffree_ghz = 5.05
low_edge_m10dbm_ghz = 10.0
high_edge_m10dbm_ghz = 10.197
lockrange_m10dbm_mhz = 197
model_lockrange_m10dbm_mhz = 245
model_error_m10dbm_pct = 24.37
low_edge_m5dbm_ghz = 9.95
high_edge_m5dbm_ghz = 10.284
lockrange_m5dbm_mhz = 334
model_lockrange_m5dbm_mhz = 386
model_error_m5dbm_pct = 15.57
low_edge_ghz = 9.87
high_edge_ghz = 10.362
lockrange_mhz = 492
model_lockrange_mhz = 522
model_error_pct = 6.098
low_edge_p3dbm_ghz = 9.83
high_edge_p3dbm_ghz = 10.393
lockrange_p3dbm_mhz = 563
model_lockrange_p3dbm_mhz = 580
model_error_p3dbm_pct = 3.02
"""

UNPRINTED = ("row model_agreement, not measured: 1 of 1 runs gave no value: at typical, "
             "no line 'model_error_pct = number' was printed (only: ffree_ghz, low_edge_ghz)\n")
MET = "row lockrange, met on the schematic: 492 MHz (at least 300) at typical\n"
STRETCH = "row lockrange_stretch, missed on the schematic: 492 MHz (at least 500) at typical\n"
FAULT = ("row lockrange, not measured: 1 of 1 runs gave no value: at typical, the command of "
         "bench lockrange exited 1; see build/signoff/ilfd.sim.lockrange/spec/lockrange/typical/command.log\n")

ELSEWHERE = "".join(
    f"row {row}, not measured: 1 of 1 runs gave no value: at typical, no line "
    f"'{figure} = number' was printed (only: ffree_ghz, low_edge_m10dbm_ghz)\n"
    for row, figure in [("lockrange", "lockrange_mhz"), ("lockrange_stretch", "lockrange_mhz"),
                        ("model_agreement", "model_error_pct")])

FAKE_SIGNOFF = """\
#!{python}
import json, os, re, sys, time
from pathlib import Path

scenario = json.loads(Path({scenario!r}).read_text())
with open(scenario["calls"], "a") as calls:
    calls.write(os.environ.get("ILFD_PINS", "") + "\\n")
with open(scenario["commands"], "a") as commands:
    environ = {{key: value for key, value in os.environ.items() if key.startswith("ILFD_")}}
    commands.write(json.dumps({{"argv": sys.argv[1:], "environ": environ}}) + "\\n")
lines, report = scenario["lines"], scenario["report"]
if "ILFD_PINS" in os.environ:
    # Like the lockrange bench: one power's figures, and the rows unmeasured but at 0 dBm
    pin = float(os.environ["ILFD_PINS"])
    tag = "" if pin == 0 else ("_%+gdbm" % pin).replace("+", "p").replace("-", "m")
    def wanted(line):
        figure = re.match(r"^(\\w+) = ", line)
        if not figure or figure.group(1) == "ffree_ghz":
            return True
        key = figure.group(1)
        return tag in key if tag else not re.search(r"_[mp]\\d+dbm_", key)
    lines = [line for line in lines if wanted(line)]
    if pin != 0:
        report = scenario["elsewhere"]
log = Path("build/signoff/{name}.sim.{bench}/spec/{bench}/typical/command.log")
log.parent.mkdir(parents=True, exist_ok=True)
with open(log, "w") as stream:
    for line in lines:
        stream.write(line + "\\n")
        stream.flush()
        seen = Path(scenario["seen"])
        if line.startswith("# ") and scenario["wait"]:
            for _ in range(100):
                if seen.exists():
                    break
                time.sleep(0.05)
            else:
                print("no progress line was echoed while the bench ran")
                sys.exit(3)
            seen.unlink()
print(report, end="")
sys.exit(scenario["code"])
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "bin").mkdir()
    monkeypatch.setattr(makelock, "ROOT", tmp_path)
    monkeypatch.setattr(makelock, "POLL_S", 0.02)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def fake_signoff(project, bench, lines, report, code, wait=False, elsewhere=ELSEWHERE,
                 name="ilfd"):
    scenario = project / "scenario.json"
    scenario.write_text(json.dumps({"lines": lines, "report": report, "code": code,
                                    "wait": wait, "seen": str(project / "seen"),
                                    "elsewhere": elsewhere, "calls": str(project / "calls"),
                                    "commands": str(project / "commands")}))
    script = project / "bin" / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, scenario=str(scenario),
                                          bench=bench, name=name))
    script.chmod(0o755)


# follower

def test_follower_gives_complete_lines_only(tmp_path):
    log = tmp_path / "command.log"
    follower = makelock.LogFollower(log)
    assert follower.lines() == []
    log.write_text("# first: lock\n# sec")
    assert follower.lines() == ["# first: lock"]
    with open(log, "a") as stream:
        stream.write("ond: no lock\n")
    assert follower.lines() == ["# second: no lock"]
    assert follower.lines() == []
    follower.close()


# rows

def test_unbuilt_row_without_its_figure_is_a_note():
    notes, failures = makelock.judge(1, MET + STRETCH + UNPRINTED, {"model_agreement"})
    assert failures == []
    assert any("model_agreement is not built" in note for note in notes)
    assert any("lockrange_stretch missed" in note for note in notes)


def test_built_row_without_its_figure_fails():
    notes, failures = makelock.judge(1, MET + UNPRINTED, set())
    assert len(failures) == 1 and "model_agreement" in failures[0]


def test_failed_simulation_fails_even_where_a_row_is_unbuilt():
    faulted = UNPRINTED.replace("no line 'model_error_pct = number' was printed (only: "
                                "ffree_ghz, low_edge_ghz)", "the command of bench lockrange exited 1")
    notes, failures = makelock.judge(1, FAULT + faulted, {"model_agreement"})
    assert len(failures) == 2


def test_exit_without_rows_fails():
    assert makelock.judge(1, "lock typical: the command of bench lock exited 1\n", set())[1]
    assert makelock.judge(0, "", set()) == ([], [])


def test_row_judged_in_another_run_is_a_note():
    notes, failures = makelock.judge(1, ELSEWHERE, set(), {"lockrange_mhz", "model_error_pct"})
    assert failures == []
    assert sum("judged in another run" in note for note in notes) == 3


def test_row_judged_in_another_run_still_fails_on_a_crash():
    crashed = FAULT.replace("row lockrange", "row model_agreement")
    notes, failures = makelock.judge(1, crashed, set(), {"lockrange_mhz", "model_error_pct"})
    assert len(failures) == 1


def test_pending_list_gives_unbuilt_rows(project):
    assert makelock.unbuilt_rows() == {"model_agreement"}


# whole runs against a fake signoff

PROGRESS = ["# free-running 5.0500 GHz in band 8 at VTUNE 0.6 V",
            "# pp0_centre: 10.1000 GHz, drift 0.030 deg, before 0.040 deg, lock",
            "# pp0_low_out0: 9.4000 GHz, drift 80.000 deg, before 90.000 deg, no lock"]


def test_lockrange_passes_with_every_edge_and_an_unbuilt_row(project, capsys):
    fake_signoff(project, "lockrange", PROGRESS + EDGES.splitlines(),
                 MET + STRETCH + UNPRINTED, 1)
    assert makelock.main(["lockrange", "VTUNE=0.6"]) == 0
    out = capsys.readouterr().out
    assert "pp0_centre: 10.1000 GHz" in out
    assert "model_agreement is not built" in out
    assert ["0", "9.8700", "10.3620", "492", "522", "6.1"] in [line.split()
                                                             for line in out.splitlines()]
    assert ["-10", "10.0000", "10.1970", "197", "245", "24.4"] in [line.split()
                                                                 for line in out.splitlines()]
    assert (project / "calls").read_text().split() == ["-10", "-5", "0", "3"]


def test_lockrange_saves_the_figures_that_the_model_plot_reads(project, capsys):
    from model.__main__ import transistors
    fake_signoff(project, "lockrange", PROGRESS + EDGES.splitlines(),
                 MET + STRETCH + UNPRINTED, 1)
    assert makelock.main(["lockrange", "VTUNE=0.6"]) == 0
    saved = project / "build" / "lockrange" / "typical_band8_vtune0.6.txt"
    assert f"figures in {saved.relative_to(project)}" in capsys.readouterr().out
    assert transistors(saved) == {-10: 197e6, -5: 334e6, 0: 492e6, 3: 563e6}


def test_progress_is_echoed_while_the_bench_runs(project, capsys):
    seen = project / "seen"
    fake_signoff(project, "lockrange", PROGRESS + EDGES.splitlines(), MET + UNPRINTED, 1,
                 wait=True)
    shown = []

    def echo(line):
        shown.append(line)
        seen.touch()

    figures, failures, report, log = makelock._bench("lockrange", "typical", dict(os.environ),
                                                     echo=echo)
    assert failures == [], report
    assert [line.strip().split("  ", 1)[1] for line in shown[:3]] == [line[2:] for line in PROGRESS]
    assert figures["lockrange_p3dbm_mhz"] == 563


def test_stale_log_is_not_followed(project, capsys):
    stale = project / "build/signoff/ilfd.sim.lockrange/spec/lockrange/typical/command.log"
    stale.parent.mkdir(parents=True)
    stale.write_text("# old_run: 9.0000 GHz, no lock\n")
    fake_signoff(project, "lockrange", PROGRESS + EDGES.splitlines(), MET + UNPRINTED, 1)
    assert makelock.main(["lockrange", "VTUNE=0.6"]) == 0
    assert "old_run" not in capsys.readouterr().out


def test_lockrange_with_a_missing_edge_fails(project, capsys):
    lines = [line for line in EDGES.splitlines() if not line.startswith("high_edge_p3dbm")]
    fake_signoff(project, "lockrange", PROGRESS + lines, MET + UNPRINTED, 1)
    with pytest.raises(SystemExit, match="the bench failed at typical"):
        makelock.main(["lockrange", "VTUNE=0.6"])
    assert "high_edge_p3dbm_ghz" in capsys.readouterr().err


def test_lockrange_with_a_failed_simulation_fails(project, capsys):
    fake_signoff(project, "lockrange", PROGRESS + ["lockrange: ngspice exited 1"],
                 FAULT + UNPRINTED.replace("no line 'model_error_pct = number' was printed",
                                           "the command of bench lockrange exited 1"), 1)
    with pytest.raises(SystemExit, match="the bench failed at typical"):
        makelock.main(["lockrange", "VTUNE=0.6"])


def test_lock_fails_on_a_nonzero_exit(project, capsys):
    lines = ["band = 8", "vtune_v = 0.6", "locked = 1", "drift_deg = 0.03",
             "fout_ghz = 5.025", "swing_mvpd = 470"]
    fake_signoff(project, "lock", lines, "lock typical: the command of bench lock exited 1\n", 1)
    with pytest.raises(SystemExit, match="the bench failed at typical"):
        makelock.main(["lock", "FIN=10.05G", "PIN=0dBm", "VTUNE=0.6", "CORNER=typical"])
    fake_signoff(project, "lock", lines, "lock typical: band=8\n", 0)
    assert makelock.main(["lock", "FIN=10.05G", "PIN=0dBm", "VTUNE=0.6", "CORNER=typical"]) == 0
    assert capsys.readouterr().out.startswith("lock: 10.0500 GHz")


# the divide-by-three variant

PENDING3 = PENDING + "ilfd3:spec:sense          not built: the sense bench is not written yet\n"

EDGES3 = "\n".join(line for line in EDGES.splitlines() if not line.startswith("model_"))

ELSEWHERE3 = "".join(
    f"row {row}, not measured: 1 of 1 runs gave no value: at typical, no line "
    f"'lockrange_mhz = number' was printed (only: ffree_ghz, low_edge_m10dbm_ghz)\n"
    for row in ("lockrange", "lockrange_stretch"))

LOCK3 = {"band": 8, "vtune_v": 0.6, "locked_i": 1, "locked_q": 1, "fout_i_ghz": 3.35,
         "fout_q_ghz": 3.35, "drift_i_deg": 0.12, "drift_q_deg": 0.10,
         "quadrature_error_deg": 0.4, "imbalance_db": -0.11, "swing_i_mvpd": 410,
         "swing_q_mvpd": 405}

LOCK_ARGUMENTS = ["lock", "FIN=10.05G", "PIN=0dBm", "VTUNE=0.6", "CORNER=typical"]


def commands(project):
    return [json.loads(line) for line in (project / "commands").read_text().splitlines()]


def lock3(project, **changes):
    figures = dict(LOCK3, **changes)
    fake_signoff(project, "lock", [f"{key} = {value}" for key, value in figures.items()],
                 "lock typical: band=8\n", 0, name="ilfd3")
    return makelock.main(LOCK_ARGUMENTS + ["DIVIDE=3"])


def test_variant_lock_runs_its_own_configuration(project, capsys):
    assert lock3(project) == 0
    assert capsys.readouterr().out == (
        "lock (I and Q): 10.0500 GHz at +0 dBm, typical corner, band 8, VTUNE 0.6 V: output "
        "3.35000 GHz, drift I 0.12 deg, Q 0.10 deg, quadrature error 0.4 deg, swing I 410 mV, "
        "Q 405 mV\n")
    run, = commands(project)
    assert run["argv"] == ["sim", "signoff/ilfd3.toml", "lock", "--corner", "typical"]
    assert run["environ"] == {"ILFD_FIN": "10050000000.0", "ILFD_PIN": "0.0",
                              "ILFD_VTUNE": "0.6", "ILFD_BAND": ""}


def test_variant_lock_names_the_unlocked_output(project, capsys):
    assert lock3(project, locked_q=0, fout_q_ghz=3.3612, drift_q_deg=131.5) == 0
    out = capsys.readouterr().out
    assert out.startswith("no lock (Q): 10.0500 GHz")
    assert "output I 3.35000 GHz, Q 3.36120 GHz" in out
    assert "drift I 0.12 deg, Q 131.50 deg" in out


def test_variant_lock_with_neither_output_locked(project, capsys):
    assert lock3(project, locked_i=0, locked_q=0) == 0
    assert capsys.readouterr().out.startswith("no lock (I and Q): ")


@pytest.mark.parametrize("missing", ["locked_q", "fout_i_ghz", "drift_q_deg", "swing_i_mvpd",
                                     "quadrature_error_deg", "band"])
def test_variant_lock_without_a_figure_fails(project, capsys, missing):
    figures = {key: value for key, value in LOCK3.items() if key != missing}
    fake_signoff(project, "lock", [f"{key} = {value}" for key, value in figures.items()],
                 "lock typical: band=8\n", 0, name="ilfd3")
    with pytest.raises(SystemExit, match="the bench failed at typical"):
        makelock.main(LOCK_ARGUMENTS + ["DIVIDE=3"])
    assert f"the bench printed no {missing}" in capsys.readouterr().err


def test_divide_by_two_figures_do_not_serve_the_variant(project, capsys):
    lines = ["band = 8", "vtune_v = 0.6", "locked = 1", "drift_deg = 0.03",
             "fout_ghz = 3.35", "swing_mvpd = 470"]
    fake_signoff(project, "lock", lines, "lock typical: band=8\n", 0, name="ilfd3")
    with pytest.raises(SystemExit):
        makelock.main(LOCK_ARGUMENTS + ["DIVIDE=3"])


def test_explicit_divide_by_two_runs_the_divider(project, capsys):
    lines = ["band = 8", "vtune_v = 0.6", "locked = 1", "drift_deg = 0.03",
             "fout_ghz = 5.025", "swing_mvpd = 470"]
    fake_signoff(project, "lock", lines, "lock typical: band=8\n", 0)
    assert makelock.main(LOCK_ARGUMENTS + ["DIVIDE=2"]) == 0
    assert capsys.readouterr().out.startswith("lock: 10.0500 GHz")
    assert commands(project)[0]["argv"][1] == "signoff/ilfd.toml"


def test_variant_lockrange_prints_and_saves_edges_without_model(project, capsys):
    (project / "signoff" / "pending").write_text(PENDING3)
    unprinted = UNPRINTED.replace("model_agreement", "sense").replace(
        "model_error_pct", "quadrature_error_deg")
    fake_signoff(project, "lockrange", PROGRESS + EDGES3.splitlines(),
                 MET + STRETCH + unprinted, 1, elsewhere=ELSEWHERE3, name="ilfd3")
    assert makelock.main(["lockrange", "VTUNE=0.6", "DIVIDE=3"]) == 0
    out = capsys.readouterr().out
    assert "Adler" not in out and "model" not in out
    assert "row sense is not built" in out
    rows = [line.split() for line in out.splitlines()]
    assert ["0", "9.8700", "10.3620", "492"] in rows
    assert ["-10", "10.0000", "10.1970", "197"] in rows
    assert (project / "calls").read_text().split() == ["-10", "-5", "0", "3"]
    assert {tuple(run["argv"]) for run in commands(project)} == {
        ("sim", "signoff/ilfd3.toml", "lockrange", "--corner", "typical")}

    saved = project / "build" / "lockrange" / "ilfd3_typical_band8_vtune0.6.txt"
    assert f"figures in {saved.relative_to(project)}" in out
    text = saved.read_text()
    assert text.startswith("# Written by make lockrange DIVIDE=3 (ilfd.makelock)")
    assert "lockrange_p3dbm_mhz = 563\n" in text and "model_" not in text
    assert not (project / "build" / "lockrange" / "typical_band8_vtune0.6.txt").exists()


def test_variant_lockrange_with_a_missing_edge_fails(project, capsys):
    lines = [line for line in EDGES3.splitlines() if not line.startswith("low_edge_m5dbm")]
    fake_signoff(project, "lockrange", PROGRESS + lines, MET + UNPRINTED, 1,
                 elsewhere=ELSEWHERE3, name="ilfd3")
    with pytest.raises(SystemExit, match="the bench failed at typical"):
        makelock.main(["lockrange", "VTUNE=0.6", "DIVIDE=3"])
    assert "low_edge_m5dbm_ghz" in capsys.readouterr().err


def test_variant_lockrange_reads_its_own_run_folder(project, capsys):
    # A divide-by-two run folder with every figure must not stand in for the variant's
    fake_signoff(project, "lockrange", PROGRESS + EDGES3.splitlines(), MET, 0,
                 elsewhere=ELSEWHERE3, name="ilfd")
    with pytest.raises(SystemExit):
        makelock.main(["lockrange", "VTUNE=0.6", "DIVIDE=3"])


def test_pending_rows_are_read_for_their_own_configuration(project):
    (project / "signoff" / "pending").write_text(PENDING3)
    assert makelock.unbuilt_rows("ilfd3") == {"sense"}
    assert makelock.unbuilt_rows("ilfd") == {"model_agreement"}


def test_lockrange_names_without_model():
    assert makelock.lockrange_names([0.0, -5.0], model=False) == [
        (0.0, "low_edge_ghz", "high_edge_ghz", "lockrange_mhz"),
        (-5.0, "low_edge_m5dbm_ghz", "high_edge_m5dbm_ghz", "lockrange_m5dbm_mhz")]
