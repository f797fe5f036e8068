import argparse
import csv
import io
import json
import math
import pickle
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, lane, machine, measure, ngspice, prbs

# 80 UI after the lane's settling time, which leaves about 72 bits compared
STOP_NS = 104.0
WIDTHS = {"delay": 6, "reference": 5}
HALVES = ("even", "odd")
FACTS = ("corner", "commit", "date", "band", "pair", "delay", "reference_even", "reference_odd", "half", "stop_ns")
WHOLE_FACTS = ("band", "pair", "delay", "reference_even", "reference_odd")
COLUMNS = ("delay", "reference_even", "reference_odd", "errors", "errors_even", "errors_odd", "bits", "cpu_s", "failure")
COUNTS = ("errors", "errors_even", "errors_odd", "bits")


class ScanError(ValueError):
    pass


def steps(text, kind):
    """Codes from first to last by step, as the scan registers take them, from 'first:last:step'."""
    width = WIDTHS[kind]
    try:
        first, last, step = (int(part) for part in str(text).split(":"))
    except ValueError:
        raise ScanError(f"a {kind} grid is first:last:step in whole codes, not {text!r}") from None
    if not (0 <= first <= last < 2 ** width and step > 0):
        raise ScanError(f"a {kind} grid must run upward within 0 to {2 ** width - 1} by a positive step, not {text!r}")
    return list(range(first, last + 1, step))


def grid(codes, delays, references, half):
    """Scan points in the logic's order: the half's reference inner, then the delay code, at the trained pair."""
    if half not in HALVES:
        raise ScanError(f"half must be one of {', '.join(HALVES)}, not {half!r}")
    return [codes | {"delay": delay, f"reference_{half}": reference} for delay in delays for reference in references]


def half_errors(table):
    """Errors and bits of each half, at the alignment that gives the whole stream the fewest errors."""
    vdd = float(np.median(table["supply"]))
    sampled = {half: lane.decisions(table, half, vdd) for half in lane.HALVES}
    instants, stream = measure.interleave(*sampled["e"], *sampled["o"])
    errors, compared, offset = measure.align(stream, prbs.prbs7(prbs.PERIOD))
    wrong = stream != prbs.prbs7(compared, offset)
    even = np.isin(instants, sampled["e"][0])
    return {"errors": errors, "errors_even": int(np.count_nonzero(wrong & even)),
            "errors_odd": int(np.count_nonzero(wrong & ~even)), "bits": compared}


def run_point(folder, header, netlist, chosen, aperture_ps, stop_ns):
    """One short lane run at a scan point; a run that fails is kept as a row with its reason."""
    row = {key: chosen[key] for key in COLUMNS[:3]}
    work = Path(folder) / f"delay{chosen['delay']}_even{chosen['reference_even']}_odd{chosen['reference_odd']}"
    try:
        found = lane.run(work, header, netlist, chosen, aperture_ps, stop_ns=stop_ns)
        counts = half_errors(measure.read_table(work / "lane.dat"))
        if (counts["errors"], counts["bits"]) != (found["errors"], found["bits"]):
            raise ScanError(f"the halves count {counts['errors']} errors in {counts['bits']} bits where the lane "
                            f"counts {found['errors']} in {found['bits']}")
        row |= counts
    except (ngspice.SimulationError, ValueError) as error:
        row["failure"] = " ".join(str(error).split())
    try:
        row["cpu_s"] = round(ngspice.cost(work, lane.DECK.stem)["cpu_s"], 1)
    except (OSError, ngspice.SimulationError):
        pass
    return row


def model_decks(folder, header, netlist, jobs):
    """The block decks the model reads, a few at a time, with their figures merged in the lane bench's order."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(bench.run_decks, folder, header, netlist, [name]) for name in bench.MODEL_DECKS]
        found = {}
        for run in runs:
            found.update(run.result())
    return found


def scan(folder, header, netlist, delays, references, half, stop_ns=STOP_NS, jobs=None):
    """The corner's trained codes as the lane bench finds them, then one short lane run a point of the grid."""
    folder = Path(folder)
    jobs = jobs or machine.runs_at_once()
    figures = model_decks(folder, header, netlist, jobs)
    parameters = bench.model_parameters(folder, header, netlist, figures)
    _, codes = bench.train(folder, parameters)
    (folder / "parameters.pickle").write_bytes(pickle.dumps(parameters))
    (folder / "trained.json").write_text(json.dumps(codes))
    netlist = netlist or bench.own_netlist(lane.DECK, folder / "points")
    points = grid(codes, delays, references, half)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda chosen: run_point(folder / "points", header, netlist, chosen,
                                                      parameters.aperture_ps, stop_ns), points))
    return codes, rows


def run_facts(corner):
    """The commit and the date of a run, with any tracked file that differs from the commit."""
    def output(*command):
        done = subprocess.run(command, cwd=ngspice.ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not done.stdout.strip():
            raise ScanError(f"{' '.join(command)} gave no answer: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = output("git", "rev-parse", "--short=12", "HEAD")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ngspice.ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed if line.strip())
    if changed:
        commit += f" with local changes to {' '.join(changed)}"
    return {"corner": corner, "commit": commit, "date": output("date", "-u")}


def write_results(path, facts, rows):
    missing = [name for name in FACTS if name not in facts]
    if missing:
        raise ScanError(f"the scan's facts lack {', '.join(missing)}")
    lines = [f"# written by make scan CORNER={facts['corner']} (python3 -m apulse.scan), one short transistor lane "
             f"run a point; every run is kept, failures too"]
    lines += [f"# {name} = {facts[name]}" for name in FACTS]
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: row.get(name, "") for name in COLUMNS})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n" + text.getvalue())


def read_results(path):
    """The facts and rows of a scan results file; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no scan results at {path}")
    lines = path.read_text().split("\n")
    facts, body = {}, []
    for line in lines[1:]:
        if line.startswith("#"):
            name, equals, value = line[1:].partition("=")
            if not equals:
                raise ScanError(f"{path} holds a garbled fact: {line}")
            facts[name.strip()] = value.strip()
        elif line.strip():
            body.append(line)
    if not lines[0].startswith("# written by make scan"):
        raise ScanError(f"{path} does not say that make scan wrote it")
    missing = [name for name in FACTS if name not in facts]
    if missing:
        raise ScanError(f"{path} lacks the facts {', '.join(missing)}")
    try:
        for name in WHOLE_FACTS:
            facts[name] = int(facts[name])
        facts["stop_ns"] = float(facts["stop_ns"])
    except ValueError:
        raise ScanError(f"{path} holds a fact that is not a number") from None
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ScanError(f"{path} has columns {reader.fieldnames}, not {', '.join(COLUMNS)}")
    rows = [read_row(path, row) for row in reader]
    if not rows:
        raise ScanError(f"{path} holds no scan point")
    return facts, rows


def read_row(path, row):
    found = {"failure": row["failure"]}
    try:
        for name in COLUMNS[:3]:
            found[name] = int(row[name])
        for name in COUNTS:
            found[name] = int(row[name]) if row[name] else None
        found["cpu_s"] = float(row["cpu_s"]) if row["cpu_s"] else None
    except (TypeError, ValueError):
        raise ScanError(f"{path} holds a garbled row: {row}") from None
    counted = [found[name] for name in COUNTS]
    if found["failure"]:
        return found
    if None in counted or found["errors"] != found["errors_even"] + found["errors_odd"] or min(counted) < 0 \
            or found["bits"] == 0 or found["errors"] > found["bits"]:
        raise ScanError(f"{path} holds a row without consistent counts or a failure: {row}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.scan")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--output", help="results file, doc/scan/CORNER.csv when not given")
    parser.add_argument("--delays", default="0:63:21", help="delay codes, first:last:step")
    parser.add_argument("--references", default="1:31:15", help="reference codes of the scanned half, first:last:step")
    parser.add_argument("--half", default="even", choices=HALVES)
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--jobs", type=int, help="runs at once, the machine's cores and memory when not given")
    args = parser.parse_args(argv)
    output = Path(args.output or ngspice.ROOT / "doc" / "scan" / f"{args.corner}.csv")
    try:
        delays, references = steps(args.delays, "delay"), steps(args.references, "reference")
        lane.stop_parameter(args.stop_ns)
        facts = run_facts(args.corner)
        folder, header, netlist = bench.inputs(argparse.Namespace(dir=args.dir or f"build/scan/{args.corner}",
                                                                  corner=args.corner))
        codes, rows = scan(folder, header, netlist, delays, references, args.half, args.stop_ns, args.jobs)
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"scan failed: {error}", file=sys.stderr)
        return 1
    facts |= {name: codes[name] for name in WHOLE_FACTS} | {"half": args.half, "stop_ns": f"{args.stop_ns:g}"}
    write_results(output, facts, rows)
    failed = [row for row in rows if row.get("failure")]
    for row in rows:
        counted = f"{row['errors']} errors in {row['bits']} bits" if "errors" in row else f"failed: {row['failure']}"
        print(f"delay {row['delay']} reference_even {row['reference_even']} reference_odd {row['reference_odd']}: "
              f"{counted}, {row.get('cpu_s', math.nan)} CPU s")
    print(f"points = {len(rows)}")
    print(f"failed_points = {len(failed)}")
    print(f"cpu_s = {sum(row.get('cpu_s', 0) for row in rows):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
