import os
import shutil

import numpy as np
import pytest

from measure import frames, hold
from synthetic import SLOT, VDD, write_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ENABLE = 4e-6
FALL = 20.1e-6
LEVEL = 0.2
HOLD = 5e-3
RUNNING = -550e-9
HELD = -300e-9
HIGH_OUTPUTS = ("v(xdut.q7)", "v(xdut.q5)", "v(xdut.q2)")


def clock_knots(rise_after=None, edge=1e-9):
    """A clock that falls at the start of each slot, the last time an eighth of a slot before FALL,
    rises half a slot before each fall, and stops low; rise_after adds a rise that long after FALL."""
    falls = np.arange(FALL - SLOT / 8, ENABLE, -SLOT)[::-1]
    knots, levels = [0.0], [0.0]
    for fall in falls:
        knots += [fall - SLOT / 2, fall - SLOT / 2 + edge, fall, fall + edge]
        levels += [0.0, VDD, VDD, 0.0]
    if rise_after is not None:
        knots += [FALL + rise_after, FALL + rise_after + edge]
        levels += [0.0, VDD]
    return np.array(knots), np.array(levels)


def hold_record(path, drift=-0.4e-3, rise_after=None, fall=FALL, hold_length=HOLD, flips=None, supply=HELD):
    """A record as benches/hold.sp writes it: EN rises at ENABLE and falls at fall, the clock
    stops low, VOUT moves by drift over the hold in a straight line, and the supply draws
    RUNNING while the ring runs and supply in hold.

    flips maps an output to (time, level): the output is taken to level for 20 us there.
    """
    knots, levels = clock_knots(rise_after)
    end = FALL + hold_length
    running = np.arange(0, FALL + 5e-6, 1e-9)
    quiet = np.arange(FALL + 5e-6, end, 10e-6)
    time = np.unique(np.concatenate([running, quiet, [end], knots]))

    start = FALL + 5e-9 + hold.SETTLE_SLOTS * SLOT
    record = {
        "time": time,
        "v(vout)": LEVEL + drift * np.clip((time - start) / (end - start), 0, None),
        "i(vdd)": np.where(time < FALL + 1e-6, RUNNING, supply),
        "v(en)": np.interp(time, [0, ENABLE, ENABLE + 10e-9, fall, fall + 10e-9], [0, 0, VDD, VDD, 0]),
        "v(xdut.clk)": np.interp(time, knots, levels),
    }
    for name in hold.OUTPUTS:
        record[name] = np.full_like(time, VDD if name in HIGH_OUTPUTS else 0.0)
    for name, (at, level) in (flips or {}).items():
        record[name] = np.where((time >= at) & (time < at + 20e-6), level, record[name])
    write_record(path, record)
    return record


def figures_of(output):
    values = {}
    for line in output.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_drift_current_and_state_of_a_quiet_hold(signoff_env, capsys):
    hold_record(signoff_env / "hold.dat")
    assert hold.main([]) == 0
    values = figures_of(capsys.readouterr().out)
    assert set(values) == {"drift_lsb", "supply_na", "state_errors", "state_margin_vdd"}
    # 0.4 mV is 0.256 of a 1.5625 mV LSB
    assert values["drift_lsb"] == pytest.approx(0.256, rel=1e-3)
    assert values["supply_na"] == pytest.approx(300, rel=1e-4)
    assert values["state_errors"] == 0
    assert values["state_margin_vdd"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("drift", [0.9e-3, -0.9e-3])
def test_drift_either_way_is_a_positive_figure(signoff_env, capsys, drift):
    hold_record(signoff_env / "hold.dat", drift=drift)
    assert hold.main([]) == 0
    assert figures_of(capsys.readouterr().out)["drift_lsb"] == pytest.approx(0.576, rel=1e-3)


def test_window_starts_after_the_ring_has_settled(tmp_path):
    record = hold_record(tmp_path / "hold.dat")
    fall, start, stop, slot = hold.hold_window(record["time"], record["v(en)"], record["v(xdut.clk)"], VDD)
    assert fall == pytest.approx(FALL + 5e-9, abs=1e-9)
    assert slot == pytest.approx(SLOT, rel=1e-6)
    assert start == pytest.approx(fall + hold.SETTLE_SLOTS * SLOT, rel=1e-9)
    assert stop == pytest.approx(FALL + HOLD)


def test_supply_is_averaged_over_the_second_half_of_the_hold(tmp_path):
    record = hold_record(tmp_path / "hold.dat")
    time = record["time"]
    record["i(vdd)"] = np.where(time < FALL + HOLD / 2, -900e-9, -200e-9)
    figures = hold.hold_figures(record, VDD)
    assert figures["supply"] == pytest.approx(200e-9, rel=1e-3)


def test_a_supply_that_takes_current_in_fails(tmp_path):
    record = hold_record(tmp_path / "hold.dat", supply=-HELD)
    with pytest.raises(frames.MeasurementError, match="supply"):
        hold.hold_figures(record, VDD)


@pytest.mark.parametrize("name", ["v(xdut.q7)", "v(xdut.q0)", "v(frame)", "v(load)"])
def test_an_output_that_flips_in_hold_is_an_error(tmp_path, name):
    level = 0.0 if name in HIGH_OUTPUTS else VDD
    record = hold_record(tmp_path / "hold.dat", flips={name: (FALL + 1e-3, level)})
    figures = hold.hold_figures(record, VDD)
    assert figures["changed"] == [name]


def test_an_output_that_sags_but_keeps_its_level_is_not_an_error(tmp_path):
    record = hold_record(tmp_path / "hold.dat", flips={"v(xdut.q5)": (FALL + 1e-3, 0.9 * VDD),
                                                       "v(xdut.q4)": (FALL + 2e-3, 0.2 * VDD)})
    figures = hold.hold_figures(record, VDD)
    assert figures["changed"] == []
    assert figures["margin"] == pytest.approx(0.3, abs=1e-6)


def test_a_flip_while_the_ring_runs_is_not_counted(tmp_path):
    record = hold_record(tmp_path / "hold.dat", flips={"v(xdut.q0)": (1e-6, VDD)})
    assert hold.hold_figures(record, VDD)["changed"] == []


def test_a_clock_edge_after_en_falls_fails(tmp_path):
    record = hold_record(tmp_path / "hold.dat", rise_after=0.3 * SLOT)
    with pytest.raises(frames.MeasurementError, match="CLK rises"):
        hold.hold_figures(record, VDD)


def test_en_falling_while_the_clock_is_high_fails(tmp_path):
    record = hold_record(tmp_path / "hold.dat", fall=FALL - 3 * SLOT / 8)
    with pytest.raises(frames.MeasurementError, match="CLK"):
        hold.hold_figures(record, VDD)


def test_a_short_hold_fails(tmp_path):
    record = hold_record(tmp_path / "hold.dat", hold_length=100e-6)
    with pytest.raises(frames.MeasurementError, match="too short"):
        hold.hold_figures(record, VDD)


def test_en_that_never_falls_fails(tmp_path):
    record = hold_record(tmp_path / "hold.dat")
    record["v(en)"] = np.where(record["time"] > ENABLE + 10e-9, VDD, 0.0)
    with pytest.raises(frames.MeasurementError, match="falls 0 times"):
        hold.hold_figures(record, VDD)


def test_a_missing_record_fails(signoff_env, capsys):
    assert hold.main([]) == 1
    assert "hold.dat" in capsys.readouterr().err


def test_a_garbled_record_fails(signoff_env, capsys):
    shutil.copy(os.path.join(CASES, "hold_garbled_record.dat"), signoff_env / "hold.dat")
    assert hold.main([]) == 1
    assert "could not convert" in capsys.readouterr().err


def test_a_record_without_vout_fails(signoff_env, capsys):
    shutil.copy(os.path.join(CASES, "garbled_record.dat"), signoff_env / "hold.dat")
    assert hold.main([]) == 1
    assert "no column v(vout)" in capsys.readouterr().err

