# ==========================================================================
# test_stress.py     Checks of the device stress figures and errors
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from case_files import assert_clean_failure, write_inputs
from case_files import raw_text as case_raw_text

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stress.py"
CASES  = ROOT / "tests" / "cases" / "stress"


# ==========================================================================
# Helpers
# ==========================================================================

def raw_text(time, nodes, plot="Transient Analysis", wrap=True):
    columns = [(f"v({name})" if wrap else name, "voltage", trace) for name, trace in nodes.items()]
    return case_raw_text("stress case", time, columns, plot)


def listing_text(devices):
    lines = ["\t* stress case", "",
             "    10 : vdd vdd 0 1.8",
             "    11 : rload out 0 1k",
             "    12 : .model nshort_model.1 nmos level=54 lmin=1.5e-7"]
    lines += [f"  {number:4d} : {device} nshort_model l= 1.5e-01 w= 1.0e+00"
              for number, device in enumerate(devices, 20)]
    return "\n".join(lines + ["  99 : .end"]) + "\n"


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)],
                          capture_output=True, text=True)


def measure(tmp_path, time, nodes, devices, *options, raw=None):
    (tmp_path / "volts.raw").write_text(raw or raw_text(time, nodes))
    (tmp_path / "listing.txt").write_text(listing_text(devices))
    result = run("--raw", tmp_path / "volts.raw", "--listing", tmp_path / "listing.txt", *options)
    assert result.returncode == 0, result.stderr

    figures, worst = {}, {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
        else:
            words = line.split()
            worst[words[1].rstrip(":")] = (words[2], words[3], pytest.approx(float(words[7])))
    return figures, worst


# ==========================================================================
# Figures
# ==========================================================================

def test_known_answer(tmp_path):
    time  = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    nodes = {"gate": [0.0, 0.3, 0.6, 0.9, 1.2], "drain": [0.2, -1.1, 1.9, 1.0, 0.5]}
    device = "m.xdut.xn.msky130_fd_pr__nfet_01v8"
    figures, worst = measure(tmp_path, time, nodes, [f"{device} drain gate 0 0"])

    assert figures["oxide_max"] == pytest.approx(1.4, rel=1e-9)
    assert figures["ds_max"] == pytest.approx(1.9, rel=1e-9)
    assert worst["oxide"] == (device, "gate-drain", 1e-9)
    assert worst["ds"] == (device, "drain-source", 2e-9)


def test_gate_below_source(tmp_path):
    nodes = {"g": [-1.5, -1.0], "s": [0.5, 0.5], "d": [0.2, 0.2]}
    figures, worst = measure(tmp_path, [0.0, 1e-9], nodes, ["m1 d g s gnd"])

    assert figures["oxide_max"] == pytest.approx(2.0, rel=1e-9)
    assert figures["ds_max"] == pytest.approx(0.3, rel=1e-9)
    assert worst["oxide"] == ("m1", "gate-source", 0.0)


@pytest.mark.parametrize("order", [("m1", "m2"), ("m2", "m1")])
def test_worst_of_two_devices(tmp_path, order):
    time  = [0.0, 1e-9, 2e-9, 3e-9]
    nodes = {"g1": [0.0, 2.5, 0.0, 0.0], "d1": [0.0, 0.5, 1.0, 0.0],
             "g2": [0.5, 0.5, 0.5, 1.0], "d2": [0.0, 0.0, 0.0, 3.0]}
    devices = {"m1": "m1 d1 g1 0 0", "m2": "m2 d2 g2 0 0"}
    figures, worst = measure(tmp_path, time, nodes, [devices[name] for name in order])

    assert figures["oxide_max"] == pytest.approx(2.5, rel=1e-9)
    assert figures["ds_max"] == pytest.approx(3.0, rel=1e-9)
    assert worst["oxide"][::2] == ("m1", 1e-9)
    assert worst["ds"][::2] == ("m2", 3e-9)


def test_gate_body_counts(tmp_path):
    nodes = {"g": [1.0, 1.0], "d": [0.5, 0.5], "s": [0.2, 0.2], "b": [-2.0, -2.0]}
    figures, worst = measure(tmp_path, [0.0, 1e-9], nodes, ["m1 d g s b"])

    assert figures["oxide_max"] == pytest.approx(3.0, rel=1e-9)
    assert worst["oxide"][1] == "gate-body"


def test_drain_source_above_oxide(tmp_path):
    nodes = {"g": [1.0, 1.0], "d": [3.0, 3.0]}
    figures, worst = measure(tmp_path, [0.0, 1e-9], nodes, ["m1 d g 0 0"])

    assert figures["ds_max"] == pytest.approx(3.0, rel=1e-9)
    assert figures["oxide_max"] == pytest.approx(2.0, rel=1e-9)
    assert worst["oxide"][1] == "gate-drain"


def test_window_excludes_spikes(tmp_path):
    time  = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    nodes = {"g": [0.0, 5.0, 0.4, 0.9, 0.6, 0.0, 4.0]}
    devices = ["m1 0 g 0 0"]

    figures, worst = measure(tmp_path, time, nodes, devices)
    assert figures["oxide_max"] == pytest.approx(5.0, rel=1e-9)

    figures, worst = measure(tmp_path, time, nodes, devices, "--from", 2e-9, "--to", 5e-9)
    assert figures["oxide_max"] == pytest.approx(0.9, rel=1e-9)
    assert worst["oxide"][2] == 3e-9

    figures, worst = measure(tmp_path, time, nodes, devices, "--from", 4e-9, "--to", 4e-9)
    assert figures["oxide_max"] == pytest.approx(0.6, rel=1e-9)


def test_only_and_prefix(tmp_path):
    nodes = {"g": [1.0, 1.0], "d": [3.0, 3.0]}
    figures, worst = measure(tmp_path, [0.0, 1e-9], nodes, ["m1 d g 0 0"], "--only", "ds", "--prefix", "clamp_")

    assert figures == {"clamp_ds_max": pytest.approx(3.0, rel=1e-9)}
    assert list(worst) == ["ds"]


def test_last_transient_plot(tmp_path):
    time = [0.0, 1e-9]
    raw = (raw_text(time, {"g": [3.0, 3.0]})
           + raw_text(time, {"g": [1.5, 1.5]}, wrap=False)
           + raw_text([0], {"g": [9.0]}, plot="Operating Point"))
    figures, worst = measure(tmp_path, time, {}, ["m1 0 G 0 0"], raw=raw)

    assert figures["oxide_max"] == pytest.approx(1.5, rel=1e-9)


# ==========================================================================
# ngspice run
# ==========================================================================

def test_ngspice_inverter(tmp_path):
    deck = (CASES / "inverter.spice").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (tmp_path / "inverter.spice").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    simulated = subprocess.run(["ngspice", "-b", "inverter.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stdout[-2000:]

    raw = tmp_path / "inverter.raw"
    result = run("--raw", raw, "--listing", tmp_path / "inverter_listing.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    header, values = raw.read_text().split("Values:\n")
    names = [line.split()[1] for line in header.splitlines() if line.startswith("\t")]
    tokens = values.split()
    trace = {name: [float(token) for token in tokens[index + 1::len(names) + 1]]
             for index, name in enumerate(names)}
    a, y, vdd, vss = (trace[f"v({node})"] for node in ("a", "y", "vdd", "vss"))
    oxide = max(max(abs(a[k] - y[k]), abs(a[k] - vdd[k]), abs(a[k] - vss[k])) for k in range(len(a)))
    ds = max(max(abs(y[k] - vdd[k]), abs(y[k] - vss[k])) for k in range(len(a)))

    assert float(figures["oxide_max"]) == pytest.approx(oxide, rel=1e-9)
    assert float(figures["ds_max"]) == pytest.approx(ds, rel=1e-9)
    assert 1.8 <= float(figures["oxide_max"]) < 1.9
    assert 1.8 <= float(figures["ds_max"]) < 1.9
    assert "worst ds: m.xn.msky130_fd_pr__nfet_01v8 drain-source" in result.stdout


# ==========================================================================
# Errors
# ==========================================================================

TIME    = [0.0, 1e-9, 2e-9, 3e-9]
RAW     = raw_text(TIME, {"d":     [0.1, 0.2, 0.3, 0.4],
                        "g":     [0.5, 0.6, 0.7, 0.8],
                        "spare": [0.9, 1.0, 1.1, 1.2]})
LISTING = listing_text(["m1 d g 0 0"])

BROKEN = {
    "missing raw":         (None, LISTING, []),
    "missing listing":     (RAW, None, []),
    "letter in value":     (RAW.replace("1.100000000000000e+00", "1.10000000000000x+00"), LISTING, []),
    "two points in value": (RAW.replace("6.000000000000000e-01", "6.0000000000.0000e-01"), LISTING, []),
    "truncated":           (RAW[:RAW.index(" 3\t")], LISTING, []),
    "missing last value":  (RAW.replace("\t1.200000000000000e+00\n", ""), LISTING, []),
    "no values section":   (RAW[:RAW.index("Values:")], LISTING, []),
    "complex data":        (RAW.replace("Flags: real", "Flags: complex"), LISTING, []),
    "no transient plot":   (RAW.replace("Transient Analysis", "Operating Point"), LISTING, []),
    "unknown node":        (RAW, listing_text(["m1 d nowhere 0 0"]), []),
    "short MOS line":      (RAW, listing_text([]) + "    30 : m1 d g 0\n", []),
    "no MOS":              (RAW, listing_text([]), []),
    "empty window":        (RAW, LISTING, ["--from", 5e-9]),
}


@pytest.mark.parametrize("raw, listing, options", BROKEN.values(), ids=BROKEN.keys())
def test_error(tmp_path, raw, listing, options):
    write_inputs(tmp_path, {"volts.raw": raw, "listing.txt": listing})
    result = run("--raw", tmp_path / "volts.raw", "--listing", tmp_path / "listing.txt", *options)

    assert_clean_failure(result)
