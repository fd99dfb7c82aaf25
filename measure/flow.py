"""The code register through the kit's stock OpenROAD flow, judged on its routed design.

Run from the project's root as `python3 -m measure.flow`: flow/run.sh takes
jt_code_reg from RTL to a routed design in $SIGNOFF_DIR/flow, and OpenSTA then
times the routed netlist with the flow's extraction, one stdcell corner loaded
at a time, under a 5 % derate. Any failed step, missing report or unread line
ends the run with an error, so the bench fails rather than printing a figure.
"""

import json
import math
import os
import re
import subprocess
import sys

RESULTS = os.path.join("results", "ihp-sg13g2", "jt_code_reg", "base")
ROUTE_REPORT = os.path.join("reports", "ihp-sg13g2", "jt_code_reg", "base", "5_route_drc.rpt")
ROUTE_METRICS = os.path.join("logs", "ihp-sg13g2", "jt_code_reg", "base", "5_2_route.json")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
EARLY, LATE = 0.95, 1.05

TIMING_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design jt_code_reg
read_sdc {sdc}
set_propagated_clock [get_clocks {{we frame load}}]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}

check_setup -verbose
report_parasitic_annotation -report_unannotated

# outputs that drive nothing, which the extraction leaves out
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] != "output"}} continue
  set net [get_nets -quiet -of_objects $pin]
  if {{[llength $net] == 0 || $net == "NULL"}} {{
    puts "unloaded [get_full_name $pin]"
  }} elseif {{[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] == 1}} {{
    puts "unloaded [get_full_name $pin]"
  }}
}}

puts "registers [llength [all_registers]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
UNANNOTATED = re.compile(
    r"^Found (\d+) unannotated drivers\.\n(.*?)^Found (\d+) partially unannotated drivers\.", re.MULTILINE | re.DOTALL
)
UNLOADED = re.compile(r"^unloaded (\S+)$", re.MULTILINE)
REGISTERS = re.compile(r"^registers (\d+)$", re.MULTILINE)
TOOL_MESSAGE = re.compile(r"^(Warning|Error)\b.*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def drc_violations(report, metrics):
    """Detailed-routing violations, counted in the DRC report and checked against the route metrics."""
    counted = len(VIOLATION.findall(report))
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, TypeError) as error:
        raise FlowError(f"route metrics are not readable: {error}") from None
    except KeyError:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics give {value!r} violations")
    if value != counted:
        raise FlowError(f"the DRC report lists {counted} violations and the route metrics {value}")
    return counted


def worst_slacks(log):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    found = {}
    for kind, text in SLACK.findall(log):
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        try:
            found[kind] = float(text)
        except ValueError:
            raise FlowError(f"unreadable slack '{text}'") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst slack {kind} is {found[kind]}, no constrained path")
    return found["max"], found["min"]


def check_timing_log(log):
    """Fails on any tool warning or error, and on a loaded net without parasitics."""
    message = TOOL_MESSAGE.search(log)
    if message:
        raise FlowError(f"OpenSTA: {message.group(0)}")
    annotation = UNANNOTATED.search(log)
    if not annotation:
        raise FlowError("no parasitic annotation report")
    partial = int(annotation.group(3))
    if partial:
        raise FlowError(f"{partial} drivers are partly without parasitics")
    missing = set(annotation.group(2).split())
    if len(missing) != int(annotation.group(1)):
        raise FlowError("the list of drivers without parasitics does not match its count")
    loaded = missing - set(UNLOADED.findall(log))
    if loaded:
        raise FlowError(f"loaded drivers without parasitics: {', '.join(sorted(loaded))}")
    registers = REGISTERS.search(log)
    if not registers:
        raise FlowError("no register count")
    return int(registers.group(1))


def worst(corners):
    """Worst setup and worst hold slack over corners given as {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def run_flow(root, work):
    try:
        result = subprocess.run(["bash", os.path.join(root, "flow", "run.sh"), work])
    except OSError as error:
        raise FlowError(f"flow/run.sh: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def corner_timing(root, work, corner, platform):
    results = os.path.join(work, RESULTS)
    for name in ("6_final.v", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow wrote no {name}")
    liberty = os.path.join(platform, "lib", LIBERTY[corner])
    if not os.path.isfile(liberty):
        raise FlowError(f"no Liberty file {liberty}")
    script = TIMING_SCRIPT.format(
        liberty=liberty,
        netlist=os.path.join(results, "6_final.v"),
        sdc=os.path.join(root, "flow", "constraint.sdc"),
        spef=os.path.join(results, "6_final.spef"),
        early=EARLY,
        late=LATE,
    )
    path = os.path.join(work, f"timing_{corner}.tcl")
    with open(path, "w") as handle:
        handle.write(script)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", path], capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"sta: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(work, f"timing_{corner}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise FlowError(f"{corner}: sta exited with {result.returncode}")
    try:
        registers = check_timing_log(log)
        setup, hold = worst_slacks(log)
    except FlowError as error:
        raise FlowError(f"{corner}: {error}") from None
    return setup, hold, registers


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        print("bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
    work = os.path.join(folder, "flow")
    try:
        run_flow(root, work)
        violations = drc_violations(read(os.path.join(work, ROUTE_REPORT)), read(os.path.join(work, ROUTE_METRICS)))
        corners = {}
        for corner in LIBERTY:
            setup, hold, registers = corner_timing(root, work, corner, platform)
            print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns, {registers} registers, "
                  f"derate {EARLY} early and {LATE} late", flush=True)
            corners[corner] = (setup, hold)
        setup, hold = worst(corners)
    except FlowError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
