"""Slot pool and run checks of clockgen.sim."""
import contextlib
import threading
import time

import pytest

from clockgen import sim
from clockgen.sim import served_before

RC_DECK = """* rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p {stop}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(out)
.endc
.end
"""


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOT_DIR", str(tmp_path / "slots"))
    monkeypatch.setenv("CLOCKGEN_SLOTS", "2")
    return tmp_path


# slots

def test_slot_count_follows_the_environment(monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOTS", "3")
    assert sim.slot_count() == 3
    monkeypatch.setenv("CLOCKGEN_SLOTS", "0")
    with pytest.raises(ValueError):
        sim.slot_count()


def test_no_more_holders_than_slots(pool):
    held = []
    peak = []
    lock = threading.Lock()

    def hold():
        with sim.slot() as index:
            with lock:
                held.append(index)
                peak.append(len(held))
            time.sleep(0.3)
            with lock:
                held.remove(index)

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert max(peak) == 2
    assert not held


def test_other_benches_leave_the_kept_slots_to_the_loop(pool, monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOTS", "8")
    assert sim.kept_slots(8) == 3 and sim.kept_slots(2) == 0
    taken = []
    with contextlib.ExitStack() as stack:
        for _ in range(5):
            taken.append(stack.enter_context(sim.slot()))
        assert min(taken) >= 3
        monkeypatch.setattr(sim, "PRIORITY", True)
        for _ in range(3):
            taken.append(stack.enter_context(sim.slot()))
    assert sorted(taken) == list(range(8))


def test_yielding_runs_of_the_loop_leave_the_kept_slots(pool, monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOTS", "8")
    monkeypatch.setattr(sim, "PRIORITY", True)
    taken = []
    with contextlib.ExitStack() as stack:
        with sim.yielding():
            for _ in range(5):
                taken.append(stack.enter_context(sim.slot()))
        assert min(taken) >= 3
        for _ in range(3):
            taken.append(stack.enter_context(sim.slot()))
    assert sorted(taken) == list(range(8))


def test_bulk_runs_leave_one_more_slot_to_the_short_runs(pool, monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOTS", "8")
    monkeypatch.setattr(sim, "BULK", True)
    assert sim.first_slot(8) == 4 and sim.first_slot(4) == 2 and sim.first_slot(1) == 0
    taken = []
    with contextlib.ExitStack() as stack:
        for _ in range(4):
            taken.append(stack.enter_context(sim.slot()))
        assert min(taken) >= 4
        monkeypatch.setattr(sim, "BULK", False)
        taken.append(stack.enter_context(sim.slot()))
        assert taken[-1] == 3


def test_tickets_are_served_by_class_then_age():
    loop, ring, older_ring, spread, model = (
        "wait-0-00000000000000000005-1-1", "wait-1-00000000000000000004-1-2",
        "wait-1-00000000000000000002-1-3", "wait-2-00000000000000000001-1-4", "wait-3-00000000000000000000-1-5")
    assert served_before(spread, loop) and served_before(ring, loop) and not served_before(loop, ring)
    assert served_before(ring, older_ring) and not served_before(older_ring, ring)
    assert served_before(spread, ring) and not served_before(ring, spread)
    assert served_before(model, spread) and not served_before(spread, model)
    assert not served_before(loop, "wait-0-00000000000000000001-1-9")


def test_each_bench_has_its_class(monkeypatch):
    assert sim.rank() == sim.FEEDING
    monkeypatch.setattr(sim, "LATE", True)
    assert sim.rank() == sim.SPARE
    monkeypatch.setattr(sim, "LATE", False)
    monkeypatch.setattr(sim, "BULK", True)
    assert sim.rank() == sim.LONG
    monkeypatch.setattr(sim, "BULK", False)
    monkeypatch.setattr(sim, "PRIORITY", True)
    assert sim.rank() == sim.CRITICAL
    with sim.yielding():
        assert sim.rank() == sim.FEEDING
        with sim.yielding(sim.SPARE):
            assert sim.rank() == sim.SPARE
        assert sim.rank() == sim.FEEDING
    assert sim.rank() == sim.CRITICAL


def test_a_stale_ticket_is_removed_and_a_live_one_kept(pool):
    folder = sim.slot_folder()
    stale = folder / "wait-1-00000000000000000001-99-1"
    stale.write_text("")
    with sim.ticket(folder, 1) as name:
        assert sim.live(folder / name)
        assert not sim.live(stale) and not stale.exists()
    assert not (folder / name).exists()


def test_a_newer_run_waits_for_an_older_one(pool, monkeypatch):
    monkeypatch.setenv("CLOCKGEN_SLOTS", "2")
    folder = sim.slot_folder()
    order = []

    def newer():
        with sim.slot():
            order.append("newer")

    with sim.ticket(folder, sim.FEEDING):
        thread = threading.Thread(target=newer)
        thread.start()
        time.sleep(3 * sim.POLL)
        assert order == []
        order.append("older")
    thread.join(timeout=5)
    assert order == ["older", "newer"]


def test_a_slot_is_free_again_after_an_exception(pool):
    with pytest.raises(KeyError):
        with sim.slot():
            raise KeyError("inside")
    with sim.slot(), sim.slot():
        pass


# runs

def test_run_reads_the_wave_and_its_cpu_time(pool):
    job = sim.run(sim.Run("rc", RC_DECK.format(stop="5n"), pool / "rc", stop=5e-9))
    t, v = job.data["v(out)"]
    assert t[-1] == pytest.approx(5e-9)
    assert 0.9 < v[-1] < 1.0
    assert job.cpu_s >= 0 and job.wall_s > 0


def test_run_fails_short_of_its_stop_time(pool):
    with pytest.raises(sim.SimulationError, match="stopped at"):
        sim.run(sim.Run("short", RC_DECK.format(stop="2n"), pool / "short", stop=5e-9))


def test_run_fails_on_an_ngspice_error(pool):
    broken = RC_DECK.format(stop="2n").replace("r1 in out 1k", "x1 in out nosuchcell")
    with pytest.raises(sim.SimulationError):
        sim.run(sim.Run("broken", broken, pool / "broken", stop=2e-9))


def test_run_all_keeps_order_and_raises_after_every_run(pool):
    good = [sim.Run(f"rc{k}", RC_DECK.format(stop=f"{k + 2}n"), pool / f"rc{k}", stop=(k + 2) * 1e-9)
            for k in range(3)]
    done = sim.run_all(good)
    assert [job.name for job in done] == ["rc0", "rc1", "rc2"]
    assert [job.data["v(out)"][0][-1] for job in done] == pytest.approx([2e-9, 3e-9, 4e-9])

    mixed = [sim.Run("ok", RC_DECK.format(stop="3n"), pool / "ok", stop=3e-9),
             sim.Run("late", RC_DECK.format(stop="1n"), pool / "late", stop=3e-9)]
    with pytest.raises(sim.SimulationError, match="late"):
        sim.run_all(mixed)
    assert mixed[0].data is not None


def test_started_is_set_once_the_run_holds_its_slot(pool):
    started = threading.Event()
    job = sim.Run("rc", RC_DECK.format(stop="2n"), pool / "started", stop=2e-9, started=started)
    assert not started.is_set()
    sim.run(job)
    assert started.is_set()
