# Pending list rules

import re
from pathlib import Path

# Checks whose misses never stand on the list
ACCURACY_CHECKS = ("arcs", "reference")

ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    """A pending list that breaks the project's rules."""


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: row has no key and reason: {line!r}")
        parts = match.group("key").split(":")
        if len(parts) < 2 or not all(parts[:2]):
            raise PendingError(f"{path}:{number}: key is not NAME:CHECK[:ITEM]: {line!r}")
        rows.append((number, match.group("key"), match.group("reason")))
    return rows


def violations(rows):
    """Rows that may not stand: accuracy checks, and own rows not ending in /present."""
    found = []
    for number, key, reason in rows:
        parts = key.split(":")
        name, check = parts[0], parts[1]
        if check in ACCURACY_CHECKS:
            found.append(f"line {number}: {key} names the accuracy check {check}")
        elif name == "crossings" and not key.endswith("/present"):
            found.append(f"line {number}: {key} is an own row that does not end in /present")
    return found
