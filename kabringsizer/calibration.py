from pathlib import Path

from . import kit as kits, measure, netlist, spice
from .seed_inputs import RESET_TIME, SeedError
from .seed_report import ROLES, design, with_fingers

EDGES = 11                             # rising edges of out after the release, the first three settling
SETTLE = 3
FLOOR = 0.05e6                         # Hz; a slower ring is taken as stopped
COLUMNS = ("v(out)", "v(xdut.vloc)", "v(xdut.vfol)", "v(xdut.vrst)", "v(xdut.vr)", "i(vsupply)")


def deck(seed, corner, text):
    kit = seed.kit
    return spice.render("calibrate.sp.j2", kit=kit["kit"], corner=corner["name"],
                        header=kits.corner_header(kit, corner), temp=f"{corner['temp']:g}",
                        options=seed.figures["transient_options"], netlist=text, vdd=kit["vdd"],
                        reset=RESET_TIME, cap=(EDGES + 1) / FLOOR, edges=EDGES, results=spice.RESULTS)


def figures(record, vdd, resistance):
    """pH 7 frequency over the edges after the settling ones, and the means of the bias nodes and the supply
    current over the same whole periods."""
    try:
        time = record["time"]
        crossings = measure.rising_crossings(time, record["v(out)"], vdd / 2)
        released = crossings[crossings > RESET_TIME][SETTLE:]
        if released.size < 3:
            return {"f_mhz": 0.0}
        start, stop = released[0], released[-1]
        mean = {name: measure.window_mean(time, record[name], start, stop) for name in COLUMNS[1:]}
    except (KeyError, measure.MeasureError) as error:
        raise SeedError(f"calibration record: {error}") from None
    return {"f_mhz": float(1e-6 * (released.size - 1) / (stop - start)), "vloc_v": mean["v(xdut.vloc)"],
            "vfol_v": mean["v(xdut.vfol)"], "vrst_v": mean["v(xdut.vrst)"],
            "reference_na": 1e9 * mean["v(xdut.vr)"] / resistance, "supply_ua": -1e6 * mean["i(vsupply)"]}


def calibrate(seed, runs, workers):
    """One transient a corner at pH 7 on the rendered template; the ratio of each corner's frequency to the
    large-signal estimate."""
    tables = dict(design(seed), kit=seed.kit["kit"])
    for key in ROLES:
        table, name = key.split(".")
        tables[table][name] = with_fingers(seed, key, tables[table][name])
    try:
        text = netlist.render(tables, "the seed")
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    corners = list(seed.corners.values())
    jobs = [(deck(seed, corner, text), Path(runs) / corner["name"], seed.kit) for corner in corners]
    try:
        spice.run_all(jobs, workers)
    except spice.SpiceError as error:
        raise SeedError(f"calibration: {error}") from None
    found = {}
    for corner in corners:
        path = Path(runs) / corner["name"] / "calibrate.dat"
        try:
            record = measure.read_record(path, COLUMNS)
        except measure.MeasureError as error:
            raise SeedError(f"calibration: {error}") from None
        result = figures(record, seed.kit["vdd"], seed.resistance[corner["name"]])
        estimate = seed.frequency(corner["name"], 7, wiring=False)
        result["ratio"] = float(1e6 * result["f_mhz"] / estimate)
        found[corner["name"]] = result
    return found
