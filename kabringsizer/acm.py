import math

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LEVELS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
LEAKAGE = 100.0                            # current over the leakage floor where a sweep's channel part starts
WEAK = 0.03                                # highest inversion level at the gm/ID peak
JUMP = 0.002                               # largest step of ln I_D beyond the mean of the steps either side


class ExtractionError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# UNIFIED CURRENT EQUATION
def uicm(level):
    """(V_P - V_S) / phi_t at inversion level i."""
    root = np.sqrt(1.0 + np.asarray(level, dtype=float))
    return root - 2.0 + np.log(root - 1.0)


def inversion_level(normalised):
    """Inverse of uicm: with q = sqrt(1 + i) - 1, q + ln q = v + 1, so q = W(e^(v + 1))."""
    normalised = np.asarray(normalised, dtype=float)
    q = np.real(lambertw(np.exp(np.minimum(normalised, 600.0) + 1.0)))
    # Far in weak inversion W(x) = x to double precision, and e^(v + 1) underflows below about -700.
    q = np.where(normalised < -30.0, np.exp(normalised + 1.0), q)
    return q * q + 2.0 * q


def drain_current(gate, vt0, specific, slope, drain, thermal, sigma=0.0, reference=0.0):
    """ACM drain current with source and bulk at 0 V: I_S (i_f - i_r), V_P = (V_G - VT) / n, where DIBL
    lowers the threshold from VT0 at the reference drain voltage by sigma per volt of drain."""
    pinch = (np.asarray(gate, dtype=float) - vt0 + sigma * (drain - reference)) / slope
    forward = inversion_level(pinch / thermal)
    reverse = inversion_level((pinch - drain) / thermal)
    return specific * (forward - reverse)


def threshold_point(drain, thermal):
    """gm/ID at V_G = VT0 as a share of its weak-inversion peak, and I_D / I_S there."""
    reverse = float(inversion_level(-drain / thermal))
    ratio = 2.0 / (2.0 + math.sqrt(1.0 + reverse))
    return ratio, 3.0 - reverse


# EXTRACTION FROM A LINEAR-REGION SWEEP
def _sweep(gate, current):
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 5:
        raise ExtractionError("a sweep needs at least five points of gate voltage and current")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ExtractionError("the sweep holds a value that is not finite")
    if np.any(np.diff(gate) <= 0):
        raise ExtractionError("the gate voltage of the sweep does not rise")
    if np.any(current <= 0):
        raise ExtractionError("the sweep holds a drain current of zero or of the wrong sign")
    return gate, current


def channel(gate, current):
    """The channel's part of a sweep, with the leakage floor taken off. The floor is the least current,
    unless that lies on the first point with the current still rising steeply there, where it is the
    channel's own and nothing is taken off. The part starts where the rest last rose past LEAKAGE times
    the floor, so that a floor that is not flat bends gm/ID there by 1 % at most."""
    lowest = int(np.argmin(current))
    rise = np.gradient(np.log(current), gate)
    if lowest == 0 and rise[0] > 0.5 * rise.max():
        return gate, current
    floor = float(current[lowest])
    rest = current - floor
    under = np.nonzero(rest < LEAKAGE * floor)[0]
    start = int(under[-1]) + 1
    if start > len(current) - 5:
        raise ExtractionError(f"the current never rises {LEAKAGE:g} times above its floor of {floor:.3g} A")
    return gate[start:], rest[start:]


def jumps(gate, current):
    """Each step of ln I_D, from the second to the last but one, less the mean of the steps either side, both
    taken per volt and brought back to the step's own width."""
    steps = np.diff(np.log(current))
    slopes = steps / np.diff(gate)
    return (slopes[1:-1] - (slopes[:-2] + slopes[2:]) / 2) * np.diff(gate)[1:-1]


def steps_back(gate, current):
    """Refuse a sweep whose current falls as the gate rises, or steps between two points by more than JUMP in
    ln I_D beyond the mean of its neighbouring steps. Both come from the solver, not the device: a current held
    low over a few points that then snaps back makes a false gm/ID peak. The largest of each is named."""
    steps = np.diff(np.log(current))
    if np.any(steps < 0):
        index = int(np.argmin(steps))
        raise ExtractionError(f"the current steps back: it falls by {100 * -math.expm1(steps[index]):.3g} % "
                              f"from {gate[index]:.3f} to {gate[index + 1]:.3f} V; set tighter simulator "
                              f"tolerances for this device and corner")
    excess = jumps(gate, current)
    if len(excess) and np.max(np.abs(excess)) > JUMP:
        index = int(np.argmax(np.abs(excess)))
        raise ExtractionError(f"the current steps back: it jumps by {100 * excess[index]:+.3g} % beyond its "
                              f"neighbouring steps from {gate[index + 1]:.3f} to {gate[index + 2]:.3f} V; set "
                              f"tighter simulator tolerances for this device and corner")


def _part(gate, current):
    """The channel's part of a sweep that passes steps_back()."""
    gate, current = channel(*_sweep(gate, current))
    steps_back(gate, current)
    return gate, current


def extract(gate, current, drain, thermal):
    """VT0, I_S and n by the ACM method on the channel's part of the sweep: VT0 where gm/ID falls to the share
    of its peak that the UICM gives at this drain voltage (53.1 % at phi_t / 2), I_S from the current there,
    n from the peak."""
    gate, current = _part(gate, current)
    ratio, level = threshold_point(drain, thermal)
    slope = np.gradient(np.log(current), gate)
    peak_index = int(np.argmax(slope))
    peak = float(slope[peak_index])
    if peak * thermal > 1.0:
        raise ExtractionError(f"gm/ID peaks at {peak:.1f} /V, above 1/phi_t, so n would be below 1")
    below = np.nonzero(slope[peak_index:] < ratio * peak)[0]
    if len(below) == 0:
        raise ExtractionError(f"gm/ID never falls to {100 * ratio:.1f} % of its peak; sweep the gate higher")
    after = peak_index + int(below[0])
    before = after - 1
    share = (ratio * peak - slope[before]) / (slope[after] - slope[before])
    vt0 = float(gate[before] + share * (gate[after] - gate[before]))
    log_current = np.interp(vt0, gate, np.log(current))
    specific = float(math.exp(log_current) / level)
    slope_factor = 1.0 / (thermal * peak)

    # n holds only if the peak lies in weak inversion; a peak cut off by the sweep's start does not.
    level_at_peak = float(inversion_level((gate[peak_index] - vt0) / (slope_factor * thermal)))
    if level_at_peak > WEAK:
        raise ExtractionError(f"gm/ID peaks at {gate[peak_index]:.3f} V, at an inversion level of "
                              f"{level_at_peak:.3g}, not in weak inversion; start the gate lower")
    return {"vt0": vt0, "specific": specific, "slope": slope_factor, "peak": peak,
            "peak_gate": float(gate[peak_index]), "peak_at_floor": peak_index == 0, "ratio": ratio}


def fit(gate, current, drain, thermal, start):
    """Least-squares fit of the ACM current to ln I_D from the gm/ID peak up, as a check of extract()."""
    gate, current = _part(gate, current)
    first = int(np.searchsorted(gate, start["peak_gate"]))
    gate, current = gate[first:], current[first:]
    if len(gate) < 5:
        raise ExtractionError("fewer than five points above the gm/ID peak")
    target = np.log(current)

    def residual(values):
        vt0, log_specific, slope = values
        model = drain_current(gate, vt0, math.exp(log_specific), slope, drain, thermal)
        return np.log(np.maximum(model, 1e-300)) - target

    guess = [start["vt0"], math.log(start["specific"]), start["slope"]]
    try:
        result = least_squares(residual, guess, bounds=([-np.inf, -np.inf, 1.0], [np.inf, np.inf, 5.0]),
                               x_scale=[0.1, 1.0, 0.1], max_nfev=2000)
    except ValueError as error:
        raise ExtractionError(f"the UICM fit cannot start: {error}") from None
    if not result.success:
        raise ExtractionError(f"the UICM fit did not converge: {result.message}")
    vt0, log_specific, slope = result.x
    return {"vt0": float(vt0), "specific": float(math.exp(log_specific)), "slope": float(slope),
            "rms_log_error": float(np.sqrt(np.mean(result.fun ** 2)))}


def dibl(linear, saturated, drains, thermal, extracted):
    """DIBL coefficient from the two sweeps at V_G = VT0 - 3 n phi_t. The linear sweep's current there, scaled
    to the UICM's level, gives the saturation level; the threshold that yields it at the saturation drain
    voltage, against VT0, is the shift."""
    gate = extracted["vt0"] - 3.0 * extracted["slope"] * thermal
    currents = []
    for sweep in (linear, saturated):
        sweep_gate, sweep_current = _sweep(*sweep)
        if gate < sweep_gate[0] or gate > sweep_gate[-1]:
            raise ExtractionError(f"the DIBL point {gate:.3f} V lies outside the sweep")
        part_gate, part_current = _part(sweep_gate, sweep_current)
        if gate < part_gate[0]:
            raise ExtractionError(f"the DIBL point {gate:.3f} V lies in the leakage floor")
        currents.append(math.exp(np.interp(gate, part_gate, np.log(part_current))))
    level = float(drain_current(gate, extracted["vt0"], 1.0, extracted["slope"], drains[0], thermal))
    # At the saturation drain voltage the reverse level is below 1e-8 of the forward one and is left out.
    pinch = thermal * float(uicm(level * currents[1] / currents[0]))
    threshold = gate - extracted["slope"] * pinch
    return (extracted["vt0"] - threshold) / (drains[1] - drains[0])


# GM/ID AGAINST INVERSION LEVEL IN SATURATION
def saturation_table(gate, current, specific, thermal, levels=LEVELS):
    """gm/ID and the slope factor n = 2 / (phi_t gm/ID (1 + sqrt(1 + i_f))) at set inversion levels
    i_f = I_D / I_S of the channel's part of a saturation sweep. Levels it does not reach are left out."""
    gate, current = _part(gate, current)
    slope = np.gradient(np.log(current), gate)
    level = current / specific
    rows = []
    for wanted in levels:
        rising = np.nonzero(level >= wanted)[0]
        if len(rising) == 0 or rising[0] == 0:
            continue
        after = int(rising[0])
        before = after - 1
        share = (math.log(wanted) - math.log(level[before])) / (math.log(level[after]) - math.log(level[before]))
        at_gate = float(gate[before] + share * (gate[after] - gate[before]))
        at_slope = float(slope[before] + share * (slope[after] - slope[before]))
        factor = 2.0 / (thermal * at_slope * (1.0 + math.sqrt(1.0 + wanted)))
        rows.append({"level": wanted, "gate": at_gate, "gm_id": at_slope, "slope": factor})
    return rows


def gm_over_id_acm(level, slope, thermal):
    return 2.0 / (slope * thermal * (1.0 + np.sqrt(1.0 + np.asarray(level, dtype=float))))
