"""The whole-circuit runs that CI refuses, outside CI: `make long`.

Runs each entry of RUNS with `signoff sim` and JT_LONG=1, in order, on at most
CORES cores, and after every run rewrites doc/long_runs.rst from what the runs
left in build/long: commit, date, corner, sample, CPU time, figures and
failures. Runs that did not finish or did not start are listed as such.

Usage: python3 scripts/long.py [--record-only]
"""

import argparse
import csv
import datetime
import glob
import os
import re
import signal
import subprocess
import sys
import time

CONFIG = "signoff/jolt_trickle.toml"
FOLDER = "build/long"
RECORD = "doc/long_runs.rst"
CORES = 6

# bench, corner, mismatch samples; the order is the order of value
RUNS = [
    ("ripple", "ss_cold", 0),
    ("ripple", "ff_hot", 0),
    ("frame_fast", "ss_cold", 0),
    ("frame_fast", "ff_hot", 0),
    ("frame_slow", "tt", 0),
    ("frame_fast", "tt", 5),
    ("frame_slow", "ss_cold", 0),
    ("frame_slow", "ff_hot", 0),
    ("frame_slow", "tt", 5),
]
PROCESSES = {"ripple": 1, "frame_fast": 6, "frame_slow": 6}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CPU_LINE = re.compile(r"^# (.+?): (\d+) CPU s$", re.MULTILINE)


def name_of(run):
    bench, corner, samples = run
    return f"{bench}_{corner}" + (f"_samples{samples}" if samples else "")


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def start(run, jobs):
    bench, corner, samples = run
    folder = os.path.join(FOLDER, name_of(run))
    os.makedirs(folder, exist_ok=True)
    stamp = {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain", "ip", "benches", "measure")),
             "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), "jobs": jobs}
    with open(os.path.join(FOLDER, name_of(run) + ".stamp"), "w") as handle:
        handle.write(repr(stamp))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", "1", "--out", folder]
    environment = dict(os.environ, JT_LONG="1", JT_JOBS=str(jobs))
    log = open(os.path.join(FOLDER, name_of(run) + ".log"), "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment, start_new_session=True)


def finished(run, status, seconds):
    with open(os.path.join(FOLDER, name_of(run) + ".end"), "w") as handle:
        handle.write(repr({"status": status, "wall_s": round(seconds),
                           "ended": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}))


def read(path, default=None):
    if not os.path.exists(path):
        return default
    with open(path) as handle:
        return eval(handle.read(), {})


def runs_of(run):
    """(where, command log text) of each bench run that the entry left."""
    bench = run[0]
    found = []
    for log in sorted(glob.glob(os.path.join(FOLDER, name_of(run), "spec", bench, "*", "command.log"))):
        with open(log) as handle:
            found.append((os.path.basename(os.path.dirname(log)), handle.read()))
    return found


def describe(text):
    figures = ", ".join(f"{name} {value}" for name, value in FIGURE.findall(text))
    failures = [line for line in text.splitlines() if line.startswith("bench failed") or "gave up" in line]
    cpu = sum(int(seconds) for _, seconds in CPU_LINE.findall(text))
    extra = [line[2:] for line in text.splitlines() if re.match(r"# code (0|255|128): .*on-current", line)]
    return figures, failures, cpu, extra


def record():
    lines = [
        "Long runs",
        "=========",
        "",
        "The whole-circuit runs that CI refuses for lack of time, run outside CI by `make long`",
        "(scripts/long.py), on the schematic with the sign-off options. Each run is one `signoff sim`",
        "of one bench at one corner, or of the typical corner with its mismatch samples, with",
        "JT_LONG=1. This file is written by scripts/long.py from the runs' logs after every run; it",
        "is not edited by hand. CPU is the sum of the ngspice processes of the run, retries included.",
        "",
    ]
    for run in RUNS:
        bench, corner, samples = run
        stamp = read(os.path.join(FOLDER, name_of(run) + ".stamp"))
        end = read(os.path.join(FOLDER, name_of(run) + ".end"))
        title = f"{bench} at {corner}" + (f" with {samples} mismatch samples" if samples else "")
        lines += [title, "-" * len(title), ""]
        if stamp is None:
            lines += ["Not started.", ""]
            continue
        commit = stamp["commit"] + (" with uncommitted changes to the circuit or benches" if stamp["dirty"] else "")
        state = ("did not finish (stopped, or still running when this file was written)" if end is None
                 else f"ended {end['ended']} with exit status {end['status']} after {end['wall_s'] / 60:.0f} min of wall time")
        lines += [f"Commit {commit}, started {stamp['started']} with {stamp['jobs']} ngspice processes at once, {state}.", ""]
        for where, text in runs_of(run):
            figures, failures, cpu, extra = describe(text)
            lines.append(f"* {where}: {cpu} CPU s" + (f"; {figures}" if figures else "; no figures"))
            for line in failures:
                lines.append(f"  failure or retry: {line}")
            for line in extra:
                lines.append(f"  {line}")
        lines.append("")
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record-only", action="store_true")
    args = parser.parse_args(arguments)
    if args.record_only:
        record()
        return 0

    os.makedirs(FOLDER, exist_ok=True)
    for path in glob.glob(os.path.join(FOLDER, "*.stamp")) + glob.glob(os.path.join(FOLDER, "*.end")):
        os.remove(path)
    running = {}

    def stop(signum, frame):
        for entry in running.values():
            os.killpg(entry[0].pid, signal.SIGTERM)
        record()
        sys.exit(1)

    signal.signal(signal.SIGTERM, stop)
    pending = list(RUNS)
    while pending or running:
        free = CORES - sum(entry[2] for entry in running.values())
        while pending and free > 0:
            run = pending[0]
            jobs = min(PROCESSES[run[0]], free)
            if run[0] != "ripple" and jobs < 3:
                break
            pending.pop(0)
            process = start(run, jobs)
            running[process.pid] = (process, run, jobs, time.time())
            free -= jobs
        pid, status = os.wait()
        if pid in running:
            _, run, _, began = running.pop(pid)
            finished(run, os.waitstatus_to_exitcode(status), time.time() - began)
            record()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
