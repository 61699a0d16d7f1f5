"""Cores shared by the benches"""

import fcntl
import itertools
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# One lock file a core, machine-wide: signoff starts eight benches side by side, and each runs two
# or three simulators, so without a share the machine ran about twenty simulators on eight cores,
# and each took about a fifth more CPU time than with eight.
FOLDER = Path(os.environ.get("PLL_CORES_DIR", f"/tmp/pll-cores-{os.getuid()}"))
COUNT = int(os.environ.get("PLL_CORES", str(os.cpu_count() or 1)))
if COUNT < 1:
    raise ValueError(f"PLL_CORES must be at least 1, not {COUNT}")
POLL_S = 0.2

# Ranks: the loop bench first, since its transistor run is the longest single run, then the model bench, whose
# end frees signoff's slots for the loop bench, then every other bench in the order it asked.
LOOP, MODEL, OTHER = 0, 1, 2
rank = OTHER

_sequence = itertools.count()
_lock = threading.Lock()


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _waiting():
    """Live tickets, first in line first. A ticket whose process has ended is removed."""
    tickets = []
    for path in FOLDER.glob("wait-*"):
        try:
            pid = int(path.name.split("-")[3])
        except (IndexError, ValueError):
            continue
        if _alive(pid):
            tickets.append(path.name)
        else:
            path.unlink(missing_ok=True)
    return sorted(tickets)


def _take():
    """A free core's lock, held open, or None."""
    for index in range(COUNT):
        handle = os.open(FOLDER / f"core-{index}", os.O_CREAT | os.O_RDWR, 0o666)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            os.close(handle)
    return None


@contextmanager
def core():
    """Hold one core for one simulator run, waiting behind runs of a better rank or an earlier ticket."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    with _lock:
        number = next(_sequence)
    ticket = FOLDER / f"wait-{rank}-{time.time_ns():020d}-{os.getpid()}-{number}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            line = _waiting()
            if line and line[0] == ticket.name:
                handle = _take()
            if handle is None:
                time.sleep(POLL_S)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if handle is not None:
            fcntl.flock(handle, fcntl.LOCK_UN)
            os.close(handle)
