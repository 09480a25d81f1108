import re
from pathlib import Path

import numpy as np
import pytest

from kabringsizer.measure import (
    MeasureError,
    RIPPLE_FLAT,
    RIPPLE_RESET,
    RIPPLE_RESET_DELAY_TOLERANCE,
    RIPPLE_RESET_DELAYS,
    RIPPLE_RESET_REFERENCE,
    ripple_figures,
    ripple_reset_shifts,
    signed_shift_pct,
)

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
US = 1_000_000  # ps
RELEASE = 40 * US  # a 10 us ramp and the reset time, on a rising edge of the ripple
WINDOW = 32 * US
SETTLE = 3 * US  # from the release to the window
END = RELEASE + SETTLE + WINDOW + 4 * US
RING = 2_500_000  # ps, 0.4 MHz
COLUMNS = ("time", "v(out)", "v(win)", "v(vdd)", "v(reset)")


# SYNTHETIC RUNS
# Every corner of the waveforms is a sample, so crossings interpolate exactly and hand values hold.
# The supply steps within 1 ps, so it crosses nominal half a picosecond before each step.

def through_run(period=RING, delay=0, ripple=US, swing=0.05, lag=0, stopped=False, vdd=1.8):
    """A run released delay ns after a rising edge of the ripple (plus lag ps), with out rising every
    period ps from the release on and one window marked; swing 0 gives the reference."""
    release = RELEASE + delay * 1_000 + lag
    points = {0, END}

    supply = [(0, vdd + swing / 2)]
    at = 0
    while swing and at < END:
        supply += [(at + ripple // 2, vdd - swing / 2), (at + ripple, vdd + swing / 2)]
        at += ripple
    supply_t, supply_v = [], []
    for index, (start, volts) in enumerate(supply):
        stop = supply[index + 1][0] - 1 if index + 1 < len(supply) else END
        if start <= END:
            supply_t += [start, min(stop, END)]
            supply_v += [volts, volts]

    out_t, out_v = [0], [0.0]
    edge = release + period
    while not stopped and edge + period < END:
        out_t += [edge, edge + 2_000, edge + period // 2, edge + period // 2 + 2_000]
        out_v += [0.0, vdd, vdd, 0.0]
        edge += period
    out_t.append(END)
    out_v.append(0.0)

    start = release + SETTLE
    mark_t, mark_v = [0, start - 1, start, start + WINDOW, start + WINDOW + 1, END], [0, 0, 1, 1, 0, 0]
    reset_t = [release - 1, release]

    points.update(supply_t, out_t, mark_t, reset_t)
    grid = np.array(sorted(point for point in points if 0 <= point <= END), dtype=np.int64)
    supply_at = np.interp(grid, supply_t, supply_v)
    return {
        "time": grid * PS,
        "v(out)": np.interp(grid, out_t, out_v),
        "v(win)": np.interp(grid, mark_t, mark_v),
        "v(vdd)": supply_at,
        "v(reset)": np.where(grid < release, supply_at, 0.0),
    }


def through_set(changed=None, reference=RING):
    """The reference and every delay's run, each at the reference's period but for changed = {delay: period}."""
    changed = changed or {}
    runs = {RIPPLE_RESET_REFERENCE: through_run(reference, swing=0.0)}
    for delay in RIPPLE_RESET_DELAYS:
        runs[delay] = through_run(changed.get(delay, reference), delay)
    return runs


def hand_shift(reference, during):
    return 100 * (reference / during - 1)


# SHIFTS

def test_shift_matches_the_hand_period():
    shifts, error = ripple_reset_shifts(through_set({250: 2_490_000}), vdd=1.8)
    assert shifts[250] == pytest.approx(hand_shift(RING, 2_490_000), rel=1e-6)
    assert [shifts[0], shifts[500], shifts[750]] == [pytest.approx(0, abs=1e-9)] * 3
    assert error == pytest.approx(0, abs=1e-6)


def test_sign_follows_the_frequency():
    shifts, _ = ripple_reset_shifts(through_set({0: 2_510_000, 500: 2_490_000}), vdd=1.8)
    assert shifts[0] < 0 < shifts[500]


@pytest.mark.parametrize("order", [(250, 750), (750, 250)])
def test_worst_delay_wins_in_either_place(order):
    # 1 - 2.5/2.52 is 0.794 % and 2.5/2.48 - 1 is 0.806 %; the larger must win wherever it stands
    worse, other = order
    records = {(RIPPLE_RESET, key): run for key, run in through_set({worse: 2_480_000, other: 2_520_000}).items()}
    figures = ripple_figures(records, vdd=1.8)
    assert figures["reset_shift_pct"] == pytest.approx(hand_shift(RING, 2_480_000), rel=1e-6)
    assert figures["shift_pct"] == figures["reset_shift_pct"]
    assert figures[f"signed_ph7_reset_{other}ns_pct"] < 0


@pytest.mark.parametrize("during, passes", [(2_475_300, True), (2_474_800, False)])
def test_row_just_past_its_limit(during, passes):
    # 2.5/2.4753 - 1 is 0.998 % and 2.5/2.4748 - 1 is 1.018 %, either side of the 1 % row
    records = {(RIPPLE_RESET, key): run for key, run in through_set({500: during}).items()}
    assert (ripple_figures(records, vdd=1.8)["shift_pct"] <= 1) == passes


def test_stopped_rippled_ring_gives_full_shift():
    runs = through_set()
    runs[750] = through_run(delay=750, stopped=True)
    shifts, _ = ripple_reset_shifts(runs, vdd=1.8)
    assert shifts[750] == -100.0


def test_stopped_reference_gives_full_shift():
    runs = through_set()
    runs[RIPPLE_RESET_REFERENCE] = through_run(swing=0.0, stopped=True)
    shifts, _ = ripple_reset_shifts(runs, vdd=1.8)
    assert set(shifts.values()) == {100.0}


@pytest.mark.parametrize("nominal, moved, hand", [(2.0, 1.0, -50.0), (1.0, 2.0, 100.0), (0.0, 1.0, 100.0)])
def test_signed_shift_by_hand(nominal, moved, hand):
    assert signed_shift_pct(nominal, moved) == hand


# BENCH CHECKS

@pytest.mark.parametrize("lag, passes", [(19_000, True), (21_000, False)])
def test_release_delay_just_past_its_tolerance(lag, passes):
    assert RIPPLE_RESET_DELAY_TOLERANCE == pytest.approx(20e-9)
    runs = through_set()
    runs[250] = through_run(delay=250, lag=lag)
    if passes:
        ripple_reset_shifts(runs, vdd=1.8)
    else:
        with pytest.raises(MeasureError, match="released"):
            ripple_reset_shifts(runs, vdd=1.8)


@pytest.mark.parametrize("swing, passes", [(0.0049, True), (0.0051, False)])
def test_reference_supply_just_past_flat(swing, passes):
    assert RIPPLE_FLAT == pytest.approx(5e-3)
    runs = through_set()
    runs[RIPPLE_RESET_REFERENCE] = through_run(swing=swing)
    if passes:
        ripple_reset_shifts(runs, vdd=1.8)
    else:
        with pytest.raises(MeasureError, match="no ripple"):
            ripple_reset_shifts(runs, vdd=1.8)


@pytest.mark.parametrize("ripple, passes", [(1_009_000, True), (1_011_000, False)])
def test_ripple_period_just_past_its_tolerance(ripple, passes):
    # the release stays on a rising edge: the 40th, at 40 periods of the longer ripple
    runs = through_set()
    runs[0] = through_run(ripple=ripple, lag=40 * (ripple - US))
    records = {(RIPPLE_RESET, key): run for key, run in runs.items()}
    if passes:
        assert ripple_figures(records, vdd=1.8)["period_error_pct"] == pytest.approx(0.9, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="ripple period"):
            ripple_figures(records, vdd=1.8)


def test_run_without_ripple_during_the_reset_fails():
    runs = through_set()
    runs[500] = through_run(delay=500, swing=0.0)
    with pytest.raises(MeasureError, match="too few"):
        ripple_reset_shifts(runs, vdd=1.8)


# MISSING OR GARBLED INPUT

def test_missing_run_fails():
    runs = through_set()
    del runs[250]
    with pytest.raises(MeasureError, match="250"):
        ripple_reset_shifts(runs, vdd=1.8)


def test_record_without_reset_fails():
    runs = through_set()
    del runs[0]["v(reset)"]
    with pytest.raises(MeasureError, match="v\\(reset\\)"):
        ripple_reset_shifts(runs, vdd=1.8)


def test_run_without_a_window_fails():
    runs = through_set()
    runs[750]["v(win)"] = np.zeros_like(runs[750]["v(win)"])
    with pytest.raises(MeasureError, match="marks no window"):
        ripple_reset_shifts(runs, vdd=1.8)


# DECK

def test_deck_runs_the_delays_the_module_reads():
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    delays = re.search(r"^foreach delay ([-\d ]+)$", deck, re.MULTILINE).group(1).split()
    assert delays == ["-1"] + [str(delay) for delay in RIPPLE_RESET_DELAYS]
    # the ripple starts with the ramp, so the reset time must end on a whole ripple period
    t_rst = re.search(r"^\.param t_rst = (\d+)u$", deck, re.MULTILINE)
    assert t_rst is not None
    assert re.search(r"^\.param t_ramp = \{through \? 10u : 1u\}$", deck, re.MULTILINE)
    assert re.search(r"^  let finish = time\[length\(time\) - 1\] \+ count \* 1u$", deck, re.MULTILINE)
