"""Flop bench report in the layout of the flip-flop timing paper's Table 2."""

import math
import os
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ocflop import files
from ocflop.measure.flopbench import CASES, PUSHOUT

ROWS = (
    ("0", "falls", "DF-QF", "DR-QF"),
    ("1", "rises", "DR-QR", "DF-QR"),
)
PANELS = (("DF-QF", "DR-QF"), ("DR-QR", "DF-QR"))


def _ps(value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"report value {value!r} is not a finite number")
    return f"{value:.1f}"


def _tdq(case, axis, tcq):
    # tDC = -th in a hold case, because D changes after CLK
    return axis + tcq if CASES[case]["axis"] == "setup" else tcq - axis


def _plot(png_path, title, sweeps, figures):
    figure = Figure(figsize=(8, 6))
    FigureCanvasAgg(figure)
    grid = figure.subplots(2, 2)

    for row, cases in enumerate(PANELS):
        for column, case in enumerate(cases):
            panel = grid[row][column]
            axis, tcq = (np.asarray(values, dtype=float) for values in sweeps[case])
            tdq = _tdq(case, axis, tcq)
            values = figures[case]
            setup_case = CASES[case]["axis"] == "setup"

            panel.plot(axis, tcq, color="tab:blue", label="tcQ")
            panel.plot(axis, tdq, color="tab:green", label="tDQ")

            # paper and pushout points
            if setup_case:
                paper, tpcq = values["setup_paper"], values["tpcq"]
                panel.plot([paper], [float(np.interp(paper, axis, tdq))], "o", color="tab:red", label="paper")
                panel.plot([paper], [tpcq], "o", color="tab:red")
                push = values["setup_pushout"]
            else:
                paired = figures[CASES[case]["paired_setup"]]["tpcq"]
                panel.plot([values["hold_paper"]], [paired], "o", color="tab:red", label="paper")
                push = values["hold_pushout"]
            panel.plot([push], [PUSHOUT * values["tccq"]], "s", color="black", label="pushout")
            panel.axvline(push, color="black", linewidth=0.6, linestyle=":")

            # Cut the view at 3 × tccq because metastable captures near the
            # failure can reach many times tccq and flatten the rest.
            shown = tcq <= 3 * values["tccq"]
            low = min(tcq[shown].min(), tdq[shown].min())
            high = max(tcq[shown].max(), tdq[shown].max())
            margin = 0.05 * (high - low)
            panel.set_ylim(low - margin, high + margin)

            panel.set_title(f"{case} (D = {CASES[case]['q_after']})", fontsize=9)
            panel.set_xlabel("tDC (ps)" if setup_case else "th (ps)", fontsize=8)
            panel.set_ylabel("ps", fontsize=8)
            panel.tick_params(labelsize=7)
            panel.grid(linewidth=0.3)
            panel.legend(fontsize=7)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    files.replace(png_path, lambda name: figure.savefig(name, dpi=100, format="png"))


def write_bench_report(md_path, png_path, kit_name, cell, corner, sweeps, figures, searched, run_line,
                       *, clock_slew_ps, data_slew_ps, load_ff):
    """Write the report and its plot; return the Table 2 lines for the terminal."""
    missing = [case for case in CASES if case not in figures or case not in sweeps or case not in searched]
    if missing:
        raise ValueError(f"flop bench report needs every case in sweeps, figures and searched, missing {missing}")
    if not run_line or not run_line.strip():
        raise ValueError("flop bench report needs the run line that made it")

    md_path = Path(md_path)
    png_path = Path(png_path)

    # Table 2 rows
    table = [
        "| D | Q | cases | tpcq | tccq | setup (paper) | setup (pushout) | hold (paper) | hold (pushout) "
        "| energy | PDP | EDP |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for d_value, q_edge, setup_case, hold_case in ROWS:
        setup, hold = figures[setup_case], figures[hold_case]
        cells = [
            d_value, q_edge, f"{setup_case}, {hold_case}",
            _ps(setup["tpcq"]), _ps(setup["tccq"]),
            _ps(setup["setup_paper"]), _ps(setup["setup_pushout"]),
            _ps(hold["hold_paper"]), _ps(hold["hold_pushout"]),
            "not built", "not built", "not built",
        ]
        table.append("| " + " | ".join(cells) + " |")

    # sweep against bisection
    comparison = [
        "| case | sweep (ps) | bisection (ps) | difference (ps) |",
        "|---|---|---|---|",
    ]
    for case in CASES:
        swept = figures[case][f"{CASES[case]['axis']}_pushout"]
        found = searched[case]
        if found is None:
            comparison.append(f"| {case} | {_ps(swept)} | not run | |")
        else:
            comparison.append(f"| {case} | {_ps(swept)} | {_ps(found)} | {_ps(swept - found)} |")

    title = f"{cell}, {kit_name}, {corner}"
    _plot(png_path, title, sweeps, figures)

    image = Path(os.path.relpath(png_path, md_path.parent)).as_posix()
    lines = [
        f"# Flop bench of {cell}",
        "",
        f"Kit {kit_name}, corner {corner}. The clock slew is {clock_slew_ps:g} ps, the data slew "
        f"{data_slew_ps:g} ps and the load {load_ff:g} fF.",
        "",
        f"Made by {run_line.strip().rstrip('.')}.",
        "",
        "All times are in ps. Setup is given as tDC (D before CLK) and hold as th (D changing after CLK). "
        "The paper setup is where tDQ = tDC + tcQ is least, as in the flip-flop timing paper, section 2, "
        "and tpcq is tcQ there. The paper hold is the least th at which tcQ is still at most that tpcq. "
        f"The pushout criterion is tcQ = {PUSHOUT:.2f} × tccq of the same case (the pulsed flip-flop paper, "
        "section 2-2), and the pushout values are the ones written to Liberty. "
        "The tpcq and tccq columns are taken from the setup case of each row.",
        "",
        *table,
        "",
        "## Sweeps",
        "",
        f"![tcQ and tDQ of the four cases]({image})",
        "",
        "In the hold panels tDQ = tcQ - th, because D changes after CLK. The pushout points of the sweeps "
        "compare with the bisection at the same slews as follows.",
        "",
        *comparison,
        "",
    ]
    text = "\n".join(lines)

    def write(name):
        with open(name, "w", encoding="utf-8") as stream:
            stream.write(text)

    files.replace(md_path, write)
    return table
