import argparse
import collections
import pathlib
import re
import sys

import gdstk

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.IGNORECASE)

# BUDGETS (fF)
TOTAL_LIMITS = {"INP": 10.0, "OUTP": 60.0, "OUTN": 60.0}
TO_INP_LIMIT = 0.02
SWITCHED = [f"xnet_plate{bit}" for bit in range(5)] + ["CRB"]
REPORTED = ["INP", "INN", "OUTP", "OUTN", "xnet_bridge", "CRB"]


def farads(text):
    match = VALUE.match(text)
    if not match:
        return None
    suffix = match.group(2).lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def read_couplings(path):
    if not path.is_file():
        sys.exit(f"wiring: {path} is missing; run 'signoff extract layout/ca_core.toml ca_core'")
    pairs = collections.Counter()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line[:1].upper() != "C":
            continue
        fields = line.split()
        value = farads(fields[3]) if len(fields) == 4 else None
        if value is None:
            sys.exit(f"wiring: {path}:{number}: cannot read the capacitor line '{line}'")
        pairs[tuple(sorted(fields[1:3]))] += value * 1e15
    if not pairs:
        sys.exit(f"wiring: {path} holds no capacitor lines")
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/ca_core.spice")
    parser.add_argument("--gds", default="build/layout/ca_core.gds")
    args = parser.parse_args()

    pairs = read_couplings(pathlib.Path(args.netlist))
    totals = collections.Counter()
    to_inp = {}
    for (first, second), value in pairs.items():
        totals[first] += value
        totals[second] += value
        if "INP" in (first, second) and first != second:
            to_inp[second if first == "INP" else first] = value

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"wiring: {gds} is missing; run 'make layout'")
    cells = gdstk.read_gds(str(gds)).top_level()
    if len(cells) != 1:
        sys.exit(f"wiring: {gds} has {len(cells)} top cells")
    (x0, y0), (x1, y1) = cells[0].bounding_box()

    print("wiring per net (fF)")
    for net, value in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"  {net:24s} {value:9.3f}")
    print("couplings onto INP (fF)")
    for net, value in sorted(to_inp.items(), key=lambda item: -item[1]):
        print(f"  {net:24s} {value:9.4f}")

    for net in REPORTED:
        print(f"{net.lower().removeprefix('xnet_')}_wiring_ff = {totals[net]:.1f}")
    for net in SWITCHED:
        print(f"{net.lower().removeprefix('xnet_')}_to_inp_ff = {to_inp.get(net, 0.0):.4f}")
    print(f"width_um = {x1 - x0:.1f}")
    print(f"height_um = {y1 - y0:.1f}")
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.0f}")

    failures = [f"{net} wiring {totals[net]:.1f} fF over {limit:g} fF"
                for net, limit in TOTAL_LIMITS.items() if totals[net] > limit]
    failures += [f"{net} to INP {to_inp[net]:.4f} fF over {TO_INP_LIMIT:g} fF"
                 for net in SWITCHED if to_inp.get(net, 0.0) > TO_INP_LIMIT]
    for failure in failures:
        print(f"over budget: {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
