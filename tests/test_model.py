import math
import os

import numpy as np
import pytest

from measure import bench, model, model_bench

SLOT = 0.8e-6


def output(dt_isolated=0.0, dt_merged=0.0, leakage=0.0, low=100e-9, high=100e-9):
    return model.Output(current_high=high, level_high=0.45, current_low=low, level_low=0.05,
                        leakage=leakage, dt_isolated=dt_isolated, dt_merged=dt_merged)


def section(slot=SLOT, r_one=0.0, c_one=37.5e-12, r_two=20e6, c_two=7.6e-12):
    return model.Filter(r_load=4e6, r_one=r_one, c_one=c_one, r_two=r_two, c_two=c_two, slot=slot)


def test_each_code_turns_on_its_own_number_of_slots():
    for code in model.CODES:
        assert model.on_slots(code).sum() == code
    assert not any(model.on_slots(code)[255] for code in model.CODES)


def test_code_128_turns_on_the_even_counts():
    on = model.on_slots(128)
    assert on[0::2].all() and not on[1::2].any()


def test_pulse_counts():
    counts = [model.pulse_count(code) for code in model.CODES]
    assert [counts[code] for code in (0, 1, 127, 128, 254, 255)] == [0, 1, 127, 128, 2, 1]
    assert max(abs(a - b) for a, b in zip(counts[1:], counts[:-1])) == 1


def test_pulse_runs_wrap_round_the_frame():
    on = np.zeros(256, dtype=bool)
    on[[255, 0, 1, 5]] = True
    assert sorted(model.pulses(on)) == [(5, 1), (255, 3)]


def test_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.on_slots(256)


def test_ideal_output_is_exactly_linear():
    inl, dnl, lsb = model.linearity(model.transfer(output(), section()))
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9
    assert lsb == pytest.approx(4e6 * 100e-9 / 256)


@pytest.mark.parametrize("dt", [1e-9, -1e-9, 2e-9])
def test_edge_error_of_code_128_is_one_lsb_share_a_pulse(dt):
    inl, _, _ = model.linearity(model.transfer(output(dt_isolated=dt), section()))
    assert inl[128] == pytest.approx(128 * dt / SLOT, rel=1e-6)
    assert inl[127] == pytest.approx(127 * dt / SLOT, rel=1e-6)


def test_current_that_falls_with_level_bows_the_transfer_above_its_line():
    inl, _, _ = model.linearity(model.transfer(output(low=100e-9, high=99e-9), section()))
    assert inl[128] > 0.1
    inl, _, _ = model.linearity(model.transfer(output(low=99e-9, high=100e-9), section()))
    assert inl[128] < -0.1


def test_leakage_is_an_offset_only():
    levels = model.transfer(output(leakage=10e-12), section())
    inl, _, _ = model.linearity(levels)
    assert levels[0] == pytest.approx(4e6 * 10e-12)
    assert np.abs(inl).max() < 1e-6


def test_constant_current_settles_as_one_pole():
    single = section(c_one=40e-12, r_two=1.0, c_two=1e-18)
    times, levels, _ = model.waveform([(100e-6, 100e-9)], single, [0.0, 0.0], points=10)
    tau = 4e6 * 40e-12
    assert levels == pytest.approx(0.4 * (1 - np.exp(-times / tau)), rel=1e-3, abs=1e-6)


def test_full_scale_step_of_one_pole_settles_in_tau_ln_510():
    single = section(slot=10e-9, c_one=2.5e-12, r_two=1.0, c_two=1e-18)
    tau = 4e6 * 2.5e-12
    lsb = 4e6 * 100e-9 / 256
    latency = single.frame + single.slot
    up = model.settling(0, 255, output(), single, 0.5 * lsb, latency)
    assert up - latency == pytest.approx(tau * math.log(255 / 0.5), rel=0.03)


def test_ripple_of_code_127_falls_with_a_longer_time_constant():
    short = model.ripple(127, output(), section(c_one=20e-12, c_two=4e-12))
    long = model.ripple(127, output(), section(c_one=40e-12, c_two=8e-12))
    assert long < short
    assert short / long == pytest.approx(4, rel=0.25)


def test_window_average_of_code_128_from_clock_edges():
    rises = np.arange(0, 41) * SLOT + 10e-6
    falls = rises + 0.5 * SLOT
    current = output(dt_isolated=2e-9, leakage=0.0)
    first, last = rises[9], rises[35]
    average = model.window_average(128, current, rises[0], rises, falls, first, last, 0.2)
    pulses_inside = 13
    assert average == pytest.approx(100e-9 * pulses_inside * (SLOT + 2e-9) / (last - first), rel=1e-9)


def test_window_average_needs_a_clock_edge_at_frame():
    rises = np.arange(0, 41) * SLOT + 10e-6
    with pytest.raises(model.ModelError):
        model.window_average(128, output(), rises[0] + 0.4 * SLOT, rises, rises + 0.5 * SLOT, rises[9], rises[35], 0.2)


def test_figures_read_each_name_once(tmp_path):
    (tmp_path / "run.log").write_text("dt_isolated_ns = -0.18\ni_load_na = 99.8\n")
    assert model_bench.figures(str(tmp_path), ("dt_isolated_ns", "i_load_na")) == {
        "dt_isolated_ns": -0.18, "i_load_na": 99.8}


@pytest.mark.parametrize("text", ["dt_isolated_ns = -0.18\n", "dt_isolated_ns = -0.18\ni_load_na = nan?\n",
                                  "dt_isolated_ns = -0.18\ni_load_na = 1\ni_load_na = 2\n"])
def test_figures_missing_garbled_or_twice_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(bench.BenchError):
        model_bench.figures(str(tmp_path), ("dt_isolated_ns", "i_load_na"))


def test_block_deck_drops_the_listed_cells_only():
    template = "title\n.include ip/jt_switch.sp\n.include ip/jt_dac.sp\n.include benches/jt_dac_stimulus.inc\n.end\n"
    deck = model_bench.block_deck(template, "/root", "/h.spice", "/n.spice", {"jt_switch"})
    assert ".include ip/jt_switch.sp" not in deck and "jt_switch.sp" not in deck
    assert ".include /root/ip/jt_dac.sp" in deck
    assert ".include /root/benches/jt_dac_stimulus.inc" in deck
    assert deck.startswith("title\n.include /h.spice\n.include /n.spice\n")


def test_low_level_variant_moves_the_filter_start():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "pulse_edge.sp")) as handle:
        changed = model_bench.variant("pulse_low", handle.read())
    ic = [line for line in changed.splitlines() if line.startswith(".ic")][0]
    assert "0.45" not in ic and f"={model_bench.LOW_LEVEL}" in ic


def test_variant_without_its_line_fails():
    with pytest.raises(bench.BenchError):
        model_bench.variant("pulse_low", "title\n.end\n")
    with pytest.raises(bench.BenchError):
        model_bench.variant("filter_slow", "title\n.end\n")


def test_parameters_refuse_a_negative_capacitance():
    pulse = {"i_load_na": 99.8, "p_level_v": 0.44, "i_off_na": 0.0, "dt_isolated_ns": -0.2, "dt_merged_ns": -0.2}
    low = dict(pulse, p_level_v=0.05)
    block = {"r_load_mohm": 4.0, "r_one_mohm": 0.0, "r_two_mohm": 20.0, "c_one_pf": -38.0, "b_one_us": 385.0,
             "b_two_us2": 29660.0, "f0_hz": 400.0, "noise_uv": 22.0}
    values = {"pulse_high": pulse, "pulse_low": low, "ring": {"f_fast_mhz": 1.25, "f_slow_mhz": 0.31},
              "mirror": {"err_pct": -0.3, "vsg_iref": 0.5}, "filter_fast": block, "filter_slow": block}
    with pytest.raises(bench.BenchError):
        model_bench.parameters(values, 1.2)


def test_mirror_current_counts_the_pin_resistance():
    assert model_bench.mirror_current({"err_pct": 0.0, "vsg_iref": 0.5}, 1.2) == pytest.approx(100.7e-9)
    assert model_bench.mirror_current({"err_pct": -1.0, "vsg_iref": 1.2}, 1.2) == pytest.approx(99e-9)


def test_longer_even_slots_raise_code_128_by_their_share():
    longer = 1e-3
    patterned = model.Filter(4e6, 0.0, 37.5e-12, 20e6, 7.6e-12, SLOT, (1 + longer, 1 - longer))
    inl, _, _ = model.linearity(model.transfer(output(), patterned))
    # code 255 holds the odd TC slot off, so the line through it moves by longer / 255 an LSB
    assert inl[128] == pytest.approx(128 * longer * 254 / 255, rel=1e-3)
    assert inl[127] == pytest.approx(-127 * longer * 256 / 255, rel=1e-3)


def test_slot_pattern_must_have_mean_one():
    with pytest.raises(model.ModelError):
        model.Filter(4e6, 0.0, 37.5e-12, 20e6, 7.6e-12, SLOT, (1.1, 1.0)).lengths()


def test_slot_pattern_finds_longer_even_counts_under_a_trend():
    lengths = []
    for index in range(64):
        count = index + 31
        lengths.append(SLOT * (1 + 2e-4 * index) * (1.002 if count % 2 == 0 else 0.998))
    rises = np.concatenate(([0.0], np.cumsum([SLOT] * 32), 32 * SLOT + np.cumsum(lengths)))
    pattern = model_bench.slot_pattern(rises, 32, 32 + 64)
    assert pattern[0] == pytest.approx(1.002, rel=2e-4) and pattern[1] == pytest.approx(0.998, rel=2e-4)


def test_slot_pattern_needs_enough_slots():
    rises = np.cumsum([SLOT] * 20)
    with pytest.raises(Exception):
        model_bench.slot_pattern(rises, 1, 19)


def test_fit_returns_the_ladder_that_made_its_coefficients():
    known = section(r_one=1e6, c_one=30e-12, r_two=25e6, c_two=9e-12)
    r_a = 5e6
    b_one = r_a * 30e-12 + r_a * 9e-12 + 25e6 * 9e-12
    b_two = r_a * 30e-12 * 25e6 * 9e-12
    found = model.fitted(section(r_one=1e6, c_one=30e-12, r_two=1.0, c_two=0.0), b_one, b_two)
    assert found.c_two == pytest.approx(9e-12, rel=1e-9) and found.r_two == pytest.approx(25e6, rel=1e-9)
    omega = 2 * np.pi * 300
    assert model.gain(known, 300) == pytest.approx(1 / (1 - omega ** 2 * b_two + 1j * omega * b_one), rel=1e-9)


def test_fit_keeps_r2_where_c1_leaves_no_room_for_c2():
    r_a, r_two, c_one, c_two = 16e6, 20e6, 30e-12, 8e-12
    b_one = r_a * c_one + r_a * c_two + r_two * c_two
    b_two = r_a * c_one * r_two * c_two
    found = model.fitted(section(r_one=12e6, c_one=45e-12, r_two=r_two, c_two=0.0), b_one, b_two)
    assert found.r_two == r_two
    assert found.c_one == pytest.approx(c_one, rel=1e-6) and found.c_two == pytest.approx(c_two, rel=1e-6)


def test_fit_of_a_response_no_ladder_gives_fails():
    with pytest.raises(model.ModelError):
        model.fitted(section(c_one=100e-12), 100e-6, 1e-7)
