import threading
import time

import pytest

from pipsa import ngspice


def test_slot_count_is_at_least_one():
    assert ngspice.slot_count() >= 1


def test_second_run_waits_for_the_only_slot(tmp_path):
    taken = threading.Event()

    def second():
        with ngspice.machine_slot(count=1, folder=tmp_path, poll=0.01):
            taken.set()

    with ngspice.machine_slot(count=1, folder=tmp_path, poll=0.01) as index:
        assert index == 0
        waiter = threading.Thread(target=second)
        waiter.start()
        assert not taken.wait(0.3)
    assert taken.wait(10)
    waiter.join()


def test_two_slots_serve_two_runs_at_once(tmp_path):
    with ngspice.machine_slot(count=2, folder=tmp_path) as first:
        with ngspice.machine_slot(count=2, folder=tmp_path) as second:
            assert {first, second} == {0, 1}


def wait_for_tickets(folder, number):
    for _ in range(1000):
        if len(list(folder.glob("wait-*"))) == number:
            return
        time.sleep(0.01)
    raise AssertionError(f"{number} waiting runs never registered")


def order_of_waiters(folder, ranks):
    order = []

    def waiter(rank):
        with ngspice.machine_slot(rank=rank, count=1, folder=folder, poll=0.01):
            order.append(rank)

    with ngspice.machine_slot(count=1, folder=folder, poll=0.01):
        threads = []
        for number, rank in enumerate(ranks, 1):
            threads.append(threading.Thread(target=waiter, args=(rank,)))
            threads[-1].start()
            wait_for_tickets(folder, number)
    for thread in threads:
        thread.join(10)
    return order


def test_higher_rank_goes_first_in_either_order(tmp_path):
    assert order_of_waiters(tmp_path / "a", [5, 5000]) == [5000, 5]
    assert order_of_waiters(tmp_path / "b", [5000, 5]) == [5000, 5]


def test_ticket_of_a_dead_run_is_ignored_and_removed(tmp_path):
    stale = tmp_path / "wait-000000009999-1-1"
    stale.write_text("")
    with ngspice.machine_slot(rank=0, count=1, folder=tmp_path, poll=0.01) as index:
        assert index == 0
    assert not stale.exists()


def test_echoed_value():
    log = "Circuit: x\nidda_ua = 559.9\niref_ua = 10.002\nNote: done\n"
    assert ngspice.echoed(log, "iref_ua") == 10.002
    assert ngspice.echoed(log, "idda_ua") == 559.9


def test_echoed_missing_twice_or_garbled_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.echoed("idda_ua = 1\n", "iref_ua")
    with pytest.raises(ngspice.SimulationError):
        ngspice.echoed("iref_ua = 1\niref_ua = 2\n", "iref_ua")
    with pytest.raises(ngspice.SimulationError):
        ngspice.echoed("iref_ua = nan-ish\n", "iref_ua")
