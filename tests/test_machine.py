import threading
import time

import pytest

from apulse import machine, ngspice


def hold(folder, count, events, name, pause):
    with machine.slot("test", count, folder) as number:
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
        with machine.slot("test", 1, tmp_path):
            raise RuntimeError("run failed")
    with machine.slot("test", 1, tmp_path) as number:
        assert number == 0


def test_no_slot_fails(tmp_path):
    with pytest.raises(machine.MachineError):
        with machine.slot("test", 0, tmp_path):
            pass


GB = 1e9


@pytest.mark.parametrize("cores, available, runs", [(8, 23 * GB, 8), (2, 23 * GB, 2), (8, 5 * GB, 2), (8, 1 * GB, 1),
                                                    (16, 23 * GB, 12), (1, 0, 1)])
def test_runs_at_once_take_the_fewer_of_cores_and_memory(cores, available, runs):
    assert machine.runs_at_once(cores, available) == runs


def test_a_bench_takes_a_quarter_of_the_machines_runs():
    assert machine.bench_runs(8, 23 * GB) == 2
    assert machine.bench_runs(16, 64 * GB) == 4
    assert machine.bench_runs(2, 23 * GB) == 1


def test_signoff_starts_a_bench_share_a_core_within_memory():
    assert machine.signoff_runs(8, 23 * GB) == 25
    assert machine.signoff_runs(2, 23 * GB) == 8
    assert machine.signoff_runs(8, 4 * GB) == 4
    assert machine.signoff_runs(8, 1 * GB) == 1


@pytest.mark.parametrize("cores, available", [(0, 23 * GB), (8, -1.0), (2.5, 23 * GB)])
def test_an_impossible_machine_fails(cores, available):
    with pytest.raises(machine.MachineError):
        machine.runs_at_once(cores, available)


def test_free_memory_is_read_in_bytes(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\nMemFree:        1000 kB\nMemAvailable:   20000000 kB\n")
    assert machine.available_bytes(meminfo) == 20000000 * 1024


@pytest.mark.parametrize("text", ["MemTotal:       24000000 kB\n", "MemAvailable:   lots kB\n", "MemAvailable: 20000000 MB\n", ""])
def test_a_garbled_or_missing_memory_line_fails(tmp_path, text):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(text)
    with pytest.raises(machine.MachineError):
        machine.available_bytes(meminfo)
    with pytest.raises(machine.MachineError):
        machine.available_bytes(tmp_path / "absent")


def test_slots_live_under_the_projects_build_folder(tmp_path):
    assert machine.SLOTS.is_relative_to(ngspice.ROOT / "build")
    with machine.slot("test", 1, tmp_path) as number:
        assert (tmp_path / "test" / f"slot{number}").is_file()


def test_no_module_keeps_state_in_the_systems_temporary_folder():
    sources = sorted((ngspice.ROOT / "apulse").glob("*.py")) + sorted((ngspice.ROOT / "model").glob("*.py"))
    for path in sources:
        text = path.read_text()
        for word in ("gettempdir", "tempfile", "mkdtemp", "/var/tmp"):
            assert word not in text, f"{path.name} names {word}"
