import argparse
import contextlib
import fcntl
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLOTS = ROOT / "build" / "slots"
MEMINFO = Path("/proc/meminfo")
# largest ngspice run of the benches, a drift or lane deck
RUN_BYTES = 1.9e9
# a bench's own runs at once are a share of the machine's, since every bench of a corner starts together in CI
BENCH_SHARE = 4
# largest run that signoff starts itself, a block deck, and what a bench's process holds while it waits for slots
SIGNOFF_RUN_BYTES = 0.9e9


class MachineError(RuntimeError):
    pass


def cores():
    return len(os.sched_getaffinity(0))


def available_bytes(meminfo=MEMINFO):
    """MemAvailable of /proc/meminfo in bytes."""
    try:
        text = Path(meminfo).read_text()
    except OSError as error:
        raise MachineError(f"cannot read {meminfo}: {error}") from None
    match = re.search(r"^MemAvailable:\s+(\d+)\s+kB\s*$", text, re.M)
    if not match:
        raise MachineError(f"{meminfo} has no MemAvailable line in kB")
    return int(match[1]) * 1024


def runs_at_once(count=None, available=None, run_bytes=RUN_BYTES):
    """ngspice runs the machine holds at once: one a core, and no more than its free memory holds at the largest
    run's size."""
    count = cores() if count is None else count
    available = available_bytes() if available is None else available
    if not (isinstance(count, int) and count >= 1):
        raise MachineError(f"a machine has at least one core, not {count!r}")
    if not (available >= 0 and run_bytes > 0):
        raise MachineError(f"memory must be a size in bytes, not {available!r} for runs of {run_bytes!r}")
    return max(1, min(count, int(available // run_bytes)))


def bench_runs(count=None, available=None):
    """Runs of one bench at once: its share of the machine's, at least one."""
    return max(1, runs_at_once(count, available) // BENCH_SHARE)


def signoff_runs(count=None, available=None):
    """signoff's runs at once: the bench processes wait for the machine's run slots and hold no core, so each core
    takes a bench's share of them, as far as the free memory holds them at the largest deck's size."""
    count = cores() if count is None else count
    available = available_bytes() if available is None else available
    runs = runs_at_once(count, available)
    return max(runs, min(count * BENCH_SHARE, int(available // SIGNOFF_RUN_BYTES)))


@contextlib.contextmanager
def slot(kind, count, folder=SLOTS):
    """One of count slots of this kind, held by a lock on its file under the project's build folder, waiting while
    all are taken. The benches of one checkout then run at most count such runs at once between them, and no
    other checkout shares them."""
    if count < 1:
        raise MachineError(f"a machine holds at least one {kind} slot, not {count}")
    folder = Path(folder) / kind
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(count):
            handle = open(folder / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.machine")
    parser.add_argument("what", choices=("runs", "bench", "signoff"),
                        help="ngspice runs at once on the machine, of one bench, or signoff's runs at once")
    args = parser.parse_args(argv)
    counts = {"runs": runs_at_once, "bench": bench_runs, "signoff": signoff_runs}
    try:
        print(counts[args.what]())
    except MachineError as error:
        print(f"machine: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
