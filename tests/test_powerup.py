from pathlib import Path

import numpy as np
import pytest

import bench_post
from kabringsizer.measure import POWERUP_COLUMNS, MeasureError, powerup_figures, read_record

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "powerup_post.py"
PS = 1e-12

# Waveforms on a 1 ps grid with their corners among the samples, so crossings interpolate exactly.
RAMP = 100_000  # ps, supply from 0 V
RELEASE = 150_000  # ps, reset falls
END = 1_150_000  # ps
EDGE = 1_000  # ps


def record(path, period=10_000, vdd=1.8, release=RELEASE, reset_high=True, first=None, runs_until=END):
    """Supply ramp, reset following the supply until release, then a square wave of the given period in ps.

    first: (period, until) of a different square wave before 'until', to test the settling share.
    """
    corners = {0, RAMP, release, release + EDGE, END}
    supply_t, supply_v = [0, RAMP, END], [0.0, vdd, vdd]
    if reset_high:
        reset_t, reset_v = [0, RAMP, release, release + EDGE, END], [0.0, vdd, vdd, 0.0, 0.0]
    else:
        reset_t, reset_v = [0, END], [0.0, 0.0]
    out_t, out_v = [0], [0.0]
    start = release + 5_000
    pieces = [first] if first else []
    pieces.append((period, runs_until))
    for piece_period, until in pieces:
        if not piece_period:
            start = until
            continue
        while start + piece_period <= until:
            half = piece_period // 2
            out_t += [start, start + EDGE, start + half, start + half + EDGE]
            out_v += [0.0, vdd, vdd, 0.0]
            start += piece_period
    out_t.append(END)
    out_v.append(0.0)
    corners |= set(out_t) | set(reset_t)
    grid = np.unique(np.concatenate([np.array(sorted(corners)), np.random.default_rng(3).integers(0, END, 4_000)]))
    time = grid * PS
    columns = [
        time,
        np.interp(time, np.array(out_t) * PS, out_v),
        np.interp(time, np.array(reset_t) * PS, reset_v),
        np.interp(time, np.array(supply_t) * PS, supply_v),
    ]
    lines = [" ".join(POWERUP_COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path, **options):
    return powerup_figures(read_record(path, POWERUP_COLUMNS), **options)


def test_frequency_matches_hand_value(tmp_path):
    # A 10 ns period is 100 MHz by hand; twice or half would be 200 or 50 MHz.
    found = figures(record(tmp_path / "r.dat", period=10_000), vdd=1.8)["f_ph7_mhz"]
    assert found == pytest.approx(100.0, rel=1e-9)


def test_dead_block_gives_zero(tmp_path):
    assert figures(record(tmp_path / "r.dat", period=0))["f_ph7_mhz"] == 0.0


def test_edges_before_the_window_do_not_count(tmp_path):
    # The window starts a quarter of the way from the release to the end, at 400 ns.
    path = record(tmp_path / "r.dat", period=10_000, first=(25_000, 400_000))
    assert figures(path)["f_ph7_mhz"] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("edges, hand", [(2, 0.0), (3, 100.0)])
def test_three_rising_edges_are_the_least(tmp_path, edges, hand):
    # The window opens at 400 ns; the train starts at 401 ns and stops after the given number of rising edges.
    path = record(tmp_path / "r.dat", period=10_000, first=(0, 401_000), runs_until=401_000 + edges * 10_000)
    assert figures(path)["f_ph7_mhz"] == pytest.approx(hand, rel=1e-9)


def test_reset_never_asserted_fails(tmp_path):
    with pytest.raises(MeasureError, match="never asserted"):
        figures(record(tmp_path / "r.dat", reset_high=False))


def test_reset_held_to_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="still asserted"):
        figures(record(tmp_path / "r.dat", release=END - 1))


# The recorded supply is 1.8 V; it may differ from the run's supply by 5 % of the latter.
@pytest.mark.parametrize("vdd, passes", [(1.8 / 1.049, True), (1.8 / 1.051, False), (1.8 / 0.951, True), (1.8 / 0.949, False)])
def test_supply_against_the_run(tmp_path, vdd, passes):
    path = record(tmp_path / "r.dat")
    if passes:
        assert figures(path, vdd=vdd)["f_ph7_mhz"] > 0
    else:
        with pytest.raises(MeasureError, match="5 %"):
            figures(path, vdd=vdd)


def run_post(folder, vdd="1.8"):
    return bench_post.run(POST, folder, vdd)


def test_post_prints_the_figure(tmp_path):
    record(tmp_path / "powerup.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "f_ph7_mhz = 100"


def test_post_with_garbled_record_fails(tmp_path):
    path = record(tmp_path / "powerup.dat")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_with_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
