"""Block benches at the crossings"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "crossings" / "results.json"

PLL = "signoff/pll.toml"
RING = "signoff/ring.toml"
PLL_PASSIVES = "tests/cases/crossings.toml"
RING_PASSIVES = "tests/cases/crossings_ring.toml"

# Crossing name, words, configurations (PLL, ring), corner and off-corner settings
CROSSINGS = [
    ("slow_cold", "slow process at -40 C", (PLL, RING), "slow", ["temp=-40"]),
    ("fast_hot_low", "fast process at 85 C, both supplies at -5 %", (PLL, RING), "fast",
     ["temp=85", "vdd=1.14", "vdd33=3.135"]),
    ("fast_wcs_passives", "fast transistors, wcs resistors and capacitors", (PLL_PASSIVES, RING_PASSIVES),
     "fast_wcs_passives", []),
    ("slow_bcs_passives", "slow transistors, bcs resistors and capacitors", (PLL_PASSIVES, RING_PASSIVES),
     "slow_bcs_passives", []),
]

# Runs in order: label, bench and the configuration that holds it (0 PLL, 1 ring).
# The ring sweep is the PLL's long ring bench, after the block benches.
BENCHES = [("pump", "pump", 0), ("regulator", "regulator", 0), ("ring_reach", "ring", 1), ("spur", "spur", 0),
           ("detector", "detector", 0), ("divider", "divider", 0), ("supply", "supply", 0),
           ("ring_sweep", "ring", 0)]

# Views as values.csv names them. The ring is the only drawn block.
VIEWS = {"schematic": "schematic", "layout": "extracted ring, other blocks schematic"}

FIGURES = re.compile(r"^(\w+) ([^:]+): (\w+=.*)$", re.M)
SPREAD = re.compile(r"-?[\d.e+]+\.\.-?[\d.e+]+\(sigma [\d.e+-]+\)")
DRAWN = re.compile(r"\b(pll_\w+(?:, pll_\w+)*) extracted, other blocks schematic")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+)\s*(.*?) \(([^()]*)\) at (.+)$", re.M)


class RunError(ValueError):
    pass


def bench_of(label):
    return next((bench, config) for name, bench, config in BENCHES if name == label)


def command(crossing, label, out):
    """The signoff sim command line of one run at one crossing."""
    _, _, configs, corner, settings = crossing
    bench, config = bench_of(label)
    line = ["signoff", "sim", configs[config], bench, "--corner", corner]
    for setting in settings:
        line += ["--at", setting]
    return line + ["-j", "2", "--out", str(out)]


def benches_of(config):
    """Bench names of a configuration, through its includes."""
    path = ROOT / config
    if not path.is_file():
        raise RunError(f"{config} does not exist")
    data = tomllib.loads(path.read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    included = data.get("include", [])
    for inner in [included] if isinstance(included, str) else included:
        names += benches_of(inner)
    return names


def drawn_blocks(folder):
    """Blocks that a command bench says it simulated from their extraction, from its runs' logs."""
    blocks = set()
    for log in sorted(folder.glob("spec/*/*/command.log")):
        for match in DRAWN.finditer(log.read_text(errors="replace")):
            blocks.update(match.group(1).split(", "))
    return sorted(blocks)


def number_or_text(text):
    """A figure as a number. A mismatch summary (1416.2..1455.1(sigma 14.8)) stays text."""
    if SPREAD.fullmatch(text):
        return text
    return float(text)


def read_run(bench, output, values, drawn=()):
    """Figures of each condition and the rows of one signoff sim run, from its printout and its values.csv."""
    figures = {}
    for match in FIGURES.finditer(output):
        if match.group(1) == bench:
            condition = figures.setdefault(match.group(2), {})
            for pair in match.group(3).split(", "):
                key, _, number = pair.partition("=")
                condition[key] = number_or_text(number)
    views = {row["row"]: row["netlist"] for row in csv.DictReader(values.splitlines())} if values else {}

    # Take the view from the bench's own logs where it names an extracted block. values.csv gives
    # schematic for every bench of signoff/pll.toml, also those that simulate the drawn ring.
    rows = []
    for name, status, value, unit, limit, where in ROW.findall(output):
        rows.append({"row": name, "status": status, "value": float(value), "unit": unit, "limit": limit,
                     "where": where, "view": "layout" if drawn else views.get(name, ""),
                     "result": "pass" if status.startswith("met") else "miss"})
    if not rows:
        raise RunError(f"{bench}: no row was printed")
    unread = [text for text in output.splitlines() if text.startswith("row ") and not ROW.match(text)]
    if unread:
        raise RunError(f"{bench}: a row line can't be read: {unread[0]}")
    if not figures:
        raise RunError(f"{bench}: no figure line was printed")
    return figures, rows


def verdict(code, rows):
    if any(row["result"] == "miss" for row in rows):
        return "miss"
    return "pass" if code == 0 else "failed"


def run_one(crossing, label, available):
    name = crossing[0]
    bench, config = bench_of(label)
    out = ROOT / "build" / "crossings" / name / label
    line = command(crossing, label, out)
    record = {"crossing": name, "bench": label, "command": " ".join(line[:line.index("-j")])}
    if bench not in available[config]:
        record.update(verdict="not run", reason=f"{(PLL, RING)[config]} has no bench {bench} yet")
        return record

    # run the bench, keeping its printout beside the run folder
    log = out.parent / f"{label}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for text in process.stdout:
            stream.write(text)
            print(f"    {text.rstrip()}", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    record.update(code=code, wall_s=round(time.time() - started, 1), cpu_s=round(usage.ru_utime + usage.ru_stime, 1),
                  log=str(log.relative_to(ROOT)))
    return judge(record)


def judge(record):
    """Figures, rows and verdict of a run, from its kept printout and run folder."""
    bench, _ = bench_of(record["bench"])
    out = ROOT / "build" / "crossings" / record["crossing"] / record["bench"]
    output = (ROOT / record["log"]).read_text(errors="replace")
    values = out / "spec" / "values.csv"
    for key in ("figures", "rows", "reason"):
        record.pop(key, None)
    try:
        figures, rows = read_run(bench, output, values.read_text() if values.is_file() else "", drawn_blocks(out))
    except ValueError as error:
        tail = [text for text in output.splitlines() if text.strip()][-3:]
        record.update(verdict="failed", reason=f"{error}; exit code {record['code']}; last lines: {' | '.join(tail)}")
        return record
    record.update(figures=figures, rows=rows, verdict=verdict(record["code"], rows))
    return record


def load(path):
    if not path.is_file():
        return []
    return json.loads(path.read_text())


def save(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(records, indent=1) + "\n")


def merged(paths):
    """The records of several results files. A later file's run replaces an earlier one's."""
    found = {}
    for path in paths:
        if not path.is_file():
            raise RunError(f"{path} does not exist")
        for record in load(path):
            found[(record["crossing"], record["bench"])] = record
    return list(found.values())


def in_order(records, labels=None):
    """Every run in order, bench first, then crossing. A run with no record is entered as not run."""
    found = {(record["bench"], record["crossing"]): record for record in records}
    ordered = []
    for label, _, _ in BENCHES:
        if labels and label not in labels:
            continue
        for crossing in CROSSINGS:
            line = command(crossing, label, "")
            ordered.append(found.get((label, crossing[0]), {
                "crossing": crossing[0], "bench": label, "command": " ".join(line[:line.index("-j")]),
                "verdict": "not run", "reason": "no run has been made"}))
    return ordered


def table(records, labels=None):
    """The results as the rows of a reST list-table."""
    lines = []
    for record in in_order(records, labels):
        cells = [record["crossing"], record["bench"]]
        if record["verdict"] in ("not run", "failed"):
            lines.append(cells + ["", "", "", record["verdict"], "", f"``{record['command']}``"])
            continue
        for row in record["rows"]:
            figure = f"{row['value']:g} {row['unit']}".strip()
            view = VIEWS.get(row["view"], row["view"])
            lines.append(cells + [row["row"], figure, row["limit"], row["result"], view, f"``{record['command']}``"])
    return list_rows(lines)


def short_reason(reason):
    """A failed run's reason for the table: the error and the logs that signoff names, without its printout."""
    error, _, printout = reason.partition("; last lines: ")
    logs = [log for log in dict.fromkeys(re.findall(r"see (\S+command\.log)", printout)) if log not in error]
    text = error + (f"; see {', '.join(logs)}" if logs else "")
    return re.sub(r"(build/\S+?\.log)", r"``\1``", text)


def runs_table(records, labels=None):
    """Each run's verdict and cost as the rows of a reST list-table."""
    lines = []
    for record in in_order(records, labels):
        cpu = record.get("cpu_s")
        lines.append([record["crossing"], record["bench"], record["verdict"], "" if cpu is None else f"{cpu:g}",
                      "" if "wall_s" not in record else f"{record['wall_s']:g}", short_reason(record.get("reason", ""))])
    return list_rows(lines)


def list_rows(lines):
    return "\n".join(("   * - " + "\n     - ".join(cells)).replace(" \n", "\n").rstrip() for cells in lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", help="these crossings, with commas between them")
    parser.add_argument("--bench", help="these benches, with commas between them")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--table", choices=["rows", "runs"], help="print the results as list-table rows and stop")
    parser.add_argument("--merge", type=Path, nargs="+", metavar="FILE",
                        help="write the runs of these results files into --results and stop")
    parser.add_argument("--reread", action="store_true",
                        help="read every run of --results again from its printout and run folder, and stop")
    arguments = parser.parse_args()

    # gather the results of separate instances
    if arguments.merge:
        try:
            records = merged(arguments.merge)
        except RunError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        save(arguments.results, records)
        print(f"crossings: {len(records)} runs from {len(arguments.merge)} files in {arguments.results}")
        return 0

    # read the kept printouts again after a change to the reading, without running anything
    if arguments.reread:
        records = load(arguments.results)
        for record in records:
            if "log" not in record:
                continue
            before = record["verdict"]
            judge(record)
            print(f"crossings: {record['bench']} at {record['crossing']}: {before} -> {record['verdict']}")
        save(arguments.results, records)
        return 0

    # print the tables, of some benches where --bench names them
    records = load(arguments.results)
    if arguments.table:
        labels = arguments.bench.split(",") if arguments.bench else None
        unknown = [label for label in labels or [] if label not in [name for name, _, _ in BENCHES]]
        if unknown:
            print(f"crossings: no bench {', '.join(unknown)}", file=sys.stderr)
            return 1
        print(table(records, labels) if arguments.table == "rows" else runs_table(records, labels))
        return 0

    # pick the runs
    crossings = [crossing for crossing in CROSSINGS if not arguments.crossing or crossing[0] in arguments.crossing.split(",")]
    benches = [label for label, _, _ in BENCHES if not arguments.bench or label in arguments.bench.split(",")]
    if not crossings or not benches:
        print("crossings: nothing to run", file=sys.stderr)
        return 1
    available = [benches_of(config) for config in (PLL, RING)]

    # run them one at a time, shortest bench first
    runs = [(bench, crossing) for bench in benches for crossing in crossings]
    for index, (bench, crossing) in enumerate(runs, 1):
        print(f"crossings: [{index}/{len(runs)}] {bench} at {crossing[0]} ({crossing[1]})", flush=True)
        record = run_one(crossing, bench, available)
        records = [old for old in records if (old["crossing"], old["bench"]) != (crossing[0], bench)] + [record]
        save(arguments.results, records)
        rows = ", ".join(f"{row['row']} {row['result']} {row['value']:g} {row['unit']}".rstrip() for row in record.get("rows", []))
        print(f"crossings: {bench} at {crossing[0]}: {record['verdict']}" + (f" ({rows})" if rows else "")
              + (f", {record['reason']}" if "reason" in record else ""), flush=True)

    print(f"crossings: results in {arguments.results.relative_to(ROOT) if arguments.results.is_relative_to(ROOT) else arguments.results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
