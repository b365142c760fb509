#!/usr/bin/env python3
# ==========================================================================
# clamp_current.py     MN_BOT channel current from the run's netlist
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from stress import StressError, read_vectors

NFET        = "sky130_fd_pr__nfet_01v8"
CORE        = "cr_core"
GROUND      = ("0", "gnd")
MAX_DEPTH   = 64


class ClampError(Exception):
    pass


# ==========================================================================
# Netlist
# ==========================================================================

def statements(path, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise ClampError(f"{path}: included from itself")
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise ClampError(f"{error.filename}: {error.strerror}")

    joined = []
    for number, line in enumerate(lines, 1):
        # A deck's first line is its title and can hold any text. A netlist
        # file without a title begins with a comment, a dot line or an instance.
        if number == 1 and not seen and not line.lstrip().lower().startswith((".", "*", "x")):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((f"{path}:{number}", line))

    in_control = False
    for place, line in joined:
        text = re.split(r"\s[$;]", line, maxsplit=1)[0]
        text = re.sub(r"\s*=\s*", "=", text).strip().lower()
        word = text.split()[0] if text else ""
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control or not word or word.startswith("*"):
            continue
        elif word in (".include", ".inc"):
            if len(text.split()) < 2:
                raise ClampError(f"{place}: .include without a file")
            included = Path(line.split(None, 1)[1].strip().strip("'\""))
            target = included if included.is_absolute() else path.parent / included
            yield from statements(target, seen + (path.resolve(),))
        else:
            yield place, text.split()


def read_netlist(path):
    subckts, top, current = {}, [], None
    for place, tokens in statements(path):
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise ClampError(f"{place}: .subckt inside .subckt {current[0]}")
            if len(tokens) < 2:
                raise ClampError(f"{place}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise ClampError(f"{place}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word.startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            if len(positional) < 2:
                raise ClampError(f"{place}: instance without a subcircuit: {' '.join(tokens)}")
            instance = (word, positional[1:-1], positional[-1], place)
            (current[2] if current else top).append(instance)
    if current is not None:
        raise ClampError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts, top


# ==========================================================================
# MN_BOT search
# ==========================================================================

def find_mn_bot(path, instance):
    # Nets carry their hierarchical names, so a port resolves to the net of
    # the level that drives it and two ports on one net compare equal.
    subckts, top = read_netlist(path)
    instance = instance.lower()
    chosen = [entry for entry in top if entry[0] == instance]
    if not chosen:
        raise ClampError(f"{path}: no top-level instance {instance}")
    devices, cores = [], []

    def resolve(net, path_name, nets):
        if net in GROUND:
            return "0"
        return nets.get(net, f"{path_name}.{net}" if path_name else net)

    def visit(entry, path_name, nets, core, depth):
        name, nodes, model, place = entry
        bound = [resolve(node, path_name, nets) for node in nodes]
        full = f"{path_name}.{name}" if path_name else name

        if model == NFET:
            if len(bound) != 4:
                raise ClampError(f"{place}: {name} needs four nodes")
            drain, gate, source, body = bound
            if core and gate == core["gb"] and core["sc"] in (drain, source):
                sign = 1.0 if source == core["sc"] else -1.0
                devices.append((f"@m.{full}.m{NFET}", sign, drain, source))
            return
        if model not in subckts:
            return
        if depth > MAX_DEPTH:
            raise ClampError(f"{place}: hierarchy deeper than {MAX_DEPTH} levels")

        ports, body_lines = subckts[model]
        if len(ports) != len(bound):
            raise ClampError(f"{place}: {name} has {len(bound)} nodes, {model} has {len(ports)} ports")
        inner = dict(zip(ports, bound))
        if model == CORE:
            if "gb" not in inner or "sc" not in inner:
                raise ClampError(f"{path}: {CORE} has no GB or SC port")
            core = {"gb": inner["gb"], "sc": inner["sc"]}
            cores.append(full)
        for child in body_lines:
            visit(child, full, inner, core, depth + 1)

    visit(chosen[0], "", {}, None, 0)
    if not cores:
        raise ClampError(f"{path}: no {CORE} under {instance}")
    if not devices:
        raise ClampError(f"{path}: no MN_BOT device (nfet on GB with SC) in {', '.join(cores)}")
    return devices


def vectors(entry, direction="vds"):
    # [id] is the channel current in the conducting direction, so it keeps its
    # sign when drain and source swap roles. [vds], or the drain and source
    # node voltages where only currents were saved, restore the direction.
    device, sign, drain, source = entry
    if direction == "nodes":
        return [f"{device}[id]"] + [node for node in (drain, source) if node != "0"]
    return [f"{device}[id]", f"{device}[vds]"]


# ==========================================================================
# ASCII raw file
# ==========================================================================

def read_raw(path, wanted):
    time, traces = read_vectors(path, lambda name, kind: name in wanted)
    missing = [name for name in wanted if name not in traces]
    if missing:
        raise ClampError(f"{path}: no vector {missing[0]} ({len(missing)} of {len(wanted)} missing)")
    return time, traces


# ==========================================================================
# Clamp current
# ==========================================================================

def clamp_current(devices, traces, direction="vds"):
    total = 0.0
    for entry in devices:
        device, sign, drain, source = entry
        current = traces[f"{device}[id]"]
        if direction == "nodes":
            vds = node_voltage(traces, drain) - node_voltage(traces, source)
        else:
            vds = traces[f"{device}[vds]"]
        total = total + sign * np.where(vds >= 0.0, current, -current)
    return total


def node_voltage(traces, node):
    return 0.0 if node == "0" else traces[node]


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="MN_BOT channel current, VMID to SC, summed over the devices.")
    parser.add_argument("--list", metavar="NETLIST", help="print the .save vectors of the MN_BOT devices")
    parser.add_argument("--raw", metavar="FILE", help="ASCII raw file (set filetype=ascii, write)")
    parser.add_argument("--netlist", metavar="NETLIST", help="netlist that ngspice ran")
    parser.add_argument("--instance", required=True, action="append", metavar="NAME",
                        help="top-level instance, for example XDUT; more than one gives the largest peak")
    parser.add_argument("--direction", choices=("vds", "nodes"), default="vds",
                        help="take the current's direction from [vds] or from the drain and source node voltages")
    parser.add_argument("--from", dest="start", type=float, default=-np.inf, metavar="SECONDS", help="window start in seconds")
    parser.add_argument("--to", dest="end", type=float, default=np.inf, metavar="SECONDS", help="window end in seconds")
    parser.add_argument("--name", default="iclamp_ua", metavar="TEXT", help="figure name")
    parser.add_argument("--prefix", default="", metavar="TEXT", help="text put before the figure name")
    args = parser.parse_args(argv)
    if bool(args.list) == bool(args.raw or args.netlist):
        parser.error("give either --list NETLIST or --raw FILE --netlist NETLIST")
    if args.raw and not args.netlist or args.netlist and not args.raw:
        parser.error("--raw and --netlist go together")

    try:
        if args.list:
            names = []
            for instance in args.instance:
                for entry in find_mn_bot(args.list, instance):
                    names += [name for name in vectors(entry, args.direction) if name not in names]
            print("\n".join(names))
            return 0

        found = {instance: find_mn_bot(args.netlist, instance) for instance in args.instance}
        wanted = []
        for devices in found.values():
            for entry in devices:
                wanted += [name for name in vectors(entry, args.direction) if name not in wanted]
        time, traces = read_raw(args.raw, wanted)

        # Time window
        inside = (time >= args.start) & (time <= args.end)
        if not inside.any():
            raise ClampError(f"no time points between {args.start:g} s and {args.end:g} s")

        # Peak of each instance, the largest reported
        peaks = []
        for instance, devices in found.items():
            total = clamp_current(devices, traces, args.direction)[inside]
            step = np.abs(total).argmax()
            peaks.append((abs(total[step]), total[step], instance, len(devices), time[inside][step]))
    except (ClampError, StressError) as error:
        sys.exit(f"clamp_current.py: {error}")

    # Report
    # The peak keeps its sign, so current from SC back into VMID reads negative.
    size, value, instance, count, at = max(peaks)
    print(f"{args.prefix}{args.name} = {value * 1e6:.12g}")
    for size, value, instance, count, at in peaks:
        print(f"peak of {count} MN_BOT devices in {instance}: {value * 1e6:.4g} uA at {at:.4e} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
