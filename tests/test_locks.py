"""bospur.env.locked: one holder at a time across threads of one process (a block's schematic
benches run beside its layout side, bospur.flow) and across processes (the blocks run side by
side in make test); reentrant in one thread."""
from __future__ import annotations

import subprocess
import sys
import threading
import time
from pathlib import Path

from bospur.env import ROOT, locked


def test_two_threads_take_the_lock_in_turn(tmp_path: Path) -> None:
    lock, inside, overlap = tmp_path / "a.lock", [], []

    def hold(name: str) -> None:
        with locked(lock):
            inside.append(name)
            if len(inside) > 1:
                overlap.append(tuple(inside))
            time.sleep(0.2)
            inside.remove(name)

    ts = [threading.Thread(target=hold, args=(n,)) for n in ("a", "b", "c")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert overlap == []


def test_the_holding_thread_may_take_it_again(tmp_path: Path) -> None:
    lock = tmp_path / "a.lock"
    with locked(lock):
        with locked(lock):
            pass
        # still held after the nested release: another thread must wait
        got = threading.Event()

        def take() -> None:
            with locked(lock):
                got.set()

        t = threading.Thread(target=take)
        t.start()
        assert not got.wait(0.3)
    assert got.wait(5)
    t.join()


def test_another_process_waits_for_a_thread_holding_it(tmp_path: Path) -> None:
    lock = tmp_path / "a.lock"
    code = (f"import sys, time; sys.path.insert(0, {str(ROOT)!r}); from bospur.env import locked\n"
            f"t = time.time()\nwith locked({str(lock)!r}): print(time.time() - t)")
    with locked(lock):
        proc = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
        time.sleep(1.0)
    waited = float(proc.communicate(timeout=30)[0])
    assert waited > 0.8
