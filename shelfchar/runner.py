import json
import multiprocessing
import os
import sys
import tempfile
import time
from pathlib import Path

from . import deck as decks
from . import measure
from .session import Session, SimulationError

BUILD = Path(os.environ.get("SHELFCHAR_BUILD", "build"))


class RunError(Exception):
    pass


# RUN NAME
def ngspice_version():
    """The version that ngspice -v prints (ngspice-45); a missing simulator is an error."""
    import re
    import subprocess

    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"ngspice -v did not run ({error})") from None
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise RunError("ngspice -v printed no version")
    return f"ngspice-{found.group(1)}"


# CACHE
def cache_path(digest, cache=None):
    folder = Path(cache or BUILD / "cache")
    return folder / digest[:2] / f"{digest}.json"


def cache_read(digest, cache=None, report=None):
    """Stored figures, or None; a file that does not parse or carries another hash is reported and ignored."""
    path = cache_path(digest, cache)
    if not path.exists():
        return None
    try:
        stored = json.loads(path.read_text())
        if not isinstance(stored, dict) or stored.get("hash") != digest or "figures" not in stored:
            raise ValueError("wrong hash or no figures")
        return stored["figures"]
    except (ValueError, OSError) as error:
        print(f"shelfchar: cache file {path} is unusable ({error}), simulating again", file=report or sys.stderr)
        return None


def cache_seconds(digest, cache=None):
    """Simulation time stored with a sample, or None where the file has none."""
    path = cache_path(digest, cache)
    try:
        return json.loads(path.read_text()).get("seconds")
    except (ValueError, OSError):
        return None


def cache_write(digest, figures, cache=None, seconds=None):
    path = cache_path(digest, cache)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump({"hash": digest, "figures": figures, "seconds": seconds}, stream)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# SESSION
def names_for(bench, sample):
    names = decks.vector_names(bench, sample)
    return (["time"] if sample.analysis.split()[0].lower() == "tran" else []) + names


def evaluate(bench, sample, vectors, folder):
    try:
        return measure.measure(vectors, sample.request, sample.title)
    except measure.MeasureError as error:
        path = Path(folder) / f"failed_{decks.key(bench, sample)[:16]}.sp"
        path.write_text(bench.deck(sample))
        raise RunError(f"{error} (deck {path})") from None


def run_bench(bench, samples, folder, cache=None):
    """Figures for each sample; uncached samples run in one ngspice session in folder."""
    folder = Path(folder).resolve()
    cache = Path(cache or BUILD / "cache").resolve()
    results, missing = [None] * len(samples), []
    for index, sample in enumerate(samples):
        digest = decks.key(bench, sample)
        figures = cache_read(digest, cache)
        if figures is None:
            missing.append((index, digest))
        else:
            results[index] = figures
    if not missing:
        return results

    with Session(folder) as session:
        session.load(bench.base(samples[missing[0][0]]))
        for index, digest in missing:
            sample = samples[index]
            started = time.process_time()
            try:
                vectors = session.run(bench.commands(sample), names_for(bench, sample))
            except SimulationError as error:
                path = folder / f"failed_{digest[:16]}.sp"
                path.write_text(bench.deck(sample))
                raise RunError(f"{sample.title}: {error} (deck {path})") from None
            figures = evaluate(bench, sample, vectors, folder)
            cache_write(digest, figures, cache, round(time.process_time() - started, 4))
            results[index] = figures
    return results


# STANDALONE REPLAY
def replay(bench, sample, folder):
    """Run the sample's own deck with ngspice -b and measure it the same way."""
    import subprocess

    import numpy as np

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(decks_init()) + "\n")
    path = folder / "sample.sp"
    path.write_text(bench.deck(sample))
    output = folder / decks.OUTPUT_FILE
    output.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0 or not output.exists():
        raise RunError(f"ngspice -b {path} failed: {done.stderr[-400:]}")
    lines = output.read_text().split("\n")
    header = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    vectors = {name.lower(): table[:, column] for column, name in enumerate(header)}
    if "time" not in vectors and sample.analysis.split()[0].lower() == "tran":
        raise RunError(f"ngspice -b {path} wrote no time")
    return evaluate(bench, sample, vectors, folder)


def decks_init():
    from .session import INIT_COMMANDS
    return INIT_COMMANDS


# WORKER POOL
def _work(job, root):
    """One session in a fresh process, so that libngspice starts clean for every cell."""
    bench, samples = job
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = Path(root) / "run" / f"{bench.cell}__{bench.corner}"
    return run_bench(bench, samples, folder, Path(root) / "cache")


def run_jobs(jobs, workers=None, root=None):
    """Each job is (bench, samples) and owns one session and run folder; jobs run longest first."""
    root = Path(root or BUILD).resolve()
    cells = [(bench.cell, bench.corner) for bench, _ in jobs]
    if len(set(cells)) != len(cells):
        raise RunError("two jobs of one cell and corner would share a run folder")
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    order = sorted(range(len(jobs)), key=lambda index: -len(jobs[index][1]))
    results = [None] * len(jobs)
    context = multiprocessing.get_context("spawn")
    with context.Pool(workers, maxtasksperchild=1) as pool:
        pending = {index: pool.apply_async(_work, (jobs[index], root)) for index in order}
        for index, handle in pending.items():
            results[index] = handle.get()
    return results
