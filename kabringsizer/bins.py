import functools
import math
import os
import re
import shlex
from collections import namedtuple
from pathlib import Path

from . import kit as kits

SIZE_KEYS = ("lmin", "lmax", "wmin", "wmax")
METRE = 1e-6                               # model files give bin edges in metres, the kit files sizes in um
SLACK = 0.9999e-9                          # ngspice counts a size less than 1 nm off an edge as on it


Bin = namedtuple("Bin", ("card", "lmin", "lmax", "wmin", "wmax"))      # edges in metres


class BinError(Exception):
    pass


# MODEL FILES
def _logical_lines(path):
    """The lines of a SPICE file with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BinError(f"{path}: {error}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _locate(name, folder, search):
    name = os.path.expandvars(name.strip("'\""))
    for base in (folder, *search):
        candidate = Path(base) / name
        if candidate.is_file():
            return candidate.resolve()
    raise BinError(f"model file {name} not found from {folder}")


@functools.lru_cache(maxsize=None)
def expanded(path, section, search=()):
    """Logical lines of a library file, or of one of its .lib sections, with every .include and .lib call
    followed. search holds further folders for bare file names, as ngspice's sourcepath does."""
    path = Path(path)
    lines = _logical_lines(path)
    if section is not None:
        inside, chosen = False, []
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
            elif keyword == ".endl" and inside:
                break
            elif inside:
                chosen.append(line)
        if not inside:
            raise BinError(f"{path}: no section {section}")
        lines = chosen
    found = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc", ".lib"):
            try:
                words = shlex.split(line, posix=False)
            except ValueError:
                raise BinError(f"{path}: unparsed line {line!r}") from None
        if keyword in (".include", ".inc") and len(words) >= 2:
            found.extend(expanded(_locate(words[1], path.parent, search), None, search))
        elif keyword == ".lib" and len(words) == 3:
            found.extend(expanded(_locate(words[1], path.parent, search), words[2], search))
        else:
            found.append(line)
    return tuple(found)


def _sizes(line):
    """lmin, lmax, wmin and wmax of a .model line, in metres; None where a key is missing."""
    values = {}
    for key in SIZE_KEYS:
        match = re.search(rf"(?<![\w.]){key}\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
        values[key] = float(match.group(1)) if match else None
    return values


def search_path(kit):
    """Folders of ngspice's sourcepath in the kit's .spiceinit, with $PDK_ROOT and $PDK filled in."""
    spiceinit = kit["models"].get("spiceinit")
    if not spiceinit:
        return ()
    try:
        text = Path(spiceinit).read_text()
    except OSError as error:
        raise BinError(f"{spiceinit}: {error}") from None
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK=kit["models"]["pdk"])
    folders = []
    for match in re.finditer(r"sourcepath\s*=\s*\(([^)]*)\)", text):
        for word in match.group(1).split():
            if word != "$sourcepath":
                folders.append(re.sub(r"\$(\w+)", lambda name: environment.get(name.group(1), ""), word))
    return tuple(folders)


# BINS OF A DEVICE TYPE
def model_bins(kit, device, corner):
    """The model bins of one device type in the kit's model files at one corner, in the order the files define
    them. A model that gives no size range is a bin without edges."""
    process = next((entry["process"] for entry in kit["corner"] if entry["name"] == corner), None)
    if process is None:
        raise BinError(f"{kit['kit']}: no corner {corner}")
    name = kit["models"]["instance"].split()[0].format(model=device)
    search = search_path(kit)
    section = kit["models"]["section"].format(process=process)
    libraries = tuple(_locate(library, ".", search) for library in kit["models"]["library"])
    return list(_bins_in(kit["kit"], libraries, section, search, name, corner))


@functools.lru_cache(maxsize=None)
def _bins_in(kit_name, libraries, section, search, name, corner):
    """model_bins once the files are found; the seed asks for the same bins many times."""
    lines = [line for library in libraries for line in expanded(library, section, search)]
    models = _subcircuit_models(lines, name)
    if models is None:
        models = [line for line in lines if line.lower().startswith(".model")
                  and re.fullmatch(rf"{re.escape(name)}(\.\d+)?", line.split()[1], re.IGNORECASE)]
    if not models:
        raise BinError(f"{kit_name}: no subcircuit or model {name} in the model files of corner {corner}")
    found = []
    for line in models:
        card = line.split()[1]
        sizes = _sizes(line)
        if all(value is None for value in sizes.values()):
            found.append(Bin(card, 0.0, math.inf, 0.0, math.inf))
        elif any(value is None for value in sizes.values()):
            raise BinError(f"{kit_name}: model {card} of {name} gives only some of {', '.join(SIZE_KEYS)}")
        else:
            found.append(Bin(card, *(sizes[key] for key in SIZE_KEYS)))
    return tuple(found)


def _subcircuit_models(lines, name):
    """The .model lines inside the definition of subcircuit name, or None where there is none."""
    models, inside, count = None, False, 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, models, count = True, [], count + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword == ".model":
            models.append(line)
    if count > 1:
        raise BinError(f"subcircuit {name} is defined {count} times in the model files")
    return models


def _holds(value, low, high):
    return abs(value - low) < SLACK or abs(value - high) < SLACK or low < value < high


def bin_of(bins, width, length):
    """The bin ngspice takes for a device of this width and length in um, or None where no bin holds it. ngspice
    counts both edges of a bin in, within 1 nm, and of the bins that hold the size takes the one defined last,
    so a size on an edge shared by two bins goes to the later one (on SKY130 the narrower and shorter bin)."""
    chosen = None
    for item in bins:
        if _holds(length * METRE, item.lmin, item.lmax) and _holds(width * METRE, item.wmin, item.wmax):
            chosen = item
    return chosen


# CHARACTERISED RECORDS
def record(kit, report, device, corner, width, length):
    """The devices.json record of a device type at a corner that lies in the model bin ngspice takes for a device
    of this width and length (um), with w_um and fingers of the record and the bin's edges in um (bin_um, as
    lmin, lmax, wmin, wmax) and vds_lin_v (the V_DS of that width's linear sweeps at the corner) added. Where
    several records share the bin, the one nearest in length and then in width, both on a log scale. kit is a
    kit name or a loaded kit, report the loaded devices.json. Raises BinError where the size lies in no bin of the
    kit's models or where no characterised record shares its bin."""
    if isinstance(kit, str):
        kit = kits.load(kit)
    entry = report.get("devices", {}).get(device)
    if entry is None:
        raise BinError(f"{kit['kit']}: device {device} is not characterised")
    if corner not in entry.get("corners", {}):
        raise BinError(f"{kit['kit']}: device {device} is not characterised at {corner}")
    bins = model_bins(kit, device, corner)
    wanted = bin_of(bins, width, length)
    if wanted is None:
        raise BinError(f"{device} W={width:g} L={length:g} um lies in no model bin of {kit['kit']}")
    edges = [edge / METRE for edge in wanted[1:]]
    candidates = []
    for holder in [entry, *entry.get("widths", [])]:
        for item in holder["corners"].get(corner, {}).get("lengths", []):
            if bin_of(bins, holder["w_um"], item["l_um"]) == wanted:
                candidates.append((abs(math.log(item["l_um"] / length)), abs(math.log(holder["w_um"] / width)),
                                   holder, item))
    if not candidates:
        raise BinError(f"{device} W={width:g} L={length:g} um at {corner}: no characterised record shares its "
                       f"model bin (L {edges[0]:g} to {edges[1]:g} um, W {edges[2]:g} to {edges[3]:g} um)")
    *_, holder, item = min(candidates, key=lambda candidate: candidate[:2])
    return dict(item, w_um=holder["w_um"], fingers=holder["fingers"], bin_um=edges,
                vds_lin_v=holder["corners"][corner]["vds_lin_v"])
