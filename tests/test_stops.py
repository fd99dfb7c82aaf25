import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stops  # noqa: E402

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 4.49527e-06, timestep = 1.25e-20: trouble with node \"iref\"\n"


def fake_run(root, name, corner, logs, cpu, dirty=False):
    where = root / name / "spec" / "power" / corner
    where.mkdir(parents=True)
    (root / f"{name}.stamp").write_text(repr({"commit": "abc1234", "dirty": dirty, "started": "2026-12-25 09:26 UTC"}))
    (where / "command.log").write_text("".join(f"# code {code}: {seconds} CPU s\n" for code, seconds in cpu.items()))
    for code, log in logs.items():
        (where / f"c{code}").mkdir()
        (where / f"c{code}" / "run.log").write_text(log)


def test_codes_of_several_folders_add_up(monkeypatch, tmp_path):
    monkeypatch.setattr(stops, "FOLDER", str(tmp_path))
    fake_run(tmp_path, "ff_hot_fast_c0", "ff_hot", {0: STOPPED}, {0: 42})
    fake_run(tmp_path, "ff_hot_fast_c255_128", "ff_hot", {255: "# slot 5.5e-07 s at the end\n", 128: ""}, {255: 600})
    rows = stops.table_of(("ff_hot", "fast", 44))
    assert [row["code"] for row in rows] == ["0", "255"]
    assert rows[0]["stopped"] == 1 and rows[0]["reached_s"] == 4.49527e-06
    assert rows[1]["stopped"] == 0 and rows[1]["reached_s"] == 44e-6 and rows[1]["slot_s"] == 5.5e-07


def test_a_corner_without_runs_has_no_table(monkeypatch, tmp_path):
    monkeypatch.setattr(stops, "FOLDER", str(tmp_path))
    assert stops.table_of(("tt", "slow", 150)) is None


def test_record_names_the_tree_and_the_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(stops, "FOLDER", str(tmp_path))
    monkeypatch.setattr(stops, "RECORD", str(tmp_path / "doc" / "solver_stops.rst"))
    fake_run(tmp_path, "ff_hot_fast_c0", "ff_hot", {0: STOPPED}, {0: 42}, dirty=True)
    stops.record()
    text = (tmp_path / "doc" / "solver_stops.rst").read_text()
    assert "the uncommitted tree at 2026-12-25 09:26 UTC (on top of abc1234)" in text
    assert "The stops came at ff_hot fast code 0 at 4.495 us." in text
    assert text.count("not run") == len(stops.RUNS) - 1
