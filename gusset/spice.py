"""ngspice runs and figures"""

from __future__ import annotations

import csv
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[1]
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# Simulation defaults. Iteration limits end a run that can't converge, and the time-out only guards against a hang.
OPTIONS = {"gmin": 1e-15, "abstol": 1e-15, "itl1": 100, "itl2": 50, "itl4": 10}
SEED = 1
TIMEOUT_SECONDS = 300

# The kit's ngspice settings, then one thread and a fixed seed
SPICEINIT = f"""set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed={SEED}
"""

# Lines that void a run. ngspice can print these and still exit with 0, so read every line except the
# echoed title.
TROUBLE = re.compile(r"\b(error|aborted|interrupted|failed)\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A simulation that could not run, or output or values that can't be read."""


def model_library() -> Path:
    """The kit's combined model library."""
    return kit.pdk_file(MODELS, SpiceError)


def sections(library: Path) -> list[str]:
    """The .lib sections that a model library defines."""
    found = re.findall(r"^\.lib\s+(\S+)\s*$", library.read_text(), re.MULTILINE | re.IGNORECASE)
    return [name.lower() for name in found]


def header(corner: str = "tt", temp: float = 25, params: dict | None = None, options: dict | None = None) -> str:
    """Model, temperature, option and parameter lines for one corner."""
    library = model_library()
    if corner not in sections(library):
        raise SpiceError(f"{library} has no section {corner!r}")

    # Take the defaults, and refuse a gmin or abstol above them
    chosen = {**OPTIONS, **(options or {})}
    for name in ("gmin", "abstol"):
        if not chosen[name] <= OPTIONS[name]:
            raise SpiceError(f"{name} = {chosen[name]} is above {OPTIONS[name]}")

    lines = [f".lib {library} {corner}", f".temp {temp}"]
    lines.append(".option " + " ".join(f"{name}={value}" for name, value in chosen.items()))
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run(deck: str, folder: str | Path, corner: str = "tt", temp: float = 25, params: dict | None = None,
        options: dict | None = None, timeout: float = TIMEOUT_SECONDS) -> str:
    """Run a deck in batch mode in its own folder, and return what ngspice printed.

    The deck's first line is its title, and the models, temperature, options and parameters go in
    below it. The run fails on a missing ngspice, a non-zero exit, a time-out or a line of trouble.
    """
    title, _, body = deck.partition("\n")
    if not title.strip():
        raise SpiceError("the deck has no title line")
    return execute(title + "\n" + header(corner, temp, params, options) + body, folder, timeout)


def execute(deck: str, folder: str | Path, timeout: float = TIMEOUT_SECONDS) -> str:
    """Run a whole deck in batch mode in its own folder, and return what ngspice printed.

    The run fails on a missing ngspice, a non-zero exit, a time-out or a line of trouble.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on the PATH")

    # Write the deck, its settings and its log in the run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)

    # Run it
    try:
        finished = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    output = finished.stdout + finished.stderr
    (folder / "run.log").write_text(output)

    # Check the exit and every line
    if finished.returncode != 0:
        raise SpiceError(f"ngspice exited with {finished.returncode} in {folder}; see run.log")
    trouble = [line.strip() for line in output.splitlines()
               if TROUBLE.search(line) and not line.startswith("Circuit:")]
    if trouble:
        raise SpiceError(f"ngspice reported trouble in {folder}: {trouble[0]}")
    return output


def joined(text: str) -> list[str]:
    """The lines of a SPICE or CDL file, each + continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def figure_lists(output: str, names: list[str]) -> dict[str, list[float]]:
    """Every value printed as "name = number" under each name, in order; each name at least once."""
    found = {}
    for name in names:
        pattern = rf"^\s*{re.escape(name)}\s*=(.*)$"
        texts = [text.strip() for text in re.findall(pattern, output, re.MULTILINE)]
        if not texts:
            raise SpiceError(f"{name} is not printed")
        values = []
        for text in texts:
            try:
                value = float(text)
            except ValueError:
                raise SpiceError(f"{name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{name} = {text} is not a finite number")
            values.append(value)
        found[name] = values
    return found


def figures(output: str, names: list[str]) -> dict[str, float]:
    """The value printed as "name = number" under each name, which must be printed once."""
    found = {}
    for name, values in figure_lists(output, names).items():
        if len(values) != 1:
            raise SpiceError(f"{name} is printed {len(values)} times, not once")
        found[name] = values[0]
    return found


def documents(config: str | Path) -> list[tuple[Path, dict]]:
    """A sign-off configuration, relative to the project's root, and every file that it includes, read."""
    found, queue, seen = [], [ROOT / config], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            document = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise SpiceError(f"can't read {path}: {error}") from None
        included = document.get("include", [])
        queue += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        found.append((path, document))
    return found


def corners(config: str | Path) -> list[dict]:
    """Every [[corner]] table of a configuration and the files it includes, in order."""
    found = []
    for path, document in documents(config):
        entries = document.get("corner", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SpiceError(f"{path}: corner is not a list of tables")
        found += entries
    return found


def check_corner(entry: dict, where: str | Path) -> dict:
    """A corner table that holds the process, vdd and temp that a run needs, or an error that says what it lacks."""
    name = entry.get("name")
    if not isinstance(entry.get("process"), str) or not entry["process"]:
        raise SpiceError(f"corner {name!r} in {where} has no process")
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SpiceError(f"corner {name!r} in {where} has {key} = {value!r}, not a number")
    if not entry["vdd"] > 0:
        raise SpiceError(f"corner {name!r} in {where} has vdd = {entry['vdd']}, not above 0")

    # Check the corner's own parameters, such as the rated workload's clock_period
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpiceError(f"corner {name!r} in {where} has params = {params!r}, not a table")
    for key, value in params.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SpiceError(f"corner {name!r} in {where} has the parameter {key} = {value!r}, not a number")
        if key == "vdd":
            raise SpiceError(f"corner {name!r} in {where} sets vdd among its params, where it is the corner's own key")
    return entry


def corner_params(entry: dict) -> dict:
    """The .param values of a run at a checked corner: vdd and the corner's own parameters."""
    return {"vdd": entry["vdd"], **entry.get("params", {})}


def values_table(values: str | Path) -> list[dict]:
    """The lines of signoff's spec/values.csv, which must hold the columns row, where, value, unit and netlist."""
    values = Path(values)
    columns = {"row", "where", "value", "unit", "netlist"}
    try:
        with values.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if not columns <= set(reader.fieldnames or []):
                raise SpiceError(f"{values} lacks the columns {sorted(columns)}")
            return list(reader)
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"can't read {values}: {error}") from None


def spec_rows(config: str | Path, figure: str) -> list[str]:
    """The spec rows of a sign-off configuration, with its included files, that hold a figure."""
    rows = [spec["name"] for _, document in documents(config) for spec in document.get("spec", [])
            if spec.get("figure") == figure]
    if not rows:
        raise SpiceError(f"no spec row of {ROOT / config} holds {figure}")
    return rows


def signoff_value(values: str | Path, config: str | Path, bench: str, figure: str, corner: str,
                  netlist: str = "layout") -> float:
    """A bench's figure at one corner from signoff's spec/values.csv, on the layout or the schematic."""
    rows = spec_rows(config, f"{bench}.{figure}")
    table = values_table(values)

    # Pick the lines
    lines = [line for line in table
             if line["row"] in rows and line["where"] == corner and line["netlist"] == netlist]
    if not lines:
        raise SpiceError(f"{values} has no {netlist} value of {bench}.{figure} at {corner}")

    # Read the value, which each row that holds the figure must agree on
    found = set()
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SpiceError(f"{values}: {line['row']} at {corner} is {line['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{values}: {line['row']} at {corner} is {line['value']!r}, not a finite number")
        found.add(value)
    if len(found) != 1:
        raise SpiceError(f"{values} holds {len(found)} values of {bench}.{figure} at {corner}")
    return found.pop()
