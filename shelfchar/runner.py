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


def run_name():
    from datetime import datetime, timezone

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{stamp}, {ngspice_version()}"


# CACHE
def cache_path(digest, cache=None):
    folder = Path(cache or BUILD / "cache")
    return folder / digest[:2] / f"{digest}.json"


def _stored(digest, cache=None, report=None):
    """The stored entry, or None; a file that does not parse or carries another hash is reported and ignored."""
    path = cache_path(digest, cache)
    if not path.exists():
        return None
    try:
        stored = json.loads(path.read_text())
        if not isinstance(stored, dict) or stored.get("hash") != digest or not ("figures" in stored or "window" in stored):
            raise ValueError("wrong hash or no figures")
        return stored
    except (ValueError, OSError) as error:
        print(f"shelfchar: cache file {path} is unusable ({error}), simulating again", file=report or sys.stderr)
        return None


def cache_read(digest, cache=None, report=None):
    """Stored figures, or None (also for a run that only recorded a window too short)."""
    stored = _stored(digest, cache, report)
    return None if stored is None or "figures" not in stored else stored["figures"]


def cache_seconds(digest, cache=None):
    """Simulation time stored with a sample, or None where the file has none."""
    path = cache_path(digest, cache)
    try:
        return json.loads(path.read_text()).get("seconds")
    except (ValueError, OSError):
        return None


def _write(path, document):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(document, stream)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def cache_write(digest, figures, cache=None, seconds=None):
    _write(cache_path(digest, cache), {"hash": digest, "figures": figures, "seconds": seconds})


def cache_window(digest, message, cache=None, seconds=None):
    """Record that the deck's window was too short, so a later run goes straight to the longer one."""
    _write(cache_path(digest, cache), {"hash": digest, "window": message, "seconds": seconds})


# SESSION
MAX_EXTENSIONS = 4  # a window too short is doubled at most this many times


def cached_tries(bench, sample, cache=None):
    """A sample's runs as the cache records them, following every window recorded as too short.

    Returns the sample as it last ran, its figures (None where the cache holds none)
    and the stored seconds of every try, shorter windows first. A sample of several
    runs is followed run by run, and its figures are theirs in order.
    """
    if sample.then is None:
        return _cached_part(bench, sample, cache)
    ran, figures, seconds = [], [], []
    for part in sample.parts:
        part, found, tries = _cached_part(bench, part, cache)
        ran.append(part)
        seconds += tries
        figures = None if figures is None or found is None else figures + found
    return decks.chain(ran), figures, seconds


def _cached_part(bench, sample, cache=None):
    seconds = []
    for _ in range(MAX_EXTENSIONS + 1):
        stored = _stored(decks.key(bench, sample), cache)
        if stored is None:
            break
        seconds.append(stored.get("seconds"))
        if "figures" in stored:
            return sample, stored["figures"], seconds
        if sample.rebuild is None:
            break
        sample = sample.rebuild(settle=2 * sample.settle)
    return sample, None, seconds


def names_for(bench, sample):
    names = decks.vector_names(bench, sample)
    return (["time"] if sample.analysis.split()[0].lower() == "tran" else []) + names


def evaluate(bench, sample, vectors, folder):
    try:
        return measure.measure(vectors, sample.request, sample.title)
    except measure.WindowError:
        raise
    except measure.MeasureError as error:
        path = Path(folder) / f"failed_{decks.key(bench, sample)[:16]}.sp"
        path.write_text(bench.deck(sample))
        raise RunError(f"{error} (deck {path})") from None


class _Runs:
    """Samples of one bench through the cache, with one ngspice session opened on the first miss."""

    def __init__(self, bench, folder, cache):
        self.bench = bench
        self.folder = Path(folder).resolve()
        self.cache = Path(cache or BUILD / "cache").resolve()
        self.session = None
        self.circuit = None
        self.ran = self.cached = 0
        self.seconds = 0.0

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def _open(self, lines, circuit):
        if self.session is None:
            self.session = Session(self.folder)
        if self.circuit != circuit:
            self.session.load(lines)
            self.circuit = circuit

    def _simulate(self, sample, digest):
        self._open(self.bench.base(sample), ("base", self.bench.circuit(sample)))
        started = time.process_time()
        try:
            vectors = self.session.run(self.bench.commands(sample), names_for(self.bench, sample))
        except SimulationError as error:
            path = self.folder / f"failed_{digest[:16]}.sp"
            path.write_text(self.bench.deck(sample))
            raise RunError(f"{sample.title}: {error} (deck {path})") from None
        finally:
            spent = time.process_time() - started
            self.seconds += spent
            self.ran += 1
        try:
            figures = evaluate(self.bench, sample, vectors, self.folder)
        except measure.WindowError as error:
            cache_window(digest, str(error), self.cache, round(spent, 4))
            raise
        cache_write(digest, figures, self.cache, round(spent, 4))
        return figures

    def one(self, sample):
        """Figures of a sample; a window that is too short is extended and the run repeated.

        The measured edges of a sample of several runs are those of each run in order."""
        if sample.then is None:
            return self._part(sample)
        return [edge for part in sample.parts for edge in self._part(part)]

    def _part(self, sample):
        for extension in range(MAX_EXTENSIONS + 1):
            digest = decks.key(self.bench, sample)
            stored = _stored(digest, self.cache)
            try:
                if stored is not None and "figures" in stored:
                    self.cached += 1
                    return stored["figures"]
                if stored is not None:
                    self.cached += 1
                    raise measure.WindowError(stored["window"])
                return self._simulate(sample, digest)
            except measure.WindowError as error:
                if sample.rebuild is None or extension == MAX_EXTENSIONS:
                    path = self.folder / f"failed_{digest[:16]}.sp"
                    self.folder.mkdir(parents=True, exist_ok=True)
                    path.write_text(self.bench.deck(sample))
                    raise RunError(f"{sample.title}: {error}, after {extension} extensions of its window "
                                   f"(deck {path})") from None
                sample = sample.rebuild(settle=2 * sample.settle)

    def points(self, deck):
        """Figures of an operating-point deck, which is a circuit of its own."""
        digest = decks.text_digest(deck.text)
        stored = _stored(digest, self.cache)
        if stored is not None and "figures" in stored:
            self.cached += 1
            return stored["figures"]
        self._open(list(deck.lines), digest)
        started = time.process_time()
        try:
            vectors = self.session.run(["option gmin=1e-15 reltol=1e-3", "op"], list(deck.names))
            figures = measure.measure(vectors, deck.request, deck.title)
        except (SimulationError, measure.MeasureError) as error:
            path = self.folder / f"failed_{digest[:16]}.sp"
            path.write_text(deck.text)
            raise RunError(f"{deck.title}: {error} (deck {path})") from None
        finally:
            self.ran += 1
            self.seconds += time.process_time() - started
        cache_write(digest, figures, self.cache, round(time.process_time() - started, 4))
        return figures

    def progress(self, started, stream=None):
        part = f" {self.part}" if getattr(self, "part", None) else ""
        print(f"shelfchar: {self.bench.library} {self.bench.cell.split('__')[-1]} {self.bench.corner}{part}: "
              f"{self.ran} runs, {self.cached} from the cache, {self.seconds:.1f} s simulating, "
              f"{time.monotonic() - started:.1f} s in all", file=stream or sys.stderr, flush=True)


def run_bench(bench, work, folder, cache=None):
    """Figures of a list of samples, or the finished run of a sample plan, in one session.

    A plan has probes(), whose figures build(probe_figures) turns into (context,
    [(role, sample), ...]), and may have finish([(role, figures), ...]), which
    gives (role, operating-point deck) pairs to run last. Its run comes back as a
    dict of the context, the roles, the figures and the probe figures.
    """
    started = time.monotonic()
    runs = _Runs(bench, folder, cache)
    runs.part = getattr(work, "part", None)
    try:
        if isinstance(work, (list, tuple)):
            return [runs.one(sample) for sample in work]
        if hasattr(work, "run"):
            # an adaptive plan, such as a bisection, chooses each run from the ones before
            return work.run(runs)
        probes = [runs.one(sample) for sample in work.probes()]
        context, planned = work.build(probes)
        roles = [role for role, _ in planned]
        figures = [runs.one(sample) for _, sample in planned]
        for role, deck in getattr(work, "finish", lambda found: [])(list(zip(roles, figures))):
            roles.append(role)
            figures.append(runs.points(deck))
        return {"context": context, "roles": roles, "figures": figures, "probes": probes}
    finally:
        runs.close()
        runs.progress(started)


# STANDALONE REPLAY
def replay(bench, sample, folder):
    """Run the sample's own decks with ngspice -b and measure them the same way.

    The first run of the sample is written to folder and each run that follows it to folder/part<n>.
    """
    if sample.then is None:
        return _replay_part(bench, sample, Path(folder))
    return [edge for number, part in enumerate(sample.parts)
            for edge in _replay_part(bench, part, Path(folder) / f"part{number}" if number else Path(folder))]


def _replay_part(bench, sample, folder):
    import subprocess

    import numpy as np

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
    bench, work = job
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = Path(root) / "run" / job_name(bench, work)
    return run_bench(bench, work, folder, Path(root) / "cache")


def job_name(bench, work):
    """Run folder of a job: the cell and corner, and the part of the cell's work where it has several."""
    part = getattr(work, "part", None)
    return f"{bench.cell}__{bench.corner}" + (f"__{part}" if part else "")


def run_jobs(jobs, workers=None, root=None):
    """Each job is (bench, samples or plan) and owns one session and run folder; jobs run longest first."""
    root = Path(root or BUILD).resolve()
    names = [job_name(bench, work) for bench, work in jobs]
    if len(set(names)) != len(names):
        raise RunError("two jobs would share a run folder")
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    order = sorted(range(len(jobs)), key=lambda index: -len(jobs[index][1]))
    results = [None] * len(jobs)
    context = multiprocessing.get_context("spawn")
    with context.Pool(workers, maxtasksperchild=1) as pool:
        pending = {index: pool.apply_async(_work, (jobs[index], root)) for index in order}
        for index, handle in pending.items():
            results[index] = handle.get()
    return results
