import re
from pathlib import Path

import numpy as np

PH_SWEEP_COLUMNS = ("time", "v(out)", "v(ph)", "v(reset)", "v(vdd)", "i(vsupply)")
PH_STEPS = (4, 5, 6, 7, 8, 9, 10)
PH_TOLERANCE = 1e-3  # V, so 1 mV of pH
SETTLE = 0.25  # share of each plateau dropped before measuring
MIN_HOLD = 0.01  # share of the longest plateau
VDD_TOLERANCE = 0.05

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


# RECORD

def read_record(path, columns=PH_SWEEP_COLUMNS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the record ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the record is empty")

    # header
    names = lines[0][1]
    if all(_NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: the first line holds numbers, not column names (wr_vecnames not set)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated columns {', '.join(repeated)}")
    missing = [name for name in dict.fromkeys(("time", *columns)) if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values where the header names {len(names)} columns")
        row = []
        for token in tokens:
            if _NOT_FINITE.fullmatch(token):
                raise MeasureError(f"{path}:{number}: value {token!r} is not finite")
            if not _NUMBER.fullmatch(token):
                raise MeasureError(f"{path}:{number}: cannot parse {token!r}")
            row.append(float(token))
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{lines[row + 1][0]}: {names[column]} overflows to {table[row, column]}")
    time = table[:, names.index("time")]
    step = np.flatnonzero(np.diff(time) < 0)
    if step.size:
        raise MeasureError(f"{path}:{lines[step[0] + 2][0]}: time goes back")

    # ngspice can print several points at a breakpoint with times equal to the printed digits; the last one stands.
    kept = np.append(np.diff(time) > 0, True)
    if kept.sum() < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")
    return {name: table[kept, index].copy() for index, name in enumerate(names)}


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time has shape {time.shape} and the signal {signal.shape}")
    if time.size < 2:
        raise MeasureError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the trace holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def _clip(time, signal, start, stop):
    time, signal = _trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s lies outside the record ({time[0]:g} s to {time[-1]:g} s)"
        )
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return clipped_time, clipped


# WAVEFORM

def rising_crossings(time, signal, level):
    time, signal = _trace(time, signal)
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def frequency(time, signal, level):
    """Whole periods between the first and last rising crossing over the time between them, 0.0 below 3 crossings."""
    crossings = rising_crossings(time, signal, level)
    if crossings.size < 3:
        return 0.0
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def window_mean(time, signal, start, stop):
    clipped_time, clipped = _clip(time, signal, start, stop)
    return float(np.trapezoid(clipped, clipped_time) / (stop - start))


def supply_current_ua(time, current, start, stop):
    """Mean current drawn over the window in uA; the source current is negative when drawn."""
    return -1e6 * window_mean(time, current, start, stop)


# PH STEPS

def _asserted(reset, vdd):
    """Where reset is above half the supply, counted only while the supply is above half its peak,
    so that a reset held at 0 V while the supply starts from 0 V is not taken for asserted."""
    return (reset >= vdd / 2) & (vdd > np.max(vdd) / 2)


def ph_windows(time, ph, reset, vdd, settle=SETTLE, min_hold=MIN_HOLD):
    if not 0 <= settle < 1:
        raise ValueError(f"settle {settle} must lie in [0, 1)")
    if not 0 <= min_hold <= 1:
        raise ValueError(f"min_hold {min_hold} must lie in [0, 1]")
    time, ph = _trace(time, ph)
    reset = _trace(time, reset)[1]
    vdd = _trace(time, vdd)[1]

    asserted = np.flatnonzero(_asserted(reset, vdd))
    if asserted.size == 0:
        raise MeasureError("reset is never asserted (v(reset) stays below vdd/2 while vdd is up)")
    after_reset = np.zeros(time.size, dtype=bool)
    after_reset[asserted[-1] + 1:] = True

    # plateaus after reset
    nearest = np.rint(ph)
    held = after_reset & (np.abs(ph - nearest) <= PH_TOLERANCE)
    continues = np.zeros(time.size, dtype=bool)
    continues[1:] = held[1:] & held[:-1] & (nearest[1:] == nearest[:-1])
    firsts = np.flatnonzero(held & ~continues)
    lasts = np.flatnonzero(held & ~np.append(continues[1:], False))
    plateaus = [(int(nearest[first]), time[first], time[last]) for first, last in zip(firsts, lasts)]
    if not plateaus:
        raise MeasureError("v(ph) holds no integer pH after reset")

    # A ramp between steps can pass within 1 mV of an integer pH for a few samples (7 to 4 crosses 6 and 5),
    # so plateaus shorter than min_hold of the longest one are taken for such passes and dropped.
    longest = max(last - first for _, first, last in plateaus)
    plateaus = [
        (value, first, last) for value, first, last in plateaus if last > first and last - first >= min_hold * longest
    ]

    found = [value for value, _, _ in plateaus]
    missing = [value for value in PH_STEPS if value not in found]
    repeated = sorted({value for value in found if found.count(value) > 1})
    unexpected = sorted({value for value in found if value not in PH_STEPS})
    if missing or repeated or unexpected:
        problems = []
        if missing:
            problems.append(f"missing pH {missing}")
        if repeated:
            problems.append(f"repeated pH {repeated}")
        if unexpected:
            problems.append(f"unexpected pH {unexpected}")
        raise MeasureError("the pH staircase does not hold pH 4 to 10 once each: " + ", ".join(problems))

    return {value: (first + settle * (last - first), last) for value, first, last in sorted(plateaus)}


# FIGURES

def _check_nominal(vdd):
    if vdd is not None and not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"nominal vdd {vdd} must be a positive number")


def _window_frequency(record, start, stop, vdd, where):
    """Frequency of out in the window, crossing at half the recorded supply, which must lie within 5 % of vdd."""
    time = record["time"]
    supply = window_mean(time, record["v(vdd)"], start, stop)
    if supply <= 0:
        raise MeasureError(f"v(vdd) averages {supply:g} V {where}")
    if vdd is not None and abs(supply - vdd) > VDD_TOLERANCE * vdd:
        raise MeasureError(f"v(vdd) averages {supply:g} V {where}, more than 5 % from the run's {vdd:g} V")
    clipped_time, clipped = _clip(time, record["v(out)"], start, stop)
    return frequency(clipped_time, clipped, supply / 2)


def step_pct(first, second):
    if first < 0 or second < 0 or not np.isfinite(first) or not np.isfinite(second):
        raise MeasureError(f"frequencies {first} and {second} must be finite and not negative")
    if first == 0 and second == 0:
        return 0.0
    return float(100 * abs(first - second) / max(first, second))


def step_min_pct(frequencies):
    frequencies = list(frequencies)
    if len(frequencies) < 2:
        raise MeasureError(f"{len(frequencies)} frequencies give no step")
    return min(step_pct(first, second) for first, second in zip(frequencies, frequencies[1:]))


def log_fit_r2(ph, frequencies):
    """R-squared of a least-squares line of ln f against pH, 0.0 when any frequency is zero."""
    ph = np.asarray(ph, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if ph.ndim != 1 or ph.shape != frequencies.shape or ph.size < 3:
        raise MeasureError(f"{ph.size} pH values and {frequencies.size} frequencies, 3 or more of each are needed")
    if not (np.all(np.isfinite(ph)) and np.all(np.isfinite(frequencies))) or np.any(frequencies < 0):
        raise MeasureError("pH values and frequencies must be finite, frequencies not negative")
    if np.all(ph == ph[0]):
        raise MeasureError("every point has the same pH")
    if np.any(frequencies == 0):
        return 0.0

    logarithm = np.log(frequencies)
    # Test for an exactly constant ln f before centring, because the mean of equal values can differ
    # from them by one ulp and leave a meaningless ratio of rounding errors.
    if np.all(logarithm == logarithm[0]):
        return 0.0
    x = ph - ph.mean()
    y = logarithm - logarithm.mean()
    return float(min(1.0, np.dot(x, y) ** 2 / (np.dot(x, x) * np.dot(y, y))))


def ph_sweep_figures(record, settle=SETTLE, vdd=None):
    _check_nominal(vdd)
    time = record["time"]
    windows = ph_windows(time, record["v(ph)"], record["v(reset)"], record["v(vdd)"], settle=settle)

    # frequency at each pH
    frequencies = {}
    for value, (start, stop) in windows.items():
        frequencies[value] = _window_frequency(record, start, stop, vdd, f"at pH {value}")

    ordered = [frequencies[value] for value in PH_STEPS]
    figures = {
        "step_min_pct": step_min_pct(ordered),
        "r2": log_fit_r2(PH_STEPS, ordered),
        "idd_ph7_ua": supply_current_ua(time, record["i(vsupply)"], *windows[7]),
        "f_ph7_mhz": frequencies[7] / 1e6,
    }
    for value in PH_STEPS:
        if value != 7:
            figures[f"f_ph{value}_mhz"] = frequencies[value] / 1e6
    return figures


# POWER-UP

POWERUP_COLUMNS = ("time", "v(out)", "v(reset)", "v(vdd)")


def powerup_figures(record, settle=SETTLE, vdd=None):
    """pH 7 frequency after the supply has ramped from 0 V and the reset has been released.

    The window runs from the last fall of reset below vdd/2 to the end of the record, less its settling share.
    """
    if not 0 <= settle < 1:
        raise ValueError(f"settle {settle} must lie in [0, 1)")
    _check_nominal(vdd)
    time, reset = _trace(record["time"], record["v(reset)"])
    supply_trace = _trace(time, record["v(vdd)"])[1]

    asserted = np.flatnonzero(_asserted(reset, supply_trace))
    if asserted.size == 0:
        raise MeasureError("reset is never asserted (v(reset) stays below vdd/2 while vdd is up)")
    if asserted[-1] >= time.size - 2:
        raise MeasureError("reset is still asserted at the end of the record")
    released = time[asserted[-1] + 1]
    start = released + settle * (time[-1] - released)
    return {"f_ph7_mhz": _window_frequency(record, start, time[-1], vdd, "after the reset") / 1e6}
