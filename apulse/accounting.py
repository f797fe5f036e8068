import argparse
import math
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

# the CPU of a bench's whole process and every process it waited for, beside its runs' own cost files
OWN = "bench.cost"
# a deck bench's run, which signoff starts itself, and ngspice's own account of it
DECK_LOG = "run.log"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class AccountingError(RuntimeError):
    pass


def own_cpu_s():
    cpu = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        cpu += usage.ru_utime + usage.ru_stime
    return cpu


def write_own(folder, cpu_s=None):
    """This process's CPU and its waited children's, in bench.cost of its run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    value = own_cpu_s() if cpu_s is None else cpu_s
    (folder / OWN).write_text(f"cpu_s = {value:.2f}\n")
    print(f"cost of this bench's process: {value:.1f} CPU s", file=sys.stderr)


def read_own(path):
    lines = [line.split("=") for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0].strip() != "cpu_s":
        raise AccountingError(f"{path} does not hold one cpu_s line")
    try:
        value = float(lines[0][1])
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise AccountingError(f"{path} holds no CPU time: {lines[0][1].strip()!r}")
    return value


def analysis_s(path):
    """ngspice's analysis time of a deck run, the last total its rusage printed. ngspice measures it by the wall
    clock, so it is no CPU time and counts the run's waits on a loaded machine too."""
    values = ANALYSIS.findall(Path(path).read_text(errors="replace"))
    try:
        value = float(values[-1]) if values else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise AccountingError(f"{path} holds no total analysis time of ngspice")
    return value


def place(path, out):
    """(fault, bench, corner) of a cost file by its place in a signoff run's folder: spec/BENCH/CORNER under the
    run, and under faults/NAME/ for a fault's run. A bench with no corners has '-'."""
    parts = Path(path).relative_to(out).parts[:-1]
    if "spec" not in parts:
        raise AccountingError(f"{path} lies outside a bench's run folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts):
        raise AccountingError(f"{path} names no bench")
    fault = parts[parts.index("faults") + 1] if "faults" in parts[:index] else ""
    corner = parts[index + 2] if index + 2 < len(parts) else "-"
    return fault, parts[index + 1], corner


def table(out):
    """Seconds by (fault, bench, corner) of a signoff run's folder, each with what measured it: cpu for a bench
    process's CPU time, analysis for the ngspice analysis time of a deck bench that signoff runs itself."""
    out = Path(out)
    if not out.is_dir():
        raise AccountingError(f"no signoff run folder at {out}")
    found = defaultdict(lambda: {"seconds": 0.0, "measure": ""})
    benches = set()
    for path in sorted(out.rglob(OWN)):
        row = found[place(path, out)]
        row["seconds"] += read_own(path)
        row["measure"] = "cpu"
        benches.add(path.parent)
    # a log beneath a bench's process belongs to that process, so only a deck bench's own logs are counted here
    for path in sorted(out.rglob(DECK_LOG)):
        if "spec" in path.relative_to(out).parts and not any(path.is_relative_to(folder) for folder in benches):
            row = found[place(path, out)]
            row["seconds"] += analysis_s(path)
            row["measure"] = "analysis"
    if not found:
        raise AccountingError(f"no bench under {out} wrote its CPU time")
    return dict(found)


def report(out, stream=sys.stdout):
    """Prints each bench's seconds by corner, the faults' benches apart, and the totals; returns the totals."""
    rows = table(out)
    totals = {"benches": 0.0, "faults": 0.0, "flow": 0.0, "decks": 0.0}
    for (fault, bench, corner), row in sorted(rows.items()):
        where = f"fault {fault}, " if fault else ""
        if row["measure"] == "analysis":
            print(f"analysis {where}{bench} {corner}: {row['seconds']:.0f} s of ngspice's wall clock", file=stream)
            totals["decks"] += row["seconds"]
            continue
        print(f"cpu {where}{bench} {corner}: {row['seconds']:.0f} s", file=stream)
        totals["faults" if fault else "flow" if bench == "flow" else "benches"] += row["seconds"]
    print(f"cpu of the bench processes but the flow: {totals['benches']:.0f} s", file=stream)
    print(f"cpu of the flow bench: {totals['flow']:.0f} s", file=stream)
    print(f"cpu of the faults' bench processes: {totals['faults']:.0f} s", file=stream)
    print(f"analysis time of the deck benches' runs, faults among them, by ngspice's wall clock: {totals['decks']:.0f} s",
          file=stream)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.accounting")
    parser.add_argument("out", nargs="+", help="signoff run folders, such as build/signoff/apulse")
    args = parser.parse_args(argv)
    try:
        for out in args.out:
            print(f"{out}:")
            report(out)
    except (AccountingError, OSError) as error:
        print(f"accounting: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
