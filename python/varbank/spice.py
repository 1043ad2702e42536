"""ngspice runs for the command benches: corner environment, netlist assembly and transients."""
import os
import re
import subprocess
from pathlib import Path

from .measure import read_wrdata


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VMAX")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    try:
        numbers = {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("vdd", "temp", "vmax")}
    except ValueError as error:
        raise BenchError(f"unreadable corner value: {error}") from None
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        **numbers,
    }


# netlist hierarchy

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def subcircuits(text):
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(text)}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instantiated(block):
    names = set()
    for line in logical_lines(block)[1:]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if plain:
            names.add(plain[-1].lower())
    return {name for name in names if not name.startswith("sky130_fd_pr__")}


def missing_blocks(tops, netlist_text, folders):
    """Blocks that the signoff netlist leaves out, taken from the circuit folders, first folder first."""
    known = subcircuits(netlist_text)
    library = {}
    for folder in reversed(folders):
        for path in sorted(Path(folder).glob("*.spice")):
            library.update(subcircuits(path.read_text()))

    pending = [top.lower() for top in tops]
    for block in known.values():
        pending.extend(instantiated(block))
    added = {}
    while pending:
        name = pending.pop()
        if name in known or name in added:
            continue
        if name not in library:
            raise BenchError(f"no subcircuit {name} in the netlist or in {', '.join(map(str, folders))}")
        added[name] = library[name]
        pending.extend(instantiated(library[name]))
    return "\n".join(added.values())


def preamble(title, env, temp, tops, folders):
    netlist_text = env["netlist"].read_text()
    return "\n".join([
        title,
        f'.include "{env["header"]}"',
        f".temp {temp:g}",
        f'.include "{env["netlist"]}"',
        missing_blocks(tops, netlist_text, folders),
        "",
    ])


def supplies(va, vmax):
    return f"vva va 0 {va:g}\nvvmax vmax 0 {vmax:g}\nvvss vss 0 0\n"


# simulation

def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    environment_copy = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment_copy)
    text = log_path.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log_path}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if "simulation interrupted" in text and "condition met: stop" not in text:
        errors.append("the transient was interrupted")
    if errors:
        raise BenchError(f"ngspice reported errors in {log_path}: {errors[0]}")
    return text


def transient(env, name, lines, names, tran):
    """Saves names over the transient, runs the deck and returns time and one array a name."""
    vectors = " ".join(names)
    lines = lines + ["", ".control", "set num_threads=1", f"save {vectors}", tran,
                     f"wrdata {name}.txt {vectors}", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), env["folder"], name)
    time, values = read_wrdata(env["folder"] / f"{name}.txt", len(names))
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{name}: time does not increase in {name}.txt")
    return time, values
