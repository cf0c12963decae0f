#!/usr/bin/env python3
# wiring capacitance of symmetric net pairs

import argparse
import re
import sys
from collections import defaultdict

PAIRS = [
    ("vout_p", "vout_n"),
    ("cs_top_p", "cs_top_n"),
    ("xhalf_p_gate", "xhalf_n_gate"),
    ("xhalf_p_drain", "xhalf_n_drain"),
    ("xhalf_p_gate_other", "xhalf_n_gate_other"),
]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text)
    if not match:
        raise ValueError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_capacitors_text(text):
    """Return {net: {other net: farads}} for every plain capacitor in a netlist's text."""
    coupling = defaultdict(lambda: defaultdict(float))
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line without a value: {line.strip()}")
        first, second, value = fields[1], fields[2], parse_value(fields[3])
        coupling[first][second] += value
        coupling[second][first] += value
    return coupling


def read_capacitors(path):
    with open(path) as handle:
        return read_capacitors_text(handle.read())


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of symmetric net pairs of an extracted block.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/qcc_pair.spice", help="extracted netlist")
    parser.add_argument("--pair", action="append", metavar="FIRST:SECOND",
                        help="a net pair to compare, in place of qcc_pair's pairs; may be repeated")
    parser.add_argument("--detail", action="store_true", help="also list each net's largest couplings")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    pairs = PAIRS
    if arguments.pair:
        if not all(text.count(":") == 1 and all(text.split(":")) for text in arguments.pair):
            sys.exit("net_capacitance: a pair is written FIRST:SECOND")
        pairs = [tuple(text.split(":")) for text in arguments.pair]
    try:
        coupling = read_capacitors(arguments.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"net_capacitance: {error}")
    print(f"net_capacitance: {arguments.netlist}")

    # one row a pair
    print(f"{'net':<16} {'total fF':>9} {'to vss fF':>9} | {'net':<16} {'total fF':>9} {'to vss fF':>9} | {'difference fF':>13}")
    for first, second in pairs:
        totals = []
        for net in (first, second):
            if net not in coupling:
                sys.exit(f"net_capacitance: no capacitance on {net}")
            totals.append((sum(coupling[net].values()) * 1e15, coupling[net].get("vss", 0.0) * 1e15))
        difference = totals[0][0] - totals[1][0]
        print(f"{first:<16} {totals[0][0]:9.2f} {totals[0][1]:9.2f} | {second:<16} {totals[1][0]:9.2f} {totals[1][1]:9.2f} | {difference:13.2f}")

    # largest couplings
    if arguments.detail:
        for pair in pairs:
            for net in pair:
                largest = sorted(coupling[net].items(), key=lambda item: -item[1])[:6]
                print(net + ": " + ", ".join(f"{other} {value * 1e15:.2f}" for other, value in largest))


if __name__ == "__main__":
    main()
