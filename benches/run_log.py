"""Reader of a bench's command.log for the datasheet table scripts
(benches/osc_tables.py, benches/model_tables.py): the "name = value" figures
that a bench prints, and the log's other lines."""

import re
import sys
from pathlib import Path


def command_log(folder):
    """(figures, other lines) of folder/command.log; a missing log or a value
    line that does not parse stops the script."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        sys.exit(f"{Path(sys.argv[0]).name}: no command.log in {folder}")
    values, lines = {}, []
    for line in path.read_text().splitlines():
        line = line.strip()
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            lines.append(line)
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            sys.exit(f"{Path(sys.argv[0]).name}: unparsed value in {path}: {line}")
    return values, lines


def value(values, name, form, scale=1.0):
    """One figure formatted for a table; a figure the run lacks stops the script."""
    if name not in values:
        sys.exit(f"{Path(sys.argv[0]).name}: the run holds no {name}")
    return form.format(values[name] * scale)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])
