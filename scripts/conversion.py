#!/usr/bin/env python3
# rodqcc single-slope conversion record on the model

import argparse
import csv
import os
import random
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "rodqcc_sequencer.sv"),
           os.path.join(ROOT, "model", "rodqcc_model.sv"),
           os.path.join(ROOT, "model", "rodqcc_model_column.sv"),
           os.path.join(ROOT, "model", "rodqcc_conversion_tb.sv")]
OFFSET_SIGMA = 1.99e-3
NOISE = 230e-6
OFFSET_SEED_BASE = 1000


class ConversionError(RuntimeError):
    pass


def read_parameters(path):
    """Name-value lines of a model parameter file, in order, comments dropped."""
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            stripped = line.strip()
            if not stripped or stripped.startswith("#"):
                continue
            fields = stripped.split()
            if len(fields) != 2:
                raise ConversionError(f"{path}:{number}: expected a name and a value")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError:
                raise ConversionError(f"{path}:{number}: {fields[1]} is not a number") from None
    return parameters


def write_parameters(path, parameters, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6e}\n")


def sample_offset(seed, sigma):
    """Input offset of one comparator, the same for a seed on every run."""
    return random.Random(OFFSET_SEED_BASE + seed).gauss(0.0, sigma)


def run(command, log_path):
    with open(log_path, "w") as log:
        return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True)


def main():
    parser = argparse.ArgumentParser(description="single-slope conversions on the rodqcc model")
    parser.add_argument("--parameters", required=True, help="fitted model parameter file")
    parser.add_argument("--out", required=True, help="record folder")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--pixels", type=int, default=33)
    parser.add_argument("--offset-sigma", type=float, default=OFFSET_SIGMA)
    parser.add_argument("--noise", type=float, default=NOISE)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.seeds < 1 or arguments.pixels < 2 or arguments.jobs < 1:
        raise ConversionError("need at least one seed, two pixel levels and one job")

    started = time.time()
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    base = read_parameters(arguments.parameters)
    for name in ("input_offset", "input_noise"):
        if name not in base:
            raise ConversionError(f"{arguments.parameters} has no {name}")

    # compile the testbench
    binary = os.path.join(folder, "conversion_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ConversionError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    print(f"compiled {binary}", flush=True)

    # write one parameter file a seed
    runs = []
    for seed in range(1, arguments.seeds + 1):
        parameters = dict(base)
        parameters["input_offset"] = sample_offset(seed, arguments.offset_sigma)
        parameters["input_noise"] = arguments.noise
        path = os.path.join(folder, f"params_seed{seed}.txt")
        write_parameters(path, parameters, f"{arguments.parameters} with the offset and noise of seed {seed}, "
                                           f"written by scripts/conversion.py")
        runs.append((seed, path, parameters["input_offset"]))

    # run the seeds, a few at a time
    pending = list(runs)
    active = []
    failures = []
    while pending or active:
        while pending and len(active) < arguments.jobs:
            seed, path, offset = pending.pop(0)
            result_path = os.path.join(folder, f"seed{seed}.csv")
            log_path = os.path.join(folder, f"seed{seed}.log")
            command = ["vvp", "-n", binary, f"+rodqcc_params={path}", f"+rodqcc_seed={seed}",
                       f"+pixels={arguments.pixels}", f"+result={result_path}"]
            print(f"seed {seed}: offset {offset * 1e3:+.3f} mV, started", flush=True)
            active.append((seed, run(command, log_path), result_path, log_path))
        time.sleep(1)
        for entry in list(active):
            seed, process, result_path, log_path = entry
            if process.poll() is None:
                continue
            active.remove(entry)
            with open(log_path) as handle:
                log = handle.read()
            if process.returncode != 0 or "FATAL" in log or "ERROR" in log:
                failures.append(f"seed {seed} failed, see {log_path}")
            else:
                print(f"seed {seed}: done after {time.time() - started:.0f} s", flush=True)
    if failures:
        raise ConversionError("; ".join(failures))

    # gather the codes
    rows = []
    for seed, _, _ in runs:
        with open(os.path.join(folder, f"seed{seed}.csv")) as handle:
            seed_rows = [line.strip().split(",") for line in handle if line.strip()]
        if len(seed_rows) != arguments.pixels:
            raise ConversionError(f"seed {seed} gave {len(seed_rows)} codes, not {arguments.pixels}")
        for pixel, row_seed, code in seed_rows:
            if int(row_seed) != seed:
                raise ConversionError(f"seed {seed} wrote a row of seed {row_seed}")
            rows.append((float(pixel), seed, int(code)))
    transfer = os.path.join(folder, "transfer.csv")
    with open(transfer, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pixel_v", "seed", "code"])
        for pixel, seed, code in sorted(rows, key=lambda row: (row[1], row[0])):
            writer.writerow([f"{pixel:.6f}", seed, code])

    # summarise each pixel level
    print("pixel_v  mean code  spread (max - min)")
    for pixel in sorted({row[0] for row in rows}):
        codes = [row[2] for row in rows if row[0] == pixel]
        print(f"{pixel:.4f}  {sum(codes) / len(codes):9.2f}  {max(codes) - min(codes)}")
    print(f"wrote {transfer}, {len(rows)} conversions in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ConversionError, OSError, ValueError) as error:
        print(f"conversion record failed: {error}", file=sys.stderr)
        sys.exit(1)
