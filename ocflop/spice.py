"""Deck rendering, hashing, caching and running. The only code that starts ngspice."""

import functools
import hashlib
import json
import math
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
ABORT = "OCFLOP_ABORT"
DONE = "OCFLOP_DONE"
NGSPICE_VERSION = "ngspice-45"

# every figure a deck reports is echoed on a line of its own behind one of these keywords
LINE = re.compile(r"^(STEP|POINT|RESULT|REF|VALUE)\s+(.*)$")


class SpiceError(Exception):
    """A deck that failed: ngspice error, abort token, missing figure or garbled log."""

    def __init__(self, message, deck=None, log=None):
        tail = ""
        if log:
            tail = "\n--- log tail ---\n" + "\n".join(log.splitlines()[-25:])
        where = f" (deck {deck})" if deck else ""
        super().__init__(f"{message}{where}{tail}")


def template(name):
    return string.Template((DECKS / name).read_text())


def render(name, **fields):
    """Fill a deck template; a missing field is an error, not an empty string."""
    try:
        return template(name).substitute(**fields)
    except KeyError as missing:
        raise SpiceError(f"deck template {name} needs field {missing}") from None


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@functools.lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\d+)", out)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {out.strip()[:200]}")
    version = f"ngspice-{match.group(1)}"
    if version != NGSPICE_VERSION:
        raise SpiceError(f"{version} found, {NGSPICE_VERSION} needed")
    return version


@dataclass
class Deck:
    """A rendered deck and what it depends on outside its own text."""

    text: str
    kit: object
    netlist: Path
    name: str = "deck"
    # further netlists that the deck text includes by file name
    includes: tuple = ()

    def inputs(self):
        files = [Path(self.netlist), *self.includes, *self.kit.model_files]
        if self.kit.spiceinit:
            files.append(Path(self.kit.spiceinit))
        return sorted({str(path) for path in files})

    @property
    def hash(self):
        # Included files enter by name and content: a changed extraction or model file never
        # returns the old results, and the same deck hashes alike in every checkout.
        digest = hashlib.sha256(self.text.encode())
        digest.update(ngspice_version().encode())
        for name, content in sorted((Path(path).name, file_digest(path)) for path in self.inputs()):
            digest.update(f"\n{name} {content}".encode())
        return digest.hexdigest()


@dataclass
class Result:
    deck_hash: str
    lines: list
    cached: bool = False

    def records(self, kind):
        return [fields for key, fields in self.lines if key == kind]


def parse_log(log, deck_name="deck"):
    """Pull the keyword lines out of an ngspice log; refuse aborted or unfinished runs."""
    if ABORT in log:
        reason = (log.split(ABORT, 1)[1].splitlines() or [""])[0].strip() or "no reason given"
        raise SpiceError(f"deck aborted: {reason}", deck_name, log)
    if DONE not in log:
        raise SpiceError("deck did not reach its end", deck_name, log)
    lines = []
    for raw in log.splitlines():
        match = LINE.match(raw.strip())
        if not match:
            continue
        key, rest = match.groups()
        fields = {}
        for token in rest.split():
            if "=" not in token:
                raise SpiceError(f"garbled {key} line: {raw!r}", deck_name, log)
            name, value = token.split("=", 1)
            try:
                number = float(value)
            except ValueError:
                raise SpiceError(f"unparsed value in {key} line: {raw!r}", deck_name, log) from None
            if not math.isfinite(number):
                raise SpiceError(f"non-finite value in {key} line: {raw!r}", deck_name, log)
            fields[name] = number
        lines.append((key, fields))
    return lines


# ngspice prints these for faults it then steps over; any of them voids a run
FATAL = re.compile(
    r"(^Error|error:|no such vector|no such variable|could not find|unknown subckt|"
    r"timestep too small|singular matrix|non-increasing PWL|Warning: .*not found)",
    re.IGNORECASE | re.MULTILINE,
)


FINAL_STEP = re.compile(r"Timestep too small; time = (\S+?),")
ECHOED_STOP = re.compile(r"^(?:STEP|REF)\s.*\bstop=(\S+)", re.MULTILINE)


def check_errors(log, deck_name, allowed=(), stops=()):
    """Refuse any ngspice error but those allowed.

    ngspice 45 sometimes fails the very last step of a transient with 'timestep too small'
    at exactly its end time; every point before it was accepted, so that one case is let
    through when the time equals one of the deck's tran end times.
    """
    # search loops pick each transient's end as they go and echo it
    stops = list(stops) + [_number(value) for value in ECHOED_STOP.findall(log)]
    for match in FATAL.finditer(log):
        line_start = log.rfind("\n", 0, match.start()) + 1
        line_end = log.find("\n", match.end())
        line = log[line_start:line_end if line_end >= 0 else None]
        if any(token in line for token in allowed):
            continue
        final = FINAL_STEP.search(line)
        # ngspice prints that time to six digits, the deck may hold seven
        if final and any(abs(float(final.group(1)) - stop) <= 1e-6 * abs(stop) for stop in stops):
            continue
        raise SpiceError(f"ngspice error: {line.strip()}", deck_name, log)


def _number(text):
    """A float, or NaN for text that parse_log will refuse anyway."""
    try:
        return float(text)
    except ValueError:
        return math.nan


def tran_stops(text):
    stops = []
    for value in re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
        try:
            stops.append(float(value))
        except ValueError:
            pass
    return stops


# a .measure whose crossing never comes prints this; the deck decides with sentinels.
# Any other measure error, such as a node that does not exist, voids the run.
MEASURE_MISS = ("out of interval",)


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            data = json.loads(path.read_text())
            return [(key_, fields) for key_, fields in data["lines"]]
        except (ValueError, KeyError, TypeError) as error:
            raise SpiceError(f"corrupt cache entry {path}: {error}") from None

    def put(self, key, lines):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text(json.dumps({"lines": lines}))
        temporary.replace(path)


def run(deck, workdir, cache=None):
    """Run one deck in its own folder, one thread; return parsed keyword lines."""
    key = deck.hash
    if cache is not None:
        hit = cache.get(key)
        if hit is not None:
            return Result(key, hit, cached=True)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if deck.kit.spiceinit:
        shutil.copyfile(deck.kit.spiceinit, init)
    elif init.exists():
        init.unlink()
    # the deck includes its netlist by file name, so its text and hash do not depend on
    # where the project is checked out
    for netlist in (deck.netlist, *deck.includes):
        shutil.copyfile(netlist, workdir / Path(netlist).name)
    deck_path = workdir / f"{deck.name}.sp"
    deck_path.write_text(deck.text)

    env = dict(os.environ)
    env.update(deck.kit.env)
    env["OMP_NUM_THREADS"] = "1"
    proc = subprocess.Popen(
        ["ngspice", "-b", deck_path.name],
        cwd=workdir, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    try:
        log = proc.communicate()[0]
    except BaseException:
        # ngspice in batch mode can outlive Ctrl-C, so it is killed here and not waited for
        proc.kill()
        proc.wait()
        raise
    (workdir / f"{deck.name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode}", deck_path, log)
    check_errors(log, deck_path, allowed=MEASURE_MISS, stops=tran_stops(deck.text))
    lines = parse_log(log, deck_path)
    if cache is not None:
        cache.put(key, lines)
    return Result(key, lines)
