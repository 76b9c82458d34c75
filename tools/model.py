#!/usr/bin/env python3
"""DAWRA model bench: the model's parameters measured on the transistors, and the model held to them."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
import qcrit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model" / "dawra_corners.svh"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PARAMETERS = ("T_ACCESS_NS", "T_WRITE_NS", "QCRIT_FC", "T_SETUP_NS", "T_HOLD_NS", "T_RECOVERY_NS")

# Each figure of a run must lie within 3% of the committed table, and the three latch times also
# within 50 ps, because their bisection stops at 25 ps.
TOLERANCE = 0.03
TIME_FLOOR_NS = 0.05

# Latch searches on benches/latch_rig.sp
EDGE_S = 9e-9
AFTER_EDGE_S = 9e-9
STEP_S = 25e-12

# Offsets (failing, passing) that bracket each search. The clock stays low up to the edge, so every
# latch is open from the start. In the macro they open about 2 ns after the falling edge, 8 ns ahead of
# the rising one at 50 MHz, so no setup beyond 8 ns is searched. A data latch opens only once WE is high,
# and in a write whose WE rises with the new data it needed about 3 ns at tt. An input that moves 4 ns
# ahead of the edge is taken by the latch, so the hold search fails there.
SEARCHES = {
    "setup": (-0.2e-9, 8e-9),
    "hold": (-4e-9, 1e-9),
    "recovery": (-0.2e-9, 6e-9),
}


class ModelError(Exception):
    pass


# Transistor read and write
def bench_lines(deck):
    """The .tran, .save and .meas cards of a bench deck, continuation lines joined, and its stimulus file."""
    cards, stimulus = [], None
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and words[1].startswith("stimuli/"):
            stimulus = ROOT / "benches" / words[1]
        elif keyword in (".tran", ".save", ".meas"):
            cards.append(line.strip())
    if stimulus is None:
        raise ModelError(f"benches/{deck} includes no stimulus")
    return cards, stimulus


def measure_names(cards):
    return [card.split()[2].lower() for card in cards if card.lower().startswith(".meas")]


def read_write_deck(setup):
    """One run of the access bench's read with the write bench's measures beside it, as both use one stimulus."""
    access, access_stimulus = bench_lines("access.sp")
    write, write_stimulus = bench_lines("write.sp")
    if access_stimulus.read_text() != write_stimulus.read_text():
        raise ModelError("the access and write benches no longer share one stimulus")
    tran = [card for card in access if card.lower().startswith(".tran")]
    saves = [card for card in access + write if card.lower().startswith(".save")]
    measures = [card for card in access + write if card.lower().startswith(".meas")]
    if len(tran) != 1:
        raise ModelError("benches/access.sp must hold exactly one .tran")
    lines = ["DAWRA model bench, read access and write time, whole macro",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT / 'cells' / 'column.sp'}",
             f".include {ROOT / 'cells' / 'dawra.sp'}",
             f".include {access_stimulus}",
             f".include {ROOT / 'benches' / 'macro_rig.sp'}",
             "", *tran, *saves, *measures,
             ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n", measure_names(measures)


def transistor_timing(setup):
    deck = setup.workdir / "read_write.sp"
    text, names = read_write_deck(setup)
    deck.write_text(text)
    print("model: read and write on the transistors", flush=True)
    values = qcrit.parse_measures(qcrit.run_ngspice(setup, deck), names)
    return values["t_access_ns"], values["t_write_ns"]


# Critical charge
def least_charge(setup):
    """Least critical charge of the cell, self-limiting deposition, both nodes and states."""
    targets = [target for target in qcrit.TARGETS if target.block == "bitcell"]
    print("model: critical charge of the cell", flush=True)
    results = qcrit.least(setup, targets, qcrit.SLIM)
    for result in results:
        mark = " (held)" if result.held else ""
        print(f"model: {result.target.label} {result.charge_fc:.4g} fC{mark}, {result.runs} simulations", flush=True)
    return qcrit.worst(results).charge_fc


# Latch setup, hold and recovery
# Levels that the setup trial moves to and the hold trial moves away from: a write of word 1 with D0 high.
CAPTURED = {"we": 1, "a0": 1, "a1": 0, "d0": 1, "d1": 0}


def source(steps):
    """PWL source text from (time, bit) steps, with the stimulus' ramps."""
    return "PWL(" + pattern.pwl([(time, pattern.level(bit)) for time, bit in steps]) + ")"


def latch_deck(setup, kind, offset):
    """Deck of one latch trial. setup: WE, A and D move to new levels offset before the edge of a write.
    hold: they leave the captured levels offset after the edge. recovery: the reset is released offset
    before the edge of a read."""
    edge = EDGE_S
    stop = edge + AFTER_EDGE_S
    clock = source([(0.0, 0), (edge, 1)])
    reset = source([(0.0, 1)])
    if kind == "setup":
        sources = {name: source([(0.0, 1 - bit), (edge - offset, bit)]) for name, bit in CAPTURED.items()}
    elif kind == "hold":
        sources = {name: source([(0.0, bit), (edge + offset, 1 - bit)]) for name, bit in CAPTURED.items()}
    else:
        reset = source([(0.0, 0), (edge - offset, 1)])
        sources = {name: source([(0.0, 0)]) for name in CAPTURED}
    sources["ce"] = source([(0.0, 1)])

    half = "'vdd/2'"
    probe = "rst_n" if kind == "recovery" else "a0"
    direction = "rise" if kind == "recovery" else "cross"
    lines = [f"DAWRA model bench, latch {kind} at {offset * 1e12:.0f} ps",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT / 'benches' / 'latch_rig.sp'}",
             "",
             "* tie every node to ground through 1 Tohm, because the stack nodes of the idle write drivers float",
             ".option rshunt=1e12",
             f"VCLK clk_src 0 {clock}",
             f"VRST rst_src 0 {reset}",
             *[f"V{name.upper()} {name}_src 0 {source}" for name, source in sources.items()],
             "",
             f".tran 10p {stop:.5e} 0 20p",
             ".save v(clk) v(rst_n) v(a0) v(wl_en) v(wen) v(ce_q) v(we_q) v(aq0) v(an0) v(aq1) v(an1)"
             " v(xwd0.lq) v(xwd1.lq)",
             f".meas tran t_clk when v(clk)={half} rise=1",
             f".meas tran t_input when v({probe})={half} {direction}=1",
             f".meas tran t_open when v(wl_en)={half} rise=1"]
    names = ["t_clk", "t_input", "t_open"]
    nodes = ("ce_q", "we_q", "aq0", "an0", "aq1", "an1")
    end = stop - 0.1e-9
    for node in nodes:
        lines.append(f".meas tran {node}_open find v({node}) when v(wl_en)={half} rise=1")
        lines.append(f".meas tran {node}_end find v({node}) at={end:.5e}")
        lines.append(f".meas tran {node}_min min v({node}) from={edge:.5e} to={stop:.5e}")
        lines.append(f".meas tran {node}_max max v({node}) from={edge:.5e} to={stop:.5e}")
        names += [f"{node}_open", f"{node}_end", f"{node}_min", f"{node}_max"]
    if kind != "recovery":
        lines.append(f".meas tran t_write when v(wen)={half} rise=1")
        names.append("t_write")
        for index in (0, 1):
            lines.append(f".meas tran lq{index}_write find v(xwd{index}.lq) when v(wen)={half} rise=1")
            lines.append(f".meas tran lq{index}_end find v(xwd{index}.lq) at={end:.5e}")
            lines.append(f".meas tran lq{index}_min min v(xwd{index}.lq) from={edge:.5e} to={stop:.5e}")
            lines.append(f".meas tran lq{index}_max max v(xwd{index}.lq) from={edge:.5e} to={stop:.5e}")
            names += [f"lq{index}_write", f"lq{index}_end", f"lq{index}_min", f"lq{index}_max"]
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def held(values, node, bit, vdd):
    """The node sat at its level for the whole of the run after the edge."""
    return values[f"{node}_min"] > vdd / 2 if bit else values[f"{node}_max"] < vdd / 2


def settled(values, node, bit, moment, vdd):
    return all((values[f"{node}_{when}"] > vdd / 2) == bool(bit) for when in (moment, "end"))


def passes(kind, values, vdd):
    """setup: every latch holds the new level when the wordline enable rises (the data latches when the write
    drivers fire) and at the end. hold: every latch keeps its captured level throughout. recovery: the access
    takes place with CE captured."""
    if kind == "setup":
        wanted = {"ce_q": 1, "we_q": 1, "aq0": 1, "an0": 0, "aq1": 0, "an1": 1}
        return (all(settled(values, node, bit, "open", vdd) for node, bit in wanted.items())
                and settled(values, "lq0", 1, "write", vdd) and settled(values, "lq1", 0, "write", vdd))
    if kind == "hold":
        wanted = {"ce_q": 1, "we_q": 1, "aq0": 1, "an0": 0, "aq1": 0, "an1": 1, "lq0": 1, "lq1": 0}
        return all(held(values, node, bit, vdd) for node, bit in wanted.items())
    return settled(values, "ce_q", 1, "open", vdd)


def latch_trial(setup, kind, offset):
    number = setup.next_run()
    deck = setup.workdir / f"latch_{kind}_{number:03d}.sp"
    text, names = latch_deck(setup, kind, offset)
    deck.write_text(text)
    output = qcrit.run_ngspice(setup, deck)

    # At ss, -40 C the operating point of a latch that is open on a held input warns of a singular
    # matrix at a resistor's inner node, and gmin stepping then finds it. Drop that warning only when
    # gmin stepping completed.
    if "Dynamic gmin stepping completed" in output and not re.search(r"stepping failed", output, re.IGNORECASE):
        output = "\n".join(line for line in output.splitlines() if "Warning: singular matrix" not in line)
    # A trial whose access or write never takes place opens no wordline or write driver, so the
    # measures at that moment fail. That is the trial's outcome, not a broken run.
    if re.search(r"measure\s+t_(open|write)\s+when\(WHEN\)\s*:\s*out of interval", output):
        return False, None
    values = qcrit.parse_measures(output, names)
    if kind == "hold":
        gap = values["t_input"] - values["t_clk"]
    else:
        gap = values["t_clk"] - values["t_input"]
    return passes(kind, values, setup.vdd), gap


def latch_search(setup, kind):
    """Least offset that passes, bisected to STEP_S, and the pin-to-pin time of that trial in ns. An end
    of the bracket is simulated only when no trial of the bisection landed on its side."""
    failing, passing = SEARCHES[kind]
    seen_fail = seen_pass = False
    gap = None
    while passing - failing > STEP_S:
        middle = (passing + failing) / 2
        ok, trial_gap = latch_trial(setup, kind, middle)
        if ok:
            passing, gap, seen_pass = middle, trial_gap, True
        else:
            failing, seen_fail = middle, True
    if not seen_pass:
        ok, gap = latch_trial(setup, kind, passing)
        if not ok:
            raise ModelError(f"latch {kind}: fails even at {passing * 1e9:g} ns")
    if not seen_fail:
        ok, _ = latch_trial(setup, kind, failing)
        if ok:
            raise ModelError(f"latch {kind}: passes already at {failing * 1e9:g} ns")
    print(f"model: latch {kind} {gap * 1e9:.3f} ns", flush=True)
    return gap * 1e9


# Model in Icarus
def icarus_parameters(parameters):
    return [f"-Paccess_tb.{name}={parameters[name]:.6g}" for name in PARAMETERS]


def model_access(parameters, folder):
    """Access time of the model on the access bench's read: from each rising edge to the change of Q that a
    read makes, where Q held a known word before."""
    vectors = folder / "access_vectors.txt"
    vectors.write_text(pattern.vectors(pattern.access_cycles()))
    binary = folder / "access_tb.vvp"
    sources = [ROOT / "model" / "tb" / "access_tb.sv", ROOT / "model" / "dawra.sv"]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *icarus_parameters(parameters),
                               *map(str, sources)], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise ModelError("iverilog failed: " + (compile_.stderr or compile_.stdout).strip())
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True)
    (folder / "access_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish" not in run.stdout + run.stderr:
        raise ModelError(f"the model's access run failed (log {folder / 'access_tb.log'})")
    edges, changes = [], []
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["edge"]:
            edges.append(float(words[1]))
        elif words[:1] == ["q"]:
            changes.append((float(words[1]), words[2].lower()))
    times, previous = [], None
    for time, word in changes:
        if previous is not None and "x" not in previous and "x" not in word and word != previous:
            edge = max([edge for edge in edges if edge <= time], default=None)
            if edge is None:
                raise ModelError("Q changed before the first rising edge")
            times.append(time - edge)
        previous = word
    if len(times) < 2:
        raise ModelError(f"the model's read gave {len(times)} changes of Q, the access bench reads two")
    return max(times)


def model_check(parameters, folder):
    """Misses of the model's self-checking bench with this corner's parameters."""
    options = [f"-Pdawra_model_tb.{name}={parameters[name]:.6g}" for name in PARAMETERS]
    run = subprocess.run(["sh", str(ROOT / "model" / "tb" / "run_check.sh"), str(folder / "check"), *options],
                         capture_output=True, text=True)
    (folder / "check.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^check_failures = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise ModelError(f"the model's own bench failed (log {folder / 'check.log'})")
    print(f"model: own bench of the model, {found[-1]} misses", flush=True)
    return int(found[-1])


# Committed table
LINE = re.compile(r"^`define DAWRA_(\w+)\s+(.*)$")
ENTRY = re.compile(r"\.(\w+)\(([^()]*)\)")


def read_table(path=TABLE):
    table = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        entries = dict(ENTRY.findall(match.group(2)))
        if sorted(entries) != sorted(PARAMETERS):
            raise ModelError(f"{path}: corner {match.group(1)} does not give exactly {', '.join(PARAMETERS)}")
        try:
            table[match.group(1).lower()] = {name: float(value) for name, value in entries.items()}
        except ValueError:
            raise ModelError(f"{path}: corner {match.group(1)} has a value that is not a number")
    if not table:
        raise ModelError(f"{path}: no corner found")
    return table


def write_table(rows, path=TABLE):
    lines = ["// Generated by `make model-table` (tools/model.py table) from the model bench at every corner; do not edit.",
             "// Each corner's parameters of model/dawra.sv, measured on the transistors by the model bench at the",
             "// corner's own supply and temperature: tt 1.2 V 25 C, ss and sf 1.08 V -40 C, ff 1.32 V 125 C, fs 1.08 V 125 C.",
             "// Use them as dawra #(`DAWRA_SS) memory (...);"]
    for corner in CORNERS:
        entries = ", ".join(f".{name}({rows[corner][name]:.4g})" for name in PARAMETERS)
        lines.append(f"`define DAWRA_{corner.upper()} {entries}")
    Path(path).write_text("\n".join(lines) + "\n")


def misses(parameters, committed):
    """Parameters of a run that lie outside the tolerance of the committed table."""
    found = []
    for name in PARAMETERS:
        run, table = parameters[name], committed[name]
        allowed = TOLERANCE * abs(table)
        if name in ("T_SETUP_NS", "T_HOLD_NS", "T_RECOVERY_NS"):
            allowed = max(allowed, TIME_FLOOR_NS)
        if not abs(run - table) <= allowed:
            found.append(f"{name} {run:.4g} against {table:.4g}")
    return found


def parameter_file(parameters, folder):
    path = folder / "parameters.txt"
    path.write_text("".join(f"{name} = {parameters[name]:.6g}\n" for name in PARAMETERS))
    return path


def read_parameter_file(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    if sorted(values) != sorted(PARAMETERS):
        raise ModelError(f"{path} does not give exactly {', '.join(PARAMETERS)}")
    return values


# Commands
def run_bench():
    setup = qcrit.setup_from_env("ngspice", False)
    qcrit.require_blocks(setup, {"bitcell", "write_driver", "control_latch", "row_decoder", "timing", "precharge"})
    folder = setup.workdir
    t_access, t_write = transistor_timing(setup)
    print(f"model: transistors read in {t_access:.3f} ns and write in {t_write:.3f} ns", flush=True)

    strike = qcrit.Setup(setup.header, setup.netlist, folder / "qcrit", setup.corner, setup.vdd, setup.temp)
    strike.workdir.mkdir(exist_ok=True)
    charge = least_charge(strike)

    latch = qcrit.Setup(setup.header, setup.netlist, folder / "latch", setup.corner, setup.vdd, setup.temp)
    latch.workdir.mkdir(exist_ok=True)
    times = {kind: latch_search(latch, kind) for kind in SEARCHES}

    # The latches keep what their gate nodes held before the edge, so the measured hold time is negative.
    # The model takes no negative hold, which leaves a change at the edge itself unsure.
    parameters = {"T_ACCESS_NS": t_access, "T_WRITE_NS": t_write, "QCRIT_FC": charge,
                  "T_SETUP_NS": times["setup"], "T_HOLD_NS": max(times["hold"], 0.0),
                  "T_RECOVERY_NS": times["recovery"]}
    parameter_file(parameters, folder)
    print(f"t_access_ns = {t_access:.4g}")
    print(f"t_write_ns = {t_write:.4g}")
    print(f"qcrit_fc = {charge:.4g}")
    print(f"t_setup_ns = {times['setup']:.4g}")
    print(f"t_hold_ns = {times['hold']:.4g}")
    print(f"t_recovery_ns = {times['recovery']:.4g}", flush=True)

    # Compare with the committed table first, so that its misses are printed even when the model
    # cannot be timed at these figures.
    committed = read_table().get(setup.corner.split("_")[0])
    if committed is None:
        raise ModelError(f"the committed table has no corner {setup.corner}")
    missed = misses(parameters, committed)
    for line in missed:
        print(f"model: the committed table differs: {line}", flush=True)
    print(f"table_misses = {len(missed)}", flush=True)

    check = model_check(parameters, folder)
    print(f"check_failures = {check}", flush=True)

    access = model_access(parameters, folder)
    error = abs(access - t_access) / t_access * 100
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {usage.ru_utime + usage.ru_stime:.1f} s CPU in simulators", flush=True)
    print(f"t_access_model_ns = {access:.4g}")
    print(f"access_error_pct = {error:.3g}")


def find_parameter_files(folder):
    found = {}
    for path in sorted(Path(folder).rglob("parameters.txt")):
        corner = path.parent.name.split("_")[0]
        if corner in found:
            raise ModelError(f"two runs of corner {corner} under {folder}")
        found[corner] = read_parameter_file(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ModelError(f"no run of corner(s) {', '.join(missing)} under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    sub.add_parser("run", help="measure the parameters at the corner that signoff sets and compare the model")
    table = sub.add_parser("table", help="write the committed table from the runs of every corner under a folder")
    table.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            run_bench()
        else:
            write_table(find_parameter_files(args.folder))
            print(f"model: wrote {TABLE.relative_to(ROOT)}")
    except (ModelError, qcrit.QcritError, OSError, ValueError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
