#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TableError(Exception):
    pass


# RUN FOLDERS
# signoff gives every command run its own folder, with the command line in command.log.cmd, written
# as it starts, and its output in command.log, written as it ends. Benches keep each ngspice run's
# user and system seconds in NAME.cpu, sub-benches in folders below their own.
def cpu_seconds(path):
    words = path.read_text().split()
    if len(words) != 2:
        raise TableError(f"{path}: not 'user system' seconds")
    try:
        return float(words[0]) + float(words[1])
    except ValueError:
        raise TableError(f"{path}: not 'user system' seconds") from None


def runs(config_folder):
    found = []
    for start_file in sorted(config_folder.rglob("command.log.cmd")):
        folder = start_file.parent
        end_file = folder / "command.log"
        if not end_file.exists():
            raise TableError(f"{folder}: the command has no command.log, so it did not end")
        cpu_files = [f for f in folder.rglob("*.cpu") if f.is_file()]
        found.append({
            "name": str(folder.relative_to(config_folder)),
            "start": start_file.stat().st_mtime,
            "end": end_file.stat().st_mtime,
            "cpu": sum(cpu_seconds(f) for f in cpu_files),
            "spice_runs": len(cpu_files),
        })
    if not found:
        raise TableError(f"{config_folder}: no command run folders")
    return found


# BENCH AND CORNER
# spec/BENCH/CORNER... for the rows' runs, faults/FAULT/... for a fault's reruns
def group(name):
    parts = name.split("/")
    if parts[0] == "spec" and len(parts) >= 3:
        return parts[1], "/".join(parts[2:])
    if parts[0] == "faults" and len(parts) >= 2:
        return "faults", "/".join(parts[1:])
    return parts[0], "/".join(parts[1:])


# A mismatch sample's runs count with their corner's other samples, tt_sample_7 as tt samples.
def sample_group(corner):
    head, separator, tail = corner.rpartition("_sample_")
    return f"{head} samples" if separator and tail.isdigit() else corner


def table(config_folder):
    found = runs(config_folder)
    origin = min(run["start"] for run in found)
    print(f"## {config_folder.name}")
    print()
    print("| run | ngspice runs | ngspice CPU (s) | wall (min) | from (min) | to (min) |")
    print("|---|---|---|---|---|---|")
    for run in sorted(found, key=lambda r: r["start"]):
        print(f"| {run['name']} | {run['spice_runs']} | {run['cpu']:.0f} | {(run['end'] - run['start']) / 60:.1f} "
              f"| {(run['start'] - origin) / 60:.1f} | {(run['end'] - origin) / 60:.1f} |")
    print()

    by_bench = defaultdict(lambda: {"cpu": 0.0, "runs": 0, "longest": 0.0, "corners": defaultdict(float)})
    for run in found:
        bench, corner = group(run["name"])
        entry = by_bench[bench]
        entry["cpu"] += run["cpu"]
        entry["runs"] += 1
        entry["longest"] = max(entry["longest"], (run["end"] - run["start"]) / 60)
        entry["corners"][sample_group(corner.split("/")[0]) or "-"] += run["cpu"]
    print("| bench | commands | ngspice CPU (s) | by corner or fault (s) | longest command (min) |")
    print("|---|---|---|---|---|")
    for bench, entry in sorted(by_bench.items(), key=lambda item: -item[1]["cpu"]):
        corners = ", ".join(f"{name} {cpu:.0f}" for name, cpu in sorted(entry["corners"].items()))
        print(f"| {bench} | {entry['runs']} | {entry['cpu']:.0f} | {corners} | {entry['longest']:.1f} |")
    total = sum(run["cpu"] for run in found)
    last = max(found, key=lambda r: r["end"])
    print()
    print(f"ngspice CPU {total:.0f} s over {len(found)} commands; the last command to end was {last['name']}, "
          f"{(last['end'] - origin) / 60:.1f} min after the first started")
    print()
    return total


def main():
    parser = argparse.ArgumentParser(description="ngspice CPU and wall time of each command of sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/CONFIG folders")
    arguments = parser.parse_args()
    try:
        total = sum(table(folder) for folder in arguments.folders)
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if len(arguments.folders) > 1:
        print(f"ngspice CPU in all: {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
