# ==========================================================================
# cloak_model.py     Behavioural model of the Cloak-Rail macro
# ==========================================================================

from dataclasses import dataclass

import numpy as np

BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15


class ModelError(Exception):
    pass


# ==========================================================================
# Clamp I-V
# ==========================================================================

class ClampCurve:
    """Pin current of both halves in series against the pin voltage V and
    the gate drive u, the share of each half's supply that its gate sees.
    Held as log current on the grid of the DC sweep."""

    def __init__(self, volts, drives, currents):
        volts = np.asarray(volts, dtype=float)
        drives = np.asarray(drives, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if volts.ndim != 1 or volts.size < 3 or np.any(np.diff(volts) <= 0):
            raise ModelError("clamp curve: pin voltages must rise")
        if drives.ndim != 1 or drives.size < 1 or np.any(np.diff(drives) <= 0):
            raise ModelError("clamp curve: gate drives must rise")
        if currents.shape != (drives.size, volts.size):
            raise ModelError(f"clamp curve: {currents.shape} currents for {drives.size} drives of {volts.size} points")
        if not np.all(np.isfinite(currents)):
            raise ModelError("clamp curve: current is not finite")
        self.volts = volts
        self.drives = drives
        # The floor keeps the logarithm finite where the sweep reads zero.
        self.log_current = np.log(np.maximum(currents, 1e-15))

    def row(self, drive):
        # log current over volts at one drive, linear between the swept drives
        drive = float(np.clip(drive, self.drives[0], self.drives[-1]))
        k = int(np.clip(np.searchsorted(self.drives, drive) - 1, 0, max(self.drives.size - 2, 0)))
        if self.drives.size == 1:
            return self.log_current[0]
        w = (drive - self.drives[k]) / (self.drives[k + 1] - self.drives[k])
        return (1 - w) * self.log_current[k] + w * self.log_current[k + 1]

    def current(self, volts, drive=1.0):
        volts = np.clip(np.asarray(volts, dtype=float), self.volts[0], self.volts[-1])
        return np.exp(np.interp(volts, self.volts, self.row(drive)))

    def voltage(self, current, drive=1.0):
        # pin voltage that carries a current, on the monotone part of the row
        row = np.maximum.accumulate(self.row(drive))
        log_i = np.log(current)
        if log_i > row[-1]:
            raise ModelError(f"clamp curve: {current:g} A is beyond the sweep")
        return float(np.interp(log_i, row, self.volts))

    def on_resistance(self, current, drive=1.0, span=0.25):
        # slope dV/dI about a current, from two points span apart
        low = self.voltage(current * (1 - span), drive)
        high = self.voltage(current * (1 + span), drive)
        return (high - low) / (2 * span * current)


# ==========================================================================
# Turn-on and the discharge
# ==========================================================================

@dataclass
class TurnOn:
    c_rail: float     # pin to VSS capacitance, F
    alpha: float      # gate drive by coupling alone, share of the half
    v_fire: float     # half supply at which the driver chain starts, V
    flux: float       # overdrive integral that the chain needs, V s
    tau_gate: float   # gate charge time once the chain has fired, s
    hold: float       # pull-down of the unfired gate per volt of overdrive, 1/(V s)

    def as_list(self):
        return [self.c_rail, self.alpha, self.v_fire, self.flux, self.tau_gate, self.hold]


@dataclass
class Source:
    """Open-circuit voltage behind a series resistance and, for the human-body
    model, a series capacitor charged to nothing."""
    times: np.ndarray
    volts: np.ndarray
    r_series: float
    c_series: float = 0.0

    def open_voltage(self, t):
        return float(np.interp(t, self.times, self.volts))


def hbm_source(v_zap, c_body=100e-12, r_body=1500.0, edge=10e-9):
    # The charged 100 pF is a step behind an empty capacitor.
    return Source(np.array([0.0, edge]), np.array([0.0, v_zap]), r_body, c_body)


def pulse_source(amplitude, r_series, rise, width, fall=5e-9):
    times = np.array([0.0, rise, width, width + fall])
    return Source(times, np.array([0.0, amplitude, amplitude, 0.0]), r_series)


def time_grid(t_end, fine=10e-12, fine_until=30e-9, coarse=0.5e-9):
    fine_until = min(fine_until, t_end)
    head = np.linspace(0.0, fine_until, int(round(fine_until / fine)) + 1)
    steps = int(round((t_end - fine_until) / coarse))
    tail = np.linspace(fine_until, t_end, steps + 1)[1:]
    return np.concatenate([head, tail])


def discharge(clamp, turn_on, source, t_end):
    """Pin voltage and gate drive of the macro against a source.

    The rail is solved backward in time, because the clamp's incremental
    resistance and the rail capacitance give picosecond time constants. The
    gate follows the half supply by coupling (alpha) until the driver chain
    has integrated its overdrive above v_fire to flux, and then charges
    towards the half supply with tau_gate."""
    c_rail, alpha, v_fire, flux, tau_gate, hold = turn_on.as_list()
    if min(c_rail, flux, tau_gate) <= 0 or hold < 0 or not 0 < alpha <= 1:
        raise ModelError(f"turn-on parameters out of range: {turn_on}")
    times = time_grid(t_end)
    grid = clamp.volts
    pin = np.zeros_like(times)
    gate = np.zeros_like(times)
    v, g, v_body, chain = 0.0, 0.0, 0.0, 0.0

    for n in range(1, times.size):
        dt = times[n] - times[n - 1]
        v_open = source.open_voltage(times[n]) - v_body
        h_old = v / 2
        drive = g / h_old if h_old > 1e-3 else alpha
        row = clamp.row(drive)

        # rail: C dV/dt = i_source - i_clamp, backward Euler
        conductance = c_rail / dt + 1.0 / source.r_series
        target = c_rail / dt * v + v_open / source.r_series
        residual = conductance * grid + np.exp(row) - target
        k = int(np.searchsorted(residual, 0.0))
        if k >= grid.size:
            raise ModelError(f"discharge: the pin passes {grid[-1]:g} V, beyond the clamp sweep")
        v_new = solve_segment(grid, row, max(k - 1, 0), conductance, target)

        current = (v_open - v_new) / source.r_series
        if source.c_series > 0:
            v_body += current * dt / source.c_series

        # gate of each half
        h = v_new / 2
        overdrive = max(0.0, h - v_fire)
        chain += dt * overdrive
        fired = 1.0 / (1.0 + np.exp(-(chain - flux) / (0.1 * flux)))
        g += alpha * (h - h_old) + dt * (fired * (h - g) / tau_gate - (1.0 - fired) * hold * overdrive * g)
        g = min(max(g, 0.0), h)

        v = v_new
        pin[n] = v
        gate[n] = g
    return times, pin, gate


def solve_segment(grid, row, k, conductance, target):
    # conductance x + exp(a + b x) = target on one grid segment, by Newton
    x0, x1 = grid[k], grid[k + 1]
    slope = (row[k + 1] - row[k]) / (x1 - x0)
    x = x0
    for _ in range(30):
        current = np.exp(row[k] + slope * (x - x0))
        step = (conductance * x + current - target) / (conductance + slope * current)
        x = min(max(x - step, x0), x1)
        if abs(step) < 1e-9:
            break
    return x


def peak_rail(clamp, turn_on, v_zap, t_end=300e-9):
    times, pin, _ = discharge(clamp, turn_on, hbm_source(v_zap), t_end)
    k = int(np.argmax(pin))
    return pin[k], times[k]


# ==========================================================================
# Detector: the whole-rail timer and its readers
# ==========================================================================
# One timer node T charges from VDD33 through R onto the MIMs T-TH and
# TH-VSS, which hold TH at T/2 in an event as the diode stack does at DC. The
# upper reader fires while VDD33 - T exceeds its threshold and the lower while
# VMID - TH does. Each threshold is held as the share s of the rail at which
# T lets its reader go: the upper at T = s_u VDD33, the lower, with VMID at
# half, at T = s_l VDD33.

def on_time(rc, threshold, t_start=0.0, v_clamped=1.0, v_release=None, start=0.0):
    """Time from the start of a rail edge until the clamp drive has halved.
    The NMOS floor holds T up at start until t_start, just after the edge,
    and from there T charges through R towards the clamped rail v_clamped.
    The upper reader lets go when T reaches its threshold share of the rail
    at that moment, which lies between the clamped and the open value
    (v_release)."""
    v_release = v_clamped if v_release is None else v_release
    if rc <= 0 or not 0 < threshold < 1 or not 0 <= start < threshold * v_release < v_clamped:
        raise ModelError(f"on-time: RC {rc:g} s, threshold share {threshold:g}, start {start:g} V, "
                         f"rails {v_clamped:g} and {v_release:g} V out of range")
    return rc * np.log((v_clamped - start) / (v_clamped - threshold * v_release)) + t_start


def rc_lag(slope, rc, t):
    # rail minus T on a linear edge of the given slope, V
    return slope * rc * (1.0 - np.exp(-t / rc))


def lower_lead(split):
    """Share of a rail excursion by which VMID - TH runs ahead of half the
    timer's lag: VMID takes 1 - split of the excursion and TH half of T's."""
    return 1.0 - 2.0 * split


def noise_threshold(rise, rc, threshold, v_rail, lead=0.0):
    """Smallest rail excursion, with a linear edge of the given rise time on a
    rail settled at v_rail, that takes a reader past its threshold. T starts
    at the rail and falls behind by the lag, and the reader compares it with
    the raised rail, so at the end of the edge it fires when
    lag + lead excursion > (1 - threshold)(v_rail + excursion): lead 0 for the
    upper reader, lower_lead(split) for the lower. Infinite where the lag can
    never catch up."""
    if rc <= 0 or rise <= 0 or not 0 < threshold < 1 or v_rail <= 0 or not -1 < lead < 1:
        raise ModelError(f"noise threshold: RC {rc:g} s, rise {rise:g} s, share {threshold:g}, rail {v_rail:g} V, "
                         f"lead {lead:g}")
    lag_share = rc / rise * (1.0 - np.exp(-rise / rc))
    surplus = lag_share + lead - (1.0 - threshold)
    if surplus <= 0:
        return float("inf")
    return (1.0 - threshold) * v_rail / surplus


def noise_worst(rise, rc, upper, lower, v_rail, split=0.5):
    """Excursion that fires the first of the two readers: the smaller of the
    upper reader's and the lower's, with their threshold shares at v_rail."""
    return min(noise_threshold(rise, rc, upper, v_rail),
               noise_threshold(rise, rc, lower, v_rail, lower_lead(split)))


def ramp_clamp_current(clamp, rc, thresholds, v_final, rise, split=0.5, points=2000):
    """Peak clamp current during a power-up ramp 0 to v_final. T lags the
    rail by rc_lag, and VMID takes 1 - split of it. The upper reader fires
    when lag > (1 - s_u) rail, the lower when
    lag + lower_lead(split) rail > (1 - s_l) rail. A fired half turns its
    gate fully on, the other half then takes the whole rail and follows, and
    the pin carries the clamp's current at that voltage. thresholds holds
    (s_u, s_l), each a number or a function of the rail. The NMOS floor
    (T at least VMID less a threshold) caps the lag above the shares that
    fire, so it is left out."""
    if len(thresholds) != 2:
        raise ModelError(f"ramp: two threshold shares (upper, lower) needed, got {thresholds}")
    t = np.linspace(0.0, rise, points)
    pin = v_final * t / rise
    lag = rc_lag(v_final / rise, rc, t)
    fired = np.zeros(points, dtype=bool)
    for threshold, lead in zip(thresholds, (0.0, lower_lead(split))):
        share = threshold(pin) if callable(threshold) else threshold
        fired |= lag + lead * pin > (1.0 - share) * pin
    if not np.any(fired):
        return 0.0, 0.0
    current = np.where(fired, clamp.current(pin, 1.0), 0.0)
    k = int(np.argmax(current))
    return float(current[k]), float(pin[k])


def ramp_boundary(clamp, rc, thresholds, v_final, limit=100e-6, split=0.5, shortest=1e-6, longest=10e-3):
    """Longest power-up ramp whose clamp current reaches the limit, by
    bisection in log time. None if even the shortest ramp stays below it."""
    def over(rise):
        return ramp_clamp_current(clamp, rc, thresholds, v_final, rise, split)[0] >= limit

    if not over(shortest):
        return None
    if over(longest):
        return longest
    low, high = np.log(shortest), np.log(longest)
    for _ in range(40):
        middle = 0.5 * (low + high)
        if over(np.exp(middle)):
            low = middle
        else:
            high = middle
    return float(np.exp(low))


# ==========================================================================
# Bias and leakage
# ==========================================================================

def bias_error(net_current, r_mid):
    """Offset of the centre node from half the rail: the net current that the
    stacks and the loads push into VMID held at half, through the stacks'
    incremental resistance."""
    return net_current * r_mid


@dataclass
class Leakage:
    """ln I = ln i_ref - activation / k (1/T - 1/T_ref) + (V - v_ref) / v_slope(T),
    with 1/v_slope linear in 1/T: the bias stacks' subthreshold current grows
    with the supply at a slope set by kT/q, and the junctions' hardly at all."""
    i_ref: float        # A at t_ref and v_ref
    t_ref: float        # C
    v_ref: float        # V
    activation: float   # eV
    slope_ref: float    # 1/V at t_ref
    slope_temp: float   # change of the supply slope with 1/T, K/V

    def v_slope(self, temp):
        inverse = self.slope_ref + self.slope_temp * (1.0 / (temp + KELVIN) - 1.0 / (self.t_ref + KELVIN))
        return 1.0 / inverse

    def current(self, temp, vdd):
        t, t0 = temp + KELVIN, self.t_ref + KELVIN
        thermal = np.exp(self.activation / BOLTZMANN_EV * (1.0 / t0 - 1.0 / t))
        return self.i_ref * thermal * np.exp((vdd - self.v_ref) / self.v_slope(temp))


def fit_leakage(points):
    """Least squares in ln I over (temp, vdd, current) triples: two
    temperatures at two supplies at least."""
    points = [(float(t), float(v), float(i)) for t, v, i in points]
    temps = {t for t, _, _ in points}
    supplies = {v for _, v, _ in points}
    if len(points) < 4 or len(temps) < 2 or len(supplies) < 2:
        raise ModelError(f"leakage fit needs two temperatures at two supplies, got {points}")
    if any(i <= 0 or not np.isfinite(i) for _, _, i in points):
        raise ModelError(f"leakage fit needs positive currents, got {points}")
    t_ref, v_ref = points[0][0], points[0][1]
    inverse = [1.0 / (t + KELVIN) - 1.0 / (t_ref + KELVIN) for t, _, _ in points]
    a = np.array([[1.0, -x / BOLTZMANN_EV, v - v_ref, x * (v - v_ref)]
                  for x, (_, v, _) in zip(inverse, points)])
    b = np.log([i for _, _, i in points])
    (log_i, activation, slope_ref, slope_temp), *_ = np.linalg.lstsq(a, b, rcond=None)
    if activation <= 0 or slope_ref <= 0:
        raise ModelError(f"leakage fit: activation {activation:g} eV, supply slope {slope_ref:g} /V")
    return Leakage(float(np.exp(log_i)), t_ref, v_ref, float(activation), float(slope_ref), float(slope_temp))
