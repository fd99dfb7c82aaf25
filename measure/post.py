"""Figures that the frame, ripple and start-up benches print after their decks.

Run from the project's root as `python3 -m measure.post BENCH`; the deck has
written its records into $SIGNOFF_DIR. Any missing record, column or edge
ends the run with an error, so the bench fails rather than printing a figure.
"""

import csv
import os
import sys

import numpy as np

from measure import frames, reset
from measure.records import RecordError, read_wrdata

FRAME_COLUMNS = ["v(frame)", "v(xdut.clk)", "iload", "rl"]
RIPPLE_COLUMNS = ["v(frame)", "v(vout)", "iload", "rl"]
STARTUP_COLUMNS = ["clk", "v(en)", "v(rst_n)", "v(frame)", "v(load)", *reset.RESET_LEVELS]


def environment():
    try:
        return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise frames.MeasurementError(f"{error.args[0]} is not set") from error


def frame_level(record, vdd):
    current, length = frames.second_frame_mean(record["time"], record["iload"], record["v(frame)"], vdd)
    start, stop = frames.frame_window(record["time"], record["v(frame)"], vdd)
    resistance = frames.window_mean(record["time"], record["rl"], start, stop)
    return current * resistance, current, resistance, length


def frame_bench(bench, folder, vdd):
    paths = {code: os.path.join(folder, f"{bench}_c{code}.dat") for code in frames.LINEARITY_CODES}
    frame_figures(bench, paths, folder, vdd)


def frame_figures(bench, paths, folder, vdd):
    levels = {}
    rows = []
    stray = 0
    slot_errors = 0
    for code in sorted(paths):
        record = read_wrdata(paths[code], FRAME_COLUMNS)
        level, current, resistance, length = frame_level(record, vdd)
        start, stop = frames.frame_window(record["time"], record["v(frame)"], vdd)
        on_slots, wrong, errors = frames.pulse_audit(
            record["time"], record["iload"], record["v(xdut.clk)"], vdd, start, stop
        )
        levels[code] = level
        stray += wrong
        slot_errors += abs(on_slots - code)
        worst = max((abs(error) for error in errors), default=0.0)
        mean = float(np.mean(errors)) if len(errors) else 0.0
        on_current = current * 256 / code if code else 0.0
        rows.append([code, level * 1e3, current * 1e9, on_current * 1e9, resistance / 1e6, length * 1e6, on_slots, wrong,
                     worst * 1e9, mean * 1e9])

    with open(os.path.join(folder, f"{bench}_levels.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "level_mv", "current_na", "on_current_na", "rl_mohm", "frame_us", "on_slots",
                         "stray_pulses", "worst_dt_ns", "mean_dt_ns"])
        writer.writerows(rows)
    for code, level_mv, current_na, on_current_na, rl_mohm, frame_us, on_slots, wrong, worst_ns, mean_ns in rows:
        print(
            f"# code {code}: {level_mv:.4f} mV, {current_na:.4f} nA, on-current {on_current_na:.4f} nA, "
            f"R_L {rl_mohm:.4f} MOhm, frame {frame_us:.2f} us, {on_slots} on-slots, {wrong} stray pulses, "
            f"worst dt {worst_ns:.3f} ns, mean dt {mean_ns:.3f} ns"
        )
    if set(levels) >= set(frames.LINEARITY_CODES):
        figures = frames.linearity(levels)
        print(f"# lsb {figures['lsb_mv']:.5f} mV")
        for name in ("err_lsb", "step_err_lsb", "gain_err_pct"):
            print(f"{name} = {figures[name]:.5g}")
    else:
        print("# no linearity figures: they need codes " + ", ".join(map(str, frames.LINEARITY_CODES)))
    print(f"stray_pulses = {stray}")
    print(f"slot_count_errors = {slot_errors}")


def ripple_bench(folder, vdd):
    record = read_wrdata(os.path.join(folder, "ripple_run2.dat"), RIPPLE_COLUMNS)
    if np.ptp(record["iload"]) < 50e-9:
        raise frames.MeasurementError("the load current of code 127 never switches in the record")
    level, _, _, _ = frame_level(record, vdd)
    if not level > 0:
        raise frames.MeasurementError(f"code 127 gives {level:g} V")
    lsb = level / 127
    start, stop = frames.frame_window(record["time"], record["v(frame)"], vdd)
    swing = frames.detrended_peak_to_peak(record["time"], record["v(vout)"], start, stop)
    print(f"# code 127 level {level * 1e3:.4f} mV, lsb {lsb * 1e3:.5f} mV, ripple {swing * 1e6:.2f} uV")
    print(f"pp_lsb = {swing / lsb:.5g}")


# the typical corner's slot in each speed (startup bench at tt), the unit of a start
# that never settles within the record
TYPICAL_SLOT = {"fast": 0.80e-6, "slow": 3.54e-6}


def startup_bench(folder, vdd):
    worst = 0.0
    state_errors = 0
    release_peak = 0.0
    for speed in ("fast", "slow"):
        record = read_wrdata(os.path.join(folder, speed, "startup.dat"), STARTUP_COLUMNS)
        start, stop = reset.release_window(record["time"], record["v(rst_n)"], record["v(en)"], record["clk"], vdd)
        wrong = reset.state_errors(record["time"], record, start, stop, vdd)
        frame_peak = reset.peak(record["time"], record["v(frame)"], start, stop)
        load_peak = reset.peak(record["time"], record["v(load)"], start, stop)
        print(f"# {speed}: from the release at {start * 1e6:.3f} us to the first clock edge at {stop * 1e6:.3f} us, "
              f"divider outputs off their reset level: {', '.join(wrong) or 'none'}; "
              f"highest FRAME {frame_peak * 1e3:.3f} mV, LOAD {load_peak * 1e3:.3f} mV")
        state_errors += len(wrong)
        release_peak = max(release_peak, frame_peak / vdd, load_peak / vdd)
        enables = frames.rising_edges(record["time"], record["v(en)"], 0.3 * vdd, 0.7 * vdd)
        if len(enables) != 1:
            raise frames.MeasurementError(f"{speed}: {len(enables)} EN rising edges, 1 expected")
        edges = frames.rising_edges(record["time"], record["clk"], 0.3 * vdd, 0.7 * vdd)
        waited = record["time"][-1] - enables[0]
        typical_frame = 256 * TYPICAL_SLOT[speed]
        if np.sum(edges > enables[0]) < 16 and waited >= 2.05 * typical_frame:
            share = waited / typical_frame
            print(f"# {speed}: fewer than 16 clock edges in the {waited * 1e6:.1f} us after EN; "
                  f"the start takes more than {share:.5f} frames of the typical slot")
        else:
            delay, period = frames.settled_start(record["time"], record["clk"], vdd, enables[0])
            share = delay / (256 * period)
            print(f"# {speed}: settled {delay * 1e6:.3f} us after EN, slot {period * 1e6:.4f} us, {share:.5f} frames")
        worst = max(worst, share)
    print(f"frames = {worst:.5g}")
    print(f"reset_state_errors = {state_errors}")
    print(f"release_peak_vdd = {release_peak:.5g}")


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m measure.post frame_fast|frame_slow|ripple|startup")
    bench = arguments[0]
    try:
        folder, vdd = environment()
        if bench in ("frame_fast", "frame_slow"):
            frame_bench(bench, folder, vdd)
        elif bench == "ripple":
            ripple_bench(folder, vdd)
        elif bench == "startup":
            startup_bench(folder, vdd)
        else:
            raise SystemExit(f"unknown bench {bench}")
    except (RecordError, frames.MeasurementError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
