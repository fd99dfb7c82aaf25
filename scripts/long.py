"""The whole-circuit runs that CI refuses, outside CI: `make long`.

Runs each entry of RUNS with `signoff sim` and JT_LONG=1, in order, on at most
CORES cores, and after every run rewrites doc/long_runs.rst from what the runs
left in build/long: commit, date, corner, sample, CPU time, figures and
failures. Runs that did not finish or did not start are listed as such.

A run that has been started before (its stamp is in build/long) is not run
again unless --again is given.

--only NAME,NAME runs those entries again (names as in build/long, such as
ripple_ff_hot) and no others.

Usage: python3 scripts/long.py [--record-only] [--again] [--only NAMES]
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

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import frames, post  # noqa: E402
from measure.records import RecordError, read_wrdata  # noqa: E402

CONFIG = "signoff/jolt_trickle.toml"
FOLDER = "build/long"
RECORD = "doc/long_runs.rst"
CORES = 6

# bench, corner, mismatch samples, integration method; the order is the order of value
RUNS = [
    ("frame_fast", "ss_cold", 0, "trap"),
    ("frame_fast", "ff_hot", 0, "trap"),
    ("ripple", "ss_cold", 0, "trap"),
    ("ripple", "ff_hot", 0, "trap"),
    ("frame_fast", "tt", 5, "trap"),
    ("frame_slow", "tt", 0, "trap"),
    ("frame_slow", "ss_cold", 0, "trap"),
    ("frame_slow", "ff_hot", 0, "trap"),
    ("frame_slow", "tt", 5, "trap"),
]
PROCESSES = {"ripple": 1, "frame_fast": 6, "frame_slow": 6}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CPU_LINE = re.compile(r"^# (.+?): (\d+) CPU s$", re.MULTILINE)


def name_of(run):
    bench, corner, samples, method = run
    return f"{bench}_{corner}" + (f"_samples{samples}" if samples else "") + ("" if method == "trap" else f"_{method}")


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def start(run, jobs):
    bench, corner, samples, method = run
    folder = os.path.join(FOLDER, name_of(run))
    os.makedirs(folder, exist_ok=True)
    stamp = {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain", "ip", "benches", "measure")),
             "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), "jobs": jobs}
    with open(os.path.join(FOLDER, name_of(run) + ".stamp"), "w") as handle:
        handle.write(repr(stamp))
    # samples side by side, the cores shared between them
    parallel = min(samples, 2) if samples else 1
    jobs = max(1, jobs // parallel)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", str(parallel), "--out", folder,
               "-D", f"method={method}"]
    environment = dict(os.environ, JT_LONG="1", JT_JOBS=str(jobs), JT_SAMPLES_ONLY="1" if samples else "0")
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


def partial_codes(run, where):
    """Levels and pulse audit of the codes whose runs finished, for a frame bench that failed."""
    lines = []
    folder = os.path.join(FOLDER, name_of(run), "spec", run[0], where)
    for path in sorted(glob.glob(os.path.join(folder, "c*", "run.log")), key=lambda p: int(p.split("/")[-2][1:])):
        with open(path) as handle:
            if "Timestep too small" in handle.read():
                continue
        code = int(path.split("/")[-2][1:])
        if not os.path.exists(os.path.join(os.path.dirname(path), "frame.dat")):
            lines.append(f"  code {code}: did not finish")
            continue
        try:
            record = read_wrdata(os.path.join(os.path.dirname(path), "frame.dat"), post.FRAME_COLUMNS)
            vdd = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}[where.split("_sample")[0]]
            level, current, _, length = post.frame_level(record, vdd)
            start, stop = frames.frame_window(record["time"], record["v(frame)"], vdd)
            on_slots, stray, errors = frames.pulse_audit(record["time"], record["iload"], record["v(xdut.clk)"],
                                                         vdd, start, stop)
        except (RecordError, frames.MeasurementError, OSError) as error:
            lines.append(f"  code {code}: no figures ({error})")
            continue
        on_current = f", on-current {current * 256 / code * 1e9:.4f} nA" if code else ""
        mean = f", mean dt {np.mean(errors) * 1e9:.3f} ns" if len(errors) else ""
        lines.append(f"  code {code} finished: {level * 1e3:.4f} mV, frame {length * 1e6:.2f} us, {on_slots} on-slots, "
                     f"{stray} stray pulses{on_current}{mean}")
    return lines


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
        "(scripts/long.py) with the sign-off options, except that a run whose title names another",
        "integration method uses it in place of trap. The drawn cells are simulated from their",
        "extraction (make extracted) and the other cells from their schematics, as in CI. Each run is",
        "one `signoff sim` of one bench at one corner, or of the typical corner with its mismatch",
        "samples, with JT_LONG=1. This file is written by scripts/long.py from the runs' logs after",
        "every run, and is not edited by hand. CPU is the sum of the ngspice processes of the run,",
        "retries included. The record of the runs up to commit 4be8eec, on the circuit before the",
        "divider's reset was mended and with the benches that paused on FRAME edges, is",
        "doc/long_runs_earlier.rst, as this script wrote it then. The record of the runs from then",
        "up to commit 0f7103e, before the filter's two capacitors were cut by 10 % at c4efab6, is",
        "doc/long_runs_to_0f7103e.rst, as this script wrote it then; their logs are not in this",
        "checkout's build/long, so the runs below are only those made since.",
        "",
    ]
    for run in RUNS:
        bench, corner, samples, method = run
        stamp = read(os.path.join(FOLDER, name_of(run) + ".stamp"))
        end = read(os.path.join(FOLDER, name_of(run) + ".end"))
        title = (f"{bench} at {corner}" + (f", mismatch samples 1 to {samples}" if samples else "")
                 + ("" if method == "trap" else f", integration method {method}"))
        lines += [title, "-" * len(title), ""]
        if stamp is None:
            lines += ["Not started.", ""]
            continue
        commit = stamp["commit"] + (" with uncommitted changes under ip, benches or measure" if stamp["dirty"] else "")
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
            partial = partial_codes(run, where) if failures and bench.startswith("frame") and not figures else []
            if partial:
                lines.append("  the bench gave no figures; the codes that finished, measured from their records by")
                lines.append("  scripts/long.py with the bench's own measurement code:")
                lines += partial
        lines.append("")
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record-only", action="store_true")
    parser.add_argument("--again", action="store_true")
    parser.add_argument("--only", default="")
    args = parser.parse_args(arguments)
    chosen = [name for name in args.only.split(",") if name]
    unknown = sorted(set(chosen) - {name_of(run) for run in RUNS})
    if unknown:
        raise SystemExit(f"no run named {', '.join(unknown)}")
    if args.record_only:
        record()
        return 0

    os.makedirs(FOLDER, exist_ok=True)
    if args.again:
        for path in glob.glob(os.path.join(FOLDER, "*.stamp")) + glob.glob(os.path.join(FOLDER, "*.end")):
            os.remove(path)
    for name in chosen:
        for ending in (".stamp", ".end"):
            if os.path.exists(os.path.join(FOLDER, name + ending)):
                os.remove(os.path.join(FOLDER, name + ending))
    running = {}

    def stop(signum, frame):
        for entry in running.values():
            os.killpg(entry[0].pid, signal.SIGTERM)
        record()
        sys.exit(1)

    signal.signal(signal.SIGTERM, stop)
    pending = [run for run in RUNS if not os.path.exists(os.path.join(FOLDER, name_of(run) + ".stamp"))
               and (not chosen or name_of(run) in chosen)]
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
