# ngspice batch runs

import os
import re
import resource
import shutil
import signal
import subprocess
from pathlib import Path

COMPLETE_MARKER = "SIBRA_RUN_COMPLETE"
KIT = "ihp-sg13g2"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(
    r"^\s*(?:Error\b|ERROR\b|Fatal\b|error:)|Timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|IC on non-existent node|Unable to open input file|no such command|"
    r"^\s*\.?meas\w*\s.*failed!|^\s*\w+\s*=\s*failed\s*$|"
    r"singular matrix|stepping failed|Transient op started|could not find a valid modelname|unknown subckt",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def spiceinit_source():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"the kit's start-up file {source} is missing")
    return source


def prepare_folder(folder):
    """Make folder ready for ngspice and return the environment to run it in."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK=KIT)

    # use the caller's start-up file when one is given
    userinit = environment.get("SPICE_USERINIT_DIR")
    if userinit:
        if not (Path(userinit) / ".spiceinit").is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR={userinit} holds no .spiceinit")
        return environment

    # copy the kit's start-up file beside the deck
    shutil.copyfile(spiceinit_source(), folder / ".spiceinit")
    return environment


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice log {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"ngspice log {path} is empty")
    if COMPLETE_MARKER not in text:
        raise SimulationError(f"ngspice log {path} is truncated: {COMPLETE_MARKER} never printed")
    return text


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def parse_values(text):
    """Every 'name = number' line as {name in lower case: [values]}; a line that is not a number raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        token = match[2]
        if not NUMBER.fullmatch(token):
            raise SimulationError(f"garbled value in line {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(token))
    return found


def figures(text, names):
    """The last value of each wanted name; a name that is absent raises."""
    found = parse_values(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return {name: found[name.lower()][-1] for name in names}


def check_log(text, where="ngspice log"):
    problems = errors(text)
    if problems:
        raise SimulationError(f"{where}: {problems[0]}")
    parse_values(text)
    return text


class Ngspice:
    """Runs decks in one folder and keeps the CPU time that ngspice used."""

    def __init__(self, folder, timeout_s=120, cpu_limit_s=None):
        self.folder = Path(folder)
        self.timeout_s = timeout_s
        self.cpu_limit_s = cpu_limit_s
        self.cpu_s = 0.0
        self.runs = 0
        self.environment = prepare_folder(self.folder)

    def run(self, deck):
        deck = Path(deck)
        if not deck.is_absolute():
            deck = self.folder / deck
        text = deck.read_text()
        if not re.search(r"(?im)^\s*set\s+num_threads\s*=\s*1\s*$", text):
            raise SimulationError(f"{deck} does not set num_threads=1 in its .control block")
        if COMPLETE_MARKER not in text:
            raise SimulationError(f"{deck} never echoes {COMPLETE_MARKER}")

        # run it and charge the child's CPU time
        log = deck.with_suffix(".log")
        log.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with log.open("w") as output:
                done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.environment,
                                      stdout=output, stderr=subprocess.STDOUT, timeout=self.timeout_s,
                                      preexec_fn=self.limit_cpu if self.cpu_limit_s else None)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past its guard of {self.timeout_s} s on {deck}") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.runs += 1

        # A CPU limit stops ngspice with SIGXCPU, or SIGKILL at the hard limit
        if self.cpu_limit_s and done.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
            raise SimulationError(f"ngspice was stopped at its limit of {self.cpu_limit_s} s of CPU on {deck}")

        # accept only a complete, clean log, naming the first error if there is one
        if log.is_file():
            problems = errors(log.read_text(errors="replace"))
            if problems:
                raise SimulationError(f"{log}: {problems[0]}")
        text = check_log(read_log(log), str(log))
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with code {done.returncode} on {deck}")
        return text


    def limit_cpu(self):
        """Set in the child before ngspice starts, so that only ngspice is limited."""
        resource.setrlimit(resource.RLIMIT_CPU, (self.cpu_limit_s, self.cpu_limit_s + 10))


def run(deck, folder, timeout_s=120):
    return Ngspice(folder, timeout_s).run(deck)
