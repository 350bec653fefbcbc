"""Admission of the benches' ngspice runs, so that the machine's cores are shared.

Every run waits until fewer ngspice processes run on the machine than it has cores,
counting signoff's own deck runs and those of any other bench, fault or configuration.
Waiting runs start in order of priority and then of arrival. The lockrange benches take
the first priority and the band benches the second, because theirs are the longest
chains of runs that depend on each other.
"""

import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

FOLDER = Path("/tmp/ilfd-ngspice-gate")
POLL_S = 0.5

# by bench, 0 first; every other bench comes last
PRIORITIES = {"lockrange": 0, "band": 1}
LAST = 9
priority = LAST


def cores():
    return len(os.sched_getaffinity(0))


def running():
    """ngspice processes on the machine."""
    count = 0
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/comm") as comm:
                count += comm.read().strip() == "ngspice"
        except OSError:
            pass
    return count


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting():
    """Requests still owned by a live process, in the order they are served."""
    found = []
    for path in FOLDER.glob("request-*"):
        pid = int(path.name.split("-")[3])
        if _alive(pid):
            found.append(path)
        else:
            path.unlink(missing_ok=True)
    return sorted(found, key=lambda path: path.name)


@contextlib.contextmanager
def admitted(limit=None, level=None):
    """Hold the gate while the body starts ngspice; return once it may go on."""
    limit = limit or cores()
    level = priority if level is None else level
    FOLDER.mkdir(mode=0o777, exist_ok=True)
    request = FOLDER / (f"request-{level}-{time.time_ns():020d}-{os.getpid()}-"
                        f"{threading.get_ident()}")
    request.touch()
    try:
        while True:
            with open(FOLDER / "lock", "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if running() < limit and _waiting()[:1] == [request]:
                    request.unlink()
                    yield
                    return
            time.sleep(POLL_S)
    finally:
        request.unlink(missing_ok=True)
