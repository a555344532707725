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
    """(bench, point) of a run folder, or ('other', folder) outside a signoff spec folder."""
    match = POINT.search(folder)
    return (match.group(1), match.group(2)) if match else ("other", folder)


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


def main():
    parser = argparse.ArgumentParser(
        description="CPU and wall time of every ngspice run made while a command runs, by bench "
                    "and corner, for example: ngspice_times.py --csv times.csv -- make test")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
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
