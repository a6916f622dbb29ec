import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicelib  # noqa: E402


def test_jobs_reads_the_worker_count(monkeypatch):
    monkeypatch.setenv("POISE_JOBS", "3")
    assert spicelib.jobs() == 3
    monkeypatch.delenv("POISE_JOBS")
    assert spicelib.jobs() == 4


@pytest.mark.parametrize("text", ["0", "5", "-2", "two", "", "nan", "1.5"])
def test_jobs_refuses_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("POISE_JOBS", text)
    with pytest.raises(ValueError):
        spicelib.jobs()
    with pytest.raises(ValueError):
        spicelib.jobs(text)


def test_nice_reads_the_priority(monkeypatch):
    monkeypatch.setenv("POISE_NICE", "0")
    assert spicelib.nice() == 0
    monkeypatch.delenv("POISE_NICE")
    assert spicelib.nice() == spicelib.NICE_DEFAULT


def test_priority_lowers_the_nice_value_inside_it_only(monkeypatch):
    monkeypatch.setenv("POISE_NICE", "10")
    with spicelib.priority(0):
        assert spicelib.nice() == 0
    assert spicelib.nice() == 10


@pytest.mark.parametrize("text", ["20", "-1", "low", "", "2.5"])
def test_nice_refuses_a_garbled_priority(monkeypatch, text):
    monkeypatch.setenv("POISE_NICE", text)
    with pytest.raises(ValueError):
        spicelib.nice()


def test_pool_map_keeps_the_items_order_when_they_finish_out_of_order(monkeypatch):
    monkeypatch.setenv("POISE_JOBS", "4")

    def slow_first(x):
        time.sleep(0.05 * (4 - x))
        return x * x

    assert spicelib.pool_map(slow_first, [0, 1, 2, 3]) == [0, 1, 4, 9]


def test_pool_map_runs_side_by_side(monkeypatch):
    monkeypatch.setenv("POISE_JOBS", "3")
    seen, lock = set(), threading.Lock()

    def record(_):
        with lock:
            seen.add(threading.get_ident())
        time.sleep(0.05)

    spicelib.pool_map(record, range(6))
    assert len(seen) == 3


def test_pool_map_raises_a_worker_error(monkeypatch):
    monkeypatch.setenv("POISE_JOBS", "2")

    def fail_on_two(x):
        if x == 2:
            raise spicelib.SpiceError("band 2: the ring does not start")
        return x

    with pytest.raises(spicelib.SpiceError, match="band 2"):
        spicelib.pool_map(fail_on_two, range(4))
