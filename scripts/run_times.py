#!/usr/bin/env python3
# run times of the benches of a sign-off run

import argparse
import os
import sys
from collections import defaultdict


def spec_folders(folder):
    """(label, spec folder) of every sign-off run below folder, planted faults included."""
    found = []
    for root, directories, _ in os.walk(folder):
        if os.path.basename(root) != "spec":
            continue
        parts = os.path.relpath(os.path.dirname(root), folder).split(os.sep)
        label = parts[0]
        if "faults" in parts:
            label += " fault " + parts[parts.index("faults") + 1]
        found.append((label, root))
        directories.clear()
    return sorted(found)


def bench_runs(folder):
    """Wall seconds of each simulated run, by configuration and bench.

    A run starts when signoff writes its deck (or a command bench's header) and
    ends with the last write to a log in its folder.
    """
    times = defaultdict(list)
    for label, spec in spec_folders(folder):
        for bench in sorted(os.listdir(spec)):
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for point in sorted(os.listdir(bench_folder)):
                run = os.path.join(bench_folder, point)
                if not os.path.isdir(run):
                    continue
                deck = os.path.join(run, "run.sp")
                if not os.path.exists(deck):
                    deck = os.path.join(run, "header.spice")
                logs = [os.path.join(run, name) for name in os.listdir(run) if name.endswith(".log")]
                if not os.path.exists(deck) or not logs:
                    raise SystemExit(f"run_times: {run} has no deck or no log")
                start = os.path.getmtime(deck)
                end = max(os.path.getmtime(log) for log in logs)
                times[(label, bench)].append(max(end - start, 0.0))
    if not times:
        raise SystemExit(f"run_times: no bench runs under {folder}")
    return times


def table(times):
    lines = ["| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |",
             "|---|---|---|---|---|---|"]
    for (config, bench), seconds in sorted(times.items()):
        lines.append(f"| {config} | {bench} | {len(seconds)} | {sum(seconds) / len(seconds):.0f} s | "
                     f"{max(seconds):.0f} s | {sum(seconds) / 60:.1f} |")
    total = sum(sum(seconds) for seconds in times.values())
    lines.append(f"| all | | {sum(len(seconds) for seconds in times.values())} | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the run times of the benches of sign-off runs.")
    parser.add_argument("folder", nargs="?", default="build/signoff", help="folder of the sign-off runs")
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.folder):
        sys.exit(f"run_times: no folder {arguments.folder}")
    print(f"reading {arguments.folder}", file=sys.stderr)
    print(table(bench_runs(arguments.folder)))


if __name__ == "__main__":
    main()
