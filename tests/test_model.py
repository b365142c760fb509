# ==========================================================================
# test_model.py     Known answers for the Cloak-Rail model
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.cloak_model import (ClampCurve, Leakage, ModelError, TurnOn, bias_error, discharge,  # noqa: E402
                               fit_leakage, hbm_source, lower_lead, noise_threshold, noise_worst, on_time,
                               peak_rail, pulse_source, ramp_boundary, ramp_clamp_current)
from model.fit import (charge_capacitance, coupling_share, fall_time, fit_turn_on, rc_constant,  # noqa: E402
                       upper_share)

VOLTS = np.arange(0.0, 12.0001, 0.02)


def resistor_clamp(ohms):
    row = VOLTS / ohms
    return ClampCurve(VOLTS, [0.2, 1.0], [row, row])


def mos_clamp():
    # exponential below 1 V of gate drive, square law above, per half
    rows = []
    drives = [0.2, 0.4, 0.6, 0.8, 1.0]
    for drive in drives:
        gate = drive * VOLTS / 2
        overdrive = np.logaddexp(0.0, (gate - 0.6) / 0.08) * 0.08
        rows.append(2.0 * overdrive ** 2 * (1 + 0.1 * VOLTS) + 1e-12)
    return ClampCurve(VOLTS, drives, rows)


IDLE = TurnOn(c_rail=1e-15, alpha=1.0, v_fire=0.5, flux=1e-9, tau_gate=1e-9, hold=0.0)


# ==========================================================================
# Discharge
# ==========================================================================

def hand_peak(v_zap, ohms, r_body=1500.0, c_body=100e-12, edge=10e-9):
    # Series R and C driven by a ramp: i(T) = k C (1 - exp(-T / tau)).
    tau = (r_body + ohms) * c_body
    return ohms * v_zap / edge * c_body * (1 - math.exp(-edge / tau))


@pytest.mark.parametrize("v_zap", [2000, 4000])
def test_resistive_clamp_peak_matches_hand_solution(v_zap):
    peak, at = peak_rail(resistor_clamp(2.0), IDLE, v_zap, t_end=100e-9)
    assert peak == pytest.approx(hand_peak(v_zap, 2.0), rel=5e-3)
    assert at == pytest.approx(10e-9, abs=0.2e-9)


def test_resistive_clamp_decays_with_body_time_constant():
    times, pin, _ = discharge(resistor_clamp(2.0), IDLE, hbm_source(2000), 300e-9)
    tau = 1502.0 * 100e-12
    k = np.searchsorted(times, 160e-9)
    expected = hand_peak(2000, 2.0) * math.exp(-(times[k] - 10e-9) / tau)
    assert pin[k] == pytest.approx(expected, rel=1e-2)
    assert np.all(pin >= 0)


def test_rail_capacitance_slows_the_edge():
    slow = TurnOn(c_rail=200e-12, alpha=1.0, v_fire=0.5, flux=1e-9, tau_gate=1e-9, hold=0.0)
    times, pin, _ = discharge(resistor_clamp(2.0), slow, hbm_source(2000), 20e-9)
    # A ramp of current into 2 Ohm with 200 pF across it lags by tau = 0.4 ns.
    slope = 2000 / 10e-9 / 1502.0
    tau = 2.0 * 200e-12
    k = np.searchsorted(times, 1e-9)
    expected = 2.0 * slope * (times[k] - tau * (1 - math.exp(-times[k] / tau)))
    assert pin[k] == pytest.approx(expected, rel=2e-2)


def test_pulse_source_through_resistor_settles_at_divider():
    source = pulse_source(100.0, 48.0, 1e-9, 60e-9)
    times, pin, _ = discharge(resistor_clamp(2.0), IDLE, source, 40e-9)
    assert pin[-1] == pytest.approx(100.0 * 2.0 / 50.0, rel=1e-3)


def test_pin_beyond_sweep_fails():
    with pytest.raises(ModelError):
        peak_rail(resistor_clamp(200.0), IDLE, 4000, t_end=50e-9)


def test_bad_turn_on_fails():
    with pytest.raises(ModelError):
        discharge(resistor_clamp(2.0), TurnOn(-1e-12, 0.5, 0.5, 1e-9, 1e-9, 0.0), hbm_source(2000), 1e-9)


def test_gate_coupling_then_chain_raises_drive():
    clamp = mos_clamp()
    weak = TurnOn(c_rail=5e-12, alpha=0.5, v_fire=0.8, flux=1e-9, tau_gate=0.5e-9, hold=0.0)
    late = TurnOn(c_rail=5e-12, alpha=0.5, v_fire=0.8, flux=5e-9, tau_gate=0.5e-9, hold=0.0)
    early_peak = peak_rail(clamp, weak, 2000, 50e-9)[0]
    late_peak = peak_rail(clamp, late, 2000, 50e-9)[0]
    assert late_peak > early_peak


# ==========================================================================
# Clamp curve
# ==========================================================================

def test_clamp_curve_reads_back_and_inverts():
    clamp = resistor_clamp(2.0)
    assert clamp.current(3.0) == pytest.approx(1.5, rel=1e-3)
    assert clamp.voltage(1.5) == pytest.approx(3.0, rel=1e-3)
    assert clamp.on_resistance(1.5) == pytest.approx(2.0, rel=1e-2)


def test_clamp_curve_interpolates_between_drives():
    clamp = ClampCurve(VOLTS, [0.5, 1.0], [VOLTS / 4.0, VOLTS / 1.0])
    middle = clamp.current(2.0, 0.75)
    assert 0.5 < middle < 2.0
    assert clamp.current(2.0, 1.0) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("volts, drives, currents", [
    (VOLTS, [1.0], np.ones((2, VOLTS.size))),
    (VOLTS[::-1], [1.0], np.ones((1, VOLTS.size))),
    (VOLTS, [1.0, 0.5], np.ones((2, VOLTS.size))),
    (VOLTS, [1.0], np.full((1, VOLTS.size), np.nan)),
])
def test_garbled_clamp_curve_fails(volts, drives, currents):
    with pytest.raises(ModelError):
        ClampCurve(volts, drives, currents)


def test_current_beyond_sweep_fails():
    with pytest.raises(ModelError):
        resistor_clamp(2.0).voltage(100.0)


# ==========================================================================
# Detector: timer and readers
# ==========================================================================

def test_timer_on_time():
    assert on_time(2e-6, 0.5) == pytest.approx(2e-6 * math.log(2), rel=1e-9)
    # T held at 1 V by the floor until 20 ns, then charging towards 4 V
    # until it reaches 0.5 of 4 V
    assert on_time(2e-6, 0.5, 20e-9, 4.0, 4.0, 1.0) == pytest.approx(2e-6 * math.log(1.5) + 20e-9, rel=1e-9)
    # threshold share of the open rail, reached from the clamped one
    assert on_time(1e-6, 0.4, 0.0, 4.0, 5.0, 0.0) == pytest.approx(1e-6 * math.log(2.0), rel=1e-9)


@pytest.mark.parametrize("rc, threshold, v_release, start", [
    (0.0, 0.5, 1.0, 0.0),     # no time constant
    (1e-6, 1.2, 1.0, 0.0),    # share above the rail
    (1e-6, -0.1, 1.0, 0.0),   # negative share
    (1e-6, 0.5, 1.0, 0.6),    # T starts above the threshold
    (1e-6, 0.9, 1.5, 0.0),    # threshold beyond the clamped rail, never reached
])
def test_on_time_out_of_range_fails(rc, threshold, v_release, start):
    with pytest.raises(ModelError):
        on_time(rc, threshold, 0.0, 1.0, v_release, start)


def test_noise_threshold_of_a_step():
    rc, share, rail = 2e-6, 0.75, 3.3
    # A step: T stays at 3.3 V while the rail rises, and the upper reader
    # fires once 3.3 V falls under 0.75 of the raised rail.
    step = noise_threshold(1e-12, rc, share, rail)
    assert step == pytest.approx(0.25 * rail / 0.75, rel=1e-3)
    assert share * (rail + step) == pytest.approx(rail, rel=1e-3)
    # a ramp slower than the margin allows never fires
    assert noise_threshold(1e-3, rc, share, rail) == float("inf")


def test_lower_reader_lead_follows_the_split():
    assert lower_lead(0.5) == 0.0
    # VMID takes 0.6 of a step while TH stays: VMID - TH grows by 0.6 dV,
    # which is half the lag (0.5 dV) and a lead of 0.2 dV over two.
    assert lower_lead(0.4) == pytest.approx(0.2)
    rc, share, rail = 2e-6, 0.55, 3.3
    step = noise_threshold(1e-12, rc, share, rail, lower_lead(0.4))
    assert 0.6 * step == pytest.approx((1 - share) * (rail + step) / 2, rel=1e-3)
    # the lower half fires first when VMID takes more of the edge
    assert (noise_threshold(10e-9, rc, share, rail, lower_lead(0.4))
            < noise_threshold(10e-9, rc, share, rail, lower_lead(0.6)))


@pytest.mark.parametrize("shares", [(0.75, 0.55), (0.55, 0.75)])
def test_noise_worst_picks_the_first_reader_in_both_orders(shares):
    rc, rail = 2e-6, 3.3
    worst = noise_worst(10e-9, rc, *shares, rail)
    # with VMID at half, the reader with the larger share has the smaller margin
    assert worst == pytest.approx(noise_threshold(10e-9, rc, 0.75, rail), rel=1e-12)
    assert worst < noise_threshold(10e-9, rc, 0.55, rail)


def test_noise_threshold_out_of_range_fails():
    with pytest.raises(ModelError):
        noise_threshold(10e-9, 2e-6, 1.5, 3.3)
    with pytest.raises(ModelError):
        noise_threshold(0.0, 2e-6, 0.75, 3.3)


SHARES = (0.75, 0.55)


def test_ramp_current_falls_with_slower_ramps_and_boundary_lies_between():
    clamp = mos_clamp()
    fast = ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, 1e-6)[0]
    slow = ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, 1e-3)[0]
    assert fast > 100e-6 > slow
    boundary = ramp_boundary(clamp, 2e-6, SHARES, 3.63)
    assert 1e-6 < boundary < 1e-3
    assert ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, boundary * 0.9)[0] >= 100e-6
    assert ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, boundary * 1.1)[0] < 100e-6


def test_ramp_fires_at_the_known_lag():
    # A reader with share 0.75 on a ramp of 3.63 V in 10 us, RC 2 us, fires
    # while the lag stays above a quarter of the rail, up to
    # rc(1 - exp(-t/rc)) = t/4; the lower reader with share 0.01 never fires.
    clamp = mos_clamp()
    rc, rise = 2e-6, 10e-6
    t = np.linspace(1e-9, rise, 200001)
    fire = t[np.nonzero(rc * (1 - np.exp(-t / rc)) <= t / 4)[0][0]]
    current, pin = ramp_clamp_current(clamp, rc, (0.75, 0.01), 3.63, rise, points=20001)
    # the clamp current rises with the pin, so the peak is at the last fired point
    assert pin == pytest.approx(3.63 * fire / rise, abs=2e-3)
    assert current == pytest.approx(float(clamp.current(pin, 1.0)), rel=1e-9)


@pytest.mark.parametrize("split", [0.4, 0.6])
def test_ramp_worst_reader_in_both_orders(split):
    clamp = mos_clamp()
    # With VMID at half the two readers are alike, so the order of the
    # shares does not matter, and the larger share sets the current.
    even = ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, 20e-6)
    assert ramp_clamp_current(clamp, 2e-6, SHARES[::-1], 3.63, 20e-6) == even
    assert ramp_clamp_current(clamp, 2e-6, (0.75, 0.75), 3.63, 20e-6) == even
    # VMID off half leads the lower reader one way or the other: ahead
    # (split 0.4) it can only add to what the upper reader alone gives,
    # behind (split 0.6) the upper reader alone sets the current.
    lopsided = ramp_clamp_current(clamp, 2e-6, (0.75, 0.75), 3.63, 20e-6, split=split)
    if split < 0.5:
        assert lopsided[0] >= even[0]
    else:
        assert lopsided == even


def test_ramp_threshold_as_function_of_the_rail():
    clamp = mos_clamp()
    flat = ramp_clamp_current(clamp, 2e-6, SHARES, 3.63, 20e-6)
    curve = ramp_clamp_current(clamp, 2e-6, (lambda pin: np.full_like(pin, 0.75), lambda pin: 0.55 + 0 * pin),
                               3.63, 20e-6)
    assert curve == flat


def test_ramp_without_both_shares_fails():
    with pytest.raises(ModelError):
        ramp_clamp_current(mos_clamp(), 2e-6, (0.75,), 3.63, 20e-6)


# ==========================================================================
# Bias and leakage
# ==========================================================================

def test_bias_error_sign():
    assert bias_error(2e-9, 10e6) == pytest.approx(20e-3)
    assert bias_error(-2e-9, 10e6) == pytest.approx(-20e-3)


def test_leakage_fit_recovers_known_law():
    law = Leakage(i_ref=4e-9, t_ref=27, v_ref=2.97, activation=0.45, slope_ref=4.0, slope_temp=900.0)
    points = [(t, v, law.current(t, v)) for t in (27, 85) for v in (2.97, 3.63)]
    fitted = fit_leakage(points)
    assert fitted.activation == pytest.approx(0.45, rel=1e-6)
    assert fitted.current(55, 3.3) == pytest.approx(law.current(55, 3.3), rel=1e-6)
    assert law.current(85, 3.63) > law.current(27, 3.63) > law.current(27, 2.97)


@pytest.mark.parametrize("points", [
    [(27, 2.97, 1e-9), (27, 3.63, 2e-9), (27, 3.3, 1.5e-9), (27, 3.0, 1e-9)],
    [(27, 2.97, 1e-9), (27, 3.63, -2e-9), (85, 2.97, 1e-8), (85, 3.63, 2e-8)],
    [(27, 2.97, 1e-9), (27, 3.63, float("nan")), (85, 2.97, 1e-8), (85, 3.63, 2e-8)],
    [(27, 2.97, 1e-9)],
])
def test_garbled_leakage_points_fail(points):
    with pytest.raises(ModelError):
        fit_leakage(points)


# ==========================================================================
# Waveform measurements
# ==========================================================================

def test_rc_constant_of_known_exponential():
    t = np.linspace(0, 5e-6, 5001)
    share = 1 - np.exp(-np.maximum(t - 5e-9, 0) / 1.7e-6)
    assert rc_constant(t, share, 10e-9) == pytest.approx(1.7e-6, rel=2e-3)


def test_rc_constant_uses_first_rise_only():
    t = np.linspace(0, 5e-6, 5001)
    share = 1 - np.exp(-t / 1e-6)
    share[t > 2e-6] = 1 - np.exp(-(t[t > 2e-6] - 2e-6) / 4e-6)
    assert rc_constant(t, share, 0.0, high=0.3) == pytest.approx(1e-6, rel=2e-3)


def test_rc_constant_of_discharging_node_fails():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(ModelError):
        rc_constant(t, 0.95 * np.exp(-t / 1e-6), 0.0, low=0.1, high=0.99)


def test_fall_time_reads_the_falling_edge():
    t = np.linspace(0, 4e-6, 4001)
    drive = np.interp(t, [0, 10e-9, 1.2e-6, 1.3e-6, 4e-6], [0, 2.0, 2.0, 0.0, 0.0])
    assert fall_time(t, drive, 20e-9) == pytest.approx(1.25e-6, abs=2e-9)


def test_fall_time_without_fall_fails():
    t = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ModelError):
        fall_time(t, np.full_like(t, 2.0), 20e-9)


def test_coupling_and_split_shares():
    t = np.linspace(0, 2e-9, 201)
    supply = 3.0 * t / 2e-9
    centre = 0.48 * supply
    gate = centre + 0.45 * (supply - centre)
    assert coupling_share(t, supply, gate, centre, supply) == pytest.approx(0.45, rel=1e-6)
    assert upper_share(t, supply, centre, supply) == pytest.approx(0.52, rel=1e-6)


def test_charge_capacitance_of_constant_current():
    t = np.linspace(0, 1e-9, 1001)
    volts = 0.1 * t / 10e-12
    assert charge_capacitance(t, np.full_like(t, 0.1), volts) == pytest.approx(10e-12, rel=1e-3)


def test_waveform_of_unequal_lengths_fails():
    with pytest.raises(ModelError):
        charge_capacitance(np.arange(10.0), np.arange(9.0), np.arange(10.0))


def test_turn_on_fit_recovers_peak_of_known_model():
    clamp = mos_clamp()
    truth = TurnOn(c_rail=6e-12, alpha=0.5, v_fire=0.9, flux=0.2e-9, tau_gate=0.6e-9, hold=0.5e9)
    runs = []
    for amplitude in (250.0, 1000.0):
        source = pulse_source(amplitude, 500.0, 5e-9, 60e-9)
        t, v, _ = discharge(clamp, truth, source, 8e-9)
        runs.append((source, t, v))
    fitted, worst = fit_turn_on(clamp, runs, 0.5, 6e-12)
    assert worst < 0.05
    assert peak_rail(clamp, fitted, 2000, 50e-9)[0] == pytest.approx(peak_rail(clamp, truth, 2000, 50e-9)[0],
                                                                      rel=0.01)


# ==========================================================================
# Simulation output
# ==========================================================================

SCHEMATIC = """.subckt cr_trigger VDD33 VMID VSS TH TRIGU TRIGL
XR VDD33 t VSS sky130_fd_pr__res_high_po w=0.35 l=917.52
.ends cr_trigger
.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
XTRIG   VDD33  VMID  VSS    thnode  trigu  trigl  cr_trigger
.ends cr_core
"""

TIMER = """X10 VDD33 t VSS sky130_fd_pr__res_high_po_0p35 l=917.52
X11 t th sky130_fd_pr__cap_mim_m3_1 l=22.25 w=22.25
X12 th VSS sky130_fd_pr__cap_mim_m3_1 l=22.25 w=22.25
"""
# the restore cell's timer: also a res_high_po from VDD33, but its MIMs go to VMID
RESTORE = """X20 VDD33 xrest_tu VSS sky130_fd_pr__res_high_po_0p35 l=3879.42
X21 xrest_tu VMID sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X22 xrest_legu VMID VSS sky130_fd_pr__res_high_po_0p35 l=54
"""
CORE = ".subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER\n{}.ends cr_core\n"
EXTRACTED = CORE.format(TIMER + RESTORE)


def test_timer_nodes_of_schematic_netlist():
    assert blocks.timer_nodes(SCHEMATIC) == ("xdut.xcore.xtrig.t", "xdut.xcore.thnode")


@pytest.mark.parametrize("body", [TIMER + RESTORE, RESTORE + TIMER])
def test_timer_nodes_of_extracted_netlist_in_both_orders(body):
    assert blocks.timer_nodes(CORE.format(body)) == ("xdut.xcore.t", "xdut.xcore.th")


@pytest.mark.parametrize("netlist", [
    "* nothing\n",
    ".subckt cr_core A B\nR1 A B 1k\n.ends cr_core\n",
    CORE.format(RESTORE),                                               # restore timer alone
    CORE.format(TIMER + TIMER.replace("t ", "t2 ").replace(" th", " th2")),  # two timers
    CORE.format(TIMER.replace("X12 th VSS", "X12 th VMID").replace("X11 t th", "X11 t VMID")),  # T onto a rail
    SCHEMATIC.replace("XTRIG", "* XTRIG"),                              # cell without its instance
    SCHEMATIC.replace("VSS TH TRIGU", "VSS TX TRIGU"),                  # cell without its TH port
])
def test_netlist_without_the_timer_fails(netlist):
    with pytest.raises(ModelError):
        blocks.timer_nodes(netlist)


def test_crossing_share_of_a_known_reader():
    sweep = np.linspace(0.0, 4.0, 401)
    supply = np.full_like(sweep, 4.0)
    # the output falls linearly from 1 at 2 V to 0 at 4 V, through half at 3 V
    output = np.clip((4.0 - sweep) / 2.0, 0.0, 1.0)
    assert blocks.crossing_share(sweep, output, supply) == pytest.approx(0.75, rel=1e-9)
    # never falls: no threshold
    assert blocks.crossing_share(sweep, np.ones_like(sweep), supply) is None
    # low from the start: the reader does not fire at this rail
    assert blocks.crossing_share(sweep, np.zeros_like(sweep), supply) == 0.0
    # high only at the first point: it falls between the first two
    output = np.zeros_like(sweep)
    output[0] = 1.0
    assert blocks.crossing_share(sweep, output, supply) == pytest.approx(0.005 / 4.0, rel=1e-9)


def test_rc_constant_of_timer_starting_above_vss():
    # T held up by the floor to 0.38 of the rail, then charging with 1.9 us
    t = np.linspace(0, 5e-6, 5001)
    share = 1 - 0.62 * np.exp(-np.maximum(t - 20e-9, 0) / 1.9e-6)
    assert rc_constant(t, share, 100e-9, high=0.6) == pytest.approx(1.9e-6, rel=2e-3)


def test_missing_and_garbled_simulation_output_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    with pytest.raises(ModelError):
        blocks.Bench(tmp_path, header, netlist)
    netlist.write_text(EXTRACTED)
    bench = blocks.Bench(tmp_path, header, netlist)
    assert (bench.timer, bench.timer_half) == ("xdut.xcore.t", "xdut.xcore.th")
    with pytest.raises(ModelError):
        bench.read("absent.raw")
    (tmp_path / "garbled.raw").write_text(
        "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1.0\n1\t1e-9\n\tgarbage\n")
    with pytest.raises(ModelError):
        bench.read("garbled.raw")
