"""Run a command and print the CPU time of everything it started, after it ends."""

import resource
import subprocess
import sys
import time

BUDGET_CORE_MINUTES = 150
BUDGET_WALL_MINUTES = 45


def run(command):
    """(exit code, user s, system s, wall s) of a command and all its waited-for descendants."""
    if not command:
        raise ValueError("no command given")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    code = subprocess.call(command)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return code, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime, wall


def report(user, system, wall):
    minutes = (user + system) / 60.0
    cpu_verdict = "within" if minutes < BUDGET_CORE_MINUTES else "OVER"
    wall_verdict = "within" if wall / 60.0 < BUDGET_WALL_MINUTES else "OVER"
    return (f"CPU time: {minutes:.1f} core-minutes (user {user:.0f} s, system {system:.0f} s), "
            f"{cpu_verdict} the {BUDGET_CORE_MINUTES} core-minute budget, wall "
            f"{wall / 60.0:.1f} minutes, {wall_verdict} the {BUDGET_WALL_MINUTES} minute budget")


def main():
    try:
        code, user, system, wall = run(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 2
    print(report(user, system, wall))
    return code


if __name__ == "__main__":
    sys.exit(main())
