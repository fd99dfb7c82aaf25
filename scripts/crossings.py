"""Block benches at the crossings of the specification's ranges: `make crossings`.

Runs `signoff sim scripts/crossings.toml` on the block benches at every
crossing that the configuration defines, then writes doc/crossings.rst from
the run's spec/values.csv, and exits non-zero when signoff did. With
--record-only it writes the record from the last run.

Usage: python3 scripts/crossings.py [--record-only]
"""

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "scripts/crossings.toml"
FOLDER = "build/crossings"
RECORD = "doc/crossings.rst"
BENCHES = ["pulse_edge", "ring", "divider", "decode_timing"]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record-only", action="store_true")
    args = parser.parse_args(arguments)

    printed = os.path.join(FOLDER, "sim.out")
    status = 0
    if not args.record_only:
        result = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "-j", "2", "--out", FOLDER],
                                capture_output=True, text=True, check=False)
        sys.stdout.write(result.stdout + result.stderr)
        status = result.returncode
        with open(printed, "w") as handle:
            handle.write(result.stdout)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = config["corner"]
    path = os.path.join(FOLDER, "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"crossings failed: {path} was not written")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = row["value"]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree = f"on the uncommitted tree at {when}, based on commit {commit}" if changed else f"at commit {commit}, finished {when}"
    lines = [
        "Crossings",
        "=========",
        "",
        "The block benches that feed the model were run once outside CI at the crossings of the",
        "specification's supply, temperature and process ranges, with the drawn cells extracted and the",
        "others from their schematics (scripts/crossings.toml) and the sign-off options, by `make",
        f"crossings` (scripts/crossings.py) {tree}.",
        "This file is written by that script from the run's figures. An empty cell is a run that gave",
        f"no value; its log is under {FOLDER}/spec/BENCH/CROSSING/.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process",
        "     - supply",
        "     - temperature",
        "     - passives",
    ]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']} V",
                  f"     - {corner['temp']} C", f"     - {corner['res']}"]
    lines += ["", ".. list-table:: Figures", "   :header-rows: 1", "", "   * - row", "     - limit", "     - unit"]
    lines += [f"     - {corner['name']}" for corner in corners]
    for row in config["spec"]:
        lines += [f"   * - {row['name']}", f"     - {limit(row)}", f"     - {row.get('unit', '')}"]
        lines += [f"     - {values.get((row['name'], corner['name']), '')}" for corner in corners]
    lines += ["", "Every figure that the benches printed, as signoff listed it:", "", "::", ""]
    with open(printed) as handle:
        for line in handle:
            if re.match(rf"({'|'.join(BENCHES)}) \w+: ", line):
                lines.append("   " + line.rstrip())
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
