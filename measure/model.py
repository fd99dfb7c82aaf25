"""Behavioural model of jt_dac: binary rate multiplication, per-pulse error, output
current, load and two-section filter.

Slot n of a frame is the divider count n, with Q7 its least significant bit, so slot 255
is TC. Bit b(7 - j) of the code turns on the slots whose count ends in exactly j ones,
which is the decoder's A(7 - j) = !Q(7 - j) Q(8 - j) ... Q7 b(7 - j); TC is never on.
A run of L adjacent on-slots is one pulse of width L slots plus the per-pulse error dt,
dt_isolated for a one-slot pulse and dt_merged for longer ones. The load current is the
switched current while a pulse is on and the switch's leakage while it is off; the
switched current falls linearly with the level of P, where the output device's
cascode sees it. The filter is the load's Thevenin source R_L i(t) behind R_a = R_L + R1
into C1, then R2 into C2, which holds the comparator's input capacitance.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

SLOTS = 256
CODES = np.arange(SLOTS)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Output:
    """Current path: switched current at two levels of P, leakage and per-pulse error."""
    current_high: float
    level_high: float
    current_low: float
    level_low: float
    leakage: float
    dt_isolated: float
    dt_merged: float

    def on_current(self, level):
        slope = (self.current_high - self.current_low) / (self.level_high - self.level_low)
        return self.current_low + slope * (level - self.level_low)


@dataclass(frozen=True)
class Filter:
    """R_L, the two sections and the slots of one speed. Slot n lasts slot times
    pattern[n % len(pattern)], a pattern of mean 1 that the fast divider stages set."""
    r_load: float
    r_one: float
    c_one: float
    r_two: float
    c_two: float
    slot: float
    pattern: tuple = (1.0,)

    @property
    def frame(self):
        return float(np.sum(self.lengths()))

    def lengths(self):
        if SLOTS % len(self.pattern) or abs(np.mean(self.pattern) - 1) > 1e-9:
            raise ModelError(f"a slot pattern of {len(self.pattern)} must divide 256 and have mean 1")
        return self.slot * np.tile(np.asarray(self.pattern, dtype=float), SLOTS // len(self.pattern))


def trailing_ones(count):
    ones = 0
    while count & 1 and ones < 8:
        count >>= 1
        ones += 1
    return ones


def on_slots(code):
    """Slots of a frame that the code turns on, indexed by the divider count."""
    if not 0 <= code < SLOTS:
        raise ModelError(f"code {code} outside 0 to 255")
    on = np.zeros(SLOTS, dtype=bool)
    for count in range(SLOTS):
        ones = trailing_ones(count)
        on[count] = ones < 8 and bool(code >> (7 - ones) & 1)
    return on


def pulses(on):
    """Start slot and length of each run of adjacent on-slots, the frame taken as a ring."""
    if on.all():
        raise ModelError("every slot on: TC is never on")
    if not on.any():
        return []
    first_off = int(np.argmin(on))
    runs = []
    start, length = None, 0
    for step in range(1, SLOTS + 1):
        slot = (first_off + step) % SLOTS
        if on[slot]:
            if start is None:
                start, length = slot, 0
            length += 1
        elif start is not None:
            runs.append((start, length))
            start = None
    return runs


def pulse_count(code):
    return len(pulses(on_slots(code)))


def pulse_error(output, length):
    return output.dt_isolated if length == 1 else output.dt_merged


def on_time(code, output, section):
    """Time a frame that the load current is on: its slots plus each pulse's error."""
    on = on_slots(code)
    return float(np.sum(section.lengths()[on])) + sum(pulse_error(output, length) for _, length in pulses(on))


def level(code, output, section):
    """Frame-averaged level at VOUT. The level of P sets the switched current, and
    R_L times the average current sets the level, so both are solved together."""
    duty = on_time(code, output, section) / section.frame
    slope = (output.current_high - output.current_low) / (output.level_high - output.level_low)
    constant = output.current_low - slope * output.level_low
    # v = R_L (duty (constant + slope v) + (1 - duty) leakage)
    return section.r_load * (duty * constant + (1 - duty) * output.leakage) / (1 - section.r_load * duty * slope)


def transfer(output, section):
    return np.array([level(code, output, section) for code in CODES])


def linearity(levels):
    """INL and DNL of every code in LSB of the line through codes 0 and 255."""
    lsb = (levels[-1] - levels[0]) / (SLOTS - 1)
    if not lsb > 0:
        raise ModelError(f"code 255 is not above code 0 ({levels[-1] - levels[0]:g} V)")
    inl = (levels - levels[0]) / lsb - CODES
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl, lsb


def ladder(section):
    """State matrices of the two sections, states (V_C1, VOUT), input the load current."""
    r_a = section.r_load + section.r_one
    r_two, c_one, c_two = section.r_two, section.c_one, section.c_two
    a = np.array([
        [-(1 / r_a + 1 / r_two) / c_one, 1 / (r_two * c_one)],
        [1 / (r_two * c_two), -1 / (r_two * c_two)],
    ])
    b = np.array([section.r_load / (r_a * c_one), 0.0])
    return a, b


def gain(section, frequency):
    """VOUT over R_L times the load current at one frequency, 1 at DC."""
    a, b = ladder(section)
    s = 2j * np.pi * frequency
    return np.linalg.solve(s * np.eye(len(b)) - a, b)[-1] / section.r_load


def fitted(section, b_one, b_two):
    """The filter whose 1 / H is 1 + s b1 + s^2 b2, the response measured near the slower
    pole, where b2 = R_a C1 R2 C2 and b1 = R_a C1 + R_a C2 + R2 C2.

    R_a and C1 are kept and R2 and C2 fitted, because the rhigh segments' own capacitance
    makes R2 look longer than its DC value. Where that leaves no positive C2 (the
    segments' capacitance sits mostly in the first section), R_a and R2 are kept and both
    capacitors fitted, the pair nearer the measured C1 taken.
    """
    r_a = section.r_load + section.r_one
    product = b_two / (r_a * section.c_one)
    c_two = (b_one - r_a * section.c_one - product) / r_a
    if c_two > 0:
        return replace(section, c_two=c_two, r_two=product / c_two)

    both = b_two / (r_a * section.r_two)
    spread = b_one ** 2 - 4 * (r_a + section.r_two) * r_a * both
    if spread < 0:
        raise ModelError(f"no two-section ladder gives b1 {b_one:g} s and b2 {b_two:g} s2")
    pairs = []
    for sign in (1, -1):
        second = (b_one + sign * np.sqrt(spread)) / (2 * (r_a + section.r_two))
        if second > 0:
            pairs.append((both / second, second))
    if not pairs:
        raise ModelError(f"b1 {b_one:g} s and b2 {b_two:g} s2 leave no positive C2")
    c_one, c_two = min(pairs, key=lambda pair: abs(pair[0] - section.c_one))
    return replace(section, c_one=c_one, c_two=c_two)


def stepper(a, b, duration):
    """State transition and input response over duration with a constant input."""
    size = len(b)
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a * duration
    block[:size, size] = b * duration
    grown = expm(block)
    return grown[:size, :size], grown[:size, size]


def segments(code, output, section, level_guess):
    """(duration, current) of one frame from the start of slot 0."""
    current = output.on_current(level_guess)
    on = on_slots(code)
    if not on.any():
        return [(section.frame, output.leakage)]
    starts = np.concatenate(([0.0], np.cumsum(section.lengths())))
    pieces = []
    time = 0.0
    for start, length in sorted(pulses(on)):
        width = starts[start + length] - starts[start] + pulse_error(output, length)
        begin = starts[start]
        if begin > time:
            pieces.append((begin - time, output.leakage))
        pieces.append((width, current))
        time = begin + width
    if time < section.frame:
        pieces.append((section.frame - time, output.leakage))
    return pieces


def waveform(pieces, section, start, points=8):
    """VOUT at points inside each piece, from state start; returns times, levels and the end state."""
    a, b = ladder(section)
    times, levels = [], []
    state = np.array(start, dtype=float)
    now = 0.0
    for duration, current in pieces:
        transition, response = stepper(a, b, duration / points)
        for _ in range(points):
            state = transition @ state + response * current
            now += duration / points
            times.append(now)
            levels.append(state[-1])
    return np.array(times), np.array(levels), state


def periodic_state(pieces, section):
    """State at the start of a frame in periodic steady state."""
    a, b = ladder(section)
    size = len(b)
    transition, offset = np.eye(size), np.zeros(size)
    for duration, current in pieces:
        step, response = stepper(a, b, duration)
        transition = step @ transition
        offset = step @ offset + response * current
    return np.linalg.solve(np.eye(size) - transition, offset)


def ripple(code, output, section):
    """Peak-to-peak of VOUT over a frame in steady state, in volts."""
    pieces = segments(code, output, section, level(code, output, section))
    _, levels, _ = waveform(pieces, section, periodic_state(pieces, section))
    return levels.max() - levels.min()


def settling(start_code, final_code, output, section, tolerance, latency, frames=60):
    """Time from a code write until VOUT stays within tolerance of its periodic steady state.

    The write comes just after FRAME has sampled the pending flag, so the old code runs
    for the latency (a frame and a slot) before the new one loads at a frame boundary.
    """
    old = segments(start_code, output, section, level(start_code, output, section))
    new = segments(final_code, output, section, level(final_code, output, section))
    _, _, state = waveform(run_for(old, latency), section, periodic_state(old, section), points=1)
    _, target, _ = waveform(new, section, periodic_state(new, section))
    last_outside = 0.0
    for frame in range(frames):
        times, levels, state = waveform(new, section, state)
        outside = np.nonzero(np.abs(levels - target) > tolerance)[0]
        if len(outside):
            last_outside = frame * section.frame + times[outside[-1]]
        elif frame * section.frame > last_outside + 2 * section.frame:
            return latency + last_outside
    raise ModelError(f"not settled within {frames} frames")


def run_for(pieces, duration):
    """The pieces of a repeating frame, cut to duration."""
    out = []
    left = duration
    while left > 0:
        for length, current in pieces:
            if left <= 0:
                break
            out.append((min(length, left), current))
            left -= length
    return out


def slot_falls(clock_rises, clock_falls):
    """Falling clock edge inside each slot, slot k running from rise k to rise k + 1."""
    falls = []
    for rise, following in zip(clock_rises[:-1], clock_rises[1:]):
        inside = clock_falls[(clock_falls > rise) & (clock_falls < following)]
        if len(inside) != 1:
            raise ModelError(f"{len(inside)} falling clock edges in the slot from {rise:g} s")
        falls.append(inside[0])
    return np.array(falls)


def window_average(code, output, frame_rise, clock_rises, clock_falls, first, last, level_now):
    """Average load current of a record from first to last (two rising clock edges),
    predicted from the record's own clock edges.

    The slot that starts at FRAME's rise is TC (count 255), and each later rising edge
    starts the next count. The pulse flip-flop samples on the falling edge, so the pulse
    of an on-slot runs from that slot's falling edge to the next slot's, plus its error.
    """
    nearest = int(np.argmin(np.abs(clock_rises - frame_rise)))
    rises = clock_rises[nearest:]
    if len(rises) < 3 or abs(rises[0] - frame_rise) > 0.25 * (rises[1] - rises[0]):
        raise ModelError("no rising clock edge at FRAME's rise")
    falls = slot_falls(rises, clock_falls)
    on = on_slots(code)
    current = output.on_current(level_now)
    on_time = 0.0
    for index in range(len(falls) - 1):
        count = (SLOTS - 1 + index) % SLOTS
        if not on[count] or on[(count - 1) % SLOTS]:
            continue
        length = 1
        while index + length < len(falls) - 1 and on[(count + length) % SLOTS]:
            length += 1
        begin, end = falls[index], falls[index + length]
        if first <= begin and end <= last:
            on_time += end - begin + pulse_error(output, length)
    span = last - first
    return (current * on_time + output.leakage * (span - on_time)) / span
