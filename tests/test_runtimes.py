import os

import pytest

from ilfd import runtimes, spicerun


def bench_run(folder, kind, wall_s, cpus=()):
    """A run folder as signoff and spicerun leave it, its log ending wall_s after its start."""
    folder.mkdir(parents=True)
    log = "command.log" if kind == "command" else "run.log"
    (folder / f"{log}.cmd").write_text("cd . && true\n")
    (folder / log).write_text("")
    os.utime(folder / f"{log}.cmd", (1000.0, 1000.0))
    os.utime(folder / log, (1000.0 + wall_s, 1000.0 + wall_s))
    for index, cpu in enumerate(cpus):
        run = folder / f"free_{index}"
        run.mkdir()
        (run / spicerun.USAGE).write_text(f"cpu_s = {cpu}\nwall_s = {cpu}\nwaited_s = 0\n")


def rows(out):
    return {bench.label: bench for _, bench in runtimes.report([out])}


@pytest.mark.parametrize("walls", [(300.0, 900.0), (900.0, 300.0)])
def test_command_bench_sums_cpu_and_keeps_the_longest_run(tmp_path, walls):
    out = tmp_path / "ilfd"
    bench_run(out / "spec/band/typical", "command", walls[0], (10.0, 20.5))
    bench_run(out / "spec/band/slow", "command", walls[1], (30.0,))
    band = rows(out)["band"]
    assert band.runs == 2
    assert band.ngspice == 3
    assert band.cpu_s == pytest.approx(60.5)
    assert band.longest_s == pytest.approx(900.0)
    assert band.minutes == 90


def test_deck_bench_is_charged_its_wall_time(tmp_path):
    out = tmp_path / "ilfd"
    bench_run(out / "spec/s11/typical", "deck", 12.0)
    s11 = rows(out)["s11"]
    assert (s11.kind, s11.ngspice, s11.cpu_s) == ("deck", 1, pytest.approx(12.0))
    assert s11.minutes == runtimes.DEFAULT_MINUTES


def test_fault_runs_are_listed_by_fault(tmp_path):
    out = tmp_path / "ilfd"
    bench_run(out / "spec/lockrange/typical", "command", 600.0, (100.0,))
    bench_run(out / "faults/cc_tenth/run/spec/lockrange/typical", "command", 400.0, (50.0,))
    found = rows(out)
    assert found["lockrange"].cpu_s == pytest.approx(100.0)
    assert found["cc_tenth: lockrange"].cpu_s == pytest.approx(50.0)


def test_a_run_without_its_log_fails(tmp_path):
    out = tmp_path / "ilfd"
    bench_run(out / "spec/band/typical", "command", 60.0, (1.0,))
    (out / "spec/band/typical/command.log").unlink()
    with pytest.raises(runtimes.FolderError, match="command.log is missing"):
        runtimes.report([out])


def test_a_garbled_usage_record_fails(tmp_path):
    out = tmp_path / "ilfd"
    bench_run(out / "spec/band/typical", "command", 60.0, (1.0,))
    (out / "spec/band/typical/free_0" / spicerun.USAGE).write_text("cpu_s = lots\n")
    with pytest.raises(runtimes.FolderError, match="cannot read"):
        runtimes.report([out])


def test_a_run_folder_without_benches_fails(tmp_path):
    (tmp_path / "ilfd").mkdir()
    with pytest.raises(runtimes.FolderError, match="no spec folder"):
        runtimes.report([tmp_path / "ilfd"])
