"""The code register's Icarus benches, run from the project's root as `python3 -m measure.logic`.

sign-off sets SIGNOFF_DIR, which holds the compiled benches and their logs.
"""

import os
import re
import subprocess
import sys

SOURCE = "ip/jt_code_reg.sv"
BENCHES = (
    ("benches/logic/jt_code_reg_tb.sv", "failures"),
    ("benches/logic/jt_code_reg_reset_tb.sv", "unknown_outputs"),
)
SUMMARY = re.compile(r"summary: (\w+) = (\d+) checks = (\d+)")


class LogicError(Exception):
    pass


def summary(output, figure):
    """The count and the number of checks from the bench's one summary line."""
    lines = [line.strip() for line in output.splitlines() if "summary" in line or f"{figure} =" in line]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} summary lines, 1 expected")
    match = SUMMARY.fullmatch(lines[0])
    if not match or match.group(1) != figure:
        raise LogicError(f"unreadable summary line {lines[0]!r}, 'summary: {figure} = N checks = N' expected")
    count, checks = int(match.group(2)), int(match.group(3))
    if checks == 0:
        raise LogicError("the bench made no checks")
    return count, checks


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(bench, figure, folder, root):
    name = os.path.splitext(os.path.basename(bench))[0]
    image = os.path.join(folder, f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", "-s", name, "-o", image, os.path.join(root, SOURCE), os.path.join(root, bench)]
    run(compile_command, os.path.join(folder, f"{name}.compile.log"))
    output = run(["vvp", "-n", image], os.path.join(folder, f"{name}.log"))
    return summary(output, figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        results = [(figure, *run_bench(bench, figure, folder, root)) for bench, figure in BENCHES]
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (bench, _), (figure, count, checks) in zip(BENCHES, results):
        print(f"{os.path.basename(bench)}: {checks} checks")
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
