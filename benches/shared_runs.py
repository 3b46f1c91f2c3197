# ------------------------------------------------------------------------------
# shared_runs.py      Deck runs shared by the benches of one sign-off run
# ------------------------------------------------------------------------------

"""The oscillator and model benches run the same settled band decks at a
corner, each about two minutes of CPU, and the loop and model benches the
same detector, divider and shift decks. In one sign-off run each such deck
runs once: its written files and its log are kept in the run's spec folder
under a key made of the deck's text, the contents of the files it includes
(their comments left out) and the simulator's start-up file, and a bench
that reaches a key already run links those files into its own folder in
place of running the deck again. A bench that reaches a key while another
bench runs it waits for that run. A run that failed leaves no entry, so the
next bench runs the deck itself.

The store lies in the spec folder of the sign-off run (SPEC/BENCH/CORNER is
the bench's folder), which every sign-off run empties first, so nothing is
shared between runs. Outside such a folder every deck runs in place."""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

STORE = "shared_runs"
DONE = "done"

# The model bench runs at this niceness, below the loop bench, whose corners
# are chains of runs that set the length of a sign-off run, and the band
# decks BAND_LOWER below it, so that the model bench's own decks and their
# sensitivity runs are over before the last band deck (signoff/clockgen.toml)
NICENESS = 10
BAND_LOWER = 5

INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE | re.MULTILINE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class SharedRunError(RuntimeError):
    pass


def lower_priority(niceness=NICENESS):
    """Runs this process and the simulators it starts at niceness."""
    os.nice(niceness)


# ==============================================================================
# Cells a deck uses
# ==============================================================================

def logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_cells(text):
    """(top-level lines, cell name to its definition) of a netlist, in order,
    names in lower case; the model bench reads its held cells through it too."""
    top, cells, name, body = [], {}, None, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise SharedRunError(f".subckt {line.split()[1]} opens inside {name}")
            name, body = line.split()[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if word == ".ends":
                cells[name] = "\n".join(body)
                name = None
        else:
            top.append(line)
    if name is not None:
        raise SharedRunError(f".subckt {name} has no .ends")
    return top, cells


def instantiated(lines):
    """Names of the cells that the x lines among lines instantiate: the last
    field before the first parameter."""
    names = set()
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        nodes = []
        for field in fields[1:]:
            if "=" in field or field.lower() == "params:":
                break
            nodes.append(field)
        if nodes:
            names.add(nodes[-1].lower())
    return names


def used_cells(netlist_text, *texts):
    """The netlist's top-level lines and the definitions of every cell that
    texts reach through it, in the netlist's order, as one netlist."""
    top, cells = split_cells(netlist_text)
    reached, todo = set(), set()
    for text in texts:
        todo |= instantiated(logical_lines(text))
    while todo:
        name = todo.pop()
        if name in reached or name not in cells:
            continue
        reached.add(name)
        todo |= instantiated(cells[name].splitlines())
    if not reached:
        raise SharedRunError("the deck reaches no cell of the netlist")
    kept = [line for line in top if not line.lower().startswith(".end")]
    return "\n".join(kept + [text for name, text in cells.items() if name in reached]) + "\n"


# ==============================================================================
# Keys and the store
# ==============================================================================

def store_folder(bench_folder):
    """The sign-off run's store for a bench's folder SPEC/BENCH/CORNER, or
    None when the folder lies in no spec folder."""
    spec = Path(bench_folder).resolve().parent.parent
    return spec / STORE if spec.name == "spec" else None


def deck_key(text, spiceinit, folder):
    """Digest of the deck with each included file's logical lines in place of
    its path, and of the start-up file; two benches' netlists that differ in
    a comment alone give one key."""
    digest = hashlib.sha256()
    digest.update(spiceinit.encode())
    position = 0
    for match in INCLUDE.finditer(text):
        digest.update(text[position:match.start()].encode())
        path = Path(match.group(1))
        path = path if path.is_absolute() else Path(folder) / path
        try:
            lines = logical_lines(path.read_text(errors="strict"))
            digest.update(hashlib.sha256("\n".join(lines).encode()).digest())
        except (OSError, UnicodeDecodeError) as error:
            raise SharedRunError(f"cannot read the included file {path}: {error}") from error
        position = match.end()
    digest.update(text[position:].encode())
    return digest.hexdigest()[:32]


def written_files(text):
    """Files that the deck's wrdata lines write; a deck that measures into
    its log alone writes none."""
    return WRDATA.findall(text)


def link(source, target):
    target.unlink(missing_ok=True)
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


def run(bench_folder, folder, name, text, spiceinit, simulate, log_name=None):
    """Runs simulate() for the deck text unless this sign-off run has already
    run it; in both cases folder holds the deck's written files and its log
    (log_name, NAME.log by default) afterwards. Returns True when simulate()
    ran here."""
    folder = Path(folder)
    log_name = log_name or f"{name}.log"
    store = store_folder(bench_folder)
    if store is None:
        simulate()
        return True
    files = written_files(text)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / deck_key(text, spiceinit, folder)
    with open(f"{entry}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / DONE).exists():
            for file in files:
                link(entry / file, folder / file)
            link(entry / "run.log", folder / log_name)
            (folder / f"{name}.shared").write_text((entry / DONE).read_text())
            return False
        simulate()
        missing = [file for file in files + [log_name] if not (folder / file).exists()]
        if missing:
            raise SharedRunError(f"{name} wrote no {', '.join(missing)}")
        entry.mkdir(exist_ok=True)
        for file in files:
            link(folder / file, entry / file)
        link(folder / log_name, entry / "run.log")
        (entry / DONE).write_text(f"run as {folder / name}.sp\n")
        return True
