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
DETECTOR_RAILS = [1.2, 1.8, 2.4, 3.3, 4.0, 5.0]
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
        self.timer, self.timer_half = timer_nodes(self.text)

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


def timer_nodes(netlist):
    """Timer node T and its half tap TH as the run's netlist names them. The
    schematic keeps cr_trigger as an instance of cr_core: T is its inner node
    and TH the net its instance line ties to the TH port. The extraction
    flattens the core: T is the far end of the res_high_po from VDD33 whose
    MIMs go to a node that is no rail (TH), and so it is told from the
    restore cell's timer, whose MIMs go to VMID."""
    flags = re.IGNORECASE | re.MULTILINE | re.DOTALL
    core = re.search(r"^\.subckt\s+cr_core\b(.*?)^\.ends", netlist, flags)
    if not core:
        raise ModelError("netlist: no cr_core subcircuit")
    trigger = re.search(r"^\.subckt\s+cr_trigger\s+([^\n]*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if trigger:
        ports = [port.upper() for port in trigger.group(1).split() if "=" not in port]
        if "TH" not in ports:
            raise ModelError(f"netlist: cr_trigger has no TH port ({ports})")
        for line in core.group(1).splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if len(fields) == len(ports) + 2 and fields[0][:1].upper() == "X" and fields[-1].lower() == "cr_trigger":
                nodes = dict(zip(ports, fields[1:-1]))
                return f"xdut.xcore.{fields[0].lower()}.t", f"xdut.xcore.{nodes['TH'].lower()}"
        raise ModelError("netlist: cr_trigger is defined but cr_core has no instance of it")
    rails = {"VDD33", "VMID", "VSS"}
    far_ends, mims = [], []
    for line in core.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 5 and "res_high_po" in fields[4].lower():
            ends = fields[1:3]
            if sum(node.upper() == "VDD33" for node in ends) == 1:
                other = [node for node in ends if node.upper() != "VDD33"][0]
                if other.upper() not in rails:
                    far_ends.append(other)
        elif len(fields) >= 4 and "cap_mim" in fields[3].lower():
            mims.append(fields[1:3])
    found = []
    for node in dict.fromkeys(far_ends):
        taps = {b if a == node else a for a, b in mims if node in (a, b)} - {node}
        taps = [tap for tap in taps if tap.upper() not in rails]
        if len(taps) == 1:
            found.append((node, taps[0]))
    if len(found) != 1:
        raise ModelError(f"netlist: the timer resistor from VDD33 onto a MIM-tapped node is not found in cr_core "
                         f"(candidates {far_ends}, with a tap {found})")
    node, tap = found[0]
    return f"xdut.xcore.{node.lower()}", f"xdut.xcore.{tap.lower()}"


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
# Detector: on-time edge and reader threshold sweep
# ==========================================================================

def edge(bench):
    """A stiff 5 V edge, as the on-time row uses, with the timer node, its
    half tap and both readers' outputs saved."""
    body = [f"VEDGE  src 0 pwl(0 0 {EDGE:g} {EDGE_VOLTS:g})",
            "RSRC   src vdd33 0.1",
            "CVDD18 vdd18 0 1n",
            "CTEST  test  0 1p",
            "XDUT   vdd33 0 vdd18 test cloak_rail",
            f".save v(xdut.vdd33c) v(xdut.vmid) v(xdut.gt) v(xdut.gb) v(xdut.xcore.trigu) v(xdut.xcore.trigl) "
            f"v({bench.timer}) v({bench.timer_half})"]
    control = ["tran 1n 12u 0 5n", "write edge.raw"]
    bench.run("edge", bench.deck("stiff 5 V edge", body, control))
    return bench.read("edge.raw")


def crossing_share(sweep, output, supply):
    """Swept value, as a share of the supply, at which a reader's output,
    itself a share of its half supply, first falls through one half. An
    output that is low from the start of the sweep does not fire at this
    rail for any T, which is a share of 0. None if it never falls."""
    below = np.nonzero(output < 0.5)[0]
    if below.size == 0:
        return None
    if below[0] == 0:
        return 0.0
    k = below[0]
    return float(np.interp(0.5, [output[k], output[k - 1]], [sweep[k], sweep[k - 1]]) / supply[k])


def detector_dc(bench):
    """Rail held at each level of DETECTOR_RAILS, VMID at half and the timer
    node T swept from VSS to the rail: the share of the rail at which each
    reader lets its output fall, and R from the current into T held at VMID,
    where the NMOS floor is off. TH follows T at half through its diode
    stack, as the MIM divider holds it in an event. Both clamp gates are held
    at their low rails, so no clamp current drops the rail across the bus."""
    body = [".param rail=3.3",
            "VPIN  vdd33 0 {rail}",
            "VMID  xdut.vmid 0 {rail/2}",
            "VGT   xdut.gt xdut.vmid 0",
            "VGB   xdut.gb xdut.vssc 0",
            "RTEST test  0 1k",
            "R18   vdd18 0 1meg",
            "XDUT  vdd33 0 vdd18 test cloak_rail",
            f"VT    {bench.timer} 0 0"]
    control = []
    for k, rail in enumerate(DETECTOR_RAILS):
        control += [f"alterparam rail={rail}", "reset", f"dc vt 0 {rail} {rail / 250:g}",
                    f"write detector_{k}.raw v(xdut.xcore.trigu) v(xdut.xcore.trigl) v(xdut.vmid) v(xdut.vdd33c) "
                    f"v(xdut.vssc) i(vt)"]
    bench.run("detector_dc", bench.deck("reader thresholds and timer resistor", body, control))
    upper, lower, resistances = [], [], []
    for k, rail in enumerate(DETECTOR_RAILS):
        sweep, vectors = bench.read(f"detector_{k}.raw", "DC transfer", "v-sweep")
        supply = vectors["xdut.vdd33c"]
        centre = vectors["xdut.vmid"]
        trig_u = (vectors["xdut.xcore.trigu"] - centre) / (supply - centre)
        trig_l = (vectors["xdut.xcore.trigl"] - vectors["xdut.vssc"]) / (centre - vectors["xdut.vssc"])
        shares = (crossing_share(sweep, trig_u, supply), crossing_share(sweep, trig_l, supply))
        if None in shares:
            raise ModelError(f"detector: a reader does not let go on a rail of {rail} V "
                             f"(upper {shares[0]}, lower {shares[1]})")
        upper.append(shares[0])
        lower.append(shares[1])
        # current into T from VDD33 through R, with T held at VMID
        k1 = int(np.argmin(np.abs(sweep - rail / 2)))
        resistances.append((supply[k1] - sweep[k1]) / abs(vectors["vt"][k1]))
    return np.array(DETECTOR_RAILS), np.array(upper), np.array(lower), float(np.median(resistances))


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
