#!/usr/bin/env python3
"""Write the README's results table from the last `signoff run signoff/ronhold.toml`."""

import csv
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ronhold.generated import MarkerError, replace_between  # noqa: E402

REPORT = ROOT / "build" / "signoff" / "ronhold" / "report.json"
VALUES = ROOT / "build" / "signoff" / "ronhold" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "ronhold.limits.toml"
CONFIG = ROOT / "signoff" / "ronhold.toml"
README = ROOT / "README.md"
BEGIN = "<!-- results table begins: written by scripts/results_table.py -->"
END = "<!-- results table ends -->"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def rows():
    """The specification's rows, then the project's own from the configuration."""
    import tomllib
    locked = tomllib.loads(LIMITS.read_text())["spec"]
    own = tomllib.loads(CONFIG.read_text()).get("spec", [])
    return locked + own


def limit(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    return (" and ".join(bounds) + " " + row.get("unit", "")).rstrip()


def figures():
    found = {}
    with VALUES.open() as stream:
        for line in csv.DictReader(stream):
            where = line["where"]
            corner = "mismatch" if "sample" in where else where.split()[0]
            found.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    return found


def status(report, name, stretch):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    item = items.get(name)
    if stretch:
        return "stretch, not gating"
    if item is None:
        return "not run"
    return {"pass": "met", "fail": "pending", "error": "pending"}.get(item["status"], item["status"])


def cell(values, row):
    if not values:
        return ""
    worst = min(values) if "min" in row else max(values)
    text = f"{worst:.4g}"
    return text if len(values) == 1 else f"{text} (worst of {len(values)})"


def table(report):
    found = figures()
    lines = ["| Row | Limit | tt | slow_cold | slow_hot | fast_hot | mismatch (tt) | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        values = found.get(row["name"], {})
        cells = [cell(values.get(corner, []), row) for corner in (*CORNERS, "mismatch")]
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {status(report, row['name'], row.get('stretch'))} |")
    made = datetime.datetime.fromtimestamp(REPORT.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines += ["", f"Run: `signoff run signoff/ronhold.toml` (signoff {report['version']}) on {made}, verdict "
              f"{report['verdict']}. Every row runs with ronhold_core drawn and extracted (capacitance only) and the "
              "other blocks from their schematics with estimated wire loads; s11, which the specification asks on "
              "the schematic, runs the same way. Rows below the specification's are the project's own."]
    return "\n".join(lines)


def main():
    for path in (REPORT, VALUES, LIMITS, CONFIG, README):
        if not path.is_file():
            print(f"results_table: {path} is missing; run `signoff run signoff/ronhold.toml` first", file=sys.stderr)
            return 1
    report = json.loads(REPORT.read_text())
    try:
        replace_between(README, BEGIN, END, table(report))
    except MarkerError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
