import argparse
import json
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
CLOCK = re.compile(r"word clock period (\S+) mean arrival (\S+)")
OUTPUT = re.compile(r"output (\S+) latest (\S+) earliest (\S+)")
INPUT = re.compile(r"input (\S+) setup (\S+) hold (\S+)")
BUDGETS = ROOT / "flow" / "port_delays.tcl"
MALLOC = ("glibc.malloc.tcache_count=65535:glibc.malloc.tcache_max=65536:glibc.malloc.trim_threshold=268435456:"
          "glibc.malloc.mmap_threshold=268435456")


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
    # Pin access and the detailed router spend 40 % of their time in malloc and free. A per-thread cache of
    # freed blocks as large as glibc allows took a third off pin access with the same access points.
    return os.environ | {"APULSE_ROOT": str(ROOT), "NUM_CORES": str(cores), "TMPDIR": "/tmp",
                         "TERM": os.environ.get("TERM", "xterm"), "GLIBC_TUNABLES": MALLOC}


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
    """Worst setup and hold slack in ns, antenna nets, logic cells, area and the word clock's period from one
    corner's report, with each word-clock output's latest and earliest arrival and each input's setup and hold
    need, in ns from the mean register clock arrival (None where no path reaches the port)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the {corner} corner's report {path} is missing")
    text = path.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"{path} is not the report of the {corner} corner")
    found = {}
    ports = {"outputs": {}, "inputs": {}}
    for line in lines[1:]:
        slack = SLACK.fullmatch(line)
        area = AREA.fullmatch(line)
        clock = CLOCK.fullmatch(line)
        port = OUTPUT.fullmatch(line) or INPUT.fullmatch(line)
        if port:
            side = "outputs" if line.startswith("output ") else "inputs"
            if port[1] in ports[side]:
                raise FlowError(f"{path} gives the {side[:-1]} {port[1]} twice")
            ports[side][port[1]] = (optional(port[2], line), optional(port[3], line))
        elif clock:
            found.setdefault("period_ns", []).append(number(clock[1], line))
            found.setdefault("mean_arrival_ns", []).append(number(clock[2], line))
        elif slack:
            key = "setup_ns" if slack[1] == "max" else "hold_ns"
            found.setdefault(key, []).append(number(slack[2], line))
        elif area:
            found.setdefault("area_um2", []).append(number(area[1], line))
            found.setdefault("core_um2", []).append(number(area[2], line))
        elif line.startswith("antenna nets "):
            found.setdefault("antenna_nets", []).append(number(line.removeprefix("antenna nets "), line))
        elif line.startswith("ports "):
            found.setdefault("ports", []).append(number(line.removeprefix("ports "), line))
        elif line.startswith("logic cells "):
            found.setdefault("cells", []).append(number(line.removeprefix("logic cells "), line))
        else:
            raise FlowError(f"{path} holds a line that cannot be read: {line}")
    names = ("setup_ns", "hold_ns", "antenna_nets", "cells", "area_um2", "core_um2", "ports", "period_ns",
             "mean_arrival_ns")
    for name in names:
        if len(found.get(name, [])) != 1:
            raise FlowError(f"{path} gives {len(found.get(name, []))} values of {name}, where one is needed")
    if found["period_ns"][0] <= 0:
        raise FlowError(f"{path} gives a word clock period of {found['period_ns'][0]} ns")
    return {name: found[name][0] for name in names} | ports


def optional(text, line):
    return None if text == "none" else number(text, line)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"no number in: {line}")
    return value


def timed(command, folder, env, log):
    """Exit status and CPU seconds of a command with all its threads and children."""
    process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_links(path):
    """Each net between two blocks in link_logic, the control block and a slice or two slices, as (sender, its
    port, receiver, its port), from yosys's JSON of the top with its hierarchy kept; ports of one bit have no
    index."""
    path = Path(path)
    try:
        top = json.loads(path.read_text())["modules"]["link_logic"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no connectivity of link_logic in {path}: {error}") from error
    ends = {}
    for instance, cell in top.get("cells", {}).items():
        block = cell["type"].split("$", 1)[0]
        if block not in BLOCKS:
            continue
        for port, bits in cell["connections"].items():
            direction = cell["port_directions"][port]
            for index, bit in enumerate(bits):
                if isinstance(bit, int):
                    name = port if len(bits) == 1 else f"{port}[{index}]"
                    ends.setdefault(bit, []).append((instance, block, name, direction))
    links = set()
    for net in ends.values():
        senders = [end for end in net if end[3] == "output"]
        for instance, block, name, direction in net:
            if direction == "input":
                links |= {(sender[1], sender[2], block, name) for sender in senders if sender[0] != instance}
    if not {link[0] for link in links} == set(BLOCKS):
        raise FlowError(f"{path} joins the blocks in neither or one direction only ({len(links)} links)")
    return sorted(links)


def connectivity(folder):
    """link_logic's links read from the RTL by yosys, kept in the run's folder for the budgets."""
    path = Path(folder) / "links.json"
    script = (f"read_slang --top link_logic --keep-hierarchy {' '.join(str(file) for file in sorted((ROOT / 'rtl').glob('*.sv')))}; "
              f"hierarchy -top link_logic; select link_logic; write_json -selected {path}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise FlowError(f"yosys could not read link_logic's connectivity: {done.stderr.strip()[-300:]}")
    return read_links(path)


def port_figure(figures, block, side, port, which):
    ports = figures[block][side]
    if port not in ports:
        raise FlowError(f"the {block} report gives no {side[:-1]} {port}, which link_logic connects")
    return ports[port][which]


def link_slacks(links, figures):
    """Worst setup and hold slack of the links at one corner, each with its link: the period less the sender's
    latest arrival and the receiver's setup need, and the sender's earliest arrival less the receiver's hold need.
    figures holds each block's corner figures by name. Links that no path crosses are left out."""
    periods = {figures[block]["period_ns"] for block in BLOCKS}
    if len(periods) != 1:
        raise FlowError(f"the blocks report word clock periods of {sorted(periods)} ns")
    period = periods.pop()
    setup, hold = [], []
    for link in links:
        sender, output, receiver, input_ = link
        latest, earliest = (port_figure(figures, sender, "outputs", output, which) for which in (0, 1))
        need_setup, need_hold = (port_figure(figures, receiver, "inputs", input_, which) for which in (0, 1))
        if latest is not None and need_setup is not None:
            setup.append((period - latest - need_setup, link))
        if earliest is not None and need_hold is not None:
            hold.append((earliest - need_hold, link))
    if not setup or not hold:
        raise FlowError(f"no path crosses any of the {len(links)} links between the blocks")
    return min(setup), min(hold)


def budgets(links, slow, fast):
    """Each block's port delays from the other block's figures: an input's latest at the slow corner and earliest
    at the fast one from its senders' arrivals, an output's from its receivers' setup need at the slow corner and
    their hold need at the fast one, as {block: {"input" or "output": {port: (max, min)}}}."""
    table = {block: {"input": {}, "output": {}} for block in BLOCKS}
    found = {}
    for sender, output, receiver, input_ in links:
        late = port_figure(slow, sender, "outputs", output, 0)
        early = port_figure(fast, sender, "outputs", output, 1)
        found.setdefault((receiver, "input", input_), []).append((late, early))
        setup = port_figure(slow, receiver, "inputs", input_, 0)
        hold = port_figure(fast, receiver, "inputs", input_, 1)
        found.setdefault((sender, "output", output), []).append((setup, None if hold is None else -hold))
    for (block, side, port), pairs in found.items():
        latest = [pair[0] for pair in pairs if pair[0] is not None]
        earliest = [pair[1] for pair in pairs if pair[1] is not None]
        if latest and earliest:
            table[block][side][port] = (max(latest), min(earliest))
    return table


def budget_text(table, command, run):
    lines = [f"# Generated by `{command}` from the reports of {run}. Edit nothing here: run it again.",
             "# Each entry is the port's delay outside its block, the latest then the earliest, in ns from the mean",
             "# register clock arrival. An input's comes from the other block's output arrivals, and an output's",
             "# from the other block's input needs, so that its required time is the period less that need.",
             "set ::port_delays {}"]
    for block in BLOCKS:
        for side in ("input", "output"):
            for port, (latest, earliest) in sorted(table[block][side].items()):
                lines.append(f"dict set ::port_delays {block} {side} {{{port}}} {{{latest:.4f} {earliest:.4f}}}")
    return "\n".join(lines) + "\n"


def write_budgets(folder, path=BUDGETS):
    """The port delay table from the reports of the run in folder, which names its commit in its file commit."""
    folder = Path(folder).resolve()
    try:
        commit = (folder / "commit").read_text().strip()
    except OSError as error:
        raise FlowError(f"{folder} names no commit: {error}") from error
    links = read_links(folder / "links.json")
    slow, fast = ({block: corner_figures(folder / block / f"{corner}.rpt", corner) for block in BLOCKS}
                  for corner in CORNERS)
    table = budgets(links, slow, fast)
    try:
        shown = folder.relative_to(ROOT)
    except ValueError:
        shown = folder
    Path(path).write_text(budget_text(table, f"python3 -m apulse.flow --budgets {shown}", f"the flow run of commit {commit} in {shown}"))
    return table


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=False)
    if done.returncode != 0:
        return "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=False).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if changed else "")


def run_block(folder, block, cores):
    """One block through the stock flow in folder, then each corner's report."""
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        status, cpu = timed(flow_command(folder, "finish", block), folder, environment(cores), log)
    if status != 0:
        raise FlowError(f"the stock flow stopped with status {status} on {block}; see {folder / 'flow.log'}")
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
            status, used = timed(["openroad", "-no_init", "-exit", str(REPORT_SCRIPT)], folder, environment(cores) | extra,
                                 log)
        cpu += used
        if status != 0:
            raise FlowError(f"the {corner} corner's timing run of {block} stopped with status {status}")
        figures[corner] = corner_figures(report, corner)
    return summary(drc_violations(reports / "5_route_drc.rpt"), figures, minutes, cpu), figures


def run(folder, cores):
    """Both blocks at once, each on half the cores in its own folder, and the links between them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text(commit() + "\n")
    links = connectivity(folder)
    each = max(1, cores // 2)
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        runs = {block: pool.submit(run_block, folder / block, block, each) for block in BLOCKS}
        found = {block: work.result() for block, work in runs.items()}
    links = link_figures(links, {block: found[block][1] for block in BLOCKS})
    worst = {name.removesuffix("_link") + "_ns": link for name, link in links.items() if name.endswith("_link")}
    return combined({block: found[block][0] for block in BLOCKS}, links), worst


def link_figures(links, figures):
    """The links' worst setup and hold slack at each corner, from {block: {corner: corner figures}}, with the
    worst links named under the same keys with _link."""
    values = {}
    for corner in CORNERS:
        (setup, setup_link), (hold, hold_link) = link_slacks(links, {block: figures[block][corner] for block in BLOCKS})
        values |= {f"setup_{corner}_ns": setup, f"hold_{corner}_ns": hold,
                   f"setup_{corner}_link": setup_link, f"hold_{corner}_link": hold_link}
    return values


def summary(drc, figures, minutes, cpu):
    if figures["slow"]["antenna_nets"] != figures["fast"]["antenna_nets"]:
        raise FlowError("the two corners' runs count different antenna nets on one layout")
    return {"violations": drc + figures["slow"]["antenna_nets"], "drc": drc, "antenna_nets": figures["slow"]["antenna_nets"],
            "setup_slow_ns": figures["slow"]["setup_ns"], "hold_slow_ns": figures["slow"]["hold_ns"],
            "setup_fast_ns": figures["fast"]["setup_ns"], "hold_fast_ns": figures["fast"]["hold_ns"],
            "cells": figures["slow"]["cells"], "area_um2": figures["slow"]["area_um2"],
            "core_um2": figures["slow"]["core_um2"], "ports": figures["slow"]["ports"], "minutes": minutes, "cpu_s": cpu}


def combined(blocks, links):
    """The worse of the blocks' and the links' slacks, violations and CPU summed, the larger of the other figures,
    then each block's and the links' slacks under their own names. links comes from link_figures."""
    if sorted(blocks) != sorted(BLOCKS):
        raise FlowError(f"figures of {', '.join(sorted(blocks))} where {', '.join(sorted(BLOCKS))} are needed")
    found = list(blocks.values())
    values = {name: sum(block[name] for block in found) for name in ("violations", "drc", "antenna_nets", "cpu_s")}
    slacks = ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns")
    for name in slacks:
        values[name] = min([block[name] for block in found] + [links[name]])
    for name in ("cells", "area_um2", "core_um2", "minutes"):
        values[name] = max(block[name] for block in found)
    for block in BLOCKS:
        values |= {f"{BLOCKS[block]}_{name}": value for name, value in blocks[block].items()}
    values |= {f"link_{name}": links[name] for name in slacks}
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.flow")
    parser.add_argument("--dir")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    parser.add_argument("--budgets", metavar="RUN", help="write flow/port_delays.tcl from the reports of the run in RUN")
    args = parser.parse_args(argv)
    if args.budgets:
        try:
            table = write_budgets(args.budgets)
        except FlowError as error:
            print(f"flow failed: {error}", file=sys.stderr)
            return 1
        for block in BLOCKS:
            print(f"{block}: {len(table[block]['input'])} inputs and {len(table[block]['output'])} outputs budgeted")
        return 0
    if args.dir:
        folder = Path(args.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    try:
        values, worst = run(folder.resolve(), args.cores)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    finally:
        accounting.write_own(os.environ.get("SIGNOFF_DIR") or folder)
    for name, (sender, output, receiver, input_) in worst.items():
        print(f"worst link in {name}: {sender} {output} to {receiver} {input_}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
