"""Shared parts of Letherm's command benches (run by signoff, one corner and
sample a run): the run's settings from signoff's environment, the deck's
pieces, one ngspice run, and the waveform arithmetic the benches need.

A bench prints only its figures as "name = number"; everything else goes to
files in $SIGNOFF_DIR. Any failure to run or to read ends the bench with a
clear message and a non-zero exit.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    """A bench that cannot run or cannot read what it ran."""


def fail(bench, message):
    print(f"{bench}: error: {message}", file=sys.stderr)
    sys.exit(2)


def settings():
    """The run's corner settings, from signoff's environment."""
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set: run this bench through signoff (signoff sim signoff/letherm.toml BENCH)")
        env[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key} names {env[key]}, which does not exist")
    env["VDD"] = float(env["SIGNOFF_VDD"])
    env["DIR"] = Path(env["SIGNOFF_DIR"])
    return env


def project_file(relative):
    """A file of the project, which must exist."""
    path = ROOT / relative
    if not path.is_file():
        raise BenchError(f"{relative} is missing (looked in {ROOT}); build it first (make netlists cosim)")
    return path


def level_text(relative):
    """A SPICE level above the leaves (spice/letherm_afe.spice), without its .include
    lines: the leaves come from signoff's netlist of the cells."""
    lines = project_file(relative).read_text().splitlines()
    return "\n".join(line for line in lines if not re.match(r"\s*\.include\b", line, re.I)) + "\n"


def statements(text):
    """SPICE statements with their continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def ic_holds(netlist, level, top, control):
    """Switches that hold each .ic node of the cells at its value while the node `control` is
    high: ngspice keeps .ic nodes only in a transient's operating point, while an op or ac
    analysis has .nodeset hints alone, which its gmin stepping drops (design failures, "Flip-flops
    of the kit's cells at the operating point"). Each held state is one that the cell's latch keeps
    by itself, so the hold carries no current once it is reached. netlist: the cells' SPICE
    text; level: the SPICE level that instantiates them (letherm_afe) as `top`. A .ic line in
    a cell that the level does not instantiate at its top, or a value that is not a number,
    is an error."""
    cells, current = {}, None
    for line in statements(netlist):
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            current = match.group(1).lower()
        elif re.match(r"\s*\.ends\b", line, re.I):
            current = None
        elif re.match(r"\s*\.ic\b", line, re.I):
            if current is None:
                raise BenchError(f"a .ic line outside any cell in the netlist: {line.strip()}")
            cells.setdefault(current, []).extend(re.findall(r"v\(([^)\s]+)\)\s*=\s*(\S+)", line, re.I))
    instances = {}
    for line in statements(level):
        words = line.split()
        if words and words[0][0] in "xX" and "=" not in words[-1]:
            instances.setdefault(words[-1].lower(), []).append(words[0].lower())
    lines = []
    for cell, nodes in cells.items():
        if cell not in instances:
            raise BenchError(f"{cell} has .ic nodes but the level above does not instantiate it at its top: no hold for them")
        for inst in instances[cell]:
            for node, value in nodes:
                try:
                    volts = float(value)
                except ValueError:
                    raise BenchError(f"{cell}: .ic v({node}) = {value} is not a number") from None
                k = len(lines)
                lines.append(f"vhold{k} hold{k} 0 dc {volts:g}\nshold{k} {top}.{inst}.{node} hold{k} {control} 0 lt_hold")
    lines.append(".model lt_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12")
    return "\n".join(lines) + "\n"


def ngspice(deck, log):
    """Run one deck in batch mode; any error in its log fails the bench."""
    deck, log = Path(deck), Path(log)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    # "Dynamic gmin stepping failed" is a step that ngspice recovers from (it goes on to
    # source stepping); a failure that stands ends in one of the other messages.
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)\berror\b|\bfailed\b|cannot open|singular matrix|timestep too small|aborted", line)
           and not re.search(r"(?i)no error|stepping failed", line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): " + "; ".join(bad[:3] or [result.stdout[-300:]]) + f" (log: {log})")
    return text


def read_table(path, names):
    """Columns that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written by the simulation")
    with path.open() as handle:
        header = handle.readline().split()
    rows = [line for line in path.read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise BenchError(f"{path}: no rows under the names {header}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: a line that is not a row of numbers ({error})") from None
    if data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not a finite number")
    table = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise BenchError(f"{path} lacks the vectors {missing} (it has {header})")
    return table


def read_values(text, names):
    """Values that a deck echoed as 'NAME_VALUE: number' into its log."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name}_value: *([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"the log does not give {name} (no line '{name}_value: number')")
        found[name] = float(match[-1])
    return found


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (or downward), by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(t, v, when):
    """v at the times when, by linear interpolation."""
    return np.interp(when, t, v)


def figure(name, value):
    print(f"{name} = {value:.6g}")
