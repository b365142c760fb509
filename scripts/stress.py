#!/usr/bin/env python3
# ==========================================================================
# stress.py     Worst gate-oxide and drain-source voltage per run
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

GROUND      = ("0", "gnd")
OXIDE_PAIRS = ("gate-source", "gate-drain", "gate-body")
MOS_LINE    = re.compile(r"^\s*\d+\s*:\s*(m\S*)(.*)$", re.IGNORECASE)
NUMBER_TEXT = b"0123456789eE.+-\t\n\r "


class StressError(Exception):
    pass


# ==========================================================================
# Device listing
# ==========================================================================

def read_mos(path):
    devices = []
    lines = Path(path).read_text(encoding="latin-1").splitlines()
    for number, line in enumerate(lines, 1):
        match = MOS_LINE.match(line)
        if not match:
            continue
        tokens = match.group(2).lower().split()
        if len(tokens) < 5:
            raise StressError(f"{path}:{number}: MOS line needs four nodes and a model: {line.strip()}")
        devices.append((match.group(1).lower(), tokens[:4]))

    if not devices:
        raise StressError(f"{path}: no MOS devices")
    return devices


# ==========================================================================
# ASCII raw file
# ==========================================================================

def vector_name(name):
    name = name.lower()
    if name[:2] in ("i(", "v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_header(text):
    fields, variables, in_variables = {}, [], False
    for line in text.splitlines():
        if in_variables and line[:1].isspace():
            parts = line.split()
            if len(parts) < 3:
                raise StressError(f"garbled variable line: {line.strip()}")
            variables.append((parts[1].lower(), parts[2].lower()))
        else:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            in_variables = key.strip().lower() == "variables"
    return fields, variables


def read_vectors(path, keep, plot="Transient Analysis", axis="time"):
    # Last plot of the kind asked for
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"{error.filename}: {error.strerror}")
    plots = []
    for block in data.split(b"\nTitle:"):
        header, found, body = block.partition(b"\nValues:")
        fields, variables = read_header(header.decode("latin-1"))
        if fields.get("plotname", "").startswith(plot):
            plots.append((fields, variables, found, body))
    if not plots:
        raise StressError(f"{path}: no {plot} plot")
    fields, variables, found, body = plots[-1]

    # Plot shape
    if not found:
        raise StressError(f"{path}: no Values section in the {plot} plot")
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: complex data in the {plot} plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: variable or point count missing")
    if count != len(variables):
        raise StressError(f"{path}: {count} variables declared, {len(variables)} listed")

    # Values
    # Only the columns in use are converted, because float parsing dominates
    # the run time on large files. The byte scan still rejects stray text anywhere.
    if body.translate(None, NUMBER_TEXT):
        raise StressError(f"{path}: non-numeric value in the {plot} plot")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        needed = points * (count + 1)
        raise StressError(f"{path}: {len(tokens)} numbers, {points} points of {count} variables need {needed}")

    def column(index):
        try:
            return np.array([float(token) for token in tokens[index::count + 1]])
        except ValueError as error:
            raise StressError(f"{path}: {error}")

    if not np.array_equal(column(0), np.arange(points)):
        raise StressError(f"{path}: point index out of sequence")

    names = [(vector_name(name), kind) for name, kind in variables]
    axes = [index for index, (name, kind) in enumerate(names, 1) if name == axis]
    if not axes:
        raise StressError(f"{path}: no {axis} variable")
    sweep = column(axes[0])
    kept = {name: column(index) for index, (name, kind) in enumerate(names, 1) if name != axis and keep(name, kind)}
    return sweep, kept


def read_raw(path, nodes):
    return read_vectors(path, lambda name, kind: kind == "voltage" and name in nodes)


# ==========================================================================
# Stress
# ==========================================================================

def stress(time, volts, devices):
    zero = np.zeros_like(time)

    def trace(device, node):
        if node in GROUND:
            return zero
        if node not in volts:
            raise StressError(f"node {node} of {device} is not in the raw file")
        return volts[node]

    worst = {"oxide": (-1.0,), "ds": (-1.0,)}
    for device, terminals in devices:
        drain, gate, source, body = (trace(device, node) for node in terminals)

        oxide = np.abs([gate - source, gate - drain, gate - body])
        pair, step = np.unravel_index(oxide.argmax(), oxide.shape)
        if oxide[pair, step] > worst["oxide"][0]:
            worst["oxide"] = (oxide[pair, step], device, OXIDE_PAIRS[pair], time[step])

        ds = np.abs(drain - source)
        step = ds.argmax()
        if ds[step] > worst["ds"][0]:
            worst["ds"] = (ds[step], device, "drain-source", time[step])
    return worst


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst MOS oxide and drain-source voltage of a transient.")
    parser.add_argument("--raw", required=True, metavar="FILE", help="ASCII raw file (set filetype=ascii, write)")
    parser.add_argument("--listing", required=True, metavar="FILE", help="flattened listing (listing e)")
    parser.add_argument("--from", dest="start", type=float, default=-np.inf, metavar="SECONDS", help="window start in seconds")
    parser.add_argument("--to", dest="end", type=float, default=np.inf, metavar="SECONDS", help="window end in seconds")
    parser.add_argument("--only", choices=("oxide", "ds"), help="report one figure")
    parser.add_argument("--prefix", default="", metavar="TEXT", help="text put before each figure name")
    args = parser.parse_args(argv)

    try:
        devices = read_mos(args.listing)
        nodes = {node for device, terminals in devices for node in terminals}
        time, volts = read_raw(args.raw, nodes)

        # Time window
        inside = (time >= args.start) & (time <= args.end)
        if not inside.any():
            raise StressError(f"no time points between {args.start:g} s and {args.end:g} s")
        time = time[inside]
        volts = {node: trace[inside] for node, trace in volts.items()}

        worst = stress(time, volts, devices)
    except (StressError, OSError) as error:
        sys.exit(f"stress.py: {error}")

    # Report
    # Device lines carry no equals sign, so readers of "name = value" lines skip them.
    figures = [args.only] if args.only else ["oxide", "ds"]
    for figure in figures:
        print(f"{args.prefix}{figure}_max = {worst[figure][0]:.12g}")
    for figure in figures:
        value, device, pair, at = worst[figure]
        print(f"worst {figure}: {device} {pair} {value:.3f} V at {at:.2e} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
