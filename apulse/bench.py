import argparse
import dataclasses
import itertools
import math
import os
import queue
import re
import sys
import threading
from concurrent.futures import Future
from pathlib import Path

from . import accounting, drift, machine, ngspice

DECKS = ngspice.ROOT / "benches"
MODEL_DECKS = ("ring_lag", "delay_line", "clk_rx", "rx_slicer", "rx_ladder", "pulse")
# decks whose forwarded clock or bit follows the unit interval of rate.spice
RATED = ("ring_lag", "clk_rx", "pulse")
UI_PS = 800.0
FAST_UI_PS = 625.0
# The ring deck's only held figure is the locked ring_drift row of the ring's own configuration at the same
# corners, so the blocks bench does not run it again.
OWN_RUNS = ("lane", "drift", "offset", "ring")
IREF_UA = 50
# the ladder's middle lies halfway between this code and the next
MIDDLE_CODE = 15
# supplies of the range, each held in a drift run of its own
SUPPLIES = ("low", "middle", "high")
# decks whose rings start with their stages' rails set, by the ring instances they hold
RAILS = {"ring_lag": ("xring", "xfree")}
# decks that take their supply from supply.spice, and the ends of the supply range at which the blocks bench also
# runs them, beside the corner's own vdd
SUPPLIED = ("ring_lag",)
SUPPLY_ENDS = (drift.SUPPLIES["low"], drift.SUPPLIES["high"])
# decks started first: the model's chain waits on them, and the rest are shorter
FIRST = ("ring_lag", "delay_line", "phase_sel", "pulse", "clk_rx")


def block_decks():
    return sorted(path.stem for path in DECKS.glob("*.sp") if path.stem not in OWN_RUNS)


def inputs(args):
    """signoff's header and netlist where it runs the bench, else ones made here for the named corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(args.dir or ngspice.ROOT / "build" / "work" / args.corner).resolve()
    header, _ = ngspice.local_inputs(folder, args.corner)
    return folder, header, None


def own_netlist(deck, folder):
    """Outside signoff each deck gets only the cells it uses, so one cell's edit can't break another's run."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(ngspice.cell_netlist(deck))
    return path


def post_processing():
    from . import blocks
    return blocks.POST


def jobs():
    """Runs of one bench at once, from APULSE_JOBS or else the bench's share of the machine's cores and memory.
    The machine's run slots hold every bench's runs together to what the machine holds."""
    setting = os.environ["APULSE_JOBS"] if "APULSE_JOBS" in os.environ else str(machine.bench_runs())
    if not setting.isdigit() or int(setting) < 1:
        raise ValueError(f"APULSE_JOBS must be a whole number of runs from 1, not {setting!r}")
    return int(setting)


def run_name(name, supply=None):
    """A run's folder: the deck's name at the corner's own vdd, and with the supply (1v89) elsewhere."""
    return name if supply is None else f"{name}_{supply:.2f}".replace(".", "v")


def write_supply(folder, supply=None):
    """supply.spice in a run folder: the corner's own vdd, or a supply in volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if supply is not None and not (isinstance(supply, (int, float)) and 1 < supply < 2.5):
        raise ValueError(f"a supply must be a number of volts between 1 and 2.5, not {supply!r}")
    (folder / "supply.spice").write_text(".param supply={vdd}\n" if supply is None else f".param supply={supply:g}\n")


def run_deck(folder, header, netlist, name, ui_ps=UI_PS, supply=None):
    """One block deck in its own run folder and its figures; a deck in SUPPLIED at a supply other than the
    corner's own gives none, and supply_figures reads its folder."""
    from . import drift, lane
    deck = DECKS / f"{name}.sp"
    run = Path(folder) / run_name(name, supply)
    cells = netlist or own_netlist(deck, run)
    ngspice.write_rate(run, ui_ps)
    if name in SUPPLIED:
        write_supply(run, supply)
    if name in RAILS:
        rails = drift.rail_starts(Path(cells).read_text(), RAILS[name])
        if supply is not None:
            # the rails start at shares of the deck's supply, not of the corner's vdd
            if "*vdd}" not in rails:
                raise ValueError("the rails' starting points no longer follow vdd, so they can't follow the supply")
            rails = rails.replace("*vdd}", "*supply}")
        (run / "rails.spice").write_text(rails)
    values = ngspice.run(deck, run, header, cells)
    if name in RAILS:
        lane.starts((run / f"{name}.log").read_text(errors="replace"))
    if supply is not None:
        return {}
    return post_process(folder, name, values, ui_ps)


def corner_vdd(header):
    """The corner's vdd from its header's parameter line."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise ValueError(f"{header} sets vdd {len(found)} times, not once")
    return float(found[0])


def supply_runs(folder, header):
    """Run folders of the band-step deck by supply: the corner's own, and each end of the supply range apart from it."""
    own = corner_vdd(header)
    runs = {own: Path(folder) / run_name("ring_lag")}
    runs |= {supply: Path(folder) / run_name("ring_lag", supply) for supply in SUPPLY_ENDS if abs(supply - own) > 1e-6}
    return runs


def post_process(folder, name, values, ui_ps=UI_PS):
    """A deck's figures from its printed values through its post-processing, with the unit interval for RATED decks."""
    posts = post_processing()
    if name not in posts:
        return values
    return posts[name](Path(folder) / name, values, **({"ui_ps": ui_ps} if name in RATED else {}))


def gather(pool, runs):
    """Results of the runs in their order. The first failure cancels the runs not yet started and raises once the
    running ones end."""
    try:
        return [run.result() for run in runs]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise


class Pool:
    """A few worker threads that take runs by rank, lowest first, so that a run the chain waits on can go ahead of
    the queue. After a run fails the rest are cancelled as they come up."""

    def __init__(self, workers):
        self.failed = False
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, rank, function, *args):
        future = Future()
        self.queue.put((rank, next(self.order), future, function, args))
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.queue.get()
            if function is None:
                return
            if self.failed:
                future.cancel()
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args))
            except BaseException as error:
                self.failed = True
                future.set_exception(error)

    def shutdown(self, wait=True, cancel_futures=False):
        if cancel_futures:
            while not self.queue.empty():
                future = self.queue.get_nowait()[2]
                if future is not None:
                    future.cancel()
        for _ in self.threads:
            self.queue.put((math.inf, next(self.order), None, None, None))
        if wait:
            for thread in self.threads:
                thread.join()


# latency runs that run_decks started as soon as ring_lag gave the band, by run folder
STARTED = {}


def run_decks(folder, header, netlist, names, ui_ps=UI_PS, latency=True, supplies=False):
    """Block decks and their figures, those in RATED with a forwarded clock of two unit intervals of ui_ps, a few
    at once. The longest go first, and where ring_lag is among them and latency is asked for, the clock path's
    latency run for the model goes ahead of the rest as soon as ring_lag ends. With supplies, ring_lag also runs
    at each end of the supply range and its flag is judged over them."""
    folder = Path(folder)
    pool = Pool(jobs())
    runs = {name: pool.submit(FIRST.index(name) if name in FIRST else len(FIRST), run_deck, folder, header, netlist,
                              name, ui_ps) for name in names}
    ends = {}
    if supplies and "ring_lag" in names:
        found = supply_runs(folder, header)
        ends = {supply: pool.submit(FIRST.index("ring_lag"), run_deck, folder, header, netlist, "ring_lag", ui_ps, supply)
                for supply in found if found[supply].name != "ring_lag"}

    def start_latency(done):
        if not done.cancelled() and done.exception() is None:
            STARTED[(folder / "latency").resolve()] = pool.submit(-1, run_latency, folder, header, netlist,
                                                                  done.result()["ring_band"], ui_ps)

    if latency and "ring_lag" in runs:
        runs["ring_lag"].add_done_callback(start_latency)
    values = gather(pool, [runs[name] for name in names] + list(ends.values()))
    pool.shutdown()
    found = {}
    for value in values:
        found.update(value)
    if ends:
        from .post_clocking import supply_figures
        found |= supply_figures(supply_runs(folder, header), ui_ps)
    return found


def clock_codes(band, pair, delay):
    return {"band": int(band), "pair": int(pair), "delay": int(delay), "iref_ua": IREF_UA}


def run_latency(folder, header, netlist, band, ui_ps=UI_PS):
    """The clock path's latency of each pair at code 0 at the corner's own supply, in folder/latency."""
    from . import drift
    deck = DECKS / "drift.sp"
    folder = Path(folder) / "latency"
    return drift.run(folder, header, netlist or own_netlist(deck, folder), clock_codes(band, 0, 0), ui_ps=ui_ps)


def run_supplies(folder, header, netlist, codes, ui_ps=UI_PS):
    """The clock path's latency at the trained codes at 1.71, 1.8 and 1.89 V, one held run a supply, all three at
    once as far as the machine's run slots allow; its figures, and each supply's move from the trained one."""
    from . import drift
    deck = DECKS / "drift.sp"
    pool = Pool(len(SUPPLIES))
    runs = [pool.submit(0, drift.run_held, Path(folder) / supply, header,
                        netlist or own_netlist(deck, Path(folder) / supply), codes, supply, ui_ps) for supply in SUPPLIES]
    values = gather(pool, runs)
    pool.shutdown()
    return supply_figures(dict(zip(SUPPLIES, values, strict=True)), drift.PERIOD * ui_ps / UI_PS)


def supply_figures(held, period):
    """The drift figures of the held runs by supply, and the moves from the trained supply, from runs that all
    saw the same corner."""
    from . import drift
    corners = {round(value["corner_vdd"], 6) for value in held.values()}
    if len(corners) != 1:
        raise ValueError(f"the held drift runs saw corners of {', '.join(f'{vdd:g}' for vdd in sorted(corners))} V")
    corner_vdd = corners.pop()
    latencies = {supply: value["path_latency_ps"] for supply, value in held.items()}
    return drift.held_figures(latencies, corner_vdd, period), list(drift.moves(latencies, corner_vdd, period).values())


def model_parameters(folder, header, netlist, figures, ui_ps=UI_PS, reference=None):
    """The corner's model from its block runs at a unit interval of ui_ps, with the clock path's latency of each
    pair at code 0, run here unless reference gives it."""
    from model.parameters import Parameters

    from . import post_pulse, post_timing
    if reference is None:
        started = STARTED.pop((Path(folder) / "latency").resolve(), None)
        reference = started.result() if started else run_latency(folder, header, netlist, figures["ring_band"], ui_ps)
    rise, _, _ = post_timing.read_curve((folder / "delay_line" / "delay_line.log").read_text(errors="replace"))
    measured = figures | reference
    pulses = post_pulse.read_pulses(folder / "pulse", post_pulse.unit_interval(ui_ps))
    parameters = Parameters.from_bench(measured, pulses, rise, source="transistor block runs")
    return parameters if ui_ps == parameters.ui_ps else dataclasses.replace(parameters, ui_ps=ui_ps)


def read_decks(folder, names=MODEL_DECKS, ui_ps=UI_PS):
    """Figures of block decks that a run folder holds, read again from their logs and files."""
    found = {}
    for name in names:
        log = Path(folder) / name / f"{name}.log"
        if not log.is_file():
            raise ValueError(f"the run folder {folder} holds no {name} run")
        found.update(post_process(folder, name, ngspice.figures(log.read_text(errors="replace")), ui_ps))
    return found


def run_parameters(folder, ui_ps=UI_PS):
    """The model of a finished blocks or lane run, read from its folder without simulating again."""
    from . import drift, measure
    folder = Path(folder)
    table = folder / "latency" / "drift.txt"
    if not table.is_file():
        raise ValueError(f"the run folder {folder} holds no latency run")
    reference = drift.figures(measure.read_table(table), period=drift.PERIOD * ui_ps / UI_PS)
    return model_parameters(folder, None, None, read_decks(folder, ui_ps=ui_ps), ui_ps, reference)


def train(folder, parameters):
    """Codes that the logic finds on the model; bit 0 is the lane's twin, with no seeded skew or offset."""
    from . import logic
    trained = logic.train(parameters, folder / "logic")
    twin = trained["bits"][0]
    codes = clock_codes(trained["band"], twin["pair"], twin["delay"])
    codes |= {"reference_even": int(twin["reference_even"]), "reference_odd": int(twin["reference_odd"])}
    return trained, codes


def trained_bits(trained, stream=sys.stderr):
    """Count of the bits whose status is trained; the status of each other bit goes to stream for a reader."""
    from . import logic
    bits = trained["bits"]
    if len(bits) != logic.BITS:
        raise ValueError(f"training gave {len(bits)} bits, not {logic.BITS}")
    count = 0
    for index, found in enumerate(bits):
        if found["status"] == logic.TRAINED:
            count += 1
        else:
            print(f"bit {index} {logic.status_text(found['status'])}", file=stream)
    return count


def ladder_centring_mv(parameters, codes):
    """Larger distance over the twin's two halves of its trained reference from the ladder's middle, the level
    halfway between codes 15 and 16. The twin has no offset, so its references show where its crossing falls."""
    middle = (parameters.reference_mv(MIDDLE_CODE) + parameters.reference_mv(MIDDLE_CODE + 1)) / 2
    return max(abs(parameters.reference_mv(codes[key]) - middle) for key in ("reference_even", "reference_odd"))


def trained_point(parameters, codes):
    """Sampling instants and thresholds of the twin's halves at its trained codes."""
    from model.link import Bit
    even, odd = Bit(parameters).instants_ps(codes["pair"], codes["delay"])
    thresholds = [parameters.reference_mv(codes["reference_even"]), parameters.reference_mv(codes["reference_odd"])]
    return (even, odd), thresholds


def worst_margins(parameters, points, thresholds, drifts):
    """The model's margins of the twin, the worse half on each side, and the worse side with the point moved by each drift."""
    from model import eye
    found = {"margin_left_ui": math.inf, "margin_right_ui": math.inf, "drift_margin_ui": math.inf}
    for point, threshold in zip(points, thresholds, strict=True):
        left, right = eye.margins(parameters, point, threshold)
        found["margin_left_ui"] = min(found["margin_left_ui"], left)
        found["margin_right_ui"] = min(found["margin_right_ui"], right)
        for drift in drifts:
            found["drift_margin_ui"] = min(found["drift_margin_ui"], eye.drift_margin(parameters, point, threshold, drift))
    return found


def run_blocks(folder, header, netlist, only):
    names = [name for name in block_decks() if not only or name in only]
    if only:
        return run_decks(folder, header, netlist, names, latency=False, supplies=True)
    figures = run_decks(folder, header, netlist, names, supplies=True)
    from model import eye

    parameters = model_parameters(folder, header, netlist, figures)
    trained, codes = train(folder, parameters)
    moved, drifts = run_supplies(folder / "drift", header, netlist, codes)
    points, thresholds = trained_point(parameters, codes)
    figures |= worst_margins(parameters, points, thresholds, drifts)
    figures |= {"clock_drift_ps": moved["clock_drift_ps"], "train_us": trained["train_us"], "train_words": trained["words"],
                "eye_model_mv": eye.eye_height_mv(parameters, *points), "trained_bits": trained_bits(trained),
                "ladder_centring_mv": ladder_centring_mv(parameters, codes)}
    figures |= twin_figures(codes)
    for line in eye.report(parameters, {})[-1:]:
        print(line)
    return figures


def twin_figures(codes):
    return {f"twin_{name}": value for name, value in codes.items()}


def run_lane(folder, header, netlist, ui_ps=UI_PS):
    """The whole transistor lane at a unit interval of ui_ps with the codes that the logic finds on the model of
    the corner's block runs at that rate."""
    from model import eye

    from . import lane
    figures = run_decks(folder, header, netlist, MODEL_DECKS, ui_ps)
    parameters = model_parameters(folder, header, netlist, figures, ui_ps)
    trained, codes = train(folder, parameters)
    deck = DECKS / "lane.sp"
    found = lane.run(folder / "lane", header, netlist or own_netlist(deck, folder / "lane"), codes, parameters.aperture_ps,
                     stop_ns=lane.BENCH_STOP_NS.get(ui_ps), ui_ps=ui_ps)
    points, _ = trained_point(parameters, codes)
    found["eye_model_mv"] = eye.eye_height_mv(parameters, *points)
    found["agree_pct"] = agreement_pct(found["eye_model_mv"], found["eye_mv"])
    return found | twin_figures(codes)


def agreement_pct(model_mv, transistor_mv):
    """Difference of the model's eye height from the transistors', over the transistor figure, in percent."""
    if not transistor_mv > 0:
        raise ValueError(f"the transistor eye is closed ({transistor_mv:.3g} mV), so no agreement can be computed")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def costs(folder):
    """CPU and wall seconds of each ngspice run under folder, by its path there."""
    found = {}
    for path in sorted(Path(folder).rglob("*.cost")):
        if path.name != accounting.OWN:
            found[str(path.relative_to(folder).with_suffix(""))] = ngspice.cost(path.parent, path.stem)
    return found


def print_costs(folder, stream=sys.stderr):
    total = {"cpu_s": 0.0, "wall_s": 0.0}
    for name, cost in costs(folder).items():
        print(f"cost {name}: {cost['cpu_s']:.1f} CPU s, {cost['wall_s']:.1f} s", file=stream)
        total = {key: total[key] + cost[key] for key in total}
    print(f"cost of this bench's own runs: {total['cpu_s']:.1f} CPU s, {total['wall_s']:.1f} s of runs", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.bench")
    parser.add_argument("bench", choices=("blocks", "lane", "lane16"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--only", default=os.environ.get("APULSE_ONLY", ""), help="block decks to run, with commas")
    args = parser.parse_args(argv)
    folder, header, netlist = inputs(args)
    only = {name for name in args.only.split(",") if name}
    try:
        return report(args, folder, header, netlist, only)
    finally:
        accounting.write_own(folder)


def report(args, folder, header, netlist, only):
    try:
        if args.bench == "blocks":
            values = run_blocks(folder, header, netlist, only)
        elif args.bench == "lane":
            values = run_lane(folder, header, netlist)
        else:
            values = run_lane(folder, header, netlist, FAST_UI_PS)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print_costs(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
