"""frame_fast at tt, without the mismatch samples, outside CI: `make typical`.

Runs `signoff sim signoff/jolt_trickle.toml frame_fast --corner tt --samples 0`
with JT_LONG=1 and its folder in build/typical. signoff keeps a command bench's
output in the bench's command.log until the bench ends, so while it runs this
script prints the progress lines that measure/bench.py has added to that log
(one a code every three minutes: the code's phase and its CPU time so far).
signoff's own output and exit status are passed on unchanged.

Usage: python3 scripts/typical.py
"""

import os
import subprocess
import sys
import time

CONFIG = "signoff/jolt_trickle.toml"
FOLDER = "build/typical"
LOG = os.path.join(FOLDER, "spec", "frame_fast", "tt", "command.log")
COMMAND = ["signoff", "sim", CONFIG, "frame_fast", "--corner", "tt", "--samples", "0", "--out", FOLDER]
POLL_SECONDS = 5


def new_progress(path, seen):
    """Lines of the log after the first `seen` that begin with '# ', and the new line count."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError:
        return [], seen
    return [line for line in lines[seen:] if line.startswith("# ")], len(lines)


def main(command=COMMAND, log=LOG):
    if os.path.exists(log):
        os.remove(log)
    process = subprocess.Popen(command, env=dict(os.environ, JT_LONG="1"))
    seen = 0
    while process.poll() is None:
        time.sleep(POLL_SECONDS)
        lines, seen = new_progress(log, seen)
        for line in lines:
            print(line, flush=True)
    # the lines written between the last look and the end of signoff
    for line in new_progress(log, seen)[0]:
        print(line, flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
