#!/usr/bin/env python3
# ==========================================================================
# bench.py     Model bench: block runs, fit, 2 kV prediction, transistor zap
# ==========================================================================

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.cloak_model import (ClampCurve, Leakage, ModelError, bias_error, fit_leakage,  # noqa: E402
                               noise_worst, on_time, peak_rail, pulse_source, ramp_boundary)
from model.fit import (charge_capacitance, coupling_share, fall_time, fit_turn_on,  # noqa: E402
                       rc_constant, upper_share)


def fit_corner(bench):
    """Every block run of one corner and the parameters fitted to them."""
    p = {}

    # ---- clamp I-V ----
    volts, drives, currents = blocks.clamp_iv(bench)
    clamp = ClampCurve(volts, drives, currents)
    p["clamp_v_1a33"] = clamp.voltage(1.33)
    p["clamp_ron_ohm"] = clamp.on_resistance(1.33)

    # ---- turn-on ----
    runs = blocks.pulses(bench)
    time, v = runs["pulse_high"]
    alpha = coupling_share(time, v["vdd33"], v["xdut.gt"], v["xdut.vmid"], v["xdut.vdd33c"])
    c_guess = charge_capacitance(time, -v["vpulse"], v["vdd33"])
    split = upper_share(time, v["vdd33"], v["xdut.vmid"], v["xdut.vdd33c"])
    traces = [(pulse_source(amplitude, blocks.PULSE_R, blocks.PULSE_RISE, blocks.PULSE_WIDTH),
               runs[name][0], runs[name][1]["vdd33"]) for name, amplitude in blocks.PULSES.items()]
    turn_on, fit_worst = fit_turn_on(clamp, traces, alpha, c_guess)
    p.update(c_rail_pf=turn_on.c_rail * 1e12, alpha=turn_on.alpha, v_fire_v=turn_on.v_fire,
             flux_vns=turn_on.flux * 1e9, tau_gate_ns=turn_on.tau_gate * 1e9,
             hold_per_vns=turn_on.hold * 1e-9, pulse_fit_worst_v=fit_worst, split_upper=split)

    # ---- detector ----
    rails, upper_shares, lower_shares, resistance = blocks.detector_dc(bench)
    time, v = blocks.edge(bench)
    rail = v["xdut.vdd33c"]
    timer = v[bench.timer] / rail
    # The clamped rail, and T where the NMOS floor has pulled it up, just
    # after the edge
    settle = 2 * blocks.EDGE
    clamped = float(np.interp(settle, time, rail))
    start = float(np.interp(settle, time, v[bench.timer]))
    # RC from the clamped part of the event only, once the floor has let go
    # of T and before either reader lets go
    first = min(np.interp(clamped, rails, upper_shares), np.interp(clamped, rails, lower_shares))
    rc = rc_constant(time, timer, 10 * blocks.EDGE, high=first)
    measured_on = min(fall_time(time, v["xdut.gt"] - v["xdut.vmid"], settle),
                      fall_time(time, v["xdut.gb"], settle))
    # At half drive the rail is midway between clamped and open.
    release = 0.5 * (clamped + blocks.EDGE_VOLTS)
    threshold = float(np.interp(release, rails, upper_shares))
    model_on = on_time(rc, threshold, settle, clamped, release, start)
    p.update(rc_us=rc * 1e6, r_kohm=resistance * 1e-3, c_pf=rc / resistance * 1e12,
             clamped_rail_v=clamped, timer_start_v=start, threshold_share=threshold,
             threshold_lower_share=float(np.interp(release, rails, lower_shares)),
             ontime_model_ns=model_on * 1e9, ontime_transistor_ns=measured_on * 1e9,
             ontime_error_pct=100 * (model_on - measured_on) / measured_on)

    # ---- leakage and centre node ----
    standby = blocks.standby(bench)
    # fitted at the ends of the supply range, checked at 3.3 V
    leakage = fit_leakage([(t, vdd, i) for t, vdd, i, _ in standby[:4]])
    check = max((100 * (leakage.current(t, vdd) - i) / i for t, vdd, i, _ in standby[4:]), key=abs)
    p.update(leak_activation_ev=leakage.activation, leak_vslope_27c_v=leakage.v_slope(27),
             leak_vslope_85c_v=leakage.v_slope(85), leak_85c_na=leakage.current(85, 3.63) * 1e9,
             leak_check_error_pct=check)
    worst_model, worst_transistor = 0.0, 0.0
    for temp, vdd, _, error in standby:
        if temp != 85 or vdd == 3.3:
            continue
        net, r_mid = blocks.centre_load(bench, temp, vdd)
        predicted = bias_error(net, r_mid)
        worst_model = max(worst_model, abs(predicted))
        worst_transistor = max(worst_transistor, abs(error))
    p.update(bias_model_mv=worst_model * 1e3, bias_transistor_mv=worst_transistor * 1e3)

    # ---- rail noise and power-up ----
    # A settled 3.3 V rail with VMID at half, whose edges divide by the
    # capacitors (split)
    upper_at, lower_at = (np.interp(3.3, rails, shares) for shares in (upper_shares, lower_shares))
    p["noise_fire_10ns_v"] = noise_worst(10e-9, rc, upper_at, lower_at, 3.3, split)
    thresholds = (lambda pin: np.interp(pin, rails, upper_shares),
                  lambda pin: np.interp(pin, rails, lower_shares))
    boundary = ramp_boundary(clamp, rc, thresholds, 3.63, split=split)
    p["ramp_boundary_us"] = boundary * 1e6 if boundary else 0.0

    model = {"clamp": {"volts": volts.tolist(), "drives": drives.tolist(), "currents": currents.tolist()},
             "turn_on": turn_on.__dict__, "rc": rc, "resistance": resistance, "split": split,
             "threshold": {"rails": rails.tolist(), "upper": upper_shares.tolist(),
                           "lower": lower_shares.tolist()},
             "leakage": leakage.__dict__, "standby": standby}
    return clamp, turn_on, p, model


def main():
    parser = argparse.ArgumentParser(description="Fit the Cloak-Rail model at the run's corner and "
                                                 "compare its 2 kV peak with the transistors.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    if not (args.folder and args.header and args.netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2

    try:
        bench = blocks.Bench(args.folder, args.header, args.netlist)
        clamp, turn_on, figures, model = fit_corner(bench)
        predicted, at = peak_rail(clamp, turn_on, 2000)
        time, v = blocks.zap(bench, 2000)
        measured = float(np.max(v["vdd33"]))
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures.update(peak_model_v=predicted, peak_transistor_v=measured,
                   peak_error_pct=100 * abs(predicted - measured) / measured)
    model["figures"] = figures
    Path(args.folder, "model.json").write_text(json.dumps(model, indent=1))
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
