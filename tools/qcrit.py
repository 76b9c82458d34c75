#!/usr/bin/env python3
# Critical-charge bisection

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SLIM = "slim"
DEXP = "dexp"

SETTLE_S = 2e-9
CHECK_AFTER_S = 20e-9
QUIET_S = 15e-9
WINDOW_DOUBLINGS = 3
SWITCH_CLOSE_S = 100e-12
TAU_ALPHA_S = 150e-12
TAU_BETA_S = 38e-12
BULK_OHM = 1000.0

# Deposition capacitor of 1 fF, so the node dep reads its charge in fC.
# The switch opens over the last 10 aC in Cdep, which ends the current
# within a few ps without adding charge.
DEP_GATE_V = 0.01

# Steps of 20 ps moved the bitcell upset point by 0.5%, 4 ps and 1 ps agree
MAX_STEP_S = 5e-12

LOWER_FC = 1.0
UPPER_FC = 16.0
CAP_FC = {SLIM: 2000.0, DEXP: 5000.0}
REL_TOL = 0.01
ABS_TOL_FC = 0.1
MAX_RUNS = 40


class QcritError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    block: str
    fixture: str
    node: str
    state: str
    same: tuple
    opposite: tuple
    hold: tuple

    @property
    def drain(self):
        return self.same[0]

    @property
    def label(self):
        return f"{self.block}_{self.node}_{self.state}"


@dataclass
class Result:
    target: Target
    shape: str
    bulk_ohm: float
    charge_fc: float
    above_cap: bool
    runs: int
    held: bool = False
    log: list = field(default_factory=list)


# Strike targets
BITLINES_HIGH = ("Vwl wl 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}")
DRIVER_HOLD = ("Vdle dle 0 0", "Vwen wen 0 0", "Vd d 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}")
SENSE_HOLD = ("Vsae sae 0 0", "Viso iso 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}")
LATCH_HOLD = ("Vcle cle 0 0", "Vrst rst_n 0 {vdd}", "Vd d 0 0")

TARGETS = [
    Target("bitcell", "benches/strike/bitcell.sp", "q", "high",
           ("xcell.q", "xcell.qbg"), ("xcell.qb", "xcell.qg"), BITLINES_HIGH),
    Target("bitcell", "benches/strike/bitcell.sp", "q", "low",
           ("xcell.q", "xcell.qbg"), ("xcell.qb", "xcell.qg"), BITLINES_HIGH),
    Target("bitcell", "benches/strike/bitcell.sp", "qb", "high",
           ("xcell.qb", "xcell.qg"), ("xcell.q", "xcell.qbg"), BITLINES_HIGH),
    Target("bitcell", "benches/strike/bitcell.sp", "qb", "low",
           ("xcell.qb", "xcell.qg"), ("xcell.q", "xcell.qbg"), BITLINES_HIGH),
    Target("write_driver", "benches/strike/write_driver.sp", "lq", "high",
           ("xdriver.lq", "xdriver.lqbg"), ("xdriver.lqb", "xdriver.lqg"), DRIVER_HOLD),
    Target("write_driver", "benches/strike/write_driver.sp", "lq", "low",
           ("xdriver.lq", "xdriver.lqbg"), ("xdriver.lqb", "xdriver.lqg"), DRIVER_HOLD),
    Target("write_driver", "benches/strike/write_driver.sp", "lqb", "high",
           ("xdriver.lqb", "xdriver.lqg"), ("xdriver.lq", "xdriver.lqbg"), DRIVER_HOLD),
    Target("write_driver", "benches/strike/write_driver.sp", "lqb", "low",
           ("xdriver.lqb", "xdriver.lqg"), ("xdriver.lq", "xdriver.lqbg"), DRIVER_HOLD),
    Target("sense_amp", "benches/strike/sense_amp.sp", "oq", "high",
           ("xsense.oq", "xsense.oqbg"), ("xsense.oqb", "xsense.oqg"), SENSE_HOLD),
    Target("sense_amp", "benches/strike/sense_amp.sp", "oq", "low",
           ("xsense.oq", "xsense.oqbg"), ("xsense.oqb", "xsense.oqg"), SENSE_HOLD),
    Target("sense_amp", "benches/strike/sense_amp.sp", "oqb", "high",
           ("xsense.oqb", "xsense.oqg"), ("xsense.oq", "xsense.oqbg"), SENSE_HOLD),
    Target("sense_amp", "benches/strike/sense_amp.sp", "oqb", "low",
           ("xsense.oqb", "xsense.oqg"), ("xsense.oq", "xsense.oqbg"), SENSE_HOLD),
    Target("control_latch", "benches/strike/control_latch.sp", "lq", "high",
           ("xlatch.lq", "xlatch.lqbg"), ("xlatch.lqb", "xlatch.lqg"), LATCH_HOLD),
    Target("control_latch", "benches/strike/control_latch.sp", "lq", "low",
           ("xlatch.lq", "xlatch.lqbg"), ("xlatch.lqb", "xlatch.lqg"), LATCH_HOLD),
    Target("control_latch", "benches/strike/control_latch.sp", "lqb", "high",
           ("xlatch.lqb", "xlatch.lqg"), ("xlatch.lq", "xlatch.lqbg"), LATCH_HOLD),
    Target("control_latch", "benches/strike/control_latch.sp", "lqb", "low",
           ("xlatch.lqb", "xlatch.lqg"), ("xlatch.lq", "xlatch.lqbg"), LATCH_HOLD),
]

@dataclass
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temp: str
    ngspice: str = "ngspice"
    verbose: bool = False
    runs: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def next_run(self):
        with self.lock:
            self.runs += 1
            return self.runs


def setup_from_env(ngspice, verbose):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise QcritError("environment variable(s) not set: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise QcritError(f"file not found: {path}")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise QcritError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    return Setup(header, netlist, workdir, os.environ["SIGNOFF_CORNER"], vdd,
                 os.environ["SIGNOFF_TEMP"], ngspice, verbose)


# Netlist checks
def subcircuits(path, depth=0):
    if depth > 8:
        raise QcritError(f"include nesting too deep at {path}")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif keyword == ".include" and len(words) > 1:
            child = (path.parent / words[1].strip("'\"")).resolve()
            if child.is_file():
                names |= subcircuits(child, depth + 1)
    return names


def require_blocks(setup, blocks):
    found = subcircuits(setup.netlist)
    missing = sorted(block for block in blocks if block.lower() not in found)
    if missing:
        raise QcritError(f"subcircuit(s) {', '.join(missing)} not found in {setup.netlist}")


# Deck writing
def fmt(value):
    return f"{value:.6g}"


def level(high, vdd):
    return fmt(vdd) if high else "0"


def strike_lines(target, shape, charge_fc, bulk_ohm, vdd):
    high = target.state == "high"
    node = target.drain
    start = SETTLE_S
    if shape == DEXP:
        peak = charge_fc * 1e-15 / (TAU_ALPHA_S - TAU_BETA_S)
        pulse = f"EXP(0 {fmt(peak)} {fmt(start)} {fmt(TAU_BETA_S)} {fmt(start)} {fmt(TAU_ALPHA_S)})"
        if high:
            return [f"Vmeas {node} strike 0", f"Idep strike 0 {pulse}"], []
        return [f"Vmeas strike {node} 0", f"Idep 0 strike {pulse}"], []

    closed = fmt(start + SWITCH_CLOSE_S)
    gate = f"min(max(v(dep)/{fmt(DEP_GATE_V)},0),1)"
    lines = [f"Vswitch switch 0 PWL(0 0 {fmt(start)} 0 {closed} 1)", "Cdep dep 0 1f"]
    if high:
        lines += [f"Vmeas {node} strike 0",
                  f"Bdep strike 0 I=v(switch)*max(v({node}),0)/{fmt(bulk_ohm)}*{gate}"]
    else:
        lines += ["Vmeas vdd strike 0",
                  f"Bdep strike {node} I=v(switch)*max(v(vdd)-v({node}),0)/{fmt(bulk_ohm)}*{gate}"]
    lines.append("Fdep dep 0 Vmeas 1")
    return lines, [f"v(dep)={fmt(charge_fc)}"]


def nets(target):
    return list(target.same) + list(target.opposite)


def write_deck(setup, target, shape, charge_fc, bulk_ohm, path, window=CHECK_AFTER_S):
    high = target.state == "high"
    stop = SETTLE_S + window
    strike, dep_ic = strike_lines(target, shape, charge_fc, bulk_ohm, setup.vdd)
    initial = [f"v({net})={level(high, setup.vdd)}" for net in target.same]
    initial += [f"v({net})={level(not high, setup.vdd)}" for net in target.opposite]

    lines = [f"qcrit strike {target.label} {shape} {fmt(charge_fc)} fC",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT / target.fixture}",
             "",
             "* hold condition",
             *target.hold,
             "",
             "* stored state",
             ".ic " + " ".join(initial + dep_ic),
             "",
             "* strike",
             *strike,
             "",
             ".option method=gear reltol=1e-4",
             f".tran 1p {fmt(stop)} 0 {fmt(MAX_STEP_S)}",
             f".meas tran qdep integ i(vmeas) from=0 to={fmt(stop)}",
             f".meas tran rail find v(vdd) at={fmt(stop)}"]
    names = ["qdep", "rail"]
    if shape == SLIM:
        lines.append(f".meas tran late integ i(vmeas) from={fmt(stop - QUIET_S)} to={fmt(stop)}")
        names.append("late")
    for index, net in enumerate(nets(target)):
        lines.append(f".meas tran before{index} find v({net}) at={fmt(SETTLE_S)}")
        lines.append(f".meas tran after{index} find v({net}) at={fmt(stop)}")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    return names + [f"{kind}{index}" for index in range(len(nets(target)))
                    for kind in ("before", "after")]


# Output parsing
ERROR_PATTERN = re.compile(r"error|aborted|timestep too small|singular matrix|failed", re.IGNORECASE)
MEASURE_PATTERN = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def parse_measures(text, names):
    bad = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if bad:
        raise QcritError("ngspice reported: " + " | ".join(bad[:4]))
    marker = "Measurements for Transient Analysis"
    if marker not in text:
        raise QcritError("ngspice output has no measurement section")
    values = {}
    for line in text.split(marker, 1)[1].splitlines():
        match = MEASURE_PATTERN.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise QcritError(f"garbled measure line: {line.strip()!r}")
        if not math.isfinite(value):
            raise QcritError(f"measure {name} is not finite: {line.strip()!r}")
        if name in values:
            raise QcritError(f"measure {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise QcritError("measure(s) did not run: " + ", ".join(missing))
    return values


def run_ngspice(setup, deck):
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run([setup.ngspice, "-b", str(deck)], capture_output=True,
                              text=True, errors="replace")
    except FileNotFoundError:
        raise QcritError(f"simulator not found: {setup.ngspice}")
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise QcritError(f"ngspice exited with {done.returncode} on {deck} (log {log})")
    return text


# One strike
def flipped(values, target, vdd):
    high = target.state == "high"
    count = len(nets(target))
    written = [high] * len(target.same) + [not high] * len(target.opposite)
    if abs(values["rail"] - vdd) > 1e-3:
        raise QcritError(f"supply is {values['rail']:.4g} V but SIGNOFF_VDD is {vdd:g} V")
    before = [values[f"before{index}"] > vdd / 2 for index in range(count)]
    after = [values[f"after{index}"] > vdd / 2 for index in range(count)]
    if before != written:
        raise QcritError(f"{target.label} did not hold its written state before the strike")
    if after == written:
        return False
    if after == [not bit for bit in written]:
        return True
    raise QcritError(f"{target.label} undecided {CHECK_AFTER_S * 1e9:g} ns after the strike")


def strike(setup, target, shape, charge_fc, bulk_ohm):
    bulk = f"_r{int(bulk_ohm)}" if shape == SLIM else ""

    # Lengthen the run while the deposition goes on into the check window.
    # A driven node (a transparent latch) can sink the strike for tens of ns.
    for doubling in range(WINDOW_DOUBLINGS + 1):
        window = CHECK_AFTER_S * 2 ** doubling
        number = setup.next_run()
        deck = setup.workdir / f"qcrit_{target.label}_{shape}{bulk}_{number:04d}.sp"
        names = write_deck(setup, target, shape, charge_fc, bulk_ohm, deck, window)
        text = run_ngspice(setup, deck)
        try:
            values = parse_measures(text, names)
        except QcritError as error:
            raise QcritError(f"{deck.name}: {error}")
        if values.get("late", 0.0) * 1e15 <= max(0.01 * charge_fc, 0.05):
            break
    else:
        raise QcritError(f"{deck.name}: deposition still running {fmt(window - QUIET_S)} s after the strike")
    upset = flipped(values, target, setup.vdd)
    measured = values["qdep"] * 1e15
    if setup.verbose:
        print(f"  {deck.name}: set {charge_fc:.4g} fC, measured {measured:.4g} fC, "
              f"{'upset' if upset else 'held'}", file=sys.stderr, flush=True)
    return upset, measured


# Bisection
def bisect(setup, target, shape, bulk_ohm=BULK_OHM, lower=LOWER_FC, upper=UPPER_FC, cap=None):
    cap = CAP_FC[shape] if cap is None else cap
    runs = 0

    def trial(charge):
        nonlocal runs
        runs += 1
        if runs > MAX_RUNS:
            raise QcritError(f"{target.label} {shape}: no result within {MAX_RUNS} simulations")
        return strike(setup, target, shape, charge, bulk_ohm)

    # Check lower bracket
    upset, _ = trial(lower)
    if upset:
        raise QcritError(f"{target.label} {shape}: lower bracket {lower:g} fC already upsets")

    # Raise upper bracket
    upper = min(upper, cap)
    while True:
        upset, measured = trial(upper)
        if upset:
            break
        if upper >= cap:
            if shape == DEXP:
                return Result(target, shape, bulk_ohm, measured, True, runs)
            raise QcritError(f"{target.label} {shape}: cap {cap:g} fC does not upset")
        lower, upper = upper, min(2 * upper, cap)

    # Bisect on log charge
    best = measured
    while upper / lower > 1 + REL_TOL and upper - lower > ABS_TOL_FC:
        middle = math.sqrt(lower * upper)
        upset, measured = trial(middle)
        if upset:
            upper, best = middle, measured
        else:
            lower = middle
    return Result(target, shape, bulk_ohm, best, False, runs)


def least(setup, targets, shape, bulk_ohm=BULK_OHM):
    """Bisect the first target, then strike every later one once at the least charge
    found so far. A target that holds there is above it, and keeps that charge as its
    bound; one that upsets is bisected below it."""
    results = []
    for target in targets:
        found = [result for result in results if not result.above_cap and not result.held]
        if not found:
            results.append(bisect(setup, target, shape, bulk_ohm))
            continue
        bound = min(result.charge_fc for result in found)
        upset, measured = strike(setup, target, shape, bound, bulk_ohm)
        if upset:
            result = bisect(setup, target, shape, bulk_ohm, upper=bound)
            result.runs += 1
            results.append(result)
        else:
            results.append(Result(target, shape, bulk_ohm, measured, False, 1, held=True))
    return results


def worst(results):
    """Least charge found by bisection; a bound held by a target is never the least."""
    if not results:
        raise QcritError("no results to take the worst of")
    return min(results, key=lambda result: (result.above_cap, result.held, result.charge_fc))


# Reporting
def figure_name(result):
    tail = "" if result.shape == SLIM else "_dexp"
    return f"qcrit_{result.target.label}{tail}"


def print_figure(name, result):
    if result.held:
        print(f"{name}_held_fc = {result.charge_fc:.4g}")
        return
    print(f"{name}_fc = {result.charge_fc:.4g}")
    if result.shape == DEXP or result.above_cap:
        print(f"{name}_above_cap = {int(result.above_cap)}")


def select(args):
    known = sorted({target.block for target in TARGETS})
    if args.block:
        unknown = [block for block in args.block if block not in known]
        if unknown:
            raise QcritError(f"unknown block(s) {', '.join(unknown)}; known: {', '.join(known)}")
        return [target for target in TARGETS if target.block in args.block]
    return list(TARGETS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Critical charge of storage nodes by ngspice strikes.")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="simulations run at once (default 1)")
    parser.add_argument("--block", action="append", help="strike only this block (repeatable)")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    parser.add_argument("--every", action="store_true",
                        help="bisect every target; by default a target that holds at the least charge found so far is not bisected")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every simulation")
    args = parser.parse_args(argv)

    try:
        setup = setup_from_env(args.ngspice, args.verbose)
        targets = select(args)
        if args.jobs < 1:
            raise QcritError("-j must be at least 1")
        project_blocks = {target.block for target in targets}
        require_blocks(setup, project_blocks)

        # List groups of targets, each searched for its least charge
        groups = [(targets, shape, BULK_OHM) for shape in (SLIM, DEXP)]
        with_bulk = setup.corner == "tt" and any(
            target.block == "bitcell" for target in targets)
        if with_bulk:
            cells = [target for target in targets if target.block == "bitcell"]
            groups += [(cells, SLIM, bulk) for bulk in (500.0, 2000.0)]
        if args.every:
            groups = [([target], shape, bulk) for members, shape, bulk in groups for target in members]

        # Run searches
        def job(group):
            members, shape, bulk = group
            found = least(setup, members, shape, bulk)
            for result in found:
                if result.held:
                    what = f"holds with {result.charge_fc:.4g} fC deposited at the least charge found so far"
                else:
                    mark = " (above cap)" if result.above_cap else ""
                    what = f"{result.charge_fc:.4g} fC{mark}"
                print(f"qcrit: {result.target.label} {shape} {bulk:g} ohm: {what}, "
                      f"{result.runs} simulations", file=sys.stderr, flush=True)
            return found

        # Drop queued searches after the first failure
        pool = ThreadPoolExecutor(max_workers=args.jobs)
        try:
            results = [result for found in pool.map(job, groups) for result in found]
        finally:
            pool.shutdown(cancel_futures=True)
    except QcritError as error:
        print(f"qcrit: FAILED: {error}", file=sys.stderr)
        return 1

    # Print figures
    nominal = [result for result in results if result.bulk_ohm == BULK_OHM]
    slim = [result for result in nominal if result.shape == SLIM]
    dexp = [result for result in nominal if result.shape == DEXP]
    print_figure("qcrit_min", worst(slim))
    print_figure("qcrit_dexp_min", worst(dexp))
    for result in nominal:
        print_figure(figure_name(result), result)
    if with_bulk:
        for bulk, name in ((500.0, "qcrit_bulk500"), (2000.0, "qcrit_bulk2k")):
            print_figure(name, worst([result for result in results if result.bulk_ohm == bulk]))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"qcrit: {setup.runs} simulations, {usage.ru_utime + usage.ru_stime:.1f} s CPU in ngspice",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
