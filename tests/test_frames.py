import numpy as np
import pytest

from measure import frames
from synthetic import CURRENT, SLOT, VDD, pulse_train


def test_second_frame_mean_of_known_duty():
    time, frame, load = pulse_train([10, 100, 200])
    mean, length = frames.second_frame_mean(time, load, frame, VDD)
    assert mean == pytest.approx(100 / 256 * CURRENT, rel=1e-9)
    assert length == pytest.approx(256 * SLOT, rel=1e-9)


@pytest.mark.parametrize("codes", [[200, 1, 10], [10, 1, 200], [0, 255, 0]])
def test_second_frame_is_the_one_between_edges_two_and_three(codes):
    time, frame, load = pulse_train(codes)
    mean, _ = frames.second_frame_mean(time, load, frame, VDD)
    assert mean == pytest.approx(codes[1] / 256 * CURRENT, rel=1e-9)


def test_window_starts_on_rising_not_falling_frame_edge():
    # a window from falling edges would take the first slot of the third frame
    time, frame, load = pulse_train([0, 100, 0])
    mean, _ = frames.second_frame_mean(time, load, frame, VDD)
    assert mean == pytest.approx(100 / 256 * CURRENT, rel=1e-9)
    shifted = frames.window_mean(time, load, 4 * SLOT, 260 * SLOT)
    assert abs(shifted - mean) > 0.005 * mean


def test_missing_third_frame_edge_fails():
    time, frame, load = pulse_train([10, 100])
    with pytest.raises(frames.MeasurementError, match="FRAME rising edges"):
        frames.second_frame_mean(time, load, frame, VDD)


def test_frame_that_never_falls_gives_no_edges():
    time, frame, load = pulse_train([10, 100, 200])
    with pytest.raises(frames.MeasurementError):
        frames.second_frame_mean(time, load, np.full_like(frame, VDD), VDD)


def test_rising_edges_count_a_noisy_edge_once():
    time = np.linspace(0, 10e-6, 1001)
    clean = np.where((time > 2e-6) & (time < 6e-6), VDD, 0.0)
    noise = 0.05 * np.sin(2 * np.pi * time / 0.05e-6)
    edges = frames.rising_edges(time, clean + noise, 0.3 * VDD, 0.7 * VDD)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2e-6, abs=0.02e-6)


def test_rising_edge_is_interpolated_at_mid_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.2, 1.2])
    edges = frames.rising_edges(time, signal, 0.36, 0.84)
    assert edges == pytest.approx([1.5])


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(frames.MeasurementError):
        frames.window_mean(time, time, 0.5, 1.5)


def ideal_levels(lsb=1.5625e-3, offset=0.2e-3):
    return {code: offset + code * lsb for code in frames.LINEARITY_CODES}


def test_linearity_of_an_ideal_line_is_zero():
    figures = frames.linearity(ideal_levels())
    assert figures["err_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["step_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(1.5625)


@pytest.mark.parametrize("first,second", [(0.3, -0.45), (-0.45, 0.3)])
def test_linearity_takes_the_worse_error_in_either_order(first, second):
    lsb = 1.5625e-3
    levels = ideal_levels(lsb)
    levels[127] += first * lsb
    levels[128] += second * lsb
    figures = frames.linearity(levels)
    assert figures["err_lsb"] == pytest.approx(0.45, rel=1e-9)
    # steps 127 to 128 and 128 - 127 carry both errors
    assert figures["step_err_lsb"] == pytest.approx(abs(second - first), rel=1e-9)


@pytest.mark.parametrize("low,high", [(0.2, 0.7), (0.7, 0.2)])
def test_step_error_takes_the_worse_step_in_either_order(low, high):
    lsb = 1.5625e-3
    levels = ideal_levels(lsb)
    levels[1] += low * lsb
    levels[254] -= high * lsb
    figures = frames.linearity(levels)
    assert figures["step_err_lsb"] == pytest.approx(max(low, high), rel=1e-9)


@pytest.mark.parametrize("gain", [1.02, 0.97])
def test_gain_error_sign_and_size(gain):
    figures = frames.linearity(ideal_levels(1.5625e-3 * gain))
    assert figures["gain_err_pct"] == pytest.approx(100 * (gain - 1), rel=1e-6)


def test_linearity_with_a_missing_code_fails():
    levels = ideal_levels()
    del levels[254]
    with pytest.raises(frames.MeasurementError, match="254"):
        frames.linearity(levels)


def test_linearity_with_inverted_span_fails():
    levels = {code: -value for code, value in ideal_levels().items()}
    with pytest.raises(frames.MeasurementError):
        frames.linearity(levels)


def test_detrended_ripple_of_sine_on_a_ramp():
    time = np.linspace(0, 200e-6, 20001)
    amplitude = 0.4e-3
    # a cosine even about the window's middle has no straight-line part
    signal = 0.2 + 50.0 * time + amplitude * np.cos(2 * np.pi * time / 20e-6)
    swing = frames.detrended_peak_to_peak(time, signal, 0, 200e-6)
    assert swing == pytest.approx(2 * amplitude, rel=1e-3)


def test_ripple_window_too_short_fails():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(frames.MeasurementError):
        frames.detrended_peak_to_peak(time, time, 0, 1e-6)


def clock(periods, vdd=VDD, start=1e-6, points=40):
    edges = start + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(0, edges[-1] + periods[-1], points * len(periods))
    phase = np.interp(time, edges, np.arange(len(edges)), left=-1, right=len(edges))
    return time, np.where((phase >= 0) & (phase % 1 < 0.5), vdd, 0.0)


def test_settled_start_after_slow_first_periods():
    periods = [2e-6] * 5 + [1e-6] * 30
    time, signal = clock(periods, points=400)
    delay, period = frames.settled_start(time, signal, VDD, 0.5e-6)
    assert period == pytest.approx(1e-6, rel=0.01)
    assert delay == pytest.approx(1e-6 + 10e-6 - 0.5e-6, abs=0.05e-6)


def test_settled_start_of_a_clock_that_never_runs_fails():
    time = np.linspace(0, 100e-6, 1000)
    with pytest.raises(frames.MeasurementError):
        frames.settled_start(time, np.zeros_like(time), VDD, 1e-6)


def test_settled_start_of_a_drifting_clock_fails():
    periods = list(np.linspace(1e-6, 2e-6, 30))
    time, signal = clock(periods, points=400)
    with pytest.raises(frames.MeasurementError):
        frames.settled_start(time, signal, VDD, 0.5e-6)


def audited(codes, which=2):
    from synthetic import with_clock

    time, frame, load = pulse_train(codes)
    grid, clock, (frame, load) = with_clock(time, [frame, load])
    start, stop = frames.frame_window(grid, frame, VDD, which)
    return grid, clock, frame, load, start, stop


@pytest.mark.parametrize("code", [1, 100, 127, 128, 255])
def test_pulse_audit_counts_the_code_in_on_slots(code):
    grid, clock, _, load, start, stop = audited([code, code, code])
    on_slots, stray, errors = frames.pulse_audit(grid, load, clock, VDD, start, stop)
    assert on_slots == code
    assert stray == 0
    assert max(abs(error) for error in errors) < 0.1e-9


def test_pulse_audit_of_code_zero_has_no_pulses():
    grid, clock, _, load, start, stop = audited([0, 0, 0])
    assert frames.pulse_audit(grid, load, clock, VDD, start, stop) == (0, 0, [])


def test_pulse_audit_finds_a_pulse_that_starts_inside_its_slot():
    # the first-cut fault: a pulse of 1.42 slots that starts 0.58 slot after its clock edge
    coarse, clock, _, load, start, stop = audited([100, 100, 100])
    grid = np.union1d(coarse, np.linspace(start + 150 * SLOT, start + 153 * SLOT, 3001))
    clock, load = np.interp(grid, coarse, clock), np.interp(grid, coarse, load)
    stray_pulse = (grid > start + 150.58 * SLOT) & (grid < start + 152 * SLOT)
    load = np.where(stray_pulse, CURRENT, load)
    on_slots, stray, errors = frames.pulse_audit(grid, load, clock, VDD, start, stop)
    assert on_slots == 102
    assert stray == 1
    assert max(abs(error) for error in errors) == pytest.approx(0.58 * SLOT, rel=0.02)


@pytest.mark.parametrize("shift", [4e-9, -4e-9])
def test_pulse_audit_width_error_in_both_directions(shift):
    grid, clock, _, load, start, stop = audited([2, 2, 2])
    # move the fall of every pulse by shift; only errors above 3 ns count
    falls = frames.falling_edges(grid, load, 30e-9, 70e-9)
    moved = load.copy()
    for fall in falls:
        window = (grid > fall - 0.2 * SLOT) & (grid < fall + 0.2 * SLOT)
        moved[window] = np.interp(grid[window] - shift, grid, load)
    on_slots, stray, errors = frames.pulse_audit(grid, moved, clock, VDD, start, stop)
    assert on_slots == 2
    assert stray == 1
    assert errors[0] == pytest.approx(shift, abs=0.2e-9)


def test_pulse_audit_against_a_clock_of_twice_the_slot():
    from synthetic import with_clock

    time, frame, load = pulse_train([3, 3, 3])
    grid, clock, (frame, load) = with_clock(time, [frame, load], slot=2 * SLOT)
    start, stop = frames.frame_window(grid, frame, VDD)
    on_slots, stray, _ = frames.pulse_audit(grid, load, clock, VDD, start, stop)
    assert on_slots != 3
    assert stray == 1


def test_pulse_audit_of_a_pulse_that_never_falls_fails():
    grid, clock, _, load, start, stop = audited([0, 0, 0])
    load = np.where(grid > start + 200 * SLOT, CURRENT, load)
    with pytest.raises(frames.MeasurementError, match="never falls"):
        frames.pulse_audit(grid, load, clock, VDD, start, stop)


def test_pulse_audit_without_a_clock_fails():
    grid, _, _, load, start, stop = audited([10, 10, 10])
    with pytest.raises(frames.MeasurementError, match="clock"):
        frames.pulse_audit(grid, load, np.zeros_like(grid), VDD, start, stop)


def test_frame_pulse_at_reset_release_is_not_a_frame_edge():
    # a 1 ns FRAME pulse at 3 us, as the divider's reset release can give, before the frames
    plain_time, plain_frame, _ = pulse_train([0, 0, 0])
    time = np.sort(np.concatenate([plain_time, [2.999e-6, 3.0e-6, 3.001e-6, 3.002e-6]]))
    frame = np.interp(time, plain_time, plain_frame)
    frame[(time >= 3.0e-6) & (time <= 3.001e-6)] = VDD
    start, stop = frames.frame_window(time, frame, VDD)
    assert start == pytest.approx((6 + 256) * SLOT, abs=0.02 * SLOT)
    assert stop - start == pytest.approx(256 * SLOT, abs=0.02 * SLOT)


def test_frame_high_at_the_watch_start_fails():
    # the reset release left the divider at all ones: FRAME is high from 3 us until the first clock
    plain_time, plain_frame, _ = pulse_train([0, 0, 0])
    time = np.sort(np.concatenate([plain_time, [3.0e-6, 3.001e-6]]))
    frame = np.interp(time, plain_time, plain_frame)
    frame[(time >= 3.001e-6) & (time <= 6 * SLOT)] = VDD
    for which in (1, 2):
        with pytest.raises(frames.MeasurementError, match="FRAME is high"):
            frames.frame_window(time, frame, VDD, which)
