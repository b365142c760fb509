# ==========================================================================
# test_clamp_current.py     SC wire-load reading of the clamp current
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "clamp_current" / "clamp_current.sp"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clamp_current")
    deck = DECK.read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$ROOT", str(ROOT))
    (folder / "clamp_current.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "clamp_current.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    names = ("sc_off_peak", "tap_off_peak", "sc_on", "vmid_on")
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {missing}"
    return {name: float(values[name]) for name in names}


def test_gates_off_step_stays_out_of_sc(measured):
    # The taps carry the junction current of the step. SC keeps only the
    # drain-source capacitance of the off device, about 11 uA here.
    assert measured["tap_off_peak"] > 100e-6
    assert abs(measured["sc_off_peak"]) < 0.05 * measured["tap_off_peak"]


def test_known_channel_current_reads_in_sc(measured):
    # VMID sources the channel current, so i(VMB) is its negative.
    channel = -measured["vmid_on"]
    assert channel > 10e-3
    assert measured["sc_on"] == pytest.approx(channel, rel=1e-3)
