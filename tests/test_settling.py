import math
import re
from pathlib import Path

import numpy as np
import pytest

import bench_post
from kabringsizer.measure import MeasureError, read_record
from kabringsizer.seed_inputs import RESET_TIME
from kabringsizer.settling import (
    CYCLES,
    PHASES,
    RESET_COLUMNS,
    SETTLE_CYCLES,
    SETTLED,
    TRAPPED_STARTS,
    error_pct,
    largest_error_pct,
    record_names,
    reset_figures,
    settled_frequency,
    spread_pct,
    start_frequency,
)

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "reset_post.py"
DECK = ROOT / "benches" / "reset.sp"
PS = 1e-12

# Waveforms on a 1 ps grid with their corners among the samples, so crossings interpolate exactly.
RAMP = 10_000  # ps, supply from 0 V
RELEASE = 50_000  # ps, reset falls
EDGE = 200  # ps
LEAD = 2_000  # ps from the release to the first rising edge of out


def record(path, period=10_000, first=None, edges=SETTLE_CYCLES + CYCLES + 1, vdd=1.8, reset_high=True):
    """Supply ramp, reset following the supply until RELEASE, then the given number of rising edges of out.

    first: period of the first SETTLE_CYCLES cycles, which the measurement must skip.
    """
    periods = [first or period] * SETTLE_CYCLES + [period] * max(edges - SETTLE_CYCLES, 0)
    rising = RELEASE + LEAD + np.concatenate(([0], np.cumsum(periods[: edges - 1]))).astype(np.int64)
    rising = rising[:edges]
    end = int(rising[-1] + period) if edges else RELEASE + LEAD + period

    out_t, out_v = [0], [0.0]
    for start, this in zip(rising, periods):
        half = this // 2
        out_t += [start, start + EDGE, start + half, start + half + EDGE]
        out_v += [0.0, vdd, vdd, 0.0]
    out_t.append(end)
    out_v.append(0.0)
    supply_t, supply_v = [0, RAMP, end], [0.0, vdd, vdd]
    if reset_high:
        reset_t, reset_v = [0, RAMP, RELEASE, RELEASE + EDGE, end], [0.0, vdd, vdd, 0.0, 0.0]
    else:
        reset_t, reset_v = [0, end], [0.0, 0.0]

    corners = set(out_t) | set(supply_t) | set(reset_t)
    extra = np.random.default_rng(5).integers(0, end, 2_000)
    time = np.unique(np.concatenate([np.array(sorted(corners)), extra])) * PS
    columns = [
        time,
        np.interp(time, np.array(out_t) * PS, out_v),
        np.interp(time, np.array(reset_t) * PS, reset_v),
        np.interp(time, np.array(supply_t) * PS, supply_v),
    ]
    lines = [" ".join(RESET_COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_folder(folder, trapped=(10_000, 10_000, 10_000), settled=(10_000,) * PHASES, **options):
    """Every record of one run of the deck, each trapped start and settled phase by its period in ps (0: stopped)."""
    names = record_names()
    for start, period in zip(TRAPPED_STARTS, trapped):
        record(folder / names[start], **_options(period, options))
    for number, period in enumerate(settled, 1):
        record(folder / names[f"{SETTLED}_{number}"], **_options(period, options))
    return folder


def _options(period, options):
    return {**options, "edges": 0} if period == 0 else {**options, "period": period}


def figures_of(folder, vdd=None):
    records = {name: read_record(folder / path, RESET_COLUMNS) for name, path in record_names().items()}
    return reset_figures(records, vdd=vdd)


# FREQUENCY AFTER THE RELEASE

def test_start_frequency_matches_hand_value(tmp_path):
    # A 10 ns period is 100 MHz; counting one period too many or too few would give 116.7 or 83.3 MHz.
    found = start_frequency(read_record(record(tmp_path / "r.dat"), RESET_COLUMNS), vdd=1.8)
    assert found == pytest.approx(100e6, rel=1e-9)


def test_settling_cycles_do_not_count(tmp_path):
    path = record(tmp_path / "r.dat", period=10_000, first=25_000)
    assert start_frequency(read_record(path, RESET_COLUMNS)) == pytest.approx(100e6, rel=1e-9)


@pytest.mark.parametrize("edges, stopped", [(SETTLE_CYCLES + CYCLES, True), (SETTLE_CYCLES + CYCLES + 1, False)])
def test_too_few_edges_count_as_stopped(tmp_path, edges, stopped):
    found = start_frequency(read_record(record(tmp_path / "r.dat", edges=edges), RESET_COLUMNS))
    assert (found == 0.0) is stopped


def test_reset_never_asserted_fails(tmp_path):
    with pytest.raises(MeasureError, match="never asserted"):
        start_frequency(read_record(record(tmp_path / "r.dat", reset_high=False), RESET_COLUMNS))


@pytest.mark.parametrize("vdd, passes", [(1.8 / 1.049, True), (1.8 / 1.051, False), (1.8 / 0.951, True), (1.8 / 0.949, False)])
def test_supply_against_the_run(tmp_path, vdd, passes):
    trace = read_record(record(tmp_path / "r.dat"), RESET_COLUMNS)
    if passes:
        assert start_frequency(trace, vdd=vdd) > 0
    else:
        with pytest.raises(MeasureError, match="5 %"):
            start_frequency(trace, vdd=vdd)


# ERROR FIGURE

def test_error_matches_hand_value(tmp_path):
    # Settled phases at 125 and 100 MHz average 112.5 MHz; the starts at 125 MHz are 100/9 % above it.
    folder = bench_folder(tmp_path, trapped=(8_000, 8_000, 10_000), settled=(8_000, 10_000) * (PHASES // 2))
    found = figures_of(folder, vdd=1.8)
    assert found["f_settled_mhz"] == pytest.approx(112.5, rel=1e-9)
    assert found["f_error_pct"] == pytest.approx(100 / 9, rel=1e-9)
    assert found["f_zero_mhz"] == pytest.approx(125, rel=1e-9)
    assert found["f_minus_mhz"] == pytest.approx(100, rel=1e-9)
    assert found["f_settled_spread_pct"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize(
    "frequencies, largest",
    [((102, 97), 3), ((97, 102), 3), ((103, 98), 3), ((98, 103), 3), ((100, 100.5, 96), 4), ((96, 100.5, 100), 4)],
)
def test_largest_error_whatever_its_sign(frequencies, largest):
    assert largest_error_pct(frequencies, 100) == pytest.approx(largest, rel=1e-12)


@pytest.mark.parametrize("position", range(3))
def test_largest_error_from_any_start(tmp_path, position):
    # One start at 9.5 ns (5.26 % fast), the others at 10.2 ns (1.96 % slow).
    trapped = [10_200] * 3
    trapped[position] = 9_500
    found = figures_of(bench_folder(tmp_path, trapped=trapped))
    assert found["f_error_pct"] == pytest.approx(100 * (10_000 / 9_500 - 1), rel=1e-9)


@pytest.mark.parametrize("period, past", [(9_900, True), (10_100, False)])
def test_just_past_the_limit(tmp_path, period, past):
    # 9.9 ns against 10 ns is 1.0101 % off, 10.1 ns is 0.9901 % off.
    found = figures_of(bench_folder(tmp_path, trapped=(10_000, period, 10_000)))["f_error_pct"]
    assert (found > 1) is past
    assert found == pytest.approx(abs(100 * (10_000 / period - 1)), rel=1e-9)


# ZERO RULES

def test_stopped_start_gives_full_error(tmp_path):
    found = figures_of(bench_folder(tmp_path, trapped=(10_000, 0, 10_000)))
    assert found["f_plus_mhz"] == 0.0
    assert found["f_error_pct"] == 100.0


def test_settled_start_at_zero_gives_full_error(tmp_path):
    found = figures_of(bench_folder(tmp_path, settled=(0,) * PHASES))
    assert found["f_settled_mhz"] == 0.0
    assert found["f_error_pct"] == 100.0
    assert found["f_settled_spread_pct"] == 0.0


def test_one_stopped_settled_phase_gives_full_error(tmp_path):
    settled = [10_000] * PHASES
    settled[3] = 0
    found = figures_of(bench_folder(tmp_path, settled=settled))
    assert found["f_error_pct"] == 100.0
    assert found["f_settled_spread_pct"] == 100.0


def test_every_run_stopped_gives_full_error(tmp_path):
    found = figures_of(bench_folder(tmp_path, trapped=(0, 0, 0), settled=(0,) * PHASES))
    assert found["f_error_pct"] == 100.0
    assert all(math.isfinite(value) for value in found.values())


@pytest.mark.parametrize(
    "frequency, settled, expected",
    [(0.0, 0.0, 100.0), (1e5, 0.0, 100.0), (0.0, 1e5, 100.0), (1e5, 1e5, 0.0)],
)
def test_error_zero_rules(frequency, settled, expected):
    assert error_pct(frequency, settled) == expected


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0])
def test_error_refuses_bad_frequencies(bad):
    with pytest.raises(MeasureError):
        error_pct(bad, 1e5)
    with pytest.raises(MeasureError):
        error_pct(1e5, bad)
    with pytest.raises(MeasureError):
        settled_frequency([1e5, bad])
    with pytest.raises(MeasureError):
        spread_pct([1e5, bad])
    with pytest.raises(MeasureError):
        largest_error_pct([1e5, bad], 1e5)


def test_empty_lists_fail():
    for check in (lambda: largest_error_pct([], 1e5), lambda: settled_frequency([]), lambda: spread_pct([])):
        with pytest.raises(MeasureError):
            check()


def test_wrong_number_of_settled_records_fails(tmp_path):
    trace = read_record(record(tmp_path / "r.dat"), RESET_COLUMNS)
    records = {start: trace for start in TRAPPED_STARTS}
    records.update({f"{SETTLED}_{number}": trace for number in range(1, PHASES)})
    with pytest.raises(MeasureError, match=f"no record for {SETTLED}_{PHASES}"):
        reset_figures(records)


# DECK

def test_deck_counts_what_the_module_measures():
    text = DECK.read_text()
    assert re.search(rf"^let settle = {SETTLE_CYCLES}$", text, re.MULTILINE)
    assert re.search(rf"^let cycles = {CYCLES}$", text, re.MULTILINE)
    assert re.search(rf"^let phases = {PHASES}$", text, re.MULTILINE)


def test_every_bench_resets_for_the_stated_time():
    # Every deck that steps reset or states t_rst holds it for the reset bench's t_rst. powerup counts
    # it from the end of its 100 us ramp, the ripple deck's runs through the reset from the end of a
    # 10 us ramp, and the others from t = 0 after a 1 us ramp.
    pattern = re.compile(r"^\.param\s+t_rst\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    stated = pattern.findall(DECK.read_text())
    assert stated == ["50u"]
    # the seed's calibration releases its reset at the same time
    assert RESET_TIME == pytest.approx(50e-6)
    for deck in sorted(DECK.parent.glob("*.sp")):
        text = deck.read_text()
        if re.search(r"^vreset\s.*\bpwl\(", text, re.MULTILINE) or pattern.search(text):
            assert pattern.findall(text) == stated, deck.name


# POST SCRIPT

def run_post(folder, vdd="1.8"):
    return bench_post.run(POST, folder, vdd)


def test_post_prints_the_figures(tmp_path):
    bench_folder(tmp_path, trapped=(10_000, 9_900, 10_000))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(printed) == [
        "f_error_pct",
        "f_zero_mhz",
        "f_plus_mhz",
        "f_minus_mhz",
        "f_settled_mhz",
        "f_settled_spread_pct",
    ]
    assert float(printed["f_error_pct"]) == pytest.approx(100 / 99, rel=1e-8)
    assert float(printed["f_settled_mhz"]) == pytest.approx(100, rel=1e-8)


@pytest.mark.parametrize("name", ["reset_zero.dat", "reset_minus.dat", "reset_settled_1.dat", "reset_settled_8.dat"])
def test_post_with_missing_record_fails(tmp_path, name):
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name", ["reset_zero.dat", "reset_plus.dat", "reset_settled_5.dat"])
def test_post_with_garbled_record_fails(tmp_path, name):
    bench_folder(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
    assert " = " not in result.stdout


def test_post_without_folder_fails():
    result = bench_post.run(POST)
    assert result.returncode != 0
    assert " = " not in result.stdout
