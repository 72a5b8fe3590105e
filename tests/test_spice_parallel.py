"""Simulator runs of one bench side by side: their order, their errors and each run's own CPU."""

import resource
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

# a ring of inverters made of switches is cheap per step, and a long transient gives a run of about a second
BUSY_DECK = """busy deck of many time steps
vin in 0 pulse(0 1 0 10p 10p 50p 100p)
r1 in out 1k
c1 out 0 10f
.control
set num_threads=1
tran 1p $STOP
.endc
.end
"""


def _children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _prepared(folder):
    folder.mkdir()
    (folder / "header.spice").write_text("")
    (folder / "cells.spice").write_text("")
    return folder


def _logged_cpu(folder, name):
    last = (folder / f"{name}.log").read_text().splitlines()[-1].split()
    assert last[0] == "run_cpu_s"
    return float(last[1])


def test_results_come_back_in_the_order_of_the_jobs():
    def late():
        time.sleep(0.2)
        return "late"
    assert spice.parallel(late, lambda: "early") == ["late", "early"]


def test_jobs_overlap_in_time():
    barrier = threading.Barrier(2, timeout=5)
    # each job waits for the other, so this only returns when both run at once
    assert spice.parallel(barrier.wait, barrier.wait) is not None


def test_the_first_error_in_order_is_raised_after_every_job_ended():
    ended = []

    def fails(text, delay):
        def job():
            time.sleep(delay)
            ended.append(text)
            raise ValueError(text)
        return job

    with pytest.raises(ValueError, match="first"):
        spice.parallel(fails("first", 0.2), fails("second", 0.0), lambda: ended.append("third"))
    assert sorted(ended) == ["first", "second", "third"]


def test_each_run_logs_its_own_cpu_when_runs_overlap(tmp_path):
    a, b = _prepared(tmp_path / "a"), _prepared(tmp_path / "b")
    before = _children()
    spice.parallel(lambda: spice.run(BUSY_DECK, a, "busy", extra={"STOP": "200n"}),
                   lambda: spice.run(BUSY_DECK, b, "busy", extra={"STOP": "200n"}))
    total = _children() - before
    first, second = _logged_cpu(a, "busy"), _logged_cpu(b, "busy")
    assert total > 0.2, "the busy deck is too short to compare"
    # a run that counted every child ended while it ran would read about twice its share
    assert first + second == pytest.approx(total, rel=0.1, abs=0.05)
    assert max(first, second) < 0.7 * total


def test_a_failing_run_among_others_raises(tmp_path):
    a, b = _prepared(tmp_path / "a"), _prepared(tmp_path / "b")
    with pytest.raises(spice.SimulationError, match="broken"):
        spice.parallel(lambda: spice.run(BUSY_DECK, a, "busy", extra={"STOP": "1n"}),
                       lambda: spice.run("broken deck\nxmissing a b nosuchcell\n.end\n", b, "broken"))
    assert _logged_cpu(a, "busy") >= 0.0


def test_runs_in_one_folder_share_one_simulator_start_file(tmp_path):
    folder = _prepared(tmp_path / "one")
    spice.parallel(*[lambda k=k: spice.run(BUSY_DECK, folder, f"busy{k}", extra={"STOP": "1n"}) for k in range(6)])
    assert (folder / ".spiceinit").read_text() == spice.SPICEINIT
    assert sorted(p.name for p in folder.glob(".spiceinit*")) == [".spiceinit"]


def test_a_ledger_counts_its_own_runs_and_those_it_starts_side_by_side(tmp_path):
    a, b, c = (_prepared(tmp_path / name) for name in "abc")
    ledgers = {}

    def counted(folder, stop):
        with spice.Ledger() as ledger:
            spice.run(BUSY_DECK, folder, "busy", extra={"STOP": stop})
        ledgers[folder.name] = ledger
        return ledger.seconds

    with spice.Ledger() as outer:
        spice.parallel(lambda: counted(a, "200n"), lambda: counted(b, "20n"))
    spice.run(BUSY_DECK, c, "busy", extra={"STOP": "200n"})
    long_run, short_run = _logged_cpu(a, "busy"), _logged_cpu(b, "busy")
    assert long_run > 5 * short_run, "the two decks must differ in length"
    # each ledger holds its own run, not the one beside it, and the outer one holds both but not the later run
    assert ledgers["a"].runs == pytest.approx(long_run, abs=0.02)
    assert ledgers["b"].runs == pytest.approx(short_run, abs=0.02)
    assert outer.runs == pytest.approx(long_run + short_run, abs=0.03)
    assert ledgers["a"].own >= 0.0 and outer.seconds >= outer.runs


def test_the_lane_books_each_stage_its_own_runs_when_stages_overlap(tmp_path):
    from benches import lane

    a, b = _prepared(tmp_path / "a"), _prepared(tmp_path / "b")
    ledger = lane.Ledger()

    def stage(name, folder, stop):
        with ledger.stage(name):
            spice.run(BUSY_DECK, folder, "busy", extra={"STOP": stop})

    spice.parallel(lambda: stage("data", a, "200n"), lambda: stage("master", b, "20n"))
    assert ledger.book("data") == pytest.approx(_logged_cpu(a, "busy"), abs=0.05)
    assert ledger.book("master") == pytest.approx(_logged_cpu(b, "busy"), abs=0.05)
    assert ledger.book("data") > 5 * ledger.book("master")
    assert ledger.total() >= ledger.book("data") + ledger.book("master") - 0.05
    with pytest.raises(KeyError):
        ledger.book("pulse")


def test_a_lane_stage_alone_books_its_other_child_processes():
    import subprocess

    from benches import lane

    ledger = lane.Ledger()
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    with ledger.stage("train", alone=True):
        subprocess.run(busy, check=True)
    with ledger.stage("beside"):
        subprocess.run(busy, check=True)
    # Icarus and other tools are children that only a stage alone can count
    assert ledger.book("train") == pytest.approx(0.3, abs=0.15)
    assert ledger.book("beside") < 0.1
