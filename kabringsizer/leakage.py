import math
import re
from pathlib import Path

from kabringsizer.measure import MeasureError

RECORD = "leakage.txt"
VALUES = (
    "vrst", "sense_ph4", "sense_ph7", "sense_ph10",
    "f_ac", "fg_ac", "sense_ac", "hold_ac",
    "fg_set_ph4", "fg_ph4", "il_ph4",
    "fg_set_ph10", "fg_ph10", "il_ph10",
)
STEPS = (4, 10)
HOLD_TOLERANCE = 1e-3  # V between the held fg and its set point

_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


# RECORD

def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the record ({error.strerror})") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}")
        name, token = match.groups()
        if not _NUMBER.fullmatch(token):
            raise MeasureError(f"{path}:{number}: {name} is {token!r}, not a finite number")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        value = float(token)
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} overflows to {value}")
        values[name] = value

    missing = [name for name in VALUES if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing values {', '.join(missing)}")
    return values


# FIGURES

def electrode_slope(values):
    """Fall of sense in V per pH, from the operating points at pH 4 and pH 10."""
    slope = (values["sense_ph4"] - values["sense_ph10"]) / (STEPS[1] - STEPS[0])
    if not slope > 0:
        raise MeasureError(f"sense moves {1e3 * slope:g} mV per pH, but it must fall as pH rises")
    return slope


def sense_coupling(values):
    """C_S,eff in F, from the AC current into the hold while fg is held and sense moves."""
    if not (values["f_ac"] > 0 and values["sense_ac"] > 0 and values["hold_ac"] > 0):
        raise MeasureError(
            f"the AC run gives {values['hold_ac']:g} A into the hold for {values['sense_ac']:g} V on sense "
            f"at {values['f_ac']:g} Hz, and all three must be positive"
        )
    return values["hold_ac"] / (2 * math.pi * values["f_ac"] * values["sense_ac"])


def drift_ph_per_min(current, charge):
    """Drift of the reading in pH per minute for a current in A into fg.

    Current into fg raises fg and so f, which reads as a lower pH, so a positive current gives a
    negative drift.
    """
    if not charge > 0:
        raise MeasureError(f"charge per pH {charge:g} C must be positive")
    return -60 * current / charge


def leakage_figures(values, vdd=None):
    coupling = sense_coupling(values)
    slope = electrode_slope(values)
    charge = coupling * slope

    drifts = {}
    for ph in STEPS:
        offset = values[f"fg_ph{ph}"] - values[f"fg_set_ph{ph}"]
        if abs(offset) > HOLD_TOLERANCE:
            raise MeasureError(
                f"the hold leaves fg {1e3 * offset:g} mV from its set point at pH {ph}, more than "
                f"{1e3 * HOLD_TOLERANCE:g} mV"
            )
        drifts[ph] = drift_ph_per_min(values[f"il_ph{ph}"], charge)

    figures = {"drift_ph_per_min": max(abs(drift) for drift in drifts.values())}
    for ph in STEPS:
        figures[f"drift_ph{ph}_ph_per_min"] = drifts[ph]
    for ph in STEPS:
        figures[f"il_ph{ph}_fa"] = 1e15 * values[f"il_ph{ph}"]
    figures["cs_eff_ff"] = 1e15 * coupling
    figures["slope_mv_per_ph"] = 1e3 * slope
    return figures
