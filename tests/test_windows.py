import math
import re
from pathlib import Path

import numpy as np
import pytest

import bench_post
from test_ripple_reset import COLUMNS as THROUGH_COLUMNS, through_set
from kabringsizer.measure import (
    MARKED_COLUMNS,
    MeasureError,
    marked_frequencies,
    marked_windows,
    mismatch_figures,
    read_record,
    RIPPLE_BURSTS,
    RIPPLE_CYCLES,
    RIPPLE_LOCKED,
    RIPPLE_PH,
    RIPPLE_SETTLE_EDGES,
    reference_period,
    ripple_burst_shifts,
    ripple_figures,
    rising_crossings,
    shift_pct,
    supply_figures,
    temperature_figures,
)

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
RISE = 2_000  # ps


# SYNTHETIC RECORDS
# Every corner of the waveforms is a sample, so crossings interpolate exactly and hand values hold.

def phase_edges(periods, end):
    """Rising edges of a ring whose period changes at given times: periods is [(from_ps, period_ps)]."""
    edges, phase = [], 0.0
    spans = [(start, stop, period) for (start, period), (stop, _) in zip(periods, periods[1:] + [(end, 0)])]
    for start, stop, period in spans:
        if period == 0:
            continue
        # edges where the running phase passes a whole number, the first at phase 1
        count = max(1, math.ceil(phase - 1e-9))
        while True:
            at = start + (count - phase) * period
            if at >= stop:
                break
            edges.append(int(round(at)))
            count += 1
        phase += (stop - start) / period
    return edges


def marked_record(edges, marks, supply, end, vdd=1.8):
    """out rising at each edge for a third of a microsecond or half the spacing, v(win) from
    [(start, stop, number)] and v(vdd) from [(from, volts)], all in ps."""
    corners = {0, end}
    out_t, out_v = [0], [0.0]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + 2 * 300_000
        width = min(300_000, (following - edge) // 2)
        out_t += [edge, edge + RISE, edge + width, edge + width + RISE]
        level = next(volts for start, volts in reversed(supply) if start <= edge)
        out_v += [0.0, level, level, 0.0]
    out_t.append(end)
    out_v.append(0.0)

    mark_t, mark_v = [0], [0.0]
    for start, stop, number in marks:
        mark_t += [start - 1, start, stop, stop + 1]
        mark_v += [0.0, float(number), float(number), 0.0]
    mark_t.append(end)
    mark_v.append(0.0)

    supply_t, supply_v = [], []
    for index, (start, volts) in enumerate(supply):
        supply_t += [start, supply[index + 1][0] - 1 if index + 1 < len(supply) else end]
        supply_v += [volts, volts]

    corners.update(out_t, mark_t, supply_t)
    grid = np.array(sorted(corners), dtype=np.int64)
    time = grid * PS
    return {
        "time": time,
        "v(out)": np.interp(grid, out_t, out_v),
        "v(win)": np.interp(grid, mark_t, mark_v, left=0.0, right=0.0),
        "v(vdd)": np.interp(grid, supply_t, supply_v),
    }


def write(path, record, columns=MARKED_COLUMNS):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{record[name][row]:.12e}" for name in columns) for row in range(record["time"].size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def windows_of(periods, marks, end=20_000_000, supply=((0, 1.8),)):
    return marked_record(phase_edges(periods, end), marks, list(supply), end)


# MARKED WINDOWS

def test_marked_frequency_matches_the_hand_period():
    record = windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1)])
    assert marked_frequencies(record, [1.8]) == [pytest.approx(2.5e6, rel=1e-9)]


def test_marked_frequency_of_a_doubled_period_fails_the_hand_value():
    record = windows_of([(0, 800_000)], [(1_000_000, 5_000_000, 1)])
    assert marked_frequencies(record, [1.8])[0] != pytest.approx(2.5e6, rel=1e-3)


@pytest.mark.parametrize("stop, hand", [(3_500_000, 2.5e6), (3_100_000, 0.0)])
def test_three_edges_after_the_settling_ones_are_the_least(stop, hand):
    # edges at 1.2, 1.6, ... us: six in the window to 3.5 us, three of them settling, and five to 3.1 us
    record = windows_of([(0, 400_000)], [(1_000_000, stop, 1)])
    assert marked_frequencies(record, [1.8]) == [pytest.approx(hand, rel=1e-9)]


def test_settling_edges_are_left_out():
    # three edges at 250 ns spacing open the window, then the ring runs at 400 ns
    record = windows_of([(0, 250_000), (1_900_000, 400_000)], [(1_100_000, 5_000_000, 1)])
    assert marked_frequencies(record, [1.8]) == [pytest.approx(2.5e6, rel=1e-9)]


def test_each_window_has_its_own_frequency():
    record = windows_of([(0, 400_000), (6_000_000, 250_000)],
                        [(1_000_000, 5_000_000, 1), (7_000_000, 11_000_000, 2)])
    assert marked_frequencies(record, [1.8, 1.8]) == [pytest.approx(2.5e6, rel=1e-9), pytest.approx(4e6, rel=1e-9)]


@pytest.mark.parametrize("marks, message", [
    ([(1_000_000, 2_000_000, 2)], "not 1 to 2"),
    ([(1_000_000, 2_000_000, 1), (3_000_000, 4_000_000, 1)], "not 1 to 2"),
    ([(1_000_000, 2_000_000, 2), (3_000_000, 4_000_000, 1)], "not 1 to 2"),
    ([(1_000_000, 2_000_000, 1), (3_000_000, 4_000_000, 2), (5_000_000, 6_000_000, 3)], "not 1 to 2"),
    ([], "no window"),
], ids=["first missing", "repeated", "out of order", "one too many", "none"])
def test_wrong_marks_fail(marks, message):
    record = windows_of([(0, 400_000)], marks)
    with pytest.raises(MeasureError, match=message):
        marked_windows(record, 2)


def test_mark_between_numbers_fails():
    record = windows_of([(0, 400_000)], [(1_000_000, 2_000_000, 1)])
    record["v(win)"] = np.where(record["v(win)"] > 0.5, 1.002, record["v(win)"])
    with pytest.raises(MeasureError, match="not a window number"):
        marked_windows(record, 1)


@pytest.mark.parametrize("offset, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_mark_tolerance(offset, passes):
    record = windows_of([(0, 400_000)], [(1_000_000, 2_000_000, 1)])
    record["v(win)"] = np.where(record["v(win)"] > 0.5, 1 + offset, record["v(win)"])
    if passes:
        assert list(marked_windows(record, 1)) == [1]
    else:
        with pytest.raises(MeasureError):
            marked_windows(record, 1)


def test_record_ending_on_a_stopped_ring_gives_zero_after_it():
    record = windows_of([(0, 400_000), (5_500_000, 0)], [(1_000_000, 5_000_000, 1), (6_000_000, 12_000_000, 2)])
    assert marked_frequencies(record, [1.8, 1.8, 1.8]) == [pytest.approx(2.5e6, rel=1e-9), 0.0, 0.0]


def test_record_ending_in_a_window_counts_it_as_stopped():
    # the bench ends a run early only when a window runs out of time, even with a few edges in it
    record = windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1), (6_000_000, 12_000_000, 2)])
    assert marked_frequencies(record, [1.8, 1.8, 1.8]) == [pytest.approx(2.5e6, rel=1e-9), 0.0, 0.0]


@pytest.mark.parametrize("volts, passes", [(1.8 * 1.049, True), (1.8 * 1.051, False)])
def test_window_supply_against_the_one_expected(volts, passes):
    record = windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1)], supply=[(0, volts)])
    if passes:
        assert marked_frequencies(record, [1.8])[0] == pytest.approx(2.5e6, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="5 %"):
            marked_frequencies(record, [1.8])


# SHIFT

@pytest.mark.parametrize("nominal, moved, hand", [
    (2e6, 2.04e6, 2.0), (2e6, 1.96e6, 2.0), (2e6, 2e6, 0.0), (0.0, 1e6, 100.0), (0.0, 0.0, 100.0), (1e6, 0.0, 100.0),
])
def test_shift_rules(nominal, moved, hand):
    assert shift_pct(nominal, moved) == pytest.approx(hand, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("nominal, moved", [(-1.0, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_bad_shift_fails(nominal, moved):
    with pytest.raises(MeasureError):
        shift_pct(nominal, moved)


# SUPPLY

def supply_records(reset_periods, held_periods):
    """reset_periods: {scale: [period at pH 4, 7, 10]}; held_periods: nine periods in window order."""
    records = {}
    for scale, periods in reset_periods.items():
        spans, marks, start = [], [], 0
        for number, period in enumerate(periods, 1):
            spans.append((start, period))
            marks.append((start, start + 10 * period, number))
            start += 11 * period
        records[f"reset_{scale:.1f}"] = marked_record(phase_edges(spans, start), marks, [(0, 1.8 * scale)], start)
    spans, marks, supply, start = [], [], [], 0
    for number, period in enumerate(held_periods, 1):
        spans.append((start, period))
        marks.append((start, start + 10 * period, number))
        supply.append((start, 1.8 * (1.0, 0.9, 1.1)[(number - 1) % 3]))
        start += 11 * period
    records["held"] = marked_record(phase_edges(spans, start), marks, supply, start)
    return records


NOMINAL = [250_000, 1_000_000, 4_000_000]


def test_supply_shift_matches_the_hand_value():
    reset = {0.9: [250_000, 1_010_000, 4_000_000], 1.0: NOMINAL, 1.1: [250_000, 1_000_000, 3_960_000]}
    held = [250_000, 250_000, 250_000, 1_000_000, 1_000_000, 1_000_000, 4_000_000, 4_040_000, 4_000_000]
    figures = supply_figures(supply_records(reset, held), vdd=1.8)
    assert figures["shift_reset_pct"] == pytest.approx(100 * (4_000_000 / 3_960_000 - 1), rel=1e-6)
    assert figures["shift_held_pct"] == pytest.approx(100 * (1 - 4_000_000 / 4_040_000), rel=1e-6)
    assert figures["shift_pct"] == pytest.approx(figures["shift_reset_pct"], rel=1e-12)
    assert figures["f_ph7_mhz"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("larger", ["reset", "held"])
def test_supply_shift_takes_the_larger_method(larger):
    small, large = [250_000, 1_002_000, 4_000_000], [250_000, 1_030_000, 4_000_000]
    reset = {0.9: large if larger == "reset" else small, 1.0: NOMINAL, 1.1: NOMINAL}
    held = [250_000] * 3 + [1_000_000, (small if larger == "reset" else large)[1], 1_000_000] + [4_000_000] * 3
    figures = supply_figures(supply_records(reset, held), vdd=1.8)
    assert figures["shift_pct"] == pytest.approx(100 * (1 - 1_000_000 / 1_030_000), rel=1e-6)


@pytest.mark.parametrize("period, passes", [(1_020_300, True), (1_020_500, False)])
def test_supply_shift_just_past_the_limit(period, passes):
    # 1 - 1/1.0203 is 1.9896 % and 1 - 1/1.0205 is 2.0088 %, either side of the 2 % row
    reset = {0.9: NOMINAL, 1.0: NOMINAL, 1.1: NOMINAL}
    held = [250_000] * 3 + [1_000_000, 1_000_000, period] + [4_000_000] * 3
    shift = supply_figures(supply_records(reset, held), vdd=1.8)["shift_pct"]
    assert (shift <= 2) == passes


def test_supply_without_nominal_vdd_fails():
    reset = {0.9: NOMINAL, 1.0: NOMINAL, 1.1: NOMINAL}
    with pytest.raises(MeasureError, match="nominal vdd"):
        supply_figures(supply_records(reset, [250_000] * 9), vdd=None)


def test_supply_window_at_the_wrong_supply_fails():
    records = supply_records({0.9: NOMINAL, 1.0: NOMINAL, 1.1: NOMINAL}, [250_000] * 9)
    records["reset_0.9"], records["reset_1.1"] = records["reset_1.1"], records["reset_0.9"]
    with pytest.raises(MeasureError, match="5 %"):
        supply_figures(records, vdd=1.8)


# RIPPLE

START = 2_000_000  # ps, the first burst
BURST = 32_000_000  # ps, 32 periods of a 1 us ripple
GAP = 8_000_000  # ps from a burst's end to the next one's start
END = 200_000_000


def burst_spans(count, burst=BURST):
    return [(START + number * (burst + GAP), START + number * (burst + GAP) + burst) for number in range(count)]


def square_supply(spans, ripple, vdd=1.8):
    """vdd at nominal, with a 50 mV square of the given period in ps over each span."""
    supply = [(0, vdd)]
    for begin, stop in spans:
        at = begin
        while at < stop:
            supply += [(at, vdd + 0.025), (min(at + ripple // 2, stop), vdd - 0.025)]
            at += ripple
        supply.append((stop, vdd))
    return supply


def ripple_runs(period, burst_periods, ripple=1_000_000, stopped_from=None, burst=BURST):
    """Reference and rippled records of a ring at period ps whose period is burst_periods[n] during burst n."""
    spans = burst_spans(len(burst_periods), burst)
    marks = [(begin, stop, number) for number, (begin, stop) in enumerate(spans, 1)]
    reference = marked_record(phase_edges([(0, period)], END), marks, [(0, 1.8)], END)
    changes = [(0, period)]
    for (begin, stop), during in zip(spans, burst_periods):
        changes += [(begin, during), (stop, period)]
    if stopped_from is not None:
        changes = [change for change in changes if change[0] < stopped_from] + [(stopped_from, 0)]
    rippled = marked_record(phase_edges(changes, END), marks, square_supply(spans, ripple), END)
    return reference, rippled


def hand_shift(period, during):
    return 100 * (period / during - 1)


@pytest.mark.parametrize("during", [(990_000, 1_012_000), (1_012_000, 990_000)])
def test_each_burst_has_its_own_shift(during):
    reference, rippled = ripple_runs(1_000_000, during)
    shifts = ripple_burst_shifts(reference, rippled, 0.9, 2)
    # edges are rounded to the 1 ps grid
    assert shifts == [pytest.approx(hand_shift(1_000_000, value), rel=1e-4) for value in during]


def test_ripple_shift_of_a_slow_ring_matches_the_mean_frequency():
    # 0.143 MHz, so fewer than three edges fall in the burst
    reference, rippled = ripple_runs(6_964_000, (7_000_000,))
    assert ripple_burst_shifts(reference, rippled, 0.9, 1) == [pytest.approx(hand_shift(6_964_000, 7_000_000),
                                                                             rel=1e-4)]


@pytest.mark.parametrize("during, hand", [(500_000, 100.0), (2_000_000, -50.0)])
def test_ripple_shift_of_a_doubled_or_halved_frequency(during, hand):
    reference, rippled = ripple_runs(1_000_000, (during,))
    assert ripple_burst_shifts(reference, rippled, 0.9, 1) == [pytest.approx(hand, rel=1e-6)]


def test_four_bursts_against_one_reference():
    during = (995_000, 1_004_000, 1_000_000, 1_011_000)
    reference, rippled = ripple_runs(1_000_000, during)
    shifts = ripple_burst_shifts(reference, rippled, 0.9, 4)
    assert shifts == [pytest.approx(hand_shift(1_000_000, value), rel=1e-4, abs=1e-6) for value in during]


def test_ripple_bursts_starting_apart_fail():
    reference, rippled = ripple_runs(1_000_000, (990_000, 990_000))
    rippled["v(win)"] = np.roll(rippled["v(win)"], 3)
    with pytest.raises(MeasureError, match="starts at"):
        ripple_burst_shifts(reference, rippled, 0.9, 2)


def test_reference_must_outlast_the_compared_edge():
    reference, rippled = ripple_runs(1_000_000, (1_000_000, 1_000_000))
    compared = rising_crossings(rippled["time"], rippled["v(out)"], 0.9)
    stop = burst_spans(2)[1][1] * PS
    moment = compared[compared > stop][RIPPLE_SETTLE_EDGES]
    for cut, passes in ((moment + 2e-9, True), (moment - 2e-9, False)):
        kept = reference["time"] <= cut
        shortened = {name: values[kept] for name, values in reference.items()}
        if passes:
            assert ripple_burst_shifts(shortened, rippled, 0.9, 2) == [pytest.approx(0, abs=1e-6)] * 2
        else:
            with pytest.raises(MeasureError, match="reference ends"):
                ripple_burst_shifts(shortened, rippled, 0.9, 2)


def test_ripple_with_a_stopped_reference_gives_full_shift():
    reference, rippled = ripple_runs(1_000_000, (1_000_000, 1_000_000))
    spans = burst_spans(2)
    reference = marked_record(phase_edges([(0, 1_000_000), (START, 0)], END),
                              [(begin, stop, number) for number, (begin, stop) in enumerate(spans, 1)],
                              [(0, 1.8)], END)
    assert ripple_burst_shifts(reference, rippled, 0.9, 2) == [100.0, 100.0]


def test_ripple_run_stopping_in_the_second_burst_gives_full_shift_from_there():
    second = burst_spans(2)[1][0]
    reference, rippled = ripple_runs(1_000_000, (1_010_000, 1_000_000), stopped_from=second + 500_000)
    shifts = ripple_burst_shifts(reference, rippled, 0.9, 2)
    assert shifts == [pytest.approx(hand_shift(1_000_000, 1_010_000), rel=1e-4), 100.0]


def test_ripple_run_marking_fewer_bursts_gives_full_shift_for_the_rest():
    reference, rippled = ripple_runs(1_000_000, (1_000_000, 1_000_000, 1_000_000, 1_000_000))
    second = burst_spans(4)[1][0] * PS
    rippled["v(win)"] = np.where(rippled["time"] >= second, 0.0, rippled["v(win)"])
    assert ripple_burst_shifts(reference, rippled, 0.9, 4) == [pytest.approx(0, abs=1e-6), 100.0, 100.0, 100.0]


def nominal_records(worse=None, shift=1_012_000):
    records = {}
    for level in (4, 7, 10):
        during = (997_000, shift if level == worse else 997_000)
        records[level, 0], records[level, 1000] = ripple_runs(1_000_000, during)
    return records


@pytest.mark.parametrize("worse", [4, 10])
def test_ripple_figures_take_the_largest_shift(worse):
    figures = ripple_figures(nominal_records(worse), vdd=1.8)
    assert figures["shift_pct"] == pytest.approx(100 * (1 - 1_000_000 / 1_012_000), rel=1e-4)
    assert figures[f"signed_ph{worse}_1000ns_2_pct"] < 0
    assert "detuned_shift_pct" not in figures and "locked_shift_pct" not in figures


@pytest.mark.parametrize("period, during, passes", [(1050, 990_200, True), (950, 1_010_200, False)])
def test_detuned_shift_just_past_the_limit(period, during, passes):
    # 1/0.9902 - 1 is 0.9897 % and 1 - 1/1.0102 is 1.0097 %, either side of the 1 % row
    ripple = period * 1_000
    records = {}
    records[7, 0], records[7, period] = ripple_runs(1_000_000, (1_000_000, during), ripple=ripple,
                                                   burst=RIPPLE_CYCLES * ripple)
    figures = ripple_figures(records, vdd=1.8)
    assert (figures["detuned_shift_pct"] <= 1) == passes
    assert "shift_pct" not in figures


def locked_records(during, ring=2_000_000, ripple=None):
    ripple = ring // 2 if ripple is None else ripple
    records = {}
    records[10, 0], records[10, RIPPLE_LOCKED] = ripple_runs(ring, during, ripple=ripple,
                                                            burst=RIPPLE_CYCLES * ripple)
    return records


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_locked_shift_takes_the_largest_of_four_phases(order):
    # 1/0.99 - 1 is 1.0101 % and 1 - 1/1.0099 is 0.9803 %; the larger must win in either place
    worst, other = 1_980_000, 2_019_800
    during = [2_000_000, 2_000_000, 2_000_000, 2_000_000]
    during[order[0]], during[order[1]] = worst, other
    figures = ripple_figures(locked_records(tuple(during)), vdd=1.8)
    assert figures["locked_shift_pct"] == pytest.approx(hand_shift(2_000_000, worst), rel=1e-4)
    assert figures["locked_shift_pct"] > 1
    assert figures[f"signed_ph10_locked_{order[1] + 1}_pct"] < 0


@pytest.mark.parametrize("ripple, passes", [(1_009_000, True), (1_011_000, False), (991_000, True), (989_000, False)])
def test_locked_ripple_period_against_half_the_ring_period(ripple, passes):
    # 0.9 % and 1.1 % off half the reference ring's 2 us period, either side of the 1 % tolerance
    records = locked_records((2_000_000,) * 4, ripple=ripple)
    if passes:
        assert ripple_figures(records, vdd=1.8)["period_error_pct"] == pytest.approx(0.9, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="ripple period"):
            ripple_figures(records, vdd=1.8)


def drifting_locked_records(ripple_from):
    """A ring at 2 us that runs 2.3 % faster from the first burst on, as on SG13G2 at 85 C, with
    its locked ripple at half the ring period before the drift or half the one during the bursts."""
    early, late = 2_000_000, 1_955_000
    ripple = (early if ripple_from == "early" else late) // 2
    records = {}
    spans = burst_spans(4, RIPPLE_CYCLES * ripple)
    marks = [(begin, stop, number) for number, (begin, stop) in enumerate(spans, 1)]
    changes = [(0, early), (START, late)]
    records = {(10, 0): shared_reference(changes)}
    records[10, RIPPLE_LOCKED] = marked_record(phase_edges(changes, END), marks, square_supply(spans, ripple), END)
    return records


@pytest.mark.parametrize("ripple_from, passes", [("window", True), ("early", False)])
def test_locked_ripple_period_follows_a_drifting_reference(ripple_from, passes):
    records = drifting_locked_records(ripple_from)
    if passes:
        figures = ripple_figures(records, vdd=1.8)
        assert figures["period_error_pct"] < 0.05
        assert figures["locked_shift_pct"] == pytest.approx(0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="ripple period"):
            ripple_figures(records, vdd=1.8)


def test_locked_run_against_a_stopped_reference_gives_full_shift_untimed():
    records = drifting_locked_records("window")
    records[10, 0] = shared_reference([(0, 2_000_000), (START, 0)])
    figures = ripple_figures(records, vdd=1.8)
    assert figures["locked_shift_pct"] == 100.0
    assert figures["period_error_pct"] == 0.0


@pytest.mark.parametrize("begin, stop, hand", [(0, 10_500_000, 2_000_000), (START, END, 1_955_000)])
def test_reference_period_within_a_window(begin, stop, hand):
    reference = shared_reference([(0, 2_000_000), (START + 10_000_000, 1_955_000)])
    if begin == START:
        begin = START + 10_000_000
    period = reference_period(reference, 0.9, begin * PS, stop * PS)
    assert period == pytest.approx(hand * PS, rel=1e-5)


def test_reference_period_of_a_window_with_one_edge_is_none():
    reference = shared_reference([(0, 2_000_000)])
    assert reference_period(reference, 0.9, 2_500_000 * PS, 4_400_000 * PS) is None


def test_plain_ripple_period_against_one_microsecond():
    records = {}
    records[7, 0], records[7, 1000] = ripple_runs(1_000_000, (1_000_000, 1_000_000), ripple=1_012_000)
    with pytest.raises(MeasureError, match="ripple period"):
        ripple_figures(records, vdd=1.8)


def test_unknown_ripple_period_fails():
    records = nominal_records()
    records[7, 1200] = records.pop((7, 1000))
    with pytest.raises(MeasureError, match="not one the bench runs"):
        ripple_figures(records, vdd=1.8)


# PH 7 AFTER RESET

def test_mismatch_frequency_in_mhz():
    record = windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1)])
    assert mismatch_figures(record, vdd=1.8) == {"f_mhz": pytest.approx(2.5, rel=1e-9)}


@pytest.mark.parametrize("cold, hot, hand", [(300_000, 450_000, 100 * (1 - 400 / 300)), (360_000, 200_000, 100.0)])
def test_temperature_drift_takes_the_larger_side(cold, hot, hand):
    records = {f"t{temperature}": windows_of([(0, period)], [(1_000_000, 5_000_000, 1)])
               for temperature, period in ((-20, cold), (27, 400_000), (85, hot))}
    figures = temperature_figures(records, vdd=1.8)
    assert figures["drift_pct"] == pytest.approx(abs(hand), rel=1e-9)
    assert figures["f_m20c_mhz"] == pytest.approx(1e6 / cold, rel=1e-9)


# POST SCRIPTS

def run_post(script, folder):
    return bench_post.run(script, folder, "1.8")


def test_supply_post_prints_the_figures(tmp_path):
    records = supply_records({0.9: NOMINAL, 1.0: NOMINAL, 1.1: NOMINAL}, [250_000] * 3 + [1_000_000] * 3 + [4_000_000] * 3)
    for name, record in records.items():
        write(tmp_path / f"supply_{name}.dat", record)
    result = run_post("supply_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["shift_pct"]) == pytest.approx(0, abs=1e-9)


def test_supply_post_with_a_missing_record_fails(tmp_path):
    records = supply_records({0.9: NOMINAL, 1.0: NOMINAL, 1.1: NOMINAL}, [250_000] * 9)
    for name, record in records.items():
        if name != "reset_1.1":
            write(tmp_path / f"supply_{name}.dat", record)
    result = run_post("supply_post.py", tmp_path)
    assert result.returncode != 0
    assert "supply_reset_1.1.dat" in result.stderr


def shared_reference(changes):
    """A reference as the deck writes it: one window from the first burst's start to the end."""
    return marked_record(phase_edges(changes, END), [(START, END - 10, 1)], [(0, 1.8)], END)


def whole_set(changed=None, ring=2_000_000):
    """Records of every pH and ripple period of one ripple run, each burst at the reference's period
    but for changed = (pH, period, burst number, period during that burst)."""
    records = {}
    for level in RIPPLE_PH:
        records[level, 0] = shared_reference([(0, ring)])
        for period, count in RIPPLE_BURSTS.items():
            ripple = ring // 2 if period == RIPPLE_LOCKED else period * 1_000
            during = [ring] * count
            if changed and changed[:2] == (level, period):
                during[changed[2] - 1] = changed[3]
            records[level, period] = ripple_runs(ring, tuple(during), ripple=ripple, burst=RIPPLE_CYCLES * ripple)[1]
    return records


def write_set(folder, records, through=None):
    for (level, period), record in records.items():
        write(folder / f"ripple_ph{level}_{period}.dat", record)
    for tag, record in (through_set() if through is None else through).items():
        write(folder / f"ripple_reset_{tag}.dat", record, THROUGH_COLUMNS)


@pytest.mark.parametrize("changed, figure", [((7, 950, 2, 1_990_000), "detuned_shift_pct"),
                                             ((4, RIPPLE_LOCKED, 3, 1_990_000), "locked_shift_pct"),
                                             ((10, 1000, 1, 1_990_000), "shift_pct")])
def test_ripple_post_reads_every_run_of_the_set(tmp_path, changed, figure):
    write_set(tmp_path, whole_set(changed))
    result = run_post("ripple_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert printed[figure] == pytest.approx(hand_shift(2_000_000, 1_990_000), rel=1e-4)
    for other in {"shift_pct", "detuned_shift_pct", "locked_shift_pct"} - {figure}:
        assert printed[other] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("missing", [(4, 0), (10, RIPPLE_LOCKED), (7, 1050)])
def test_ripple_post_with_a_missing_record_fails(tmp_path, missing):
    records = whole_set()
    del records[missing]
    write_set(tmp_path, records)
    result = run_post("ripple_post.py", tmp_path)
    assert result.returncode != 0
    assert f"ripple_ph{missing[0]}_{missing[1]}.dat" in result.stderr


def test_ripple_post_holds_the_runs_through_the_reset_to_the_row(tmp_path):
    # a run through the reset 0.806 % fast, against bursts with no shift
    write_set(tmp_path, whole_set(), through_set({500: 2_480_000}))
    result = run_post("ripple_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert printed["shift_pct"] == printed["reset_shift_pct"] == pytest.approx(100 * (2.5 / 2.48 - 1), rel=1e-5)
    assert printed["signed_ph7_reset_500ns_pct"] > 0


@pytest.mark.parametrize("missing", ["reference", "750"])
def test_ripple_post_without_a_run_through_the_reset_fails(tmp_path, missing):
    write_set(tmp_path, whole_set())
    (tmp_path / f"ripple_reset_{missing}.dat").unlink()
    result = run_post("ripple_post.py", tmp_path)
    assert result.returncode != 0
    assert f"ripple_reset_{missing}.dat" in result.stderr


def test_ripple_post_with_a_garbled_run_through_the_reset_fails(tmp_path):
    write_set(tmp_path, whole_set())
    path = tmp_path / "ripple_reset_250.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_post("ripple_post.py", tmp_path)
    assert result.returncode != 0


def test_temperature_post_with_a_garbled_record_fails(tmp_path):
    for temperature in (-20, 27, 85):
        write(tmp_path / f"temperature_{temperature}.dat", windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1)]))
    path = tmp_path / "temperature_85.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_post("temperature_post.py", tmp_path)
    assert result.returncode != 0


def test_written_record_reads_back(tmp_path):
    record = windows_of([(0, 400_000)], [(1_000_000, 5_000_000, 1)])
    back = read_record(write(tmp_path / "mismatch.dat", record), MARKED_COLUMNS)
    assert marked_frequencies(back, [1.8]) == [pytest.approx(2.5e6, rel=1e-9)]


def test_ripple_deck_runs_the_bursts_the_module_measures():
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    counts = [int(value) for value in re.findall(r"^\s*let bursts = (\d+)$", deck, re.MULTILINE)]
    spacings = [float(value) for value in re.findall(r"^\s*let spacing = (\S+)$", deck, re.MULTILINE)]
    assert counts == [RIPPLE_BURSTS[1000], RIPPLE_BURSTS[RIPPLE_LOCKED]]
    assert RIPPLE_BURSTS[950] == RIPPLE_BURSTS[1050] == RIPPLE_BURSTS[1000]
    # two plain starts half a ring period apart, four locked ones spanning one ripple period
    assert spacings == [0.5, 0.125]
    assert re.search(rf"^let count = {RIPPLE_CYCLES}$", deck, re.MULTILINE)
    # the reference, then every period the module reads, with 1 standing for the locked ripple
    periods = re.search(r"^\s*foreach period ([\d ]+)$", deck, re.MULTILINE).group(1).split()
    assert periods == ["0"] + [str(1 if period == RIPPLE_LOCKED else period) for period in RIPPLE_BURSTS]


def test_ripple_reference_reaches_the_last_compared_edge():
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    after = int(re.search(r"^let after = (\d+)$", deck, re.MULTILINE).group(1))
    assert after == RIPPLE_SETTLE_EDGES + 1

    # each bound: bursts of the longest period, then a ring period of wait and the edges after each
    bounds = re.findall(r"let reach = (\d+) \* count \* (\w+) \+ \((\d+) \* \(after \+ 1\) \+ 1\) \* ring", deck)
    plain, locked = bounds
    longest = max(period for period in RIPPLE_BURSTS if period != RIPPLE_LOCKED)
    assert plain == (str(RIPPLE_BURSTS[longest]), f"{longest}n", str(RIPPLE_BURSTS[longest]))
    # a locked burst lasts half as many ring periods as it has ripple periods
    assert int(locked[0]) * 2 == RIPPLE_BURSTS[RIPPLE_LOCKED]
    assert locked[1:] == ("ring", str(RIPPLE_BURSTS[RIPPLE_LOCKED]))
