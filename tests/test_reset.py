import numpy as np
import pytest

from measure import frames, reset
from synthetic import VDD

RELEASE = 3e-6
ENABLE = 4e-6
FIRST_CLOCK = 4.6e-6


def step(time, at, low=0.0, high=VDD, edge=10e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def release_record(glitches=None):
    """RST_N, EN, a clock that starts after EN and the divider held at its reset levels.

    glitches maps an output to (time, level): the output is taken to level for 20 ns there.
    """
    time = np.linspace(0, 6e-6, 6001)
    clock = np.where((time > FIRST_CLOCK) & ((time - FIRST_CLOCK) % 0.8e-6 < 0.4e-6), VDD, 0.0)
    record = {
        "time": time,
        "v(rst_n)": step(time, RELEASE),
        "v(en)": step(time, ENABLE),
        "clk": clock,
    }
    for name, level in reset.RESET_LEVELS.items():
        record[name] = np.full_like(time, VDD * level)
    for name, (at, level) in (glitches or {}).items():
        record[name] = np.where((time >= at) & (time < at + 20e-9), level, record[name])
    return record


def window(record):
    return reset.release_window(record["time"], record["v(rst_n)"], record["v(en)"], record["clk"], VDD)


def test_window_runs_from_release_to_first_clock_edge():
    start, stop = window(release_record())
    assert start == pytest.approx(RELEASE + 5e-9, abs=2e-9)
    assert stop == pytest.approx(FIRST_CLOCK, abs=2e-9)


def test_divider_held_at_reset_has_no_state_error():
    record = release_record()
    start, stop = window(record)
    assert reset.state_errors(record["time"], record, start, stop, VDD) == []


@pytest.mark.parametrize("name,level", [("v(xdut.q7)", VDD), ("v(xdut.qb7)", 0.0), ("v(xdut.q0)", 0.1)])
def test_an_output_that_flips_after_the_release_is_an_error(name, level):
    record = release_record({name: (3.5e-6, level)})
    start, stop = window(record)
    assert reset.state_errors(record["time"], record, start, stop, VDD) == [name]


def test_a_flip_before_the_release_or_after_the_clock_is_not_counted():
    record = release_record({"v(xdut.q7)": (2e-6, VDD), "v(xdut.qb7)": (5e-6, 0.0)})
    start, stop = window(record)
    assert reset.state_errors(record["time"], record, start, stop, VDD) == []


def test_peak_finds_the_highest_level_in_the_window():
    record = release_record({"v(xdut.q7)": (3.2e-6, 0.4), "v(xdut.q6)": (2e-6, 1.3)})
    start, stop = window(record)
    assert reset.peak(record["time"], record["v(xdut.q7)"], start, stop) == pytest.approx(0.4)
    assert reset.peak(record["time"], record["v(xdut.q6)"], start, stop) == pytest.approx(VDD)


def test_enable_before_release_fails():
    record = release_record()
    record["v(en)"] = step(record["time"], 2e-6)
    with pytest.raises(frames.MeasurementError, match="EN rises before"):
        window(record)


def test_a_clock_that_never_starts_extends_the_window_to_the_end():
    record = release_record({"v(xdut.q7)": (5.5e-6, VDD)})
    record["clk"] = np.zeros_like(record["time"])
    start, stop = window(record)
    assert stop == record["time"][-1]
    assert reset.state_errors(record["time"], record, start, stop, VDD) == ["v(xdut.q7)"]


def test_reset_never_released_fails():
    record = release_record()
    record["v(rst_n)"] = np.zeros_like(record["time"])
    with pytest.raises(frames.MeasurementError, match="0 RST_N"):
        window(record)


def test_peak_outside_the_record_fails():
    record = release_record()
    with pytest.raises(frames.MeasurementError):
        reset.peak(record["time"], record["v(xdut.q7)"], 5e-6, 7e-6)
