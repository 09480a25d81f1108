import math
import re
from pathlib import Path

import numpy as np

from kabringsizer.measure import MeasureError, read_record, rising_crossings, window_mean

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

def read_values(path, names=VALUES):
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

    missing = [name for name in names if name not in values]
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


# RUNNING RING
# On SG13G2 the sense gates draw a current that depends on their drains and changes sign (design
# review, finding 16), so the bench runs the ring with fg held on its set point. The figure is the
# current into fg over whole ring periods, each gate's share read at its drain's voltage from
# the table that the bench swept with every foot held together; ngspice's own current through the
# hold is given beside it, and the slope of a floating fg at pH 4 is the second method.

RING_TEXT = "leakage_ring.txt"
RING_VALUES = (
    "vrst", "vloc", "sense_ph4", "sense_ph7", "sense_ph10",
    "f_ac", "fg_ac", "sense_ac", "hold_ac", "fg_cap_ac",
    "fg_set_ph4", "fg_set_ph10",
)
FEET = tuple(f"v(xdut.f{stage})" for stage in range(1, 8))
RING_COLUMNS = ("v(out)", "i(vhold)", "v(xdut.fg)", "v(vdd)", *FEET)
TABLE_COLUMNS = ("v(foot)", "i(vhold)", "v(xdut.fg)")
RING_RECORDS = {
    "ph4": "leakage_ring_ph4.dat",
    "ph10": "leakage_ring_ph10.dat",
    "float": "leakage_ring_float.dat",
    "table_ph4": "leakage_ring_table_ph4.dat",
    "table_ph10": "leakage_ring_table_ph10.dat",
}
RING_SETTLE = 4          # rising edges of out after the release before the window
RING_PERIODS = 20        # whole ring periods a window must hold at least
FOOT_SWING = 0.05        # V; a foot node that moves less is a bench node of a missing stage
FOOT_MARGIN = 0.02       # V that a foot may run past the table's ends


def read_ring(folder):
    """The bench's values and records from a run folder."""
    folder = Path(folder)
    records = {"values": read_values(folder / RING_TEXT, RING_VALUES)}
    for name, path in RING_RECORDS.items():
        if name.startswith("table"):
            records[name] = read_record(folder / path, TABLE_COLUMNS, scale="v-sweep")
        else:
            records[name] = read_record(folder / path, RING_COLUMNS)
    return records


def ring_window(record, vdd, settle=RING_SETTLE, periods=RING_PERIODS):
    """Rising crossings of out at half the supply that bound whole periods after the settling edges."""
    crossings = rising_crossings(record["time"], record["v(out)"], vdd / 2)[settle:]
    if crossings.size < periods + 1:
        raise MeasureError(f"the ring gave {max(crossings.size - 1, 0)} whole periods after {settle} settling edges, "
                           f"fewer than {periods}")
    return crossings


def running_feet(record, inside):
    """Foot traces of the stages that the ring has, the first ones that swing where inside holds, the rest still."""
    moving = [bool(np.ptp(record[column][inside]) > FOOT_SWING) for column in FEET]
    stages = sum(moving)
    if stages < 3 or stages % 2 == 0 or moving[:stages] != [True] * stages:
        raise MeasureError(f"foot nodes that swing, f1 to f7: {moving}; a ring needs an odd number of at least "
                           "3 stages, numbered from f1")
    return [record[column] for column in FEET[:stages]]


def table_current(table, fg_set):
    """Current into fg against the foot voltage, checked for the hold on fg."""
    offset = np.max(np.abs(table["v(xdut.fg)"] - fg_set))
    if offset > HOLD_TOLERANCE:
        raise MeasureError(f"the table's hold leaves fg {1e3 * offset:g} mV from its set point, more than "
                           f"{1e3 * HOLD_TOLERANCE:g} mV")
    return table["v-sweep"], table["i(vhold)"]


def quasi_static_current(record, table, fg_set, vdd):
    """Mean current into fg over the window, each gate's share at its drain's voltage."""
    crossings = ring_window(record, vdd)
    start, stop = crossings[0], crossings[-1]
    volts, amps = table_current(table, fg_set)
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    means = []
    for stage, trace in enumerate(running_feet(record, inside), 1):
        low, high = trace[inside].min(), trace[inside].max()
        if low < volts[0] - FOOT_MARGIN or high > volts[-1] + FOOT_MARGIN:
            raise MeasureError(f"foot f{stage} runs from {low:g} V to {high:g} V, past the table's "
                               f"{volts[0]:g} V to {volts[-1]:g} V")
        means.append(window_mean(time, np.interp(trace, volts, amps), start, stop))
    # the table holds every gate at once and the switch once: each stage's share is 1 / stages of it
    return float(np.mean(means)), crossings.size - 1


def held_current(record, vdd):
    """ngspice's own mean current through the hold, from the charge at each rising crossing."""
    crossings = ring_window(record, vdd)
    time, current = record["time"], record["i(vhold)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return float(np.polyfit(crossings, np.interp(crossings, time, charge), 1)[0])


def floating_current(record, capacitance, vdd):
    """Current into a floating fg from its slope at the rising crossings after the release of the hold."""
    crossings = ring_window(record, vdd, settle=RING_SETTLE + 1)
    level = np.interp(crossings, record["time"], record["v(xdut.fg)"])
    return float(capacitance * np.polyfit(crossings, level, 1)[0])


def fg_capacitance(values):
    if not (values["f_ac"] > 0 and values["fg_cap_ac"] > 0):
        raise MeasureError(f"the AC run gives {values['fg_cap_ac']:g} A into the hold at {values['f_ac']:g} Hz, "
                           "and both must be positive")
    return values["fg_cap_ac"] / (2 * math.pi * values["f_ac"])


def ring_figures(records, vdd=None):
    if vdd is None:
        raise MeasureError("the running-ring leakage bench needs the nominal vdd (SIGNOFF_VDD)")
    values = records["values"]
    coupling = sense_coupling(values)
    slope = electrode_slope(values)
    charge = coupling * slope
    capacitance = fg_capacitance(values)

    figures, drifts = {}, {}
    for ph in STEPS:
        current, periods = quasi_static_current(records[f"ph{ph}"], records[f"table_ph{ph}"],
                                                values[f"fg_set_ph{ph}"], vdd)
        drifts[ph] = drift_ph_per_min(current, charge)
        volts, amps = table_current(records[f"table_ph{ph}"], values[f"fg_set_ph{ph}"])
        figures[f"il_ph{ph}_fa"] = 1e15 * current
        figures[f"il_direct_ph{ph}_fa"] = 1e15 * held_current(records[f"ph{ph}"], vdd)
        figures[f"il_d0_ph{ph}_fa"] = 1e15 * float(amps[0])
        figures[f"il_dloc_ph{ph}_fa"] = 1e15 * float(amps[-1])
        figures[f"periods_ph{ph}"] = periods
    figures["il_float_ph4_fa"] = 1e15 * floating_current(records["float"], capacitance, vdd)
    result = {"drift_ph_per_min": max(abs(drift) for drift in drifts.values())}
    for ph in STEPS:
        result[f"drift_ph{ph}_ph_per_min"] = drifts[ph]
    result.update(figures)
    result["cs_eff_ff"] = 1e15 * coupling
    result["cfg_ff"] = 1e15 * capacitance
    result["slope_mv_per_ph"] = 1e3 * slope
    return result
