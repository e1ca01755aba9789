#!/usr/bin/env python3
"""Write the results tables of the README and the datasheet from the last `signoff run signoff/ronhold.toml`."""

import csv
import datetime
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ronhold.generated import MarkerError, replace_between  # noqa: E402

REPORT = ROOT / "build" / "signoff" / "ronhold" / "report.json"
VALUES = ROOT / "build" / "signoff" / "ronhold" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "ronhold.limits.toml"
CONFIG = ROOT / "signoff" / "ronhold.toml"
SPEC = ROOT / "build" / "signoff" / "ronhold" / "spec"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
RESULTS = ROOT / "doc" / "results.rst"
BEGIN = "<!-- results table begins: written by scripts/results_table.py -->"
END = "<!-- results table ends -->"
SHEET_BEGIN = ".. {} table begins (written by scripts/results_table.py)"
SHEET_END = ".. {} table ends"

# the model bench's figures in the datasheet, with their headings
MODEL_FIGURES = (("model_sfdr_db", "Model SFDR dB"), ("sfdr_db", "Transistor SFDR dB"),
                 ("sfdr_error_db", "Difference dB"), ("model_sfdr_noise_db", "Model SFDR, noise on, dB"),
                 ("track_bw_ghz", "Two-pole bandwidth GHz"), ("track_q", "Two-pole Q"),
                 ("inbuf_hd3_db", "inbuf HD3 dBc"), ("efdiff_hd3_db", "efdiff HD3 dBc"),
                 ("outbuf_hd3_db", "outbuf HD3 dBc"), ("outbuf_hd3_deg", "outbuf HD3 degrees"),
                 ("i_tail_ma", "I_T1 mA"), ("c_hold_ff", "C_H fF"),
                 ("equation4_hd3_db", "Equation (4) HD3 dBc"), ("followers_hd3_db", "Followers HD3 dBc"),
                 ("t2h_hd3_db", "Track-to-hold HD3 dBc"), ("ft_code0_db", "Feedthrough, code 0, dB"),
                 ("ft_trimmed_db", "Feedthrough line at the code, dB"),
                 ("ft_code15_db", "Feedthrough, code 15, dB"), ("droop_model_mv", "Droop mV in 50 ps"),
                 ("noise_hold_uv", "Held noise uV rms"))
# the record's and the model's third harmonic at four places along the chain
for node, where in (("bufs", "inbuf output"), ("qbs", "Q1 bases"), ("holds", "hold nodes"),
                    ("outs", "outputs")):
    MODEL_FIGURES += ((f"hd3_record_{node}_dbc", f"Record HD3 at the {where}, dBc"),
                      (f"hd3_record_{node}_deg", f"Record HD3 at the {where}, degrees"),
                      (f"hd3_model_{node}_dbc", f"Model HD3 at the {where}, dBc"),
                      (f"hd3_model_{node}_deg", f"Model HD3 at the {where}, degrees"))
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


def rst_table(header, body):
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def run_line(report):
    made = datetime.datetime.fromtimestamp(REPORT.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"`signoff run signoff/ronhold.toml` (signoff {report['version']}) on {made}, verdict {report['verdict']}"


def sheet_results(report):
    found = figures()
    body = []
    for row in rows():
        values = found.get(row["name"], {})
        source = "model and extracted core" if row["name"] == "model" else "extracted core"
        body.append([row["name"], limit(row)] + [cell(values.get(corner, []), row) or "-"
                                                 for corner in (*CORNERS, "mismatch")]
                    + [status(report, row["name"], row.get("stretch")), source])
    return ("From " + run_line(report) + ". Every transistor figure runs with ronhold_core drawn and "
            "extracted (capacitance only) and the other blocks from their schematics with estimated wire "
            "loads. Mismatch runs are at tt with fixed seeds.\n\n"
            + rst_table(["Row", "Limit", *CORNERS, "Mismatch", "Status", "Source"], body))


def printed(bench, corner, name):
    """A figure that a bench's measurement printed at one corner, from its log."""
    log = SPEC / bench / corner / "post.log"
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M) if log.is_file() else []
    if len(found) != 1:
        raise MarkerError(f"{log} gives {len(found)} values of {name}, one expected")
    return float(found[0])


def sheet_feedthrough(report):
    body = [[corner, f"{printed('holdft', corner, 'ft_untrimmed_db'):.1f}",
             f"{printed('holdft', corner, 'ft_db'):.1f}"] for corner in CORNERS]
    return ("Hold-mode feedthrough of a full-scale 4.84375 GHz tone at the outputs, from the holdft bench of "
            + run_line(report) + ", with the core extracted.\n\n"
            + rst_table(["Corner", "Code 0 dB", "Committed code dB"], body))


def sheet_model(report):
    records = {}
    for corner in CORNERS:
        path = SPEC / "model" / corner / "model_parameters.json"
        if not path.is_file():
            raise MarkerError(f"{path} is missing")
        records[corner] = json.loads(path.read_text())["figures"]
    body = [[heading] + [f"{records[corner][name]:.4g}" for corner in CORNERS] for name, heading in MODEL_FIGURES]
    return ("The model bench of " + run_line(report) + ", at every corner with the core extracted. The "
            "HD3 figures are at full scale and 4.84375 GHz, inbuf and efdiff each for the block "
            "alone, outbuf as its fitted term at the hold nodes' amplitude.\n\n"
            + rst_table(["Figure", *CORNERS], body))


def model_times(report):
    body = []
    for corner in CORNERS:
        log = SPEC / "model" / corner / "command.log"
        found = re.findall(r"^ngspice and Icarus used (\S+) CPU-minutes$", log.read_text(), re.M) \
            if log.is_file() else []
        if len(found) != 1:
            raise MarkerError(f"{log} gives {len(found)} CPU times, one expected")
        error = json.loads((SPEC / "model" / corner / "model_parameters.json").read_text())["figures"]
        body.append([corner, found[0], f"{error['sfdr_error_db']:.2f}"])
    return ("From " + run_line(report) + ".\n\n"
            + rst_table(["Corner", "CPU-minutes", "sfdr_error_db"], body))


def main():
    for path in (REPORT, VALUES, LIMITS, CONFIG, README, DATASHEET):
        if not path.is_file():
            print(f"results_table: {path} is missing; run `signoff run signoff/ronhold.toml` first", file=sys.stderr)
            return 1
    report = json.loads(REPORT.read_text())
    try:
        replace_between(README, BEGIN, END, table(report))
        for name, body in (("results", sheet_results), ("feedthrough", sheet_feedthrough), ("model", sheet_model)):
            replace_between(DATASHEET, SHEET_BEGIN.format(name), SHEET_END.format(name), f"\n{body(report)}\n")
        replace_between(RESULTS, ".. model times begin (written by scripts/results_table.py)",
                        ".. model times end", f"\n{model_times(report)}\n")
    except MarkerError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
