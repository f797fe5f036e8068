import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from . import machine

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "apulse.limits.toml"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUMBER.pattern + r")(?:\s|,|$)")
FAULT = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|unknown subckt|"
                   r"measure .* failed|failed!", re.I)
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def corners():
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SimulationError(f"{path} has no section {name}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Model cards and parameters of one corner, for runs made outside signoff while designing."""
    if isinstance(corner, str):
        known = corners()
        if corner not in known:
            raise SimulationError(f"no corner {corner}; known: {', '.join(known)}")
        corner = known[corner]
    lines = list(_section(kit_library(), corner["process"]))
    if corner.get("res", "typ") != "typ":
        text = "\n".join(lines).replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        lines = text.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}").split("\n")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def drawn_cells(configuration=ROOT / "signoff" / "apulse.toml"):
    """Cells that the configuration gives a layout, whose simulations must read their extraction."""
    with open(configuration, "rb") as stream:
        table = tomllib.load(stream)
    return {cell["name"] for cell in table.get("cell", []) if cell.get("layout")}


def drawn_or_schematic(schematic, extracted=None, layout=None, merged=None, drawn=True):
    """A drawn cell's netlist as `make extract` wrote it from the present layout, with its parallel devices merged,
    or the schematic of a cell not drawn. A drawn cell whose extraction is missing or older than its layout or
    schematic fails, and so does a merged copy missing or older than its extraction."""
    if not drawn:
        return schematic
    extracted = Path(extracted or ROOT / "build" / "extracted" / schematic.name)
    merged = Path(merged or extracted.with_name(f"{extracted.stem}_merged{extracted.suffix}"))
    layout = Path(layout or ROOT / "build" / "gds" / f"{schematic.stem}.gds")
    if (not layout.exists() or not extracted.exists()
            or extracted.stat().st_mtime < max(layout.stat().st_mtime, schematic.stat().st_mtime)):
        raise SimulationError(f"{extracted} is missing or older than the layout or schematic of {schematic.stem}; run make extract")
    if not merged.exists() or merged.stat().st_mtime < extracted.stat().st_mtime:
        raise SimulationError(f"{merged} is missing or older than {extracted}; run make extract")
    return merged


def cell_netlist(deck=None):
    """The project's cells, drawn ones as extracted; with a deck, only those that it or the files it includes
    instantiate."""
    drawn = drawn_cells()
    files = {path.stem: drawn_or_schematic(path, drawn=path.stem in drawn) for path in sorted((ROOT / "cells").glob("*.spice"))}
    if deck is None:
        return "\n".join(path.read_text() for path in files.values())
    wanted, seen, todo = set(), set(), [Path(deck)]
    while todo:
        path = todo.pop()
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = expand(path.read_text())
        words = netlist_words(text)
        wanted |= {name for name in files if name in words}
        todo += [Path(name) for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text)]
        todo += [files[name] for name in files if name in words]
    return "\n".join(files[name].read_text() for name in sorted(wanted))


def netlist_words(text):
    """Words of a netlist's lines other than its includes, so that a folder in an included path names no cell."""
    kept = [line for line in text.lower().splitlines() if not re.match(r"\s*\.(include|lib)\b", line)]
    return set(re.findall(r"\w+", "\n".join(kept)))


def environment(folder):
    """signoff's own start-up file is kept where it set one; elsewhere one thread and the kit's behaviour are set here."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def expand(text):
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def compose(deck, header_path, netlist_path):
    lines = expand(Path(deck).read_text()).split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header_path}"', f'.include "{netlist_path}"', *body, ".end", ""])


def figures(text):
    """Every 'name = number' line of a log, by lower-case name; the last value wins."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def faults(text):
    return [line.strip() for line in text.split("\n") if FAULT.search(line)]


def run(deck, folder, header_path, netlist_path):
    """Run one deck in its own folder and return its figures. Any ngspice error raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    composed = folder / f"{name}.sp"
    composed.write_text(compose(deck, header_path, netlist_path))
    log = folder / f"{name}.log"
    return checked(name, log, simulate(composed, log, environment(folder)))


def simulate(composed, log, env):
    """ngspice on one composed deck, with its CPU and wall time in <deck>.cost beside the log."""
    with machine.slot("run", machine.runs_at_once()):
        start = time.monotonic()
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", composed.name], cwd=composed.parent, env=env,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    composed.with_suffix(".cost").write_text(f"cpu_s = {cpu:.2f}\nwall_s = {time.monotonic() - start:.2f}\n"
                                             f"memory_mb = {usage.ru_maxrss / 1024:.0f}\n")
    return process.returncode


def checked(name, log, code):
    text = log.read_text(errors="replace")
    if code != 0 or faults(text):
        first = (faults(text) or [f"exit code {code}"])[0]
        raise SimulationError(f"{name}: {first}; see {log}")
    return figures(text)


def cost(folder, name):
    """CPU and wall seconds of one run from its cost file."""
    path = Path(folder) / f"{name}.cost"
    found = figures(path.read_text()) if path.is_file() else {}
    if not {"cpu_s", "wall_s"} <= set(found):
        raise SimulationError(f"{path} holds no CPU and wall time")
    return found


def write_rate(folder, ui_ps):
    """rate.spice in a run folder: the unit interval that decks whose clocks follow the data rate include."""
    try:
        value = float(ui_ps)
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rate.spice").write_text(f".param ui={value:g}p\n")


def local_inputs(folder, corner, deck=None):
    """Header and cell netlist for a run outside signoff."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cell_netlist(deck))
    return folder / "header.spice", folder / "cells.spice"
