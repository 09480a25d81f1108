import pytest

from kabringsizer import ROOT, kit as kits, seed

SEED_KITS = ("sky130", "sg13g2")


# A run names its commit with git status, which must not refresh the index under a test.
@pytest.fixture(autouse=True)
def read_only_git(monkeypatch):
    monkeypatch.setenv("GIT_OPTIONAL_LOCKS", "0")


@pytest.fixture(scope="session")
def seeds():
    """Each kit's seed sized from the committed characterisation and carried entries, without calibration."""
    found = {}
    for kit_name in SEED_KITS:
        kit = kits.load(kit_name)
        report = seed.load_devices(ROOT / "characterisation" / kit_name / "devices.json", kit)
        carried = seed.load_carried(ROOT / "design" / kit_name / "carried.toml")
        found[kit_name] = seed.size(kit, report, carried)
    return found
