#!/usr/bin/env python3
# ==========================================================================
# plot_zap.py     Rail and clamp gates in the 2 kV zap
# ==========================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from stress import StressError, read_vectors  # noqa: E402

TRACES = (
    ("vdd33",      "VDD33 pin", "tab:red"),
    ("xdut.gt",    "GT",        "tab:blue"),
    ("xdut.vmid",  "VMID",      "tab:green"),
    ("xdut.gb",    "GB",        "tab:purple"),
)
WHOLE_NS = 200
START_NS = 5


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot VDD33, GT, VMID and GB of a zap run.")
    parser.add_argument("raw", help="ASCII raw file of the hbm bench (zap.raw)")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="run and source, printed as the title")
    args = parser.parse_args(argv)

    nodes = {node for node, _, _ in TRACES}
    try:
        time, volts = read_vectors(args.raw, lambda name, kind: kind == "voltage" and name in nodes)
    except StressError as error:
        print(f"plot_zap: {error}", file=sys.stderr)
        return 1
    missing = nodes - volts.keys()
    if missing:
        print(f"plot_zap: {args.raw}: no vector {', '.join(sorted(missing))}", file=sys.stderr)
        return 1
    nanoseconds = time * 1e9

    # ---- whole event and first nanoseconds ----
    figure, (whole, start) = plt.subplots(1, 2, figsize=(8, 5), dpi=100,
                                          gridspec_kw={"width_ratios": [3, 2]})
    for axes, limit in ((whole, WHOLE_NS), (start, START_NS)):
        # one point past the limit, so the trace reaches the edge
        shown = np.arange(len(nanoseconds)) <= np.searchsorted(nanoseconds, limit)
        for node, label, colour in TRACES:
            axes.plot(nanoseconds[shown], volts[node][shown], label=label, color=colour, linewidth=1.2)
        axes.set_xlim(0, limit)
        axes.set_xlabel("time (ns)")
        axes.grid(True, linewidth=0.4, alpha=0.6)
    whole.set_ylabel("voltage to VSS (V)")
    start.set_title(f"first {START_NS} ns", fontsize=9)
    whole.set_title(f"first {WHOLE_NS} ns", fontsize=9)
    whole.legend(loc="upper right", fontsize=8)

    # ---- peak of the pin ----
    peak = int(np.argmax(volts["vdd33"]))
    start.annotate(f"peak {volts['vdd33'][peak]:.2f} V at {nanoseconds[peak]:.2f} ns",
                   xy=(nanoseconds[peak], volts["vdd33"][peak]), xytext=(20, -4), textcoords="offset points",
                   fontsize=8, arrowprops={"arrowstyle": "->", "linewidth": 0.6})

    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
