# ==========================================================================
# test_merge_fingers.py     Checks of the parallel-finger merge
# ==========================================================================

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "scripts" / "merge_fingers.py"
EXTRACTED = ROOT / "tests" / "fixtures" / "cr_core_extracted_v1.spice"

sys.path.insert(0, str(ROOT / "scripts"))
from merge_fingers import spice_number  # noqa: E402


# ==========================================================================
# Helpers
# ==========================================================================

def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def merge_text(tmp_path, text):
    (tmp_path / "in.spice").write_text(text)
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    return (tmp_path / "out.spice").read_text(), result.stdout


def params(line):
    return {key: spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def mos_lines(text):
    return [line for line in text.splitlines() if re.search(r"\s\S*[np]fet\S*\s", line)]


# ==========================================================================
# Known answer
# ==========================================================================

HAND_MADE = """\
* three fingers, one of them turned round
.subckt pair D G S B H
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
C1 D S 1.5f
X2 S G D B sky130_fd_pr__nfet_01v8 ad=0.30 pd=2.10 as=0.40 ps=3.00 w=2 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.1
+ as=0.13 ps=1.3 w=2 l=0.15
X4 D H S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X5 D G S B sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X6 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X7 D G B B sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
X8 D G B B sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
X9 D S sky130_fd_pr__res_high_po_0p35 l=10
X10 D G S B sky130_fd_pr__nfet_01v8 w=1.5u l=150n
X11 S G D B sky130_fd_pr__nfet_01v8 w=1.5u l=150n
.ends pair
"""

MERGED = """\
* three fingers, one of them turned round
.subckt pair D G S B H
X1 D G S B sky130_fd_pr__nfet_01v8 ad=1.09 pd=8.68 as=0.72 ps=5.69 w=6 l=0.15 nf=3
C1 D S 1.5f
X4 D H S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X5 D G S B sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X6 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X7 D G B B sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
X9 D S sky130_fd_pr__res_high_po_0p35 l=10
X10 D G S B sky130_fd_pr__nfet_01v8 w=3e-06 l=150n nf=2
.ends pair
"""


def test_known_answer(tmp_path):
    text, summary = merge_text(tmp_path, HAND_MADE)

    assert text == MERGED
    assert summary.strip().endswith("10 MOS devices before, 6 after")


def test_swapped_finger_areas(tmp_path):
    text, summary = merge_text(tmp_path, HAND_MADE)
    merged = params(mos_lines(text)[0])

    # X2 has drain and source turned round, so its as and ps belong to D.
    assert merged["ad"] == pytest.approx(0.58 + 0.40 + 0.11, rel=1e-12)
    assert merged["as"] == pytest.approx(0.29 + 0.30 + 0.13, rel=1e-12)
    assert merged["pd"] == pytest.approx(4.58 + 3.00 + 1.1, rel=1e-12)
    assert merged["ps"] == pytest.approx(2.29 + 2.10 + 1.3, rel=1e-12)
    assert merged["w"] == 6.0
    assert merged["nf"] == 3.0


def test_single_fingers_unchanged(tmp_path):
    text = ".subckt one D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w = 2 l = 0.15\n.ends\n"
    merged, summary = merge_text(tmp_path, text)

    assert merged == text
    assert summary.strip().endswith("1 MOS devices before, 1 after")


@pytest.mark.parametrize("text, value", [
    ("7.5", 7.5), ("2", 2.0), ("1e-6", 1e-6), ("1.5u", 1.5e-6), ("150n", 150e-9), ("3p", 3e-12),
    ("2f", 2e-15), ("4k", 4e3), ("5m", 5e-3), ("5M", 5e-3), ("2meg", 2e6), ("2.5MEG", 2.5e6), ("10um", 10e-6),
])
def test_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


# ==========================================================================
# Example extraction
# ==========================================================================

def fixture_groups():
    widths, counts, areas = Counter(), Counter(), {}
    for line in mos_lines(EXTRACTED.read_text()):
        words = line.split()
        drain, gate, source, body, model = words[1:6]
        values = params(line)
        if gate not in ("GT", "GB") or model != "sky130_fd_pr__nfet_01v8":
            continue
        widths[gate] += values["w"]
        counts[gate] += 1

        # Areas referred to the VMID side
        vmid_side = "ad" if drain == "VMID" else "as"
        other = "as" if vmid_side == "ad" else "ad"
        total = areas.setdefault(gate, Counter())
        total["vmid"] += values[vmid_side]
        total["other"] += values[other]
    return widths, counts, areas


def test_example_extraction(tmp_path):
    result = run(EXTRACTED, tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith("1398 MOS devices before, 34 after")
    text = (tmp_path / "merged.spice").read_text()

    # Clamp rows
    widths, counts, areas = fixture_groups()
    assert counts == {"GT": 640, "GB": 640}
    rows = [line for line in mos_lines(text) if line.split()[2] in ("GT", "GB")
            and set(line.split()[1:4:2]) in ({"VDD33", "VMID"}, {"SC", "VMID"})]
    assert len(rows) == 2
    for line in rows:
        words = line.split()
        gate, values = words[2], params(line)
        assert values["w"] == pytest.approx(4800.0, rel=1e-12)
        assert values["nf"] == 640
        assert values["l"] == 0.15
        vmid_side, other = ("ad", "as") if words[1] == "VMID" else ("as", "ad")
        assert values[vmid_side] == pytest.approx(areas[gate]["vmid"], rel=1e-9)
        assert values[other] == pytest.approx(areas[gate]["other"], rel=1e-9)
        assert areas[gate]["vmid"] != pytest.approx(areas[gate]["other"], rel=1e-3)

    # Everything else in order
    source = EXTRACTED.read_text().splitlines()
    kept = [line for line in source if not mos_lines(line)]
    assert [line for line in text.splitlines() if not mos_lines(line)] == kept
    assert len([line for line in kept if line.startswith("C")]) == 114

    # Total width per model
    def total_width(lines):
        totals = Counter()
        for line in mos_lines("\n".join(lines)):
            totals[line.split()[5]] += params(line)["w"]
        return totals
    merged_totals, source_totals = total_width(text.splitlines()), total_width(source)
    assert merged_totals.keys() == source_totals.keys()
    for model in source_totals:
        assert merged_totals[model] == pytest.approx(source_totals[model], rel=1e-12)


# ==========================================================================
# Errors
# ==========================================================================

BROKEN = {
    "three nodes":    ".subckt a D G S\nX1 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "no model":       ".subckt a D G S B\nM1 D G S B w=1 l=0.15\n.ends\n",
    "width text":     ".subckt a D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=wide l=0.15\n.ends\n",
    "length text":    ".subckt a D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.1.5\n.ends\n",
    "no width":       ".subckt a D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n",
    "area text":      ".subckt a D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=x\n.ends\n",
    "no subckt":      "X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    "empty":          "",
}


@pytest.mark.parametrize("text", BROKEN.values(), ids=BROKEN.keys())
def test_error(tmp_path, text):
    (tmp_path / "in.spice").write_text(text)
    result = run(tmp_path / "in.spice", tmp_path / "out.spice")

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "merge_fingers.py" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")

    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_usage(tmp_path):
    assert run(EXTRACTED).returncode != 0


# ==========================================================================
# Fingers in units
# ==========================================================================

def test_units_of_eighty(tmp_path):
    # The clamp's 640 fingers a device come back as the schematic's eight
    # units of 80, so the kit's width-dependent terms see w=600 as there.
    result = run(EXTRACTED, tmp_path / "out.spice", "--most", 80)
    assert result.returncode == 0, result.stderr
    lines = [line for line in mos_lines((tmp_path / "out.spice").read_text()) if " GB " in line or " GT " in line]

    clamp = Counter()
    for line in lines:
        values = params(line)
        if values.get("w") == pytest.approx(600.0):
            assert values["nf"] == pytest.approx(80.0)
            clamp[" GB " in line] += 1
    assert clamp == {True: 8, False: 8}


def test_units_keep_total_width(tmp_path):
    whole = run(EXTRACTED, tmp_path / "whole.spice")
    units = run(EXTRACTED, tmp_path / "units.spice", "--most", 7)
    assert whole.returncode == 0 and units.returncode == 0

    def total(name):
        return sum(params(line)["w"] for line in mos_lines((tmp_path / name).read_text()))
    assert total("units.spice") == pytest.approx(total("whole.spice"))


def test_units_need_a_count(tmp_path):
    assert run(EXTRACTED, tmp_path / "out.spice", "--most", 0).returncode != 0
    assert run(EXTRACTED, tmp_path / "out.spice", "--most", "many").returncode != 0
