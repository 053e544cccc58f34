"""Map decks over a process pool, one run folder a worker."""

import multiprocessing
import multiprocessing.util
import os
import shutil
import signal
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from tqdm import tqdm

from ocflop import spice

_worker_dir = None
_running = False
_stopping = False


def stop_on_signal(signum, frame):
    # Only the first signal raises. A second one (Ctrl-C, then the main process's SIGTERM)
    # could otherwise land while spice.run is still killing ngspice and leave it running.
    global _stopping
    first = not _stopping
    _stopping = True
    if first and _running:
        raise KeyboardInterrupt


def _init(root):
    """Claim the first free run folder; two commands on one build never share a folder."""
    global _worker_dir
    Path(root).mkdir(parents=True, exist_ok=True)
    index = 0
    while True:
        index += 1
        claim = Path(root) / f"w{index:02d}.claimed"
        try:
            claim.mkdir()
        except FileExistsError:
            continue
        break
    # pool workers leave through multiprocessing's own exit path, which skips atexit
    multiprocessing.util.Finalize(None, shutil.rmtree, args=(claim,),
                                  kwargs=dict(ignore_errors=True), exitpriority=10)
    _worker_dir = Path(root) / f"w{index:02d}"
    _worker_dir.mkdir(parents=True, exist_ok=True)

    # An idle worker only notes the signal, because raising inside the pool's queue read
    # would print a traceback. Decks it takes from the queue afterwards are refused.
    signal.signal(signal.SIGINT, stop_on_signal)
    signal.signal(signal.SIGTERM, stop_on_signal)


def run_deck(deck, cache_root):
    global _running
    if _stopping:
        raise KeyboardInterrupt
    cache = spice.Cache(cache_root) if cache_root else None
    _running = True
    try:
        return spice.run(deck, _worker_dir, cache)
    finally:
        _running = False


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def run_decks(decks, build="build", jobs=None, cache=True, label="decks", keep_errors=False):
    """Run every deck; return results in deck order.

    A failed deck raises, or with keep_errors stands in the list as its SpiceError. On
    KeyboardInterrupt the running decks are killed and the queued ones dropped before the
    interrupt is raised again. Finished decks stay in the cache.
    """
    jobs = jobs or default_jobs()
    runs = Path(build) / "runs"
    cache_root = str(Path(build) / "cache") if cache else None
    results = [None] * len(decks)
    with ProcessPoolExecutor(max_workers=min(jobs, max(1, len(decks))),
                             initializer=_init, initargs=(str(runs),)) as pool:
        try:
            futures = {pool.submit(run_deck, deck, cache_root): index for index, deck in enumerate(decks)}
            # tqdm hides its bar when stderr is not a terminal, so it is forced on. In a CI
            # log it is redrawn every 10 s to keep the log short.
            interval = 0.1 if sys.stderr.isatty() else 10
            with tqdm(total=len(decks), desc=label, unit="deck", disable=False,
                      mininterval=interval, miniters=1) as bar:
                for future in as_completed(futures):
                    try:
                        results[futures[future]] = future.result()
                    except spice.SpiceError as error:
                        if not keep_errors:
                            raise
                        results[futures[future]] = error
                    bar.update()
        except KeyboardInterrupt:
            # Ctrl-C reaches the workers as well, but a SIGTERM sent to this process alone
            # does not, so every worker is told here too.
            for process in list(pool._processes.values()):
                process.terminate()
            pool.shutdown(cancel_futures=True)
            raise
    return results
