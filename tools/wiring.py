#!/usr/bin/env python3
"""Wiring of the drawn column's nets against the wiring budget."""

import argparse
import re
import sys
from pathlib import Path

ROWS = 16
NETLIST = "build/signoff/column/netlists/column.spice"

# name, nets, most wiring of each net in fF (None: no bound), largest difference of a pair
BUDGET = [
    ("BL, BLB", [("bl", "blb")], 30.0, 0.10),
    ("SN, SNB", [("xsa_sn", "xsa_snb")], 8.0, 0.05),
    ("cell Q, QB", [(f"xcell{row}_q", f"xcell{row}_qb") for row in range(ROWS)], None, 0.10),
    ("cell QG, QBG", [(f"xcell{row}_qg", f"xcell{row}_qbg") for row in range(ROWS)], None, 0.10),
    ("data latch LQ, LQB", [("xwd_lq", "xwd_lqb")], 8.0, 0.10),
    ("data latch LQG, LQBG", [("xwd_lqg", "xwd_lqbg")], None, 0.10),
    ("output latch OQ, OQB", [("xsa_oq", "xsa_oqb")], 8.0, 0.10),
    ("output latch OQG, OQBG", [("xsa_oqg", "xsa_oqbg")], None, 0.10),
    ("PCH_N", ["PCH_N"], 4.0, None),
    ("ISO", ["ISO"], 4.0, None),
    ("SAE", ["SAE"], 4.0, None),
    ("WEN", ["WEN"], 4.0, None),
    ("DLE", ["DLE"], 4.0, None),
    ("WL, each cell", [f"WL{row}" for row in range(ROWS)], 2.5, None),
    ("VDDC, each cell", [f"VDDC{row}" for row in range(ROWS)], 2.5, None),
    ("SAEB", ["xsa_saeb"], 5.0, None),
    ("DLEN", ["xwd_dlen"], 5.0, None),
    ("WENN", ["xwd_wenn"], 5.0, None),
    ("SNX, SNBX", ["xsa_snx", "xsa_snbx"], 5.0, None),
    ("DB, DT", ["xwd_db", "xwd_dt"], 5.0, None),
]

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(word):
    """A SPICE value in farads, such as 1.2e-15 or 1.2f."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)f?", word.lower())
    if not match:
        raise ValueError(f"cannot read the value {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(text):
    """Wiring of every net in fF: the sum of the extracted wiring capacitors (Cw) that touch it."""
    nets = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:2].lower() == "cw":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise ValueError(f"line {number} is a wiring capacitor that cannot be read: {line.strip()}")
        _, first, second, value = match.groups()
        femto = farads(value) * 1e15
        for net in {first, second}:
            nets[net] = nets.get(net, 0.0) + femto
    return nets


def mismatch(first, second):
    """Difference of a pair against the larger of the two."""
    larger = max(first, second)
    return 0.0 if larger == 0 else abs(first - second) / larger


def judge(nets):
    """One row a budget entry: its worst net, that net's wiring, and the worst pair difference."""
    rows = []
    for name, members, limit, tolerance in BUDGET:
        wanted = [net for member in members for net in (member if isinstance(member, tuple) else (member,))]
        missing = [net for net in wanted if net not in nets]
        if missing:
            raise ValueError(f"{name}: the netlist has no wiring on {', '.join(missing)}")
        worst = max(wanted, key=lambda net: nets[net])
        pair = None
        if tolerance is not None:
            pair = max(mismatch(nets[a], nets[b]) for a, b in members)
        over = (limit is not None and nets[worst] > limit) or (pair is not None and pair > tolerance)
        rows.append({"name": name, "net": worst, "fF": nets[worst], "limit": limit, "pair": pair,
                     "tolerance": tolerance, "over": over})
    return rows


def table(rows):
    lines = ["| Nets | Largest (net) | Wiring (fF) | Budget (fF) | Pair difference | Allowed | Result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        limit = "none" if row["limit"] is None else f"{row['limit']:.1f}"
        pair = "" if row["pair"] is None else f"{100 * row['pair']:.1f}%"
        allowed = "" if row["tolerance"] is None else f"{100 * row['tolerance']:.0f}%"
        result = "over" if row["over"] else "within"
        lines.append(f"| {row['name']} | {row['net']} | {row['fF']:.2f} | {limit} | {pair} | {allowed} | {result} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    args = parser.parse_args()

    # read the column's extracted netlist
    path = Path(args.netlist)
    print(f"wiring: reading {path}", flush=True)
    try:
        rows = judge(wiring(path.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"wiring: {error}")

    # print the budget table
    print(table(rows))
    over = [row["name"] for row in rows if row["over"]]
    print(f"wiring: {len(rows) - len(over)} of {len(rows)} entries within budget"
          + (f"; over: {', '.join(over)}" if over else ""))
    sys.exit(1 if over else 0)


if __name__ == "__main__":
    main()
