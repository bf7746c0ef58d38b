# ngspice runner

import functools
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path
from string import Template

import numpy as np
from spicelib import RawRead

from .kit import ROOT
from .provenance import digest as deck_hash

DECKS = ROOT / "decks"

# Lines of an ngspice log that void the whole session
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                   r"no such vector|could not find|unknown (subckt|model)|"
                   r"doAnalyses: .*(abort|fail)", re.I | re.M)


class NgspiceError(Exception):
    """An ngspice session that failed, did not converge or lacks an output."""


def render(template_name, **values):
    text = (DECKS / template_name).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as error:
        raise NgspiceError(f"deck {template_name}: no value for {error}") from None


def launcher():
    """Command prefix that kills an ngspice with SIGKILL when the process that started it ends.

    setpriv sets the parent-death signal in the child itself, where preexec_fn would
    run Python between fork and exec in a threaded process. The kernel sends the
    signal when the starting thread ends, and each thread waits for its own ngspice.
    """
    if shutil.which("setpriv") is None:
        raise NgspiceError("setpriv (util-linux) is not on PATH; every ngspice is started "
                           "through it so that it ends with its command, even on SIGKILL")
    return ["setpriv", "--pdeathsig", "KILL", "--"]


@functools.lru_cache(maxsize=None)
def version():
    result = subprocess.run([*launcher(), "ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return match.group(1) if match else "unknown"


def prepare_folder(kit, folder):
    """Make a run folder with the kit's start-up file and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    if kit.spiceinit is not None:
        lines.append(Path(kit.spiceinit).read_text())
    if kit.ngbehavior:
        lines.append(f"set ngbehavior={kit.ngbehavior}")
    lines += ["set ng_nomodcheck", "set num_threads=1", ""]
    (folder / ".spiceinit").write_text("\n".join(lines))
    return folder


# Signals that end a command and every ngspice it started
ENDING_SIGNALS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)


class Children:
    """Every ngspice process that this Python process has started and not yet reaped."""

    def __init__(self):
        self.lock = threading.RLock()
        self.live = {}
        self.peak = 0
        self.stopping = None
        self.starting = False
        self.deferred = None

    def start(self, command, **options):
        # Mark a start in the main thread, whose signal handler then defers to the
        # end of the start, so that no child is started and then missed
        main = threading.current_thread() is threading.main_thread()
        if main:
            self.starting = True
        try:
            with self.lock:
                if self.stopping is not None:
                    raise NgspiceError(f"not started, the command is ending on signal "
                                       f"{self.stopping}")
                process = subprocess.Popen(command, **options)
                self.live[process.pid] = process
                self.peak = max(self.peak, len(self.live))
        finally:
            if main:
                self.starting = False
                if self.deferred is not None:
                    number, self.deferred = self.deferred, None
                    end_command(number)
        return process

    def wait(self, process):
        try:
            return process.wait()
        finally:
            with self.lock:
                self.live.pop(process.pid, None)

    def end_all(self, number):
        """Stop new starts and kill every live child.

        The children are not waited for here: the handler may have interrupted
        a wait on one of them in the same thread, and that wait holds the lock a
        second wait would need. The waits under way reap the children.
        """
        with self.lock:
            self.stopping = number
            processes = list(self.live.values())
        for process in processes:
            process.kill()
        return len(processes)


CHILDREN = Children()


def end_command(number):
    ended = CHILDREN.end_all(number)
    print(f"crossings: ended by signal {signal.Signals(number).name}, killed {ended} "
          f"ngspice process(es)", file=sys.stderr)
    raise SystemExit(128 + number)


def end_on_signals():
    """Kill every ngspice child, then exit, on SIGTERM, SIGINT or SIGHUP; return the old handlers.

    Python runs the handler in the main thread only. Worker threads block
    nothing, so every child starts with the signal mask of a plain process.
    """
    def handler(number, frame):
        if CHILDREN.starting:
            CHILDREN.deferred = number
            return
        end_command(number)
    return {number: signal.signal(number, handler) for number in ENDING_SIGNALS}


def restore_signals(earlier):
    """Put back the handlers that end_on_signals replaced, and allow new starts."""
    for number, handler in earlier.items():
        signal.signal(number, handler)
    CHILDREN.stopping = None


def left_running(*folders):
    """Process ids of live ngspice processes whose working folder is inside one of folders."""
    folders = [str(Path(folder).resolve()) for folder in folders]
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
            cwd = os.readlink(entry / "cwd")
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        if name == "ngspice" and state != "Z" and any(
                cwd == folder or cwd.startswith(folder + os.sep) for folder in folders):
            found.append(int(entry.name))
    return sorted(found)


def refuse_left_running(folders):
    """Fail while an ngspice of an earlier, killed run still runs in one of the run folders."""
    running = left_running(*folders)
    if running:
        places = "; ".join(f"{pid} in {working_folder(pid)}" for pid in running)
        raise NgspiceError(f"ngspice process(es) of an earlier run that was killed still run "
                           f"in this command's run folders ({places}); end them first")


def working_folder(pid):
    try:
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return "a folder it has since left"


def run_deck(kit, folder, name, text):
    """Run one deck in batch mode in its folder and return the log text."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = prepare_folder(kit, folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    log.unlink(missing_ok=True)

    # Start ngspice with one thread and the kit's environment
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit.pdk:
        environment["PDK"] = kit.pdk
    command = [*launcher(), "ngspice"]
    if kit.ngbehavior:
        command += ["-D", f"ngbehavior={kit.ngbehavior}"]
    command += ["-b", "-o", log.name, "-r", deck.with_suffix(".raw").name, deck.name]
    with open(folder / f"{name}.out", "w") as output:
        process = CHILDREN.start(command, cwd=folder, env=environment, stdout=output,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        code = CHILDREN.wait(process)

    text = log.read_text(errors="replace") if log.exists() else ""
    text += (folder / f"{name}.out").read_text(errors="replace")
    if code != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {code}")
    fatal = FATAL.search(text)
    if fatal:
        raise NgspiceError(f"{deck}: {fatal.group(0).strip()}")
    if "icy-done" not in text:
        raise NgspiceError(f"{deck}: the control block did not finish")
    return text


def read_raw(path, names):
    """Read traces of an ngspice binary raw file as arrays, through spicelib."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: raw file missing")
    raw = RawRead(str(path), verbose=False)
    available = {name.lower(): name for name in raw.get_trace_names()}
    result = {}
    for name in ("time", *names):
        if name.lower() not in available:
            raise NgspiceError(f"{path}: no trace {name}")
        result[name] = np.real(np.asarray(raw.get_trace(available[name.lower()]).get_wave(),
                                          dtype=complex if name != "time" else float))
    return result


def read_vectors(path, names):
    """Named vectors of an ngspice binary raw file of real data.

    A device sweep writes a few hundred raw files of several megabytes each, so
    they are read straight into NumPy rather than through spicelib. The values
    agree exactly with spicelib's, which a test holds.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: raw file missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        variables = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
    except AttributeError:
        raise NgspiceError(f"{path}: raw header lacks its counts") from None
    if "complex" in re.search(r"^Flags:(.*)$", header, re.M).group(1):
        raise NgspiceError(f"{path}: complex data where a DC sweep is real")
    listing = header[header.index("Variables:") + len("Variables:"):].split("\n")
    found = {}
    for line in listing:
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            found[words[1].lower()] = int(words[0])
    if len(found) != variables:
        raise NgspiceError(f"{path}: {len(found)} variables listed, header says {variables}")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != variables * points:
        raise NgspiceError(f"{path}: {body.size} values, expected {variables * points}")
    table = body.reshape(points, variables)
    result = {}
    for name in names:
        # ngspice writes a device's voltage vectors as v(@...)
        key = next((key for key in (name.lower(), f"v({name.lower()})") if key in found), None)
        if key is None:
            raise NgspiceError(f"{path}: no trace {name}")
        result[name] = table[:, found[key]].copy()
    return result


def echoed(text, tag):
    """Values that a deck printed as 'tag key value' lines."""
    values = {}
    for match in re.finditer(rf"^{tag}\s+(\S+)\s+(\S+)\s*$", text, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def number(value):
    return f"{value:.6e}"
