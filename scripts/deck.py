"""Deck assembly for command benches"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pecan_notch.toml"

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
BRACES = re.compile(r"\{[^}]*\}")
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class DeckError(Exception):
    pass


def schematic_cells(config=CONFIG):
    """Netlists of the library's cells that stay schematic, by cell name."""
    with open(config, "rb") as handle:
        library = tomllib.load(handle)["library"]
    pattern = library["schematic"]
    return {cell: ROOT / pattern.format(cell=cell) for cell in library["cells"]}


def defined_subckts(path):
    with open(path) as handle:
        return {match.group(1).lower() for line in handle if (match := SUBCKT.match(line))}


def flatten(path, skip, params=(), seen=None):
    """Lines of a deck with its includes read in place, leaving out the subcircuits named in skip and the
    deck's own values of the parameters that the bench sets."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} does not exist")
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines, dropping = [], False
    for line in path.read_text().splitlines():
        if dropping:
            dropping = not ENDS.match(line)
            continue
        include = INCLUDE.match(line)
        subckt = SUBCKT.match(line)
        if include:
            lines += flatten((path.parent / include.group(1)).resolve(), skip, params, seen)
        elif subckt and subckt.group(1).lower() in skip:
            dropping = True
        elif (param := PARAM.match(line)) and param.group(1).lower() in params:
            if BRACES.sub("", line).count("=") != 1:
                raise DeckError(f"{path}: the bench sets {param.group(1)}, which shares its .param line with others")
            continue
        else:
            lines.append(line)
    return lines


def assemble(deck, out, params=None, header=None, netlist=None, title=None):
    """Write a runnable deck: the corner's header, the command's cell, the schematic cells and the deck.

    params sets deck parameters in place of the deck's own values, as signoff does with a row's 'at'.
    The command's cell (from $SIGNOFF_NETLIST, for example the extracted first integrator) replaces any
    subcircuit of the same name that the deck's own includes define, as signoff does for plain decks.
    """
    header = Path(header or os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
    params = {name.lower(): value for name, value in (params or {}).items()}
    given = defined_subckts(netlist)
    cells = {cell: path for cell, path in schematic_cells().items() if cell not in given}
    skip = set(given) | set(cells)
    for path in [STDCELLS, *cells.values()]:
        if not path.is_file():
            raise DeckError(f"{path} does not exist; run make netlists")

    body = flatten(deck, skip, params)
    first = title or body[0]
    text = [first, f".include {header}"] + [f".param {name}={value}" for name, value in params.items()]
    text += [f".include {netlist}", f".include {STDCELLS}"]
    text += [f".include {path}" for path in cells.values()]
    text += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
    Path(out).write_text("\n".join(text) + "\n")
    return Path(out)


def run_ngspice(deck, log):
    """Run one deck in batch mode in its own folder; fail on a non-zero exit or an error in the log."""
    deck = Path(deck)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "timestep too small", "simulation(s) aborted"):
        if bad in text:
            raise DeckError(f"ngspice reported '{bad.strip(':')}' on {deck}; see {log}")
    return text
