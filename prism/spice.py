"""ngspice in batch mode: one deck in its own folder, one thread, its log checked and its figures read."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
# A safety net against a hung process only; every deck of the project finishes in well under it.
RUN_LIMIT_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# .meas lines carry their trig and targ times after the value
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:targ|trig|at|from|to)\s*=.*)?$")
# An op that converged only through ngspice's transient fallback counts as an error, because a node
# may be left floating or unsettled.
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"is not a valid .* line|^Undefined parameter|Unable to open|could not find a valid modelname|"
                   r"^Too (few|many) parameters for subcircuit|Transient op")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """A section of the kit's model file with a supply and a temperature."""
    name: str
    section: str
    vdd: float
    temp: float


TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
# The kit's section fs holds the slow nfet and the fast pfet.
SKEWED = Corner("fs_100C_1v60", "fs", 1.6, 100.0)


def models():
    """The kit's combined model file, which loads several times faster than libs.tech/ngspice's."""
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_file():
        raise SpiceError(f"no kit models at $PDK_ROOT/{MODELS}")
    return Path(root, MODELS)


def section(name, library=None):
    """The lines of one section of the kit's model file, its includes made absolute.

    ngspice takes about 7 s to select a section with .lib, against 0.4 s to read the same files
    as plain includes.
    """
    library = Path(library) if library else models()
    try:
        text = library.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"can't read {library}: {error.strerror}") from None
    lines, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            if inside or lines:
                raise SpiceError(f"{library} holds section {name} twice")
            inside = True
        elif keyword == ".endl" and inside:
            inside = False
            if not lines:
                raise SpiceError(f"section {name} of {library} is empty")
        elif inside and keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise SpiceError(f"section {name} of {library} includes {path}, which is missing")
            lines.append(f'.include "{path}"')
        elif inside and keyword in (".param", ".option", ".options"):
            lines.append(line.strip())
        elif inside:
            raise SpiceError(f"section {name} of {library} has a line this reader does not take: {line.strip()}")
    if inside:
        raise SpiceError(f"section {name} of {library} has no .endl")
    if not lines:
        raise SpiceError(f"{library} has no section {name}")
    return "\n".join(lines) + "\n"


def figures(text, pattern=FIGURE):
    """{name: value} of the lines 'name = value'. A value that is no finite number stays text.

    With pattern=MEASURE, the lines of .meas with their trig and targ times count too.
    """
    found = {}
    for line in text.split("\n"):
        if match := pattern.match(line):
            number = re.fullmatch(NUMBER, match[2]) and math.isfinite(float(match[2]))
            found[match[1].lower()] = float(match[2]) if number else match[2]
    return found


def figure(values, name, what="ngspice"):
    """The number `name` of figures(), or SpiceError if ngspice printed none."""
    if not values:
        raise SpiceError(f"{what}: ngspice printed no figure")
    if name not in values:
        raise SpiceError(f"{what}: ngspice printed no {name}")
    if isinstance(values[name], str):
        raise SpiceError(f"{what}: ngspice printed {name} = {values[name]}, which is no number")
    return values[name]


def check_log(text, temp=None, what="ngspice"):
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise SpiceError(f"{what}: {errors[0]}")
    if temp is not None:
        for temperature in TEMPERATURE.findall(text):
            if abs(float(temperature) - temp) > 0.01:
                raise SpiceError(f"{what} ran at {temperature} C, not {temp:g} C")


def run(deck, folder, temp=None, ngspice=("ngspice",), what="ngspice", check=True):
    """Write deck to folder/run.sp, run it there on one thread and return its log, checked unless
    the caller checks it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([*ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              errors="replace", timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise SpiceError(f"no {ngspice[0]} on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{what} did not finish in {RUN_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    try:
        if check:
            check_log(text, temp, what)
        if done.returncode:
            raise SpiceError(f"{what} exited with {done.returncode}")
    except SpiceError as error:
        raise SpiceError(f"{error} (see {folder / 'run.log'})") from None
    return text


def subckt_ports(path, name):
    """Ports of subcircuit `name` in a netlist, as written, with continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", Path(path).read_text(errors="replace"))
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise SpiceError(f"{path} has no subcircuit {name}")


def check_ports(path, cell):
    """The netlist must define the cell with the ports of the cell table, in that order."""
    ports = subckt_ports(path, cell.name)
    if [port.upper() for port in ports] != list(cell.ports):
        raise SpiceError(f"{path}: {cell.name} has the ports {' '.join(ports)}, the cell table {' '.join(cell.ports)}")
