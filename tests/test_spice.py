import pytest

from kabringsizer import characterise as step, kit as kits, spice


# PARSER
def test_name_value_lines_are_read():
    assert spice.parse("a.b.0 = 1.5\nc = -2E-09\n", "x") == {"a.b.0": 1.5, "c": -2e-09}


@pytest.mark.parametrize("text, message", [
    ("a = 1\nDoing analysis at TEMP = 27\n", "unparsed line"),
    ("a = 1\nb =\n", "unparsed line"),
    ("a = one\n", "not a number"),
    ("a = nan\n", "a is nan"),
    ("a = 1\na = 2\n", "given twice"),
], ids=["chatter", "no_value", "word", "nan", "twice"])
def test_garbled_results_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, "x")


# RUNS
def small_deck(kit, body):
    return f"* test deck\n.lib {kit['models']['library'][0]} mos_tt\n{body}\n.end\n"


@pytest.mark.parametrize("body, message", [
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet value = i(nosuch)\necho \"a = 1\" >> results.txt\n.endc",
     "ngspice: Error: no such function"),
    ("X1 d g 0 0 nosuchmodel w=1u l=1u\nvd d 0 0.6\nvg g 0 0.6\n.control\nop\necho \"a = 1\" >> results.txt\n.endc",
     "ngspice: Error: unknown subckt"),
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc", "no results.txt"),
], ids=["error_with_exit_0", "unknown_model", "no_results"])
def test_failed_run_fails(tmp_path, body, message):
    kit = kits.load("sg13g2")
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(small_deck(kit, body), tmp_path / "run", kit)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run", kits.load("sg13g2"))


def test_pool_needs_a_worker():
    with pytest.raises(spice.SpiceError, match="at least one worker"):
        spice.run_all([], 0)


def test_run_folder_holds_one_thread_and_the_kit_spiceinit(tmp_path):
    folder = spice.prepare(tmp_path / "run", kits.load("sg13g2"))
    text = (folder / ".spiceinit").read_text()
    assert "psp103.osdi" in text
    assert text.rstrip().endswith("set num_threads=1")


def test_batch_run_equals_one_process_a_point(tmp_path):
    # alterparam and reset must give each point exactly what a fresh process gives it
    kit = kits.load("sg13g2")
    (corner,), devices = step.select(kit, ["tt"], ["sg13_lv_nmos", "sg13_lv_pmos"])
    chosen = [point for point in step.points(devices) if point["length_um"] in (0.13, 2.0)]
    batch = spice.run(step.deck(kit, corner, devices, chosen), tmp_path / "batch", kit)
    single = {}
    for point in chosen:
        single.update(spice.run(step.deck(kit, corner, devices, [point]), tmp_path / f"p{point['index']}", kit))
    assert len(batch) == len(chosen) * 2 * (2 * 361 + 1)
    assert batch == single
    short, long = (point["index"] for point in chosen[:2])
    assert batch[f"p{short}.lin.id.300"] > 2 * batch[f"p{long}.lin.id.300"]


def test_benchmark_finds_a_value_missing_from_one_way(tmp_path, monkeypatch):
    # Every value but one dropped from the first single-point run must agree; the dropped one must show.
    from kabringsizer import benchmark
    run = spice.run

    def dropping(deck, folder, kit):
        values = run(deck, folder, kit)
        if folder.name == "point0":
            values.pop("p0.lin.id.100")
        return values

    monkeypatch.setattr(benchmark.spice, "run", dropping)
    result = benchmark.measure("sg13g2", "tt", tmp_path)
    assert result["points"] == 14 and result["sweeps"] == 28
    assert result["values"] == 28 * (2 * 361 + 1)
    assert result["differ"] == ["p0.lin.id.100"]
