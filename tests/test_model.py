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
                               fit_leakage, hbm_source, noise_threshold, on_time, peak_rail,
                               pulse_source, ramp_boundary, ramp_clamp_current)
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
# Detector
# ==========================================================================

def test_rc_on_time():
    assert on_time(2e-6, 0.5) == pytest.approx(2e-6 * math.log(2), rel=1e-9)
    assert on_time(2e-6, 0.5, edge=10e-9) == pytest.approx(2e-6 * math.log(2) + 5e-9, rel=1e-9)
    # threshold of the open supply, reached from the clamped one
    assert on_time(1e-6, 0.4, 0.0, 2.0, 2.5) == pytest.approx(1e-6 * math.log(2.0), rel=1e-9)


@pytest.mark.parametrize("rc, threshold", [(0.0, 0.5), (1e-6, 1.2), (1e-6, -0.1)])
def test_on_time_out_of_range_fails(rc, threshold):
    with pytest.raises(ModelError):
        on_time(rc, threshold)


def test_noise_threshold_limits():
    rc, share, half = 2e-6, 0.4, 1.65
    # A step: the node stays at 1.65 V while the half rises by 0.5 dV, and
    # the inverter fires once 1.65 falls under 0.4 of the raised half.
    step = noise_threshold(1e-12, rc, share, half, 0.5)
    assert step == pytest.approx(0.6 * half / (0.5 * 0.4), rel=1e-3)
    assert share * (half + 0.5 * step) == pytest.approx(half, rel=1e-3)
    # a ramp slower than the margin allows never fires
    assert noise_threshold(1e-3, rc, share, half, 0.5) == float("inf")
    # the half that takes more of the edge fires first
    assert noise_threshold(10e-9, rc, share, half, 0.6) < noise_threshold(10e-9, rc, share, half, 0.4)


def test_ramp_current_falls_with_slower_ramps_and_boundary_lies_between():
    clamp = mos_clamp()
    fast = ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, 1e-6)[0]
    slow = ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, 1e-3)[0]
    assert fast > 100e-6 > slow
    boundary = ramp_boundary(clamp, 2e-6, 0.4, 3.63)
    assert 1e-6 < boundary < 1e-3
    assert ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, boundary * 0.9)[0] >= 100e-6
    assert ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, boundary * 1.1)[0] < 100e-6


def test_ramp_split_worst_half_in_both_orders():
    clamp = mos_clamp()
    upper_heavy = ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, 20e-6, split=0.6)
    lower_heavy = ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, 20e-6, split=0.4)
    even = ramp_clamp_current(clamp, 2e-6, 0.4, 3.63, 20e-6, split=0.5)
    assert upper_heavy == lower_heavy
    assert upper_heavy[0] >= even[0]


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

EXTRACTED = """.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER
X668 VDD33 xdetu_rc VMID sky130_fd_pr__res_high_po_0p35 l=458.76
X759 xdetl_rc VMID VSS sky130_fd_pr__res_high_po_0p35 l=458.76
.ends cr_core
"""


def test_detector_nodes_of_extracted_and_schematic_netlists():
    assert blocks.detector_nodes(EXTRACTED) == ("xdut.xcore.xdetu_rc", "xdut.xcore.xdetl_rc")
    schematic = ".subckt cr_detector VH VL TRIG\nXR VH rc VL sky130_fd_pr__res_high_po w=0.35 l=458.76\n.ends\n"
    assert blocks.detector_nodes(schematic) == ("xdut.xcore.xdetu.rc", "xdut.xcore.xdetl.rc")


def test_netlist_without_detectors_fails():
    with pytest.raises(ModelError):
        blocks.detector_nodes(".subckt cr_core A B\nR1 A B 1k\n.ends cr_core\n")
    with pytest.raises(ModelError):
        blocks.detector_nodes("* nothing\n")


def test_missing_and_garbled_simulation_output_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    with pytest.raises(ModelError):
        blocks.Bench(tmp_path, header, netlist)
    netlist.write_text(EXTRACTED)
    bench = blocks.Bench(tmp_path, header, netlist)
    with pytest.raises(ModelError):
        bench.read("absent.raw")
    (tmp_path / "garbled.raw").write_text(
        "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1.0\n1\t1e-9\n\tgarbage\n")
    with pytest.raises(ModelError):
        bench.read("garbled.raw")
