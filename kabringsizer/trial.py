import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

from . import ROOT, kit as kits, spice

DONE = "kabringsizer-done"
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
CONTROL = re.compile(r"^\.control\s*$", re.IGNORECASE)
END_CONTROL = re.compile(r"^\.endc\s*$", re.IGNORECASE)
# ngspice asks this at the prompt after a bad netlist and would read the next command as the answer
QUESTION = "Run Spice anyway"
PROMPT = re.compile(r"ngspice \d+ -> ")


class TrialError(Exception):
    pass


# SIGN-OFF CONFIGURATION

def signoff_config(kit_name):
    """The kit's sign-off configuration with its included limits: corners, rows, benches and options."""
    path = ROOT / "signoff" / f"ph_ring_{kit_name}.toml"
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TrialError(f"{path}: {error}") from None
    return {"corners": limits["corner"], "spec": limits.get("spec", []) + config.get("spec", []),
            "benches": {bench["name"]: bench for bench in config.get("bench", [])},
            "options": config.get("spice", {}).get("options", ""),
            "osdi": [ROOT / path for path in config.get("spice", {}).get("osdi", [])]}


# BENCH DECKS

def split_bench(text, source):
    """A bench deck's circuit lines, its .param defaults and its control lines, title and .end dropped."""
    lines = text.splitlines()
    circuit, control, defaults = [], [], {}
    inside = False
    for line in lines[1:]:
        stripped = line.strip()
        if CONTROL.match(stripped):
            inside = True
        elif END_CONTROL.match(stripped):
            inside = False
        elif inside:
            if stripped and not stripped.startswith("*"):
                control.append(stripped)
        elif stripped.lower() == ".end":
            break
        else:
            circuit.append(line)
            match = PARAMETER.match(stripped)
            if match:
                defaults[match.group(1)] = match.group(2)
    if not control:
        raise TrialError(f"{source}: no .control section")
    if inside:
        raise TrialError(f"{source}: .control is not closed")
    return circuit, defaults, control


def deck(kit, corner, options, netlist, circuit, title):
    lines = [f"* {title}, rendered by kabringsizer; do not edit"]
    lines += kits.corner_header(kit, corner)
    lines += [f".temp {corner['temp']:g}", f".option seed=1 {options}".rstrip(), f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines + [netlist.rstrip()] + circuit + [".end", ""])


# ONE NGSPICE PROCESS A CORNER AND BENCH

class Session:
    """An interactive ngspice in its own folder, fed commands through a pipe, that keeps its circuit and
    models loaded from one trial to the next."""

    def __init__(self, folder, kit, text, osdi=(), limit=spice.TIMEOUT):
        if shutil.which("ngspice") is None:
            raise TrialError("ngspice is not on PATH")
        try:
            self.folder = spice.prepare(folder, kit, osdi)
        except spice.SpiceError as error:
            raise TrialError(str(error)) from None
        (self.folder / "deck.sp").write_text(text)
        self.limit = limit
        self.count = 0
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=spice.environment(kit), text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.run([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Send the commands and wait for their end; any ngspice error fails the run."""
        self.count += 1
        marker = f"{DONE} {self.count}"
        started = time.perf_counter()
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise TrialError(f"{self.folder}: ngspice is gone: {error}") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.limit)
            except queue.Empty:
                self.close()
                raise TrialError(f"{self.folder}: ngspice gave no end after {self.limit} s") from None
            if line is None:
                raise TrialError(f"{self.folder}: ngspice ended: {''.join(output[-5:]).strip()}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
            if QUESTION in line:
                self.close()
                raise TrialError(f"{self.folder}: ngspice: {''.join(output[-5:]).strip()}")
        self.log.flush()
        self.seconds = time.perf_counter() - started
        # The prompt echoes each command, so only what ngspice printed ahead of a prompt is searched.
        for line in output:
            printed = PROMPT.split(line)[0]
            if spice.ERROR.search(printed):
                raise TrialError(f"{self.folder}: ngspice: {printed.strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def post(bench, folder, vdd):
    """The bench's own post script on the run folder: its figures as BENCH.NAME."""
    script = bench["post"].split()
    if script[0] == "python3":
        script[0] = sys.executable
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd:g}")
    done = subprocess.run(script, cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise TrialError(f"{folder}: {bench['name']} post: {done.stderr.strip() or done.stdout.strip()}")
    try:
        values = spice.parse(done.stdout, f"{bench['name']} post")
    except spice.SpiceError as error:
        raise TrialError(str(error)) from None
    return {f"{bench['name']}.{name}": value for name, value in values.items()}


def batch(folder, kit, text, osdi=(), limit=spice.TIMEOUT):
    """The same deck run once by a fresh ngspice in batch mode, for comparison with a session."""
    try:
        return spice.execute(text, folder, kit, limit, osdi)
    except spice.SpiceError as error:
        raise TrialError(str(error)) from None
