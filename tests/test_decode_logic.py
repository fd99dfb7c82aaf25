"""Logic of jt_decode and jt_pulse_ff at switch level, against the rate multiplier."""

import itertools

import pytest

CODES = range(256)


def series(*paths):
    return all(paths)


def parallel(*paths):
    return any(paths)


def state(count):
    """Divider outputs for a count; Q7 is the count's least significant bit."""
    q = {7 - k: (count >> k) & 1 for k in range(8)}
    return q, {k: 1 - q[k] for k in range(8)}


def bits(code):
    return {k: (code >> k) & 1 for k in range(8)}


def pull_down(q, qb, b):
    """nmos network of the sum gate; an nmos conducts when its gate is 1."""
    ladder = series(qb[0], b[0])
    for k in range(1, 7):
        ladder = parallel(series(qb[k], b[k]), series(q[k], ladder))
    return parallel(series(qb[7], b[7]), series(parallel(q[7], b[7]), ladder))


def pull_up(q, qb, b):
    """pmos network of the sum gate, the dual; a pmos conducts when its gate is 0."""
    on = {name: {k: 1 - value[k] for k in range(8)} for name, value in (("q", q), ("qb", qb), ("b", b))}
    ladder = parallel(on["qb"][0], on["b"][0])
    for k in range(1, 7):
        ladder = series(parallel(on["qb"][k], on["b"][k]), parallel(on["q"][k], ladder))
    return series(parallel(on["qb"][7], on["b"][7]), parallel(series(on["q"][7], on["b"][7]), ladder))


def sum_bar(q, qb, b):
    down, up = pull_down(q, qb, b), pull_up(q, qb, b)
    assert down != up, "sum gate driven both ways or floating"
    return 0 if down else 1


def all_ones(q, qb):
    """nor of QB7 and the pseudo-nmos nand of Q6 to Q0"""
    slow_bar = 0 if all(q[k] for k in range(7)) else 1
    return 1 - (qb[7] or slow_bar)


def outputs(count, code, clock):
    q, qb = state(count)
    b = bits(code)
    all_ones_bar = 1 - all_ones(q, qb)
    frame = 1 - all_ones_bar
    load = 1 - (all_ones_bar or clock)
    # the latch is transparent while CLK is low and passes the complement of its input
    pulse = 1 - sum_bar(q, qb, b)
    return pulse, frame, load


def reference(count, code):
    q, _ = state(count)
    b = bits(code)
    chain = 0
    for k in range(7):
        chain = chain if q[k] else b[k]
    return chain if q[7] else b[7]


def on_slots(code):
    return [outputs(count, code, 0)[0] for count in range(256)]


def pulses(slots):
    return sum(1 for i in range(256) if slots[i] and not slots[i - 1])


@pytest.mark.parametrize("code", CODES)
def test_sum_matches_rate_multiplier(code):
    for count in range(256):
        assert outputs(count, code, 0)[0] == reference(count, code)


@pytest.mark.parametrize("code", CODES)
def test_code_gives_its_on_slots(code):
    slots = on_slots(code)
    assert sum(slots) == code
    assert slots[255] == 0


def test_pulse_counts():
    counts = {code: pulses(on_slots(code)) for code in CODES}
    assert counts[1] == counts[255] == 1
    assert counts[127] == 127
    assert counts[128] == 128
    assert all(abs(counts[code + 1] - counts[code]) <= 1 for code in range(255))


@pytest.mark.parametrize("clock", [0, 1])
def test_frame_and_load(clock):
    for count, code in itertools.product(range(256), [0, 85, 255]):
        _, frame, load = outputs(count, code, clock)
        assert frame == (count == 255)
        assert load == (count == 255 and clock == 0)


@pytest.mark.parametrize("code", CODES)
def test_no_hazard_while_q7_and_qb7_overlap(code):
    # Q7 and its complement may both sit high or both low for a moment at an edge;
    # the gate must then hold any value that is the same before and after the edge
    b = bits(code)
    for count in range(0, 256, 2):
        before, after = sum_bar(*state(count), b), sum_bar(*state(count + 1), b)
        q, qb = state(count)
        for level in (0, 1):
            q[7] = qb[7] = level
            during = sum_bar(q, qb, b)
            if before == after:
                assert during == before


def test_no_false_all_ones_slot_while_q7_falls():
    # the slow bits may change while Q7 is still high, but only after QB7 has risen
    for count in range(1, 256, 2):
        q, qb = state((count + 1) % 256)
        q[7], qb[7] = 1, 1
        assert all_ones(q, qb) == 0
