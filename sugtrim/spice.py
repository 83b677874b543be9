"""ngspice runner"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_LIB = Path("libs.tech", "combined", "sky130.lib.spice")
SAFETY_SECONDS = 4 * 3600

# The kit's models expect ngspice's HSPICE compatibility mode, which can only be set
# before the deck is parsed, so every run folder gets its own .spiceinit.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]()]*)\s*=\s*(.*?)\s*$")
EXTRA = re.compile(r"^(\S+?)(?:\s+[A-Za-z_]\w*\s*=\s*\S+)*$")
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# ngspice's own resource report, which shares the figure form
REPORT_LINES = re.compile(r"^\s*Stack\s*=\s*\d+\s+bytes\.?\s*$")

ERRORS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"\berror\b", r"\bfatal\b", r"\bfailed\b", r"\baborted\b", r"\binterrupted\b",
    r"singular", r"timestep too small", r"no such vector", r"not a valid",
    r"is not available", r"\bignored\b", r"unknown (subckt|model|device|parameter)",
    r"could not", r"can't", r"cannot", r"no convergence",
)]


class SpiceError(RuntimeError):
    """An ngspice run or model library that cannot be used."""


class Figures(dict):
    """Figures of one log: name -> last value printed, and every value in `every`."""

    def __init__(self):
        super().__init__()
        self.every: dict[str, list[float]] = {}


def parse_number(text: str) -> float:
    """Value of a SPICE number (1.5e-3, 2.2u, 10meg); anything else raises ValueError."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def parse_figures(text: str) -> Figures:
    """Every `name = number` line of an ngspice log.

    A measure's trailing pairs (at=, targ=, trig=) are allowed and dropped. A name
    printed more than once keeps its last value in the mapping, and all its values
    in order in Figures.every. A line of that form whose number does not parse
    (nan, inf, a complex pair, text) raises SpiceError.
    """
    figures = Figures()
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or REPORT_LINES.match(line):
            continue
        name, rest = match.groups()
        extra = EXTRA.match(rest)
        try:
            if not extra:
                raise ValueError(rest)
            value = parse_number(extra.group(1))
        except ValueError:
            raise SpiceError(f"line {number}: figure {name} has no number: {line.strip()!r}") from None
        figures[name] = value
        figures.every.setdefault(name, []).append(value)
    return figures


def logical_lines(text: str) -> list[str]:
    """Lines of a SPICE netlist with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that report an error, figure lines and the title aside."""
    found = []
    for line in text.splitlines():
        if FIGURE.match(line) or line.startswith("Circuit:"):
            continue
        if any(pattern.search(line) for pattern in ERRORS):
            found.append(line.strip())
    return found


def lib_section(lib_path: str | Path, section: str) -> list[str]:
    """The .param and .include lines of one section of a .lib file, include paths absolute.

    An unreadable file, an unknown section, a missing included file or any other
    statement inside the section raises SpiceError.
    """
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text()
    except OSError as error:
        raise SpiceError(f"{lib_path}: cannot read ({error.strerror})") from None
    base = lib_path.resolve().parent
    wanted = section.lower()

    lines = []
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == wanted
            continue
        if keyword == ".endl":
            if lines:
                return lines
            break
        if keyword == ".param":
            lines.append(line)
        elif keyword == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = base / path
            if not path.is_file():
                raise SpiceError(f"{lib_path}:{number}: included file {path} is missing")
            lines.append(f".include {path}")
        else:
            raise SpiceError(f"{lib_path}:{number}: unexpected line in section {section}: {line}")
    raise SpiceError(f"{lib_path}: no section {section}" if not inside else f"{lib_path}: section {section} is empty or not closed")


def corner_header(spec_or_kit_path, process: str, temp: float, mismatch: bool = False) -> str:
    """Model lines of one process corner (section PROCESS or PROCESS_mm) and its .temp line.

    The first argument is a Spec, a kit folder ($PDK_ROOT/sky130A) or the model library itself.
    """
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    if hasattr(spec_or_kit_path, "model_lib"):
        lib = Path(spec_or_kit_path.model_lib)
    else:
        lib = Path(spec_or_kit_path)
        if lib.is_dir():
            lib = lib / MODEL_LIB
    section = f"{process}_mm" if mismatch else process
    lines = lib_section(lib, section)
    return "\n".join([f"* models {section}", *lines, f".temp {temp:g}"]) + "\n"


def run(deck_text: str, folder: str | Path, safety_seconds: float = SAFETY_SECONDS,
        expect: tuple[str, ...] | list[str] = (), seed: int | None = None) -> Figures:
    """Run one deck in batch mode in its own folder and return its figures.

    The folder receives deck.sp, .spiceinit and run.log. The deck must hold
    `set num_threads=1`. A seed goes into the deck as `.option seed`, because
    the kit draws its mismatch while the deck is parsed, before any control
    line or .spiceinit's rndseed can reach it. A non-zero exit, an error line in the log, a garbled figure
    or a missing expected figure raises SpiceError. safety_seconds only ends a hung
    ngspice, which also raises.
    """
    threads = THREADS.findall(deck_text)
    if threads != ["1"]:
        raise SpiceError("deck must set num_threads=1 exactly once" if not threads
                         else f"deck sets num_threads to {', '.join(threads)}, expected 1 once")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice not found on PATH")

    # write the run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    if seed is not None:
        title, _, rest = deck_text.partition("\n")
        deck_text = f"{title}\n.option seed={int(seed)}\n{rest}"
        (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = folder / "run.log"

    # run ngspice
    with open(log_path, "w") as log:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=safety_seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SpiceError(f"{folder}: ngspice still running after {safety_seconds:g} s, ended") from None

    # judge the log
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"{folder}: ngspice exited with {code}, see {log_path}")
    errors = log_errors(text)
    if errors:
        raise SpiceError(f"{folder}: ngspice reported: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    figures = parse_figures(text)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{folder}: figures not printed: {', '.join(missing)}")
    return figures
