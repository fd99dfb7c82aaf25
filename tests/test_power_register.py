import os

import pytest

from measure import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DAC_LOG = """\
# slot 7.0e-07 s from the first run, run to 3.9e-04 s
tframe2             =  {tframe2:e}
tframe3             =  {tframe3:e}
isupply             =  -5.4e-07 from=  1.0e-04 to=  2.8e-04
power_uw = {power}
"""

FRAMES = {"fast": (1.0e-4, 1.0e-4 + 256 * 0.7e-6), "slow": (4.0e-4, 4.0e-4 + 256 * 3.1e-6)}
DAC_UW = {"fast": 0.65195, "slow": 0.37556}
REGISTER_UW = {"fast": 0.0187, "slow": 0.0166}


@pytest.fixture
def project(tmp_path):
    (tmp_path / "benches").mkdir()
    with open(os.path.join(ROOT, "benches", "power_register.sp")) as handle:
        (tmp_path / "benches" / "power_register.sp").write_text(handle.read())
    (tmp_path / "build" / "flow").mkdir(parents=True)
    (tmp_path / "build" / "flow" / "jt_code_reg.spice").write_text(".subckt jt_code_reg\n.ends\n")
    return tmp_path


def fake_runs(folder, calls, dac_logs=None, register_logs=None):
    def run_decks(name, runs, run_folder, root, header, netlist, jobs, retry=True, template=None, first_methods=None):
        calls.append((name, runs, template, first_methods))
        for run, _, _, _ in runs:
            os.makedirs(os.path.join(run_folder, run), exist_ok=True)
            if name == "power":
                first, last = FRAMES[run]
                text = (dac_logs or {}).get(run, DAC_LOG.format(tframe2=first, tframe3=last, power=DAC_UW[run]))
            else:
                speed = run.split("_")[1]
                text = (register_logs or {}).get(speed, f"register_uw = {REGISTER_UW[speed]}\n")
            with open(os.path.join(run_folder, run, "run.log"), "w") as handle:
                handle.write(text)
        return {}

    return run_decks


def test_power_adds_the_register_in_each_speed(project, tmp_path, monkeypatch, capsys):
    calls = []
    folder = tmp_path / "run"
    monkeypatch.setattr(bench, "run_decks", fake_runs(folder, calls))
    bench.power_bench(str(folder), str(project), "/h", "/n")
    out = capsys.readouterr().out.splitlines()
    assert "fast_uw = 0.67065" in out
    assert "slow_uw = 0.39216" in out
    assert any(line.startswith("# code register, fast mode: 0.0187 uW") for line in out)
    assert not any(line.startswith("register") for line in out)


def test_power_starts_its_slow_run_with_gear_and_its_fast_run_with_the_header(project, tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(bench, "run_decks", fake_runs(tmp_path / "run", calls))
    bench.power_bench(str(tmp_path / "run"), str(project), "/h", "/n")
    methods = [first for name, _, _, first in calls if name == "power"]
    assert len(methods) == 1
    first = methods[0] or {}
    assert first.get("slow") == "gear" and "fast" not in first
    assert bench.attempt_options("trap", first.get("slow"))[0] == [".options method=gear"]
    assert bench.attempt_options("trap", first.get("fast"))[0] == []


def test_register_runs_in_the_measured_slot(project, tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(bench, "run_decks", fake_runs(tmp_path / "run", calls))
    bench.power_bench(str(tmp_path / "run"), str(project), "/h", "/n")
    registers = {runs[0][0]: template for name, runs, template, _ in calls if name == "power_register"}
    assert ".param slot=7e-07" in registers["register_fast"].splitlines()
    assert ".param slot=3.1e-06" in registers["register_slow"].splitlines()
    include = f".include {os.path.join(str(project), 'build', 'flow', 'jt_code_reg.spice')}"
    assert include in registers["register_fast"].splitlines()
    assert [runs[0][3] for name, runs, _, _ in calls if name == "power_register"] == [0, 1]


def test_missing_register_netlist_fails_before_any_run(project, tmp_path, monkeypatch):
    (project / "build" / "flow" / "jt_code_reg.spice").unlink()
    calls = []
    monkeypatch.setattr(bench, "run_decks", fake_runs(tmp_path / "run", calls))
    with pytest.raises(bench.BenchError, match="make flow"):
        bench.power_bench(str(tmp_path / "run"), str(project), "/h", "/n")
    assert calls == []


@pytest.mark.parametrize(
    "log",
    [
        "tframe2             =  1.000000e-04\npower_uw = 0.65\n",
        "tframe2             =  2.000000e-04\ntframe3             =  1.000000e-04\npower_uw = 0.65\n",
        "tframe2             =  1.0e-04x\ntframe3             =  2.8e-04\npower_uw = 0.65\n",
        "tframe2             =  1.0e-04\ntframe3             =  2.8e-04\n",
        "tframe2             =  1.0e-04\ntframe3             =  2.8e-04\npower_uw = nan-ish\n",
        "tframe2             =  1.0e-04\ntframe3             =  2.8e-04\npower_uw = 0.6\npower_uw = 0.7\n",
    ],
)
def test_jt_dac_log_without_a_frame_or_power_fails(project, tmp_path, monkeypatch, log):
    monkeypatch.setattr(bench, "run_decks", fake_runs(tmp_path / "run", [], dac_logs={"fast": log}))
    with pytest.raises(bench.BenchError):
        bench.power_bench(str(tmp_path / "run"), str(project), "/h", "/n")


@pytest.mark.parametrize(
    "log", ["", "register_uw = 0.0187\nregister_uw = 0.0188\n", "register_uw = nan0\n", "register_uw = nan\n",
            "register_uw = -0.0187\n"]
)
def test_register_log_without_one_value_fails(project, tmp_path, monkeypatch, log):
    monkeypatch.setattr(bench, "run_decks", fake_runs(tmp_path / "run", [], register_logs={"slow": log}))
    with pytest.raises(bench.BenchError):
        bench.power_bench(str(tmp_path / "run"), str(project), "/h", "/n")


def test_register_deck_without_slot_fails():
    with pytest.raises(bench.BenchError):
        bench.register_template("title\n.include build/flow/jt_code_reg.spice\n.param slow=0 code=128\n", "/p", 7e-7)
