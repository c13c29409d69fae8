import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cpu_time

BUSY = [sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"]


def test_busy_child_is_counted():
    code, user, system, wall = cpu_time.run(BUSY)
    assert code == 0
    assert 0.3 < user + system < 1.5
    assert wall >= 0.3


def test_sleeping_child_costs_no_cpu():
    code, user, system, _ = cpu_time.run([sys.executable, "-c", "import time; time.sleep(0.5)"])
    assert code == 0
    assert user + system < 0.3


def test_exit_code_is_passed_on():
    code, *_ = cpu_time.run([sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3


def test_grandchildren_are_counted():
    nested = [sys.executable, "-c", "import subprocess, sys; subprocess.call(sys.argv[1:])"] + BUSY
    _, user, system, _ = cpu_time.run(nested)
    assert user + system > 0.3


def test_report_in_core_minutes():
    line = cpu_time.report(1500.0, 300.0, 900.0)
    assert "30.0 core-minutes" in line and "wall 15.0 minutes" in line
    assert "within the 150 core-minute budget" in line
    assert "within the 45 minute budget" in line
    assert "OVER the 150 core-minute budget" in cpu_time.report(8400.0, 600.0, 100.0)
    assert "within the 150 core-minute budget" in cpu_time.report(8100.0, 600.0, 100.0)


def test_report_wall_over_budget():
    line = cpu_time.report(600.0, 0.0, 46 * 60.0)
    assert "within the 150 core-minute budget" in line
    assert "OVER the 45 minute budget" in line
    assert "within the 45 minute budget" in cpu_time.report(600.0, 0.0, 44 * 60.0)


def test_no_command_fails():
    with pytest.raises(ValueError):
        cpu_time.run([])


def test_missing_command_fails():
    with pytest.raises(OSError):
        cpu_time.run(["/nonexistent/kaomul-command"])
