import os
import subprocess
import pytest

from measure import bench

TEMPLATE = """frame_fast: test deck
.include ip/jt_dac.sp
.include benches/jt_dac_stimulus.inc
.param slow=0 code=128
.param vstart={code*1.5625e-3}
.end
"""


def test_deck_for_code_sets_code_and_paths():
    deck = bench.deck_for_code(TEMPLATE, 127, "/root/project", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "frame_fast: test deck"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".include /root/project/ip/jt_dac.sp" in lines
    assert ".include /root/project/benches/jt_dac_stimulus.inc" in lines
    assert ".param slow=0 code=127" in lines
    assert ".param slow=0 code=128" not in lines


def test_deck_keeps_slow_mode():
    deck = bench.deck_for_code(TEMPLATE.replace("slow=0", "slow=1"), 1, "/p", "/h", "/n")
    assert ".param slow=1 code=1" in deck.splitlines()


def test_deck_without_code_line_fails():
    with pytest.raises(bench.BenchError):
        bench.deck_for_code("title\n.param code=3\n.end\n", 1, "/p", "/h", "/n")


@pytest.mark.parametrize(
    "log",
    [
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
        "Error: measure  tclk4  when(WHEN) : out of interval\n",
        " meas tran tclk4 when v(xdut.clk)=0.6 rise=4 failed!\n",
    ],
)
def test_failure_lines_are_found(log):
    assert bench.FAILURE.search("Circuit: run\n" + log)


def test_clean_log_passes():
    assert not bench.FAILURE.search("Circuit: run\nNo. of Data Rows : 9145\nTotal analysis time = 71.7\n")


@pytest.mark.parametrize("corner,seed", [("ss_cold", ""), ("ff_hot", ""), ("tt", "3")])
def test_long_runs_fail_in_ci_with_their_reason(corner, seed, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.delenv("JT_LONG", raising=False)
    assert bench.main(["frame_fast"]) == 1
    error = capsys.readouterr().err
    assert "not run in CI" in error
    assert "6 x 33 CPU min = 198 CPU min on top of the 324 CPU min" in error


@pytest.mark.parametrize("name,corner,refused", [("frame_slow", "tt", True), ("ripple", "ss_cold", True), ("ripple", "ff_hot", True),
                                                  ("power", "ss_cold", True), ("frame_fast", "tt", False), ("ripple", "tt", False),
                                                  ("power", "tt", False)])
def test_whole_circuit_runs_in_ci_are_those_at_typical_but_frame_slow(name, corner, refused):
    text = bench.refusal(name, corner, "")
    assert (text is not None) == refused
    if refused:
        assert text.startswith(f"not run in CI at corner {corner}: ")


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["frame_fast"]) == 1


def test_deck_speed_can_be_set():
    deck = bench.deck_for_code(TEMPLATE, 128, "/p", "/h", "/n", slow=1)
    assert ".param slow=1 code=128" in deck.splitlines()


def test_retry_options_follow_the_header():
    deck = bench.deck_for_code(TEMPLATE, 128, "/p", "/h", "/n")
    lines = bench.with_retry_options(deck, ".options method=gear").splitlines()
    assert lines[1] == ".include /h" and lines[2] == ".options method=gear" and lines[3] == ".include /n"
    assert len(lines) == len(deck.splitlines()) + 1


def test_retry_options_without_header_fail():
    with pytest.raises(bench.BenchError):
        bench.with_retry_options("t\ntran 10n 1 0 10n\n", ".options method=gear")


@pytest.mark.parametrize("options, retry", [("klu method=trap reltol=1e-4", "gear"), ("klu method=gear", "trap"),
                                            ("klu reltol=1e-4", "gear")])
def test_the_retry_takes_the_other_method(tmp_path, options, retry):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.option seed=1 {options}\n.temp 27\n")
    assert bench.retry_options(str(header)) == [f".options method={retry}", "maximum step times 0.7"]


def test_step_scaling_touches_only_the_steps():
    deck = "t\ntran 10n 1 0 10n\nlet x = 1\ntran 50n $tstop 0 50n\n"
    scaled = bench.with_retry_options(deck, "maximum step times 0.7").splitlines()
    assert scaled[1] == "tran 7e-09 1 0 7e-09"
    assert scaled[3] == "tran 3.5e-08 $tstop 0 3.5e-08"
    assert scaled[2] == "let x = 1"


def test_step_scaling_without_tran_line_fails():
    with pytest.raises(bench.BenchError):
        bench.with_step_scaled("t\ntran 10n 1\n", 0.7)


def test_retry_options_of_a_missing_header_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.retry_options(str(tmp_path / "none.spice"))


HEADER = "header.spice"


class FakeProcess:
    def __init__(self, pid):
        self.pid = pid


def fake_ngspice(monkeypatch, tmp_path, logs):
    """start() and os.wait4 stand-ins: the n-th run writes logs[n] and exits 0."""
    started = []

    def start(work, deck):
        import os
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "run.log"), "w") as handle:
            handle.write(logs[len(started)])
        started.append(deck)
        return FakeProcess(1000 + len(started))

    class Usage:
        ru_utime = 1.0
        ru_stime = 0.0

    queue = []
    monkeypatch.setattr(bench, "start", lambda work, deck: queue.append(start(work, deck).pid) or FakeProcess(queue[-1]))
    monkeypatch.setattr(bench.os, "wait4", lambda pid, options: (queue.pop(0), 0, Usage()))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "power.sp").write_text("power: test\n.param slow=0 code=128\ntran 10n 1 0 10n\n.end\n")
    (tmp_path / "header.spice").write_text("* tt\n.option seed=1 klu method=trap\n")
    return started


def test_a_stopped_run_is_retried_once_with_gear(monkeypatch, tmp_path, capsys):
    started = fake_ngspice(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 1e-4\n", "fine\n"])
    bench.run_decks("power", [("fast", "fast mode", 128, 0)], str(tmp_path / "out"), str(tmp_path), str(tmp_path / HEADER), "/n", 1)
    assert len(started) == 2
    assert ".options method=gear" not in started[0] and started[1].splitlines()[2] == ".options method=gear"
    assert "tran 10n 1 0 10n" in started[1]
    assert (tmp_path / "out" / "fast" / "stopped.log").exists()
    out = capsys.readouterr().out
    assert "run again with .options method=gear" in out and "gave up at 100.000 us" in out


def test_a_second_stop_is_retried_with_a_smaller_step(monkeypatch, tmp_path, capsys):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n"
    started = fake_ngspice(monkeypatch, tmp_path, [stop, stop, "fine\n"])
    bench.run_decks("power", [("fast", "fast mode", 128, 0)], str(tmp_path / "out"), str(tmp_path), str(tmp_path / HEADER), "/n", 1)
    assert started[1].splitlines()[2] == ".options method=gear" and "tran 10n 1 0 10n" in started[1]
    assert ".options method=gear" not in started[2] and "tran 7e-09 1 0 7e-09" in started[2]
    assert (tmp_path / "out" / "fast" / "stopped2.log").exists()
    assert "run again with maximum step times 0.7" in capsys.readouterr().out


def test_a_run_can_start_with_gear_and_retry_with_trap(monkeypatch, tmp_path, capsys):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n"
    started = fake_ngspice(monkeypatch, tmp_path, [stop, stop, "fine\n"])
    bench.run_decks("power", [("slow", "slow mode", 128, 1)], str(tmp_path / "out"), str(tmp_path), str(tmp_path / HEADER), "/n", 1,
                    first_methods={"slow": "gear"})
    assert started[0].splitlines()[2] == ".options method=gear" and "tran 10n 1 0 10n" in started[0]
    assert started[1].splitlines()[2] == ".options method=trap" and "tran 10n 1 0 10n" in started[1]
    assert started[2].splitlines()[2] == ".options method=gear" and "tran 7e-09 1 0 7e-09" in started[2]
    out = capsys.readouterr().out
    assert "run again with .options method=trap" in out
    assert "run again with .options method=gear; maximum step times 0.7" in out


def test_a_third_stop_fails(monkeypatch, tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n"
    fake_ngspice(monkeypatch, tmp_path, [stop, stop, stop])
    with pytest.raises(bench.BenchError):
        bench.run_decks("power", [("fast", "fast mode", 128, 0)], str(tmp_path / "out"), str(tmp_path), str(tmp_path / HEADER), "/n", 1)


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    started = fake_ngspice(monkeypatch, tmp_path, ["Error: no second FRAME edge\n", "fine\n"])
    with pytest.raises(bench.BenchError):
        bench.run_decks("power", [("fast", "fast mode", 128, 0)], str(tmp_path / "out"), str(tmp_path), str(tmp_path / HEADER), "/n", 1)
    assert len(started) == 1


def test_cpu_seconds_from_proc_stat():
    ticks = bench.os.sysconf("SC_CLK_TCK")
    stat = f"4242 (ngspice -b) R 1 2 3 4 5 6 7 8 9 10 {30 * ticks} {2 * ticks} 0 0 20 0 1 0"
    assert bench.cpu_seconds(stat) == pytest.approx(32.0)


def test_phase_of_a_log():
    assert bench.phase("Circuit: frame_fast\nInitial Transient Solution\n") == "running"
    log = "Circuit: frame_fast\n# slot 8.0e-07 s from the first run, run to 4.4536e-04 s\n"
    assert bench.phase(log) == "main run to 445.4 us"


@pytest.mark.parametrize("text, codes", [("", (0, 1)), ("127", (127,)), ("0,255", (0, 255))])
def test_chosen_codes(text, codes):
    assert bench.chosen_codes(text, (0, 1)) == codes


@pytest.mark.parametrize("text", ["1,x", "256", "-1"])
def test_chosen_codes_out_of_range_fail(text):
    with pytest.raises(bench.BenchError):
        bench.chosen_codes(text, (0,))


def test_running_decks_are_polled_and_reported(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, ["# slot 8e-07 s from the first run, run to 4.4e-04 s\n"])
    waits = iter([(0, 0, None), (0, 0, None)])
    popped = bench.os.wait4
    monkeypatch.setattr(bench.os, "wait4", lambda pid, options: next(waits, None) or popped(pid, options))
    monkeypatch.setattr(bench, "PROGRESS_SECONDS", 0)
    monkeypatch.setattr(bench, "POLL_SECONDS", 0)
    results = bench.run_decks("power", [("fast", "fast mode", 128, 0)], str(tmp_path / "out"), str(tmp_path),
                              str(tmp_path / HEADER), "/n", 1)
    assert results == {"fast": (None, 1.0)}
    assert "# fast mode: main run to 440.0 us" in capsys.readouterr().out


def test_stop_record_counts_stops_without_retry(monkeypatch, tmp_path, capsys):
    started = fake_ngspice(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 1.25e-05\n",
                                                   "# slot 7.5e-07 s at the end\n"])
    (tmp_path / "benches" / "stops.sp").write_text("stops: test\n.param slow=0 code=128\ntran 10n 44u 0 10n\n.end\n")
    bench.stop_record(str(tmp_path), str(tmp_path), str(tmp_path / HEADER), "/n", 40e-6, 1, (0, 255), 1)
    assert len(started) == 2 and "tran 50n 4e-05 0 50n" in started[0]
    out = capsys.readouterr().out
    assert "# code 0: stopped at 12.500 us" in out and "# code 255: ran to 40.000 us" in out


def test_stop_record_fails_on_other_errors(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, ["Error: no such vector\n"])
    (tmp_path / "benches" / "stops.sp").write_text("stops: test\n.param slow=0 code=128\ntran 10n 44u 0 10n\n.end\n")
    with pytest.raises(bench.BenchError, match="code 0: Error"):
        bench.stop_record(str(tmp_path), str(tmp_path), str(tmp_path / HEADER), "/n", 40e-6, 0, (0,), 1)


@pytest.mark.parametrize("deck", ["frame_fast", "frame_slow", "ripple", "power", "stops"])
def test_whole_circuit_decks_never_pause(deck):
    import os
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", f"{deck}.sp")) as handle:
        text = handle.read()
    assert "stop when" not in text and "resume" not in text
    assert "fwatch" not in text or "Error: FRAME is high" in text
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert trans and all(bench.TRAN_LINE.match(line) for line in trans)


def test_runs_that_end_together_are_each_waited_for(monkeypatch, tmp_path):
    def quick(work, deck):
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "run.log"), "w") as log:
            return subprocess.Popen(["sh", "-c", "exit 0"], stdout=log, stderr=subprocess.STDOUT)

    monkeypatch.setattr(bench, "start", quick)
    monkeypatch.setattr(bench, "POLL_SECONDS", 0.3)
    runs = [(f"c{code}", f"code {code}", code, None) for code in (0, 1, 127, 128)]
    results = bench.run_decks("frame_fast", runs, str(tmp_path), "/p", "/h", "/n", 2, retry=False, template=TEMPLATE)
    assert sorted(results) == ["c0", "c1", "c127", "c128"]
    assert all(reason is None for reason, _ in results.values())
