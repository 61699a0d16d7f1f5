"""Cores shared by the benches"""

import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

from pllbench import cores  # noqa: E402


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path)
    monkeypatch.setattr(cores, "COUNT", 2)
    monkeypatch.setattr(cores, "POLL_S", 0.01)
    monkeypatch.setattr(cores, "rank", cores.OTHER)
    return tmp_path


def hold(seconds, log, name):
    with cores.core():
        log.append(("start", name, time.monotonic()))
        time.sleep(seconds)
        log.append(("end", name, time.monotonic()))


def test_no_more_runs_than_cores(pool):
    log = []
    threads = [threading.Thread(target=hold, args=(0.2, log, index)) for index in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # count the runs in flight after each event
    running, most = 0, 0
    for kind, _, _ in sorted(log, key=lambda entry: (entry[2], entry[0] == "start")):
        running += 1 if kind == "start" else -1
        most = max(most, running)
    assert most == 2
    assert sum(1 for kind, _, _ in log if kind == "end") == 5
    assert not list(pool.glob("wait-*"))


def queue_behind_blockers(first_rank, second_rank):
    """Fill both cores, queue two runs of the given ranks in that order, and return the order they started in."""
    log = []
    blockers = [threading.Thread(target=hold, args=(0.3, log, f"blocker{index}")) for index in range(2)]
    for thread in blockers:
        thread.start()
    time.sleep(0.05)
    waiters = []
    for name, rank in (("first", first_rank), ("second", second_rank)):
        cores.rank = rank
        waiters.append(threading.Thread(target=hold, args=(0.05, log, name)))
        waiters[-1].start()
        time.sleep(0.05)
    for thread in blockers + waiters:
        thread.join()
    return [name for kind, name, _ in sorted(log, key=lambda entry: entry[2]) if kind == "start" and "blocker" not in name]


def test_better_rank_goes_first(pool):
    assert queue_behind_blockers(cores.OTHER, cores.LOOP) == ["second", "first"]


def test_same_rank_keeps_its_order(pool):
    assert queue_behind_blockers(cores.OTHER, cores.OTHER) == ["first", "second"]


def test_ticket_of_an_ended_process_is_dropped(pool):
    ended = subprocess.Popen(["true"])
    ended.wait()
    stale = pool / f"wait-0-{0:020d}-{ended.pid}-0"
    stale.touch()
    log = []
    hold(0.01, log, "alone")
    assert [kind for kind, _, _ in log] == ["start", "end"]
    assert not stale.exists()


def test_core_is_freed_when_its_holder_dies(pool):
    code = ("import sys, time; sys.path.insert(0, sys.argv[1]); from pathlib import Path; from pllbench import cores; "
            "cores.FOLDER = Path(sys.argv[2]); cores.COUNT = 1; cores.POLL_S = 0.01\n"
            "with cores.core():\n    print('held', flush=True); time.sleep(60)")
    holder = subprocess.Popen([sys.executable, "-c", code, str(BENCHES), str(pool)], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    cores.COUNT = 1
    log = []
    waiter = threading.Thread(target=hold, args=(0.01, log, "after"))
    waiter.start()
    time.sleep(0.2)
    assert log == []
    holder.kill()
    holder.wait()
    waiter.join(timeout=10)
    assert [kind for kind, _, _ in log] == ["start", "end"]


def test_folder_and_count_come_from_the_environment(tmp_path):
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from pllbench import cores; "
            "print(cores.FOLDER, cores.COUNT)")
    environment = dict(os.environ, PLL_CORES_DIR=str(tmp_path), PLL_CORES="3")
    result = subprocess.run([sys.executable, "-c", code, str(BENCHES)], capture_output=True, text=True, check=True,
                            env=environment)
    assert result.stdout.split() == [str(tmp_path), "3"]


@pytest.mark.parametrize("count", ["0", "two", ""])
def test_garbled_count_fails(tmp_path, count):
    code = "import sys; sys.path.insert(0, sys.argv[1]); from pllbench import cores"
    environment = dict(os.environ, PLL_CORES_DIR=str(tmp_path), PLL_CORES=count)
    result = subprocess.run([sys.executable, "-c", code, str(BENCHES)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "ValueError" in result.stderr
