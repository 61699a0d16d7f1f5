"""ngspice runs for the benches"""

import atexit
import copy
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from pllbench import cores

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|Unable to open input file|no such command|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.M | re.I)


STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


CPU_SECONDS = {}
RETRIES = 0
_RETRY_LOCK = threading.Lock()
_REPORTED = []
_REGISTERED = []


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench through its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vdd33 = float(environment["SIGNOFF_VDD33"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        self.process = environment.get("SIGNOFF_PROCESS", "tt")

    @property
    def drawn(self):
        """The blocks that this run simulates from their extraction, from the cells signoff hands over."""
        try:
            text = self.netlist.read_text(errors="replace")
        except OSError as error:
            raise SimulationError(f"the cells can't be read: {error}") from None
        return re.findall(r"^\*\s*(\w+), extracted by Magic", text, re.M)

    @property
    def view(self):
        """Which view of the blocks this run simulates, in words."""
        drawn = self.drawn
        if not drawn:
            return "schematic with estimated wires"
        return f"{', '.join(drawn)} extracted, other blocks schematic with estimated wires"

    def within(self, name):
        """The same corner with its own run folder below this one, for a deck run beside others."""
        inner = copy.copy(self)
        inner.folder = self.folder / name
        inner.folder.mkdir(parents=True, exist_ok=True)
        return inner

    def deck(self, title, body):
        """A whole deck: the corner's models, the cells and the kit's standard cells, then the body.

        The standard cells come after the netlist, so that ngspice keeps the netlist's copies."""
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{STANDARD_CELLS}"',
                           body.strip(), ".end", ""])


def say(bench, text):
    """Report progress without a name = value pair, which signoff would read as a figure."""
    sys.stdout.write(f"{bench}: {text.replace('=', ' is ')}\n")
    sys.stdout.flush()


def run(corner, name, title, body, measures=()):
    """Run one deck in the corner's folder and return its log. Any error, or a failed measure, raises."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"

    # report retries at exit from every bench that runs a deck, even one that never prints them itself
    if not _REGISTERED:
        _REGISTERED.append(atexit.register(report_retries))

    deck.write_text(corner.deck(title, body))
    with open(log, "w") as stream, cores.core():
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    code = process.returncode = os.waitstatus_to_exitcode(status)
    if code != 0 or (match := ERROR.search(text)):
        line = match.group(0) if code == 0 else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice failed ({line.strip()}); see {log}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    if missing := [name for name in measures if name.lower() in (word.lower() for word in failed)]:
        raise SimulationError(f"{name}: the measures {', '.join(missing)} found nothing; see {log}")
    return text


RETRY_OPTIONS = ("", "rshunt=1e12", "rshunt=1e12 gmin=1e-11 itl1=500 itl6=200", "rshunt=1e11",
                 "rshunt=1e11 gmin=1e-9 itl1=1000 itl6=500", "rshunt=1e10 itl4=50")
RETRY_STEP = 0.85


def run_retried(corner, name, title, body, options=RETRY_OPTIONS):
    """Run the deck that body(options, step_scale) gives. A run that stops on a time step too small,
    in the operating point or later, is tried again with the next options and a 15 % shorter step,
    and counts as one retry. Every other failure raises at once.

    A retry means that the deck's step or operating point needs looking at. After one Newton failure
    the npn13G2 self-heating state can hold NaN, and ngspice restarts every shorter step from it."""
    global RETRIES
    for attempt, extra in enumerate(options):
        try:
            return run(corner, name, title, body(extra, RETRY_STEP ** attempt))
        except SimulationError:
            text = (corner.folder / f"{name}.log").read_text(errors="replace")
            if not re.search(r"(?i)timestep too small", text) or attempt == len(options) - 1:
                raise
            with _RETRY_LOCK:
                RETRIES += 1
            say(name, f"time step too small with options '{extra}', trying again with the next options")


def report_retries():
    """Print the count of runs tried again as the figure retries, once per bench."""
    if not _REPORTED:
        _REPORTED.append(True)
        print(f"retries = {RETRIES}", flush=True)


def cpu_seconds():
    """CPU time of this process and every ngspice run it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def measures(text, names):
    """The values of named .meas results in a log, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise SimulationError(f"measure {name} appears {len(values)} times in the log")
        found[name] = float(values[0])
    return found


def read_table(path, names):
    """Columns of an ngspice wrdata file. wrdata writes a time column before every vector."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def fail(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)
    sys.exit(1)
