import shutil
import subprocess
import threading
import time

import pytest

from ilfd import gate


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(gate, "FOLDER", tmp_path / "gate")
    monkeypatch.setattr(gate, "POLL_S", 0.02)
    return tmp_path / "gate"


@pytest.fixture
def fake_ngspice(tmp_path):
    """A process that the gate counts as ngspice: sleep under that name."""
    program = tmp_path / "ngspice"
    shutil.copy(shutil.which("sleep"), program)
    started = []
    yield lambda: started.append(subprocess.Popen([program, "30"])) or started[-1]
    for process in started:
        process.kill()
        process.wait()


def test_running_counts_ngspice_processes(fake_ngspice):
    before = gate.running()
    fake_ngspice()
    fake_ngspice()
    time.sleep(0.1)
    assert gate.running() == before + 2


@pytest.fixture
def machine(monkeypatch):
    """The ngspice processes that the gate sees, set by the test."""
    count = [0]
    monkeypatch.setattr(gate, "running", lambda: count[0])
    return count


def test_a_full_machine_holds_a_run_until_one_ends(folder, machine):
    machine[0] = 4
    entered = threading.Event()

    def run():
        with gate.admitted(4):
            entered.set()

    thread = threading.Thread(target=run)
    thread.start()
    assert not entered.wait(0.3)
    machine[0] = 3
    assert entered.wait(5)
    thread.join()
    assert not list(folder.glob("request-*"))


def test_waiting_runs_start_by_priority_then_arrival(folder, machine):
    machine[0] = 4
    order = []

    def run(level, label):
        with gate.admitted(4, level):
            order.append(label)

    threads = []
    for level, label in ((9, "other"), (1, "band"), (0, "lockrange"), (1, "band later")):
        thread = threading.Thread(target=run, args=(level, label))
        thread.start()
        threads.append(thread)
        time.sleep(0.1)
    machine[0] = 3
    for thread in threads:
        thread.join(5)
    assert order == ["lockrange", "band", "band later", "other"]


def test_a_request_of_a_dead_process_is_dropped(folder, machine):
    folder.mkdir()
    dead = subprocess.Popen(["true"])
    dead.wait()
    stale = folder / f"request-0-{0:020d}-{dead.pid}-1"
    stale.touch()
    with gate.admitted(4):
        pass
    assert not stale.exists()


def test_a_failed_start_leaves_no_request(folder, machine):
    with pytest.raises(OSError):
        with gate.admitted(4):
            raise OSError("no such program")
    assert not list(folder.glob("request-*"))
