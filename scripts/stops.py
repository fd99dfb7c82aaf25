"""Solver stops of short whole-circuit runs at the sign-off corners: `python3 scripts/stops.py`.

Runs benches/stops.sp through `signoff sim` (bench power with JT_STOPS set, so
measure/bench.py runs the short deck without retries) for each entry of RUNS,
at most PARALLEL corners at once with one ngspice each by default, and writes
doc/solver_stops.rst from the logs that the runs left in build/stops, one
folder for each corner, speed and set of codes. A code counts once its CPU
time is in the bench's log; a run that has started is not run again unless
--again is given.

Usage: python3 scripts/stops.py [--record-only] [--again] [--only NAME ...] [--codes 0,127]
"""

import argparse
import ast
import datetime
import glob
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from measure import bench  # noqa: E402

CONFIG = "signoff/jolt_trickle.toml"
FOLDER = "build/stops"
RECORD = "doc/solver_stops.rst"
PARALLEL = 3
CODES = "0,127"

# corner, speed, microseconds from the supply ramp
RUNS = [
    ("tt", "fast", 44),
    ("ss_cold", "fast", 44),
    ("ff_hot", "fast", 44),
    ("tt", "slow", 150),
    ("ss_cold", "slow", 150),
    ("ff_hot", "slow", 150),
]


def name_of(run, codes=None):
    corner, speed, _ = run
    return f"{corner}_{speed}" + (f"_c{codes.replace(',', '_')}" if codes else "")


def folders_of(run):
    """Folders of every invocation for this corner and speed, whatever its codes."""
    pattern = os.path.join(FOLDER, name_of(run) + "_c*")
    return sorted(path for path in glob.glob(pattern) if os.path.isdir(path) and not os.path.islink(path))


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def start(run, jobs, codes):
    corner, speed, until = run
    folder = os.path.join(FOLDER, name_of(run, codes))
    stamp = {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain", "ip", "benches", "measure")),
             "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    os.makedirs(FOLDER, exist_ok=True)
    with open(folder + ".stamp", "w") as handle:
        handle.write(repr(stamp))
    environment = dict(os.environ, JT_STOPS=str(until), JT_SLOW="1" if speed == "slow" else "0", JT_CODES=codes, JT_JOBS=str(jobs))
    command = ["signoff", "sim", CONFIG, "power", "--corner", corner, "--samples", "0", "--out", folder]
    log = open(folder + ".log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)


CPU_LINE = re.compile(r"^# code (\d+): (\d+) CPU s$", re.MULTILINE)
STOP_LINE = re.compile(r"Timestep too small.*?time = ([0-9.eE+-]+)")
SLOT_LINE = re.compile(r"^# slot (\S+) s at the end$", re.MULTILINE)


def table_of(run):
    """One row a finished code: code, CPU seconds, simulated seconds, stopped, slot at the end."""
    corner, _, until = run
    rows = []
    for folder in folders_of(run):
        where = os.path.join(folder, "spec", "power", corner)
        try:
            with open(os.path.join(where, "command.log"), errors="replace") as handle:
                cpu = {int(code): float(seconds) for code, seconds in CPU_LINE.findall(handle.read())}
        except OSError:
            continue
        for code in sorted(cpu):
            with open(os.path.join(where, f"c{code}", "run.log"), errors="replace") as handle:
                log = handle.read()
            stop = STOP_LINE.search(log)
            slot = SLOT_LINE.search(log)
            rows.append({"code": str(code), "cpu_s": cpu[code], "reached_s": float(stop.group(1)) if stop else until * 1e-6,
                         "stopped": 1 if stop else 0, "slot_s": float(slot.group(1)) if slot else None})
    return sorted(rows, key=lambda row: int(row["code"])) or None


def stamps_of(run):
    stamps = []
    for folder in folders_of(run):
        with open(folder + ".stamp") as handle:
            stamps.append(ast.literal_eval(handle.read()))
    return stamps


def record():
    rows = []
    stamps = []
    total_time = total_stops = total_cpu = 0.0
    stopped_where = []
    for run in RUNS:
        corner, speed, until = run
        table = table_of(run)
        if table is None:
            rows.append([corner, speed, f"{until} us", "not run" if not stamps_of(run) else "did not finish", "", "", "", ""])
            continue
        stamps += stamps_of(run)
        simulated = sum(line["reached_s"] for line in table)
        stops = sum(line["stopped"] for line in table)
        cpu = sum(line["cpu_s"] for line in table)
        slots = [line["slot_s"] for line in table if line["slot_s"]]
        total_time += simulated
        total_stops += stops
        total_cpu += cpu
        for line in table:
            if line["stopped"]:
                stopped_where.append(f"{corner} {speed} code {line['code']} at {line['reached_s'] * 1e6:.3f} us")
        slot = f"{sum(slots) / len(slots) * 1e6:.4f}" if slots else ""
        rows.append([corner, speed, f"{until} us", ", ".join(line["code"] for line in table), f"{simulated * 1e6:.1f}",
                     str(stops), f"{stops / (simulated * 1e3):.2f}", f"{cpu:.0f}", slot])

    trees = sorted({f"the uncommitted tree at {stamp['started']} (on top of {stamp['commit']})" if stamp["dirty"]
                    else f"commit {stamp['commit']} on {stamp['started'][:10]}" for stamp in stamps})
    lines = [
        "Solver stops of the whole circuit",
        "=================================",
        "",
        "The whole-circuit benches (frame_fast, frame_slow, ripple, power) simulate jt_dac with the",
        "drawn cells taken from their extraction and the other cells from their schematics. Each",
        "bench first runs a short transient that gives the corner's slot from the last CLK periods,",
        "then resets the circuit and runs one transient from the supply ramp to a stop time set from",
        "that slot, and finds the FRAME edges afterwards. ngspice is never paused inside a run.",
        "",
        "The table counts the runs that ngspice stopped with \"timestep too small\" in short runs of",
        "the same circuit (benches/stops.sp, no retry) from the supply ramp to the time given, with",
        "reset released at 3 us and EN raised at 4 us, on one thread with the sign-off options",
        "(trapezoidal method, reltol 1e-4, chgtol 1e-16). A stopped run counts up to its stop.",
        f"The runs were made by scripts/stops.py from {', '.join(trees) or 'no tree'}, beside other",
        "simulations, so the CPU times are loaded figures.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["corner", "speed", "each run", "codes", "simulated (us)", "stops", "stops a ms", "CPU (s)", "slot at the end (us)"]
    for row in [header] + rows:
        row = row + [""] * (len(header) - len(row))
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")
    if total_time:
        lines.append(f"In all, {total_stops:.0f} of the runs stopped in {total_time * 1e6:.1f} us of simulated time "
                     f"({total_stops / (total_time * 1e3):.2f} a ms), for {total_cpu / 60:.0f} CPU minutes.")
    if stopped_where:
        lines.append("The stops came at " + "; ".join(stopped_where) + ".")
    lines.append("")
    if hasattr(bench, "retry_options"):
        lines += [
            "The benches keep their retries. A run that stops is run again with the other integration",
            "method, then with its own method and 0.7 times the maximum step, and a third stop fails the",
            "bench.",
        ]
    else:
        lines += ["The benches do not retry. A run that stops fails its bench."]
    lines.append("")
    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record-only", action="store_true")
    parser.add_argument("--again", action="store_true")
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="corners at once")
    parser.add_argument("--jobs", type=int, default=1, help="codes at once in each corner")
    parser.add_argument("--codes", default=CODES, help="codes with commas between them")
    args = parser.parse_args(arguments)

    if not args.record_only:
        todo = [run for run in RUNS if (args.again or not os.path.exists(os.path.join(FOLDER, name_of(run, args.codes))))
                and (args.only is None or name_of(run) in args.only)]
        running = []
        while todo or running:
            while todo and len(running) < args.parallel:
                run = todo.pop(0)
                print(f"{name_of(run)}: started", flush=True)
                running.append((run, start(run, args.jobs, args.codes)))
            time.sleep(5)
            for entry in list(running):
                run, process = entry
                if process.poll() is not None:
                    running.remove(entry)
                    print(f"{name_of(run)}: signoff sim exit {process.returncode}", flush=True)
                    record()
    record()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
