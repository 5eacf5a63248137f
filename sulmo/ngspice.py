# ==============================================================================
# ngspice.py                   Bench decks run through batch ngspice
# ==============================================================================
"""Write a bench deck around the signoff header and netlist, run it, read vectors."""

import math
import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# Log lines that mean the run cannot be trusted, lower case. ngspice reports an
# ignored instance line, an unknown command or a missing vector with exit code 0.
FATAL_TEXT = ("fatal", "simulation interrupted", "no simulations run", "simulation(s) aborted",
              "timestep too small", "singular matrix", "undefined parameter",
              "cannot compute substitute", "no such command", "no such vector",
              "is not a valid", "can't find model", "could not find")


def cpu_seconds(children=True):
    """CPU time of this process, and of the simulators it started when `children`."""
    used = resource.getrusage(resource.RUSAGE_SELF)
    total = used.ru_utime + used.ru_stime
    if children:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        total += used.ru_utime + used.ru_stime
    return total


def project_root():
    return Path(__file__).resolve().parent.parent


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        missing = [key for key in ENVIRONMENT if not os.environ.get(key, "").strip()]
        if missing:
            raise SimulationError("bench needs " + ", ".join(missing)
                                  + " in the environment (run it through signoff)")

        values = {}
        for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            text = os.environ[key]
            try:
                values[key] = float(text)
            except ValueError:
                raise SimulationError(f"{key} is not a number: {text!r}") from None
            if not math.isfinite(values[key]):
                raise SimulationError(f"{key} is not finite: {text!r}")

        paths = {key: Path(os.environ[key]).expanduser().resolve()
                 for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[key].is_file():
                raise SimulationError(f"{key} names {paths[key]}, which is not a file")
        try:
            paths["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
        except OSError as exc:
            raise SimulationError(f"SIGNOFF_DIR {paths['SIGNOFF_DIR']} "
                                  f"cannot be made: {exc}") from exc

        return cls(name=os.environ["SIGNOFF_CORNER"].strip(),
                   vdd=values["SIGNOFF_VDD"],
                   temp=values["SIGNOFF_TEMP"],
                   seed=os.environ.get("SIGNOFF_SEED", ""),
                   header=paths["SIGNOFF_HEADER"],
                   netlist=paths["SIGNOFF_NETLIST"],
                   workdir=paths["SIGNOFF_DIR"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def write_deck(corner, name, circuit, analysis, probes, includes=(), options=""):
    """Return the path of a deck that saves `probes` to NAME.dat with wrdata."""
    top = project_root()
    lines = [f"* {name} bench at corner {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {top / inc}" for inc in includes]
    lines += [".options method=trap " + options, circuit.strip(), ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "option noinit", "save " + " ".join(probes), analysis,
              f"wrdata {name}.dat " + " ".join(probes),
              ".endc", ".end", ""]
    path = corner.workdir / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run(corner, name, circuit, analysis, probes, includes=(), options="", timeout=3600):
    """Run one analysis and return {'time' or sweep: array, probe: array}."""
    probes = list(probes)
    if not probes:
        raise SimulationError(f"{name}: no probes to save")
    deck = write_deck(corner, name, circuit, analysis, probes, includes, options)
    data = corner.workdir / f"{name}.dat"
    if data.exists():
        data.unlink()

    run_deck(corner, name, deck, timeout)
    return read_wrdata(data, len(probes), probes)


def run_deck(corner, name, deck, timeout=3600, paused=False):
    """Run a written deck in batch mode, keep its log as NAME.log, and check it.

    A `paused` deck stops its transient for checks and resumes it. Each pause
    prints "simulation interrupted", which the check takes as fatal, so one
    such line a met stop condition is dropped before the check.
    """
    try:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=corner.workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s") from exc
    except OSError as exc:
        raise SimulationError(f"{name}: ngspice could not be started: {exc}") from exc
    (corner.workdir / f"{name}.log").write_text(result.stdout)

    check_log(name, result.returncode, without_pauses(result.stdout) if paused else result.stdout)
    return result.stdout


def without_pauses(text):
    """The log less one "simulation interrupted" line for each met stop condition."""
    lines = text.splitlines()
    pauses = sum("condition met: stop" in line.lower() for line in lines)
    kept = []
    for line in lines:
        if pauses and line.strip().lower() in ("simulation interrupted",
                                               "tran simulation interrupted"):
            pauses -= 1
            continue
        kept.append(line)
    return "\n".join(kept)


def check_log(name, returncode, text):
    fatal = []
    for line in text.splitlines():
        line = line.strip()
        lower = line.lower()
        if lower.startswith("error") or any(key in lower for key in FATAL_TEXT):
            fatal.append(line)
    if returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit code {returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail}")


def read_wrdata(path, count, probes=None):
    """Read wrdata's single-scale table with a header row of vector names.

    Columns are keyed by `probes` when given, else by the header names. A complex
    vector comes as a real and an imaginary column under one name and is joined.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    if probes is not None and len(probes) != count:
        raise SimulationError(f"{count} columns expected but {len(probes)} probes named")

    lines = path.read_text(errors="replace").splitlines()
    names = lines[0].split() if lines else []
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: table holds no rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: table is garbled: {exc}") from exc

    if len(names) != table.shape[1]:
        raise SimulationError(f"{path}: {len(names)} names in the header "
                              f"but {table.shape[1]} columns of data")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: table holds NaN or infinite values")

    # complex vectors take two columns each
    if len(names) == 2 * count + 1 and names[1::2] == names[2::2]:
        columns = [table[:, 0]] + [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
                                   for k in range(count)]
        names = [names[0]] + names[1::2]
    elif len(names) == count + 1:
        columns = [table[:, k] for k in range(count + 1)]
    else:
        raise SimulationError(f"{path}: expected {count} vectors after the scale, "
                              f"found the columns {' '.join(names)}")

    keys = [names[0]] + (list(probes) if probes is not None else names[1:])
    return dict(zip(keys, columns))
