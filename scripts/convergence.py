"""Rerun sign-off figures with reltol and chgtol four times tighter: `make convergence`.

Runs `signoff sim` on the given benches at one corner twice, with the solver
tolerances of signoff/jolt_trickle.toml and with both four times tighter, and
writes doc/convergence.rst from the two runs' spec/values.csv.

Usage: python3 scripts/convergence.py [--corner tt] BENCH [BENCH ...]
"""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib

CONFIG = "signoff/jolt_trickle.toml"
OUTPUT = "doc/convergence.rst"


def run(benches, corner, folder, defines):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "--out", folder, "-j", "4"]
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    subprocess.run(command, check=False)
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"convergence failed: {path} was not written")
    with open(path) as handle:
        return {(row["row"], row["where"]): row for row in csv.DictReader(handle)}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(arguments)

    with open(CONFIG, "rb") as handle:
        tolerances = tomllib.load(handle)["vars"]
    base = {name: tolerances[name] for name in ("reltol", "chgtol")}
    tight = {name: f"{float(value) / 4:g}" for name, value in base.items()}

    first = run(args.benches, args.corner, "build/convergence/base", base)
    second = run(args.benches, args.corner, "build/convergence/tight", tight)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    today = datetime.date.today().isoformat()

    lines = [
        "Convergence of the sign-off figures",
        "===================================",
        "",
        f"Each row below was simulated twice at {args.corner}, with the drawn cells extracted as",
        "signoff/jolt_trickle.toml names them and the others from their schematics, with the sign-off",
        f"tolerances (reltol {base['reltol']}, chgtol {base['chgtol']}) and with both four times tighter",
        f"(reltol {tight['reltol']}, chgtol {tight['chgtol']}), by `make convergence` at commit {commit}",
        f"on {today}. A row that either run could not measure is marked so.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - sign-off tolerances",
        "     - four times tighter",
        "     - difference",
        "     - unit",
    ]
    for key in sorted(set(first) | set(second)):
        one, two = first.get(key, {}).get("value", ""), second.get(key, {}).get("value", "")
        unit = (first.get(key) or second.get(key))["unit"]
        try:
            difference = f"{float(two) - float(one):.3g}"
        except ValueError:
            difference = "not measured"
        lines += [f"   * - {key[0]}", f"     - {one or 'not measured'}", f"     - {two or 'not measured'}",
                  f"     - {difference}", f"     - {unit}"]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
