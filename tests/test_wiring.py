import pytest

from kabringsizer import ROOT, wiring

CASE = ROOT / "tests" / "cases" / "wiring" / "extracted.spice"
PAIRS = [["fg", "vbp"], ["fg", "vdd"], ["vloc", "vdd"], ["ring_before_last", "c1"], ["ring_last", "c1"],
         ["ring_last", "c2"]]
NETS = {"fg", "vbp", "vdd", "vss", "vloc", "c1", "c2", "r1", "r2", "r3", "r4", "r5", "f1", "f5"}


def found():
    couplings = wiring.read_extraction(CASE.read_text(), str(CASE))
    return wiring.report(couplings, 5, PAIRS, NETS)


def test_the_report_splits_named_pairs_from_each_net_to_ground():
    report = found()
    assert report["pairs"]["fg vbp"] == pytest.approx(2.44)
    assert report["ground"]["fg"] == pytest.approx(100)
    assert report["ground"]["vbp"] == pytest.approx(4)
    assert report["ground"]["ring_last"] == pytest.approx(34)
    assert report["ground"]["ring_before_last"] == pytest.approx(30)
    assert report["ground"]["ring_other"] == pytest.approx(8)
    assert report["ground"]["foot"] == pytest.approx(2)
    assert report["pairs"]["c1 ring_before_last"] == pytest.approx(2)
    assert report["unnamed_nets"] == 1


def test_a_three_stage_ring_takes_the_comparator_inputs_by_place():
    report = found()
    nets = {"fg", "vbp", "vdd", "vss", "vloc", "c1", "c2", "r1", "r2", "r3", "f1", "f2", "f3"}
    lines = wiring.placements(report, 3, nets)
    assert "Cwire_r3 r3 vss 34f" in lines
    assert "Cwire_r2 r2 vss 30f" in lines
    assert "Cwire_r1 r1 vss 8f" in lines
    assert "Cwire_r2_c1 r2 c1 2f" in lines or "Cwire_c1_r2 c1 r2 2f" in lines
    assert "Cwire_fg_vbp fg vbp 2.44f" in lines
    assert sorted(line for line in lines if line.startswith(("Cwire_f1 ", "Cwire_f2 ", "Cwire_f3 "))) == [
        "Cwire_f1 f1 vss 2f", "Cwire_f2 f2 vss 2f", "Cwire_f3 f3 vss 2f"]
    assert not any(" r4 " in line or " r5 " in line for line in lines)


def test_a_missing_named_pair_fails():
    couplings = wiring.read_extraction(CASE.read_text(), str(CASE))
    with pytest.raises(wiring.WiringError, match="fg and sense"):
        wiring.report(couplings, 5, PAIRS + [["fg", "sense"]], NETS)


@pytest.mark.parametrize("line, message", [
    ("Cw1 fg vss", "unparsed"),
    ("Cw1 fg vss 1e-15 extra", "unparsed"),
    ("Cw1 fg vss -1e-15", "negative"),
])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_extraction(f"* title\n{line}\n", "case")


def test_an_extraction_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.read_extraction("* title\nX0 a b c d nfet w=1 l=1\n", "case")


def test_a_broken_report_file_fails(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text("stages = 5\n[ground]\nfg = 1\n")
    with pytest.raises(wiring.WiringError, match="pairs"):
        wiring.load(path)


def test_the_committed_report_loads_and_names_every_pair_of_the_kit():
    from kabringsizer import kit
    report = wiring.load(ROOT / "design" / "sky130" / "wiring.toml")
    pairs = kit.load("sky130")["refine"]["wiring_pairs"]
    assert {" ".join(sorted(pair)) for pair in pairs} == set(report["pairs"])
