"""Frame benches that run one ngspice transient for each code, side by side.

Run from the project's root as `python3 -m measure.bench frame_fast` (or
frame_slow) in place of a deck: sign-off sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR. The deck benches/BENCH.sp holds one code; it is copied once
for each code of the linearity set with that code's value, and the copies run
as separate single-threaded ngspice processes in folders of their own.

The ripple bench runs its deck, which holds two dependent transients, as one
process.

A frame of jt_dac in fast mode takes about 20 minutes of CPU, so a corner or
mismatch sweep does not fit in CI. Only frame_fast and ripple at the nominal
typical corner run there. The other corners, the mismatch samples and every
frame_slow run need JT_LONG=1 (`make long`), and without it they fail with
that reason.
"""

import os
import re
import subprocess
import sys

from measure import frames, post
from measure.records import RecordError

CODE_LINE = re.compile(r"^\.param slow=(\d) code=\d+$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include (ip/\S+)$", re.MULTILINE)
FAILURE = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted|.* failed!)", re.MULTILINE)


class BenchError(Exception):
    pass


def deck_for_code(template, code, root, header, netlist):
    title, body = template.split("\n", 1)
    if not CODE_LINE.search(body):
        raise BenchError("the deck has no '.param slow=N code=N' line")
    body = CODE_LINE.sub(lambda match: f".param slow={match.group(1)} code={code}", body, count=1)
    body = INCLUDE_LINE.sub(lambda match: f".include {os.path.join(root, match.group(1))}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_codes(bench, codes, folder, root, header, netlist, jobs):
    with open(os.path.join(root, "benches", f"{bench}.sp")) as handle:
        template = handle.read()

    pending = list(codes)
    running = {}
    failures = []
    while pending or running:
        while pending and len(running) < jobs:
            code = pending.pop(0)
            work = os.path.join(folder, f"c{code}")
            os.makedirs(work, exist_ok=True)
            with open(os.path.join(work, "run.sp"), "w") as handle:
                handle.write(deck_for_code(template, code, root, header, netlist))
            log = open(os.path.join(work, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
            running[process] = (code, work, log)
        process = next(iter(running))
        for candidate in running:
            if candidate.poll() is not None:
                process = candidate
                break
        process.wait()
        code, work, log = running.pop(process)
        log.close()
        with open(os.path.join(work, "run.log")) as handle:
            text = handle.read()
        found = FAILURE.search(text)
        if process.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"ngspice exit {process.returncode}"
            failures.append(f"code {code}: {reason}")
    if failures:
        raise BenchError("; ".join(failures))


def run_deck(bench, folder, root, header, netlist):
    with open(os.path.join(root, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = INCLUDE_LINE.sub(lambda match: f".include {os.path.join(root, match.group(1))}", body)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        found = FAILURE.search(handle.read())
    if process.returncode != 0 or found:
        raise BenchError(found.group(0).strip() if found else f"ngspice exit {process.returncode}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("frame_fast", "frame_slow", "ripple"):
        raise SystemExit("usage: python3 -m measure.bench frame_fast|frame_slow|ripple")
    bench = arguments[0]
    root = os.getcwd()
    try:
        folder, vdd = post.environment()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        if os.environ.get("JT_LONG") != "1":
            if bench == "frame_slow":
                raise BenchError("not run in CI: six slow-mode transients of about an hour of CPU each; run with JT_LONG=1")
            if corner != "tt" or seed:
                where = f"mismatch sample {seed}" if seed else f"corner {corner}"
                length = "three frames" if bench == "ripple" else "six transients of two frames"
                raise BenchError(f"not run in CI at {where}: {length} of about 20 CPU minutes a frame; run with JT_LONG=1")
        if bench == "ripple":
            run_deck(bench, folder, root, header, netlist)
            post.ripple_bench(folder, vdd)
            return 0
        jobs = int(os.environ.get("JT_JOBS", "6"))
        run_codes(bench, frames.LINEARITY_CODES, folder, root, header, netlist, jobs)
        paths = {code: os.path.join(folder, f"c{code}", "frame.dat") for code in frames.LINEARITY_CODES}
        post.frame_figures(bench, paths, folder, vdd)
    except KeyError as error:
        print(f"bench failed: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, RecordError, frames.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
