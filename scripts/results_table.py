#!/usr/bin/env python3
"""Print the README results table from the last `signoff run signoff/sanquil.toml`."""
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


def main() -> int:
    if not VALUES.exists():
        print(f"{VALUES} is missing; run `signoff run signoff/sanquil.toml` first", file=sys.stderr)
        return 1
    specs = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
    values = {}
    with VALUES.open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)

    print("| row | bench | limit | unit | tt | slow_cold | fast_hot | view |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in specs:
        rows = values.get(spec["name"], [])
        cells = []
        judged = spec.get("corners", CORNERS)
        for corner in CORNERS:
            found = [r for r in rows if r["where"].split(",")[0].strip() == corner]
            if found:
                cells.append(", ".join(f"{float(r['value']):.4g}" for r in found))
            else:
                cells.append("not run" if corner in judged else "")
        view = sorted({r["netlist"] for r in rows}) or ["none"]
        bench = spec["figure"].split(".")[0]
        print(f"| {spec['name']} | {bench} | {limit_text(spec)} | {spec.get('unit', '')} | "
              + " | ".join(cells) + f" | {', '.join(view)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
