# Pending list rules

import fnmatch
import re
import unicodedata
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
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: can't read the pending list as UTF-8 text ({error})") \
            from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        hidden = invisible(line)
        if hidden:
            raise PendingError(f"{path}:{number}: row holds the invisible character {hidden}, "
                               f"which no key may hold; remove it: {line!r}")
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


def invisible(line):
    """The first control or format character of a line other than a tab, as 'U+FEFF (NAME)'.

    A byte-order mark or a zero-width space ahead of a key hides it from every rule, so
    such a row is refused rather than read.
    """
    for character in line:
        if character != "\t" and unicodedata.category(character) in ("Cc", "Cf"):
            name = unicodedata.name(character, "unnamed")
            return f"U+{ord(character):04X} ({name})"
    return None


def violations(rows):
    """Rows that may not stand: accuracy checks, and own rows not ending in /present."""
    found = []
    for number, key, reason in rows:
        parts = key.split(":")
        name, check = parts[0].lower(), parts[1].lower()
        if check in ACCURACY_CHECKS:
            found.append(f"line {number}: {key} names the accuracy check {check}")
        elif name == "crossings" and not key.endswith("/present"):
            found.append(f"line {number}: {key} is an own row that does not end in /present")
    return found


def covers(key, name, check, item):
    """Whether a row's key covers an item: '*' in NAME and ITEM, no ITEM covers every item."""
    parts = key.split(":", 2)
    if not fnmatch.fnmatchcase(name, parts[0]) or parts[1].lower() != check.lower():
        return False
    return len(parts) == 2 or fnmatch.fnmatchcase(item, parts[2])


def unlisted(rows, kit_name, corner, cells):
    """Cells of a corner that no liberty row of the pending list covers."""
    return [cell for cell in cells
            if not any(covers(key, kit_name, "liberty", f"{cell}/{corner}/present")
                       for _, key, _ in rows)]
