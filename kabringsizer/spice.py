import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ROOT

RESULTS = "results.txt"
LINE = re.compile(r"^(\S+) = (\S+)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
TIMEOUT = 1800


class SpiceError(Exception):
    pass


def _fail(message):
    """Called by a template that is asked for something it does not describe."""
    raise SpiceError(message)


def micrometres(value):
    """A size in um as ngspice reads it in metres: '2.5u', or an expression for a size the trial deck sets."""
    expression = getattr(value, "expression", None)
    return f"{{{expression}*1e-6}}" if expression else f"{value}u"


def render(template, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.globals["fail"] = _fail
    environment.filters["um"] = micrometres
    try:
        return environment.get_template(template).render(**context)
    except jinja2.TemplateNotFound:
        raise SpiceError(f"no template {template}") from None
    except jinja2.UndefinedError as error:
        raise SpiceError(f"{template}: {error}") from None


def parse(text, source):
    """Every line must read 'name = value' with a finite number, and no name may repeat."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if match is None:
            raise SpiceError(f"{source}:{number}: unparsed line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{source}:{number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}:{number}: {name} is {word}")
        if name in values:
            raise SpiceError(f"{source}:{number}: {name} is given twice")
        values[name] = value
    return values


def prepare(folder, kit, osdi=()):
    """An empty run folder with a .spiceinit that holds ngspice to one thread and loads the compiled models."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = []
    spiceinit = kit["models"].get("spiceinit")
    if spiceinit:
        try:
            lines.append(Path(spiceinit).read_text())
        except OSError as error:
            raise SpiceError(f"{spiceinit}: {error}") from None
    for path in osdi:
        if not Path(path).is_file():
            raise SpiceError(f"{path}: no compiled model; run make osdi")
        lines.append(f"osdi {Path(path).resolve()}\n")
    lines.append("set num_threads=1\n")
    (folder / ".spiceinit").write_text("".join(lines))
    return folder


def environment(kit):
    found = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit["models"]["pdk"])
    found.setdefault("PDK_ROOT", "/opt/pdk")
    return found


def execute(deck, folder, kit, timeout=TIMEOUT, osdi=()):
    """Run one deck in batch mode in its own folder; an ngspice error, a non-zero exit or a time-out fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = prepare(folder, kit, osdi)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(kit), capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        if ERROR.search(line):
            raise SpiceError(f"{folder}: ngspice: {line.strip()}")
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}")
    return folder


def run(deck, folder, kit, timeout=TIMEOUT):
    """Run one deck and return the values it wrote."""
    folder = execute(deck, folder, kit, timeout)
    results = folder / RESULTS
    if not results.is_file():
        raise SpiceError(f"{folder}: ngspice wrote no {RESULTS}")
    return parse(results.read_text(), str(results))


def run_all(jobs, workers):
    """Run (deck, folder, kit) jobs on a pool of workers, each ngspice on one thread; results in job order."""
    if workers < 1:
        raise SpiceError("the pool needs at least one worker")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def workers_available():
    return len(os.sched_getaffinity(0))
