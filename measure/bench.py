"""Frame benches that run one ngspice transient for each code, side by side.

Run from the project's root as `python3 -m measure.bench frame_fast` (or
frame_slow or ripple) in place of a deck: sign-off sets SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. The deck benches/BENCH.sp holds one code; it
is copied once for each code of the linearity set with that code's value, and
the copies run as separate single-threaded ngspice processes in folders of
their own. The ripple bench runs its deck, which holds three dependent
transients, as one process. JT_CODES (commas between codes) runs a frame bench
on fewer codes, and JT_STOPS=MICROSECONDS runs benches/stops.sp in place of any
bench for doc/solver_stops.rst (scripts/stops.py).

Runs that do not fit CI's time are refused with their arithmetic unless
JT_LONG=1 is set (`make long`).
"""

import os
import re
import subprocess
import sys
import time

from measure import frames, post
from measure.records import RecordError

CODE_LINE = re.compile(r"^\.param slow=(\d) code=\d+$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include ((?:ip|benches)/\S+)$", re.MULTILINE)
FAILURE = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted|.* failed!)", re.MULTILINE)


# CPU minutes of one process at tt on this 8-core machine, from make cpu at commit d739dc6
# (3.23 CPU s a slot, extracted core) times the slots that each process simulates:
# frame_fast about 606 (a 30 us first run, then two frames and 14 slots with 6 % to spare),
# frame_slow the same slow slots at the earlier ratio of 33 to 28, ripple 42 + 292 + 560
# slots in one process, power one fast and one slow run side by side
CPU_MINUTES = {"frame_fast": 33, "frame_slow": 39, "ripple": 48, "power": 39}
TRANSIENTS = {"frame_fast": 6, "frame_slow": 6, "ripple": 1, "power": 2}
# the runs that CI holds beside startup at three corners, its two startup faults and the
# block benches: frame_fast, ripple and power at tt, 6 x 33 + 48 + 2 x 39 = 324 CPU min.
# frame_fast at ss_cold and ff_hot would add 12 x 33 = 396 CPU min, about 50 minutes of
# wall time on eight cores, and take CI past its 100 minutes
IN_CI = {("frame_fast", "tt"), ("ripple", "tt"), ("power", "tt")}


class BenchError(Exception):
    pass


def deck_for_code(template, code, root, header, netlist, slow=None):
    """The deck with its code, and its speed where slow is given (0 or 1)."""
    title, body = template.split("\n", 1)
    if not CODE_LINE.search(body):
        raise BenchError("the deck has no '.param slow=N code=N' line")
    body = CODE_LINE.sub(
        lambda match: f".param slow={match.group(1) if slow is None else slow} code={code}", body, count=1
    )
    body = INCLUDE_LINE.sub(lambda match: f".include {os.path.join(root, match.group(1))}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def start(work, deck):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(work, "run.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(work, status, usage, label):
    """Failure reason of an ended run, or None; prints its CPU time."""
    print(f"# {label}: {usage.ru_utime + usage.ru_stime:.0f} CPU s", flush=True)
    with open(os.path.join(work, "run.log")) as handle:
        text = handle.read()
    stops = [line for line in text.splitlines() if STOP_REASON in line]
    found = FAILURE.search(text)
    code = os.waitstatus_to_exitcode(status)
    if stops:
        return stops[0].strip()
    if code != 0 or found:
        return found.group(0).strip() if found else f"ngspice exit {code}"
    return None


def run_codes(bench, codes, folder, root, header, netlist, jobs):
    runs = [(f"c{code}", f"code {code}", code, None) for code in codes]
    run_decks(bench, runs, folder, root, header, netlist, jobs)


STOP_REASON = "Timestep too small"
STOP_CODES = (0, 127, 128, 255)
METHOD = re.compile(r"\bmethod=(\w+)")


def header_method(header):
    """The integration method of the sign-off header (trap where it names none)."""
    try:
        with open(header) as handle:
            found = METHOD.findall(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read the header {header}: {error}") from error
    return found[-1] if found else "trap"


def retry_options(header):
    """How each retry changes the deck: the other integration method than the header's,
    then the header's own method with the maximum step times RETRY_STEP.

    A stop depends on the exact history of time steps, and the kit's gate-current model
    stops trap at some places and gear at others (doc/failures/solver_stops_corners.rst).
    """
    return [option for options in attempt_options(header_method(header))[1:] for option in options]


def attempt_options(own, first=None):
    """The deck's changes for the first run and its two retries: the first run with the
    method first (no change where it is the header's own, own), the first retry with the
    other method, the second with the first run's method and the maximum step times
    RETRY_STEP."""
    first = first or own
    other = "trap" if first == "gear" else "gear"
    base = [] if first == own else [f".options method={first}"]
    return [base, [f".options method={other}"], base + [f"maximum step times {RETRY_STEP}"]]


TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
RETRY_STEP = 0.7


def with_step_scaled(deck, factor):
    """The deck with the print and maximum steps of every tran line scaled by factor."""
    def scaled(match):
        step = f"{float(match.group(1).replace('n', 'e-9')) * factor:.4g}"
        maximum = f"{float(match.group(3).replace('n', 'e-9')) * factor:.4g}"
        return f"tran {step} {match.group(2)} 0 {maximum}"

    if not TRAN_LINE.search(deck):
        raise BenchError("the deck has no 'tran STEP STOP 0 MAXSTEP' line")
    return TRAN_LINE.sub(scaled, deck)


def with_retry_options(deck, options):
    """The deck changed for a retry: options after the sign-off header, which they override,
    or its steps scaled."""
    if options.startswith("maximum step times "):
        return with_step_scaled(deck, float(options.rsplit(" ", 1)[1]))
    lines = deck.split("\n")
    if len(lines) > 1 and lines[1].startswith(".include "):
        return "\n".join(lines[:2] + [options] + lines[2:])
    raise BenchError("the deck has no sign-off header include after its title")


def name_of(work):
    return os.path.basename(os.path.normpath(work))


def run_decks(bench, runs, folder, root, header, netlist, jobs, retry=True, template=None, first_methods=None):
    """Runs (folder name, label, code, slow) of one deck side by side, at most jobs at once.

    A run that ngspice stops with "timestep too small" (doc/failures/solver_stops_corners.rst)
    is run again with the other integration method (trap and gear), and after a second stop
    with its own method and a smaller maximum step (attempt_options); each stopped run's log
    is kept as stopped.log, stopped2.log, and each retry is printed. A third stop fails the
    bench. With retry=False a run is not repeated and failures are returned, not raised.
    first_methods names the method of a run's first attempt by folder name, where it is not
    the header's. Returns each run's failure reason (or None) and CPU seconds by folder name.
    """
    if template is None:
        with open(os.path.join(root, "benches", f"{bench}.sp")) as handle:
            template = handle.read()

    first_methods = first_methods or {}
    own = header_method(header) if retry or first_methods else None
    retries = 2 if retry else 0
    pending = [(run, 0) for run in runs]
    running = {}
    failures = []
    results = {}
    reported = time.monotonic()
    while pending or running:
        while pending and len(running) < jobs:
            (name, label, code, slow), attempt = pending.pop(0)
            work = os.path.join(folder, name)
            deck = deck_for_code(template, code, root, header, netlist, slow)
            if own is not None:
                for option in attempt_options(own, first_methods.get(name))[attempt]:
                    deck = with_retry_options(deck, option)
            # the Popen is kept: one dropped while its process runs is reaped by the next Popen,
            # and wait4 below would then never see it end
            process = start(work, deck)
            running[process.pid] = ((name, label, code, slow), attempt, work, process)
        pid, status, usage = os.wait4(-1, os.WNOHANG)
        if not pid:
            if time.monotonic() - reported >= PROGRESS_SECONDS:
                report_progress(running)
                reported = time.monotonic()
            time.sleep(POLL_SECONDS)
            continue
        if pid not in running:
            continue
        run, attempt, work, _ = running.pop(pid)
        name, label = run[0], run[1]
        reason = finish(work, status, usage, label if not attempt else f"{label}, retry {attempt}")
        cpu = usage.ru_utime + usage.ru_stime + results.get(name, (None, 0.0))[1]
        results[name] = (reason, cpu)
        if reason and STOP_REASON in reason and attempt < retries:
            kept = "stopped.log" if not attempt else f"stopped{attempt + 1}.log"
            os.replace(os.path.join(work, "run.log"), os.path.join(work, kept))
            where = re.search(r"time = ([0-9.eE+-]+)", reason)
            at = f" at {float(where.group(1)) * 1e6:.3f} us" if where else ""
            change = "; ".join(attempt_options(own, first_methods.get(name))[attempt + 1])
            print(f"# {label}: the solver gave up{at} (see {os.path.join(name_of(work), kept)}); "
                  f"run again with {change}", flush=True)
            pending.append((run, attempt + 1))
        elif reason:
            failures.append(f"{label}: {reason}")
    if failures and retry:
        raise BenchError("; ".join(failures))
    return results


POLL_SECONDS = 2
PROGRESS_SECONDS = 180
TARGET = re.compile(r"^# slot \S+ s from the first run, run to (\S+) s", re.MULTILINE)


def cpu_seconds(stat):
    """User and system CPU seconds from the text of /proc/PID/stat."""
    fields = stat.rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def phase(text):
    """The stop time of a run's main transient once its first run has set it."""
    target = TARGET.search(text)
    return f"main run to {float(target.group(1)) * 1e6:.1f} us" if target else "running"


def report_progress(running):
    """One line a running deck. signoff's .spiceinit sets norefvalue, and ngspice cannot
    clear that flag from a deck, so a transient writes nothing while it runs; the line
    gives the run's phase from its log and its CPU time so far."""
    for pid, ((name, label, code, slow), attempt, work, _) in sorted(running.items(), key=lambda entry: entry[1][0][0]):
        try:
            with open(os.path.join(work, "run.log"), errors="replace") as handle:
                where = phase(handle.read())
        except OSError:
            where = "starting"
        try:
            with open(f"/proc/{pid}/stat") as handle:
                used = f", {cpu_seconds(handle.read()):.0f} CPU s so far"
        except (OSError, IndexError, ValueError):
            used = ""
        print(f"# {label}{f', retry {attempt}' if attempt else ''}: {where}{used}", flush=True)


def startup_bench(folder, root, header, netlist, vdd):
    """Ring start after enable in both speeds, two runs side by side."""
    runs = [(speed, f"{speed} mode", 128, slow) for speed, slow in (("fast", 0), ("slow", 1))]
    run_decks("startup", runs, folder, root, header, netlist, 2)
    post.startup_bench(folder, vdd)


POWER_LINE = re.compile(r"^power_uw = (\S+)$", re.MULTILINE)
REGISTER_LINE = re.compile(r"^register_uw = (\S+)$", re.MULTILINE)
REGISTER_NETLIST = os.path.join("build", "flow", "jt_code_reg.spice")
SLOT_PARAM = re.compile(r"^\.param slot=.*$", re.MULTILINE)
BUILD_INCLUDE = re.compile(r"^\.include (build/\S+)$", re.MULTILINE)
FRAME_EDGE = re.compile(r"^tframe([23])\s*=\s*(\S+)", re.MULTILINE)


def printed_value(text, pattern, label, name):
    """The one value that a run's log prints under name."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{label}: {len(found)} '{name}' lines in its log, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{label}: unreadable {name} '{found[0]}'") from None
    if not value > 0 or value == float("inf"):
        raise BenchError(f"{label}: {name} is {found[0]}, a supply draws positive power")
    return value


def frame_slot(text, label):
    """Slot of the frame that a power run averaged over, from the FRAME edges in its log."""
    edges = {}
    for number, value in FRAME_EDGE.findall(text):
        if number in edges:
            raise BenchError(f"{label}: two tframe{number} lines in its log")
        try:
            edges[number] = float(value)
        except ValueError:
            raise BenchError(f"{label}: unreadable tframe{number} '{value}'") from None
    if set(edges) != {"2", "3"}:
        raise BenchError(f"{label}: the log does not give both FRAME edges of the measured frame")
    if not edges["3"] > edges["2"] > 0:
        raise BenchError(f"{label}: FRAME edges at {edges['2']} and {edges['3']} s do not make a frame")
    return (edges["3"] - edges["2"]) / 256


def register_netlist(root):
    path = os.path.join(root, REGISTER_NETLIST)
    if not os.path.isfile(path):
        raise BenchError(f"no register netlist {REGISTER_NETLIST}; `make flow` writes it")
    return path


def register_template(template, root, slot):
    """The register deck timed in the given slot, its netlist included from the project."""
    if not SLOT_PARAM.search(template):
        raise BenchError("the register deck has no '.param slot=' line")
    if not BUILD_INCLUDE.search(template):
        raise BenchError("the register deck includes no netlist from build/")
    template = SLOT_PARAM.sub(f".param slot={slot:.6g}", template, count=1)
    return BUILD_INCLUDE.sub(lambda match: f".include {os.path.join(root, match.group(1))}", template)


SLOW_POWER_METHOD = {"slow": "gear"}


def power_bench(folder, root, header, netlist):
    """Supply power of code 128 in both speeds: jt_dac in two runs side by side, then the routed
    code register alone over a frame as long as the one that jt_dac's run averaged over."""
    register_netlist(root)
    with open(os.path.join(root, "benches", "power_register.sp")) as handle:
        register_deck = handle.read()

    speeds = (("fast", 0), ("slow", 1))
    runs = [(speed, f"{speed} mode", 128, slow) for speed, slow in speeds]
    # trap stopped the slow run in the CI runs of 0f7103e (at 14.6 us; gear then ran it through)
    # and 9bda73e (at 406.6 us, 15 CPU minutes in, so that its gear retry became CI's critical path)
    run_decks("power", runs, folder, root, header, netlist, 2, first_methods=SLOW_POWER_METHOD)

    for speed, slow in speeds:
        label = f"{speed} mode"
        with open(os.path.join(folder, speed, "run.log")) as handle:
            text = handle.read()
        dac = printed_value(text, POWER_LINE, label, "power_uw")
        slot = frame_slot(text, label)

        name = f"register_{speed}"
        template = register_template(register_deck, root, slot)
        run_decks("power_register", [(name, f"register, {label}", 128, slow)], folder, root, header, netlist, 1,
                  template=template)
        with open(os.path.join(folder, name, "run.log")) as handle:
            register = printed_value(handle.read(), REGISTER_LINE, f"register, {label}", "register_uw")

        print(f"# jt_dac, {label}: {dac:.5g} uW")
        print(f"# code register, {label}: {register:.4g} uW over a frame of {slot * 256e6:.1f} us")
        print(f"{speed}_uw = {dac + register:.5g}")


STOP_TIME = re.compile(r"time = ([0-9.eE+-]+)")


def stop_record(folder, root, header, netlist, until, slow, codes, jobs):
    """Short runs of benches/stops.sp without retries, for doc/solver_stops.rst: each code
    from the supply ramp to `until` seconds, in a folder of its own."""
    with open(os.path.join(root, "benches", "stops.sp")) as handle:
        template = handle.read()
    step = "50n" if slow else "10n"
    template = TRAN_LINE.sub(f"tran {step} {until:.6g} 0 {step}", template, count=1)
    runs = [(f"c{code}", f"code {code}", code, slow) for code in codes]
    results = run_decks("stops", runs, folder, root, header, netlist, jobs, retry=False, template=template)

    for name, label, code, _ in runs:
        reason, cpu = results[name]
        if reason and STOP_REASON in reason:
            where = STOP_TIME.search(reason)
            if not where:
                raise BenchError(f"{label}: no time in '{reason}'")
            print(f"# {label}: stopped at {float(where.group(1)) * 1e6:.3f} us", flush=True)
        elif reason:
            raise BenchError(f"{label}: {reason}")
        else:
            print(f"# {label}: ran to {until * 1e6:.3f} us", flush=True)


def chosen_codes(text, default):
    """Codes of JT_CODES (commas between them), or default."""
    if not text:
        return tuple(default)
    try:
        codes = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise BenchError(f"JT_CODES '{text}' is not a list of codes") from None
    if not codes or any(not 0 <= code <= 255 for code in codes):
        raise BenchError(f"JT_CODES '{text}' holds a code outside 0 to 255")
    return codes


def refusal(bench, corner, seed):
    """None where a run fits CI's time, else one line with its arithmetic."""
    if os.environ.get("JT_SAMPLES_ONLY") == "1" and not seed:
        return "the nominal run is left out of this run of mismatch samples (JT_SAMPLES_ONLY=1)"
    if (bench, corner) in IN_CI and not seed:
        return None
    where = f"mismatch sample {seed}" if seed else f"corner {corner}"
    runs, minutes = TRANSIENTS[bench], CPU_MINUTES[bench]
    held = sum(TRANSIENTS[name] * CPU_MINUTES[name] for name, _ in IN_CI)
    return (f"not run in CI at {where}: {runs} x {minutes} CPU min = {runs * minutes} CPU min on top of the "
            f"{held} CPU min of the whole-circuit runs that CI holds at tt and its startup runs, more than "
            f"eight cores give within CI's 100 minutes; run with JT_LONG=1 (make long)")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("frame_fast", "frame_slow", "ripple", "power", "startup"):
        raise SystemExit("usage: python3 -m measure.bench frame_fast|frame_slow|ripple|power|startup")
    bench = arguments[0]
    root = os.getcwd()
    try:
        folder, vdd = post.environment()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        if os.environ.get("JT_STOPS"):
            until = float(os.environ["JT_STOPS"]) * 1e-6
            slow = int(os.environ.get("JT_SLOW", "0"))
            codes = chosen_codes(os.environ.get("JT_CODES"), STOP_CODES)
            stop_record(folder, root, header, netlist, until, slow, codes, int(os.environ.get("JT_JOBS", "1")))
            return 0
        refused = refusal(bench, corner, seed) if bench != "startup" else None
        if refused and (os.environ.get("JT_LONG") != "1" or refused.startswith("the nominal run is left out")):
            raise BenchError(refused)
        if bench == "startup":
            startup_bench(folder, root, header, netlist, vdd)
            return 0
        if bench == "power":
            power_bench(folder, root, header, netlist)
            return 0
        if bench == "ripple":
            run_decks(bench, [("run", "code 127", 127, None)], folder, root, header, netlist, 1)
            post.ripple_bench(os.path.join(folder, "run"), vdd)
            return 0
        jobs = int(os.environ.get("JT_JOBS", "6"))
        codes = chosen_codes(os.environ.get("JT_CODES"), frames.LINEARITY_CODES)
        run_codes(bench, codes, folder, root, header, netlist, jobs)
        paths = {code: os.path.join(folder, f"c{code}", "frame.dat") for code in codes}
        post.frame_figures(bench, paths, folder, vdd)
    except KeyError as error:
        print(f"bench failed: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    except (BenchError, RecordError, frames.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
