#!/usr/bin/env python3
# ==========================================================================
# plots.py     Map records and curves from the model's map runs
# ==========================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model.cloak_model import ClampCurve, Leakage  # noqa: E402
from stress import read_vectors  # noqa: E402

SIZE = (7.5, 4.5)
DPI = 100


def label(record):
    return f"{record['corner']} {record['temp']:g} C"


def load(folder):
    records, failed = [], []
    for run in sorted(Path(folder).glob("*/spec/map/*")):
        path = run / "map.json"
        if not path.is_file():
            log = (run / "command.log").read_text(errors="replace") if (run / "command.log").is_file() else ""
            reason = next((line for line in log.splitlines() if line.startswith("map:")), "no map.json")
            failed.append((run.name, reason))
            continue
        record = json.loads(path.read_text())
        record["folder"] = str(run)
        records.append(record)
    if not records:
        raise SystemExit(f"plots: no map.json under {folder}")
    return sorted(records, key=lambda r: (r["corner"], r["temp"])), failed


def save(figure, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


# ==========================================================================
# Curves
# ==========================================================================

def clamp_iv(records, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for record in records:
        model = record["model"]["clamp"]
        clamp = ClampCurve(model["volts"], model["drives"], model["currents"])
        volts = np.linspace(1.5, 4.5, 200)
        line, = axis.plot(volts, clamp.current(volts, 1.0), label=f"model {label(record)}")
        time, v = read_vectors(Path(record["folder"]) / "zap_2000.raw", lambda name, kind: True)
        # quasi-static part of the zap, after the edge
        window = (time > 12e-9) & (time < 400e-9)
        axis.plot(v["vdd33"][window], -v["vzap"][window], ".", ms=2, color=line.get_color(),
                  label=f"2 kV zap {label(record)}")
    axis.set_xlabel("VDD33 pin (V)")
    axis.set_ylabel("clamp current (A)")
    axis.set_ylim(0, 2.5)
    axis.set_title("Clamp I-V, gates driven: model curve and transistor zap")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model_clamp_iv.png", source)


def kv_sweep(records, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for record in records:
        zap = record["zap"]
        line, = axis.plot(zap["kv"], zap["model_v"], label=f"model {label(record)}")
        axis.plot([c["kv"] for c in zap["checks"]], [c["transistor_v"] for c in zap["checks"]], "o",
                  color=line.get_color(), ms=4)
    axis.axhline(5.0, color="k", ls="--", lw=0.8)
    axis.axhline(6.0, color="k", ls=":", lw=0.8)
    axis.set_xlabel("HBM charge voltage (kV)")
    axis.set_ylabel("peak VDD33 (V)")
    axis.set_title("Peak rail against discharge: lines model, dots transistors")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model_kv_sweep.png", source)


def false_trigger(records, source):
    figure, (ramps, noise) = plt.subplots(1, 2, figsize=(9.0, 4.5))
    for record in records:
        ramp = record["ramp"]
        current = np.maximum(np.array(ramp["model_a"]), 1e-9)
        line, = ramps.loglog(np.array(ramp["rise_s"]) * 1e6, current, label=label(record))
        for check in ramp["checks"]:
            if check["transistor_a"] is not None:
                ramps.plot(check["rise_s"] * 1e6, max(check["transistor_a"], 1e-9), "o", color=line.get_color(), ms=4)
        step = record["noise"]
        excursion = np.array([np.nan if e is None else e for e in step["model_excursion_v"]])
        noise.loglog(np.array(step["rise_s"]) * 1e9, excursion, color=line.get_color(), label=label(record))
        for check in step["checks"]:
            marker = "o" if check["transistor_a"] >= 100e-6 else "x"
            noise.plot(check["rise_s"] * 1e9, check["excursion_v"], marker, color=line.get_color(), ms=4)
    ramps.axhline(100e-6, color="k", ls="--", lw=0.8)
    ramps.set_xlabel("0 to 3.63 V ramp time (us)")
    ramps.set_ylabel("peak clamp current (A)")
    ramps.set_title("Power-up ramps (dots: transistors)", fontsize=10)
    ramps.grid(alpha=0.3, which="both")
    ramps.legend(fontsize=7)
    noise.set_xlabel("edge rise time (ns)")
    noise.set_ylabel("excursion that fires (V)")
    noise.set_title("Excursion on a settled 3.3 V rail (o fired, x held)", fontsize=10)
    noise.grid(alpha=0.3, which="both")
    save(figure, "model_false_trigger.png", source)


def leakage(records, source):
    figure, axis = plt.subplots(figsize=SIZE)
    fitted = np.linspace(27, 85, 40)
    outside = np.linspace(-40, 27, 40)
    for record in records:
        law = Leakage(**record["model"]["leakage"])
        line, = axis.semilogy(fitted, law.current(fitted, 3.63) * 1e9, label=f"{label(record)}, 3.63 V")
        axis.semilogy(fitted, law.current(fitted, 2.97) * 1e9, "--", color=line.get_color(), label=f"{label(record)}, 2.97 V")
        for vdd in (3.63, 2.97):
            axis.semilogy(outside, law.current(outside, vdd) * 1e9, ":", color=line.get_color(), lw=0.8)
        points = record["model"].get("standby", [])
        axis.semilogy([p[0] for p in points], [p[2] * 1e9 for p in points], "o", color=line.get_color(), ms=4)
    axis.axhline(2000, color="k", ls="--", lw=0.8)
    axis.axhline(200, color="k", ls=":", lw=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current (nA)")
    axis.set_title("Leakage: model fitted at 27 and 85 C (dotted beyond), transistor runs (dots)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    save(figure, "model_leakage.png", source)


def ontime(records, source):
    figure, axis = plt.subplots(figsize=SIZE)
    names = [label(r) for r in records]
    x = np.arange(len(records))
    axis.bar(x - 0.2, [r["model"]["figures"]["ontime_transistor_ns"] for r in records], 0.4, label="transistors")
    axis.bar(x + 0.2, [r["model"]["figures"]["ontime_model_ns"] for r in records], 0.4, label="model")
    axis.axhline(600, color="k", ls="--", lw=0.8)
    axis.set_xticks(x, names, rotation=30, fontsize=8)
    axis.set_ylabel("on-time after a 5 V edge (ns)")
    axis.set_title("Clamp on-time over corners and temperature")
    axis.legend(fontsize=8)
    save(figure, "model_ontime.png", source)


# ==========================================================================
# Record
# ==========================================================================

def record_table(records, failed, command):
    lines = ["<!-- Generated by model/plots.py from the map runs; do not edit. -->", "",
             "# Model map record", "",
             f"Made by `{command}` (model/map.py at each corner and temperature, core extracted).", ""]
    if failed:
        lines += ["These runs gave no record:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failed]
        lines += [""]
    lines += [
             "## 1. Power-up false-trigger boundary", "",
             "The boundary is the longest 0 to 3.63 V ramp whose clamp current reaches 100 uA. "
             "Transistor ramps at half and twice the model's boundary check it. The upper share is the "
             "upper half's share of the rail on a fast edge, which the model takes for both halves' split, and "
             "beside it the transistors' share and pin voltage at the ramp's peak clamp current.", "",
             "| Corner | Model boundary (us) | Upper share | Ramp (us) | Transistor (uA) | Share, pin at peak | "
             "Model (uA) | Holds |",
             "|---|---|---|---|---|---|---|---|"]
    for r in records:
        ramp = r["ramp"]
        boundary = ramp["model_boundary_s"]
        text = f"{boundary * 1e6:.3g}" if boundary else "none"
        if not ramp["checks"]:
            lines.append(f"| {label(r)} | {text} | {ramp['model_split']:.3f} | | | | | |")
        for check in ramp["checks"]:
            measured = ("run failed: " + check["failure"].split(": ")[-1] if check["transistor_a"] is None
                        else f"{check['transistor_a'] * 1e6:.4g}")
            if check.get("stopped_s"):
                measured += f" (run stopped at {check['stopped_s'] * 1e6:.3g} us)"
            holds = "" if check["transistor_a"] is None else (
                "yes" if (check["transistor_a"] >= 100e-6) == (check["model_a"] >= 100e-6) else "no")
            at_peak = ("" if check["transistor_a"] is None
                       else f"{check['upper_share']:.3f}, {check['pin_v']:.2f} V")
            lines.append(f"| {label(r)} | {text} | {ramp['model_split']:.3f} | {check['rise_s'] * 1e6:.3g} | "
                         f"{measured} | {at_peak} | {check['model_a'] * 1e6:.4g} | {holds} |")
    lines += ["", "## 2. Excursion on a settled rail", "",
              "The model's excursion that fires a detector is checked with transistor steps at 0.8 and 1.25 "
              "times it. The clamp current is read from 2 ns after the edge, because during the edge the SC "
              "load carries MN_BOT's drain-source displacement current. A check holds when the clamp current "
              "stays under 100 uA below the boundary and exceeds it above.", "",
              "| Corner | Rise (ns) | Model boundary (V) | Step (V) | Transistor (uA) | Holds |",
              "|---|---|---|---|---|---|"]
    for r in records:
        for check in r["noise"]["checks"]:
            fired = check["transistor_a"] >= 100e-6
            holds = fired == (check["excursion_v"] > check["model_boundary_v"])
            stop = f" (run stopped at {check['stopped_s'] * 1e6:.3g} us)" if check.get("stopped_s") else ""
            lines.append(f"| {label(r)} | {check['rise_s'] * 1e9:.3g} | {check['model_boundary_v']:.3f} | "
                         f"{check['excursion_v']:.3f} | {check['transistor_a'] * 1e6:.4g}{stop} | "
                         f"{'yes' if holds else 'no'} |")
    lines += ["", "## 3. Peak rail from 0.5 to 4 kV", "",
              "The model's peak against transistor zaps at the same corner and temperature.", "",
              "| Corner | kV | Transistor (V) | Model (V) | Error (%) |", "|---|---|---|---|---|"]
    for r in records:
        for check in r["zap"]["checks"]:
            lines.append(f"| {label(r)} | {check['kv']:g} | {check['transistor_v']:.3f} | {check['model_v']:.3f} | "
                         f"{check['error_pct']:+.1f} |")
    lines += ["", "## 4. Fitted parameters", "",
              "| Corner | C rail (pF) | alpha | v_fire (V) | RC (us) | Threshold | On-time model / transistor (ns) |",
              "|---|---|---|---|---|---|---|"]
    for r in records:
        f = r["model"]["figures"]
        lines.append(f"| {label(r)} | {f['c_rail_pf']:.2f} | {f['alpha']:.3f} | {f['v_fire_v']:.3f} | "
                     f"{f['rc_us']:.3f} | {f['threshold_share']:.3f} | "
                     f"{f['ontime_model_ns']:.0f} / {f['ontime_transistor_ns']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Curves and the record of the model's map runs.")
    parser.add_argument("folder", help="folder holding one signoff sim output folder per case")
    parser.add_argument("--command", default="make map")
    args = parser.parse_args()
    records, failed = load(args.folder)
    source = f"{args.command}: model/map.py, extracted core"
    clamp_iv([r for r in records if r["temp"] in (27.0, -40.0) and r["corner"] in ("tt", "ss")] +
             [r for r in records if r["corner"] == "ff" and r["temp"] == 85.0], source)
    kv_sweep(records, source)
    false_trigger(records, source)
    leakage([r for r in records if (r["corner"], r["temp"]) in (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))], source)
    ontime(records, source)
    (ROOT / "doc" / "model_map.md").write_text(record_table(records, failed, args.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
