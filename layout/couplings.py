#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SENSITIVE = ["rt", "v1", "g10", "out", "vbo", "csv", "csg", "s8"]
GROUND = {"vss", "0", "gnd", "vsubs"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


# READING

def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error.strerror or error}")

    pairs = {}
    words_seen = set()
    for number, line in enumerate(lines, 1):
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        if not words[0][0].isalpha():
            raise NetlistError(f"{path}:{number}: unreadable line: {line.strip()}")
        words_seen.update(words[1:])
        if words[0][0] not in "Cc":
            continue
        value = farads(words[3]) if len(words) == 4 else None
        if value is None:
            raise NetlistError(f"{path}:{number}: unreadable capacitor line: {line.strip()}")
        if words[1] == words[2]:
            continue
        key = tuple(sorted(words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value

    if not pairs:
        raise NetlistError(f"{path}: no capacitor lines")
    nets = {net for pair in pairs for net in pair}
    for node in SENSITIVE:
        if node not in words_seen:
            raise NetlistError(f"{path}: node {node} is not in the netlist")
        if node not in nets:
            raise NetlistError(f"{path}: node {node} has no extracted capacitance")
    return pairs


# PER NODE

def couplings(pairs, node):
    """Ground total in fF and the other nets' couplings in fF, keyed by net."""
    ground = 0.0
    others = {}
    for (first, second), value in pairs.items():
        if node not in (first, second):
            continue
        other = second if first == node else first
        if other.lower() in GROUND:
            ground += value * 1e15
        else:
            others[other] = others.get(other, 0.0) + value * 1e15
    return ground, others


def largest(others, top):
    return sorted(others, key=lambda net: (-others[net], net))[:top]


# OUTPUT

def single_table(pairs, top):
    rows = ["| Node | Other net | fF |", "|---|---|---|"]
    for node in SENSITIVE:
        ground, others = couplings(pairs, node)
        rows.append(f"| {node} | ground (vss) | {ground:.3f} |")
        rows += [f"| {node} | {net} | {others[net]:.3f} |" for net in largest(others, top)]
    return rows


def paired_table(old_pairs, new_pairs, top):
    rows = ["| Node | Other net | Before (fF) | After (fF) |", "|---|---|---|---|"]
    for node in SENSITIVE:
        old_ground, old = couplings(old_pairs, node)
        new_ground, new = couplings(new_pairs, node)
        rows.append(f"| {node} | ground (vss) | {old_ground:.3f} | {new_ground:.3f} |")
        nets = set(largest(old, top)) | set(largest(new, top))
        for net in sorted(nets, key=lambda net: (-max(old.get(net, 0.0), new.get(net, 0.0)), net)):
            before = f"{old[net]:.3f}" if net in old else "-"
            after = f"{new[net]:.3f}" if net in new else "-"
            rows.append(f"| {node} | {net} | {before} | {after} |")
    return rows


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"not a positive count: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="List the largest extracted couplings into the core's sensitive nodes.")
    netlists = parser.add_mutually_exclusive_group(required=True)
    netlists.add_argument("netlist", nargs="?", help="a netlist extracted by Magic")
    netlists.add_argument("--before", nargs=2, metavar=("OLD", "NEW"),
                          help="two netlists, printed side by side")
    parser.add_argument("--top", type=positive, default=6, help="couplings listed per node (6)")
    args = parser.parse_args(argv)

    try:
        if args.before:
            rows = paired_table(read(args.before[0]), read(args.before[1]), args.top)
        else:
            rows = single_table(read(args.netlist), args.top)
    except NetlistError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 2

    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
