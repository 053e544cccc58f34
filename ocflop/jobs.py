"""Map decks over a process pool, one run folder a worker."""

import multiprocessing
import multiprocessing.util
import os
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from tqdm import tqdm

from ocflop import spice

_worker_dir = None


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


def _run(deck, cache_root):
    cache = spice.Cache(cache_root) if cache_root else None
    return spice.run(deck, _worker_dir, cache)


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def run_decks(decks, build="build", jobs=None, cache=True, label="decks", keep_errors=False):
    """Run every deck; return results in deck order.

    A failed deck raises, or with keep_errors stands in the list as its SpiceError.
    """
    jobs = jobs or default_jobs()
    runs = Path(build) / "runs"
    cache_root = str(Path(build) / "cache") if cache else None
    results = [None] * len(decks)
    with ProcessPoolExecutor(max_workers=min(jobs, max(1, len(decks))),
                             initializer=_init, initargs=(str(runs),)) as pool:
        futures = {pool.submit(_run, deck, cache_root): index for index, deck in enumerate(decks)}
        with tqdm(total=len(decks), desc=label, unit="deck", disable=None) as bar:
            for future in as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                except spice.SpiceError as error:
                    if not keep_errors:
                        raise
                    results[futures[future]] = error
                bar.update()
    return results
