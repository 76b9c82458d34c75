#!/usr/bin/env python3
"""Critical charge and write time of the drawn column against the length of its latch resistors."""

import argparse
import concurrent.futures
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("bitcell", "write_driver", "sense_amp")
CONFIG = "offline/crossings.toml"
# bench, corners, row read from it, limit, and whether the limit is a least value
RUNS = [("qcrit", "fs", "qcrit", 40.0, True), ("qcrit", "ss_bcs", "qcrit", 40.0, True),
        ("write", "ss", "write_time", 8.0, False), ("write", "sf", "write_time", 8.0, False)]


def set_length(folder, length):
    """Set the drawn length of every latch resistor of the column, in the layout and in the schematics."""
    layout = folder / "layout" / "column.py"
    text, count = re.subn(r"^CELL_RESISTOR = .*$", f"CELL_RESISTOR = {length}", layout.read_text(), flags=re.M)
    if count != 1:
        raise ValueError("layout/column.py has no single CELL_RESISTOR line")
    layout.write_text(text)
    for cell in DRAWN:
        path = folder / "cells" / f"{cell}.sp"
        lines = path.read_text().split("\n")
        changed = 0
        for index, line in enumerate(lines):
            if re.match(r"^X\S+ \S+ \S+ \S+ rhigh ", line):
                bends = re.search(r"\bb=(\d+)", line)
                stripes = int(bends.group(1)) + 1 if bends else 1
                lines[index] = re.sub(r"\bl=\S+", f"l={length / stripes:.6g}e-6", line, count=1)
                changed += 1
        if changed != 2:
            raise ValueError(f"cells/{cell}.sp has {changed} rhigh lines, not 2")
        path.write_text("\n".join(lines))


def prepare(length, base):
    """A copy of the project with the given resistor length, drawn."""
    folder = base / f"length_{length:g}"
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    for name in files:
        source = ROOT / name
        if source.is_file() and not name.startswith("build/"):
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    set_length(folder, length)
    subprocess.run([sys.executable, "layout/column.py", "build/layout"], cwd=folder, check=True,
                   capture_output=True, text=True)
    return folder


def simulate(folder, bench, corner):
    """One bench at one corner in the copy, on one core; the rows' values by name."""
    out = folder / "build" / f"{bench}_{corner}"
    run = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, bench, "--corner", corner],
                         cwd=folder, capture_output=True, text=True)
    (folder / "build" / f"{bench}_{corner}.log").write_text(run.stdout + run.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise ValueError(f"{bench} at {corner} in {folder.name} wrote no values (exit {run.returncode})")
    rows = {}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{bench} at {corner} in {folder.name}: {row['row']} is {row['value']}")
            rows.setdefault(row["row"], []).append(value)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lengths", nargs="+", type=float, help="drawn lengths of one resistor in um")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/resistor_sweep")
    args = parser.parse_args()
    base = (ROOT / args.out).resolve()
    base.mkdir(parents=True, exist_ok=True)

    # draw one copy for each length
    folders = {}
    for length in args.lengths:
        print(f"resistor sweep: drawing {length:g} um", flush=True)
        folders[length] = prepare(length, base)

    # run every bench at every corner and length, one core each
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(simulate, folders[length], bench, corner): (length, bench, corner, row, limit, least)
                for length in args.lengths for bench, corner, row, limit, least in RUNS}
        for job in concurrent.futures.as_completed(jobs):
            length, bench, corner, row, limit, least = jobs[job]
            try:
                values = job.result().get(row)
                if not values:
                    raise ValueError(f"{bench} at {corner} printed no {row}")
                value = min(values) if least else max(values)
                results[length, corner] = value
                print(f"resistor sweep: {length:g} um, {row} at {corner}: {value:.4g}", flush=True)
            except (OSError, ValueError) as error:
                failures.append(f"{length:g} um, {bench} at {corner}: {error}")
                print(f"resistor sweep: FAILED {failures[-1]}", flush=True)

    # print the table with the margin to each limit
    corners = [corner for _, corner, _, _, _ in RUNS]
    print("| Length (um) | qcrit fs 125 C (fC) | qcrit ss_bcs 125 C (fC) | write ss -40 C (ns) | write sf -40 C (ns) |")
    print("|---|---|---|---|---|")
    for length in args.lengths:
        cells = []
        for _, corner, _, limit, least in RUNS:
            value = results.get((length, corner))
            if value is None:
                cells.append("failed")
                continue
            margin = (value - limit) if least else (limit - value)
            cells.append(f"{value:.2f} ({margin:+.2f})")
        print(f"| {length:g} | " + " | ".join(cells) + " |")
    print("Margins in parentheses are to 40 fC and 8 ns; a negative margin misses the limit.")
    if failures:
        print(f"resistor sweep: {len(failures)} of {len(args.lengths) * len(corners)} runs failed")
        sys.exit(1)


if __name__ == "__main__":
    main()
