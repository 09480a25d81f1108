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

def read_record(path, columns=PH_SWEEP_COLUMNS, scale="time"):
    """The columns of a wrdata record by name; scale names the first column, time or a DC sweep's."""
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
    missing = [name for name in dict.fromkeys((scale, *columns)) if name not in names]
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
    time = table[:, names.index(scale)]
    step = np.flatnonzero(np.diff(time) < 0)
    if step.size:
        raise MeasureError(f"{path}:{lines[step[0] + 2][0]}: {scale} goes back")

    # ngspice can print several points at a breakpoint with times equal to the printed digits; the last one stands.
    kept = np.append(np.diff(time) > 0, True)
    if kept.sum() < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct {scale} points")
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


def frequency(time, signal, level, skip=0):
    """Whole periods between the first and last rising crossing over the time between them, 0.0 below 3 crossings.

    The first skip crossings are left out, as settling.
    """
    crossings = rising_crossings(time, signal, level)[skip:]
    if crossings.size < 3:
        return 0.0
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def window_mean(time, signal, start, stop):
    clipped_time, clipped = _clip(time, signal, start, stop)
    return float(np.trapezoid(clipped, clipped_time) / (stop - start))


def supply_current_ua(time, current, start, stop):
    """Mean current drawn over the window in uA; the source current is negative when drawn."""
    return -1e6 * window_mean(time, current, start, stop)


# SPECTRUM
FFT_SAMPLES = 2**17  # uniform grid over the window, 0.36 ns steps over a 47 us window
FFT_PAD = 8  # zero padding, as a multiple of the grid
FFT_MIN_CYCLES = 2  # the Hann main lobe of the mean reaches two bins from DC
FFT_FLAT = 1e-3  # V peak-to-peak, at or below which the window holds no oscillation


def fft_frequency(time, signal, start, stop):
    """Fundamental frequency of the signal over [start, stop] from the strongest spectral peak above DC.

    A window whose peak-to-peak swing is at most FFT_FLAT gives 0.0. A peak below FFT_MIN_CYCLES cycles per
    window cannot be told from the mean and is refused.
    """
    clipped_time, clipped = _clip(time, signal, start, stop)
    if np.ptp(clipped) <= FFT_FLAT:
        return 0.0

    # uniform grid
    span = stop - start
    grid, step = np.linspace(start, stop, FFT_SAMPLES, retstep=True)
    samples = np.interp(grid, clipped_time, clipped)

    # spectrum
    window = np.hanning(FFT_SAMPLES)
    samples = (samples - samples.mean()) * window
    magnitude = np.abs(np.fft.rfft(samples, FFT_PAD * FFT_SAMPLES))
    bin_hz = 1 / (FFT_PAD * FFT_SAMPLES * step)

    # strongest peak above DC
    inner = magnitude[1:-1]
    peaks = np.flatnonzero((inner > magnitude[:-2]) & (inner >= magnitude[2:])) + 1
    if peaks.size == 0:
        raise MeasureError(f"the spectrum over {start:g} s to {stop:g} s has no peak above DC")
    peak = peaks[np.argmax(magnitude[peaks])]

    # A parabola through the logarithms of the three bins is nearly exact on a Hann lobe.
    below, top, above = np.log(np.maximum(magnitude[peak - 1:peak + 2], np.finfo(float).tiny))
    curvature = below - 2 * top + above
    offset = 0.5 * (below - above) / curvature if curvature < 0 else 0.0
    hertz = float((peak + offset) * bin_hz)

    # Near two cycles the lobes of the fundamental, its image below DC and the mean overlap, so the
    # estimate there is coarse (a few %) and the limit applies to the estimate, not to the true count.
    if hertz * span < FFT_MIN_CYCLES:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s holds {hertz * span:.3g} cycles of its strongest peak, "
            f"at least {FFT_MIN_CYCLES} are needed"
        )
    return hertz


def disagreement_pct(zero_crossing_hz, fft_hz):
    """100 |fft - zc| / zc, 0 when both are zero and 100 when only the zero-crossing frequency is zero."""
    for name, value in (("zero-crossing", zero_crossing_hz), ("FFT", fft_hz)):
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} frequency {value} must be finite and not negative")
    if zero_crossing_hz == 0:
        return 0.0 if fft_hz == 0 else 100.0
    return float(100 * abs(fft_hz - zero_crossing_hz) / zero_crossing_hz)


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

    # The bench ends the sweep early at a level that runs out of time, so the levels held must be
    # the first ones of the staircase, in order.
    found = [value for value, _, _ in plateaus]
    reached = PH_STEPS[:len(found)]
    missing = [value for value in reached if value not in found]
    repeated = sorted({value for value in found if found.count(value) > 1})
    unexpected = sorted({value for value in found if value not in PH_STEPS})
    if missing or repeated or unexpected or found != list(reached):
        problems = []
        if missing:
            problems.append(f"missing pH {missing}")
        if repeated:
            problems.append(f"repeated pH {repeated}")
        if unexpected:
            problems.append(f"unexpected pH {unexpected}")
        if not problems:
            problems.append(f"pH {found} out of order")
        raise MeasureError("the pH staircase does not hold pH 4 to 10 once each in turn: " + ", ".join(problems))

    return {value: (first + settle * (last - first), last) for value, first, last in plateaus}


# FIGURES

def check_nominal(vdd):
    if vdd is not None and not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"nominal vdd {vdd} must be a positive number")


def window_supply(record, start, stop, vdd, where):
    """Mean of v(vdd) over the window, which must be positive and within 5 % of vdd where vdd is given."""
    supply = window_mean(record["time"], record["v(vdd)"], start, stop)
    if supply <= 0:
        raise MeasureError(f"v(vdd) averages {supply:g} V {where}")
    if vdd is not None and abs(supply - vdd) > VDD_TOLERANCE * vdd:
        raise MeasureError(f"v(vdd) averages {supply:g} V {where}, more than 5 % from the run's {vdd:g} V")
    return supply


def _window_frequency(record, start, stop, vdd, where, skip=0):
    """Frequency of out in the window, crossing at half the recorded supply."""
    supply = window_supply(record, start, stop, vdd, where)
    clipped_time, clipped = _clip(record["time"], record["v(out)"], start, stop)
    return frequency(clipped_time, clipped, supply / 2, skip)


def whole_periods(record, start, stop):
    """The span between the first and last rising crossing of out in the window, or the whole window
    when it holds fewer than two, so that a mean over it does not depend on where the window cuts a period."""
    clipped_time, clipped = _clip(record["time"], record["v(out)"], start, stop)
    supply = window_mean(record["time"], record["v(vdd)"], start, stop)
    crossings = rising_crossings(clipped_time, clipped, supply / 2)
    if crossings.size < 2:
        return start, stop
    return float(crossings[0]), float(crossings[-1])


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


def fft_check_pct(record, windows, frequencies):
    """Largest disagreement in % between the zero-crossing frequency of each window and an FFT of it.

    Windows of a stopped ring are left out, and 100 stands where no window is left or where the FFT
    refuses a window that gave a zero-crossing frequency.
    """
    checked = []
    for value, (start, stop) in windows.items():
        if frequencies[value] == 0:
            continue
        try:
            checked.append(disagreement_pct(frequencies[value], fft_frequency(record["time"], record["v(out)"],
                                                                                start, stop)))
        except MeasureError:
            checked.append(100.0)
    return max(checked, default=100.0)


def ph_sweep_figures(record, settle=SETTLE, vdd=None):
    check_nominal(vdd)
    time = record["time"]
    windows = ph_windows(time, record["v(ph)"], record["v(reset)"], record["v(vdd)"], settle=settle)

    # frequency at each pH
    frequencies = {}
    for value, (start, stop) in windows.items():
        frequencies[value] = _window_frequency(record, start, stop, vdd, f"at pH {value}")

    # The bench ends a sweep early only when a level runs out of time, so the ring there is slower
    # than the floor: that level and every later one count as 0 Hz.
    last = list(windows)[-1]
    if len(windows) < len(PH_STEPS):
        frequencies[last] = 0.0
        frequencies.update({value: 0.0 for value in PH_STEPS if value not in windows})
    # a sweep stopped before pH 7 gives the supply current of its last level
    if 7 not in windows:
        windows[7] = windows[last]

    ordered = [frequencies[value] for value in PH_STEPS]
    figures = {
        "step_min_pct": step_min_pct(ordered),
        "r2": log_fit_r2(PH_STEPS, ordered),
        "idd_ph7_ua": supply_current_ua(time, record["i(vsupply)"], *whole_periods(record, *windows[7])),
        "f_ph7_mhz": frequencies[7] / 1e6,
        "fft_error_pct": fft_check_pct(record, {value: windows[value] for value in frequencies if value in windows},
                                       frequencies),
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
    check_nominal(vdd)
    time = record["time"]
    released = release_time(record)
    start = released + settle * (time[-1] - released)
    return {"f_ph7_mhz": _window_frequency(record, start, time[-1], vdd, "after the reset") / 1e6}


def release_time(record):
    """First sample after the last one with reset asserted; the reset must fall before the record ends."""
    time, reset = _trace(record["time"], record["v(reset)"])
    supply = _trace(time, record["v(vdd)"])[1]
    asserted = np.flatnonzero(_asserted(reset, supply))
    if asserted.size == 0:
        raise MeasureError("reset is never asserted (v(reset) stays below vdd/2 while vdd is up)")
    if asserted[-1] >= time.size - 2:
        raise MeasureError("reset is still asserted at the end of the record")
    return float(time[asserted[-1] + 1])


# MARKED WINDOWS
# Benches that pause on edges of out mark each window by stepping a bench-only source v(win) to
# the window's number during a pause, and back to 0 after it. A window opens with its settling
# edges, so that a ring that stops before them still leaves a window behind.

MARKED_COLUMNS = ("time", "v(out)", "v(win)", "v(vdd)")
MARK_TOLERANCE = 1e-3
SETTLE_EDGES = 3


def marked_windows(record, count):
    """Spans of each window number 1 to count, in turn; a bench that met a stopped ring may end early."""
    time, marks = _trace(record["time"], record["v(win)"])
    nearest = np.rint(marks)
    off = np.flatnonzero(np.abs(marks - nearest) > MARK_TOLERANCE)
    if off.size:
        raise MeasureError(f"v(win) is {marks[off[0]]:g} at {time[off[0]]:g} s, not a window number")

    changes = np.flatnonzero(np.diff(nearest) != 0) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes - 1, [time.size - 1]))
    spans = [(int(nearest[first]), first, last) for first, last in zip(starts, stops) if nearest[first] != 0]

    found = [number for number, _, _ in spans]
    if not found:
        raise MeasureError("v(win) marks no window")
    if found != list(range(1, len(found) + 1)) or len(found) > count:
        raise MeasureError(f"v(win) marks windows {found}, not 1 to {count} once each in turn")
    for number, first, last in spans:
        if last <= first:
            raise MeasureError(f"window {number} holds a single time point")
    return {number: (time[first], time[last]) for number, first, last in spans}


def marked_frequencies(record, supplies):
    """Frequency of out in each marked window, one supply each.

    The bench ends a run early only when a window runs out of time, so the ring there is slower than
    the floor: the window that the record ends in and every later one give 0 Hz.
    """
    count = len(supplies)
    windows = marked_windows(record, count)
    frequencies = [_window_frequency(record, start, stop, supplies[number - 1], f"in window {number}", SETTLE_EDGES)
                   for number, (start, stop) in windows.items()]
    if len(frequencies) < count:
        frequencies[-1] = 0.0
        frequencies += [0.0] * (count - len(frequencies))
    return frequencies


def shift_pct(nominal, moved):
    """Change of frequency against the nominal one in %, 100 when the nominal frequency is zero."""
    if not (np.isfinite(nominal) and np.isfinite(moved)) or nominal < 0 or moved < 0:
        raise MeasureError(f"frequencies {nominal} and {moved} must be finite and not negative")
    if nominal == 0:
        return 100.0
    return float(100 * abs(moved / nominal - 1))


# SUPPLY
# Two ways to move the supply: the whole run at each supply, reset included, and a reset at the
# nominal supply followed by slow ramps with reset low, as in use.

SUPPLY_SCALES = (0.9, 1.0, 1.1)
SUPPLY_PH = (4, 7, 10)
HELD_SCALES = (1.0, 0.9, 1.1)  # window order at each pH in the held run


def supply_figures(records, vdd=None):
    if vdd is None:
        raise MeasureError("the supply bench needs the nominal vdd (SIGNOFF_VDD)")
    check_nominal(vdd)

    reset = {scale: marked_frequencies(records[f"reset_{scale:.1f}"], [scale * vdd] * len(SUPPLY_PH))
             for scale in SUPPLY_SCALES}
    reset_shifts = [shift_pct(reset[1.0][index], reset[scale][index])
                    for scale in (0.9, 1.1) for index in range(len(SUPPLY_PH))]

    held = marked_frequencies(records["held"], [scale * vdd for _ in SUPPLY_PH for scale in HELD_SCALES])
    held_shifts = []
    for index in range(len(SUPPLY_PH)):
        nominal, low, high = held[3 * index:3 * index + 3]
        held_shifts += [shift_pct(nominal, low), shift_pct(nominal, high)]

    figures = {
        "shift_pct": max(max(reset_shifts), max(held_shifts)),
        "shift_reset_pct": max(reset_shifts),
        "shift_held_pct": max(held_shifts),
    }
    for index, value in enumerate(SUPPLY_PH):
        figures[f"f_ph{value}_mhz"] = reset[1.0][index] / 1e6
    return figures


# RIPPLE
# The ring may complete fewer than three periods within the 32 ripple periods, so the mean
# frequency over them is taken from the phase that the ripple adds. One reference run without
# ripple serves every rippled run of its pH, and each is the same as the reference up to its first
# burst. After each burst both run at the same frequency again, so the lead of the rippled run's
# edges over the reference's, counted in cycles, grows by the cycles that the burst added.

RIPPLE_PH = (4, 7, 10)
RIPPLE_LOCKED = "locked"
RIPPLE_BURSTS = {1000: 2, 950: 2, 1050: 2, RIPPLE_LOCKED: 4}  # start phases in each rippled run
RIPPLE_CYCLES = 32
RIPPLE_SETTLE_EDGES = 2  # edges after a burst before the one compared
RIPPLE_PERIOD_TOLERANCE = 1.0  # %, catches a bench fault


def ripple_burst_shifts(reference, rippled, level, count):
    """Signed change in % of the mean frequency over each of count bursts marked in rippled."""
    bursts = marked_windows(rippled, count)
    start = marked_windows(reference, count)[1][0]
    if abs(bursts[1][0] - start) > 1e-9:
        raise MeasureError(f"the rippled burst starts at {bursts[1][0]:g} s and the reference window at {start:g} s")

    edges = rising_crossings(reference["time"], reference["v(out)"], level)
    edges = edges[edges > start]
    rippled_edges = rising_crossings(rippled["time"], rippled["v(out)"], level)
    rippled_edges = rippled_edges[rippled_edges > start]

    shifts, lead = [], 0.0
    for number in range(1, count + 1):
        if number not in bursts:
            break
        begin, stop = bursts[number]
        after = np.flatnonzero(rippled_edges > stop)
        if after.size <= RIPPLE_SETTLE_EDGES:
            break
        compared = after[RIPPLE_SETTLE_EDGES]
        moment = rippled_edges[compared]
        if reference["time"][-1] < moment:
            raise MeasureError(f"the reference ends at {reference['time'][-1]:g} s, before the rippled edge "
                               f"compared at {moment:g} s")
        if edges.size < 2 or edges[-1] < moment:
            break
        reached = float(np.interp(moment, edges, np.arange(edges.size)))
        index = min(int(reached), edges.size - 2)
        period = edges[index + 1] - edges[index]
        gained = compared - reached
        shifts.append(float(100 * (gained - lead) * period / (stop - begin)))
        lead = gained

    # a ring that stopped, in either run, gives the full shift from there on
    return shifts + [100.0] * (count - len(shifts))


def ripple_period_error_pct(rippled, nominal, intended):
    """Largest deviation in % of the ripple period in any burst from intended(begin, stop) of its window.

    A burst whose intended period is None is not timed.
    """
    worst = 0.0
    for number, (begin, stop) in marked_windows(rippled, max(RIPPLE_BURSTS.values())).items():
        wanted = intended(begin, stop)
        if wanted is None:
            continue
        inside = (rippled["time"] > begin) & (rippled["time"] < stop)
        crossings = rising_crossings(rippled["time"][inside], rippled["v(vdd)"][inside], nominal)
        if crossings.size < 3:
            raise MeasureError(f"burst {number} holds {crossings.size} rising crossings of v(vdd), too few to time")
        period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
        worst = max(worst, abs(100 * (period / wanted - 1)))
    return worst


def reference_period(reference, level, begin, stop):
    """Mean period of the reference's out between its first and last rising edge within begin to stop.

    None where fewer than two edges fall there, as in a reference whose ring stopped.
    """
    edges = rising_crossings(reference["time"], reference["v(out)"], level)
    edges = edges[(edges >= begin) & (edges <= stop)]
    if edges.size < 2:
        return None
    return float((edges[-1] - edges[0]) / (edges.size - 1))


# RIPPLE THROUGH THE RESET
# Runs with the ripple from the start of the supply ramp, each released at a set delay after a
# rising edge of the ripple, against one reference without ripple. Each marks a single window of
# 32 ripple periods at pH 7, and the frequency is taken over the whole ring periods within it.

RIPPLE_RESET = "reset"
RIPPLE_RESET_REFERENCE = "reference"
RIPPLE_RESET_DELAYS = (0, 250, 500, 750)  # ns after a rising edge of the ripple
RIPPLE_RESET_DELAY_TOLERANCE = 20e-9  # s; both edges cross their levels within a few ns of their start
RIPPLE_FLAT = 5e-3  # V peak to peak of v(vdd), at or below which a window carries no ripple


def signed_shift_pct(nominal, moved):
    """Change of frequency against the nominal one in %, with its sign; 100 when the nominal frequency is zero."""
    size = shift_pct(nominal, moved)
    return size if nominal == 0 or moved >= nominal else -size


def ripple_release(record, vdd):
    """Delay of the release after the last rising crossing of vdd by v(vdd) before it, and the mean
    ripple period over those crossings, both in s."""
    if "v(reset)" not in record:
        raise MeasureError("the record has no v(reset) column to find the release in")
    released = release_time(record)
    crossings = rising_crossings(record["time"], record["v(vdd)"], vdd)
    crossings = crossings[crossings < released]
    if crossings.size < 3:
        raise MeasureError(f"v(vdd) rises through {vdd:g} V {crossings.size} times before the release, "
                           "too few for a ripple through the reset")
    return released - crossings[-1], (crossings[-1] - crossings[0]) / (crossings.size - 1)


def ripple_reset_shifts(records, vdd):
    """Signed shift in % of each rippled run by delay in ns, and the largest error in % of its ripple period.

    records holds RIPPLE_RESET_REFERENCE and each of RIPPLE_RESET_DELAYS.
    """
    def window_frequency(record, where):
        (start, stop), = marked_windows(record, 1).values()
        return _window_frequency(record, start, stop, vdd, where)

    missing = [str(key) for key in (RIPPLE_RESET_REFERENCE, *RIPPLE_RESET_DELAYS) if key not in records]
    if missing:
        raise MeasureError(f"no run through the reset for {', '.join(missing)}")
    reference = records[RIPPLE_RESET_REFERENCE]
    (start, stop), = marked_windows(reference, 1).values()
    inside = (reference["time"] >= start) & (reference["time"] <= stop)
    swing = float(np.ptp(reference["v(vdd)"][inside])) if inside.any() else 0.0
    if swing > RIPPLE_FLAT:
        raise MeasureError(f"v(vdd) swings {swing * 1e3:.3g} mV in the reference's window, which must carry no ripple")
    nominal = window_frequency(reference, "in the reference's window")

    shifts, worst = {}, 0.0
    for delay in RIPPLE_RESET_DELAYS:
        record = records[delay]
        lag, period = ripple_release(record, vdd)
        if abs(lag - delay * 1e-9) > RIPPLE_RESET_DELAY_TOLERANCE:
            raise MeasureError(f"the run for {delay} ns is released {lag * 1e9:.4g} ns after a rising edge of the ripple")
        worst = max(worst, abs(100 * (period / 1e-6 - 1)))
        shifts[delay] = signed_shift_pct(nominal, window_frequency(record, f"after the release at {delay} ns"))
    return shifts, worst


def ripple_figures(records, vdd=None):
    """Records by (pH, ripple period in ns or RIPPLE_LOCKED), with period 0 for each pH's reference run,
    and by (RIPPLE_RESET, delay in ns or RIPPLE_RESET_REFERENCE) for the runs through the reset."""
    if vdd is None:
        raise MeasureError("the ripple bench needs the nominal vdd (SIGNOFF_VDD)")
    check_nominal(vdd)
    through = {key[1]: record for key, record in records.items() if key[0] == RIPPLE_RESET}
    records = {key: record for key, record in records.items() if key[0] != RIPPLE_RESET}
    rippled = {key: record for key, record in records.items() if key[1] != 0}
    if not rippled and not through:
        raise MeasureError("no rippled run to compare")

    shifts, errors = {}, []
    for (level, period), record in rippled.items():
        if period not in RIPPLE_BURSTS:
            raise MeasureError(f"ripple period {period!r} is not one the bench runs")
        reference = records[level, 0]
        shifts[level, period] = ripple_burst_shifts(reference, record, vdd / 2, RIPPLE_BURSTS[period])
        if period == RIPPLE_LOCKED:
            def intended(begin, stop, reference=reference):
                ring = reference_period(reference, vdd / 2, begin, stop)
                return None if ring is None else ring / 2
        else:
            def intended(begin, stop, period=period):
                return period * 1e-9
        errors.append(ripple_period_error_pct(record, vdd, intended))

    reset_shifts = {}
    if through:
        reset_shifts, error = ripple_reset_shifts(through, vdd)
        errors.append(error)

    worst_error = max(errors, default=0.0)
    if worst_error > RIPPLE_PERIOD_TOLERANCE:
        raise MeasureError(f"a burst's ripple period is {worst_error:.3g} % off the one intended")

    figures = {}
    groups = {"shift_pct": (1000,), "detuned_shift_pct": (950, 1050), "locked_shift_pct": (RIPPLE_LOCKED,)}
    for name, periods in groups.items():
        found = [abs(shift) for (_, period), values in shifts.items() if period in periods for shift in values]
        if name == "shift_pct":
            found += [abs(shift) for shift in reset_shifts.values()]
        if found:
            figures[name] = max(found)
    if reset_shifts:
        figures["reset_shift_pct"] = max(abs(shift) for shift in reset_shifts.values())
    figures["period_error_pct"] = worst_error
    for (level, period), values in shifts.items():
        tag = period if period == RIPPLE_LOCKED else f"{period}ns"
        for number, shift in enumerate(values, 1):
            figures[f"signed_ph{level}_{tag}_{number}_pct"] = shift
    for delay, shift in reset_shifts.items():
        figures[f"signed_ph7_reset_{delay}ns_pct"] = shift
    return figures


# PH 7 AFTER RESET

def ph7_frequency_mhz(record, vdd=None):
    """pH 7 frequency in the single marked window of a run, in MHz."""
    check_nominal(vdd)
    return marked_frequencies(record, [vdd])[0] / 1e6


def mismatch_figures(record, vdd=None):
    return {"f_mhz": ph7_frequency_mhz(record, vdd)}


TEMPERATURES = (-20, 27, 85)


def temperature_figures(records, vdd=None):
    frequencies = {temperature: ph7_frequency_mhz(records[f"t{temperature}"], vdd) for temperature in TEMPERATURES}
    figures = {"drift_pct": max(shift_pct(frequencies[27], frequencies[temperature]) for temperature in (-20, 85))}
    for temperature in TEMPERATURES:
        name = f"f_m{-temperature}c_mhz" if temperature < 0 else f"f_{temperature}c_mhz"
        figures[name] = frequencies[temperature]
    return figures
