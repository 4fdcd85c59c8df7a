#!/usr/bin/env python3
"""Print the README results table from the last `signoff run signoff/sanquil.toml`.

With --schematic VALUES, print instead the table of the design notes that sets each figure of that
run against the one in VALUES, the values.csv of a run of the same configuration on the schematic.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "sanquil" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "sanquil.limits.toml"
CONFIG = ROOT / "signoff" / "sanquil.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts) or "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def read_values(path: Path) -> dict:
    if not path.exists():
        raise SystemExit(f"{path} is missing; run `signoff run signoff/sanquil.toml` first")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    return values


def corner_text(rows, corner, judged):
    found = [r for r in rows if r["where"].split(",")[0].strip() == corner]
    if found:
        return ", ".join(f"{float(r['value']):.4g}" for r in found)
    return "not run" if corner in judged else ""


def comparison(specs, extracted, schematic):
    """One line a row: each corner's figure on the extraction and on the schematic."""
    print("| row | limit | unit | " + " | ".join(f"{c} extracted | {c} schematic" for c in CORNERS) + " |")
    print("|---|---|---|" + "---|---|" * len(CORNERS))
    for spec in specs:
        judged = spec.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            cells.append(corner_text(extracted.get(spec["name"], []), corner, judged))
            cells.append(corner_text(schematic.get(spec["name"], []), corner, judged))
        print(f"| {spec['name']} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + " |")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of the run to print")
    parser.add_argument("--schematic", type=Path, help="values.csv of the same configuration on the schematic")
    args = parser.parse_args()
    specs = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
    values = read_values(args.values)
    if args.schematic:
        comparison(specs, values, read_values(args.schematic))
        return 0

    print("| row | bench | limit | unit | tt | slow_cold | fast_hot | view |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in specs:
        rows = values.get(spec["name"], [])
        judged = spec.get("corners", CORNERS)
        cells = [corner_text(rows, corner, judged) for corner in CORNERS]
        view = sorted({r["netlist"] for r in rows}) or ["none"]
        bench = spec["figure"].split(".")[0]
        print(f"| {spec['name']} | {bench} | {limit_text(spec)} | {spec.get('unit', '')} | "
              + " | ".join(cells) + f" | {', '.join(view)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
