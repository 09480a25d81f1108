import math
from pathlib import Path

import numpy as np
import pytest

import bench_post
from kabringsizer.measure import (
    PH_STEPS,
    PH_SWEEP_COLUMNS,
    MeasureError,
    fft_check_pct,
    frequency,
    log_fit_r2,
    ph_sweep_figures,
    ph_windows,
    read_record,
    rising_crossings,
    step_min_pct,
    step_pct,
    supply_current_ua,
    whole_periods,
    window_mean,
)

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "ph_sweep_post.py"
PS = 1e-12

# Every synthetic waveform is built on a 1 ps grid with its corners among the samples,
# so linear interpolation of a crossing is exact and hand values hold to rounding.
RISE = 2_000  # ps
RESET_END = 2_000_000  # ps
RAMP = 20_000  # ps
HOLD = 8_000_000  # ps
DEVIATION = np.array([5, 0, -3, -4, -3, 0, 5])  # orthogonal to 1 and to pH - 7 over pH 4 to 10


def ring_frequency(ph, bend=0.0):
    return 5e6 * math.exp(-0.5 * (ph - 7) + bend * DEVIATION[ph - 4])


def period_ps(hertz):
    return int(round(1e12 / hertz))


def pulse_corners(rising, widths, high):
    times, values = [], []
    for start, width in zip(rising, widths):
        times += [start, start + RISE, start + width, start + width + RISE]
        values += [0.0, high, high, 0.0]
    return np.array(times, dtype=np.int64), np.array(values)


def sample_grid(corners, stop, extra, seed):
    rng = np.random.default_rng(seed)
    points = np.concatenate([np.asarray(corners, dtype=np.int64), rng.integers(0, stop + 1, extra), [0, stop]])
    return np.unique(points)


def pulse_train(period, count, high=1.8, widths=None, start=1_000, extra=3_000, seed=1):
    rising = [start + index * period for index in range(count)]
    widths = widths if widths is not None else [period // 2] * count
    corner_times, corner_values = pulse_corners(rising, widths, high)
    grid = sample_grid(corner_times, rising[-1] + period, extra, seed)
    time = grid * PS
    signal = np.interp(time, corner_times * PS, corner_values)
    return time, signal, np.array(rising) * PS + RISE / 2 * PS


def write_record(path, columns, names=PH_SWEEP_COLUMNS):
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value:.9e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def staircase(path, plateaus=None, vdd=1.8, reset_low=0.0, after_reset=0, bend=0.0, runt=None, seed=11):
    """Reset at pH 7, then each (pH, ring frequency, hold in ps) in turn; returns each plateau's span in s."""
    if plateaus is None:
        plateaus = [(ph, ring_frequency(ph, bend), HOLD) for ph in PH_STEPS]

    # pH and reset
    ph_times, ph_values = [0, RESET_END + 1_000 + after_reset], [7.0, 7.0]
    reset_times, reset_values = [0, RESET_END, RESET_END + 1_000], [vdd, vdd, reset_low]
    transits, spans, out_times, out_values = [], [], [], []
    for value, hertz, hold in plateaus:
        ramp_start, previous = ph_times[-1], ph_values[-1]
        for integer in range(int(min(previous, value)) + 1, int(math.ceil(max(previous, value)))):
            at = ramp_start + round(RAMP * (integer - previous) / (value - previous))
            transits += [at - 1, at, at + 1]
        start, stop = ramp_start + RAMP, ramp_start + RAMP + hold
        ph_times += [start, stop]
        ph_values += [value, value]
        spans.append((value, start * PS, stop * PS))

        # ring
        if hertz > 0:
            period = period_ps(hertz)
            rising = list(range(start + 10_000, stop - period + 1, period))
            corner_times, corner_values = pulse_corners(rising, [period // 2] * len(rising), vdd)
            if runt is not None:
                runts = [edge + round(0.6 * period) for edge in rising]
                runt_times, runt_values = pulse_corners(runts, [round(0.2 * period)] * len(runts), runt * vdd)
                order = np.argsort(np.concatenate([corner_times, runt_times]), kind="stable")
                corner_times = np.concatenate([corner_times, runt_times])[order]
                corner_values = np.concatenate([corner_values, runt_values])[order]
            out_times += list(corner_times)
            out_values += list(corner_values)
    end = ph_times[-1]
    reset_times.append(end)
    reset_values.append(reset_low)

    grid = sample_grid(ph_times + reset_times + out_times + transits, end, 2_000, seed)
    time = grid * PS
    ph = np.interp(time, np.array(ph_times) * PS, ph_values)
    reset = np.interp(time, np.array(reset_times) * PS, reset_values)
    out = np.interp(time, np.array(out_times) * PS, out_values) if out_times else np.zeros(time.size)
    supply = np.full(time.size, vdd)
    current = -1e-6 * (2.61 + 0.2 * (ph - 7))
    write_record(path, [time, out, ph, reset, supply, current])
    return spans


def hand_frequency(hertz):
    return 1e12 / period_ps(hertz)


def hand_step_pct(first, second):
    return 100 * abs(first - second) / max(first, second)


# FREQUENCY

def test_square_wave_frequency_matches_hand_value():
    period = 238_095  # ps, 4.2000084 MHz
    time, signal, edges = pulse_train(period, 10)
    assert np.allclose(rising_crossings(time, signal, 0.9), edges, rtol=0, atol=1e-18)
    measured = frequency(time, signal, 0.9)
    assert measured == pytest.approx(1e12 / period, rel=1e-9)
    assert measured == pytest.approx(4.2e6, rel=1e-3)


def test_double_frequency_fails_the_hand_value():
    time, signal, _ = pulse_train(238_095 // 2, 20)
    assert frequency(time, signal, 0.9) != pytest.approx(4.2e6, rel=1e-3)


def test_falling_edges_fail_the_hand_value():
    # Even rising edges with the duty growing from 25 % to 75 %, so the falling edges are unevenly spaced.
    period, count = 238_095, 6
    widths = [round(period * (0.25 + 0.5 * index / (count - 1))) for index in range(count)]
    time, signal, edges = pulse_train(period, count, widths=widths)
    hand = 1e12 / period
    assert np.allclose(rising_crossings(time, signal, 0.9), edges, rtol=0, atol=1e-18)
    assert frequency(time, signal, 0.9) == pytest.approx(hand, rel=1e-9)
    falling = frequency(time, -signal, -0.9)
    assert falling == pytest.approx(hand * (count - 1) / (count - 0.5), rel=1e-6)
    assert falling != pytest.approx(hand, rel=1e-3)


def test_two_rising_crossings_give_zero():
    time, signal, _ = pulse_train(200_000, 2)
    assert rising_crossings(time, signal, 0.9).size == 2
    assert frequency(time, signal, 0.9) == 0.0


def test_three_rising_crossings_give_a_frequency():
    time, signal, _ = pulse_train(200_000, 3)
    assert frequency(time, signal, 0.9) == pytest.approx(5e6, rel=1e-9)


def test_flat_signal_gives_zero():
    assert frequency([0.0, 1e-6, 2e-6], [1.8, 1.8, 1.8], 0.9) == 0.0


def test_crossing_on_a_sample_counts_once():
    time = np.arange(9) * 1e-9
    signal = [0, 0.9, 1.8, 0, 0.9, 0.9, 1.8, 0, 1.8]
    assert np.allclose(rising_crossings(time, signal, 0.9), [1e-9, 4e-9, 7.5e-9], rtol=0, atol=1e-21)


@pytest.mark.parametrize(
    "time, signal",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
        ([0.0], [0.0]),
    ],
    ids=["unequal length", "repeated time", "nan", "one sample"],
)
def test_bad_trace_fails(time, signal):
    with pytest.raises(MeasureError):
        frequency(time, signal, 0.5)


# STEP

@pytest.mark.parametrize("second, hand, passes", [(0.8001, 19.99, False), (0.7999, 20.01, True)])
def test_step_just_past_the_limit(second, hand, passes):
    assert step_pct(1.0, second) == pytest.approx(hand, rel=1e-12)
    assert step_pct(second, 1.0) == pytest.approx(hand, rel=1e-12)
    assert (step_pct(1.0, second) >= 20) == passes


@pytest.mark.parametrize("position", [0, 2, 5])
def test_smallest_step_found_wherever_it_sits(position):
    ratios = [0.6] * 6
    ratios[position] = 0.8001
    frequencies = list(np.cumprod([10e6] + ratios))
    assert step_min_pct(frequencies) == pytest.approx(19.99, rel=1e-9)
    assert step_min_pct(frequencies[::-1]) == pytest.approx(19.99, rel=1e-9)


def test_rising_and_falling_steps_agree():
    assert step_pct(3e6, 4e6) == step_pct(4e6, 3e6) == pytest.approx(25.0, rel=1e-12)


def test_two_zeros_give_zero_step():
    assert step_pct(0.0, 0.0) == 0.0
    assert step_min_pct([4e6, 2e6, 0.0, 0.0]) == 0.0


def test_one_zero_gives_full_step():
    assert step_pct(0.0, 2e6) == step_pct(2e6, 0.0) == 100.0
    assert step_min_pct([2e6, 0.0]) == 100.0


@pytest.mark.parametrize("frequencies", [[1e6], [1e6, -1.0], [1e6, math.nan], [math.inf, 1e6]])
def test_bad_steps_fail(frequencies):
    with pytest.raises(MeasureError):
        step_min_pct(frequencies)


# LINEARITY

def bent_frequencies(target):
    # With ln f = -0.5 pH + c d and d orthogonal to 1 and pH, R-squared is 0.25 / (0.25 + 3 c^2).
    bend = 0.5 * math.sqrt((1 - target) / (3 * target))
    return np.array([ring_frequency(ph, bend) for ph in PH_STEPS])


def test_perfect_exponential_gives_one():
    frequencies = [ring_frequency(ph) for ph in PH_STEPS]
    assert log_fit_r2(PH_STEPS, frequencies) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("target, passes", [(0.9949, False), (0.9951, True)])
def test_r2_just_past_the_limit(target, passes):
    r2 = log_fit_r2(PH_STEPS, bent_frequencies(target))
    assert r2 == pytest.approx(target, abs=1e-12)
    assert (r2 >= 0.995) == passes


def test_r2_ignores_point_order():
    frequencies = bent_frequencies(0.99)
    order = np.random.default_rng(3).permutation(len(PH_STEPS))
    shuffled = log_fit_r2(np.array(PH_STEPS)[order], frequencies[order])
    assert shuffled == pytest.approx(log_fit_r2(PH_STEPS, frequencies), abs=1e-14)
    assert shuffled == pytest.approx(0.99, abs=1e-12)


@pytest.mark.parametrize("position", [0, 3, 6])
def test_any_zero_frequency_gives_zero_r2(position):
    frequencies = [ring_frequency(ph) for ph in PH_STEPS]
    frequencies[position] = 0.0
    assert log_fit_r2(PH_STEPS, frequencies) == 0.0


def test_constant_frequency_gives_zero_r2():
    assert log_fit_r2(PH_STEPS, [5e6] * 7) == 0.0


@pytest.mark.parametrize(
    "ph, frequencies",
    [
        ([4, 5], [2e6, 1e6]),
        ([7, 7, 7], [3e6, 2e6, 1e6]),
        ([4, 5, 6], [3e6, -2e6, 1e6]),
        ([4, 5, 6], [3e6, math.nan, 1e6]),
    ],
    ids=["two points", "one pH", "negative", "nan"],
)
def test_bad_fit_fails(ph, frequencies):
    with pytest.raises(MeasureError):
        log_fit_r2(ph, frequencies)


# SUPPLY CURRENT

def test_constant_current():
    time = np.array([0.0, 0.3e-6, 1.1e-6, 2.0e-6])
    assert supply_current_ua(time, np.full(4, -2.5e-6), 0.5e-6, 1.5e-6) == pytest.approx(2.5, rel=1e-12)


def test_current_with_unequal_steps():
    time = np.array([0.0, 1.0, 3.0, 6.0]) * 1e-6
    current = np.array([-1.0, -3.0, -2.0, -5.0]) * 1e-6
    # (1 x 4/2 + 2 x 5/2 + 3 x 7/2) / 6 = 17.5 / 6
    assert supply_current_ua(time, current, 0.0, 6e-6) == pytest.approx(17.5 / 6, rel=1e-12)
    # ends interpolated to -2 uA at 0.5 us and -3.5 uA at 4.5 us: (1.25 + 5 + 4.125) / 4
    assert supply_current_ua(time, current, 0.5e-6, 4.5e-6) == pytest.approx(10.375 / 4, rel=1e-12)


def spiky_supply(period=200_000, count=12):
    """out at 5 MHz and a supply current of -1 uA, with -11 uA for the first tenth of each period."""
    time, signal, edges = pulse_train(period, count, extra=0)
    spike = [(edge - PS, -1e-6) for edge in edges]
    spike += [(edge, -11e-6) for edge in edges]
    spike += [(edge + 0.1 * period * PS - PS, -11e-6) for edge in edges]
    spike += [(edge + 0.1 * period * PS, -1e-6) for edge in edges]
    spike.sort()
    grid = np.unique(np.concatenate([time, [at for at, _ in spike]]))
    current = np.interp(grid, [at for at, _ in spike], [value for _, value in spike])
    return {"time": grid, "v(out)": np.interp(grid, time, signal), "v(vdd)": np.full(grid.size, 1.8),
            "i(vsupply)": current}


def test_mean_current_over_whole_periods():
    record = spiky_supply()
    start, stop = whole_periods(record, 0.15e-6, 2.05e-6)
    hand = 1 + 10 * 0.1  # uA, each period's mean
    assert supply_current_ua(record["time"], record["i(vsupply)"], start, stop) == pytest.approx(hand, rel=2e-3)
    # the plain window cuts a spike off at each end and misses by more than 2 %
    assert supply_current_ua(record["time"], record["i(vsupply)"], 0.15e-6, 2.05e-6) != pytest.approx(hand, rel=2e-2)


@pytest.mark.parametrize("stop, whole", [(0.45e-6, True), (0.35e-6, False)])
def test_whole_periods_needs_two_crossings(stop, whole):
    # rising crossings at 2 ns + k x 200 ns
    record = spiky_supply()
    span = whole_periods(record, 0.15e-6, stop)
    if whole:
        assert span == pytest.approx((0.202e-6, 0.402e-6), rel=1e-9)
    else:
        assert span == (0.15e-6, stop)


def test_current_fed_back_is_negative():
    assert supply_current_ua([0.0, 1e-6], [1e-6, 1e-6], 0.0, 1e-6) == pytest.approx(-1.0, rel=1e-12)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError):
        window_mean([0.0, 1e-6], [1.0, 1.0], 0.5e-6, 1.5e-6)


# RECORD

SMALL = [
    [0.0, 1e-9, 3e-9],
    [0.0, 0.9, 1.8],
    [7.0, 7.0, 7.0],
    [1.8, 1.8, 0.0],
    [1.8, 1.8, 1.8],
    [-2.5e-6, -2.5e-6, -2.5e-6],
]


def small_lines():
    lines = [" ".join(PH_SWEEP_COLUMNS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*SMALL)]
    return lines


def test_small_record_reads(tmp_path):
    path = tmp_path / "ph_sweep.dat"
    path.write_text("\n".join(small_lines()) + "\n\n")
    record = read_record(path)
    assert list(record) == list(PH_SWEEP_COLUMNS)
    assert np.array_equal(record["time"], SMALL[0])
    assert np.array_equal(record["i(vsupply)"], SMALL[5])


def test_number_forms_read(tmp_path):
    path = tmp_path / "forms.dat"
    path.write_text("time v(out)\n0 .5\n+2E-03 -1.5e-06\n3e-3 4.\n")
    record = read_record(path, columns=("v(out)",))
    assert record["v(out)"].tolist() == [0.5, -1.5e-06, 4.0]


def replace_token(row, column, token):
    def change(lines):
        tokens = lines[row].split()
        tokens[column] = token
        lines[row] = " ".join(tokens)
        return lines
    return change


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: [],
        lambda lines: ["   ", ""],
        lambda lines: lines[:1],
        lambda lines: lines[:2],
        lambda lines: lines[1:],
        lambda lines: [" ".join(line.split()[:-1]) for line in lines],
        lambda lines: [lines[0] + " v(out)"] + [line + " 0" for line in lines[1:]],
        replace_token(2, 1, "1.2.3"),
        replace_token(2, 1, "1_0"),
        replace_token(2, 1, "0.9V"),
        lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-2])],
        replace_token(2, 2, "nan"),
        replace_token(2, 2, "-inf"),
        replace_token(2, 2, "1e999"),
        replace_token(3, 0, "5.000000000e-10"),
    ],
    ids=[
        "empty",
        "blank",
        "header only",
        "one row",
        "no header",
        "missing column",
        "repeated column",
        "garbled number",
        "underscore",
        "unit suffix",
        "truncated last row",
        "nan",
        "inf",
        "overflow",
        "time going back",
    ],
)
def test_bad_record_fails(tmp_path, change):
    path = tmp_path / "ph_sweep.dat"
    path.write_text("\n".join(change(small_lines())) + "\n")
    with pytest.raises(MeasureError):
        read_record(path)


def test_repeated_time_keeps_the_last_point(tmp_path):
    path = tmp_path / "ph_sweep.dat"
    lines = small_lines()
    path.write_text("\n".join(replace_token(2, 0, lines[1].split()[0])(lines)) + "\n")
    record = read_record(path)
    assert record["time"].size == len(lines) - 2
    assert np.all(np.diff(record["time"]) > 0)
    assert record["v(out)"][0] == float(lines[2].split()[1])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(tmp_path / "ph_sweep.dat")


# PH STEPS

def windows_of(path, **options):
    record = read_record(path)
    return ph_windows(record["time"], record["v(ph)"], record["v(reset)"], record["v(vdd)"], **options)


@pytest.mark.parametrize("settle", [0.25, 0.5, 0.0])
def test_windows_drop_the_settling_share(tmp_path, settle):
    spans = staircase(tmp_path / "ph_sweep.dat")
    windows = windows_of(tmp_path / "ph_sweep.dat", settle=settle)
    assert list(windows) == list(PH_STEPS)
    for value, start, stop in spans:
        assert windows[value] == pytest.approx((start + settle * (stop - start), stop), rel=1e-9)


@pytest.mark.parametrize("settle", [1.0, -0.01])
def test_bad_settle_is_refused(tmp_path, settle):
    staircase(tmp_path / "ph_sweep.dat")
    with pytest.raises(ValueError):
        windows_of(tmp_path / "ph_sweep.dat", settle=settle)


def default_plateaus():
    return [(ph, ring_frequency(ph), HOLD) for ph in PH_STEPS]


@pytest.mark.parametrize(
    "plateaus",
    [
        [plateau for plateau in default_plateaus() if plateau[0] != 8],
        [plateau for plateau in default_plateaus() if plateau[0] != 4],
        default_plateaus() + [(5, ring_frequency(5), HOLD)],
        [(3, 1e7, HOLD)] + default_plateaus(),
        [(7.5, 5e6, HOLD)] + [plateau for plateau in default_plateaus() if plateau[0] != 7],
    ],
    ids=["missing pH 8", "missing pH 4", "repeated pH 5", "unexpected pH 3", "pH 7.5 for 7"],
)
def test_wrong_staircase_fails(tmp_path, plateaus):
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    with pytest.raises(MeasureError, match="pH staircase"):
        windows_of(tmp_path / "ph_sweep.dat")


@pytest.mark.parametrize("offset, passes", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
def test_ph_tolerance(tmp_path, offset, passes):
    plateaus = [(ph + offset if ph == 8 else ph, ring_frequency(ph), HOLD) for ph in PH_STEPS]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    if passes:
        assert list(windows_of(tmp_path / "ph_sweep.dat")) == list(PH_STEPS)
    else:
        with pytest.raises(MeasureError, match="missing pH"):
            windows_of(tmp_path / "ph_sweep.dat")


@pytest.mark.parametrize("share, passes", [(0.009, True), (0.011, False)])
def test_short_hold_after_reset(tmp_path, share, passes):
    staircase(tmp_path / "ph_sweep.dat", after_reset=round(share * HOLD) + 1_000)
    if passes:
        assert list(windows_of(tmp_path / "ph_sweep.dat")) == list(PH_STEPS)
    else:
        with pytest.raises(MeasureError, match="repeated pH"):
            windows_of(tmp_path / "ph_sweep.dat")


@pytest.mark.parametrize("longest", [4, 10])
def test_short_hold_judged_against_the_longest(tmp_path, longest):
    # 85 ns is under 0.01 of the 10 us plateau but over 0.01 of the 8 us ones.
    plateaus = [(ph, ring_frequency(ph), 10_000_000 if ph == longest else HOLD) for ph in PH_STEPS]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus, after_reset=85_100)
    assert list(windows_of(tmp_path / "ph_sweep.dat")) == list(PH_STEPS)


@pytest.mark.parametrize("share, passes", [(0.49, True), (0.51, False)])
def test_reset_threshold(tmp_path, share, passes):
    staircase(tmp_path / "ph_sweep.dat", reset_low=share * 1.8)
    if passes:
        assert list(windows_of(tmp_path / "ph_sweep.dat")) == list(PH_STEPS)
    else:
        with pytest.raises(MeasureError, match="no integer pH"):
            windows_of(tmp_path / "ph_sweep.dat")


def test_reset_never_asserted_fails(tmp_path):
    path = tmp_path / "ph_sweep.dat"
    staircase(path)
    record = read_record(path)
    with pytest.raises(MeasureError, match="never asserted"):
        ph_windows(record["time"], record["v(ph)"], np.zeros(record["time"].size), record["v(vdd)"])


def test_reset_at_zero_during_the_supply_ramp_is_not_asserted(tmp_path):
    # At t = 0 both the supply and a grounded reset are at 0 V, where reset >= vdd/2 holds trivially.
    path = tmp_path / "ph_sweep.dat"
    staircase(path)
    record = read_record(path)
    supply = np.minimum(record["v(vdd)"], record["time"] / 1e-9 * 1.8)
    with pytest.raises(MeasureError, match="never asserted"):
        ph_windows(record["time"], record["v(ph)"], np.zeros(record["time"].size), supply)


# FIGURES

def test_figures_of_the_exponential_staircase(tmp_path):
    staircase(tmp_path / "ph_sweep.dat")
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"), vdd=1.8)
    assert list(figures) == ["step_min_pct", "r2", "idd_ph7_ua", "f_ph7_mhz", "fft_error_pct"] + [
        f"f_ph{ph}_mhz" for ph in PH_STEPS if ph != 7
    ]
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["fft_error_pct"] < 1

    hand = {ph: hand_frequency(ring_frequency(ph)) for ph in PH_STEPS}
    for ph in PH_STEPS:
        assert figures[f"f_ph{ph}_mhz"] == pytest.approx(hand[ph] / 1e6, rel=1e-7)
    assert figures["f_ph7_mhz"] == pytest.approx(5.0, rel=1e-6)
    steps = [hand_step_pct(hand[ph], hand[ph + 1]) for ph in PH_STEPS[:-1]]
    assert figures["step_min_pct"] == pytest.approx(min(steps), rel=1e-7)
    assert figures["step_min_pct"] == pytest.approx(100 * (1 - math.exp(-0.5)), rel=1e-4)
    assert figures["r2"] == pytest.approx(1.0, abs=1e-8)
    assert figures["idd_ph7_ua"] == pytest.approx(2.61, rel=1e-9)


def test_figures_of_a_bent_staircase(tmp_path):
    # ln f steps by -0.6, -0.56, -0.52, -0.48, -0.44 and -0.4, and R-squared is 0.25 / (0.25 + 3 x 0.02^2).
    staircase(tmp_path / "ph_sweep.dat", bend=0.02)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert figures["step_min_pct"] == pytest.approx(100 * (1 - math.exp(-0.4)), rel=1e-4)
    assert figures["r2"] == pytest.approx(0.25 / 0.2512, abs=1e-5)
    assert figures["f_ph4_mhz"] == pytest.approx(5 * math.exp(1.5 + 0.1), rel=1e-4)


def test_stopped_ring_at_ph_10(tmp_path):
    plateaus = [(ph, 0.0 if ph == 10 else ring_frequency(ph), HOLD) for ph in PH_STEPS]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["f_ph10_mhz"] == 0.0
    assert figures["r2"] == 0.0
    hand = [hand_frequency(ring_frequency(ph)) for ph in PH_STEPS[:-1]]
    assert figures["step_min_pct"] == pytest.approx(min(hand_step_pct(a, b) for a, b in zip(hand, hand[1:])), rel=1e-7)


def test_stopped_ring_at_ph_9_and_10(tmp_path):
    plateaus = [(ph, 0.0 if ph >= 9 else ring_frequency(ph), HOLD) for ph in PH_STEPS]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["step_min_pct"] == 0.0
    assert figures["r2"] == 0.0


def test_two_edges_in_the_window_count_as_stopped(tmp_path):
    # Three pulses over the pH 10 plateau leave only two rising edges after the settling share.
    plateaus = [(ph, 3 / (HOLD * PS) * 0.99 if ph == 10 else ring_frequency(ph), HOLD) for ph in PH_STEPS]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert figures["f_ph10_mhz"] == 0.0
    assert figures["r2"] == 0.0


def test_sweep_ended_on_a_stopped_ring(tmp_path):
    plateaus = [(4, ring_frequency(4), HOLD), (5, ring_frequency(5), HOLD), (6, 0.0, HOLD)]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert [figures[f"f_ph{ph}_mhz"] for ph in PH_STEPS[2:]] == [0.0] * 5
    assert figures["f_ph5_mhz"] == pytest.approx(hand_frequency(ring_frequency(5)) / 1e6, rel=1e-7)
    assert figures["step_min_pct"] == 0.0
    assert figures["r2"] == 0.0
    assert figures["idd_ph7_ua"] == pytest.approx(2.61 - 0.2, rel=1e-9)


# FFT CHECK

def fft_windows(tmp_path):
    time, signal, _ = pulse_train(200_000, 40)  # 5 MHz, 8 us
    record = {"time": time, "v(out)": signal}
    return record, {4: (0.5e-6, 3.5e-6), 5: (4e-6, 7.5e-6)}


@pytest.mark.parametrize("wrong", [4, 5])
def test_fft_check_takes_the_worse_window(tmp_path, wrong):
    record, windows = fft_windows(tmp_path)
    frequencies = {4: 5e6, 5: 5e6}
    frequencies[wrong] = 5.5e6
    assert fft_check_pct(record, windows, frequencies) == pytest.approx(100 * 0.5 / 5.5, rel=2e-3)


@pytest.mark.parametrize("crossing_hz, passes", [(5.0495e6, True), (5.0515e6, False)])
def test_fft_check_just_past_the_goal(tmp_path, crossing_hz, passes):
    # against the FFT's 5 MHz these are 0.980 % and 1.0195 % apart, either side of the 1 % goal
    record, windows = fft_windows(tmp_path)
    assert (fft_check_pct(record, windows, {4: crossing_hz, 5: 5e6}) <= 1) == passes


def test_fft_check_leaves_out_stopped_windows(tmp_path):
    record, windows = fft_windows(tmp_path)
    assert fft_check_pct(record, windows, {4: 0.0, 5: 5e6}) < 0.2
    assert fft_check_pct(record, windows, {4: 0.0, 5: 0.0}) == 100.0


def test_fft_check_counts_a_refused_window_as_full_disagreement(tmp_path):
    record, _ = fft_windows(tmp_path)
    assert fft_check_pct(record, {4: (0.5e-6, 0.8e-6)}, {4: 5e6}) == 100.0


def test_fft_check_catches_a_doubled_frequency(tmp_path):
    record, windows = fft_windows(tmp_path)
    assert fft_check_pct(record, windows, {4: 10e6, 5: 10e6}) == pytest.approx(50.0, rel=2e-3)


def test_sweep_stopped_at_ph_4(tmp_path):
    staircase(tmp_path / "ph_sweep.dat", plateaus=[(4, 0.0, HOLD)])
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert all(figures[f"f_ph{ph}_mhz"] == 0.0 for ph in PH_STEPS)
    assert figures["step_min_pct"] == 0.0
    assert figures["r2"] == 0.0


def test_sweep_ended_on_a_slow_ring_counts_its_last_level_as_stopped(tmp_path):
    # the bench ends a sweep early only when a level runs out of time, even with a few edges in it
    plateaus = [(4, ring_frequency(4), HOLD), (5, ring_frequency(5), HOLD), (6, ring_frequency(6), HOLD)]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"))
    assert [figures[f"f_ph{ph}_mhz"] for ph in PH_STEPS[2:]] == [0.0] * 5
    assert figures["f_ph5_mhz"] > 0
    assert figures["r2"] == 0.0


def test_staircase_out_of_order_fails(tmp_path):
    plateaus = [(5, ring_frequency(5), HOLD), (4, ring_frequency(4), HOLD)] + default_plateaus()[2:]
    staircase(tmp_path / "ph_sweep.dat", plateaus=plateaus)
    with pytest.raises(MeasureError, match="out of order"):
        windows_of(tmp_path / "ph_sweep.dat")


@pytest.mark.parametrize("share, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_vdd_against_the_corner(tmp_path, share, passes):
    staircase(tmp_path / "ph_sweep.dat", vdd=1.8 * share)
    record = read_record(tmp_path / "ph_sweep.dat")
    if passes:
        assert ph_sweep_figures(record, vdd=1.8)["f_ph7_mhz"] == pytest.approx(5.0, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="5 %"):
            ph_sweep_figures(record, vdd=1.8)


@pytest.mark.parametrize("runt, hand, tolerance", [(0.49, 5.0, 1e-6), (0.51, 10.0, 1e-2)])
def test_crossing_level_is_half_the_recorded_vdd(tmp_path, runt, hand, tolerance):
    # A runt pulse in every period reaches runt x vdd, and half the corner's 1.8 V would count it too.
    # Counted runts sit 0.6 of a period after each edge, so the doubled figure is only near 10 MHz.
    staircase(tmp_path / "ph_sweep.dat", vdd=1.8 * 1.04, runt=runt)
    figures = ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat"), vdd=1.8)
    assert figures["f_ph7_mhz"] == pytest.approx(hand, rel=tolerance)


# POST SCRIPT

def run_post(folder=None, vdd="1.8", argument=None):
    return bench_post.run(POST, folder, vdd, argument)


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_post_prints_the_figures(tmp_path):
    staircase(tmp_path / "ph_sweep.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == list(ph_sweep_figures(read_record(tmp_path / "ph_sweep.dat")))
    assert figures["step_min_pct"] == pytest.approx(100 * (1 - math.exp(-0.5)), rel=1e-4)
    assert figures["idd_ph7_ua"] == pytest.approx(2.61, rel=1e-7)
    assert figures["f_ph4_mhz"] == pytest.approx(hand_frequency(ring_frequency(4)) / 1e6, rel=1e-7)


def test_post_takes_the_folder_as_argument(tmp_path):
    staircase(tmp_path / "ph_sweep.dat")
    result = run_post(argument=tmp_path, vdd=None)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["f_ph7_mhz"] == pytest.approx(5.0, rel=1e-6)


def test_post_without_folder_fails():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_post_with_garbled_record_fails(tmp_path):
    lines = small_lines()
    lines[2] = lines[2].replace("9.000000000e-01", "1.2.3")
    (tmp_path / "ph_sweep.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "1.2.3" in result.stderr
    assert " = " not in result.stdout


def test_post_with_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("vdd", ["2.0", "1.8V"])
def test_post_with_wrong_vdd_fails(tmp_path, vdd):
    staircase(tmp_path / "ph_sweep.dat")
    result = run_post(tmp_path, vdd=vdd)
    assert result.returncode != 0
    assert result.stderr
    assert " = " not in result.stdout
