"""CPU benchmark of one jt_dac transient: `make cpu`.

Runs jt_dac at tt in fast mode at code 128 on one ngspice thread, from a
supply ramp under reset through a number of slots after enable, with the
solver options of signoff/jolt_trickle.toml, and prints the CPU time, time
points and Newton iterations per slot with the MOS count.

With --extracted, the cells that signoff/jolt_trickle.toml lists with a layout
are taken from the extracted netlists that it names (`make extracted`).

Usage: python3 scripts/cpu.py [--slots N] [--options "..."] [--folder build/cpu] [--extracted]
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

CELLS = ["jt_mirror", "jt_bias", "jt_ring", "jt_tff", "jt_divider", "jt_pulse_ff", "jt_decode",
         "jt_switch", "jt_load", "jt_filter", "jt_dac"]
SLOT_TT = 0.8e-6
WARM = 30e-6


def kit_header(pdk_root, options):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option {options}",
        ".temp 27",
        ".param vdd=1.2",
    ])


def spiceinit(pdk_root):
    osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def netlist(root, name, drawn):
    if name in drawn:
        return os.path.join(root, drawn[name])
    return os.path.join(root, "ip", f"{name}.sp")


def mos_count(root, drawn, cell="jt_dac"):
    """MOS devices in cell, counted through the project's own subcircuits."""
    devices, children = {}, {}
    for name in CELLS:
        with open(netlist(root, name, drawn)) as handle:
            text = handle.read().replace("\n+", " ")
        for match in re.finditer(r"^\.subckt (\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
            lines = [line.split() for line in match.group(2).splitlines() if line[:1].lower() == "x"]
            devices[match.group(1)] = sum(1 for words in lines if any(w.startswith("sg13_lv_") for w in words))
            children[match.group(1)] = [w for words in lines for w in words if w in CELLS]

    def total(name):
        return devices[name] + sum(total(child) for child in children[name])

    return total(cell)


def deck(root, header, slots, max_step, drawn):
    stop = WARM + slots * SLOT_TT
    includes = "\n".join(f".include {netlist(root, name, drawn)}" for name in CELLS)
    return f"""cpu: jt_dac at tt, fast mode, code 128
{header}
{includes}
.param slow=0 code=128 vstart=0.2
.param b7=1 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.include {root}/benches/jt_dac_stimulus.inc
.control
save v(xdut.clk)
stop when time > {WARM:.6g}
tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}
echo warm_up_done
delete all
rusage all
resume
echo measured_done
rusage all
meas tran clock_first when v(xdut.clk)=0.6 rise=1 from={WARM:.6g}
meas tran clock_check when v(xdut.clk)=0.6 rise={slots // 2} from={WARM:.6g}
let period = (clock_check - clock_first)/{slots // 2 - 1}
print period
.endc
.end
"""


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slots", type=int, default=20)
    parser.add_argument("--options", default=None)
    parser.add_argument("--folder", default="build/cpu")
    parser.add_argument("--max-step", type=float, default=10e-9)
    parser.add_argument("--extracted", action="store_true")
    args = parser.parse_args(arguments)

    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("cpu failed: PDK_ROOT is not set", file=sys.stderr)
        return 1
    with open(os.path.join(root, "signoff", "jolt_trickle.toml"), "rb") as handle:
        config = tomllib.load(handle)
    drawn = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if cell.get("layout")} if args.extracted else {}
    for name in drawn:
        if not os.path.exists(netlist(root, name, drawn)):
            print(f"cpu failed: no extracted netlist {netlist(root, name, drawn)} (make extracted)", file=sys.stderr)
            return 1
    options = args.options
    if options is None:
        options = config["spice"]["options"]
        for name, value in config.get("vars", {}).items():
            options = options.replace(f"${name}", str(value))
        if "$" in options:
            print(f"cpu failed: unresolved variable in options '{options}'", file=sys.stderr)
            return 1

    os.makedirs(args.folder, exist_ok=True)
    with open(os.path.join(args.folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(args.folder, "run.sp"), "w") as handle:
        handle.write(deck(root, kit_header(pdk_root, options), args.slots, args.max_step, drawn))

    with open(os.path.join(args.folder, "run.log"), "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(args.folder, "run.log")) as handle:
        text = handle.read()

    if process.returncode != 0 or re.search(r"Timestep too small|^Error", text, re.MULTILINE):
        print(f"cpu failed: the transient did not finish, see {args.folder}/run.log", file=sys.stderr)
        return 1
    if "measured_done" not in text or "warm_up_done" not in text:
        print(f"cpu failed: the run did not reach both reports, see {args.folder}/run.log", file=sys.stderr)
        return 1
    warm_report = text.split("warm_up_done", 1)[1].split("measured_done", 1)[0]
    end_report = text.split("measured_done", 1)[1]
    figures = {}
    for key, pattern in (("cpu", r"Transient analysis time = ([0-9.eE+-]+)"),
                         ("iterations", r"Transient iterations = (\d+)"),
                         ("accepted", r"Accepted timepoints = (\d+)"),
                         ("rejected", r"Rejected timepoints = (\d+)")):
        first = re.search(pattern, warm_report)
        second = re.search(pattern, end_report)
        if not first or not second:
            print(f"cpu failed: no '{pattern}' in both reports of {args.folder}/run.log", file=sys.stderr)
            return 1
        figures[key] = float(second.group(1)) - float(first.group(1))
    period = re.search(r"^period = ([0-9.eE+-]+)", text, re.MULTILINE)
    if re.search(r"clock_first.*failed|clock_check.*failed", text) or not period:
        print(f"cpu failed: the ring made fewer than {args.slots // 2} clock periods after {WARM * 1e6:.0f} us",
              file=sys.stderr)
        return 1
    cpu = figures["cpu"]

    # the slots are the ring's own periods in the measured window, not SLOT_TT
    slots = args.slots * SLOT_TT / float(period.group(1))
    points = figures["accepted"] + figures["rejected"]
    print(f"options: {options}")
    print(f"extracted: {' '.join(drawn) if drawn else 'none'}")
    print(f"mos_count = {mos_count(root, drawn)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"slot_us = {float(period.group(1)) * 1e6:.4f}")
    print(f"slots = {slots:.1f}")
    print(f"cpu_s_per_slot = {cpu / slots:.3f}")
    print(f"accepted_per_slot = {figures['accepted'] / slots:.1f}")
    print(f"rejected_per_slot = {figures['rejected'] / slots:.1f}")
    print(f"iterations_per_point = {figures['iterations'] / points:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
