# ==========================================================================
# fit.py     Parameters of the model from block waveforms
# ==========================================================================

import numpy as np
from scipy.optimize import least_squares

from model.cloak_model import ModelError, TurnOn, discharge


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    size = arrays[0].size
    if size < 3 or any(a.shape != (size,) for a in arrays):
        raise ModelError("waveform: vectors missing or of unequal length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ModelError("waveform: value not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelError("waveform: time does not rise")
    return arrays


def coupling_share(time, pin, gate, centre, supply, low=0.2, high=1.2):
    """Upper gate drive over its half supply while the pin rises through
    low..high volts on the first edge, before any driver has headroom."""
    time, pin, gate, centre, supply = _checked(time, pin, gate, centre, supply)
    above = np.nonzero(pin >= high)[0]
    end = above[0] if above.size else pin.size
    window = np.arange(end)[pin[:end] >= low]
    if window.size < 2:
        raise ModelError(f"coupling: fewer than two points between {low} and {high} V")
    share = (gate[window] - centre[window]) / (supply[window] - centre[window])
    return float(np.median(share))


def upper_share(time, pin, centre, supply, low=0.2, high=1.2):
    """Upper half's share of the core rail on the first edge, while the
    pin rises through low..high volts and the capacitive divider holds VMID."""
    time, pin, centre, supply = _checked(time, pin, centre, supply)
    above = np.nonzero(pin >= high)[0]
    end = above[0] if above.size else pin.size
    window = np.arange(end)[pin[:end] >= low]
    if window.size < 2:
        raise ModelError(f"split: fewer than two points between {low} and {high} V")
    return float(np.median((supply[window] - centre[window]) / supply[window]))


def charge_capacitance(time, current, pin, v_to=1.0):
    """Charge into the pin over the voltage it reaches, up to v_to, while
    the clamp is still off."""
    time, current, pin = _checked(time, current, pin)
    above = np.nonzero(pin >= v_to)[0]
    if above.size == 0 or above[0] < 2:
        raise ModelError(f"capacitance: the pin never rises through {v_to} V")
    k = above[0]
    charge = np.sum(0.5 * (current[1:k + 1] + current[:k]) * np.diff(time[:k + 1]))
    return float(charge / pin[k])


def fit_turn_on(clamp, runs, alpha, c_guess, t_end=8e-9):
    """Rail capacitance and driver-chain timing from pulse waveforms. The
    residual is weighted by the fourth power of the voltage, so the fit
    follows the overshoot rather than the flat top."""
    if not runs:
        raise ModelError("turn-on fit: no pulse runs")

    def model(p):
        return TurnOn(p[0] * 1e-12, alpha, p[1], p[2] * 1e-9, p[3] * 1e-9, p[4] * 1e9)

    def residual(p):
        out = []
        for source, time, pin in runs:
            t, v, _ = discharge(clamp, model(p), source, t_end)
            measured = np.interp(t, time, pin)
            out.append((v - measured) * (measured / measured.max()) ** 4)
        return np.concatenate(out)

    start = [c_guess * 1e12, 1.0, 0.1, 0.5, 0.1]
    lower = [0.2 * c_guess * 1e12, 0.2, 1e-3, 1e-3, 0.0]
    upper = [5.0 * c_guess * 1e12, 1.5, 5.0, 5.0, 100.0]
    result = least_squares(residual, start, bounds=(lower, upper), diff_step=1e-3, max_nfev=200)
    if not result.success:
        raise ModelError(f"turn-on fit did not converge: {result.message}")
    fitted = model(result.x)
    worst = 0.0
    for source, time, pin in runs:
        t, v, _ = discharge(clamp, fitted, source, t_end)
        worst = max(worst, float(np.max(np.abs(v - np.interp(t, time, pin)))))
    return fitted, worst


def rc_constant(time, share, start, low=0.1, high=0.9):
    """Time constant of an RC node charging towards its supply, from the
    slope of log(1 - share) between the low and high shares after start,
    on the first rise only."""
    time, share = _checked(time, share)
    above = np.nonzero((time >= start) & (share > high))[0]
    end = above[0] if above.size else time.size
    window = (time >= start) & (share >= low) & (np.arange(time.size) < end)
    if np.count_nonzero(window) < 3:
        raise ModelError(f"RC fit: fewer than three points between shares {low} and {high}")
    slope, _ = np.polyfit(time[window], np.log(1.0 - share[window]), 1)
    if slope >= 0:
        raise ModelError("RC fit: the node does not charge")
    return float(-1.0 / slope)


def fall_time(time, drive, start):
    """First time after start that the drive falls through half its peak
    after start, as the on-time row reads it."""
    time, drive = _checked(time, drive)
    after = np.nonzero(time >= start)[0]
    if after.size < 2:
        raise ModelError("on-time: no points after the start")
    peak = after[0] + int(np.argmax(drive[after]))
    half = drive[peak] / 2
    below = np.nonzero(drive[peak:] < half)[0]
    if drive[peak] <= 0 or below.size == 0:
        raise ModelError("on-time: the drive never falls to half its peak")
    k = peak + below[0]
    return float(np.interp(half, [drive[k], drive[k - 1]], [time[k], time[k - 1]]))
