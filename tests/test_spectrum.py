import numpy as np
import pytest

from kabringsizer.measure import MeasureError, disagreement_pct, fft_frequency, frequency

PS = 1e-12
PERIOD = 238_095  # ps
HAND_HZ = 4.2e6  # 1 / 238.095 ns, to 1 ppm
TOLERANCE = 0.002
RISE = 2_000  # ps
PHASES = (0.0, 0.13, 0.29, 0.5, 0.71, 0.87)


def square_corners(period, duty, stop, phase, high=1.8, rise=RISE):
    """Corners of a 0 V to high square wave covering 0 to stop ps, first rising edge phase periods before 0."""
    first = -round((1 + phase) * period)
    times, values = [], []
    for rising in range(first, stop + period, period):
        falling = rising + round(duty * period)
        times += [rising, rising + rise, falling, falling + rise]
        values += [0.0, high, high, 0.0]
    return np.array(times, dtype=np.int64), np.array(values)


def random_grid(corners, stop, extra=3_000, seed=1):
    rng = np.random.default_rng(seed)
    inside = corners[(corners > 0) & (corners < stop)]
    return np.unique(np.concatenate([inside, rng.integers(0, stop + 1, extra), [0, stop]]))


def ngspice_grid(corners, stop, largest=50_000, seed=1):
    """Steps of 10 ps at each corner that grow by about 1.6 times up to a cap, as ngspice takes across an edge."""
    rng = np.random.default_rng(seed)
    points = [np.arange(0, stop, largest), [stop]]
    for corner in corners:
        steps = np.cumsum(10 * 1.6 ** np.arange(25) * rng.uniform(0.8, 1.2, 25))
        steps = np.round(steps[steps < largest]).astype(np.int64)
        points += [[corner], corner - steps, corner + steps]
    grid = np.unique(np.concatenate(points))
    return grid[(grid >= 0) & (grid <= stop)]


def square_wave(period=PERIOD, duty=0.5, cycles=6.0, phase=0.0, high=1.8, rise=RISE, grid=random_grid, seed=1):
    """Square wave sampled over a window of the given number of cycles, which is the whole record."""
    stop = round(cycles * period)
    corner_times, corner_values = square_corners(period, duty, stop, phase, high, rise)
    points = grid(corner_times, stop, seed=seed)
    time = points * PS
    return time, np.interp(time, corner_times * PS, corner_values), 0.0, stop * PS


def error(hertz, expected):
    return abs(hertz / expected - 1)


# HAND VALUE

def test_hand_value():
    time, signal, start, stop = square_wave(cycles=6.3, phase=0.2)
    assert error(fft_frequency(time, signal, start, stop), HAND_HZ) < TOLERANCE


@pytest.mark.parametrize("scale", [2, 0.5])
def test_factor_of_two_misses_hand_value(scale):
    # The same 1.5 us window, so the half-frequency wave holds three cycles.
    time, signal, start, stop = square_wave(period=round(PERIOD / scale), cycles=6.3 * scale, phase=0.2)
    hertz = fft_frequency(time, signal, start, stop)
    assert error(hertz, HAND_HZ) > TOLERANCE
    assert error(hertz, scale * HAND_HZ) < 0.02


def test_against_zero_crossings_and_hand_period():
    time, signal, start, stop = square_wave(cycles=6.6, phase=0.4)
    crossings = frequency(time, signal, 0.9)
    hertz = fft_frequency(time, signal, start, stop)
    assert error(crossings, 1 / (PERIOD * PS)) < 1e-9
    assert error(crossings, HAND_HZ) < TOLERANCE
    assert error(hertz, HAND_HZ) < TOLERANCE
    assert disagreement_pct(crossings, hertz) < 100 * TOLERANCE


# DUTY AND LENGTH

@pytest.mark.parametrize("duty", [0.25, 0.75])
def test_duty(duty):
    for phase in PHASES:
        time, signal, start, stop = square_wave(duty=duty, cycles=6.0, phase=phase)
        assert error(fft_frequency(time, signal, start, stop), HAND_HZ) < TOLERANCE, phase


@pytest.mark.parametrize("cycles", [5.0, 5.3, 6.0, 6.7])
@pytest.mark.parametrize("duty", [0.2, 0.5, 0.8])
def test_few_cycles(cycles, duty):
    for phase in PHASES:
        time, signal, start, stop = square_wave(duty=duty, cycles=cycles, phase=phase)
        assert error(fft_frequency(time, signal, start, stop), HAND_HZ) < TOLERANCE, phase


def test_window_just_too_short():
    for phase in PHASES:
        time, signal, start, stop = square_wave(cycles=1.9, phase=phase)
        with pytest.raises(MeasureError, match="cycles"):
            fft_frequency(time, signal, start, stop)


def test_window_just_long_enough():
    # Two cycles is where the lobes overlap, so the estimate there is held to 1 %, not 0.2 %.
    for phase in PHASES:
        time, signal, start, stop = square_wave(cycles=2.1, phase=phase)
        assert error(fft_frequency(time, signal, start, stop), HAND_HZ) < 0.01, phase


def test_window_inside_longer_record():
    time, signal, _, stop = square_wave(cycles=20, phase=0.3)
    start = 7.37 * PERIOD * PS
    assert error(fft_frequency(time, signal, start, start + 6.2 * PERIOD * PS), HAND_HZ) < TOLERANCE


@pytest.mark.parametrize("rise", [RISE, 10])
def test_ngspice_sampling(rise):
    for phase in PHASES:
        time, signal, start, stop = square_wave(cycles=6.0, phase=phase, rise=rise, grid=ngspice_grid)
        assert np.ptp(np.diff(time)) > 1_000 * np.min(np.diff(time))
        assert error(fft_frequency(time, signal, start, stop), HAND_HZ) < TOLERANCE, phase


@pytest.mark.parametrize("order", [(1.0, 0.6), (0.6, 1.0)])
def test_strongest_peak_wins(order):
    low, high = 3e6, 7e6
    time = np.linspace(0, 3e-6, 20_001)
    signal = order[0] * np.sin(2 * np.pi * low * time) + order[1] * np.sin(2 * np.pi * high * time + 1)
    expected = low if order[0] > order[1] else high
    assert error(fft_frequency(time, signal, 0.0, 3e-6), expected) < TOLERANCE


# FLAT

@pytest.mark.parametrize("level", [0.0, 1.8])
def test_flat_gives_zero(level):
    time = np.linspace(0, 2e-6, 500)
    assert fft_frequency(time, np.full(time.size, level), 0.2e-6, 1.9e-6) == 0.0


def test_swing_just_below_flat_gives_zero():
    time, signal, start, stop = square_wave(high=0.9e-3)
    assert fft_frequency(time, signal + 1.8, start, stop) == 0.0


def test_swing_just_above_flat_is_measured():
    time, signal, start, stop = square_wave(high=1.1e-3)
    assert error(fft_frequency(time, signal + 1.8, start, stop), HAND_HZ) < TOLERANCE


def test_slow_drift_fails():
    time = np.linspace(0, 2e-6, 500)
    with pytest.raises(MeasureError, match="cycles"):
        fft_frequency(time, 0.01 * time / 2e-6, 0.0, 2e-6)


# GARBLED INPUT

def garbled(kind):
    time, signal, start, stop = square_wave()
    if kind == "nan":
        signal[100] = np.nan
    elif kind == "inf":
        time[-1] = np.inf
    elif kind == "unequal":
        signal = signal[:-1]
    elif kind == "decreasing":
        time = time[::-1].copy()
    elif kind == "repeated time":
        time[200] = time[199]
    elif kind == "before":
        start = -1e-9
    elif kind == "after":
        stop = time[-1] + 1e-9
    elif kind == "reversed":
        start, stop = stop, start
    elif kind == "empty":
        start = stop
    elif kind == "nan window":
        stop = np.nan
    return time, signal, start, stop


@pytest.mark.parametrize(
    "kind", ["nan", "inf", "unequal", "decreasing", "repeated time", "before", "after", "reversed", "empty", "nan window"]
)
def test_garbled_input_fails(kind):
    with pytest.raises(MeasureError):
        fft_frequency(*garbled(kind))


# DISAGREEMENT

@pytest.mark.parametrize(
    "crossings, spectrum, expected",
    [
        (4e6, 4.04e6, 1.0),
        (4e6, 3.96e6, 1.0),
        (4.2e6, 8.4e6, 100.0),
        (4.2e6, 2.1e6, 50.0),
        (4e6, 4e6, 0.0),
        (0.0, 0.0, 0.0),
        (0.0, 4e6, 100.0),
        (4e6, 0.0, 100.0),
    ],
)
def test_disagreement(crossings, spectrum, expected):
    assert disagreement_pct(crossings, spectrum) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize(
    "crossings, spectrum",
    [(-1.0, 4e6), (4e6, -1.0), (np.nan, 4e6), (4e6, np.nan), (np.inf, 4e6), (4e6, np.inf), (-0.1, 0.0)],
)
def test_disagreement_refuses(crossings, spectrum):
    with pytest.raises(MeasureError):
        disagreement_pct(crossings, spectrum)
