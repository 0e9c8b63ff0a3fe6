import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import ngspice  # noqa: E402


def test_spiceinit_placed_whole(tmp_path):
    ngspice.place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT.read_text()
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_stale_spiceinit_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("* truncated\n")
    ngspice.place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT.read_text()
    assert len(list(tmp_path.iterdir())) == 1


# CORE TOKENS

def test_tokens_are_handed_out_one_each(tmp_path):
    with ngspice.core_token(tmp_path, count=2) as first:
        with ngspice.core_token(tmp_path, count=2) as second:
            assert first != second
    # both are free again
    with ngspice.core_token(tmp_path, count=2) as again:
        assert again in (first, second)


def test_a_run_waits_while_every_token_is_held(tmp_path):
    import threading
    order = []
    held = threading.Event()

    def holder():
        with ngspice.core_token(tmp_path, count=1, poll=0.01):
            held.set()
            order.append("holder in")
            release.wait()
            order.append("holder out")

    release = threading.Event()
    thread = threading.Thread(target=holder)
    thread.start()
    held.wait()

    def waiter():
        with ngspice.core_token(tmp_path, count=1, poll=0.01):
            order.append("waiter in")

    second = threading.Thread(target=waiter)
    second.start()
    second.join(timeout=0.3)
    assert second.is_alive()
    release.set()
    thread.join()
    second.join()
    assert order == ["holder in", "holder out", "waiter in"]


def test_no_tokens_fails(tmp_path):
    import pytest
    with pytest.raises(ngspice.SimulationError):
        with ngspice.core_token(tmp_path, count=0):
            pass


def test_last_entry_is_the_calling_threads_own():
    import pytest
    import threading
    seen = {}

    def other():
        try:
            ngspice.last_entry()
        except ngspice.SimulationError:
            seen["error"] = True

    thread = threading.Thread(target=other)
    thread.start()
    thread.join()
    assert seen == {"error": True}
    ngspice._LAST.entry = ngspice.RunProfile("mine", 12.0, 100)
    try:
        assert ngspice.last_entry() == ngspice.RunProfile("mine", 12.0, 100)
    finally:
        del ngspice._LAST.entry
    with pytest.raises(ngspice.SimulationError):
        ngspice.last_entry()


def test_token_count_follows_the_cores_allowed():
    import os

    allowed = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, {min(allowed)})
        assert ngspice.token_count() == 1
    finally:
        os.sched_setaffinity(0, allowed)
    assert ngspice.token_count() == len(allowed)
