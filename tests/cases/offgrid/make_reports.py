"""Writes ihp_four_tables.md and ihp_setup_rise.md beside this file, the constraint grids reports
that tests/test_offgrid.py reads against ihp_4x4.lib.

Every cell centre and every midpoint on a grid line of the four D tables of ihp_4x4.lib (the kit's
4 x 4 grid) is searched afresh with ngspice, bracketed by the Liberty's interpolation, and the
reports give that interpolation beside the simulated values in the layout of `ocflop midpoints`.

    .venv/bin/python tests/cases/offgrid/make_reports.py --build build/offgrid-fixture --jobs 2
"""

import argparse
import subprocess
from pathlib import Path

from ocflop import offgrid, refine
from ocflop.kit import load_kit

HERE = Path(__file__).parent
CELL = "sg13g2_dfrbp_1"
LIB = HERE / "ihp_4x4.lib"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/offgrid-fixture")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    kit = load_kit("ihp-sg13g2")
    header, frame = offgrid.read_liberty(LIB)
    tables = offgrid.constraint_tables(header, frame, {CELL: ("D", "CLK")})
    order = [case for case in offgrid.searches.TABLE_ORDER if (CELL, case) in tables]

    # one batch of searches for the four tables
    entries = []
    for case in order:
        table = tables[(CELL, case)]
        for point in refine.judged_points(list(table.index_1), list(table.index_2)):
            entries.append((case, point["key"], table.at(point["key"])))
    found = refine.search_entries(kit, CELL, entries, args.build, args.jobs, label="offgrid fixture")

    sections = {}
    for case in order:
        table = tables[(CELL, case)]
        values = {(float(a), float(b)): float(table.values[i, j]) for i, a in enumerate(table.index_1)
                  for j, b in enumerate(table.index_2)}
        values.update({key: value for (name, key, _), value in zip(entries, found) if name == case})
        rows = refine.judge_rows([float(a) for a in table.index_1], [float(b) for b in table.index_2], values)
        sections[case] = (table, rows)

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=HERE).stdout.strip()
    made = (f"Written by `tests/cases/offgrid/make_reports.py` at commit {head}: every cell centre and every "
            f"midpoint on a grid line of the kit's 4 x 4 grid, searched afresh with ngspice. The "
            f"interpolated values are those of `ihp_4x4.lib` beside this file, the Liberty committed "
            f"at 4c18313.")
    _write(HERE / "ihp_four_tables.md", made, sections, order, kept=order)
    _write(HERE / "ihp_setup_rise.md", made, sections, order, kept=["DR-QR"])


def _write(path, made, sections, order, kept):
    lines = [f"# Constraint grids of {CELL}", "", made, ""]
    for case in order:
        table, rows = sections[case]
        lines += [f"## {case}: {table.timing_type} {table.quantity}", ""]
        if case in kept:
            lines += [f"### Final grid, {len(table.index_1)} x {len(table.index_2)}", "",
                      *refine.point_table_lines(table, rows), "", *refine.worst_lines(table, rows), ""]
        else:
            centre = refine.worst_row(refine.centre_rows(rows))
            edge = refine.worst_row(refine.edge_list(rows))
            lines += [f"Left out of the Liberty: the 4 x 4 grid is {centre['difference']:+.1f} ps off at its "
                      f"worst cell centre and {edge['difference']:+.1f} ps at its worst midpoint on a grid "
                      f"line.", ""]
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
