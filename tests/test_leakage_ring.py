import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import bench_post
from kabringsizer.leakage import (
    FEET,
    RING_COLUMNS,
    RING_RECORDS,
    RING_TEXT,
    RING_VALUES,
    TABLE_COLUMNS,
    electrode_slope,
    fg_capacitance,
    floating_current,
    held_current,
    quasi_static_current,
    read_ring,
    read_values,
    ring_figures,
    ring_window,
    sense_coupling,
    table_current,
)
from kabringsizer.measure import MeasureError, read_record

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "leakage_ring_post.py"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "leakage_ring"  # tt, 37 C, SG13G2

VDD = 1.2
PERIOD = 100e-9
CYCLES = 26  # the floating window drops one edge more than the held ones

# Waveforms are one period of (phase, value) corners, repeated. Edges are drawn by their two ends
# only, so a crossing or a step through the table falls exactly on the middle of its edge.
OUT = ((0.0, 0.0), (0.245, 0.0), (0.255, VDD), (0.745, VDD), (0.755, 0.0))  # rises through vdd/2 at 0.25
RIPPLE = ((0.0, 0.0), (0.25, 1.0), (0.5, 0.0), (0.75, -1.0))  # zero mean


def still(level=0.0):
    return ((0.0, level), (0.5, level))


def square(low, high, duty):
    """High for duty of the period, counted between the middles of its edges."""
    rise, fall = 0.1, 0.1 + duty
    return ((0.0, low), (rise - 0.005, low), (rise + 0.005, high), (fall - 0.005, high), (fall + 0.005, low))


def running(peak, lag=0.0):
    """A foot as in the tt run: quick rise to its peak, slow fall, near 0 V for the rest."""
    shape = ((0.0, 0.03), (0.05, peak), (0.3, 0.9 * peak), (0.65, 0.25 * peak), (0.85, 0.03))
    return tuple(((phase + lag) % 1.0, value) for phase, value in shape)


def staggered(peak):
    return [running(peak, lag) for lag in (0.0, 1 / 3, 2 / 3)]


# RECORDS

def write_columns(path, columns):
    lines = [" " + "".join(f"{name:<20}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value: .12e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ring(path, feet, cycles=CYCLES, current=0.0, ripple=0.0, fg=0.0, fg_slope=0.0):
    feet = list(feet) + [still()] * (len(FEET) - len(feet))
    corners = np.concatenate([[phase for phase, _ in wave] for wave in (OUT, RIPPLE, *feet)])
    phases = np.unique(np.append(corners % 1.0, 0.0))
    cycle = np.concatenate([count + phases for count in range(cycles)] + [[cycles]])
    time = cycle * PERIOD

    def trace(wave):
        places, values = zip(*wave)
        return np.interp(cycle, places, values, period=1.0)

    columns = {
        "time": time,
        "v(out)": trace(OUT),
        "i(vhold)": current + ripple * trace(RIPPLE),
        "v(xdut.fg)": fg + fg_slope * time,
        "v(vdd)": np.full_like(time, VDD),
    }
    for column, wave in zip(FEET, feet):
        columns[column] = trace(wave)
    return write_columns(path, columns)


def write_table(path, fg_set, current, offset=0.0):
    volts = np.linspace(0.0, VALUES["vloc"], 25)
    amps = np.broadcast_to(np.asarray(current, dtype=float), volts.shape)
    return write_columns(path, {"v-sweep": volts, "v(foot)": volts, "i(vhold)": amps,
                                "v(xdut.fg)": np.full_like(volts, fg_set + offset)})


def ring(path, feet, **options):
    return read_record(write_ring(path, feet, **options), RING_COLUMNS)


def table(ph):
    return read_record(FIXTURES / RING_RECORDS[f"table_ph{ph}"], TABLE_COLUMNS, scale="v-sweep")


def ring_folder(folder, current=0.0, fg_slope=0.0):
    """A run folder: the tt values and tables, and running records with feet as in the tt run."""
    for name in (RING_TEXT, RING_RECORDS["table_ph4"], RING_RECORDS["table_ph10"]):
        shutil.copy(FIXTURES / name, folder / name)
    write_ring(folder / RING_RECORDS["ph4"], staggered(0.27), current=current, ripple=1e-7,
               fg=VALUES["fg_set_ph4"])
    write_ring(folder / RING_RECORDS["ph10"], staggered(0.40), current=current, ripple=1e-8,
               fg=VALUES["fg_set_ph10"])
    write_ring(folder / RING_RECORDS["float"], staggered(0.27), fg=VALUES["fg_set_ph4"], fg_slope=fg_slope)
    return folder


VALUES = read_values(FIXTURES / RING_TEXT, RING_VALUES)
CHARGE = sense_coupling(VALUES) * electrode_slope(VALUES)  # C per pH
CAPACITANCE = fg_capacitance(VALUES)


def hand_drift(current):
    return -60 * current / CHARGE


# HAND CASES

def test_two_level_feet_match_hand_value(tmp_path):
    volts, amps = table_current(table(4), VALUES["fg_set_ph4"])

    def at(level):
        return np.interp(level, volts, amps)

    feet = [square(0.0, 0.3, 0.25), square(0.0, 0.5, 0.25), square(0.1, 0.2, 0.5)]
    hand = np.mean([0.25 * at(0.3) + 0.75 * at(0.0), 0.25 * at(0.5) + 0.75 * at(0.0), 0.5 * at(0.1) + 0.5 * at(0.2)])
    current, periods = quasi_static_current(ring(tmp_path / "ring.dat", feet), table(4), VALUES["fg_set_ph4"], VDD)
    assert current == pytest.approx(hand, rel=1e-6)
    assert periods == CYCLES - 5


@pytest.mark.parametrize("ph", [4, 10])
def test_quarter_duty_foot_matches_hand_value(tmp_path, ph):
    volts, amps = table_current(table(ph), VALUES[f"fg_set_ph{ph}"])
    hand = 0.25 * np.interp(0.3, volts, amps) + 0.75 * amps[0]
    record = ring(tmp_path / "ring.dat", [square(0.0, 0.3, 0.25)] * 3)
    current, _ = quasi_static_current(record, table(ph), VALUES[f"fg_set_ph{ph}"], VDD)
    assert current == pytest.approx(hand, rel=1e-6)


def test_figures_of_the_hand_folder(tmp_path):
    folder = ring_folder(tmp_path)
    for ph in (4, 10):
        write_ring(folder / RING_RECORDS[f"ph{ph}"], [square(0.0, 0.3, 0.25)] * 3, fg=VALUES[f"fg_set_ph{ph}"])
    figures = ring_figures(read_ring(folder), vdd=VDD)
    for ph in (4, 10):
        volts, amps = table_current(table(ph), VALUES[f"fg_set_ph{ph}"])
        hand = 0.25 * np.interp(0.3, volts, amps) + 0.75 * amps[0]
        assert figures[f"il_ph{ph}_fa"] == pytest.approx(1e15 * hand, rel=1e-6)
        assert figures[f"drift_ph{ph}_ph_per_min"] == pytest.approx(hand_drift(hand), rel=1e-6)
    assert figures["cfg_ff"] == pytest.approx(1e15 * VALUES["fg_cap_ac"] / (2 * math.pi * VALUES["f_ac"]), rel=1e-12)
    assert figures["cs_eff_ff"] == pytest.approx(527.546, abs=1e-3)
    assert figures["slope_mv_per_ph"] == pytest.approx(61.5248, abs=1e-4)


# BOUNDS

@pytest.mark.parametrize("ph, peak", [(4, 0.27), (10, 0.40)])
def test_running_figure_lies_between_the_table_ends(tmp_path, ph, peak):
    record = ring(tmp_path / "ring.dat", staggered(peak))
    current, _ = quasi_static_current(record, table(ph), VALUES[f"fg_set_ph{ph}"], VDD)
    _, amps = table_current(table(ph), VALUES[f"fg_set_ph{ph}"])
    assert amps[0] < current < amps[-1]


# A DC point that converged wrongly gave -82 nA at 0.375 V in the first bench, which held fg through
# 1 ohm. The bench now holds fg through 1 MOhm, so such a point leaves fg far off its set point.
def test_foot_across_the_whole_table_stays_between_its_ends(tmp_path):
    record = ring(tmp_path / "ring.dat", staggered(VALUES["vloc"]))
    current, _ = quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)
    _, amps = table_current(table(4), VALUES["fg_set_ph4"])
    assert amps[0] < current < amps[-1]


def test_wrong_table_point_shows_as_fg_off_its_set_point(tmp_path):
    fixture = FIXTURES / RING_RECORDS["table_ph4"]
    lines = fixture.read_text().splitlines()
    words = lines[15].split()
    words[2] = f"{-82e-9:.12e}"
    words[3] = f"{VALUES['fg_set_ph4'] - 82e-9 * 1e6:.12e}"
    lines[15] = "  ".join(words)
    broken = tmp_path / "table.dat"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="from its set point"):
        table_current(read_record(broken, TABLE_COLUMNS, scale="v-sweep"), VALUES["fg_set_ph4"])


# HOLD CURRENT

@pytest.mark.parametrize("current", [300e-15, -300e-15])
def test_held_current_is_the_mean_through_the_hold(tmp_path, current):
    record = ring(tmp_path / "ring.dat", staggered(0.27), current=current, ripple=1e-7)
    assert held_current(record, VDD) == pytest.approx(current, rel=0.01)


@pytest.mark.parametrize("current", [2e-15, -2e-15])
def test_current_into_fg_reads_as_lower_ph(tmp_path, current):
    folder = ring_folder(tmp_path, current=current)
    for ph in (4, 10):
        write_table(folder / RING_RECORDS[f"table_ph{ph}"], VALUES[f"fg_set_ph{ph}"], current)
    figures = ring_figures(read_ring(folder), vdd=VDD)
    for ph in (4, 10):
        assert figures[f"il_ph{ph}_fa"] == pytest.approx(1e15 * current, rel=1e-9)
        assert figures[f"il_direct_ph{ph}_fa"] == pytest.approx(1e15 * current, rel=0.01)
        assert figures[f"drift_ph{ph}_ph_per_min"] == pytest.approx(hand_drift(current), rel=1e-9)
        assert math.copysign(1, figures[f"drift_ph{ph}_ph_per_min"]) == -math.copysign(1, current)


# FLOATING FG

@pytest.mark.parametrize("current", [300e-15, -300e-15])
def test_floating_current_from_the_slope_of_fg(tmp_path, current):
    slope = current / CAPACITANCE  # V/s
    record = ring(tmp_path / "ring.dat", staggered(0.27), fg=VALUES["fg_set_ph4"], fg_slope=slope)
    assert floating_current(record, CAPACITANCE, VDD) == pytest.approx(current, rel=1e-4)

    figures = ring_figures(read_ring(ring_folder(tmp_path, fg_slope=slope)), vdd=VDD)
    assert figures["il_float_ph4_fa"] == pytest.approx(1e15 * current, rel=1e-4)


# LIMITS

@pytest.mark.parametrize("periods, passes", [(20, True), (19, False)])
def test_window_needs_twenty_periods(tmp_path, periods, passes):
    record = ring(tmp_path / "ring.dat", staggered(0.27), cycles=periods + 5)
    if passes:
        assert ring_window(record, VDD).size == periods + 1
        assert quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)[1] == periods
    else:
        with pytest.raises(MeasureError, match="fewer than 20"):
            quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)


def test_floating_window_drops_one_more_edge(tmp_path):
    record = ring(tmp_path / "ring.dat", staggered(0.27), cycles=25)
    ring_window(record, VDD)
    with pytest.raises(MeasureError, match="fewer than 20"):
        floating_current(record, CAPACITANCE, VDD)


@pytest.mark.parametrize("offset, passes", [(0.999e-3, True), (1.001e-3, False), (-0.999e-3, True), (-1.001e-3, False)])
def test_table_hold_offset(tmp_path, offset, passes):
    path = write_table(tmp_path / "table.dat", VALUES["fg_set_ph4"], 1e-15, offset)
    held = read_record(path, TABLE_COLUMNS, scale="v-sweep")
    if passes:
        assert table_current(held, VALUES["fg_set_ph4"])[1][0] == 1e-15
    else:
        with pytest.raises(MeasureError, match="from its set point"):
            table_current(held, VALUES["fg_set_ph4"])


@pytest.mark.parametrize("past, passes", [(0.019, True), (0.021, False)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_feet_past_the_table(tmp_path, end, past, passes):
    top = float(table(4)["v-sweep"][-1])
    low, high = (-past, 0.3) if end == "low" else (0.0, top + past)
    record = ring(tmp_path / "ring.dat", [square(low, high, 0.25)] * 3)
    if passes:
        quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)
    else:
        with pytest.raises(MeasureError, match="past the table's"):
            quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)


# A foot that holds still, even off 0 V, is taken for the bench node of a missing stage.
@pytest.mark.parametrize(
    "swinging, passes",
    [
        ((1, 2, 3), True),
        ((1, 2, 3, 4, 5), True),
        ((1, 2, 3, 4, 5, 6, 7), True),
        ((1, 2), False),
        ((1, 2, 3, 4), False),
        ((1, 2, 3, 4, 5, 6), False),
        ((1,), False),
        ((), False),
        ((2, 3, 4), False),
        ((1, 2, 4), False),
    ],
)
def test_ring_stages_from_the_feet(tmp_path, swinging, passes):
    feet = [square(0.0, 0.3, 0.25) if stage in swinging else still(0.2 if stage <= 3 else 0.0) for stage in range(1, 8)]
    record = ring(tmp_path / "ring.dat", feet)
    if passes:
        volts, amps = table_current(table(4), VALUES["fg_set_ph4"])
        hand = 0.25 * np.interp(0.3, volts, amps) + 0.75 * amps[0]
        assert quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)[0] == pytest.approx(hand, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="odd number of at least 3 stages"):
            quasi_static_current(record, table(4), VALUES["fg_set_ph4"], VDD)


# WORST OF PH 4 AND PH 10

@pytest.mark.parametrize("current_ph4, current_ph10", [(-2e-15, 3e-15), (3e-15, -2e-15)])
def test_larger_magnitude_is_picked(tmp_path, current_ph4, current_ph10):
    folder = ring_folder(tmp_path)
    write_table(folder / RING_RECORDS["table_ph4"], VALUES["fg_set_ph4"], current_ph4)
    write_table(folder / RING_RECORDS["table_ph10"], VALUES["fg_set_ph10"], current_ph10)
    figures = ring_figures(read_ring(folder), vdd=VDD)
    assert figures["drift_ph4_ph_per_min"] == pytest.approx(hand_drift(current_ph4), rel=1e-9)
    assert figures["drift_ph10_ph_per_min"] == pytest.approx(hand_drift(current_ph10), rel=1e-9)
    assert figures["drift_ph_per_min"] == pytest.approx(abs(hand_drift(3e-15)), rel=1e-9)


# INPUT

@pytest.mark.parametrize("name", list(RING_RECORDS.values()) + [RING_TEXT])
def test_missing_file_fails(tmp_path, name):
    (ring_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        read_ring(tmp_path)


@pytest.mark.parametrize("record, column", [("ph10", "v(xdut.f7)"), ("float", "v(xdut.fg)"), ("table_ph4", "i(vhold)")])
def test_missing_column_fails(tmp_path, record, column):
    path = ring_folder(tmp_path) / RING_RECORDS[record]
    path.write_text(path.read_text().replace(column, "v(spare)", 1))
    with pytest.raises(MeasureError, match=f"missing columns {re.escape(column)}"):
        read_ring(tmp_path)


@pytest.mark.parametrize("record", ["ph4", "table_ph10"])
def test_garbled_number_fails(tmp_path, record):
    path = ring_folder(tmp_path) / RING_RECORDS[record]
    lines = path.read_text().splitlines()
    tokens = lines[3].split()
    tokens[2] = tokens[2].replace("e", "x", 1)
    lines[3] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":4: cannot parse"):
        read_ring(tmp_path)


@pytest.mark.parametrize("name", RING_VALUES)
def test_missing_value_fails(tmp_path, name):
    path = ring_folder(tmp_path) / RING_TEXT
    kept = [line for line in path.read_text().splitlines() if line.split("=")[0].strip() != name]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match=f"missing values {name}"):
        read_ring(tmp_path)


def test_figures_need_the_nominal_supply(tmp_path):
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        ring_figures(read_ring(ring_folder(tmp_path)), vdd=None)


# POST SCRIPT

def run_post(folder, vdd="1.2"):
    return bench_post.run(POST, folder, vdd)


def test_post_prints_the_figures(tmp_path):
    folder = ring_folder(tmp_path, current=300e-15, fg_slope=-300e-15 / CAPACITANCE)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = ring_figures(read_ring(folder), vdd=VDD)
    assert printed.keys() == expected.keys()
    assert float(printed["drift_ph_per_min"]) == pytest.approx(expected["drift_ph_per_min"], rel=1e-8)
    assert float(printed["il_direct_ph4_fa"]) == pytest.approx(300.0, rel=0.01)
    assert float(printed["il_float_ph4_fa"]) == pytest.approx(-300.0, rel=1e-4)
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_post_with_an_empty_folder_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "cannot read" in result.stderr


def test_post_without_the_nominal_supply_fails(tmp_path):
    result = run_post(ring_folder(tmp_path), vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
