import math
import os
import tomllib
from pathlib import Path

from . import ROOT

KITS = ROOT / "kits"
POLARITIES = ("n", "p")


class KitError(Exception):
    pass


def expand(text):
    """A path of the kit file with $PDK_ROOT filled in."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.replace("$PDK_ROOT", root)


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: {error}") from None


def need(table, key, kind, where):
    """table[key] if it is of the kind asked for; an integer passes for a float."""
    if key not in table:
        raise KitError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise KitError(f"{where}: {key} is not a {kind.__name__}")
    return value


def check_corners(kit, locked):
    """Every locked corner must be described with the same process, temperature and supply."""
    described = {corner["name"]: corner for corner in kit["corner"]}
    for corner in locked:
        name = corner["name"]
        if name not in described:
            raise KitError(f"{kit['kit']}: corner {name} of the specification is not described")
        mine = described[name]
        if mine["process"] != corner["process"] or mine["temp"] != corner["temp"]:
            raise KitError(f"{kit['kit']}: corner {name} differs from the specification "
                           f"({mine['process']} at {mine['temp']} C against {corner['process']} at {corner['temp']} C)")
        if not math.isclose(kit["vdd"], corner["vdd"]):
            raise KitError(f"{kit['kit']}: supply {kit['vdd']} V differs from {corner['vdd']} V of corner {name}")
        for key in ("res", "cap"):
            if mine.get(key) != corner.get(key):
                raise KitError(f"{kit['kit']}: corner {name} has {key} {mine.get(key)!r} against "
                               f"{corner.get(key)!r} in the specification")
    extra = sorted(set(described) - {corner["name"] for corner in locked})
    if extra:
        raise KitError(f"{kit['kit']}: corners {', '.join(extra)} are not in the specification")


def load(name, folder=KITS, root=ROOT):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in Path(folder).glob("*.toml")))
        raise KitError(f"no kit {name!r} is described; kits: {known}")
    kit = _read(path)
    where = str(path)
    if need(kit, "kit", str, where) != name:
        raise KitError(f"{where}: names kit {kit['kit']!r}")
    need(kit, "vdd", float, where)
    kit["vdd"] = float(kit["vdd"])

    # MODELS
    models = need(kit, "models", dict, where)
    library = models.get("library")
    libraries = [library] if isinstance(library, str) else library
    if not libraries or not all(isinstance(item, str) for item in libraries):
        raise KitError(f"{where}: models.library must be a path or a list of paths")
    models["library"] = [expand(item) for item in libraries]
    need(models, "section", str, where + " models")
    need(models, "instance", str, where + " models")
    need(models, "options", str, where + " models")
    if "spiceinit" in models:
        models["spiceinit"] = expand(need(models, "spiceinit", str, where + " models"))
    models["unit"] = need(models, "unit", float, where + " models") if "unit" in models else 1.0
    if "finger_width" in models:
        models["finger_width"] = need(models, "finger_width", float, where + " models")

    # CORNERS
    corners = need(kit, "corner", list, where)
    for corner in corners:
        label = f"{where} corner {corner.get('name', '?')}"
        need(corner, "name", str, label)
        need(corner, "process", str, label)
        corner["temp"] = need(corner, "temp", float, label)
    limits = _read(root / need(kit, "limits", str, where))
    locked = limits.get("corner")
    if not locked:
        raise KitError(f"{kit['limits']}: no corners")
    check_corners(kit, [dict(corner, temp=float(corner["temp"])) for corner in locked])

    # DEVICES
    devices = need(kit, "device", list, where)
    seen = set()
    for device in devices:
        label = f"{where} device {device.get('name', '?')}"
        if need(device, "name", str, label) in seen:
            raise KitError(f"{label}: described twice")
        seen.add(device["name"])
        if need(device, "polarity", str, label) not in POLARITIES:
            raise KitError(f"{label}: polarity must be n or p")
        device["width"] = need(device, "width", float, label)
        lengths = need(device, "lengths", list, label)
        if not lengths or not all(isinstance(item, (int, float)) and item > 0 for item in lengths):
            raise KitError(f"{label}: lengths must be positive numbers")
        device["lengths"] = [float(item) for item in lengths]
        widths = device.get("widths", [])
        if not isinstance(widths, list) or not all(
                isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in widths):
            raise KitError(f"{label}: widths must be a list of positive numbers")
        device["widths"] = [float(item) for item in widths]
        if len(set(device["widths"] + [device["width"]])) != len(device["widths"]) + 1:
            raise KitError(f"{label}: a width is given twice")
        overrides = device.get("options", {})
        if isinstance(overrides, str):
            overrides = {corner["name"]: overrides for corner in corners}
        if not isinstance(overrides, dict) or not all(isinstance(item, str) for item in overrides.values()):
            raise KitError(f"{label}: options must be an option string or a table of corner names and option strings")
        unknown = sorted(set(overrides) - {corner["name"] for corner in corners})
        if unknown:
            raise KitError(f"{label}: options for unknown corner {', '.join(unknown)}")
        device["options"] = overrides
    return kit


def options(kit, device, corner):
    """Simulator options of the characterisation for one device type at one corner: the device's own for that
    corner where the kit file gives them, else the kit's."""
    for entry in kit["device"]:
        if entry["name"] == device:
            return entry["options"].get(corner, kit["models"]["options"])
    raise KitError(f"{kit['kit']}: no device {device}")


def corner_header(kit, corner):
    """Model lines of one corner: the kit's corner lines with process, res and cap filled in, or a .lib line per
    library. A res or cap the specification leaves open is the kit's nominal one."""
    models = kit["models"]
    lines = models.get("corner_lines")
    if not lines:
        return [f".lib {library} {models['section'].format(process=corner['process'])}" for library in models["library"]]
    nominal = models.get("nominal", {})
    names = models.get("file_names", {})
    res = corner.get("res", nominal.get("res", "nom"))
    cap = corner.get("cap", nominal.get("cap", "nom"))
    fields = {"process": corner["process"], "res": res, "cap": cap,
              "res_file": names.get(res, res), "cap_file": names.get(cap, cap)}
    return [expand(line.format(**fields)) for line in lines]


def fingers(kit, width):
    """Fingers a device of this total width is split into on this kit."""
    limit = kit["models"].get("finger_width")
    return 1 if limit is None else max(1, math.ceil(width / limit - 1e-9))


def instance(kit, model, width, length, count=None):
    """The instance line's model and sizes. A length given as a name becomes a parameter."""
    count = count or fingers(kit, width)
    limit = kit["models"].get("finger_width")
    if limit is not None and width / count > limit + 1e-9:
        raise KitError(f"{model}: a finger of {width / count:g} um is wider than {limit:g} um")
    unit = kit["models"]["unit"]
    size = f"{{{length}}}" if isinstance(length, str) else f"{length * unit:.6g}"
    return kit["models"]["instance"].format(model=model, w=f"{width * unit:.6g}", l=size, fingers=count)
