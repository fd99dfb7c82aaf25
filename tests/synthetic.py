"""Synthetic bench records with known answers, in the wrdata layout the benches write."""

import numpy as np

SLOT = 0.8e-6
CURRENT = 100e-9
VDD = 1.2
RAMP = 0.01


def pulse_train(codes, lead_slots=6, tail_slots=4, frame_slots=256, current=CURRENT, slot=SLOT):
    """FRAME and load current for frames that hold codes[0], codes[1], ...

    FRAME rises at the start of each frame and stays high for one slot. In the
    frame that holds code c the current is on in the first c slots. Edges are
    straight ramps of RAMP slot, so the record is piecewise linear and its
    trapezoidal averages are exact.
    """
    total = lead_slots + frame_slots * (len(codes) - 1) + tail_slots
    state_frame = np.zeros(total)
    state_current = np.zeros(total)
    for slot_index in range(total):
        position = slot_index - lead_slots
        if position < 0:
            continue
        frame_index, inside = divmod(position, frame_slots)
        code = codes[min(frame_index, len(codes) - 1)]
        state_frame[slot_index] = VDD if inside == 0 else 0.0
        state_current[slot_index] = current if inside < code else 0.0

    times, frame, load = [0.0], [state_frame[0]], [state_current[0]]
    for slot_index in range(1, total):
        start = slot_index * slot
        times += [start, start + RAMP * slot]
        frame += [state_frame[slot_index - 1], state_frame[slot_index]]
        load += [state_current[slot_index - 1], state_current[slot_index]]
    times.append(total * slot)
    frame.append(state_frame[-1])
    load.append(state_current[-1])
    return np.array(times), np.array(frame), np.array(load)


def write_record(path, columns):
    """Write columns (time first) as wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def with_clock(time, signals, lead=5e-9, edge=1e-9, slot=SLOT, vdd=VDD):
    """Resample signals onto a grid that also holds a clock whose falling edges lead each slot start by lead.

    The clock is high in the second half of each slot (as seen from the
    current's edges), so its falling edges sit lead before the slot starts.
    Returns the new time grid, the clock and the resampled signals.
    """
    count = int(np.ceil(time[-1] / slot)) + 1
    falls = np.arange(1, count) * slot - lead
    rises = falls - slot / 2
    corners = np.sort(np.concatenate([falls, falls + edge, rises, rises + edge]))
    grid = np.unique(np.concatenate([time, corners[(corners > 0) & (corners < time[-1])]]))
    level = np.zeros(len(grid))
    for rise, fall in zip(rises, falls):
        up = np.clip((grid - rise) / edge, 0, 1)
        down = np.clip((grid - fall) / edge, 0, 1)
        level += vdd * (up - down)
    return grid, level, [np.interp(grid, time, signal) for signal in signals]
