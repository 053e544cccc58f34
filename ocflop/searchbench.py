"""Cost of the constraint searches of one flop, this tree against an earlier commit."""

import json
import math
import os
import shutil
import subprocess
import sys
import tarfile
import io
from dataclasses import dataclass
from pathlib import Path

from ocflop.kit import REPO_ROOT
from ocflop.measure import arcs, searches, sweeps

# ngspice goes through this wrapper, which passes its output on and appends to a log, for every
# run, the deck name, the CPU seconds of its own ngspice child and how many keyword lines the run
# printed. The count is taken from the run's own output because an older tree measured side by
# side may name decks alike (the refinement of 02356bb did at every step), so a run log on disk
# may have been written over.
KEYWORDS = ("STEP", "REF", "RESULT", "POINT")
WRAPPER = """#!{python}
import json, re, resource, subprocess, sys
run = subprocess.run([{ngspice!r}] + sys.argv[1:], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
sys.stdout.buffer.write(run.stdout)
sys.stdout.flush()
used = resource.getrusage(resource.RUSAGE_CHILDREN)
found = re.findall(rb"^(" + "|".join({keywords!r}).encode() + rb")\\s", run.stdout, re.MULTILINE)
record = dict(deck=sys.argv[-1], cpu=used.ru_utime + used.ru_stime)
record.update((key, found.count(key.encode())) for key in {keywords!r})
with open({log!r}, "a") as handle:
    handle.write(json.dumps(record) + "\\n")
sys.exit(run.returncode)
"""


class BenchError(Exception):
    pass


@dataclass
class Cost:
    label: str
    points: int
    transients: int
    search_decks: int
    search_cpu: float
    seed_transients: int
    seed_cpu: float
    total_cpu: float

    @property
    def transients_a_point(self):
        return self.transients / self.points if self.points else math.nan

    @property
    def cpu_a_point(self):
        return self.search_cpu / self.points if self.points else math.nan


def export_commit(commit, folder):
    """The committed tree of commit, unpacked into folder."""
    archive = subprocess.run(["git", "-C", str(REPO_ROOT), "archive", "--format=tar", commit],
                             capture_output=True)
    if archive.returncode != 0:
        raise BenchError(f"git archive {commit}: {archive.stderr.decode().strip()}")
    folder.mkdir(parents=True, exist_ok=True)
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as tar:
        tar.extractall(folder, filter="data")
    return folder


def _wrapper(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    bin_dir = folder / "bin"
    bin_dir.mkdir(parents=True, exist_ok=True)
    log = folder / "ngspice-cpu.jsonl"
    log.unlink(missing_ok=True)
    script = bin_dir / "ngspice"
    script.write_text(WRAPPER.format(python=sys.executable, ngspice=ngspice, log=str(log), keywords=KEYWORDS))
    script.chmod(0o755)
    return bin_dir, log


def start(tree, folder, kit, cell, jobs, refine=False):
    """Start `ocflop char` of one tree with an empty cache, or with refine its `ocflop midpoints`
    into a report in the folder; returns the process and its log."""
    folder = Path(folder).resolve()
    build = folder / "build"
    if build.exists():
        shutil.rmtree(build)
    bin_dir, log = _wrapper(folder)
    extracted = REPO_ROOT / "build" / "extracted"
    if extracted.is_dir():
        target = Path(tree) / "build" / "extracted"
        target.parent.mkdir(parents=True, exist_ok=True)
        if not target.exists():
            target.symlink_to(extracted)
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}",
               PYTHONPATH=str(tree), OMP_NUM_THREADS="1")
    command = [sys.executable, "-m", "ocflop.cli", "--build", str(build), "midpoints" if refine else "char",
               "--kit", kit, "--cells", cell, "--jobs", str(jobs)]
    if refine:
        (folder / "midpoints.md").unlink(missing_ok=True)
        command += ["--report", str(folder / "midpoints.md")]
    # the run's progress bars go on to our stderr, its summary to a file
    output = open(folder / "char.out", "w")
    process = subprocess.Popen(command, cwd=tree, env=env, stdout=output)
    return process, log


def finished(code, folder, refine=False):
    """Whether a run of start() ended as it should. `ocflop midpoints` ends with 1 when it leaves
    a table out, but only after writing its report; any other end is a failure."""
    return code == 0 or (refine and code == 1 and (Path(folder) / "midpoints.md").is_file())


# decks that search constraints: char's and the refinement's searches, and the line scans
SEARCH_DECKS = ("search_", "scan_")


def measure(label, folder, log, searches_needed=True):
    """Constraint points, their transients and CPU from the wrapper's log, one record a run. A
    run without a constraint search fails unless searches_needed is off, for an earlier commit
    whose Liberty held no constraint table."""
    if not log.exists():
        raise BenchError(f"{label}: no ngspice run was recorded in {log}")
    points = transients = seed = 0
    search_cpu = seed_cpu = total_cpu = 0.0
    search_decks = 0
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, cpu = Path(record["deck"]).stem, float(record["cpu"])
            counts = {key: int(record[key]) for key in KEYWORDS} if name != "--version" else {}
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{label}: {log}:{number} is not a run record with its counts ({error})") from None
        if name == "--version":
            continue
        total_cpu += cpu
        if name.startswith(SEARCH_DECKS):
            search_decks += 1
            points += counts["RESULT"]
            transients += counts["STEP"] + counts["REF"]
            search_cpu += cpu
        elif name.startswith("sweep_"):
            seed += counts["POINT"]
            seed_cpu += cpu
    if not points and searches_needed:
        raise BenchError(f"{label}: the run has no constraint search")
    return Cost(label, points, transients, search_decks, search_cpu, seed, seed_cpu, total_cpu)


def table(costs):
    lines = ["| tree | constraint points | search decks | search transients | transients a point | "
             "CPU s a point | bench sweep transients | whole run CPU s |",
             "|---|---|---|---|---|---|---|---|"]
    for cost in costs:
        each = (f"{cost.transients_a_point:.2f} | {cost.cpu_a_point:.2f}" if cost.points else "none | none")
        lines.append(f"| {cost.label} | {cost.points} | {cost.search_decks} | {cost.transients} | {each} | "
                     f"{cost.seed_transients} | {cost.total_cpu:.0f} |")
    return lines


MOVE_KEY = ["cell", "pin", "related_pin", "timing_type", "quantity", "index_1", "index_2"]


def moves(fresh, committed, required):
    """Constraint entries that both runs hold, fresh against committed, in ps, one row an entry.
    A grid placed afresh holds other added points than the committed one, so only the entries
    both hold are compared. required gives the index pairs of each (timing_type, quantity) that
    both must hold, the kit's own points."""
    tables = ["cell", "pin", "related_pin", "timing_type", "quantity"]
    constraints = committed[committed["quantity"].str.endswith("_constraint")]
    both = fresh.merge(constraints, on=MOVE_KEY, suffixes=("", "_committed"))
    both = both[both["quantity"].str.endswith("_constraint")].copy()
    shared = constraints.merge(fresh[tables].drop_duplicates(), on=tables)
    for (timing_type, quantity), table in shared.groupby(["timing_type", "quantity"]):
        held = both[(both["timing_type"] == timing_type) & (both["quantity"] == quantity)]
        pairs = set(zip(held["index_1"], held["index_2"]))
        lost = sorted(set(required.get((timing_type, quantity), ())) - pairs)
        if lost:
            raise BenchError(f"{timing_type} {quantity}: the fresh and committed entries do not both hold "
                             f"the kit points {lost}")
    if both.empty and not shared.empty:
        raise BenchError("the fresh and committed runs hold no constraint entry in common")
    both["move"] = (both["value"] - both["value_committed"]) * 1000.0
    return both


def largest_moves(both):
    """(timing_type, quantity, index_1, index_2, move) of the largest move of each table."""
    rows = []
    for (timing_type, quantity), table in both.groupby(["timing_type", "quantity"]):
        worst = table.loc[table["move"].abs().idxmax()]
        rows.append((timing_type, quantity, worst["index_1"], worst["index_2"], worst["move"]))
    return rows


def shift_bounds(fine_pass, fine_resolution, committed, resolution, pass_side="high"):
    """The interval, in ps, that holds the boundary's shift from the committed search to a fine
    one. A search on the high pass side ends with the boundary in (pass - resolution, pass]."""
    if pass_side == "high":
        return (fine_pass - fine_resolution - committed, fine_pass - committed + resolution)
    return (fine_pass - committed - resolution, fine_pass + fine_resolution - committed)


def earlier_rest_ns(kit, cell, case_name, key, value_ps):
    """The rest before the test edge that the search decks of 6373c8e gave an entry, as the
    gap of this tree's decks: 0.3 ns, the search reach around the prediction (taken at the
    entry's value) and D's ramp, less the lead that this tree adds for the ramp."""
    from ocflop import char

    case = arcs.CASES[case_name]
    _, data_ramp, lead = searches.ramps(kit, case, char.entry_point(kit, cell, case_name, key, value_ps))
    sign = -1 if case["axis"] == "setup" else 1
    lead = max(0.0, lead - sign * value_ps / 1000.0)
    return 0.3 + sweeps.data_reach(value_ps) + data_ramp - lead
