import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import accounting

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
# each block's name in the flow and in its figures
BLOCKS = {"receive_slice": "slice", "link_control": "control"}
SLACK = re.compile(r"worst slack (max|min) (\S+)")
AREA = re.compile(r"logic area (\S+) um2 in a core of (\S+) um2")


class FlowError(Exception):
    pass


def flow_command(folder, target, block):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set, so the stock flow cannot be found")
    if block not in BLOCKS:
        raise FlowError(f"no block named {block}")
    return ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"APULSE_BLOCK={block}",
            target]


def environment(cores):
    # abc hangs where TERM is unset and TMPDIR is long
    return os.environ | {"APULSE_ROOT": str(ROOT), "NUM_CORES": str(cores), "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "xterm")}


def flow_variable(folder, name, cores, block):
    """A variable as the stock flow sees it with the project's configuration of block."""
    done = subprocess.run(flow_command(folder, f"print-{name}", block), cwd=folder, env=environment(cores),
                          capture_output=True, text=True, check=False)
    found = [line.split(":", 1)[1].strip() for line in done.stdout.splitlines() if line.startswith(f"{name}:")]
    if done.returncode != 0 or len(found) != 1 or not found[0]:
        raise FlowError(f"the flow does not give {name}: {done.stderr.strip()[-300:]}")
    return found[0]


def drc_violations(path):
    """Violations the detailed router left, one 'violation type' entry each."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the routing DRC report {path} is missing")
    return sum(1 for line in path.read_text(errors="replace").splitlines() if line.strip().startswith("violation type:"))


def corner_figures(path, corner):
    """Worst setup and hold slack in ns, antenna nets, logic cells and area from one corner's report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the {corner} corner's report {path} is missing")
    text = path.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"{path} is not the report of the {corner} corner")
    found = {}
    for line in lines[1:]:
        slack = SLACK.fullmatch(line)
        area = AREA.fullmatch(line)
        if slack:
            key = "setup_ns" if slack[1] == "max" else "hold_ns"
            found.setdefault(key, []).append(number(slack[2], line))
        elif area:
            found.setdefault("area_um2", []).append(number(area[1], line))
            found.setdefault("core_um2", []).append(number(area[2], line))
        elif line.startswith("antenna nets "):
            found.setdefault("antenna_nets", []).append(number(line.removeprefix("antenna nets "), line))
        elif line.startswith("logic cells "):
            found.setdefault("cells", []).append(number(line.removeprefix("logic cells "), line))
        else:
            raise FlowError(f"{path} holds a line that cannot be read: {line}")
    names = ("setup_ns", "hold_ns", "antenna_nets", "cells", "area_um2", "core_um2")
    for name in names:
        if len(found.get(name, [])) != 1:
            raise FlowError(f"{path} gives {len(found.get(name, []))} values of {name}, where one is needed")
    return {name: found[name][0] for name in names}


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"no number in: {line}")
    return value


def run_block(folder, block, cores):
    """One block through the stock flow in folder, then each corner's report."""
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(flow_command(folder, "finish", block), cwd=folder, env=environment(cores), stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise FlowError(f"the stock flow stopped with status {done.returncode} on {block}; see {folder / 'flow.log'}")
    minutes = (time.monotonic() - start) / 60
    results = Path(flow_variable(folder, "RESULTS_DIR", cores, block))
    reports = Path(flow_variable(folder, "REPORTS_DIR", cores, block))
    figures = {}
    for corner in CORNERS:
        libraries = flow_variable(folder, f"{corner.upper()}_LIB_FILES", cores, block)
        report = folder / f"{corner}.rpt"
        report.unlink(missing_ok=True)
        extra = {"APULSE_RESULTS": str(results), "APULSE_REPORT": str(report), "APULSE_CORNER": corner,
                 "APULSE_LIBRARIES": libraries, "APULSE_SDC": str(ROOT / "flow" / f"{block}.sdc")}
        with open(folder / f"{corner}.log", "w") as log:
            done = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT_SCRIPT)], cwd=folder,
                                  env=environment(cores) | extra, stdout=log, stderr=subprocess.STDOUT, check=False)
        if done.returncode != 0:
            raise FlowError(f"the {corner} corner's timing run of {block} stopped with status {done.returncode}")
        figures[corner] = corner_figures(report, corner)
    return summary(drc_violations(reports / "5_route_drc.rpt"), figures, minutes)


def run(folder, cores):
    """Both blocks at once, each on half the cores in its own folder."""
    each = max(1, cores // 2)
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        runs = {block: pool.submit(run_block, folder / block, block, each) for block in BLOCKS}
        found = {block: work.result() for block, work in runs.items()}
    return combined(found)


def summary(drc, figures, minutes):
    if figures["slow"]["antenna_nets"] != figures["fast"]["antenna_nets"]:
        raise FlowError("the two corners' runs count different antenna nets on one layout")
    return {"violations": drc + figures["slow"]["antenna_nets"], "drc": drc, "antenna_nets": figures["slow"]["antenna_nets"],
            "setup_slow_ns": figures["slow"]["setup_ns"], "hold_slow_ns": figures["slow"]["hold_ns"],
            "setup_fast_ns": figures["fast"]["setup_ns"], "hold_fast_ns": figures["fast"]["hold_ns"],
            "cells": figures["slow"]["cells"], "area_um2": figures["slow"]["area_um2"],
            "core_um2": figures["slow"]["core_um2"], "minutes": minutes}


def combined(blocks):
    """The worse of the blocks' figures (violations summed), then each block's under its own name."""
    if sorted(blocks) != sorted(BLOCKS):
        raise FlowError(f"figures of {', '.join(sorted(blocks))} where {', '.join(sorted(BLOCKS))} are needed")
    found = list(blocks.values())
    values = {name: sum(block[name] for block in found) for name in ("violations", "drc", "antenna_nets")}
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        values[name] = min(block[name] for block in found)
    for name in ("cells", "area_um2", "core_um2", "minutes"):
        values[name] = max(block[name] for block in found)
    for block in BLOCKS:
        values |= {f"{BLOCKS[block]}_{name}": value for name, value in blocks[block].items()}
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.flow")
    parser.add_argument("--dir")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    if args.dir:
        folder = Path(args.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    try:
        values = run(folder.resolve(), args.cores)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    finally:
        accounting.write_own(os.environ.get("SIGNOFF_DIR") or folder)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
