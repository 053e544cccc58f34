"""Reads signoff/pending and refuses accuracy checks on it."""

import re
import sys
from pathlib import Path

# signoff's accuracy checks of kind models: delays, slews and the kit median
ACCURACY = re.compile(r"^(?!ocflop:)[^:\s]+:(arcs|reference)(:|$)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def rows(text):
    """(key, reason) of every row; a row without a reason is an error."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.match(stripped)
        if not match:
            raise PendingError(f"line {number} has no reason: {stripped!r}")
        found.append(match.groups())
    return found


def accuracy_rows(text):
    return [key for key, _ in rows(text) if ACCURACY.match(key)]


def main(argv=None):
    args = argv if argv is not None else sys.argv[1:]
    if len(args) != 1:
        print("usage: python -m ocflop.pending signoff/pending", file=sys.stderr)
        return 2
    path = Path(args[0])
    if not path.is_file():
        print(f"pending: no file {path}", file=sys.stderr)
        return 1
    try:
        found = accuracy_rows(path.read_text())
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    if found:
        print("pending: accuracy checks may not stand on the list: " + ", ".join(found), file=sys.stderr)
        return 1
    print(f"pending: {len(rows(path.read_text()))} rows, no accuracy check among them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
