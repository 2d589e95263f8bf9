import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import ROOT
from .files import write_atomic

SETTINGS = ROOT / "signoff" / "qsram.toml"
SETTINGS_SG13G2 = ROOT / "signoff" / "qsram_sg13g2.toml"
FLOORS = ("gmin", "abstol")
MARKER = "run complete"
BINARY = "ngspice"

# ngspice keeps going after most failures inside a control block and still exits with 0,
# so its log is searched for these lines as well.
ERRORS = re.compile(
    r"error:|simulation\(s\) aborted|simulation aborted|timestep too small|no such vector"
    r"|could not find a valid modelname|failed!|iteration limit reached|is not available or has zero length",
    re.I)
ERROR_AT_START = re.compile(r"^\s*(Error|Fatal)\b")
ASSIGNMENT = re.compile(r"^\s*[^\s=]+\s*=")
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
EXTRA = re.compile(r"=\s*(\S+)")


class SpiceError(RuntimeError):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def settings_file(kit):
    files = {"sky130": SETTINGS, "ihp-sg13g2": SETTINGS_SG13G2}
    if kit.name not in files:
        raise SpiceError(f"no sign-off configuration holds the simulator options of kit {kit.name!r}")
    return files[kit.name]


def options(kit, scale_floors=1.0):
    """The simulator .option string of the kit's sign-off configuration, with gmin and abstol scaled by scale_floors."""
    settings_path = settings_file(kit)
    try:
        settings = tomllib.loads(settings_path.read_text())
        text = settings["spice"]["options"]
    except FileNotFoundError:
        raise SpiceError(f"{settings_path} is missing, so the simulator options are unknown") from None
    except (KeyError, TypeError):
        raise SpiceError(f"{settings_path} has no [spice] options") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{settings_path} is not valid TOML: {error}") from None
    if not isinstance(text, str) or not text.strip():
        raise SpiceError(f"{settings_path}: [spice] options is not a string of options")
    if number(scale_floors) is None or scale_floors <= 0:
        raise SpiceError(f"the floor scale {scale_floors!r} is not a positive number")

    words = text.split()
    found = set()
    for index, word in enumerate(words):
        key, _, value = word.partition("=")
        if key.lower() not in FLOORS:
            continue
        if number(value) is None:
            raise SpiceError(f"{settings_path}: [spice] options gives {key} the value {value!r}")
        found.add(key.lower())
        words[index] = f"{key}={float(value) * scale_floors:g}"
    missing = [floor for floor in FLOORS if floor not in found]
    if missing:
        raise SpiceError(f"{settings_path}: [spice] options does not set {' and '.join(missing)}")
    return " ".join(words)


def values(text, wanted=()):
    """{name: value} of the 'name = value' lines of an ngspice log, which must be complete and clean."""
    lines = text.splitlines()
    for line in lines:
        if ERRORS.search(line) or ERROR_AT_START.match(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")

    found = {}
    for line in filter(ASSIGNMENT.match, lines):
        parsed = VALUE.match(line)
        if not parsed:
            raise SpiceError(f"ngspice printed a line that does not parse: {line.strip()}")
        name, value, extras = parsed.groups()
        if any(number(field) is None for field in [value, *EXTRA.findall(extras)]):
            raise SpiceError(f"ngspice printed a value that is not a number: {line.strip()}")
        name = name.lower()
        if name in found and found[name] != float(value):
            raise SpiceError(f"ngspice printed {name} twice, as {found[name]:g} and {float(value):g}")
        found[name] = float(value)

    if MARKER not in (line.strip() for line in lines):
        raise SpiceError(f"the ngspice output is truncated, it lacks the closing '{MARKER}' line")
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def with_marker(body):
    """The deck body with the end-of-run echo added as the last command of its control block."""
    lines = body.rstrip("\n").splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends or not any(line.strip().lower() == ".control" for line in lines[:ends[-1]]):
        raise SpiceError("the deck body has no .control block to close with the end-of-run echo")
    lines.insert(ends[-1], f"echo {MARKER}")
    return "\n".join(lines) + "\n"


def prepare(folder):
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise SpiceError(f"run folder {folder} is already in use, each run needs a fresh one")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck(deck_body, kit, process, temp, mismatch=False, seed=None, scale_floors=1.0):
    """The whole deck as the runner writes it: title, models, options, temperature, body and end."""
    if mismatch and seed is None:
        raise SpiceError(f"{kit.name} {process}: a mismatch run needs a fixed seed")

    # The seed is given as .option seed in the deck. A set rndseed line in .spiceinit left the
    # mismatch draws of the kit's agauss() changing from run to run.
    return "\n".join([
        f"stile-sizer {kit.name} {kit.sections(process, mismatch)} {temp:g} C",
        *kit.model_lines(process, mismatch),
        f".option {options(kit, scale_floors)}",
        *([f".option seed={int(seed)}"] if seed is not None else []),
        f".temp {temp:g}",
        with_marker(deck_body).rstrip("\n"),
        ".end",
        "",
    ])


def run(deck_body, kit, process, temp, folder, mismatch=False, seed=None, scale_floors=1.0, wanted=()):
    text = deck(deck_body, kit, process, temp, mismatch, seed, scale_floors)
    folder = prepare(folder)
    write_atomic(folder / ".spiceinit", "\n".join(kit.spiceinit_lines()) + "\n")
    write_atomic(folder / "deck.spice", text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    binary = shutil.which(BINARY, path=environment.get("PATH", ""))
    if binary is None:
        raise SpiceError(f"the simulator {BINARY} is not on PATH")

    # Run without a time-out, since the deck bounds the run by its own step and iteration limits.
    try:
        result = subprocess.run([binary, "-b", "deck.spice"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"the simulator {BINARY} could not be started: {error}") from None
    write_atomic(folder / "ngspice.log", result.stdout)

    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-5:])
        raise SpiceError(f"{BINARY} exited with status {result.returncode} in {folder}:\n{tail}")
    try:
        return values(result.stdout, wanted)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from None


def read_raw(path):
    """(names, [point, variable] array) of a real binary raw file as ngspice's write command makes it."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice wrote no raw file") from None
    start = data.find(b"Binary:\n")
    if start < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:start].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        name, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[name.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header gives no number of variables or points") from None
    if "complex" in fields.get("flags", "").lower():
        raise SpiceError(f"{path}: holds complex values, a real analysis was expected")
    try:
        listed = header[header.index("Variables:") + 1:]
    except ValueError:
        raise SpiceError(f"{path}: the header lists no variables") from None
    names = [line.split()[1].lower() for line in listed if len(line.split()) >= 3]
    if len(names) != count:
        raise SpiceError(f"{path}: the header lists {len(names)} variables where it counts {count}")
    body = data[start + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of values where {count} variables at {points} points need "
                         f"{8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: holds a value that is not a finite number")
    return names, values
