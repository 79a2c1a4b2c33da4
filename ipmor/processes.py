import os
import queue
import shutil
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import IpmorError

MEMORY_PER_WORKER = 2 * 1024 ** 3

RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()


def tool(name):
    found = shutil.which(name)
    if not found:
        raise IpmorError(f"{name}: not found on PATH")
    return found


def usable_cores():
    """The cores this process may run on, which taskset and CI runners narrow below the machine's count."""
    return len(os.sched_getaffinity(0)) or 1


def run_logged(command, log, env, prefix):
    """Run a tool in the folder of its log, keep all output there and pass on its progress lines."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen(
            command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, env=env, cwd=log.parent,
        )
        for line in process.stdout:
            handle.write(line)
            lines.append(line.rstrip("\n"))
            if line.startswith("ipmor: "):
                print(f"{prefix}: {line[7:].rstrip()}", flush=True)
        process.wait()
    return process.returncode, lines


def run_ngspice(folder, log):
    """ngspice in batch mode in a run folder, ended at once when the run is interrupted."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        if STOPPING.is_set():
            raise IpmorError(f"{folder}: not started, the run is being stopped")
        process = subprocess.Popen([tool("ngspice"), "-b", "deck.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        # a run stopped while this one was starting is not in the set that stop_running killed
        with RUNNING_LOCK:
            RUNNING.add(process)
            if STOPPING.is_set():
                process.kill()
        try:
            return process.wait()
        finally:
            with RUNNING_LOCK:
                RUNNING.discard(process)


def ngspice_session(folder, name):
    """Run deck.sp in a run folder; the text of its log, or an error naming the session, deck and log."""
    folder = Path(folder)
    log = folder / "deck.log"
    status = run_ngspice(folder, log)
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines() if line.lower().startswith("error")
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if status != 0 or failed:
        reason = failed[0] if failed else f"exit status {status}"
        raise IpmorError(f"session {name} failed ({reason}); deck {folder / 'deck.sp'}, log {log}")
    return output


def memory_bytes(path="/proc/meminfo"):
    try:
        with open(path) as handle:
            return next(int(line.split()[1]) * 1024 for line in handle if line.startswith("MemTotal"))
    except (OSError, StopIteration, ValueError, IndexError):
        raise IpmorError(f"{path}: no MemTotal to cap the worker count by") from None


def worker_count(jobs, total=None):
    """Workers by count, one for each 2 GB of memory at the most."""
    if jobs is None or isinstance(jobs, bool) or jobs < 1:
        raise IpmorError(f"worker count must be at least 1, got {jobs}")
    total = memory_bytes() if total is None else total
    return max(1, min(jobs, total // MEMORY_PER_WORKER))


def stop_running():
    STOPPING.set()
    with RUNNING_LOCK:
        for process in RUNNING:
            process.kill()


def pooled(play, items, jobs, runs, label):
    """Play items on a pool of workers, each with its own run folder under runs, removed when the pool ends.

    play(item, folder) returns the finished item. A line is printed when the pool starts and as items end."""
    workers = min(worker_count(jobs), max(1, len(items)))
    # folders carry the process id, so two runs in one build tree never share one
    folders = queue.Queue()
    made = [Path(runs) / f"{os.getpid()}-{k}" for k in range(workers)]
    for folder in made:
        folders.put(folder)
    done = 0
    started = clock.monotonic()
    print(f"{label}: {len(items)} sessions on {workers} workers", file=sys.stderr, flush=True)

    def work(item):
        folder = folders.get()
        try:
            return play(item, folder)
        finally:
            folders.put(folder)

    STOPPING.clear()
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(work, item) for item in items]
        # lines come in the order the sessions end, so a slow first session holds none back
        for future in as_completed(futures):
            item = future.result()
            done += 1
            print(f"{label}: {done}/{len(items)} sessions, {item.name} "
                  f"({clock.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)
        found = [future.result() for future in futures]
    except BaseException:
        # an interrupt or a failed session ends every ngspice run of the pool before its folders go
        pool.shutdown(wait=False, cancel_futures=True)
        stop_running()
        pool.shutdown(wait=True)
        raise
    finally:
        pool.shutdown(wait=True)
        for folder in made:
            shutil.rmtree(folder, ignore_errors=True)
    return found
