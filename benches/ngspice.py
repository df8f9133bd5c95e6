import os
import re
import subprocess
import sys
import time
from pathlib import Path

from corner import BenchError

# a batch starts a run only while a core is free of ngspice runs, so benches that signoff starts side by
# side share the machine rather than queue behind their own runs; MALQUAD_JOBS caps a batch by hand
JOBS_CAP = int(os.environ["MALQUAD_JOBS"]) if os.environ.get("MALQUAD_JOBS") else None
POLL_S = 0.5


def judge_log(log):
    """the lines of an ngspice log that fail the run, and notes on lines that do not"""
    lines = log.splitlines()
    # the first newton attempt at the operating point overflows the kit varactor's log(cosh());
    # ngspice then falls back to gmin stepping, so such lines are counted and reported, and the
    # run is judged by the rest
    overflow = [line for line in lines if re.match(r"^Error: \S+ out of range for cosh$", line.strip())]
    # a singular matrix met while gmin or source stepping searches the operating point is a dead end
    # of that search; it counts as a failure only where no later search completed
    stepped = [index for index, line in enumerate(lines)
               if re.search(r"stepping completed|Transient op finished successfully", line)]
    passed = [line for index, line in enumerate(lines) if "singular matrix" in line
              and any(done > index for done in stepped)]
    bad = [line for line in lines if line not in overflow and line not in passed and
           re.search(r"\berror\b|fatal|aborted|timestep too small|singular matrix|no convergence", line, re.I)]
    if "raw file" not in log and "No. of Data Rows" not in log:
        bad.append("no data was written")
    notes = []
    if overflow:
        notes.append(f"{len(overflow)} rejected newton step(s) overflowed the varactor model's cosh")
    if passed:
        notes.append("the operating point search met a singular matrix and went on to complete")
    return bad, notes


def _start(deck_path, log_path, priority=0):
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
    if priority:
        try:
            os.setpriority(os.PRIO_PROCESS, process.pid, -priority)
        except OSError:
            pass
    return process


def _finish(process, deck_path, log_path, status=None, usage=None):
    """the CPU seconds and the failure, or None, of one run; each child's own usage is read, so
    runs on other threads of the bench are not counted in"""
    if status is None:
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    bad, notes = judge_log(log_path.read_text(errors="replace"))
    for note in notes:
        print(f"loop.py: note: {deck_path.name}: {note}", file=sys.stderr)
    failure = None
    if process.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {process.returncode}"
        failure = f"ngspice failed on {deck_path.name}: {detail} (log {log_path})"
    return usage.ru_utime + usage.ru_stime, failure


def run_ngspice(deck_path, log_path, priority=0):
    """one run; priority raises its scheduling priority by that many nice steps where the user may"""
    cpu, failure = _finish(_start(deck_path, log_path, priority), deck_path, log_path)
    if failure:
        raise BenchError(failure)
    return cpu


def ngspice_runs(proc=Path("/proc")):
    """ngspice processes running on the machine"""
    count = 0
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice":
                count += 1
        except OSError:
            continue
    return count


def free_cores():
    return len(os.sched_getaffinity(0)) - ngspice_runs()


def may_start(running, waiting, cap, free):
    """whether a batch starts its next run: always its first, then while a core is free and under cap"""
    if not waiting:
        return False
    if not running:
        return True
    return (cap is None or len(running) < cap) and free() > 0


def run_batch(decks, cap=None, free=free_cores, priority=0):
    """runs the decks, each logging beside its deck, as many together as may_start allows, and
    returns the CPU seconds of the whole batch; any failed run fails the batch"""
    cap = cap or JOBS_CAP
    waiting = list(decks)
    running = []
    cpu = 0.0
    failures = []
    while waiting or running:
        while may_start(running, waiting, cap, free):
            deck = waiting.pop(0)
            log = deck.with_suffix(".log")
            running.append((_start(deck, log, priority), deck, log))
        done = []
        for entry in running:
            pid, status, usage = os.wait4(entry[0].pid, os.WNOHANG)
            if pid:
                done.append(entry)
                used, failure = _finish(*entry, status, usage)
                cpu += used
                if failure:
                    failures.append(failure)
        if not done:
            time.sleep(POLL_S)
        running = [entry for entry in running if entry not in done]
    if failures:
        raise BenchError(failures[0])
    return cpu


def parse_echoes(log_path):
    values = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values

