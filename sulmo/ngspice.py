# ==============================================================================
# ngspice.py                   Bench decks run through batch ngspice
# ==============================================================================
"""Write a bench deck around the signoff header and netlist, run it, read vectors."""

import math
import os
import resource
import subprocess
import sys
import time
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


# ngspice's note when Newton, gmin stepping and source stepping have all failed
# and it looks for the operating point by a transient from zero state instead.
TRANSIENT_OP = "transient op started"
POLL_SECONDS = 0.5

# Nudges for a whole-loop or ring deck whose operating point is ill-conditioned
# (ring, phase buffers and divider latches near their trip points). Scratch
# sweeps of the loop bench's start, run-in and short decks at the three
# corners, the preset moved by up to 4 mV, found Newton, gmin and source
# stepping failing in 1 of 84 runs as written and in 1 of 84 with a 1 Tohm
# shunt on every node, never both for one deck; the fallback then ran a 10 us
# transient of the running loop, past the loop bench's hour at ff. The shunts
# draw at most 3.3 pA a volt, which moves the 26.5 pF filter by under 40 uV in
# a 300 ns run.
SHUNT_NUDGES = (".options rshunt=1e12", ".options rshunt=3e11")


def run_deck(corner, name, deck, timeout=3600, paused=False, nudges=()):
    """Run a written deck in batch mode, its log written to NAME.log, and check it.

    A `paused` deck stops its transient for checks and resumes it. Each pause
    prints "simulation interrupted", which the check takes as fatal, so one
    such line a met stop condition is dropped before the check.

    `nudges` are extra .options lines, tried in turn when the operating point
    falls back on ngspice's transient from zero state: such a run is stopped at
    that note, or not kept if it ended first, and started again with the next
    line added. With none left the run fails. Without nudges the fallback is
    let run.
    """
    deck = Path(deck)
    text = deck.read_text()
    if nudges and "\n.control\n" not in text:
        raise SimulationError(f"{name}: the deck has no .control line to put a nudge before")
    attempts = [""] + list(nudges)
    for number, extra in enumerate(attempts):
        if extra:
            deck.write_text(text.replace("\n.control\n", f"\n{extra}\n.control\n", 1))
        watch = bool(nudges)
        returncode, output, fell_back = _run_ngspice(corner, name, deck, timeout, watch)
        if not fell_back:
            break
        tried = ", ".join(repr(line or "as written") for line in attempts[:number + 1])
        print(f"{name}: operating point fell back on the transient from zero state "
              f"({tried})", file=sys.stderr, flush=True)
    else:
        raise SimulationError(f"{name}: no operating point by Newton, gmin or source stepping "
                              f"with any of {len(attempts)} option sets")

    check_log(name, returncode, without_pauses(output) if paused else output)
    return output


def _run_ngspice(corner, name, deck, timeout, watch):
    """One batch run; returns exit code, log, and whether it was stopped at the fallback."""
    log = corner.workdir / f"{name}.log"
    try:
        with open(log, "w") as sink:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.workdir,
                                       stdout=sink, stderr=subprocess.STDOUT)
    except OSError as exc:
        raise SimulationError(f"{name}: ngspice could not be started: {exc}") from exc
    deadline = time.monotonic() + timeout
    fell_back = False
    with open(log, errors="replace") as source:
        seen = ""
        while True:
            try:
                process.wait(timeout=POLL_SECONDS)
                break
            except subprocess.TimeoutExpired:
                pass
            if watch:
                seen += source.read()
                fell_back = TRANSIENT_OP in seen.lower()
                seen = seen[-len(TRANSIENT_OP):]
            if fell_back or time.monotonic() > deadline:
                process.kill()
                process.wait()
                if not fell_back:
                    raise SimulationError(f"{name}: ngspice ran over {timeout} s")
                break
    text = log.read_text(errors="replace")
    fell_back = watch and TRANSIENT_OP in text.lower()
    return process.returncode, text, fell_back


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
