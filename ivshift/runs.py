"""Worker pool, run folders, journals and records"""

import functools
import hashlib
import json
import multiprocessing
import os
import signal
import socket
import subprocess
import time
from pathlib import Path

from ivshift.files import LIMITS, LIMITS_INCLUDE
from ivshift.kit import KIT
from ivshift.spice import Engine


@functools.cache
def git_commit():
    """Commit of the working tree, marked when tracked files differ from it, taken once a process: a long run
    names the code it started with, not a commit made while it ran."""
    here = Path(__file__).resolve().parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def log(message):
    print(f"[ivshift] {message}", flush=True)


def counted(engine, function, *args):
    """Run one measurement and return it with its run count, CPU seconds and their split.

    The split gives the CPU seconds inside ngspice by command verb; the rest of the job's
    seconds were spent in Python in the worker.
    """
    runs, start, before = engine.runs, time.process_time(), dict(engine.seconds)
    result = function(engine, *args)
    split = {verb: round(seconds - before.get(verb, 0.0), 6) for verb, seconds in engine.seconds.items()}
    return result, engine.runs - runs, time.process_time() - start, {v: s for v, s in split.items() if s}


def source_digest(paths):
    """Hash of the sources as this process reads them now."""
    return hashlib.sha256(b"".join(Path(path).read_bytes() for path in paths)).hexdigest()


def allocated_cores():
    """Cores this process may use: its Slurm allocation's, else its CPU affinity's, never the node's count."""
    given = os.environ.get("SLURM_CPUS_PER_TASK")
    if given is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(given)
    except ValueError:
        count = 0
    if count < 1:
        raise ValueError(f"SLURM_CPUS_PER_TASK={given!r} is not a positive whole number of cores")
    return count


def partial_name(path):
    """A temporary name beside path, unique to this host and process, for a write that ends in a rename."""
    return path.with_name(f".{path.name}.{socket.gethostname()}.{os.getpid()}.tmp")


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = partial_name(path)
    partial.write_text(text)
    os.replace(partial, path)


def write_once(path, text):
    """Create path with text unless it exists; returns whether this call wrote it. The file appears whole or not
    at all, and an existing one is never replaced, so a reader never sees it change."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = partial_name(path)
    partial.write_text(text)
    try:
        os.link(partial, path)
        return True
    except FileExistsError:
        return False
    finally:
        partial.unlink()


def process_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class LockError(RuntimeError):
    pass


class StepLock:
    """A lock file per release step, created exclusively and holding its host, process and Slurm job.

    A submission takes the lock before the job runs and writes its job id into it; the job then takes over its
    own lock. A lock left by a dead process of this host is reported and cleared, and any other is an error
    that names who holds it.
    """

    def __init__(self, root, key):
        self.path = Path(root) / "locks" / f"{key}.lock"
        self.key = key

    def holder(self):
        """The lock's fields, None without a lock; a lock cut off by a kill reads as held by nobody known."""
        try:
            return json.loads(self.path.read_text())
        except FileNotFoundError:
            return None
        except json.JSONDecodeError:
            return {"host": None, "pid": None, "job": None}

    def mine(self, holder):
        job = os.environ.get("SLURM_JOB_ID")
        return job is not None and holder.get("job") == job

    def stale(self, holder):
        return holder.get("host") == socket.gethostname() and holder.get("job") is None and \
            isinstance(holder.get("pid"), int) and not process_alive(holder["pid"])

    def take(self, job=None):
        fields = {"host": socket.gethostname(), "pid": os.getpid(), "job": job or os.environ.get("SLURM_JOB_ID")}
        self.path.parent.mkdir(parents=True, exist_ok=True)
        for _ in range(2):
            try:
                handle = os.open(self.path, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o644)
            except FileExistsError:
                holder = self.holder()
                if holder is not None and self.mine(holder):
                    write_atomic(self.path, json.dumps(fields) + "\n")
                    return fields
                if holder is not None and self.stale(holder):
                    log(f"{self.path}: left by process {holder['pid']} of this host, which has ended; cleared")
                    self.path.unlink(missing_ok=True)
                    continue
                if holder is None:
                    continue
                raise LockError(f"{self.key} is held by {holder.get('host')}, process {holder.get('pid')}, job "
                                f"{holder.get('job')} ({self.path})") from None
            with os.fdopen(handle, "w") as stream:
                stream.write(json.dumps(fields) + "\n")
            return fields
        raise LockError(f"{self.key}: its lock {self.path} keeps changing")

    def record(self, job):
        """Write the submitted job's id into a lock this process took."""
        write_atomic(self.path, json.dumps({"host": socket.gethostname(), "pid": os.getpid(), "job": job}) + "\n")

    def release(self):
        self.path.unlink(missing_ok=True)

    def __enter__(self):
        self.take()
        return self

    def __exit__(self, *exc):
        self.release()


def write_limits(project="."):
    """Write the limits that come with the package to PROJECT/signoff/ivshift.limits.toml, which every signoff
    configuration of the project includes; returns its path.

    A copy already there that differs is an error and is left as it is, because the limits are locked.
    """
    target = Path(project) / LIMITS_INCLUDE
    locked = LIMITS.read_text(encoding="utf-8")
    if target.is_file():
        if target.read_text(encoding="utf-8") != locked:
            raise ValueError(f"{target} differs from the limits that come with ivshift ({LIMITS}); the limits are "
                             "locked, so it is left as it is")
        return target
    write_atomic(target, locked)
    return target


class Journal:
    """One line per finished job, so that a killed run resumes where it stopped.

    The file name carries the corner's input hash, so a changed input starts afresh. A last line
    cut off by a kill is dropped.
    """

    def __init__(self, folder, digest):
        self.path = Path(folder) / f"journal-{digest[:16]}.jsonl"
        self.entries = {}
        # a line cut off by a kill gets its newline, so the next entry starts a line of its own
        self.cut = False
        if self.path.exists():
            text = self.path.read_text()
            self.cut = bool(text) and not text.endswith("\n")
            for line in text.splitlines():
                try:
                    entry = json.loads(line)
                except json.JSONDecodeError:
                    continue
                self.entries[entry["key"]] = entry
        self.resumed = len(self.entries)

    def get(self, key):
        return self.entries.get(key)

    def put(self, key, cell, value, runs, seconds, split=None):
        entry = {"key": key, "cell": cell, "value": value, "runs": runs, "seconds": seconds, "split": split or {}}
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with open(self.path, "a") as stream:
            stream.write(("\n" if self.cut else "") + json.dumps(entry) + "\n")
            self.cut = False
            stream.flush()
            os.fsync(stream.fileno())
        self.entries[key] = entry

    def remove(self):
        self.path.unlink(missing_ok=True)


class Runner:
    """Worker pool, per-cell run counts and the journal of one corner's run."""

    def __init__(self, pool, journal):
        self.pool = pool
        self.journal = journal
        self.runs = {}
        self.seconds = {}
        self.kinds = {}

    def add(self, cell, runs, seconds, key="", split=None):
        self.runs[cell] = self.runs.get(cell, 0) + runs
        self.seconds[cell] = self.seconds.get(cell, 0.0) + seconds
        kind = self.kinds.setdefault(key.split("/", 1)[0], {"jobs": 0, "seconds": 0.0, "ngspice": {}})
        kind["jobs"] += 1
        kind["seconds"] += seconds
        for verb, value in (split or {}).items():
            kind["ngspice"][verb] = kind["ngspice"].get(verb, 0.0) + value

    def map(self, jobs, label):
        """Results of (key, cell, function, *args) jobs in order, taking finished ones from the journal."""
        results, todo = [None] * len(jobs), []
        for index, (key, cell, *_) in enumerate(jobs):
            entry = self.journal.get(key)
            if entry is None:
                todo.append(index)
            else:
                results[index] = entry["value"]
                self.add(cell, entry["runs"], entry["seconds"], key, entry.get("split"))

        def keep(position, outcome):
            index = todo[position]
            key, cell = jobs[index][:2]
            value, runs, seconds, split = outcome
            self.journal.put(key, cell, value, runs, seconds, split)
            self.add(cell, runs, seconds, key, split)
            results[index] = value

        if len(todo) < len(jobs):
            log(f"{label}: {len(jobs) - len(todo)} of {len(jobs)} jobs taken from {self.journal.path}")
        if todo:
            self.pool.map(counted, [jobs[i][2:] for i in todo], label=label, each=keep)
        return results


# worker pool

_worker = None


def _init_worker(root, slots, pdk):
    global _worker
    # Ctrl-C reaches every process of the group. Only the main process acts on it, by ending
    # the pool: a KeyboardInterrupt raised inside ngspice's output callback is ignored by ctypes
    # and leaves the worker running.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    index = slots.get()
    run_dir = Path(root) / f"w{index:02d}"
    _worker = Engine(run_dir, pdk=pdk)


def _call(job):
    function, args = job
    return function(_worker, *args)


class Pool:
    """Worker processes, each with one ngspice instance and its own run folder."""

    def __init__(self, jobs=None, root="build/run", pdk=KIT):
        self.jobs = jobs or allocated_cores()
        context = multiprocessing.get_context("spawn")
        manager_queue = context.Queue()
        for index in range(self.jobs):
            manager_queue.put(index)
        root = Path(root).resolve()
        root.mkdir(parents=True, exist_ok=True)
        self.pool = context.Pool(self.jobs, initializer=_init_worker, initargs=(str(root), manager_queue, pdk))

    def map(self, function, argument_lists, label=None, each=None):
        """Run function(engine, *args) for each argument list, in order.

        each(index, result) is called as every result arrives. With a label, a progress line
        is printed at every tenth of the jobs.
        """
        jobs = [(function, tuple(a)) for a in argument_lists]
        results, every = [], max(1, len(jobs) // 10)
        for done, result in enumerate(self.pool.imap(_call, jobs, chunksize=1), 1):
            results.append(result)
            if each:
                each(done - 1, result)
            if label and (done % every == 0 or done == len(jobs)):
                print(f"[ivshift] {label}: {done}/{len(jobs)}", flush=True)
        return results

    def close(self):
        self.pool.close()
        self.pool.join()

    def terminate(self):
        """Stop every worker now, with the jobs it holds."""
        self.pool.terminate()
        self.pool.join()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if exc[0] is not None:
            self.terminate()
        else:
            self.close()
