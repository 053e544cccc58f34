import json
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ocflop import jobs, spice

ROOT = Path(__file__).parents[1]

# a stand-in for ngspice that ignores Ctrl-C and SIGTERM, as a batch run can
STUBBORN = """#!/bin/sh
trap '' INT TERM
echo $$ > ngspice.pid
exec sleep 60
"""


def test_interrupted_deck_is_killed_and_not_cached(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(STUBBORN)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "ngspice_version", lambda: spice.NGSPICE_VERSION)
    netlist = tmp_path / "rc.spice"
    netlist.write_text(".subckt rc a b\nr1 a b 1k\n.ends\n")
    kit = SimpleNamespace(model_files=[], spiceinit=None, env={})
    deck = spice.Deck("* stand-in\n.end\n", kit, netlist, name="stubborn")
    cache = spice.Cache(tmp_path / "cache")
    pid_file = tmp_path / "run" / "ngspice.pid"

    # Ctrl-C to the main thread, which waits on the stand-in's output
    main = threading.main_thread().ident

    def interrupt():
        for _ in range(200):
            if pid_file.exists() and pid_file.read_text().strip():
                signal.pthread_kill(main, signal.SIGINT)
                return
            time.sleep(0.05)

    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    sender = threading.Thread(target=interrupt)
    started = time.monotonic()
    try:
        sender.start()
        with pytest.raises(KeyboardInterrupt):
            spice.run(deck, tmp_path / "run", cache)
    finally:
        sender.join()
        signal.signal(signal.SIGINT, previous)

    assert time.monotonic() - started < 10
    with pytest.raises(ProcessLookupError):
        os.kill(int(pid_file.read_text()), 0)
    assert cache.get(deck.hash) is None
    assert list(cache.root.rglob("*")) == []


def test_worker_refuses_decks_after_a_signal(monkeypatch):
    monkeypatch.setattr(jobs, "_stopping", False)
    monkeypatch.setattr(jobs, "_running", False)

    # idle: noted only
    jobs.stop_on_signal(signal.SIGINT, None)
    with pytest.raises(KeyboardInterrupt):
        jobs.run_deck(None, None)

    # running: the first signal raises, a second one is only noted
    monkeypatch.setattr(jobs, "_stopping", False)
    monkeypatch.setattr(jobs, "_running", True)
    with pytest.raises(KeyboardInterrupt):
        jobs.stop_on_signal(signal.SIGINT, None)
    jobs.stop_on_signal(signal.SIGTERM, None)


# Ctrl-C on a real run

def ngspice_in(group):
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice" and int(fields[2]) == group:
            found.append(int(stat.parent.name))
    return found


@pytest.mark.spice
def test_ctrl_c_ends_the_run_and_keeps_the_cache(tmp_path):
    assert spice.ngspice_version() == spice.NGSPICE_VERSION
    build = tmp_path / "build"
    log = tmp_path / "stderr.txt"

    # A shell can start pytest with SIGINT ignored, and Python then never raises
    # KeyboardInterrupt, so the child gets the default action back.
    with open(log, "w") as stderr:
        proc = subprocess.Popen(
            [sys.executable, "-m", "ocflop.cli", "--build", str(build),
             "char", "--kit", "ihp-sg13g2", "--jobs", "2"],
            cwd=ROOT, stdout=subprocess.DEVNULL, stderr=stderr, start_new_session=True,
            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # the first bench sweep deck ends after about 25 s
        for _ in range(600):
            cached = sorted(build.glob("cache/*/*.json"))
            if cached and ngspice_in(proc.pid):
                break
            assert proc.poll() is None, log.read_text()
            time.sleep(0.2)
        else:
            pytest.fail("no deck reached the cache within 120 s")
        before = {path: path.read_text() for path in cached}

        os.killpg(proc.pid, signal.SIGINT)
        sent = time.monotonic()
        code = proc.wait(timeout=10)
        print(f"run ended {time.monotonic() - sent:.1f} s after SIGINT")

        assert ngspice_in(proc.pid) == []
        assert code == 130
        for path, text in before.items():
            assert path.read_text() == text
            assert json.loads(text)["lines"]
        errors = log.read_text()
        assert "a rerun resumes from the decks cached in" in errors
        assert "Traceback" not in errors
    finally:
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        proc.wait()
