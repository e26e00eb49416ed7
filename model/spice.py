"""Bench decks run under a command bench: the corner's header, the netlist signoff gives, and the kit cells"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(Exception):
    """A deck did not run, or ngspice reported an error"""


def corner():
    """Header, netlist and folder that signoff hands the command"""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def kit_cells(folder):
    """The kit buffers on the logic pins, taken from the kit's own library"""
    path = folder / "kit_cells.spice"
    if path.is_file():
        return path
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SimulationError(f"{library} is missing")
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{library} has no {cell}")
        blocks.append(match.group(0))
    partial = path.with_suffix(".partial")
    partial.write_text("* kit buffers, from " + str(library) + "\n" + "\n".join(blocks) + "\n")
    partial.replace(path)
    return path


def expand(lines, folder):
    """A deck's lines with $ROOT set and the benches' own includes written in, as signoff does"""
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            target = (folder / match.group(1)).resolve()

            # leaf cells come from signoff's netlist, the top level from the project
            if target.parent == ROOT / "ip" and target.name != "sevlume_top.spice":
                continue
            if ROOT / "benches" in target.parents:
                out.extend(expand(target.read_text().splitlines(), target.parent))
                continue
            line = f".include {target}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def prepare(deck, name, folder, header, netlist, params=None, appended=None):
    """Write a bench deck as it runs under the corner, with parameters set and control lines added"""
    deck = ROOT / deck
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells(folder)}"]
    for line in expand(lines[1:], deck.parent):
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    for key, value in (params or {}).items():
        out.append(f".param {key}={value}")
    if appended:
        out.extend((ROOT / appended).read_text().splitlines())
    out.append(".end")
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "run.sp").write_text("\n".join(out) + "\n")
    return run


def simulate(run, minutes=10):
    """Run one prepared deck in its folder; the log's text, or SimulationError"""
    log = run / "run.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{run.name}: ngspice ran past {minutes} min") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{run.name}: ngspice exited {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise SimulationError(f"{run.name}: {errors[0].strip()}")
    return text
