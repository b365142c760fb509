#!/usr/bin/env python3
# ==========================================================================
# map.py     False-trigger map and kilovolt sweep, checked on transistors
# ==========================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.bench import fit_corner  # noqa: E402
from model.cloak_model import ModelError, noise_worst, peak_rail, ramp_boundary, ramp_clamp_current  # noqa: E402

V_FINAL = 3.63
LIMIT = 100e-6
RAMPS = np.logspace(-6, -2, 25)
RISES = np.logspace(-9, -6, 25)
NOISE_CHECKS = [1e-9, 100e-9]
KILOVOLTS = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]
ZAPS = [500, 1000, 2000, 3000, 4000]


# ==========================================================================
# Transistor checks
# ==========================================================================

def ramp_run(bench, rise, tag):
    """0 to 3.63 V ramp with VDD18 settled: peak clamp current in the SC
    wire load, VMID's share of the rail at that moment, and the time the run
    reached if ngspice stopped on the time step."""
    body = [f"V33   s33 0 pwl(0 0 {rise:g} {V_FINAL})",
            "V18   vdd18 0 {vdd18}",
            "R33   s33 vdd33 1",
            "RTEST test  0 1k",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            ".save v(vdd33) v(xdut.vmid) @r.xdut.rbuss[i]"]
    step = rise / 400
    control = [f"tran {step:g} {rise + 20e-6:g} 0 {step:g}", f"write ramp_{tag}.raw"]
    _, stopped = bench.run(f"ramp_{tag}", bench.deck(f"{rise * 1e6:g} us power-up ramp", body, control), True)
    time, v = bench.read(f"ramp_{tag}.raw")
    current = np.abs(v["@r.xdut.rbuss[i]"])
    k = int(np.argmax(current))
    share = v["xdut.vmid"][k] / v["vdd33"][k] if v["vdd33"][k] > 0.1 else 0.5
    return float(current[k]), float(1.0 - share), float(v["vdd33"][k]), stopped


def step_run(bench, excursion, rise, tag, v_rail=3.3):
    """Excursion on a settled rail, from the operating point: peak clamp
    current in the SC wire load from 2 ns after the edge, and where the run
    stopped if it did. During the edge itself the SC load carries MN_BOT's
    drain-source displacement current, milliamps on a 1 ns edge."""
    start = 2e-6
    body = [f"V33   s33 0 pwl(0 {v_rail} {start:g} {v_rail} {start + rise:g} {v_rail + excursion:g})",
            "V18   vdd18 0 {vdd18}",
            "R33   s33 vdd33 1",
            "RTEST test  0 1k",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            ".save v(vdd33) @r.xdut.rbuss[i]"]
    step = min(rise / 20, 10e-9)
    control = [f"tran {step:g} {start + rise + 10e-6:g} 0 {step:g}", f"write step_{tag}.raw"]
    _, stopped = bench.run(f"step_{tag}", bench.deck(f"{excursion * 1e3:g} mV step in {rise * 1e9:g} ns", body,
                                                     control), True)
    time, v = bench.read(f"step_{tag}.raw")
    after = time >= start + rise + 2e-9
    if not np.any(after):
        raise ModelError(f"step {tag}: the run stopped before the step")
    return float(np.max(np.abs(v["@r.xdut.rbuss[i]"][after]))), stopped


# ==========================================================================
# Map of one corner
# ==========================================================================

def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        print("map: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": float(os.environ.get("SIGNOFF_TEMP", "nan"))}

    try:
        bench = blocks.Bench(folder, header, netlist)
        clamp, turn_on, figures, model = fit_corner(bench)
        model["figures"] = figures
        rails = np.array(model["threshold"]["rails"])
        upper = np.array(model["threshold"]["upper"])
        lower = np.array(model["threshold"]["lower"])
        rc, split = model["rc"], model["split"]
        # each reader's threshold share as a function of the rail
        thresholds = (lambda pin: np.interp(pin, rails, upper), lambda pin: np.interp(pin, rails, lower))

        # ---- power-up ramps ----
        currents = [ramp_clamp_current(clamp, rc, thresholds, V_FINAL, rise, split) for rise in RAMPS]
        boundary = ramp_boundary(clamp, rc, thresholds, V_FINAL, LIMIT, split)
        record["ramp"] = {"rise_s": RAMPS.tolist(), "model_a": [c for c, _ in currents],
                          "model_boundary_s": boundary, "model_split": split}
        checks = []
        if boundary:
            for factor in (0.5, 2.0):
                rise = boundary * factor
                model_current = ramp_clamp_current(clamp, rc, thresholds, V_FINAL, rise, split)[0]
                check = {"rise_s": rise, "model_a": model_current}
                try:
                    current, upper, pin, stopped = ramp_run(bench, rise, f"{factor:g}")
                    check.update(transistor_a=current, upper_share=upper, pin_v=pin, stopped_s=stopped)
                except ModelError as error:
                    # recorded as a miss, the map goes on
                    check.update(transistor_a=None, failure=str(error))
                checks.append(check)
        record["ramp"]["checks"] = checks

        # ---- rail noise on a settled 3.3 V rail ----
        # The stacks settle VMID at half, and an edge divides by the capacitors.
        settled = (np.interp(3.3, rails, upper), np.interp(3.3, rails, lower))
        excursions = [noise_worst(rise, rc, *settled, 3.3, split) for rise in RISES]
        record["noise"] = {"rise_s": RISES.tolist(), "checks": [],
                           "model_excursion_v": [e if np.isfinite(e) else None for e in excursions]}
        for rise in NOISE_CHECKS:
            edge = noise_worst(rise, rc, *settled, 3.3, split)
            if not np.isfinite(edge):
                continue
            for factor in (0.8, 1.25):
                excursion = edge * factor
                current, stopped = step_run(bench, excursion, rise, f"{rise * 1e9:g}_{factor:g}")
                record["noise"]["checks"].append({"rise_s": rise, "excursion_v": excursion, "stopped_s": stopped,
                                                  "model_boundary_v": edge, "transistor_a": current})

        # ---- kilovolt sweep ----
        record["zap"] = {"kv": KILOVOLTS, "model_v": [peak_rail(clamp, turn_on, kv * 1e3)[0] for kv in KILOVOLTS],
                         "checks": []}
        for v_zap in ZAPS:
            time, v = blocks.zap(bench, v_zap)
            measured = float(np.max(v["vdd33"]))
            predicted = peak_rail(clamp, turn_on, v_zap)[0]
            record["zap"]["checks"].append({"kv": v_zap / 1e3, "transistor_v": measured, "model_v": predicted,
                                            "error_pct": 100 * (predicted - measured) / measured})
    except (ModelError, OSError, ValueError) as error:
        print(f"map: {error}", file=sys.stderr)
        return 1

    record["model"] = model
    Path(folder, "map.json").write_text(json.dumps(record, indent=1))
    print(f"boundary_us = {(boundary or 0) * 1e6:.4g}")
    for check in checks:
        if check["transistor_a"] is None:
            print(f"ramp at {check['rise_s'] * 1e9:.0f} ns: no transistor figure, {check['failure']}")
        else:
            print(f"ramp_{check['rise_s'] * 1e9:.0f}ns_ua = {check['transistor_a'] * 1e6:.4g}")
    for check in record["zap"]["checks"]:
        print(f"zap_{check['kv'] * 1e3:.0f}v_error_pct = {check['error_pct']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
