"""Writes the scans of one table from a constraint grids report into a TOML fixture.

    python tests/cases/placement/make_scans.py reports/ihp/constraint_midpoints.md sg13g2_dfrbp_1 DR-QF \
        tests/cases/placement/ihp_hold_rise_scans.toml
"""

import re
import sys
from pathlib import Path

ALONG = re.compile(r"Along (\w+), at (\w+) (.+):")


def scans_of(text, cell, case):
    lines = text.splitlines()
    start = lines.index(f"# Constraint grids of {cell}")
    section = next(number for number in range(start, len(lines)) if lines[number].startswith(f"## {case}:"))
    scans, number = [], section + 1
    while not lines[number].startswith("### Round"):
        match = ALONG.fullmatch(lines[number])
        if match:
            ats = [float(value) for value in match.group(3).split(", ")]
            rows = []
            number += 4
            while lines[number].startswith("|"):
                rows.append([float(cell.strip()) for cell in lines[number].strip("|").split("|")])
                number += 1
            slews = [row[0] for row in rows]
            for column, at in enumerate(ats, 1):
                scans.append((match.group(1), match.group(2), at, slews, [row[column] for row in rows]))
        number += 1
    return scans


def main(report, cell, case, out):
    scans = scans_of(Path(report).read_text(), cell, case)
    variables = list(dict.fromkeys(scan[0] for scan in scans))
    text = [f"# Scans of {cell} {case}, written by tests/cases/placement/make_scans.py from {report}.",
            f'variables = ["{variables[0]}", "{variables[1]}"]', ""]
    for along, _, at, slews, values in scans:
        text += ["[[scan]]", f"axis = {variables.index(along) + 1}", f"at = {at!r}",
                 f"slews = [{', '.join(repr(slew) for slew in slews)}]",
                 f"values = [{', '.join(repr(value) for value in values)}]", ""]
    Path(out).write_text("\n".join(text))


if __name__ == "__main__":
    main(*sys.argv[1:5])
