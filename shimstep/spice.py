"""ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERRORS = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*|"
                    r".*could not find a valid modelname.*|.*unknown subckt.*|.*simulation\(s\) aborted.*|"
                    r".*unable to open input file.*|.*mismatched xspice/co-simulator input counts.*)$")


class SimulationError(RuntimeError):
    pass


def command(main, name):
    """Run a command bench's main; a simulation or measurement error fails the bench with its reason."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"{name}: {error}")


def folder():
    """The run folder that signoff gives a command bench."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise SimulationError("SIGNOFF_DIR is not set: run this bench through signoff")
    return Path(name)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def write_spiceinit(where):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (where / ".spiceinit").write_text("\n".join(lines) + "\n")


def prelude(title):
    """Title, corner header and cells, as every generated deck starts."""
    return "\n".join([title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"])


def include(*names):
    return "\n".join(f".include {ROOT / name}" for name in names)


SOA_LINE = re.compile(r"OSDI\(debug\) (\S+): \S+: (V\w+)=\S+ has exceeded")


def run(deck, where, name, minutes=30):
    """Run one deck in batch mode and return its log and the SOA excesses it reported.

    The kit's models print an SOA line on every evaluation, so those lines are counted as they
    arrive, one for each device and quantity, and kept out of the log."""
    write_spiceinit(where)
    path = where / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    kept, excesses = [], set()
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=where, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    timer = threading.Timer(60 * minutes, process.kill)
    timer.start()
    try:
        for line in process.stdout:
            found = SOA_LINE.search(line)
            if found:
                excesses.add(found.groups())
            else:
                kept.append(line)
        process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    text = "".join(kept)
    (where / f"{name}.log").write_text(text)
    if timed_out:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")
    found = ERRORS.findall(text)
    if process.returncode or found:
        raise SimulationError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(found[:3]) or text[-400:]}")
    return text, excesses


def values(text, names):
    """Named numbers echoed as `name = number`; a missing one fails."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise SimulationError(f"no value printed for {name}")
        found[name] = float(match[-1])
    return found


def read_table(path, columns):
    """A wrdata file written with wr_singlescale: time, then one column for each saved vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(columns):
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {1 + len(columns)}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


def read_named(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: time, then each vector by its name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise SimulationError(f"{path.name} has no header of vector names")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(set(names)) != len(names):
        raise SimulationError(f"{path.name} has {data.shape[1]} columns under {len(names)} names")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}
