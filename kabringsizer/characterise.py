import datetime
import json
import re
import subprocess
from pathlib import Path

import numpy as np

from . import ROOT, acm, kit as kits, spice

STEP = 0.005
SWEEPS = ("lin", "sat")
BELOW = 0.5                                # sweeps start this share of vdd under 0 V


class CharacterisationError(Exception):
    pass


def select(kit, corners=None, devices=None):
    """The kit's corners and devices, cut to the names asked for; an unknown name is an error."""
    chosen = []
    for table, names, kind in ((kit["corner"], corners, "corner"), (kit["device"], devices, "device")):
        known = [entry["name"] for entry in table]
        unknown = sorted(set(names or ()) - set(known))
        if unknown:
            raise CharacterisationError(f"{kit['kit']}: no {kind} {', '.join(unknown)}; known: {', '.join(known)}")
        chosen.append([entry for entry in table if not names or entry["name"] in names])
    return chosen


def points(devices):
    """Every length of every width of each device. The first width keeps the device's name in the deck, and
    each further width is an instance of its own."""
    found = []
    for device in devices:
        for order, width in enumerate([device["width"], *device.get("widths", [])]):
            key = device["name"] if order == 0 else f"{device['name']}_w{order}"
            for length in device["lengths"]:
                found.append({"index": len(found), "device": device["name"], "polarity": device["polarity"],
                              "width": width, "length_um": length, "key": key})
    return found


def drains(kit, corner):
    thermal = acm.thermal_voltage(corner["temp"])
    return {"lin": float(f"{thermal / 2:.6g}"), "sat": kit["vdd"] / 2}


def start(kit):
    """Gate voltage the sweeps start from. Below 0 V, so that the gm/ID peak of a low-threshold device at
    the fast, hot corner lies inside the sweep."""
    return round(round(-BELOW * kit["vdd"] / STEP) * STEP, 6)


def deck(kit, corner, devices, chosen, options=None):
    """Each instance's length parameter starts at its first point, so a deck of one point needs no reset to
    get it right. Each point sets the options of its device type at this corner after its reset, or the options
    given here."""
    unit = kit["models"]["unit"]
    drain = drains(kit, corner)
    first = {}
    for point in chosen:
        first.setdefault(point["key"], point["length_um"])
    instances = {}
    for point in points(devices):
        if point["key"] not in instances:
            length = first.get(point["key"], point["length_um"])
            instances[point["key"]] = {
                "key": point["key"], "length": f"{length * unit:.6g}",
                "instance": kits.instance(kit, point["device"], point["width"], f"l_{point['key']}")}
    return spice.render(
        "characterise.sp.j2", kit=kit["kit"], corner=corner["name"], temp=f"{corner['temp']:g}",
        libraries=kit["models"]["library"], section=kit["models"]["section"].format(process=corner["process"]),
        instances=list(instances.values()),
        points=[dict(point, length=f"{point['length_um'] * unit:.6g}",
                     options=options or kits.options(kit, point["device"], corner["name"])) for point in chosen],
        sweeps=[{"name": name, "drain": drain[name]} for name in SWEEPS],
        options=options or kit["models"]["options"], vdd=kit["vdd"], start=start(kit), step=STEP,
        results=spice.RESULTS)


def sweeps(values, chosen, kit, source):
    """The sweeps of each point as arrays; a missing count or value, or a short sweep, is an error."""
    expected = round((kit["vdd"] - start(kit)) / STEP) + 1
    found = []
    for point in chosen:
        pair = {}
        for name in SWEEPS:
            prefix = f"p{point['index']}.{name}"
            if f"{prefix}.count" not in values:
                raise CharacterisationError(f"{source}: no {prefix}.count")
            count = int(values[f"{prefix}.count"])
            if count != expected:
                raise CharacterisationError(f"{source}: {prefix} has {count} points, not {expected}")
            try:
                gate = [values[f"{prefix}.vg.{index}"] for index in range(count)]
                current = [values[f"{prefix}.id.{index}"] for index in range(count)]
            except KeyError as error:
                raise CharacterisationError(f"{source}: missing value {error.args[0]}") from None
            pair[name] = (np.array(gate), np.array(current))
        found.append(pair)
    return found


def figures(point, pair, kit, corner):
    thermal = acm.thermal_voltage(corner["temp"])
    drain = drains(kit, corner)
    label = f"{point['device']} W={point['width']:g} L={point['length_um']:g} at {corner['name']}"
    try:
        extracted = acm.extract(*pair["lin"], drain["lin"], thermal)
        fitted = acm.fit(*pair["lin"], drain["lin"], thermal, extracted)
        sigma = acm.dibl(pair["lin"], pair["sat"], (drain["lin"], drain["sat"]), thermal, extracted)
        table = acm.saturation_table(*pair["sat"], extracted["specific"], thermal)
    except acm.ExtractionError as error:
        raise CharacterisationError(f"{label}: {error}") from None
    squares = point["length_um"] / point["width"]
    return {
        "l_um": point["length_um"],
        "vt0_v": round(extracted["vt0"], 5),
        "is_a": float(f"{extracted['specific']:.5g}"),
        "isq_a": float(f"{extracted['specific'] * squares:.5g}"),
        "n": round(extracted["slope"], 4),
        "gm_id_peak_per_v": round(extracted["peak"], 3),
        "peak_gate_v": round(extracted["peak_gate"], 3),
        "peak_at_floor": extracted["peak_at_floor"],
        "sigma": round(sigma, 5),
        "fit": {"vt0_v": round(fitted["vt0"], 5), "is_a": float(f"{fitted['specific']:.5g}"),
                "n": round(fitted["slope"], 4), "rms_log_error": round(fitted["rms_log_error"], 4)},
        "saturation": [[row["level"], round(row["gate"], 5), round(row["gm_id"], 3), round(row["slope"], 4)]
                       for row in table],
    }


def run_name(excludes=("characterisation",)):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        # The step's own output does not count as a change to what made it.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                *(f":(exclude){path}" for path in excludes)], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    state = " with uncommitted changes" if dirty else ""
    return f"{datetime.date.today().isoformat()}, main at {commit}{state}"


def characterise(kit_name, output, workers, corners=None, devices=None, runs=None, plot=True):
    kit = kits.load(kit_name)
    corner_list, device_list = select(kit, corners, devices)
    chosen = points(device_list)
    runs = Path(runs) if runs else ROOT / "build" / "characterise" / kit_name
    jobs = [(deck(kit, corner, device_list, chosen), runs / corner["name"], kit) for corner in corner_list]
    results = spice.run_all(jobs, workers)
    pairs = {}
    for corner, values in zip(corner_list, results):
        source = str(runs / corner["name"] / spice.RESULTS)
        for point, pair in zip(chosen, sweeps(values, chosen, kit, source)):
            pairs[corner["name"], point["index"]] = pair

    report = {
        "generated_by": f"kabringsizer {kit_name} characterise" + "".join(
            f" --corner {corner['name']}" for corner in corner_list if corners) + "".join(
            f" --device {device['name']}" for device in device_list if devices),
        "run": run_name(),
        "kit": kit_name,
        "method": "ACM on the part of each sweep 100 times above its leakage floor, with the floor taken off: "
                  "VT0 where gm/ID falls to 53.1 % of its peak at VDS = phi_t/2, I_S = I_D(VT0) / 0.88, "
                  "n from the gm/ID peak (peak_at_floor: the peak is that part's first point); UICM least-squares "
                  "fit above the peak as a check; DIBL coefficient sigma from the two sweeps at VT0 - 3 n phi_t, "
                  "the threshold falling by sigma per volt above vds_lin_v; a sweep whose current falls, or "
                  f"steps by more than {100 * acm.JUMP:g} % beyond its neighbouring steps, is refused; "
                  "widths: records at further widths of the device type, those the block uses in each model bin",
        "columns": {"saturation": ["i_f", "vg_v", "gm_id_per_v", "n"]},
        "devices": {},
    }
    for corner in corner_list:
        drain = drains(kit, corner)
        for point in chosen:
            device = report["devices"].setdefault(point["device"], {
                "polarity": point["polarity"], "w_um": point["width"],
                "fingers": kits.fingers(kit, point["width"]), "corners": {}, "widths": []})
            holder = device
            if point["key"] != point["device"]:
                holder = next((entry for entry in device["widths"] if entry["w_um"] == point["width"]), None)
                if holder is None:
                    holder = {"w_um": point["width"], "fingers": kits.fingers(kit, point["width"]), "corners": {}}
                    device["widths"].append(holder)
            entry = holder["corners"].setdefault(corner["name"], {
                "process": corner["process"], "temp_c": corner["temp"],
                "vds_lin_v": drain["lin"], "vds_sat_v": drain["sat"],
                "options": kits.options(kit, point["device"], corner["name"]), "lengths": []})
            entry["lengths"].append(figures(point, pairs[corner["name"], point["index"]], kit, corner))

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "devices.json").write_text(dump(report))
    if plot:
        from . import plots
        plots.draw(report, output)
    return report


def dump(report):
    """JSON with each length's record on one line, to keep the committed file short."""
    records = {}

    def mark(entry):
        key = f"@record{len(records)}@"
        records[key] = json.dumps(entry)
        return key

    marked = json.loads(json.dumps(report))
    for device in marked["devices"].values():
        for holder in [device, *device.get("widths", [])]:
            for corner in holder["corners"].values():
                corner["lengths"] = [mark(entry) for entry in corner["lengths"]]
    text = json.dumps(marked, indent=1)
    return re.sub(r'"(@record\d+@)"', lambda match: records[match.group(1)], text) + "\n"
