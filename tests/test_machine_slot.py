import threading
import time

import pytest

from apulse import ngspice


def hold(folder, count, events, name, pause):
    with ngspice.machine_slot("test", count, folder) as number:
        events.append(("in", name, number))
        time.sleep(pause)
        events.append(("out", name, number))


def test_one_slot_lets_one_run_at_a_time(tmp_path):
    events = []
    first = threading.Thread(target=hold, args=(tmp_path, 1, events, "first", 1.5))
    first.start()
    time.sleep(0.3)
    second = threading.Thread(target=hold, args=(tmp_path, 1, events, "second", 0))
    second.start()
    first.join()
    second.join()
    assert [event[:2] for event in events] == [("in", "first"), ("out", "first"), ("in", "second"), ("out", "second")]


def test_two_slots_let_two_run_together(tmp_path):
    events = []
    runs = [threading.Thread(target=hold, args=(tmp_path, 2, events, name, 1.0)) for name in ("first", "second")]
    for run in runs:
        run.start()
    for run in runs:
        run.join()
    assert [event[0] for event in events] == ["in", "in", "out", "out"]
    assert sorted(event[2] for event in events if event[0] == "in") == [0, 1]


def test_slot_is_freed_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with ngspice.machine_slot("test", 1, tmp_path):
            raise RuntimeError("run failed")
    with ngspice.machine_slot("test", 1, tmp_path) as number:
        assert number == 0


def test_no_slot_fails(tmp_path):
    with pytest.raises(ValueError):
        with ngspice.machine_slot("test", 0, tmp_path):
            pass
