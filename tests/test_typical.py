import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import typical  # noqa: E402

WRITER = """
import sys, time
with open(sys.argv[1], "a") as handle:
    for line in ("# code 0: running, 12 CPU s so far", "ngspice note", "# code 0: main run to 433.1 us, 200 CPU s so far"):
        handle.write(line + "\\n")
        handle.flush()
        time.sleep(0.3)
sys.exit(3)
"""


def test_progress_lines_are_printed_and_the_exit_status_passed_on(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(typical, "POLL_SECONDS", 0.1)
    log = tmp_path / "command.log"
    log.write_text("# a line of an earlier run\n")
    status = typical.main([sys.executable, "-c", WRITER, str(log)], str(log))
    assert status == 3
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["# code 0: running, 12 CPU s so far", "# code 0: main run to 433.1 us, 200 CPU s so far"]


def test_a_missing_log_prints_nothing(tmp_path):
    assert typical.new_progress(str(tmp_path / "none.log"), 0) == ([], 0)


def test_lines_written_after_the_last_look_are_printed(monkeypatch, tmp_path, capsys):
    """signoff writes its last line after the script's last look at the log, then ends."""
    monkeypatch.setattr(typical, "POLL_SECONDS", 0)
    log = tmp_path / "command.log"
    writer = f"import time; time.sleep(0.5); open({str(log)!r}, 'w').write('# code 1: 2210 CPU s\\n')"
    looks = []
    reading = typical.new_progress

    def look_then_wait(path, seen):
        found = reading(path, seen)
        if not looks:
            time.sleep(1.5)
        looks.append(found)
        return found

    monkeypatch.setattr(typical, "new_progress", look_then_wait)
    assert typical.main([sys.executable, "-c", writer], str(log)) == 0
    assert looks[0] == ([], 0)
    assert capsys.readouterr().out.splitlines() == ["# code 1: 2210 CPU s"]
