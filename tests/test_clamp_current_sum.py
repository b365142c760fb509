# ==========================================================================
# test_clamp_current_sum.py     Checks of the MN_BOT channel-current sum
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from case_files import assert_clean_failure, write_inputs
from case_files import raw_text as case_raw_text

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "scripts" / "clamp_current.py"
CASES     = ROOT / "tests" / "cases" / "clamp_current_sum"
EXTRACTED = ROOT / "tests" / "fixtures" / "cr_core_extracted_v1.spice"
DEVICE    = "msky130_fd_pr__nfet_01v8"


# ==========================================================================
# Helpers
# ==========================================================================

def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def listed(netlist, instance):
    result = run("--list", netlist, "--instance", instance)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def raw_text(time, vectors, plot="Transient Analysis"):
    columns = [(f"i({name})", "current", trace) if name.endswith("[id]") else (f"v({name})", "voltage", trace)
               for name, trace in vectors.items()]
    return case_raw_text("clamp current case", time, columns, plot)


def measure(tmp_path, netlist, time, vectors, *options, raw=None, instance="XDUT"):
    (tmp_path / "run.spice").write_text(netlist)
    (tmp_path / "run.raw").write_text(raw or raw_text(time, vectors))
    result = run("--raw", tmp_path / "run.raw", "--netlist", tmp_path / "run.spice",
                 "--instance", instance, *options)
    assert result.returncode == 0, result.stderr
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in result.stdout.splitlines() if "=" in line))


# ==========================================================================
# Hand-made hierarchy
# ==========================================================================

HIERARCHY = """\
Hierarchy case
.subckt clamp_like VDD33 GT MID G S VSS
XB1 MID G S VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=80
XB2 S G MID VSS sky130_fd_pr__nfet_01v8
+ w=600 l=0.15 nf=80
XT1 VDD33 GT MID MID sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=80
XN1 MID G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP1 MID G S VSS sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends clamp_like

.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
XCLAMP  VDD33 GT VMID GB SC VSS clamp_like
XOTHER  VDD33 GT VMID GT SC VSS clamp_like
X9      VMID GB SC VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X10     VMID GB sc_local VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
.ends cr_core

.subckt cloak_rail VDD33 VSS VDD18 TEST
XCORE  vdd33c vmid vssc sc gt gb blku blkl upper lower cr_core
XOUT   vmid gb sc vssc sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
.ends cloak_rail

XDUTA vdd33 0 vdd18 test cloak_rail
XDUTB vdd33 0 vdd18 test cloak_rail
.control
run
.endc
.end
"""


def names(path, devices):
    return [f"@m.{path}.{device}.{DEVICE}[{part}]" for device in devices for part in ("id", "vds")]


def test_names_through_hierarchy(tmp_path):
    (tmp_path / "run.spice").write_text(HIERARCHY)

    assert listed(tmp_path / "run.spice", "XDUTB") == (
        names("xdutb.xcore.xclamp", ["xb1", "xb2"]) + names("xdutb.xcore", ["x9"]))
    assert listed(tmp_path / "run.spice", "xduta")[0] == f"@m.xduta.xcore.xclamp.xb1.{DEVICE}[id]"


def test_names_through_include(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(HIERARCHY.split("XDUTA")[0].split("\n", 1)[1])
    (tmp_path / "run.spice").write_text("Include case\n.include cells/core.spice\nXDUT a 0 b c cloak_rail\n.end\n")

    assert listed(tmp_path / "run.spice", "XDUT") == (
        names("xdut.xcore.xclamp", ["xb1", "xb2"]) + names("xdut.xcore", ["x9"]))


def test_names_of_flat_extraction(tmp_path):
    deck = f"Extracted case\n.include {EXTRACTED}\n.include {ROOT / 'cells' / 'cloak_rail.spice'}\nXDUT a 0 b c cloak_rail\n.end\n"
    (tmp_path / "run.spice").write_text(deck)

    expected = []
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "GB" and "SC" in (words[1], words[3]):
            expected += names("xdut.xcore", [words[0].lower()])
    assert len(expected) == 2 * 640
    assert listed(tmp_path / "run.spice", "XDUT") == expected


# ==========================================================================
# Synthetic raw file
# ==========================================================================

TWO = """\
Two devices
.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
XA VMID GB SC VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15
XB SC GB VMID VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15
.ends cr_core
XDUT vdd33 vmid 0 sc gt gb 0 0 0 0 cr_core
.end
"""
A    = f"@m.xdut.xa.{DEVICE}"
B    = f"@m.xdut.xb.{DEVICE}"
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]


def two_devices(id_a, id_b, vds_a=(0.3,) * 5, vds_b=(-0.3,) * 5):
    return {f"{A}[id]": id_a, f"{A}[vds]": vds_a, f"{B}[id]": id_b, f"{B}[vds]": vds_b}


def test_known_sum(tmp_path):
    vectors = two_devices([0.0, 1e-3, 2e-3, 0.5e-3, 0.0], [0.0, 0.25e-3, 1e-3, 0.25e-3, 0.0])
    figures = measure(tmp_path, TWO, TIME, vectors)

    assert figures == {"iclamp_ua": pytest.approx(3000.0, rel=1e-9)}


def test_reverse_conduction_reads_negative(tmp_path):
    # [id] stays positive when the device conducts from SC into VMID. The
    # sign comes from vds and from the device's orientation.
    vectors = two_devices([0.0, 1e-3, 0.0, 0.0, 0.0], [0.0, 0.5e-3, 0.0, 0.0, 0.0],
                          vds_a=[0.1, -0.2, 0.1, 0.1, 0.1], vds_b=[-0.1, 0.2, -0.1, -0.1, -0.1])
    figures = measure(tmp_path, TWO, TIME, vectors)

    assert figures["iclamp_ua"] == pytest.approx(-1500.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_unequal_peaks(tmp_path, first, second):
    vectors = two_devices([0.0, first, 1e-3, 0.0, 0.0], [0.0, 0.0, 1e-3, second, 0.0])
    figures = measure(tmp_path, TWO, TIME, vectors)

    assert figures["iclamp_ua"] == pytest.approx(max(first, second) * 1e6, rel=1e-9)


def test_window_and_names(tmp_path):
    vectors = two_devices([9e-3, 1e-3, 2e-3, 0.5e-3, 9e-3], [0.0] * 5)
    figures = measure(tmp_path, TWO, TIME, vectors, "--from", 1e-9, "--to", 3e-9, "--prefix", "hbm_", "--name", "iclamp_peak_ua")

    assert figures == {"hbm_iclamp_peak_ua": pytest.approx(2000.0, rel=1e-9)}


def test_last_transient_plot(tmp_path):
    first = raw_text(TIME, two_devices([5e-3] * 5, [0.0] * 5))
    last = raw_text(TIME, two_devices([1e-3] * 5, [0.0] * 5))
    figures = measure(tmp_path, TWO, TIME, {}, raw=first + last + raw_text([0.0], {}, plot="Operating Point"))

    assert figures["iclamp_ua"] == pytest.approx(1000.0, rel=1e-9)


# ==========================================================================
# Direction from node voltages
# ==========================================================================

# With only [id] saved (savecurrents), the sign comes from each device's own
# drain and source nodes, which resolve to the top level's vmid and sc.
TWO_ONE = TWO.replace("XDUT vdd33 vmid 0 sc gt gb 0 0 0 0 cr_core", "XDUT vdd33 vmid 0 sc gt gb 0 0 0 0 cr_core\nXSEC vdd33 vmid2 0 sc2 gt gb 0 0 0 0 cr_core")


def node_vectors(id_a, id_b, vmid, sc=(0.0,) * 5):
    return {f"{A}[id]": id_a, f"{B}[id]": id_b, "vmid": vmid, "sc": sc}


def test_node_direction_known_sum(tmp_path):
    vectors = node_vectors([0.0, 1e-3, 2e-3, 0.5e-3, 0.0], [0.0, 0.25e-3, 1e-3, 0.25e-3, 0.0], [1.65] * 5)
    figures = measure(tmp_path, TWO, TIME, vectors, "--direction", "nodes")

    assert figures == {"iclamp_ua": pytest.approx(3000.0, rel=1e-9)}


def test_node_direction_reverse(tmp_path):
    vectors = node_vectors([0.0, 1e-3, 0.0, 0.0, 0.0], [0.0, 0.5e-3, 0.0, 0.0, 0.0],
                           [0.1, -0.2, 0.1, 0.1, 0.1])
    figures = measure(tmp_path, TWO, TIME, vectors, "--direction", "nodes")

    assert figures["iclamp_ua"] == pytest.approx(-1500.0, rel=1e-9)


def test_node_direction_needs_the_nodes(tmp_path):
    (tmp_path / "run.spice").write_text(TWO)
    (tmp_path / "run.raw").write_text(raw_text(TIME, {f"{A}[id]": [1e-3] * 5, f"{B}[id]": [1e-3] * 5}))
    result = run("--raw", tmp_path / "run.raw", "--netlist", tmp_path / "run.spice",
                 "--instance", "XDUT", "--direction", "nodes")

    assert result.returncode != 0
    assert "vmid" in result.stderr


@pytest.mark.parametrize("first, second", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_largest_of_two_instances(tmp_path, first, second):
    second_a, second_b = f"@m.xsec.xa.{DEVICE}", f"@m.xsec.xb.{DEVICE}"
    vectors = node_vectors([0.0, first, 0.0, 0.0, 0.0], [0.0] * 5, [1.65] * 5)
    vectors.update({f"{second_a}[id]": [0.0, 0.0, second, 0.0, 0.0], f"{second_b}[id]": [0.0] * 5,
                    "xsec.vmid2": [1.65] * 5, "xsec.sc2": [0.0] * 5})
    vectors["vmid2"] = vectors.pop("xsec.vmid2")
    vectors["sc2"] = vectors.pop("xsec.sc2")
    figures = measure(tmp_path, TWO_ONE, TIME, vectors, "--direction", "nodes", "--instance", "XSEC")

    assert figures["iclamp_ua"] == pytest.approx(max(first, second) * 1e6, rel=1e-9)


# ==========================================================================
# Errors
# ==========================================================================

RAW = raw_text(TIME, two_devices([0.0, 1.25e-3, 2e-3, 0.5e-3, 0.0], [0.0] * 5))

BROKEN = {
    "missing raw":        (None, TWO, []),
    "missing netlist":    (RAW, None, []),
    "missing include":    (RAW, "Deck\n.include absent.spice\nXDUT a cloak_rail\n.end\n", []),
    "no MN_BOT":          (RAW, TWO.replace(" GB SC ", " GT SC ").replace("SC GB VMID", "SC GT VMID"), []),
    "no cr_core":         (RAW, TWO.replace("cr_core", "cr_other"), []),
    "no instance":        (RAW, TWO.replace("XDUT", "XOTHER"), []),
    "port count":         (RAW, TWO.replace(" 0 0 0 0 cr_core", " 0 0 0 cr_core"), []),
    "missing vector":     (RAW.replace(f"{B}[vds]", f"{B}[vgs]"), TWO, []),
    "letter in value":    (RAW.replace("1.250000000000000e-03", "1.25000000000000x-03"), TWO, []),
    "two points":         (RAW.replace("1.250000000000000e-03", "1.2500000000.0000e-03"), TWO, []),
    "truncated":          (RAW[:RAW.index(" 3\t")], TWO, []),
    "no values section":  (RAW[:RAW.index("Values:")], TWO, []),
    "complex data":       (RAW.replace("Flags: real", "Flags: complex"), TWO, []),
    "no transient plot":  (RAW.replace("Transient Analysis", "Operating Point"), TWO, []),
    "empty window":       (RAW, TWO, ["--from", 5e-9]),
}


@pytest.mark.parametrize("raw, netlist, options", BROKEN.values(), ids=BROKEN.keys())
def test_error(tmp_path, raw, netlist, options):
    write_inputs(tmp_path, {"run.raw": raw, "run.spice": netlist})
    result = run("--raw", tmp_path / "run.raw", "--netlist", tmp_path / "run.spice", "--instance", "XDUT", *options)

    assert_clean_failure(result)


def test_list_errors(tmp_path):
    (tmp_path / "run.spice").write_text(TWO.replace("cr_core", "cr_other"))

    assert run("--list", tmp_path / "run.spice", "--instance", "XDUT").returncode != 0
    assert run("--list", tmp_path / "absent.spice", "--instance", "XDUT").returncode != 0
    assert run("--list", tmp_path / "run.spice").returncode != 0


# ==========================================================================
# ngspice runs
# ==========================================================================

CORES = ("schematic", "extracted")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    # Both cores run at once, two ngspice processes.
    runs = {}
    for core in CORES:
        folder = tmp_path_factory.mktemp(core)
        deck = ((CASES / "clamp_current_sum.sp").read_text()
                .replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
                .replace("$ROOT", str(ROOT))
                .replace("$CORE", str(CASES / f"core_{core}.spice")))
        (folder / "clamp_current_sum.sp").write_text(deck)
        saves = [name for instance in ("XDUTA", "XDUTB", "XDUTC")
                 for name in listed(folder / "clamp_current_sum.sp", instance)]
        deck = deck.replace("\n.tran", f"\n.save {' '.join(saves)}\n.tran", 1)
        (folder / "clamp_current_sum.sp").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        runs[core] = (folder, subprocess.Popen(["ngspice", "-b", "clamp_current_sum.sp"], cwd=folder,
                                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))

    results = {}
    for core, (folder, process) in runs.items():
        output = process.communicate()[0]
        results[core] = (folder, process.returncode, output)
    return results


def sum_for(simulated, core, instance, *options):
    folder, code, output = simulated[core]
    assert code == 0, output[-2000:]
    result = run("--raw", folder / "clamp_current_sum.raw", "--netlist", folder / "clamp_current_sum.sp",
                 "--instance", instance, *options)
    assert result.returncode == 0, result.stderr
    return float(re.search(r"(?m)^iclamp_ua = (\S+)$", result.stdout).group(1)) * 1e-6


def measured(simulated, core, name):
    folder, code, output = simulated[core]
    assert code == 0, output[-2000:]
    found = re.search(rf"(?m)^{name}\s+=\s+(\S+)", output)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


@pytest.mark.parametrize("core", CORES)
def test_gates_off_step_stays_out_of_sum(simulated, core):
    # The SC wire load carries the displacement current of the wiring
    # capacitance, about 150 uA. The channel sum must not.
    assert measured(simulated, core, "sc_off_peak") > 100e-6
    assert abs(sum_for(simulated, core, "XDUTA", "--from", 19e-9, "--to", 25e-9)) < 5e-6


@pytest.mark.parametrize("core", CORES)
def test_known_channel_current(simulated, core):
    channel = -measured(simulated, core, "vmid_on")
    assert channel > 10e-3
    assert sum_for(simulated, core, "XDUTB", "--from", 29e-9, "--to", 31e-9) == pytest.approx(channel, rel=1e-3)


@pytest.mark.parametrize("core", CORES)
def test_channel_from_sc_into_vmid(simulated, core):
    # VSC drives the channel current into SC, so i(VSC) is the negative sum.
    reverse = measured(simulated, core, "sc_reverse")
    assert reverse < -10e-3
    assert sum_for(simulated, core, "XDUTC", "--from", 29e-9, "--to", 31e-9) == pytest.approx(reverse, rel=1e-3)
