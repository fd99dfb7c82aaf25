"""Frame averages, linearity figures, ripple and start-up from bench records."""

import numpy as np

FULL_SCALE_LSB = 1.5625e-3
LINEARITY_CODES = (0, 1, 127, 128, 254, 255)


class MeasurementError(Exception):
    pass


def rising_edges(time, signal, low, high):
    """Times at which signal rises through the middle of [low, high].

    A rise counts only after the signal has been below low, and it is timed
    where it crosses (low + high) / 2, interpolated between samples.
    """
    if not low < high:
        raise MeasurementError("edge thresholds out of order")
    middle = 0.5 * (low + high)
    edges = []
    armed = signal[0] < low
    for index in range(1, len(signal)):
        if signal[index] < low:
            armed = True
        elif armed and signal[index] >= high:
            start = index
            while start > 0 and signal[start - 1] >= middle:
                start -= 1
            if start == 0:
                armed = False
                continue
            before, after = signal[start - 1], signal[start]
            share = (middle - before) / (after - before)
            edges.append(time[start - 1] + share * (time[start] - time[start - 1]))
            armed = False
    return np.array(edges)


def falling_edges(time, signal, low, high):
    """Times at which signal falls through the middle of [low, high], as rising_edges does for rises."""
    return rising_edges(time, -signal, -high, -low)


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])
    )
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (stop - start)


# FRAME is watched from 3.5 us, after reset is released (3 us) and before EN rises (4 us),
# so that a pulse at the release is not taken for a frame edge (doc/failures/frame_reset_pulse.rst)
WATCH_FROM = 3.5e-6


def frame_window(time, frame, vdd, which=2):
    """Start and end of whole frame number `which`, between FRAME rising edges after WATCH_FROM.

    FRAME must be low at WATCH_FROM: a divider that left reset at all ones fails here.
    """
    if np.interp(WATCH_FROM, time, frame) > 0.5 * vdd:
        raise MeasurementError(f"FRAME is high at {WATCH_FROM * 1e6:g} us, before enable")
    edges = [edge for edge in rising_edges(time, frame, 0.3 * vdd, 0.7 * vdd) if edge >= WATCH_FROM]
    if len(edges) < which + 1:
        raise MeasurementError(
            f"{len(edges)} FRAME rising edges; frame {which} needs {which + 1}"
        )
    return edges[which - 1], edges[which]


def second_frame_mean(time, signal, frame, vdd):
    """Average of signal over the second whole frame, and that frame's length."""
    start, stop = frame_window(time, frame, vdd, which=2)
    return window_mean(time, signal, start, stop), stop - start


def linearity(levels):
    """err_lsb, step_err_lsb and gain_err_pct from frame-averaged levels in volts.

    levels maps each code of LINEARITY_CODES to its output level. The LSB is
    the line through codes 0 and 255.
    """
    missing = [code for code in LINEARITY_CODES if code not in levels]
    if missing:
        raise MeasurementError(f"no level for codes {missing}")
    span = levels[255] - levels[0]
    if not span > 0:
        raise MeasurementError(f"code 255 is not above code 0 ({span:g} V)")
    lsb = span / 255

    errors = [abs(levels[code] - levels[0] - code * lsb) / lsb for code in (1, 127, 128, 255)]
    steps = [abs(levels[code + 1] - levels[code] - lsb) / lsb for code in (0, 127, 254)]
    return {
        "lsb_mv": lsb * 1e3,
        "err_lsb": max(errors),
        "step_err_lsb": max(steps),
        "gain_err_pct": 100 * (span / (255 * FULL_SCALE_LSB) - 1),
    }


def detrended_peak_to_peak(time, signal, start, stop):
    """Peak-to-peak of signal over [start, stop] after removing its straight-line fit."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than 10 samples in the ripple window")
    t = time[inside] - start
    v = signal[inside]
    slope, offset = np.polyfit(t, v, 1)
    residual = v - (slope * t + offset)
    return residual.max() - residual.min()


def settled_start(time, clock, vdd, enable_time, tolerance=0.02, tail=8):
    """Time from enable until the clock runs at its final period, and that period.

    The final period is the median of the last `tail` periods. The clock has
    settled at the first rising edge after which every period lies within
    `tolerance` of it.
    """
    edges = rising_edges(time, clock, 0.3 * vdd, 0.7 * vdd)
    edges = edges[edges > enable_time]
    if len(edges) < 2 * tail:
        raise MeasurementError(f"{len(edges)} clock edges after enable; {2 * tail} needed")
    periods = np.diff(edges)
    final = np.median(periods[-tail:])
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first > len(periods) - tail:
        raise MeasurementError("the clock period has not settled by the end of the record")
    return edges[first] - enable_time, final


def pulse_audit(time, current, clock, vdd, start, stop, low=30e-9, high=70e-9, tolerance=3e-9):
    """On-slots and width errors of the load-current pulses that start in [start, stop).

    Both edges of a pulse follow a falling clock edge of the pulse flip-flop.
    A pulse that rises after falling clock edge i and falls after edge j covers
    j - i slots, and its width error is its width less the time from edge i to
    edge j, which is the per-pulse error dt. The current is timed where it
    crosses (low + high) / 2. Returns the on-slots, the number of pulses whose
    error exceeds tolerance, and the list of errors.
    """
    rises = rising_edges(time, current, low, high)
    falls = falling_edges(time, current, low, high)
    clock_falls = falling_edges(time, clock, 0.3 * vdd, 0.7 * vdd)
    starts = rises[(rises >= start) & (rises < stop)]
    if len(clock_falls) < 2:
        raise MeasurementError(f"{len(clock_falls)} falling clock edges in the record")
    on_slots = 0
    errors = []
    for rise in starts:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasurementError(f"the pulse rising at {rise:g} s never falls in the record")
        fall = later[0]
        first = np.searchsorted(clock_falls, rise, side="right") - 1
        last = np.searchsorted(clock_falls, fall, side="right") - 1
        if first < 0:
            raise MeasurementError(f"no falling clock edge before the pulse at {rise:g} s")
        on_slots += last - first
        errors.append((fall - rise) - (clock_falls[last] - clock_falls[first]))
    stray = sum(1 for error in errors if abs(error) > tolerance)
    return on_slots, stray, errors
