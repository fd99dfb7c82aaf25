import pytest

from measure import bench

TEMPLATE = """frame_fast: test deck
.include ip/jt_dac.sp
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
    assert "not run in CI" in capsys.readouterr().err


def test_slow_frames_fail_in_ci_at_typical_too(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv("JT_LONG", raising=False)
    assert bench.main(["frame_slow"]) == 1
    assert "not run in CI" in capsys.readouterr().err


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["frame_fast"]) == 1
