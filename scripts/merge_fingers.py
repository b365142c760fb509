#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py     Parallel MOS fingers of an extraction merged
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)
NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE     = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
             "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED    = ("w", "nf", "ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def text_number(value):
    return f"{value:.12g}"


# ==========================================================================
# Netlist reading
# ==========================================================================

def logical_lines(lines):
    # Each entry holds the physical lines of one statement
    statements = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and statements:
            statements[-1][1].append(line)
        else:
            statements.append((number, [line]))
    return statements


def split_statement(physical):
    text = " ".join([physical[0]] + [line[1:] for line in physical[1:]])
    text = re.split(r"\s[$;]", text, maxsplit=1)[0]
    text = re.sub(r"\s*=\s*", "=", text)
    return text.split()


def read_mos(path, number, tokens):
    # Device name, positional tokens (nodes and model), then name=value pairs
    positional, params = [], []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params.append((key.lower(), value))
        elif params:
            raise MergeError(f"{path}:{number}: token {token} after the parameters of {tokens[0]}")
        else:
            positional.append(token)

    if len(positional) < 5:
        raise MergeError(f"{path}:{number}: MOS line needs four nodes and a model: {' '.join(tokens)}")
    values = {}
    for key in ("w", "l"):
        given = [value for name, value in params if name == key]
        if len(given) != 1:
            raise MergeError(f"{path}:{number}: {tokens[0]} needs exactly one {key}")
    for key, value in params:
        if key in SUMMED or key == "l":
            try:
                values[key] = spice_number(value)
            except ValueError:
                raise MergeError(f"{path}:{number}: {tokens[0]} has {key}={value}, not a number")

    drain, gate, source, body = positional[:4]
    return {
        "name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body,
        "extra": positional[4:-1], "model": positional[-1], "params": params, "values": values,
    }


def is_mos(tokens):
    if not tokens or tokens[0][0].lower() not in "mx":
        return False
    if tokens[0][0].lower() == "m":
        return True
    positional = [token for token in tokens[1:] if "=" not in token]
    return any(MOS_MODEL.search(token) for token in positional[-1:])


def parallel_key(scope, device):
    values = device["values"]
    others = tuple((key, value.lower()) for key, value in device["params"] if key not in SUMMED and key != "l")
    geometry = tuple(key for key in SUMMED[2:] if key in values)
    nets = frozenset((device["drain"].lower(), device["source"].lower()))
    return (scope, device["name"][0].lower(), device["model"].lower(), tuple(token.lower() for token in device["extra"]),
            values["l"], device["gate"].lower(), device["body"].lower(), nets, others, geometry)


# ==========================================================================
# Merging
# ==========================================================================

def merged_line(fingers):
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        swapped = finger["drain"].lower() != first["drain"].lower()
        for key in SUMMED:
            if key == "nf":
                totals[key] += finger["values"].get("nf", 1.0)
            elif key in finger["values"]:
                target = SWAPPED[key] if swapped and key in SWAPPED else key
                totals[target] += finger["values"][key]

    params = []
    for key, value in first["params"]:
        params.append((key, text_number(totals[key]) if key in SUMMED else value))
    if "nf" not in first["values"]:
        params.append(("nf", text_number(totals["nf"])))

    words = [first["name"], first["drain"], first["gate"], first["source"], first["body"], *first["extra"], first["model"]]
    return " ".join(words + [f"{key}={value}" for key, value in params]) + "\n"


def merge(path, most=None):
    lines = Path(path).read_text(encoding="latin-1").splitlines(keepends=True)
    statements = logical_lines(lines)

    # Parallel groups
    groups, order, scope, subckts = {}, [], None, 0
    for index, (number, physical) in enumerate(statements):
        tokens = split_statement(physical)
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            subckts += 1
            scope = subckts
        elif word == ".ends":
            scope = None
        elif is_mos(tokens):
            device = read_mos(path, number, tokens)
            key = parallel_key(scope, device)
            if key not in groups:
                groups[key] = []
                order.append((index, key))
            groups[key].append((index, device))
    if not subckts:
        raise MergeError(f"{path}: no .subckt")

    # Chunks of at most `most` fingers, each written at its first finger
    chunks = []
    for index, key in order:
        fingers = groups[key]
        size = most or len(fingers)
        chunks += [fingers[start:start + size] for start in range(0, len(fingers), size)]
    first_of = {chunk[0][0]: chunk for chunk in chunks}
    dropped = {index for chunk in chunks for index, device in chunk[1:]}

    output = []
    for index, (number, physical) in enumerate(statements):
        if index in first_of and len(first_of[index]) > 1:
            output.append(merged_line([device for _, device in first_of[index]]))
        elif index not in dropped:
            output.extend(physical)

    before = sum(len(fingers) for fingers in groups.values())
    return output, before, len(chunks)


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", metavar="IN")
    parser.add_argument("target", metavar="OUT")
    parser.add_argument("--most", type=int, metavar="N", help="fingers in one merged device at most")
    args = parser.parse_args(argv)
    if args.most is not None and args.most < 1:
        parser.error("--most takes a whole number of at least 1")

    try:
        output, before, after = merge(args.source, args.most)
        Path(args.target).write_text("".join(output), encoding="latin-1")
    except (MergeError, OSError) as error:
        sys.exit(f"merge_fingers.py: {error}")

    print(f"{args.source}: {before} MOS devices before, {after} after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
