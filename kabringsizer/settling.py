import math

import numpy as np

from kabringsizer.measure import (POWERUP_COLUMNS, MeasureError, check_nominal, release_time, rising_crossings,
                                  window_supply)

RESET_COLUMNS = POWERUP_COLUMNS
TRAPPED_STARTS = ("zero", "plus", "minus")  # fg at 0 V, +0.3 V and -0.3 V at t = 0
SETTLED = "settled"
PHASES = 8  # settled runs, released at phases spread over one ring period
SETTLE_CYCLES = 3
CYCLES = 6


def record_names():
    names = {start: f"reset_{start}.dat" for start in TRAPPED_STARTS}
    names.update({f"{SETTLED}_{number}": f"reset_{SETTLED}_{number}.dat" for number in range(1, PHASES + 1)})
    return names


# FREQUENCY AFTER THE RELEASE

def start_frequency(record, settle=SETTLE_CYCLES, cycles=CYCLES, vdd=None):
    """Frequency of out over the cycles that follow the first settle cycles after the release, 0.0 when
    the record holds fewer rising edges than that (the deck's time cap ended the run)."""
    if settle < 0 or cycles < 1:
        raise ValueError(f"settle {settle} must not be negative and cycles {cycles} must be positive")
    check_nominal(vdd)
    time = record["time"]
    released = release_time(record)

    supply = window_supply(record, released, time[-1], vdd, "after the reset")

    after = time >= released
    crossings = rising_crossings(time[after], record["v(out)"][after], supply / 2)
    if crossings.size < settle + cycles + 1:
        return 0.0
    return float(cycles / (crossings[settle + cycles] - crossings[settle]))


# ERROR AGAINST THE SETTLED START

def _checked(frequencies):
    frequencies = [float(value) for value in frequencies]
    if not frequencies:
        raise MeasureError("no frequency to judge")
    for value in frequencies:
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"frequency {value} must be finite and not negative")
    return frequencies


def error_pct(frequency, settled):
    """|f - f_settled| / f_settled in %, 100 when either ring has stopped."""
    frequency, settled = _checked((frequency, settled))
    if frequency == 0 or settled == 0:
        return 100.0
    return 100 * abs(frequency - settled) / settled


def settled_frequency(frequencies):
    """Mean over the release phases, 0.0 when the ring has stopped at any of them."""
    frequencies = _checked(frequencies)
    if min(frequencies) == 0:
        return 0.0
    return float(np.mean(frequencies))


def spread_pct(frequencies):
    """Range over the largest in %, 0 when every run has stopped and 100 when some have."""
    frequencies = _checked(frequencies)
    largest, least = max(frequencies), min(frequencies)
    if largest == 0:
        return 0.0
    if least == 0:
        return 100.0
    return 100 * (largest - least) / largest


def largest_error_pct(frequencies, settled):
    return max(error_pct(frequency, settled) for frequency in _checked(frequencies))


def reset_figures(records, vdd=None):
    """records maps each trapped start, and settled_1 to settled_8 for the release phases, to its record."""
    settled_names = [f"{SETTLED}_{number}" for number in range(1, PHASES + 1)]
    missing = [name for name in (*TRAPPED_STARTS, *settled_names) if name not in records]
    if missing:
        raise MeasureError(f"no record for {', '.join(missing)}")
    frequencies = {start: start_frequency(records[start], vdd=vdd) for start in TRAPPED_STARTS}
    phases = [start_frequency(records[name], vdd=vdd) for name in settled_names]
    settled = settled_frequency(phases)

    figures = {"f_error_pct": largest_error_pct(frequencies.values(), settled)}
    for start, frequency in frequencies.items():
        figures[f"f_{start}_mhz"] = frequency / 1e6
    figures["f_settled_mhz"] = settled / 1e6
    figures["f_settled_spread_pct"] = spread_pct(phases)
    return figures
