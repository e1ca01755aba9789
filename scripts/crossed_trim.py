#!/usr/bin/env python3
"""Sweep the 16 cancellation codes at the passive crossings and find the code that serves each part."""

import argparse
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ronhold.generated import MarkerError, replace_between  # noqa: E402

CONFIG = "signoff/crossed/ronhold_crossed.toml"
CODES = range(16)
READ_LIMIT_DB = -34.0

# one part at its two temperatures
PARTS = {"fast passives": ("slow_cold_fast_passives", "slow_hot_fast_passives"),
         "slow passives": ("fast_cold_slow_passives", "fast_hot_slow_passives")}
CROSSINGS = tuple(crossing for pair in PARTS.values() for crossing in pair)

CODE_FILE = ROOT / "benches" / "trim_code.inc"
OUT = ROOT / "build" / "crossed_trim"
RESULTS = ROOT / "doc" / "results.rst"
BEGIN = ".. crossed trim table begins (written by scripts/crossed_trim.py)"
END = ".. crossed trim table ends"
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossedTrimError(RuntimeError):
    pass


# runs and their figures

def simulate(bench, crossings, codes, out, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(crossings), "--samples", "0",
               "--at", "trim_code=" + ",".join(map(str, codes)), "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits 1 when a figure misses a row, which most codes do here; a run that
    # left a code without its figure is found by parse()
    if done.returncode not in (0, 1):
        raise CrossedTrimError(f"{' '.join(command)} exited with {done.returncode}:\n"
                               f"{done.stdout}{done.stderr}")
    try:
        return parse(done.stdout, bench, FIGURES[bench], crossings, codes)
    except CrossedTrimError as error:
        raise CrossedTrimError(f"{' '.join(command)}: {error}\n{done.stdout}{done.stderr}") from None


FIGURES = {"holdft": "ft_db", "sfdr": "ft_read_db"}


def parse(text, bench, figure, crossings, codes):
    """The figure of every crossing and code from signoff sim's printout; every pair must have it."""
    line = re.compile(rf"^{bench} (\S+) trim_code=(\d+)(?:\.0)?: (.*)$", re.M)
    printed = {}
    for crossing, code, figures in line.findall(text):
        printed.setdefault((crossing, int(code)), []).append(figures)

    found = {}
    for key, lines in printed.items():
        values = [value for figures in lines
                  for value in re.findall(rf"\b{figure}=({NUMBER})(?=,|\s|$)", figures)]
        if len(values) != 1:
            raise CrossedTrimError(f"{key[0]} code {key[1]} gave no single {figure}: {' | '.join(lines)}")
        found[key] = float(values[0])

    missing = [f"{crossing} code {code}" for crossing in crossings for code in codes
               if (crossing, code) not in found]
    if missing:
        raise CrossedTrimError(f"no {figure} for {', '.join(missing)}")
    return {key: value for key, value in found.items() if key[0] in crossings and key[1] in codes}


def tt_code():
    match = re.search(r"^\.param trim_code=(\d+)\s*$", CODE_FILE.read_text(), re.M)
    if not match:
        raise CrossedTrimError(f"{CODE_FILE.relative_to(ROOT)} sets no trim_code")
    return int(match.group(1))


# choices

def pair_choice(holdft, pair):
    """The code whose worse feedthrough over the part's two temperatures is least."""
    return min(CODES, key=lambda code: (max(holdft[(crossing, code)] for crossing in pair), code))


def walk(read, start):
    """Codes from start towards the least feedthrough at the read, until one meets READ_LIMIT_DB.

    The residual is a fixed term plus the code times a unit's, so its magnitude has one minimum
    over the codes, and a step that reads no lower than the last ends the search for the whole range.
    """
    found = {start: read(start)}
    if found[start] <= READ_LIMIT_DB:
        return found
    for code in (start - 1, start + 1):
        if code in CODES:
            found[code] = read(code)
    best = min(found, key=lambda code: (found[code], code))
    if best == start:
        return found
    step = best - start
    while found[best] > READ_LIMIT_DB and best + step in CODES:
        code = best + step
        found[code] = read(code)
        if found[code] >= found[best]:
            break
        best = code
    return found


def closest(found):
    return min(found, key=lambda code: (found[code], code))


def part_at_read(reads, pair):
    """The code read at both temperatures whose worse feedthrough at the read is least, or None."""
    both = [code for code in CODES if all((crossing, code) in reads for crossing in pair)]
    if not both:
        return None
    return min(both, key=lambda code: (max(reads[(crossing, code)] for crossing in pair), code))


def fill_between(pair, reads):
    """Codes from one temperature's closest code to the other's, each still unread at a crossing.

    Each temperature's feedthrough falls towards its own closest code, so the worse of the two
    is least somewhere between them."""
    ends = [closest({code: value for (crossing, code), value in reads.items() if crossing == one})
            for one in pair]
    return [(crossing, code) for code in range(min(ends), max(ends) + 1) for crossing in pair
            if (crossing, code) not in reads]


# the sweep

class Reader:
    """sfdr runs of one crossing and code each, at most jobs of them at a time."""

    def __init__(self, jobs):
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.reads = {}

    def __call__(self, crossing, code):
        with self.lock:
            if (crossing, code) in self.reads:
                return self.reads[(crossing, code)]
        with self.slots:
            value = simulate("sfdr", [crossing], [code], OUT / "sfdr" / f"{crossing}-{code}", 1)
        with self.lock:
            self.reads.update(value)
            print(f"sfdr {crossing} code {code}: ft_read {value[(crossing, code)]:.2f} dB", flush=True)
            return value[(crossing, code)]


def read_crossings(chosen, tt, jobs):
    reader = Reader(jobs)

    def search(crossing, start):
        reader(crossing, tt)
        return walk(lambda code: reader(crossing, code), start)

    with ThreadPoolExecutor(len(CROSSINGS)) as pool:
        searches = [pool.submit(search, crossing, chosen[part])
                    for part, pair in PARTS.items() for crossing in pair]
        for future in searches:
            future.result()
        fills = [pool.submit(reader, crossing, code)
                 for pair in PARTS.values() for crossing, code in fill_between(pair, reader.reads)]
        for future in fills:
            future.result()
    return reader.reads


# the table

def _simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def table(holdft, chosen, reads, tt, when):
    codes = f"{CODES[0]},...,{CODES[-1]}"
    text = ["", f"Generated by scripts/crossed_trim.py (``make crossed-trim``) on {when} from "
            f"``signoff sim {CONFIG} holdft --corner {','.join(CROSSINGS)} --at trim_code={codes}`` "
            f"and ``signoff sim {CONFIG} sfdr --corner CROSSING --at trim_code=N`` at each code "
            "read below. The worse column of each part is the larger of its two temperatures' "
            "feedthrough, and the part's code is the one where it is least.", ""]

    header = ["Code"] + [f"{crossing} dB" for crossing in CROSSINGS] + [f"Worse, {part}" for part in PARTS]
    rows = []
    for code in CODES:
        row = [str(code)] + [f"{holdft[(crossing, code)]:.2f}" for crossing in CROSSINGS]
        for part, pair in PARTS.items():
            worse = max(holdft[(crossing, code)] for crossing in pair)
            row.append(f"{worse:.2f}" + (" (chosen)" if code == chosen[part] else ""))
        rows.append(row)
    text += _simple_table(header, rows) + [""]

    text += [f"Feedthrough at the read (sfdr's ft_read_db) at each part's code and at the typical "
             f"corner's code {tt}, and the codes read around them:", ""]
    header = ["Crossing", "Part's code", "FT read dB", f"Code {tt} dB", "Closest code", "Its FT read dB",
              "Codes read (dB)"]
    rows = []
    for part, pair in PARTS.items():
        for crossing in pair:
            mine = {code: value for (where, code), value in reads.items() if where == crossing}
            best = closest(mine)
            rows.append([crossing, str(chosen[part]), f"{mine[chosen[part]]:.2f}", f"{mine[tt]:.2f}",
                         str(best), f"{mine[best]:.2f}",
                         ", ".join(f"{code}: {mine[code]:.1f}" for code in sorted(mine))])
    text += _simple_table(header, rows) + [""]

    for part, pair in PARTS.items():
        code = part_at_read(reads, pair)
        worse = max(reads[(crossing, code)] for crossing in pair)
        verdict = "meets" if worse <= READ_LIMIT_DB else "misses"
        text.append(f"For the part with {part}, the code read at both temperatures with the least "
                    f"worse feedthrough at the read is {code} ({worse:.2f} dB), which {verdict} "
                    f"{READ_LIMIT_DB:g} dB.")
    for crossing in CROSSINGS:
        mine = {code: value for (where, code), value in reads.items() if where == crossing}
        best = closest(mine)
        if mine[best] > READ_LIMIT_DB:
            text.append(f"No code of the 4-bit range reaches {READ_LIMIT_DB:g} dB at the read at "
                        f"{crossing}; code {best} comes closest ({mine[best]:.2f} dB).")
    return "\n".join(text + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at a time")
    args = parser.parse_args(argv)
    try:
        tt = tt_code()
        holdft = simulate("holdft", CROSSINGS, CODES, OUT / "holdft", args.jobs)
        chosen = {part: pair_choice(holdft, pair) for part, pair in PARTS.items()}
        for part, code in chosen.items():
            print(f"{part}: code {code} from holdft", flush=True)
        reads = read_crossings(chosen, tt, args.jobs)
        replace_between(RESULTS, BEGIN, END, table(holdft, chosen, reads, tt, date.today().isoformat()))
    except (CrossedTrimError, MarkerError, OSError) as error:
        print(f"crossed-trim: {error}", file=sys.stderr)
        return 1
    print(f"table written to {RESULTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
