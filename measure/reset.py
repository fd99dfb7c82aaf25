"""Divider state and FRAME and LOAD peaks between the release of reset and the first clock edge."""

import numpy as np

from measure import frames

# reset leaves the first stage low and the ripple stages high
RESET_LEVELS = {
    "v(xdut.q7)": 0,
    "v(xdut.qb7)": 1,
    "v(xdut.q6)": 1,
    "v(xdut.q5)": 1,
    "v(xdut.q4)": 1,
    "v(xdut.q3)": 1,
    "v(xdut.q2)": 1,
    "v(xdut.q1)": 1,
    "v(xdut.q0)": 1,
}


def release_window(time, reset, enable, clock, vdd):
    """From the rise of RST_N to the first rising clock edge after the rise of EN, or to the end
    of the record where the clock never rises after EN."""
    releases = frames.rising_edges(time, reset, 0.3 * vdd, 0.7 * vdd)
    enables = frames.rising_edges(time, enable, 0.3 * vdd, 0.7 * vdd)
    if len(releases) != 1:
        raise frames.MeasurementError(f"{len(releases)} RST_N rising edges, 1 expected")
    if len(enables) != 1:
        raise frames.MeasurementError(f"{len(enables)} EN rising edges, 1 expected")
    if enables[0] <= releases[0]:
        raise frames.MeasurementError("EN rises before reset is released")
    clocks = frames.rising_edges(time, clock, 0.3 * vdd, 0.7 * vdd)
    later = clocks[clocks > enables[0]]
    return releases[0], later[0] if len(later) else time[-1]


def state_errors(time, outputs, start, stop, vdd, levels=RESET_LEVELS):
    """Outputs that stand on the wrong side of half supply anywhere in [start, stop)."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise frames.MeasurementError("fewer than 2 samples between the release and the first clock edge")
    wrong = []
    for name, level in levels.items():
        values = outputs[name][inside]
        if np.any(values < 0.5 * vdd) if level else np.any(values > 0.5 * vdd):
            wrong.append(name)
    return wrong


def peak(time, signal, start, stop):
    """Highest level of signal in [start, stop], with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise frames.MeasurementError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return float(max(np.max(signal[inside], initial=-np.inf), ends.max()))
