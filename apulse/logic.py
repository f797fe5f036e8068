import argparse
import dataclasses
import json
import math
import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .post_clocking import kept_band
from . import accounting, ngspice

ROOT = ngspice.ROOT
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "link_logic"
BENCH_TOP = "logic_bench"
RESET_TOP = "reset_bench"
CASES_MODULE = "logic_cases"
BITS = 16
UI_PS = 800.0
CENTRING_PS = 80.0
SPEC_US = 100.0
TRAINED = 8
# the sequencer's time-out of the edges step, in words (rtl/sequencer.sv, EDGES_WORDS)
EDGES_TIME_OUT = 1536
STEPS = ("idle", "band", "align", "edges", "centre", "reference", "re-centre", "verify")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def status_text(status):
    """Name of a bit's status code: trained, in a step, or timed out in a step."""
    if status not in range(16):
        raise LogicError(f"status {status!r} is not a four-bit code")
    if status == TRAINED:
        return "trained"
    if status > TRAINED:
        return f"timed out in {STEPS[status - TRAINED]}"
    return STEPS[status] if status == 0 else f"in {STEPS[status]}"


def circular_ps(first, second, period=UI_PS):
    """Signed distance from second to first, wrapped into one period."""
    return (first - second + period / 2) % period - period / 2


def word_latency(received, sent, counts, most=64):
    """Words between a sent word and its return, the same for every cycle recorded, or None.

    received[n] is the word seen in cycle n, sent the words sent so far, counts[n] how many had been
    sent by cycle n.
    """
    if len(received) != len(counts) or not received:
        raise LogicError("received words and sent counts must pair up, and not be empty")
    for latency in range(1, most + 1):
        if all(0 <= count - latency < len(sent) and word == sent[count - latency]
               for word, count in zip(received, counts)):
            return latency
    return None


def scan_verdict(count, rate, quiet=1e-9, loud=0.2):
    """A scan point agrees with the model's rate: no count where it is negligible, a count where it is high."""
    if count < 0 or not math.isfinite(rate) or not 0 <= rate <= 1:
        raise LogicError(f"a scan point needs a count and a rate, not {count!r} and {rate!r}")
    if rate < quiet:
        return count == 0
    if rate > loud:
        return count > 0
    return True


def read_latency(address):
    """Clocks from a register's address to its value on read_data: BITS + 2 for a bit's codes and references,
    which come back along the receive slices' read chain, and one for the others."""
    if not isinstance(address, int) or isinstance(address, bool) or address not in range(256):
        raise LogicError(f"a register address is a whole number from 0 to 255, not {address!r}")
    return BITS + 2 if 0x20 <= address < 0x40 else 1


def word_ns(ui_ps=UI_PS):
    """Period of the common word clock, sixteen unit intervals, in ns."""
    if not (isinstance(ui_ps, (int, float)) and math.isfinite(ui_ps) and ui_ps > 0):
        raise LogicError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    return BITS * ui_ps / 1000


def stepped(parameters, steps_ps):
    """The parameters with their pair instants set by the ring's four steps of a half period, the first after
    each reset first and the step across the next reset last; the odd tap fires a half period after the even."""
    steps = np.array(steps_ps, dtype=float)
    if steps.shape != (4,) or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise LogicError(f"the ring's steps are four positive numbers of ps, not {steps_ps!r}")
    if abs(steps.sum() - parameters.ui_ps) > 0.5:
        raise LogicError(f"the ring's four steps add up to {steps.sum():g} ps, not the half period of {parameters.ui_ps:g}")
    taps = np.concatenate([[0.0], np.cumsum(np.tile(steps, 2))[:-1]])
    even = (parameters.latency_ps + taps) % parameters.period_ps
    odd = (parameters.latency_ps + taps + parameters.ui_ps) % parameters.period_ps
    return dataclasses.replace(parameters, pair_latency_ps=np.array([even, odd]))


def stretched(parameters, span_ps):
    """The parameters with the delay line's curve scaled about code 0 to span span_ps from code 0 to 63."""
    span = parameters.delay_ps[-1] - parameters.delay_ps[0]
    if not (isinstance(span_ps, (int, float)) and math.isfinite(span_ps) and span_ps > 0) or span <= 0:
        raise LogicError(f"a line is stretched from a rising curve to a positive span, not {span:g} to {span_ps!r} ps")
    delay = parameters.delay_ps[0] + (parameters.delay_ps - parameters.delay_ps[0]) * (span_ps / span)
    return dataclasses.replace(parameters, delay_ps=np.array(delay))


def check(name, passed, detail=""):
    return {"name": name, "pass": bool(passed), "detail": str(detail)}


# result files

BIT_KEYS = ("pair", "delay", "reference_even", "reference_odd", "status")
RANGES = {"pair": 8, "delay": 64, "reference_even": 32, "reference_odd": 32, "status": 16}


def read_result(path):
    """The cocotb bench's result, checked field by field; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"the logic bench wrote no result at {path}")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"the result {path} is not JSON: {error}") from None
    if not isinstance(result, dict):
        raise LogicError(f"the result {path} is not a table")
    if result.get("complete") is not True:
        raise LogicError(f"the result {path} is not marked complete")
    for key in ("band", "words"):
        if not isinstance(result.get(key), int) or isinstance(result.get(key), bool):
            raise LogicError(f"the result {path} has no whole {key}")
    if result["band"] not in range(4) or result["words"] < 0:
        raise LogicError(f"the result {path} has band {result['band']} and {result['words']} words")
    bits = result.get("bits")
    if not isinstance(bits, list) or len(bits) != BITS:
        raise LogicError(f"the result {path} does not hold {BITS} bits")
    for index, found in enumerate(bits):
        if not isinstance(found, dict):
            raise LogicError(f"bit {index} of {path} is not a table")
        for key in BIT_KEYS:
            value = found.get(key)
            if not isinstance(value, int) or isinstance(value, bool) or value not in range(RANGES[key]):
                raise LogicError(f"bit {index} of {path} has {key} {value!r}")
    checks = result.get("checks")
    if not isinstance(checks, list):
        raise LogicError(f"the result {path} has no list of checks")
    for entry in checks:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("pass"), bool):
            raise LogicError(f"the result {path} holds a garbled check: {entry!r}")
    return result


# simulation

def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise LogicError(f"no SystemVerilog under {RTL}")
    return found


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def build(folder):
    """The logic and its bench, compiled by Icarus into folder/build."""
    folder = Path(folder).resolve()
    bench = [BENCH / "bit_model.sv", BENCH / "logic_bench.sv"]
    try:
        runner().build(sources=sources() + bench, hdl_toplevel=BENCH_TOP, build_dir=folder / "build",
                        timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise LogicError(f"the logic did not build: {error}; see {folder / 'build.log'}") from None


def run_job(folder, name, job, parameters):
    """One run of the cocotb bench built in folder: job and parameters go in through files in folder/name."""
    folder = Path(folder).resolve()
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    result = work / "result.json"
    result.unlink(missing_ok=True)
    with open(work / "parameters.pickle", "wb") as stream:
        pickle.dump(parameters, stream)
    job = dict(job, parameters=str(work / "parameters.pickle"), result=str(result), name=name)
    (work / "job.json").write_text(json.dumps(job, indent=1))
    # the runner hands the simulator this process's module path
    for needed in (str(ROOT), str(BENCH)):
        if needed not in sys.path:
            sys.path.append(needed)
    # a runner holds the settings of its run, so every run takes its own
    try:
        runner().test(test_module=CASES_MODULE, hdl_toplevel=BENCH_TOP, hdl_toplevel_lang="verilog",
                      build_dir=folder / "build", test_dir=work, results_xml=str(work / "results.xml"),
                      seed=job.get("seed", 1), extra_env={"LOGIC_JOB": str(work / "job.json")},
                      log_file=work / "simulation.log")
    except (SystemExit, Exception) as error:
        raise LogicError(f"the {name} run did not finish: {error}; see {work / 'simulation.log'}") from None
    return read_result(result)


def train(parameters, folder, seed=1):
    """Train the sixteen bits of model.link.bits(parameters, seed) with the logic in Icarus, in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build(folder)
    result = run_job(folder, "train", {"case": "train", "seed": int(seed)}, parameters)
    if not result.get("finished"):
        raise LogicError(f"training did not end within the bench's limit of words; see {folder / 'train'}")
    return {
        "band": result["band"],
        "words": result["words"],
        "train_us": result["words"] * word_ns(parameters.ui_ps) / 1000,
        "bits": [{key: found[key] for key in BIT_KEYS} for found in result["bits"]],
    }


# the bench's cases: name, what it covers, and its job

CASES = (
    ("link", "sixteen bits with seeded skews across a UI and offsets of the slicer's sigma, random divider states and the "
             "ring's start-up: band (T4), training, centring over skews (R3), references, word order and alignment "
             "(S4) and verify; then a margin scan of bit 3, its even slicer 28 mV low so that reference 0 lies under "
             "the zeros, across every pair and back against the model's error map, with every other bit's words "
             "checked each cycle for a slip (R5) and every pair change for a wrap (S5)",
     {"case": "scan", "seed": 1, "offsets": {"3": [-28.0, 15.0]}}),
    ("calibration_fails", "bit 5's even slicer 62 mV off, beyond the ladder: that bit times out in the reference "
                          "step, the others train, and training ends",
     {"case": "link", "seed": 2, "offsets": {"5": [62.0, 0.0]}, "failing": {"5": 13}}),
    ("reset_straddle", "the drawn ring's steps at ss_cold, 81 ps short across each reset and 28 ps long after it "
                       "against a mean of 220 ps; eight bits whose trained eye straddles a reset (R8)",
     {"case": "straddle", "seed": 3, "steps_ps": [248.0, 206.5, 206.5, 139.0]}),
    ("upper_pairs", "six trained bits moved by the host to the pair four above, where the even slicer samples "
                    "after the odd: each returns the sent words one bit later, so the halves do not swap (S2)",
     {"case": "upper", "seed": 4}),
    ("training_reset", "reset in the edges step of training: no output unknown at any word after its release, and "
                       "training again from its start, with every check of the link case; then a scan of bit 3's "
                       "even slicer, 30 mV high so that reference 30 lies above the ones, over every pair into whose middle the host writes bit 7's select, the odd "
                       "slicer, other limits, bit 7's codes, the band and a start of training, all refused (U5)",
     {"case": "reset", "seed": 5, "reset_after": 200, "offsets": {"3": [30.0, 9.0]}}),
    ("lock_near_crossing", "bits 8 to 10 with their even instant at pair 0 and code 0, where align looks first, 392, "
                           "386 and 380 ps before their eye centre and bit 14 390 ps after it, in the crossing, where "
                           "markers can read whole while PRBS7 errs: the lock moves later and counts at the marker's "
                           "instant which eye it holds; the other twelve bits with that instant every 60 ps from 330 "
                           "ps before their eye centre to 330 ps after it, so that the sixteen bits' eye edges lie "
                           "all across the pairs (the case of sixteen boundaries), and the edges step must end within "
                           "its time-out",
     {"case": "link", "seed": 7, "instants": {"8": -392.0, "9": -386.0, "10": -380.0, "14": 390.0,
                                              **{str(bit): -330.0 + 60.0 * index for index, bit in
                                                 enumerate((0, 1, 2, 3, 4, 5, 6, 7, 11, 12, 13, 15))}}}),
    ("slow_corner", "sixteen bits on the model of an ss_cold blocks run, with seeded skews and offsets of the slicer's "
                    "sigma and a rail mismatch of +11 mV on bits 0 to 7 and -11 mV on bits 8 to 15: every bit trains",
     {"case": "link", "seed": 6, "rail_mv": [11.0] * 8 + [-11.0] * 8, "parameter_set": "slow_corner"}),
    ("short_line", "the nominal link with its line cut to 600 ps, less than its eyes are wide: every bit fails the "
                   "edges step and says that no pair held both edges of its eye",
     {"case": "link", "seed": 9, "line_ps": 600.0, "failing": {str(bit): 11 for bit in range(BITS)},
      "short": list(range(BITS))}),
)
# parameter sets of the cases that do not run on the nominal one, generated from blocks runs by apulse.parameter_set
PARAMETER_SETS = {"slow_corner": ROOT / "tests" / "cases" / "logic" / "ss_cold_parameters.json"}


def reset_test(folder):
    """Icarus run of the reset bench; the count of cycles with an unknown output after reset."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", RESET_TOP,
                               *map(str, sources()), str(BENCH / "reset_bench.sv")],
                              capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"the reset bench did not build; see {folder / 'reset_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    return parse_unknowns(ran.stdout, ran.returncode)


def parse_unknowns(text, returncode=0):
    found = UNKNOWNS.findall(text)
    if returncode != 0 or len(found) != 1:
        raise LogicError(f"the reset bench gave no single count of unknowns (exit {returncode})")
    return int(found[0])


def case_parameters(job):
    """The parameter set a case runs on: the nominal one, or the generated file its job names."""
    from model.parameters import ParameterError, Parameters
    from . import parameter_set
    name = job.get("parameter_set")
    if name is None:
        parameters = Parameters.nominal()
    elif name not in PARAMETER_SETS:
        raise LogicError(f"no parameter set named {name!r}")
    else:
        try:
            parameters = parameter_set.load(PARAMETER_SETS[name])
        except ParameterError as error:
            raise LogicError(str(error)) from None
    # a case's own line, cut or stretched about code 0
    if "line_ps" in job:
        parameters = stretched(parameters, job["line_ps"])
    if "steps_ps" in job:
        parameters = stepped(parameters, job["steps_ps"])
    return parameters


def run_cases(folder, names=None, workers=2):
    """Every case of the bench (or those named), two Icarus runs at a time; per-case checks into folder/cases.json."""
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [(name, covers, job) for name, covers, job in CASES if not names or name in names]
    unknown = set(names or ()) - {name for name, _, _ in CASES}
    if unknown:
        raise LogicError(f"no case named {', '.join(sorted(unknown))}")
    sets = {name: case_parameters(job) for name, _, job in chosen}
    build(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_job, folder, name, job, sets[name]) for name, _, job in chosen]
        results = [run.result() for run in runs]
    report = []
    for (name, covers, _), result in zip(chosen, results):
        if not result["checks"]:
            raise LogicError(f"the {name} run made no checks")
        failed = [entry for entry in result["checks"] if not entry["pass"]]
        report.append({"case": name, "covers": covers, "words": result["words"], "steps": result.get("steps", {}),
                       "checks": len(result["checks"]), "failed": failed})
        verdict = "pass" if not failed else f"FAIL, {len(failed)} of {len(result['checks'])} checks"
        print(f"{name}: {verdict}; {len(result['checks'])} checks; training {result['words']} words", file=sys.stderr)
        for entry in failed:
            print(f"  failed {entry['name']}: {entry['detail']}", file=sys.stderr)
    (folder / "cases.json").write_text(json.dumps(report, indent=1))
    return report


def run_folder(path=None):
    if path:
        return Path(path)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.logic")
    parser.add_argument("--dir")
    parser.add_argument("--only", default="", help="cases to run, with commas")
    args = parser.parse_args(argv)
    folder = run_folder(args.dir).resolve()
    names = {name for name in args.only.split(",") if name}
    try:
        report = run_cases(folder, names)
        unknowns = reset_test(folder / "reset")
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        accounting.write_own(folder)
    if not report:
        print("logic bench failed: no case ran", file=sys.stderr)
        return 1
    print(f"failures = {sum(len(entry['failed']) for entry in report)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
