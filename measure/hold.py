"""Drift of VOUT, supply current and kept logic state in hold, from the record of benches/hold.sp.

Run from the project's root as `python3 -m measure.hold` after the deck, which
has written hold.dat into $SIGNOFF_DIR. A record without exactly one fall of EN,
with a clock edge after that fall or too short a hold ends the run with an error.
"""

import os
import sys

import numpy as np

from measure import frames
from measure.post import environment
from measure.records import RecordError, read_wrdata

OUTPUTS = [
    "v(xdut.q7)", "v(xdut.q6)", "v(xdut.q5)", "v(xdut.q4)",
    "v(xdut.q3)", "v(xdut.q2)", "v(xdut.q1)", "v(xdut.q0)",
    "v(frame)", "v(load)",
]
COLUMNS = ["v(vout)", "i(vdd)", "v(en)", "v(xdut.clk)", *OUTPUTS]

# the hold starts once the ring's last wave has died out, a few slots after EN falls
SETTLE_SLOTS = 4
# a hold shorter than this many settling times cannot give a drift
SHORTEST_HOLD = 100


def hold_window(time, enable, clock, vdd):
    """EN's fall, the start of the hold and its end, and the slot before the hold.

    EN must rise once and fall once, and the clock must be low when EN falls and
    never rise again.
    """
    low, high = 0.3 * vdd, 0.7 * vdd
    rises = frames.rising_edges(time, enable, low, high)
    falls = frames.falling_edges(time, enable, low, high)
    if len(rises) != 1 or len(falls) != 1:
        raise frames.MeasurementError(f"EN rises {len(rises)} and falls {len(falls)} times, once each expected")
    fall = falls[0]
    if fall <= rises[0]:
        raise frames.MeasurementError("EN falls before it rises")

    clock_falls = frames.falling_edges(time, clock, low, high)
    before = clock_falls[clock_falls < fall]
    if len(before) < 3:
        raise frames.MeasurementError(f"{len(before)} falling clock edges before EN falls, 3 needed")
    slot = float(np.median(np.diff(before[-8:])))
    if np.interp(fall, time, clock) > low:
        raise frames.MeasurementError(f"CLK is not low when EN falls at {fall:g} s")
    later = frames.rising_edges(time, clock, low, high)
    if np.any(later > fall):
        raise frames.MeasurementError(f"CLK rises at {later[later > fall][0]:g} s, after EN has fallen")

    start = fall + SETTLE_SLOTS * slot
    stop = time[-1]
    if stop - fall < SHORTEST_HOLD * SETTLE_SLOTS * slot:
        raise frames.MeasurementError(f"the record ends {stop - fall:g} s after EN falls, too short a hold")
    return fall, start, stop, slot


def kept_state(time, outputs, start, stop, vdd):
    """Outputs that stand on the other side of half supply somewhere in the hold than at its
    start, and the least distance of any output from half supply, as a share of the supply."""
    inside = (time > start) & (time < stop)
    changed = []
    margin = np.inf
    for name, signal in outputs.items():
        values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
        high = values[0] > 0.5 * vdd
        if np.any(values <= 0.5 * vdd) if high else np.any(values > 0.5 * vdd):
            changed.append(name)
        margin = min(margin, float(np.min(np.abs(values - 0.5 * vdd))) / vdd)
    return changed, margin


def hold_figures(record, vdd):
    time = record["time"]
    fall, start, stop, slot = hold_window(time, record["v(en)"], record["v(xdut.clk)"], vdd)

    vout = record["v(vout)"]
    started, ended = np.interp([start, stop], time, vout)
    drift = ended - started

    # i(vdd) is negative while the source delivers current
    supply = -frames.window_mean(time, record["i(vdd)"], 0.5 * (start + stop), stop)
    if not supply > 0:
        raise frames.MeasurementError(f"the supply delivers {supply:g} A in hold")

    changed, margin = kept_state(time, {name: record[name] for name in OUTPUTS}, start, stop, vdd)
    return {
        "fall": fall,
        "start": start,
        "stop": stop,
        "slot": slot,
        "level": started,
        "initial": vout[0],
        "drift": drift,
        "supply": supply,
        "changed": changed,
        "margin": margin,
    }


def report(figures):
    lsb = frames.FULL_SCALE_LSB
    print(f"# EN falls at {figures['fall'] * 1e6:.3f} us (slot {figures['slot'] * 1e6:.4f} us); hold from "
          f"{figures['start'] * 1e6:.3f} us to {figures['stop'] * 1e3:.4f} ms, "
          f"{(figures['stop'] - figures['fall']) * 1e3:.4f} ms after EN falls")
    print(f"# VOUT {figures['level'] * 1e3:.4f} mV at the start of the hold (filter started at "
          f"{figures['initial'] * 1e3:.4f} mV), {figures['drift'] * 1e3:+.5f} mV over the hold")
    print(f"# outputs that changed level in hold: {', '.join(figures['changed']) or 'none'}")
    print(f"drift_lsb = {abs(figures['drift']) / lsb:.5g}")
    print(f"supply_na = {figures['supply'] * 1e9:.5g}")
    print(f"state_errors = {len(figures['changed'])}")
    print(f"state_margin_vdd = {figures['margin']:.5g}")


def main(arguments):
    if arguments:
        raise SystemExit("usage: python3 -m measure.hold")
    try:
        folder, vdd = environment()
        record = read_wrdata(os.path.join(folder, "hold.dat"), COLUMNS)
        report(hold_figures(record, vdd))
    except (RecordError, frames.MeasurementError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
