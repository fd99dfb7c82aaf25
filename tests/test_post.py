import numpy as np
import pytest

from measure import frames, post, reset
from measure.records import read_wrdata
from synthetic import CURRENT, SLOT, VDD, pulse_train, with_clock, write_record

RL = 4.0e6


def frame_record(path, codes, gain=1.0):
    time, frame, load = pulse_train(codes)
    time, clock, (frame, load) = with_clock(time, [frame, load * gain])
    write_record(
        path,
        {"time": time, "v(frame)": frame, "v(xdut.clk)": clock, "iload": load, "rl": np.full_like(time, RL)},
    )


def frame_records(folder, bench, gains=None):
    gains = gains or {}
    for code in frames.LINEARITY_CODES:
        frame_record(folder / f"{bench}_c{code}.dat", [code, code, code], gains.get(code, 1.0))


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


def test_frame_bench_of_exact_codes(signoff_env, capsys):
    frame_records(signoff_env, "frame_fast")
    assert post.main(["frame_fast"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert set(values) == {"err_lsb", "step_err_lsb", "gain_err_pct", "stray_pulses", "slot_count_errors"}
    assert values["stray_pulses"] == 0
    assert values["slot_count_errors"] == 0
    assert values["err_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["step_err_lsb"] == pytest.approx(0, abs=1e-6)
    # 100 nA on 4 MOhm over 256 slots is 1.5625 mV a code
    assert values["gain_err_pct"] == pytest.approx(0, abs=1e-6)


def test_frame_bench_finds_a_low_code(signoff_env, capsys):
    # code 128 at 127.6 / 128 of its current is 0.4 LSB low
    frame_records(signoff_env, "frame_slow", gains={128: 127.6 / 128})
    assert post.main(["frame_slow"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["err_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert values["step_err_lsb"] == pytest.approx(0.4, rel=1e-3)


def test_frame_bench_counts_a_code_that_runs_one_slot_long(signoff_env, capsys):
    frame_records(signoff_env, "frame_fast")
    frame_record(signoff_env / "frame_fast_c254.dat", [255, 255, 255])
    assert post.main(["frame_fast"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["slot_count_errors"] == 1
    assert values["stray_pulses"] == 0
    assert values["step_err_lsb"] == pytest.approx(1.0, rel=1e-3)


def test_frame_bench_with_a_missing_code_fails(signoff_env, capsys):
    frame_records(signoff_env, "frame_fast")
    (signoff_env / "frame_fast_c127.dat").unlink()
    assert post.main(["frame_fast"]) == 1
    assert "=" not in capsys.readouterr().out


def test_frame_bench_without_third_frame_edge_fails(signoff_env, capsys):
    frame_records(signoff_env, "frame_fast")
    frame_record(signoff_env / "frame_fast_c1.dat", [1, 1])
    assert post.main(["frame_fast"]) == 1
    assert "FRAME" in capsys.readouterr().err


def test_frame_bench_without_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["frame_fast"]) == 1


def test_ripple_bench_in_lsb(signoff_env, capsys):
    time, frame, load = pulse_train([127, 127, 127])
    level = 127 / 256 * CURRENT * RL
    lsb = level / 127
    middle = (6 + 256 + 128) * SLOT
    vout = level + 0.25 * lsb * np.cos(2 * np.pi * (time - middle) / (25.6 * SLOT)) + 3.0 * time
    write_record(
        signoff_env / "ripple_run2.dat",
        {"time": time, "v(frame)": frame, "v(vout)": vout, "iload": load, "rl": np.full_like(time, RL)},
    )
    assert post.main(["ripple"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["pp_lsb"] == pytest.approx(0.5, rel=0.01)


def test_ripple_with_a_constant_load_current_fails(signoff_env, capsys):
    # a record whose current column holds one value, as when the current was not saved
    time, frame, load = pulse_train([127, 127, 127])
    level = 127 / 256 * CURRENT * RL
    write_record(
        signoff_env / "ripple_run2.dat",
        {"time": time, "v(frame)": frame, "v(vout)": np.full_like(time, level),
         "iload": np.full_like(time, 85e-12), "rl": np.full_like(time, RL)},
    )
    assert post.main(["ripple"]) == 1
    assert "never switches" in capsys.readouterr().err


def held_in_reset(time, release, frame_peak=0.0):
    """RST_N released at release, FRAME and LOAD low but for a pulse of frame_peak just after
    it, and the divider at its reset levels."""
    columns = {"v(rst_n)": np.where(time > release, VDD, 0.0),
               "v(frame)": np.where((time > release) & (time < release + 0.1e-6), frame_peak, 0.0)}
    columns["v(load)"] = columns["v(frame)"] * 0.5
    for name, level in reset.RESET_LEVELS.items():
        columns[name] = np.full_like(time, VDD * level)
    return columns


def startup_record(folder, speed, slot, slow_periods):
    periods = [3 * slot] * slow_periods + [slot] * 40
    start = 2e-6
    edges = start + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(0, edges[-1] + slot, 200 * len(periods))
    phase = np.interp(time, edges, np.arange(len(edges)), left=-1, right=len(edges))
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    enable = np.where(time > 1e-6, VDD, 0.0)
    (folder / speed).mkdir(exist_ok=True)
    write_record(folder / speed / "startup.dat", {"time": time, "clk": clk, "v(en)": enable,
                                                  **held_in_reset(time, 0.5e-6)})
    return (start + 3 * slot * slow_periods - 1e-6) / (256 * slot)


@pytest.mark.parametrize("fast_slow,slow_slow", [(6, 1), (1, 6)])
def test_startup_takes_the_worse_speed(signoff_env, capsys, fast_slow, slow_slow):
    fast = startup_record(signoff_env, "fast", 0.8e-6, fast_slow)
    slow = startup_record(signoff_env, "slow", 3.2e-6, slow_slow)
    assert post.main(["startup"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["frames"] == pytest.approx(max(fast, slow), rel=0.02)


def test_startup_without_enable_edge_fails(signoff_env, capsys):
    startup_record(signoff_env, "fast", 0.8e-6, 2)
    startup_record(signoff_env, "slow", 3.2e-6, 2)
    time = np.linspace(0, 1e-3, 100)
    write_record(signoff_env / "slow" / "startup.dat", {"time": time, "clk": time * 0, "v(en)": time * 0})
    assert post.main(["startup"]) == 1


def stuck_record(folder, speed, length):
    time = np.linspace(0, length, 4000)
    enable = np.where(time > 4e-6, VDD, 0.0)
    (folder / speed).mkdir(exist_ok=True)
    write_record(folder / speed / "startup.dat", {"time": time, "clk": np.zeros_like(time), "v(en)": enable,
                                                  **held_in_reset(time, 3e-6)})


def test_a_ring_that_never_starts_fails_the_row_with_a_figure(signoff_env, capsys):
    startup_record(signoff_env, "fast", 0.8e-6, 2)
    stuck_record(signoff_env, "slow", 4e-6 + 2.1 * 256 * post.TYPICAL_SLOT["slow"])
    assert post.main(["startup"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["frames"] == pytest.approx(2.1, rel=1e-3)


def test_a_stuck_clock_in_a_short_record_fails(signoff_env, capsys):
    startup_record(signoff_env, "fast", 0.8e-6, 2)
    stuck_record(signoff_env, "slow", 260e-6)
    assert post.main(["startup"]) == 1


def test_startup_reports_the_release_peak_and_flipped_outputs(signoff_env, capsys):
    startup_record(signoff_env, "fast", 0.8e-6, 2)
    startup_record(signoff_env, "slow", 3.2e-6, 2)
    path = signoff_env / "slow" / "startup.dat"
    record = read_wrdata(path, post.STARTUP_COLUMNS)
    record["v(frame)"] = np.where((record["time"] > 0.6e-6) & (record["time"] < 0.7e-6), 0.6, 0.0)
    record["v(xdut.q7)"] = np.where(record["time"] > 0.8e-6, VDD, 0.0)
    record["v(xdut.q0)"] = np.where(record["time"] > 0.9e-6, 0.0, VDD)
    write_record(path, record)
    assert post.main(["startup"]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["release_peak_vdd"] == pytest.approx(0.5)
    assert values["reset_state_errors"] == 2
