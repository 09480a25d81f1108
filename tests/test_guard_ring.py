import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring" / "make_layouts.py"
BUILT = ROOT / "build" / "sky130" / "ph_ring.gds"
PATCH = ROOT / "tests" / "faults" / "guard_ring_gap.patch"
PASSED = "guard ring: closed, on vss"


def klayout_python():
    path = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    assert Path(path).is_file(), f"no Python with the klayout module at {path} (set PYTHON_EXE)"
    return path


def check(gds, *options):
    command = [klayout_python(), str(SCRIPT), str(gds), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def failure_lines(result):
    assert result.returncode != 0, result.stdout
    assert PASSED not in result.stdout
    return result.stderr.splitlines()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([klayout_python(), str(GENERATOR), str(folder)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


# SYNTHETIC LAYOUTS

def test_clean_ring_passes(layouts):
    result = check(layouts / "clean.gds")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == PASSED
    assert "ring: (19.000, 29.000) to (30.000, 34.000) um" in lines
    assert "tap width: 0.410 um" in lines
    assert "holes: 1" in lines
    assert "enclosed: 7 of 7 device shapes" in lines
    assert "net: vss" in lines
    assert result.stderr == ""


# Each faulty layout has exactly one fault, so its own line is the only one on stderr.
FAULTS = [
    ("gap", "guard ring: open, gap in the tap of the ring around ph_ring_osc "
            "at (29.590, 31.000) to (30.000, 32.000) um"),
    ("no_ring", "guard ring: missing, no closed ring of substrate taps surrounds ph_ring_osc"),
    ("floating", "guard ring: not on vss, the ring is on net $1 of ph_ring_osc, not joined to ph_ring"),
    ("outside", "guard ring: device outside, 2 device shape(s) of ph_ring_osc outside the ring, "
                "at (32.000, 30.700) to (34.000, 32.300) um"),
    ("wide", "guard ring: not its own, 2 device shape(s) of other cells inside the ring, "
             "at (32.000, 30.700) to (34.000, 32.300) um"),
]


@pytest.mark.parametrize("case, says", FAULTS, ids=[case for case, _ in FAULTS])
def test_faulty_ring_fails(layouts, case, says):
    result = check(layouts / f"{case}.gds")
    assert result.returncode == 1
    assert failure_lines(result) == [says]


def test_gap_still_reports_the_ring_and_its_net(layouts):
    lines = check(layouts / "gap.gds").stdout.splitlines()
    assert "holes: 0" in lines
    assert "net: vss" in lines


def test_ring_on_another_net_fails(layouts):
    result = check(layouts / "clean.gds", "--net", "vdd")
    assert result.returncode == 1
    assert failure_lines(result) == ["guard ring: not on vdd, the ring is on vss"]


def test_options_name_the_cells(layouts):
    result = check(layouts / "clean.gds", "--top", "ph_ring", "--ring", "ph_ring_osc", "--net", "vss")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == PASSED


# CHECKS THAT CANNOT RUN

def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert failure_lines(result)[0].startswith("guard ring: cannot run, cannot read")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no stream file\n")
    result = check(garbled)
    assert result.returncode == 2
    assert failure_lines(result)[0].startswith("guard ring: cannot run, cannot read")


def test_truncated_gds_fails(layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((layouts / "clean.gds").read_bytes()[:200])
    result = check(truncated)
    assert result.returncode == 2
    assert failure_lines(result)[0].startswith("guard ring: cannot run, cannot read")


@pytest.mark.parametrize("option, says", [
    ("--top", "guard ring: cannot run, no cell nocell in"),
    ("--ring", "guard ring: cannot run, no cell nocell in"),
])
def test_missing_cell_fails(layouts, option, says):
    result = check(layouts / "clean.gds", option, "nocell")
    assert result.returncode == 2
    assert failure_lines(result)[0].startswith(says)


def test_missing_label_fails(layouts):
    result = check(layouts / "clean.gds", "--net", "nonet")
    assert result.returncode == 2
    assert failure_lines(result) == ["guard ring: cannot run, no nonet label in ph_ring"]


def test_ring_cell_without_devices_fails(layouts):
    result = check(layouts / "no_devices.gds")
    assert result.returncode == 2
    assert failure_lines(result) == ["guard ring: cannot run, no devices found in ph_ring_osc"]


def test_missing_klayout_module_fails(layouts):
    # Python's -S leaves site-packages off the path, so klayout cannot be imported whatever is installed.
    result = subprocess.run([sys.executable, "-S", str(SCRIPT), str(layouts / "clean.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert failure_lines(result)[0].startswith("guard ring: cannot run, the klayout module is missing")


# BUILT LAYOUT

def test_built_layout_passes():
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing: build it with make sky130 first"
    result = check(BUILT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == PASSED
    assert "holes: 1" in lines


def test_gap_fault_applies_to_the_layout_script():
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(PATCH)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
