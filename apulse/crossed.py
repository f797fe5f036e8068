import argparse
import io
import json
import math
import re
import resource
import subprocess
import sys
import tarfile
import tomllib
from pathlib import Path

from . import bench, ngspice

CONFIGURATIONS = (ngspice.ROOT / "signoff" / "apulse.limits.toml", ngspice.ROOT / "signoff" / "apulse.toml",
                  ngspice.ROOT / "signoff" / "ring.limits.toml")
# the ring bench's figures under the names that the ring deck prints them in the block decks' runs
RING_FIGURES = {"drift_min_ps": "ring_drift_min_ps"}
LOW, NOMINAL, HIGH = 1.71, 1.8, 1.89
LOW_LINE, NOMINAL_LINE, HIGH_LINE = 0.4275, 0.45, 0.4725

# slow and fast devices against the supply and the passives, each within the specification's ranges
CROSSINGS = {
    "ss_cold_high_supply": {"process": "ss", "temp": -40, "vdd": HIGH, "res": "high", "cap": "high",
                            "params": {"vddq": HIGH_LINE}},
    "ff_hot_low_supply": {"process": "ff", "temp": 125, "vdd": LOW, "res": "low", "cap": "low",
                          "params": {"vddq": LOW_LINE}},
    "ff_hot_passives_high": {"process": "ff", "temp": 125, "vdd": HIGH, "res": "high", "cap": "high",
                             "params": {"vddq": HIGH_LINE}},
    "ss_cold_passives_low": {"process": "ss", "temp": -40, "vdd": LOW, "res": "low", "cap": "low",
                             "params": {"vddq": LOW_LINE}},
}

# one deck for each block, cheapest first
DECKS = ["rx_term", "pad_esd", "channel", "tx_driver", "rx_ladder", "rx_slicer", "delay_line", "ring",
         "phase_sel", "ring_lag", "rx_demux", "clk_rx", "tx_ser8"]
LINE_DECKS = ["tx_driver", "rx_ladder", "rx_demux", "clk_rx", "tx_ser8"]
SPLIT_BASES = ("ss_cold", "ss_hot", "ff_hot", "tt")
# The ring deck runs at 5 % below and above the corner's vdd, so from the nominal supply it spans the range exactly.
MIDDLE_BASES = ("ss_cold", "ss_hot", "ff_hot")
MIDDLE_DECKS = ["ring"]

# figures held by rows, and the deck that prints each
ROW_FIGURES = {
    "channel": ["channel_loss_db", "channel_fext_db"],
    "pad_esd": ["pad_ff"],
    "delay_line": ["dly_step_min_ps", "dly_step_max_ps", "dly_span_ps"],
    "ring_lag": ["ring_lag_ok"],
    "ring": ["ring_drift_min_ps"],
    "phase_sel": ["psel_extra_edges", "psel_min_high_ps", "psel_min_low_ps"],
    "tx_driver": ["drv_ratio_high", "drv_ratio_low"],
    "clk_rx": ["clk_rx_duty_ps"],
    "tx_ser8": ["tx_ser8_errors"],
    "rx_demux": ["demux_errors"],
}

# figures without a row that the tables show beside those with one
SHOWN = {
    "rx_term": ["term_ohm"],
    "tx_driver": ["drv_high_ohm", "drv_low_ohm", "drv_swing_mv"],
    "rx_ladder": ["ladder_lsb_min_mv", "ladder_lsb_max_mv", "ladder_mid_mv", "ladder_reach_low_mv", "ladder_reach_high_mv"],
    "rx_slicer": ["slicer_ok_2mv", "slicer_tcq_2mv_ps"],
    "ring_lag": ["ring_band", "ring_step_ps"],
    "rx_demux": ["demux_bits"],
    "clk_rx": ["clk_rx_delay_ps", "clk_rx_skew_ps"],
    "tx_ser8": ["tx_ser8_bits", "tx_ser8_eye_mv"],
}


class CrossedError(RuntimeError):
    pass


def split_cases(locked):
    """The vddq-dependent decks at each named corner's process, temperature and passives, with vddq at one end
    of its range and vdd at the other."""
    cases = {}
    for base in SPLIT_BASES:
        if base not in locked:
            raise CrossedError(f"no locked corner {base}")
        corner = {key: value for key, value in locked[base].items() if key != "name"}
        for tag, vdd, line in (("line_low", HIGH, LOW_LINE), ("line_high", LOW, HIGH_LINE)):
            cases[f"{base}_{tag}"] = {**corner, "vdd": vdd, "params": {**corner.get("params", {}), "vddq": line}}
    return cases


def middle_cases(locked):
    """Each named corner's process, temperature and passives at the nominal supplies."""
    cases = {}
    for base in MIDDLE_BASES:
        if base not in locked:
            raise CrossedError(f"no locked corner {base}")
        corner = {key: value for key, value in locked[base].items() if key != "name"}
        cases[f"{base}_middle_supply"] = {**corner, "vdd": NOMINAL,
                                          "params": {**corner.get("params", {}), "vddq": NOMINAL_LINE}}
    return cases


def all_cases():
    locked = ngspice.corners()
    cases = {name: (corner, DECKS) for name, corner in CROSSINGS.items()}
    cases.update({name: (corner, LINE_DECKS) for name, corner in split_cases(locked).items()})
    cases.update({name: (corner, MIDDLE_DECKS) for name, corner in middle_cases(locked).items()})
    return cases


def rows(paths=CONFIGURATIONS):
    """Binding rows on block figures, by figure name, from the configuration files; the corner lists are left out."""
    found = {}
    for path in paths:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        for row in table.get("spec", []):
            bench_name, _, figure = row["figure"].partition(".")
            if bench_name == "ring" and figure in RING_FIGURES:
                figure = RING_FIGURES[figure]
            elif bench_name != "blocks" or row.get("stretch"):
                continue
            if "min" not in row and "max" not in row:
                raise CrossedError(f"row {row['name']} in {path} has neither min nor max")
            found.setdefault(figure, []).append({"name": row["name"], "min": row.get("min"), "max": row.get("max")})
    return found


def judge(deck, values, table):
    """(row, figure, value, verdict) for every row on a figure that the deck prints. A figure the deck
    should print and did not, or one that no row holds, is an error."""
    verdicts = []
    for figure in ROW_FIGURES.get(deck, []):
        if figure not in table:
            raise CrossedError(f"no row holds {figure}")
        value = values.get(figure)
        for row in table[figure]:
            if value is None or not math.isfinite(value):
                verdicts.append((row["name"], figure, value, "missing"))
                continue
            low = row["min"] if row["min"] is not None else -math.inf
            high = row["max"] if row["max"] is not None else math.inf
            verdicts.append((row["name"], figure, value, "held" if low <= value <= high else "missed"))
    return verdicts


def deck_files(deck):
    """The deck, the project files it includes and the cells it instantiates, relative to the root."""
    cells = {path.stem: path for path in (ngspice.ROOT / "cells").glob("*.spice")}
    found, todo = set(), [ngspice.ROOT / "benches" / f"{deck}.sp"]
    while todo:
        path = todo.pop()
        if path in found or not path.is_file() or ngspice.ROOT not in path.parents:
            continue
        found.add(path)
        text = ngspice.expand(path.read_text())
        todo += [Path(name) for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text)]
        words = ngspice.netlist_words(text)
        todo += [path for name, path in cells.items() if name in words]
    return sorted(str(path.relative_to(ngspice.ROOT)) for path in found)


def git(*words, repository=None):
    done = subprocess.run(["git", "-C", str(repository or ngspice.ROOT), *words], capture_output=True)
    if done.returncode != 0:
        raise CrossedError(f"git {' '.join(words)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def source_state(files, exported=None, repository=None):
    """HEAD, the last commit that touched the files, the files that differ from HEAD, and their contents' hashes.
    A tree exported from a commit is that commit exactly, so only the last commit is looked up."""
    if exported:
        last = git("log", "-1", "--format=%h", exported, "--", *files, repository=repository).decode().strip()
        return {"head": exported, "last": last, "changed": []}, {}
    head = git("rev-parse", "--short", "HEAD").decode().strip()
    last = git("log", "-1", "--format=%h", "--", *files).decode().strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *files).decode().splitlines())
    hashes = git("hash-object", *files).decode().split()
    return {"head": head, "last": last, "changed": changed}, dict(zip(files, hashes, strict=True))


def export(revision, folder):
    """The committed tree of revision, unpacked once under folder/source; edits in the working tree stay out."""
    commit = git("rev-parse", "--short", revision).decode().strip()
    tree = Path(folder).resolve() / "source" / commit
    if not (tree / "apulse" / "crossed.py").is_file():
        tree.mkdir(parents=True, exist_ok=True)
        with tarfile.open(fileobj=io.BytesIO(git("archive", "--format=tar", commit))) as archive:
            archive.extractall(tree, filter="data")
    return commit, tree


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(name, corner, decks, folder, table, exported=None, repository=None):
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    records = []
    for deck in decks:
        files = deck_files(deck)
        state, before = source_state(files, exported, repository)
        start = cpu_seconds()
        record = {"case": name, "deck": deck, "folder": str(folder / deck), **state, "corner": corner}
        try:
            record["figures"] = bench.run_decks(folder, header, None, [deck], latency=False)
            record["rows"] = judge(deck, record["figures"], table)
        except (ngspice.SimulationError, ValueError) as error:
            record["error"] = str(error)
        moved = [path for path, digest in source_state(files, exported, repository)[1].items() if before[path] != digest]
        if moved:
            record["error"] = f"{', '.join(moved)} changed during the run"
        record["cpu_s"] = round(cpu_seconds() - start, 1)
        records.append(record)
        verdict = record.get("error") or ", ".join(f"{row} {verdict}" for row, _, _, verdict in record["rows"]) or "ran"
        edited = f", edited {' '.join(state['changed'])}" if state["changed"] else ""
        print(f"{name} {deck} ({state['last']}{edited}, {record['cpu_s']} s): {verdict}", flush=True)
    return records


def merge(path, records):
    """Results kept by case and deck, so that a partial rerun replaces only what it ran."""
    path = Path(path)
    kept = json.loads(path.read_text()) if path.exists() else []
    fresh = {(record["case"], record["deck"]) for record in records}
    kept = [record for record in kept if (record["case"], record["deck"]) not in fresh] + records
    path.write_text(json.dumps(kept, indent=1) + "\n")
    return kept


def failures(records):
    return [record for record in records
            if "error" in record or any(verdict != "held" for *_, verdict in record["rows"])]


def limit_text(held):
    words = []
    for row in held:
        low, high = row["min"], row["max"]
        if low is not None and low == high:
            words.append(f"{low:g}")
        elif low is not None and high is not None:
            words.append(f"{low:g} to {high:g}")
        else:
            words.append(f"at least {low:g}" if low is not None else f"at most {high:g}")
    return ", ".join(words) or "no row"


def markdown(records, cases, table):
    """Figures by deck and case from the run records, with the limits of the rows that hold them."""
    runs = {(record["case"], record["deck"]): record for record in records}
    decks = [deck for deck in DECKS if any((case, deck) in runs for case in cases)]
    lines = ["| Deck | Figure | Row limit | " + " | ".join(cases) + " |", "|---" * (3 + len(cases)) + "|"]
    for deck in decks:
        for figure in ROW_FIGURES.get(deck, []) + SHOWN.get(deck, []):
            cells = []
            for case in cases:
                run = runs.get((case, deck))
                if run is None:
                    cells.append("not run")
                elif "error" in run:
                    cells.append("failed")
                elif figure not in run["figures"]:
                    cells.append("not printed")
                else:
                    missed = any(name == figure and verdict != "held" for _, name, _, verdict in run["rows"])
                    cells.append(f"{run['figures'][figure]:.4g}" + (" missed" if missed else ""))
            lines.append(f"| {deck} | {figure} | {limit_text(table.get(figure, []))} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.crossed")
    parser.add_argument("--dir", default=str(ngspice.ROOT / "build" / "crossed"))
    parser.add_argument("--case", action="append", help="a case to run; every case when none is named")
    parser.add_argument("--deck", action="append", help="a deck to run; every deck of the case when none is named")
    parser.add_argument("--commit", help="run the decks of this commit, exported, rather than the working tree")
    parser.add_argument("--table", action="store_true", help="print the recorded figures as tables and run nothing")
    parser.add_argument("--exported", help=argparse.SUPPRESS)
    parser.add_argument("--repository", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    cases = all_cases()
    unknown = [name for name in args.case or [] if name not in cases] + [name for name in args.deck or [] if name not in DECKS]
    if unknown:
        print(f"crossed: unknown case or deck {', '.join(unknown)}", file=sys.stderr)
        return 2
    folder = Path(args.dir).resolve()
    if args.table:
        if not (folder / "results.json").is_file():
            print(f"crossed: no results in {folder}", file=sys.stderr)
            return 1
        records = json.loads((folder / "results.json").read_text())
        for group in (CROSSINGS, split_cases(ngspice.corners()), middle_cases(ngspice.corners())):
            print(markdown(records, [name for name in group if not args.case or name in args.case], rows()) + "\n")
        return 0
    if args.commit:
        commit, tree = export(args.commit, folder)
        # the exported tree has no build folder, so the ring that its decks simulate is drawn and extracted there
        extracted = subprocess.run(["make", "extract"], cwd=tree, capture_output=True, text=True)
        (folder / "extract.log").write_text(extracted.stdout + extracted.stderr)
        if extracted.returncode != 0:
            print(f"crossed: make extract failed in {tree}; see {folder / 'extract.log'}", file=sys.stderr)
            return 1
        forwarded = [word for name in args.case or [] for word in ("--case", name)]
        forwarded += [word for name in args.deck or [] for word in ("--deck", name)]
        command = [sys.executable, "-m", "apulse.crossed", "--dir", str(folder), "--exported", commit,
                   "--repository", str(ngspice.ROOT), *forwarded]
        return subprocess.run(command, cwd=tree).returncode
    table = rows()
    records = []
    for name in args.case or cases:
        corner, decks = cases[name]
        chosen = [deck for deck in decks if not args.deck or deck in args.deck]
        records += run_case(name, corner, chosen, folder, table, args.exported, args.repository)
        kept = merge(folder / "results.json", records)
    missed = failures(records)
    print(f"crossed: {len(records)} runs, {len(missed)} failed or missed a row; all results in {folder}/results.json "
          f"({len(kept)} runs)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
