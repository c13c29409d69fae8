import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tb"))

import logic
import runner
from loop_harness import Trace
from model.params import Params

PASS = {"failed": [], "figures": {}}


def miss(*reasons):
    return {"failed": list(reasons), "figures": {}}


def results(**changes):
    base = {name: PASS for name in runner.CASES}
    base["two_period_lock"] = {"failed": [], "figures": {"false_lock": 1}}
    for name in logic.CAL_FAIL_CASES:
        base[name] = {"failed": [], "figures": {"cal_fail": 1}}
    base.update(changes)
    return base


# Trace of value changes
def trace():
    t = Trace()
    t.record(0.0, {"locked": 0, "ref_lost": 1})
    t.record(10.0, {"locked": 0, "ref_lost": 0})
    t.record(20.0, {"locked": 1, "ref_lost": 0})
    t.record(30.0, {"locked": 0, "ref_lost": 1})
    t.record(40.0, {"locked": 1, "ref_lost": 1})
    return t


def test_trace_keeps_changes_only():
    assert trace().changes["locked"] == [(0.0, 0), (20.0, 1), (30.0, 0), (40.0, 1)]
    assert trace().changes["ref_lost"] == [(0.0, 1), (10.0, 0), (30.0, 1)]


def test_trace_first_level_and_ever():
    t = trace()
    assert t.first("locked", 1) == 20.0
    assert t.first("locked", 1, after=25.0) == 40.0
    assert t.first("locked", 1, after=20.0) == 20.0
    assert t.first("locked", 1, after=22.0) == 40.0
    assert t.first("ref_lost", 0, after=31.0) is None
    assert t.level("locked", 29.9) == 1 and t.level("locked", 30.0) == 0
    assert t.level("locked", -1.0) is None
    assert t.ever("locked", 0, after=21.0) and not t.ever("locked", 0, after=21.0, before=30.0)
    assert t.ever("locked", 0, after=35.0, before=36.0)


# Summary figures
def test_failures_add_over_cases_in_either_order():
    one = results(lock_100mhz=miss("a"), slip_locked=miss("b", "c"))
    other = results(slip_locked=miss("a"), lock_100mhz=miss("b", "c"))
    assert logic.summary(one)[0] == 3 == logic.summary(other)[0]
    assert logic.summary(results()) == (0, 1, 1)


def test_false_lock_counts_the_flag_the_host_saw():
    assert logic.summary(results())[1] == 1
    unseen = results(two_period_lock={"failed": ["false_lock never reported"],
                                      "figures": {"false_lock": 0}})
    assert logic.summary(unseen)[1] == 0
    no_relock = results(two_period_lock={"failed": ["no lock"], "figures": {"false_lock": 1}})
    assert logic.summary(no_relock)[1] == 1
    assert logic.summary(no_relock)[0] == 1


def test_cal_fail_needs_every_out_of_range_case():
    locked = {"failed": ["no cal_fail"], "figures": {"cal_fail": 0}}
    stuck = {"failed": ["not on the fallback clock"], "figures": {"cal_fail": 1}}
    assert logic.summary(results(cal_fail_90mhz=locked))[2] == 1
    assert logic.summary(results(cal_fail_90mhz=locked))[0] == 0
    assert logic.summary(results(cal_fail_below_range=locked))[0] == 1
    assert logic.summary(results(cal_fail_above_range=locked))[2] == 0
    assert logic.summary(results(cal_fail_below_range=locked))[2] == 0
    assert logic.summary(results(cal_fail_215mhz=stuck))[2] == 1


def test_missing_two_period_result_fails():
    partial = results()
    del partial["two_period_lock"]
    with pytest.raises(KeyError):
        logic.summary(partial)


def test_listed_misses_are_named_and_not_counted():
    both = results(cal_fail_90mhz=miss("no cal_fail"), cal_fail_215mhz=miss("no cal_fail", "x"),
                   slip_locked=miss("lock not dropped"))
    assert logic.summary(both)[0] == 1
    assert "listed miss" in logic.describe("cal_fail_215mhz", both["cal_fail_215mhz"])
    assert "listed miss" not in logic.describe("slip_locked", both["slip_locked"])
    assert set(logic.LISTED_MISSES) <= set(runner.CASES)


def test_case_lines_carry_no_figures():
    line = logic.describe("slip_locked", {"failed": ["lock not dropped"], "figures": {"events": 9}})
    assert line.startswith("slip_locked: miss, 1 failed (lock not dropped)")
    assert "=" not in line and "=" not in logic.describe("x", PASS)


# Inputs the bench must refuse
def test_runner_refuses_a_garbled_parameter_set(tmp_path):
    good = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    with pytest.raises(TypeError):
        runner.simulate(json.loads((ROOT / "tests" / "cases" / "params_tt.json").read_text()),
                        tmp_path, ["lock_100mhz"])
    with pytest.raises(ValueError):
        runner.simulate(replace(good, offset_ps=[0.0]), tmp_path, ["lock_100mhz"])


def test_runner_fails_without_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    with pytest.raises(runner.SimulationError):
        runner.sources()


def signoff_env(tmp_path, monkeypatch, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text(".lib /opt/pdk/sky130A/libs.tech/combined/parameters_fet_tt.spice\n"
                      ".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    for name, value in {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.8", "TEMP": "27",
                        "HEADER": header, "NETLIST": netlist, "DIR": tmp_path}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


LEAF = ".subckt {} a b\nXm1 a b b b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n"
LEAVES = "".join(LEAF.format(name) for name in logic.LEAVES)


def test_bench_exits_non_zero_without_signoff(tmp_path, monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert logic.main() == 1
    assert "=" not in capsys.readouterr().out


def test_bench_exits_non_zero_on_a_leaf_without_transistors(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch, LEAVES.replace("sky130_fd_pr__nfet_01v8", "nokit_res"))
    called = []
    monkeypatch.setattr(logic.fit, "fit", lambda *args: called.append(args))
    assert logic.main() == 1
    assert not called and "=" not in capsys.readouterr().out


def test_bench_exits_non_zero_when_the_fit_fails(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch, LEAVES)

    def failing(header, netlist, workdir, corner, vdd):
        assert (corner, vdd) == ("tt", 1.8)
        assert Path(header).name == "header.spice" and Path(netlist).name == "cells.spice"
        raise logic.fit.FitError("line: ngspice failed")

    monkeypatch.setattr(logic.fit, "fit", failing)
    assert logic.main() == 1
    assert "=" not in capsys.readouterr().out


def test_bench_exits_non_zero_on_a_header_of_another_corner(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch, LEAVES)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setattr(logic.fit, "fit", lambda *args: pytest.fail("fitted at the wrong corner"))
    assert logic.main() == 1
    assert "=" not in capsys.readouterr().out


def test_bench_runs_the_cases_on_the_fitted_set(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch, LEAVES)
    fitted = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    seen = {}

    def fake_fit(header, netlist, workdir, corner, vdd):
        (Path(workdir) / "fit_cpu.txt").write_text("total 12.50\n")
        return fitted

    def fake_cases(params, workdir):
        seen["params"] = params
        return results()

    monkeypatch.setattr(logic.fit, "fit", fake_fit)
    monkeypatch.setattr(logic.reset_test, "run", lambda workdir: 0)
    monkeypatch.setattr(logic.runner, "logic_cases", fake_cases)
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert seen["params"] is fitted
    assert "fit_cpu_s = 12.5" in out and "failures = 0" in out and "false_lock_flagged = 1" in out
    assert Params.load(tmp_path / "fit" / "params.json") == fitted


# Cold start of the model bench, with the band at lock
@pytest.mark.parametrize("f_ref, band", [(240.0, 0), (130.0, 2)])
def test_cold_start_reports_the_accepted_band(tmp_path, monkeypatch, f_ref, band):
    # params_tt.json: band 0 alone accepts 240 MHz, band 2 is the first to accept 130 MHz.
    # cocotb's runner refuses a results file of its own under pytest.
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    params = Params.load(ROOT / "tests" / "cases" / "params_tt.json")
    result = runner.cold_start(params, f_ref, tmp_path)
    assert result["locked"] and result["band"] == band
    assert 0 < result["lock_time_us"] < 20 and 0 < result["ref_loss_flag_us"] < 1
