#!/usr/bin/env python3
# first decisions after reset and standby

import argparse
import glob
import os
import re
import subprocess
import sys

from datasheet_plots import CORNERS, RecordError, printed_value, tagged_rows

SOURCES = [("10k", "1k"), ("30k", "1k"), ("10k", "10k")]
WINDOW = ["0.15", "0.45"]
EXITS = ["reset", "standby"]
COLUMNS = ["index", "right", "shift", "vr_error", "kick_p", "kick_n", "error_p", "error_n"]
BEFORE = 12
SETTLED = 4
LIMIT = 0.25
SHORT_STANDBY = "50n"
CAUSE_POINT = ("tt", "0.15")
SHORT_VARIANT = f"standby_{SHORT_STANDBY}"
CHECKED = "checked"
POLARITY = re.compile(r"_polarity_(-?1)(?:\.0)?(?:_|$)")


def source_name(source):
    return f"inp_{source[0]}_inn_{source[1]}"


def source_text(source):
    return f"{source[0]}Ohm, {source[1]}Ohm".replace("kOhm", " kOhm")


# run the record

def signoff(arguments, dry_run):
    print("first decisions: signoff sim " + " ".join(arguments), flush=True)
    if not dry_run:
        subprocess.run(["signoff", "sim"] + arguments, check=True)


def settled_folder(records, source):
    return os.path.join(records, "settled", source_name(source))


def exit_folder(records, source, corner, vcm, variant=None):
    name = f"{source_name(source)}_{corner}_vcm_{vcm}"
    if variant:
        name += f"_{variant}"
    return os.path.join(records, "exits", name)


def settled_trip(records, source, corner, vcm):
    """Trip point in mV of the offset bench's search for this source, corner and window end."""
    pattern = os.path.join(settled_folder(records, source), "spec", "offset", f"{corner}_*vcm_{vcm}")
    folders = [folder for folder in glob.glob(pattern)
               if os.path.basename(folder).startswith(corner + "_rsource")]
    if len(folders) != 1:
        raise RecordError(f"{pattern}: {len(folders)} runs of the trip search, not one")
    return printed_value(os.path.join(folders[0], "run.log"), "offset")


def run_record(config, records, jobs, dry_run=False):
    """Find the settled trip point of each case, then run both exits about it in both polarities."""
    corners = ",".join(CORNERS)
    window = ",".join(WINDOW)
    for source in SOURCES:
        signoff([config, "offset", "--corner", corners, "--at", f"vcm={window}", "--samples", "0",
                 "--at", "searches=13", "--at", f"rsource_p={source[0]}", "--at", f"rsource_n={source[1]}",
                 "-j", str(jobs), "--out", settled_folder(records, source)], dry_run)

    def exits(source, corner, vcm, center, variant=None, extra=()):
        arguments = [config, "first_decisions", "--corner", corner, "--at", f"vcm={vcm}",
                     "--at", f"rsource_p={source[0]}", "--at", f"rsource_n={source[1]}",
                     "--at", f"center={center:.4f}m", "--at", "polarity=1,-1", *extra]
        signoff(arguments + ["-j", str(jobs), "--out", exit_folder(records, source, corner, vcm, variant)],
                dry_run)

    def center(source, corner, vcm):
        return 0.0 if dry_run else settled_trip(records, source, corner, vcm)

    for source in SOURCES:
        for corner in CORNERS:
            for vcm in WINDOW:
                exits(source, corner, vcm, center(source, corner, vcm))

    # Run a short standby, and check the first shift by centring the runs on it
    # With the inputs centred on the estimated trip point of the first decision after
    # reset, that decision is right in both polarities only if the estimate holds
    # within vstep/2.
    source = SOURCES[0]
    exits(source, *CAUSE_POINT, center(source, *CAUSE_POINT), SHORT_VARIANT, ["--at", f"standby={SHORT_STANDBY}"])
    first_shift = 0.0 if dry_run else merge(read_point(exit_folder(records, source, *CAUSE_POINT)))["reset"][0]["shift"]
    exits(source, *CAUSE_POINT, center(source, *CAUSE_POINT) + first_shift, CHECKED)


# read the runs

def read_run(log_path):
    """{exit: [row dict by decision index]} of one run."""
    run = {}
    for exit_name in EXITS:
        rows = tagged_rows(log_path, f"{exit_name}_decision", len(COLUMNS))
        decisions = [dict(zip(COLUMNS, row)) for row in rows]
        if [decision["index"] for decision in decisions] != list(range(len(decisions))):
            raise RecordError(f"{log_path}: {exit_name} decisions out of order")
        if any(decision["right"] not in (0, 1) for decision in decisions):
            raise RecordError(f"{log_path}: {exit_name} decision neither right nor wrong")
        run[exit_name] = decisions
    if len(run["reset"]) != BEFORE:
        raise RecordError(f"{log_path}: {len(run['reset'])} decisions after reset, not {BEFORE}")
    return run


def read_point(folder):
    """{polarity: run} of the two runs of one point."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "first_decisions", "*", "run.log")))
    runs = {}
    for log_path in logs:
        match = POLARITY.search(os.path.basename(os.path.dirname(log_path)))
        if not match:
            raise RecordError(f"{log_path}: no polarity in the run folder's name")
        runs[int(match.group(1))] = read_run(log_path)
    if sorted(runs) != [-1, 1]:
        raise RecordError(f"{folder}: runs of polarity {sorted(runs)}, not -1 and 1")
    if len(runs[1]["standby"]) != len(runs[-1]["standby"]):
        raise RecordError(f"{folder}: the polarities ran different counts of decisions")
    return runs


def merge(runs):
    """{exit: [decision]} with a decision right only when right in both polarities, and the mean shift."""
    merged = {}
    for exit_name in EXITS:
        decisions = []
        for first, second in zip(runs[1][exit_name], runs[-1][exit_name]):
            decision = dict(first)
            decision["right"] = int(first["right"] and second["right"])
            decision["shift"] = (first["shift"] + second["shift"])/2
            decisions.append(decision)
        merged[exit_name] = decisions
    return merged


def check_settled(merged, name):
    """The settled decisions before standby must be right, or the runs were not centred on the trip point."""
    wrong = [d["index"] for d in merged["reset"][BEFORE - SETTLED:] if not d["right"]]
    if wrong:
        raise RecordError(f"{name}: settled decisions {wrong} wrong, so the runs missed the trip point")


def read_record(records):
    """{(source, corner, vcm): merged} of every point of the record."""
    record = {}
    for source in SOURCES:
        for corner in CORNERS:
            for vcm in WINDOW:
                folder = exit_folder(records, source, corner, vcm)
                merged = merge(read_point(folder))
                check_settled(merged, folder)
                record[(source, corner, vcm)] = merged
    return record


# hold

def hold(decisions):
    """Count of decisions after which every later one is right."""
    wrong = [d["index"] for d in decisions if not d["right"]]
    return 0 if not wrong else int(max(wrong)) + 1


def record_hold(record):
    """{exit: largest hold over every point}."""
    return {exit_name: max(hold(merged[exit_name]) for merged in record.values()) for exit_name in EXITS}


# report

def wrong_text(decisions):
    wrong = [str(int(d["index"])) for d in decisions if not d["right"]]
    return ", ".join(wrong) if wrong else "none"


def exit_table(record, exit_name, shown=3):
    head = [f"Shift {k}" for k in range(shown)] + [f"Largest shift from {shown}"]
    head += [f"vr error {k}" for k in range(shown)]
    lines = ["| Corner | vcm | inp, inn | Wrong | " + " | ".join(head) + " |",
             "|---" * (len(head) + 4) + "|"]
    for (source, corner, vcm), merged in record.items():
        decisions = merged[exit_name]
        if len(decisions) <= shown:
            raise RecordError(f"{corner} vcm {vcm}: only {len(decisions)} decisions after {exit_name}")
        later = max(decisions[shown:], key=lambda d: abs(d["shift"]))
        cells = [f"{d['shift']:+.2f}" for d in decisions[:shown]] + [f"{later['shift']:+.2f}"]
        cells += [f"{d['vr_error']:+.1f}" for d in decisions[:shown]]
        lines.append(f"| {corner} | {vcm} V | {source_text(source)} | {wrong_text(decisions)} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary_table(record, shown=3):
    """Largest shift of each decision over the corners, window ends and both exits, a row per source."""
    head = [f"Decision {k}" for k in range(shown)] + [f"From decision {shown}"]
    lines = ["| inp, inn | Wrong | " + " | ".join(head) + " |", "|---" * (len(head) + 2) + "|"]
    for source in [source for source in SOURCES if any(case == source for case, _, _ in record)]:
        series = [merged[exit_name] for (case, _, _), merged in record.items() if case == source
                  for exit_name in EXITS]
        wrong = sorted({int(d["index"]) for decisions in series for d in decisions if not d["right"]})
        cells = []
        for k in range(shown + 1):
            shifts = [d["shift"] for decisions in series for d in (decisions[k:k + 1] if k < shown else decisions[k:])]
            cells.append(f"{max(shifts, key=abs):+.2f}")
        wrong_text = ", ".join(str(k) for k in wrong) if wrong else "none"
        lines.append(f"| {source_text(source)} | {wrong_text} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def cause_table(rows):
    """Rows of (label, decision) with the kick and what is left of it on each input."""
    lines = ["| Decision | Right | Shift | vr error | Kick on inp | Kick on inn | Left on inp | Left on inn |",
             "|---" * 8 + "|"]
    for label, d in rows:
        lines.append(f"| {label} | {'yes' if d['right'] else 'no'} | {d['shift']:+.2f} | {d['vr_error']:+.1f} | "
                     f"{d['kick_p']:+.2f} | {d['kick_n']:+.2f} | {d['error_p']:+.2f} | {d['error_n']:+.2f} |")
    return "\n".join(lines)


def cause_rows(record, records):
    corner, vcm = CAUSE_POINT
    rows = []
    for source in (SOURCES[0], SOURCES[-1]):
        merged = record[(source, corner, vcm)]
        name = source_text(source)
        rows.append((f"{name}, 0 after reset", merged["reset"][0]))
        rows.append((f"{name}, 1 after reset", merged["reset"][1]))
        rows.append((f"{name}, 0 after standby", merged["standby"][0]))
        rows.append((f"{name}, settled", merged["reset"][BEFORE - 1]))
    short = merge(read_point(exit_folder(records, SOURCES[0], corner, vcm, SHORT_VARIANT)))
    rows.append((f"{source_text(SOURCES[0])}, 0 after {SHORT_STANDBY}s of standby", short["standby"][0]))
    return rows


def shift_confirmed(records):
    """Whether the first decision after reset is right in both polarities when centred on its estimated trip point."""
    checked = merge(read_point(exit_folder(records, SOURCES[0], *CAUSE_POINT, CHECKED)))
    return bool(checked["reset"][0]["right"])


def report(records):
    record = read_record(records)
    holds = record_hold(record)
    corner, vcm = CAUSE_POINT
    print("== trip shift (mV) of each decision against the settled ones, and vr error (mV)")
    for exit_name in EXITS:
        print(f"\nafter {exit_name}\n")
        print(exit_table(record, exit_name))
    print("\n== largest shift (mV) over the corners, window ends and both exits\n")
    print(summary_table(record))
    print(f"\n== kick and what is left of it at the end of the soft reset (mV), {corner}, vcm {vcm} V\n")
    print(cause_table(cause_rows(record, records)))
    confirmed = "yes" if shift_confirmed(records) else "no"
    print(f"\nshift of decision 0 after reset confirmed within {LIMIT:g} mV by decisions about it: {confirmed}\n")
    for exit_name in EXITS:
        print(f"hold_after_{exit_name} = {holds[exit_name]}")
    print(f"hold = {max(holds.values())}")
    return record


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["run", "report"])
    parser.add_argument("--records", default="build/records/first_decisions")
    parser.add_argument("--config", default="build/records/first_decisions.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dry-run", action="store_true", help="print the signoff commands only")
    options = parser.parse_args(arguments)

    try:
        if options.command == "run":
            run_record(options.config, options.records, options.jobs, options.dry_run)
        else:
            report(options.records)
    except (RecordError, subprocess.CalledProcessError) as error:
        print(f"FAILED: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
