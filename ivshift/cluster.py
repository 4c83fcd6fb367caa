"""Release jobs on a Slurm cluster through submitit"""

import json
import math
import os
import shutil
import socket
import subprocess
import time
from pathlib import Path

from ivshift.release import ReleaseError, is_done, release_steps, step_command
from ivshift.runs import StepLock, log, process_alive

# Core-seconds of the dearest measured job of each kind, from the release of the fresh corners of 1.20, 0.90 and
# 0.55 V at e531efe (doc/results.md, Release grid): a chain is the 0.55 V sizing with its three refined corners,
# a corner the 0.55 V reused corner at 55 C.
JOB_COST = {"chain": 28_145.0, "corner": 3_258.0}
# A job asks for twice the time that its kind's dearest run took on its cores, because a node can run slower
# than the one measured and a job that the scheduler ends must start over from its journal.
TIME_MARGIN = 2.0
# memory a worker may reach (architecture, Budgets), and one worker's worth more for the job's own process
MEMORY_GB_PER_WORKER = 2
# states in which a job can still run
LIVE = {"PENDING", "CONFIGURING", "RUNNING", "COMPLETING", "SUSPENDED", "REQUEUED", "RESIZING"}


def slurm_present():
    return all(shutil.which(tool) for tool in ("sbatch", "squeue"))


def job_state(job):
    """The state that squeue gives a job, None once it has left the queue."""
    done = subprocess.run(["squeue", "-h", "-j", str(job), "-o", "%T"], capture_output=True, text=True)
    if done.returncode != 0:
        if "Invalid job id" in done.stderr:
            return None
        raise ReleaseError(f"squeue -j {job} failed: {done.stderr.strip()}")
    state = done.stdout.strip()
    return state or None


def resources(kind, cores):
    """Cores, memory and time limit in minutes that a job of this kind asks for."""
    minutes = math.ceil(TIME_MARGIN * JOB_COST[kind] / cores / 60)
    return {"cpus_per_task": cores, "mem": f"{MEMORY_GB_PER_WORKER * (cores + 1)}G", "time": minutes}


def record(root, entry):
    path = Path(root) / "submit" / "submissions.jsonl"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as stream:
        stream.write(json.dumps(entry) + "\n")
        stream.flush()
        os.fsync(stream.fileno())


def live_holder(lock):
    """The job or process that holds a step's lock and can still run it, None when nothing does; a lock whose
    job or process has ended is reported and cleared."""
    holder = lock.holder()
    if holder is None:
        return None
    if holder.get("host") is None:
        log(f"{lock.path}: unreadable, cleared")
        lock.release()
        return None
    job = holder.get("job")
    if job is not None and job_state(job) in LIVE:
        return f"job {job}"
    if job is None and holder.get("host") == socket.gethostname() and isinstance(holder.get("pid"), int) \
            and process_alive(holder["pid"]):
        return f"process {holder['pid']} of this host"
    if job is None and holder.get("host") != socket.gethostname():
        return f"process {holder.get('pid')} of {holder.get('host')}"
    log(f"{lock.path}: {'job ' + str(job) if job else 'process ' + str(holder.get('pid'))} ended without "
        f"finishing {lock.key}; cleared")
    lock.release()
    return None


def submit(corners, options, cores, executor=None):
    """Send each step that is not done, queued or running as a Slurm job, each corner of the grid held behind its
    supply's chain by an afterok dependency; returns the steps sent, by key, with their job ids."""
    if not slurm_present():
        raise ReleaseError("no Slurm on this machine (sbatch and squeue not found): run the release here with "
                           "make release")
    import submitit

    executor = executor or submitit.SlurmExecutor(folder=Path(options.root) / "submit" / "jobs")
    chains, sent = {}, {}
    for step in release_steps(corners):
        if is_done(options.root, step, options):
            log(f"{step.key}: done, not sent")
            continue
        lock = StepLock(options.root, step.key)
        holder = live_holder(lock)
        if holder is not None:
            log(f"{step.key}: held by {holder}, not sent")
            if step.kind == "chain" and holder.startswith("job "):
                chains[step.name] = holder.split()[1]
            continue

        # a corner waits on its chain's job while the chain is not done
        after = chains.get(step.after) if step.after else None
        parameters = resources(step.kind, cores) | {"job_name": f"ivshift-{step.key}", "dependency": None,
                                                    "additional_parameters": {}}
        if after is not None:
            parameters |= {"dependency": f"afterok:{after}", "additional_parameters": {"kill-on-invalid-dep": "yes"}}
        command = step_command(step, options)
        lock.take()
        try:
            executor.update_parameters(**parameters)
            job = executor.submit(submitit.helpers.CommandFunction(command, cwd=os.getcwd()))
        except BaseException:
            lock.release()
            raise
        lock.record(str(job.job_id))
        if step.kind == "chain":
            chains[step.name] = str(job.job_id)
        sent[step.key] = str(job.job_id)
        record(options.root, {"date": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()),
                              "host": socket.gethostname(), "pid": os.getpid(), "step": step.key,
                              "job": str(job.job_id), "after": after, "command": command,
                              "stdout": str(job.paths.stdout).replace("%j", str(job.job_id)),
                              "cpus": parameters["cpus_per_task"], "mem": parameters["mem"],
                              "minutes": parameters["time"]})
        log(f"{step.key}: sent as job {job.job_id}" + (f" after job {after}" if after else "") +
            f", {parameters['cpus_per_task']} cores, {parameters['mem']}, {parameters['time']} minutes")
    return sent
