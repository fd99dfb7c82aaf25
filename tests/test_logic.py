import os

import pytest

from measure import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = """fail at 1656111.60 ns, slot 800 ns: BUSY 0, model 1
summary: failures = 3 checks = 1204
benches/logic/jt_code_reg_tb.sv:497: $finish called at 408985646250 (1ps)
"""


def test_summary_gives_count_and_checks():
    assert logic.summary(OUTPUT, "failures") == (3, 1204)
    assert logic.summary("summary: unknown_outputs = 0 checks = 1408\n", "unknown_outputs") == (0, 1408)


def test_summary_of_the_other_bench_fails():
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.summary(OUTPUT, "unknown_outputs")


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="0 summary lines"):
        logic.summary("fail at 10.00 ns: CODE 18, model 24\n", "failures")


def test_summary_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.summary(OUTPUT + "summary: failures = 0 checks = 1204\n", "failures")


@pytest.mark.parametrize(
    "line",
    [
        "summary: failures = x checks = 1204",
        "summary: failures = 3",
        "summary: failures = -3 checks = 1204",
        "summary: failures = 3 checks = 1204 more",
        "failures = 3",
    ],
)
def test_garbled_summary_fails(line):
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.summary(line + "\n", "failures")


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.summary("summary: failures = 0 checks = 0\n", "failures")


@pytest.mark.parametrize(
    "bench, message",
    [
        ("tests/cases/logic_silent_tb.sv", "0 summary lines"),
        ("tests/cases/logic_unfinished_tb.sv", "iverilog"),
        ("tests/cases/logic_fatal_tb.sv", "vvp"),
    ],
)
def test_broken_bench_fails(tmp_path, bench, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.run_bench(bench, "failures", str(tmp_path), ROOT)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="did not start"):
        logic.run_bench(logic.BENCHES[0][0], "failures", str(tmp_path), ROOT)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0


def test_code_register_passes_both_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert logic.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 0" in printed
    assert "unknown_outputs = 0" in printed
