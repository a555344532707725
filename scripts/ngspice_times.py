import argparse
import csv
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

# Each ngspice process is read once a second, so a run shorter than that may be missed or read
# short. Its folder names the bench and the corner (spec/BENCH/POINT/...).
PERIOD_S = 1.0
TICKS = os.sysconf("SC_CLK_TCK")
POINT = re.compile(r"/spec/([^/]+)/([^/]+)")
FAULT = re.compile(r"/faults/[^/]+/")


def sample(runs, now):
    """Update runs (pid: record) with every ngspice process seen now."""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
        record = runs.setdefault(int(entry.name), {"folder": folder, "first": now})
        record.update(last=now, cpu=cpu)


def bench_of(folder):
    """(bench, point) of a run folder, the bench as faults/BENCH for a planted fault's rerun, or
    ('other', folder) outside a signoff spec folder."""
    match = POINT.search(folder)
    if not match:
        return "other", folder
    prefix = "faults/" if FAULT.search(folder) else ""
    return prefix + match.group(1), match.group(2)


def summary(records):
    """Rows of bench, point, runs, cpu_s and wall_s, the wall time from the first start seen to
    the last reading."""
    groups = defaultdict(list)
    for record in records:
        groups[bench_of(record["folder"])].append(record)
    rows = []
    for (bench, point), members in sorted(groups.items()):
        rows.append({"bench": bench, "point": point, "runs": len(members),
                     "cpu_s": round(sum(member["cpu"] for member in members), 1),
                     "wall_s": round(max(member["last"] for member in members)
                                     - min(member["first"] for member in members), 1)})
    return rows


def corner_table(rows):
    """Markdown lines of runs, CPU minutes and wall minutes by bench and corner, from the rows
    of summary(); the points of a corner (its ends and samples) are added up, and its wall time
    is the longest of theirs."""
    groups = defaultdict(list)
    for row in rows:
        if row["bench"] != "other":
            corner = row["point"].split("_")[0]
            groups[row["bench"], corner].append(row)
    lines = ["| bench | corner | runs | CPU min | wall min |", "|---|---|---|---|---|"]
    order = {"tt": 0, "slow": 1, "fast": 2}
    for (bench, corner), members in sorted(groups.items(),
                                           key=lambda item: (item[0][0], order.get(item[0][1], 3))):
        runs = sum(int(member["runs"]) for member in members)
        cpu = sum(float(member["cpu_s"]) for member in members) / 60
        wall = max(float(member["wall_s"]) for member in members) / 60
        lines.append(f"| {bench} | {corner} | {runs} | {cpu:.1f} | {wall:.1f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description="CPU and wall time of every ngspice run made while a command runs, by bench "
                    "and corner, for example: ngspice_times.py --csv times.csv -- make test")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--table", action="store_true",
                        help="print the table by bench and corner of an existing CSV and stop")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    if args.table:
        with open(args.csv, newline="") as stream:
            print("\n".join(corner_table(list(csv.DictReader(stream)))))
        return 0
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("give the command to run after --")

    runs = {}
    start = time.monotonic()
    process = subprocess.Popen(command)
    while process.poll() is None:
        sample(runs, time.monotonic() - start)
        time.sleep(PERIOD_S)
    rows = summary(runs.values())
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["bench", "point", "runs", "cpu_s", "wall_s"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"ngspice_times: {len(runs)} runs, {sum(row['cpu_s'] for row in rows) / 60:.1f} CPU min, "
          f"written to {args.csv}", file=sys.stderr)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
