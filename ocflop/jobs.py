"""Map decks over a process pool, one run folder a worker."""

import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from tqdm import tqdm

from ocflop import spice

_worker_dir = None


def _init(root, counter):
    global _worker_dir
    with counter.get_lock():
        counter.value += 1
        index = counter.value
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
    import multiprocessing

    jobs = jobs or default_jobs()
    runs = Path(build) / "runs"
    cache_root = str(Path(build) / "cache") if cache else None
    counter = multiprocessing.Value("i", 0)
    results = [None] * len(decks)
    with ProcessPoolExecutor(max_workers=min(jobs, max(1, len(decks))),
                             initializer=_init, initargs=(str(runs), counter)) as pool:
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
