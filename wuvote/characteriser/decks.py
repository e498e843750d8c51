import math
import os
import re
import select
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..pdk import kit_path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wuvote.limits.toml"

# input slew (20% to 80%, ns) by output load (pF)
SLEWS = (0.02, 0.05, 0.14, 0.38, 1.0)
LOADS = (0.001, 0.003, 0.01, 0.03, 0.1)

LOW, HIGH = 0.2, 0.8
SUPPLIES = ("VDD", "VSS")
RUN_LIMIT_S = 900
# ngspice prints 6 digits by default, which resolves a crossing near 10 ns only to 0.1 ps
RUN_ENVIRONMENT = {"OMP_NUM_THREADS": "1", "NGSPICE_MEAS_PRECISION": "9"}

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass
class Deck:
    name: str
    text: str
    measures: list
    plan: dict = field(default_factory=dict)


def read_corners(path=LIMITS):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners from {path}: {error}")
    corners = []
    for entry in config.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except KeyError as error:
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}")
    if not corners:
        raise CharacteriseError(f"{path} names no corner")
    return corners


def corner_named(name, path=LIMITS):
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise CharacteriseError(f"{path} has no corner {name}")


def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path} holds no .subckt {name}")


def kit_folder(*parts):
    return kit_path(*parts, error=CharacteriseError)


def spiceinit():
    # the kit's own .spiceinit finds the OSDI files through $PDK, which is not ihp-sg13g2 here
    kit = kit_folder("libs.tech", "ngspice")
    lines = ["set num_threads=1"]
    lines += [f"osdi '{kit / 'osdi' / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(corner, target):
    kit = kit_folder("libs.tech", "ngspice", "models")
    return [f".lib '{kit / 'cornerMOSlv.lib'}' mos_{corner.process}",
            f".include '{Path(target.netlist).resolve()}'",
            f".temp {corner.temp:g}",
            ".options reltol=1e-4"]


def number(value):
    return f"{value:.6g}"


def ramp_ns(slew):
    return slew / (HIGH - LOW)


def node_map(target, copy, inputs, outputs):
    nodes = []
    for port in target.ports:
        if port in SUPPLIES:
            nodes.append(f"{port.lower()}{copy}")
        elif port in inputs:
            nodes.append(inputs[port])
        elif port in outputs:
            nodes.append(outputs[port])
        else:
            raise CharacteriseError(f"{target.name}: port {port} is neither input, output nor supply")
    return nodes


def side_nodes(state):
    return {pin: ("hi" if level else "0") for pin, level in state.items()}


def parse_measures(text, wanted, where):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match or match[1] not in wanted:
            continue
        if not NUMBER.match(match[2]):
            raise CharacteriseError(f"{where}: measure {match[1]} reads {match[2]!r}, not a number")
        value = float(match[2])
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: measure {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        failed = [line.strip() for line in text.splitlines() if "failed" in line or line.startswith("Error")]
        detail = f" ({failed[0]})" if failed else ""
        raise CharacteriseError(f"{where}: {len(missing)} of {len(wanted)} measures missing, first {missing[0]}{detail}")
    return found


def run_deck(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck.text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, env={**os.environ, **RUN_ENVIRONMENT})
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice ran past {RUN_LIMIT_S} s")
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited {result.returncode}")
    return parse_measures(output, deck.measures, folder / "ngspice.out")


def crossing(values, name, start, end):
    time = values[name] * 1e9
    if not start <= time < end:
        raise CharacteriseError(f"measure {name} at {time:.4f} ns lies outside its window {start:g} to {end:g} ns")
    return time


def cores():
    """The cores this process may run on, whatever the load of the moment."""
    return len(os.sched_getaffinity(0))


def jobserver_fifo(flags=None):
    """The fifo of GNU make's jobserver (make 4.4 and newer) from MAKEFLAGS, or None."""
    flags = os.environ.get("MAKEFLAGS", "") if flags is None else flags
    found = None
    for word in flags.split():
        if word.startswith("--jobserver-auth=fifo:"):
            found = word.split(":", 1)[1]
    return found


class Tokens:
    """Slots for ngspice runs: make's jobserver tokens beside the one slot that make gave this
    process, or a fixed count where no jobserver is shared."""

    def __init__(self, jobs=0, flags=None):
        self.fifo = None if jobs else jobserver_fifo(flags)
        self.lock = threading.Lock()
        self.own_free = True
        if self.fifo:
            try:
                self.fd = os.open(self.fifo, os.O_RDWR | os.O_NONBLOCK)
            except OSError as error:
                raise CharacteriseError(f"cannot open make's jobserver {self.fifo}: {error.strerror}")
            # a run waiting for a token must also wake when the own slot comes back, or every worker can
            # sit on an empty fifo while that slot stays free
            self.wake_read, self.wake_write = os.pipe()
            os.set_blocking(self.wake_read, False)
            self.workers = cores()
        else:
            self.fd = None
            self.workers = jobs or cores()

    def take(self):
        while True:
            with self.lock:
                if self.own_free:
                    self.own_free = False
                    return None
            if self.fd is None:
                return None
            try:
                token = os.read(self.fd, 1)
            except BlockingIOError:
                select.select([self.fd, self.wake_read], [], [])
                try:
                    os.read(self.wake_read, 64)
                except BlockingIOError:
                    pass
                continue
            if not token:
                raise CharacteriseError(f"make's jobserver {self.fifo} is closed")
            return token

    def give(self, token):
        if token is None:
            with self.lock:
                self.own_free = True
            if self.fd is not None:
                os.write(self.wake_write, b"+")
        else:
            os.write(self.fd, token)

    def close(self):
        if self.fd is not None:
            for fd in (self.fd, self.wake_read, self.wake_write):
                os.close(fd)
            self.fd = None

    def describe(self):
        if self.fifo:
            return f"up to {self.workers} runs, as many as make's jobserver allows"
        return f"{self.workers} runs at once"


def run_all(runs, jobs=0):
    """Run (deck, folder) pairs, each ngspice on one thread. With jobs at 0 the runs share
    make's job count through its jobserver, or else take every core this process may use."""
    tokens = Tokens(jobs)

    def one(deck, folder):
        token = tokens.take()
        try:
            return run_deck(deck, folder)
        finally:
            tokens.give(token)

    try:
        with ThreadPoolExecutor(max_workers=tokens.workers) as pool:
            futures = [pool.submit(one, deck, folder) for deck, folder in runs]
            return [future.result() for future in futures]
    finally:
        tokens.close()
