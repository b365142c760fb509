# ==========================================================================
# blocks.py     Block simulations that the model is fitted to
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from stress import StressError, read_vectors  # noqa: E402
from model.cloak_model import ModelError  # noqa: E402

DRIVES = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
PULSES = {"pulse_low": 250.0, "pulse_high": 1000.0}
PULSE_R = 500.0
PULSE_RISE = 5e-9
PULSE_WIDTH = 60e-9
DETECTOR_HALVES = [0.6, 0.9, 1.2, 1.65, 2.0, 2.5]
EDGE = 10e-9
EDGE_VOLTS = 5.0
STANDBY = [(27, 2.97), (27, 3.63), (85, 2.97), (85, 3.63), (27, 3.3), (85, 3.3)]


class Bench:
    """Writes each deck into the run folder, runs ngspice on it and reads
    back its ASCII raw file."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.text = self.netlist.read_text()
        self.rc_upper, self.rc_lower = detector_nodes(self.text)

    def deck(self, title, body, control, temp=None):
        lines = [f"Cloak-Rail model: {title}",
                 f".include {self.header}"]
        if temp is not None:
            # A later .temp overrides the corner's.
            lines.append(f".temp {temp}")
        lines += [f".include {self.netlist}",
                  f".include {ROOT / 'cells' / 'cloak_rail.spice'}",
                  *body,
                  ".control",
                  "set num_threads=1",
                  "set filetype=ascii",
                  *control,
                  ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text, partial=False):
        """Runs a deck and returns its output. With partial, a transient that
        stops on the time step is kept, and the time it reached is returned
        beside the output."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=600)
        output = log.read_text(errors="replace")
        stopped = re.search(r"Timestep too small; time = (\S+)", output)
        if partial and stopped:
            return output, float(stopped.group(1).rstrip(","))
        if done.returncode != 0:
            raise ModelError(f"{deck}: ngspice exit status {done.returncode}, see {log}")
        failure = re.search(r"^.*(error|singular matrix|timestep too small|aborted).*$", output,
                            re.IGNORECASE | re.MULTILINE)
        if failure:
            raise ModelError(f"{deck}: {failure.group(0).strip()}")
        return (output, None) if partial else output

    def read(self, name, plot="Transient Analysis", axis="time"):
        try:
            return read_vectors(self.folder / name, lambda vector, kind: True, plot, axis)
        except StressError as error:
            raise ModelError(str(error))


def detector_nodes(netlist):
    """RC nodes of the two detectors as the run's netlist names them: the
    schematic keeps cr_detector, the extraction flattens it into cr_core."""
    if re.search(r"^\.subckt\s+cr_detector\b", netlist, re.IGNORECASE | re.MULTILINE):
        return "xdut.xcore.xdetu.rc", "xdut.xcore.xdetl.rc"
    core = re.search(r"^\.subckt\s+cr_core\b(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not core:
        raise ModelError("netlist: no cr_core subcircuit")
    found = {}
    for line in core.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 5 and "res_high_po" in fields[4].lower():
            ends = [node for node in fields[1:3]]
            rails = {node.upper() for node in ends} & {"VDD33", "VMID"}
            others = [node for node in ends if node.upper() not in ("VDD33", "VMID", "VSS")]
            if len(rails) == 1 and len(others) == 1:
                found.setdefault(rails.pop(), []).append(others[0])
    if len(found.get("VDD33", [])) != 1 or len(found.get("VMID", [])) != 1:
        raise ModelError(f"netlist: detector resistors not found in cr_core ({found})")
    return f"xdut.xcore.{found['VDD33'][0].lower()}", f"xdut.xcore.{found['VMID'][0].lower()}"


# ==========================================================================
# Clamp I-V, gates driven
# ==========================================================================

def clamp_iv(bench):
    """DC sweep of the pin with each half's gate held at a share u of its
    supply. The drivers' own pull-downs return through the gate sources, so
    no current is added to VMID."""
    body = [".param drive=1",
            "VPIN  vdd33 0 0",
            "RTEST test  0 1k",
            "R18   vdd18 0 1meg",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            "EGT   xdut.gt xdut.vmid xdut.vdd33c xdut.vmid {drive}",
            "EGB   xdut.gb xdut.vssc xdut.vmid   xdut.vssc {drive}"]
    control = []
    for k, drive in enumerate(DRIVES):
        control += [f"alterparam drive={drive}", "reset", "dc vpin 0 6 0.02",
                    f"write iv_{k}.raw v(vdd33) i(vpin) v(xdut.vmid)"]
    bench.run("clamp_iv", bench.deck("clamp I-V with driven gates", body, control))
    volts, rows = None, []
    for k, _ in enumerate(DRIVES):
        sweep, vectors = bench.read(f"iv_{k}.raw", "DC transfer", "v-sweep")
        if volts is not None and not np.array_equal(sweep, volts):
            raise ModelError("clamp I-V: sweeps differ")
        volts = sweep
        rows.append(-vectors["vpin"])
    return volts, np.array(DRIVES), np.array(rows)


# ==========================================================================
# Turn-on pulses
# ==========================================================================

def pulses(bench):
    """Pulses of 500 Ohm with a 5 ns rise into the unpowered part, one below
    and one above the 2 kV zap's current."""
    runs = {}
    for name, amplitude in PULSES.items():
        body = [f"VPULSE src 0 pwl(0 0 {PULSE_RISE:g} {amplitude:g} {PULSE_WIDTH:g} {amplitude:g} "
                f"{PULSE_WIDTH + 5e-9:g} 0)",
                f"RPULSE src vdd33 {PULSE_R:g}",
                "CVDD18 vdd18 0 1n",
                "CTEST  test  0 1p",
                "XDUT   vdd33 0 vdd18 test cloak_rail",
                ".save v(vdd33) i(vpulse) v(xdut.gt) v(xdut.vmid) v(xdut.vdd33c)"]
        control = ["tran 20p 20n 0 20p", f"write {name}.raw"]
        bench.run(name, bench.deck(f"{amplitude:g} V pulse through {PULSE_R:g} Ohm", body, control))
        time, vectors = bench.read(f"{name}.raw")
        runs[name] = (time, vectors)
    return runs


# ==========================================================================
# Detector: on-time edge and threshold sweep
# ==========================================================================

def edge(bench):
    """A stiff 5 V edge, as the on-time row uses, with both RC nodes saved."""
    body = [f"VEDGE  src 0 pwl(0 0 {EDGE:g} {EDGE_VOLTS:g})",
            "RSRC   src vdd33 0.1",
            "CVDD18 vdd18 0 1n",
            "CTEST  test  0 1p",
            "XDUT   vdd33 0 vdd18 test cloak_rail",
            f".save v(xdut.vdd33c) v(xdut.vmid) v(xdut.gt) v(xdut.gb) v(xdut.xcore.trigu) v(xdut.xcore.trigl) "
            f"v({bench.rc_upper}) v({bench.rc_lower})"]
    control = ["tran 1n 4u 0 5n", "write edge.raw"]
    bench.run("edge", bench.deck("stiff 5 V edge", body, control))
    return bench.read("edge.raw")


def detector_dc(bench):
    """Upper detector with its half held at h and its RC node swept: the
    inverter threshold at each h, and R from the RC node's current at 0.
    The upper clamp gate is held on VMID, so no clamp current drops the
    half supply across the rail bus."""
    body = [".param half=1",
            "VPIN  vdd33 0 {2*half}",
            "VMID  xdut.vmid 0 {half}",
            "VGT   xdut.gt xdut.vmid 0",
            "RTEST test  0 1k",
            "R18   vdd18 0 1meg",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            f"VRC   {bench.rc_upper} xdut.vmid 0"]
    control = []
    for k, half in enumerate(DETECTOR_HALVES):
        control += [f"alterparam half={half}", "reset", f"dc vrc 0 {half} {half / 200:g}",
                    f"write detector_{k}.raw v(xdut.xcore.trigu) v(xdut.vmid) v(xdut.vdd33c) i(vrc)"]
    bench.run("detector_dc", bench.deck("detector threshold and resistor", body, control))
    shares, resistances = [], []
    for k, half in enumerate(DETECTOR_HALVES):
        sweep, vectors = bench.read(f"detector_{k}.raw", "DC transfer", "v-sweep")
        supply = vectors["xdut.vdd33c"] - vectors["xdut.vmid"]
        trig = (vectors["xdut.xcore.trigu"] - vectors["xdut.vmid"]) / supply
        below = np.nonzero(trig < 0.5)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError(f"detector: the inverter does not switch at a half supply of {half} V")
        k1 = below[0]
        crossing = np.interp(0.5, [trig[k1], trig[k1 - 1]], [sweep[k1], sweep[k1 - 1]])
        shares.append(crossing / supply[k1])
        # current into the RC node from VH through R, at the RC node on VL
        resistances.append(supply[0] / abs(vectors["vrc"][0]))
    return np.array(DETECTOR_HALVES), np.array(shares), float(np.median(resistances))


# ==========================================================================
# Standby, leakage and the centre node
# ==========================================================================

def standby(bench):
    """Settled supply current and VMID at two temperatures and two supplies,
    as the standby row measures them."""
    results = []
    for k, (temp, vdd) in enumerate(STANDBY):
        body = [f"V33   s33 0 pwl(0 0 100u {vdd})",
                "V18   s18 0 pwl(0 0 100u {vdd18})",
                "R33   s33 vdd33 1",
                "R18   s18 vdd18 1",
                "RTEST test  0 1k",
                "XDUT  vdd33 0 vdd18 test cloak_rail",
                ".save v(vdd33) v(xdut.vmid) i(v33) i(v18)"]
        control = ["tran 1u 1.5m 0 5u", f"write standby_{k}.raw"]
        bench.run(f"standby_{k}", bench.deck(f"standby at {temp} C and {vdd} V", body, control, temp))
        time, vectors = bench.read(f"standby_{k}.raw")
        settled = time >= 1.2e-3
        if np.count_nonzero(settled) < 3:
            raise ModelError(f"standby at {temp} C: too few settled points")
        current = -np.mean(vectors["v33"][settled] + vectors["v18"][settled])
        error = np.mean(vectors["xdut.vmid"][settled] - vectors["vdd33"][settled] / 2)
        results.append((temp, vdd, float(current), float(error)))
    return results


def centre_load(bench, temp, vdd, step=0.01):
    """VMID held at half the rail and a step above it: the net current that
    the stacks and loads push into VMID, and their incremental resistance."""
    body = [".param offset=0",
            f"VPIN  vdd33 0 {vdd}",
            "R18   vdd18 0 1meg",
            "RTEST test  0 1k",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            f"VMID  xdut.vmid 0 {{{vdd / 2}+offset}}"]
    control = ["op", "print i(vmid)", f"alterparam offset={step}", "reset", "op", "print i(vmid)"]
    output = bench.run(f"centre_{temp}_{vdd}", bench.deck(f"centre node held at {temp} C and {vdd} V",
                                                          body, control, temp))
    loads = [float(value) for value in re.findall(r"^i\(vmid\)\s*=\s*(\S+)", output, re.MULTILINE)]
    if len(loads) != 2:
        raise ModelError(f"centre load at {temp} C, {vdd} V: {len(loads)} of 2 currents printed")
    # The held source takes in what the circuit pushes into VMID, and that
    # falls as VMID rises.
    slope = (loads[1] - loads[0]) / step
    if slope >= 0:
        raise ModelError(f"centre load at {temp} C, {vdd} V: the stacks show no restoring current")
    return loads[0], -1.0 / slope


# ==========================================================================
# Transistor zap
# ==========================================================================

def zap(bench, v_zap=2000):
    body = [f"VZAP   zap 0 pwl(0 0 10n {v_zap})",
            "CHBM   zap hbm 100p",
            "RHBM   hbm vdd33 1.5k",
            "CVDD18 vdd18 0 1n",
            "CTEST  test  0 1p",
            "XDUT   vdd33 0 vdd18 test cloak_rail",
            ".save v(vdd33) i(vzap) v(xdut.gt) v(xdut.vmid) v(xdut.gb)"]
    control = ["tran 50p 1.5u 0 2n", f"write zap_{v_zap:g}.raw"]
    bench.run(f"zap_{v_zap:g}", bench.deck(f"{v_zap:g} V human-body-model zap", body, control))
    return bench.read(f"zap_{v_zap:g}.raw")
