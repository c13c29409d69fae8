"""Logic cases and the cold start, run by tb/runner.py with a job file in KAOMUL_TB_JOB."""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loop_harness import SHORTEST_PHASE_NS, Host, HostTimeout, LoopHarness
from model.kaomul_model import interpolate
from model.params import Params

CTRL, STATUS, MONITOR, EVENTS, DUTY = range(5)
EV_DUTY_LO, EV_DUTY_HI, DUTY_VALID = 0x10, 0x20, 0x04
# longest flag a 50 ns reference pause raises at the output, the monitor's settling included
DUTY_PAUSE_NS = 110.0
ENABLE, BAND_OVERRIDE, RESTART = 0x01, 0x04, 0x40
LOCK_LIMIT_US = 20.0
LOCK_WAIT_NS = 30000.0
FLAG_LIMIT_NS = 1000.0
RESET_NS = 80.0
DRIFT_V = 0.020


def job():
    with open(os.environ["KAOMUL_TB_JOB"]) as source:
        return json.load(source)


def params():
    return Params.load(job()["params"])


def save(name, result):
    path = Path(job()["results"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results[name] = result
    path.write_text(json.dumps(results, indent=1) + "\n")


def lock_vctl(p, band, period_ns):
    """vctl at which a band's delay equals the period, by bisection."""
    low, high = p.vctl[0], p.vctl[-1]
    for _ in range(50):
        middle = (low + high) / 2
        if interpolate(p.vctl, p.delay_ns[band], middle) > period_ns:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Checks:
    def __init__(self, name):
        self.name = name
        self.failed = []
        self.figures = {}

    def expect(self, ok, what):
        if not ok:
            self.failed.append(what)
        return ok

    def result(self):
        return {"failed": self.failed, "figures": self.figures}


def flag_from_pin_ns(p, lost, last_edge):
    """Reference-loss flag time from the stop at the pin, in ns, or None without a flag. The
    harness stops the receiver's output, whose last edge follows the pin's by
    rx_stop_delay_ns."""
    return None if lost is None else lost - last_edge + p.rx_stop_delay_ns


async def cold(dut, p, f_ref):
    """Reset with the reference running; the harness and the lock time in us or None."""
    dut.rst_n.value = 0
    harness = LoopHarness(dut, p, f_ref)
    harness.start()
    await harness.reset(RESET_NS)
    first_edge = harness.first_edge_ns
    await harness.wait(lambda: harness.out("locked") or harness.out("cal_fail"), LOCK_WAIT_NS)
    locked_at = harness.trace.first("locked", 1)
    lock_us = None if locked_at is None else round((locked_at - first_edge) / 1000.0, 3)
    return harness, lock_us


async def relock(harness, after, checks, what):
    """Waits for lock after a time, and checks that it came within the lock limit."""
    await harness.wait(lambda: harness.out("locked"), LOCK_WAIT_NS)
    again = harness.trace.first("locked", 1, after=after + 1.0)
    checks.expect(again is not None, f"{what}: no lock again")
    if again is not None:
        checks.expect((again - after) / 1000.0 <= LOCK_LIMIT_US,
                      f"{what}: lock again after {(again - after) / 1000.0:.1f} us")
    return again


async def read(host, checks, address):
    try:
        return await host.read(address)
    except HostTimeout as error:
        checks.expect(False, str(error))
        return None


async def write(host, checks, address, data):
    try:
        await host.write(address, data)
        return True
    except HostTimeout as error:
        checks.expect(False, str(error))
        return False


async def locked_state(harness, host, checks, what):
    """Checks a held lock: on the line clock, 15 to 17 counts, small phase error."""
    await harness.delay(2000.0)
    checks.expect(harness.out("locked") == 1, f"{what}: lock not held")
    checks.expect(harness.out("sel_fb") == 0, f"{what}: sel_fb high while locked")
    checks.expect(harness.driven["on_fb"] == 0, f"{what}: not on the line clock")
    count = await read(host, checks, MONITOR)
    if count is not None:
        checks.figures["monitor_count"] = count
        checks.expect(15 <= count <= 17, f"{what}: monitor count {count}")
    errors = harness.loop.errors
    checks.expect(bool(errors) and abs(errors[-1]) < 0.05, f"{what}: model phase error not within 50 ps")


# Lock at the reference's range and middle
async def lock_case(dut, f_ref):
    checks = Checks(f"lock_{f_ref:g}mhz")
    p = params()
    harness, lock_us = await cold(dut, p, f_ref)
    host = Host(dut)
    try:
        checks.figures["lock_time_us"] = lock_us
        checks.expect(lock_us is not None, "no lock")
        if lock_us is not None:
            checks.expect(lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.1f} us")
            checks.figures["band"] = harness.trace.level("band_line", harness.time_ns())
            await locked_state(harness, host, checks, "held")
            checks.expect(not harness.trace.ever("locked", 0, after=harness.trace.first("locked", 1)),
                          "lock dropped")
        checks.expect(not harness.trace.ever("cal_fail", 1), "cal_fail set")
    finally:
        harness.stop()
    save(checks.name, checks.result())


@cocotb.test()
async def lock_100mhz(dut):
    await lock_case(dut, 100.0)


@cocotb.test()
async def lock_150mhz(dut):
    await lock_case(dut, 150.0)


@cocotb.test()
async def lock_200mhz(dut):
    await lock_case(dut, 200.0)


# A reference the bands should not reach
async def out_of_range_case(dut, f_ref, name=None):
    checks = Checks(name or f"cal_fail_{f_ref:g}mhz")
    checks.figures["f_ref_mhz"] = round(f_ref, 2)
    p = params()
    harness, lock_us = await cold(dut, p, f_ref)
    try:
        await harness.wait(lambda: harness.out("cal_fail"), LOCK_WAIT_NS)
        await harness.delay(1000.0)
        checks.figures["band"] = harness.trace.level("band_line", harness.time_ns())
        checks.figures["vctl"] = round(harness.loop.vctl, 3)
        checks.figures["cal_fail"] = harness.out("cal_fail")
        checks.expect(harness.out("cal_fail") == 1, "no cal_fail" + (
            f", locked after {lock_us:.1f} us in band {checks.figures['band']}" if lock_us else ""))
        checks.expect(harness.out("sel_fb") == 1 and harness.driven["on_fb"] == 1,
                      "not on the fallback clock")
    finally:
        harness.stop()
    save(checks.name, checks.result())


@cocotb.test()
async def cal_fail_90mhz(dut):
    await out_of_range_case(dut, 90.0)


@cocotb.test()
async def cal_fail_215mhz(dut):
    await out_of_range_case(dut, 215.0)


# References outside what the bands reach at this parameter set: slower than band 7 at the
# window's bottom, faster than band 0 at its top
@cocotb.test()
async def cal_fail_below_range(dut):
    p = params()
    f_ref = 0.85 * 1000.0 / interpolate(p.vctl, p.delay_ns[7], p.win_lo)
    await out_of_range_case(dut, f_ref, "cal_fail_below_range")


@cocotb.test()
async def cal_fail_above_range(dut):
    p = params()
    f_ref = 1.15 * 1000.0 / interpolate(p.vctl, p.delay_ns[0], p.win_hi)
    await out_of_range_case(dut, f_ref, "cal_fail_above_range")


# Started in a lock to two periods
@cocotb.test()
async def two_period_lock(dut):
    checks = Checks("two_period_lock")
    p = params()
    f_ref = 200.0
    period = 1000.0 / f_ref

    # The logic's reset band is 0 and reaches the line at once through the open latch, so
    # the lock to two periods is placed in band 0 (below the window) where the table reaches
    # it. In a higher band only the sticky flag outlives the reset.
    reachable = [b for b in range(8) if abs(interpolate(
        p.vctl, p.delay_ns[b], lock_vctl(p, b, 2 * period)) - 2 * period) < 0.01]
    checks.expect(bool(reachable), "no band reaches two periods")
    band_2t = reachable[0] if reachable else 7
    checks.figures["band_2t"] = band_2t
    dut.rst_n.value = 0
    harness = LoopHarness(dut, p, f_ref)
    harness.loop.settle(lock_vctl(p, band_2t, 2 * period), band_2t, armed=False)
    harness.start()
    host = Host(dut)
    try:
        await harness.reset(RESET_NS)
        seen = False
        for _ in range(12):
            status = await read(host, checks, STATUS)
            if status is not None and status & 0x08:
                seen = True
            if harness.trace.ever("preset", 1):
                break
        checks.expect(harness.trace.ever("false_2t", 1), "model not flagging two periods")
        await harness.wait(lambda: harness.out("locked"), LOCK_WAIT_NS)
        events = await read(host, checks, EVENTS)
        seen = seen or (events is not None and events & 0x04)
        checks.figures["false_lock"] = int(bool(seen))
        checks.expect(seen, "false_lock never reported")
        checks.expect(harness.trace.ever("preset", 1), "never preset")
        checks.expect(harness.out("locked") == 1, "no lock at one period")
        delay = harness.loop.delay()
        checks.figures["delay_ns"] = round(delay, 3)
        checks.expect(abs(delay - period) < 0.1 * period, f"locked with a delay of {delay:.2f} ns")
        await locked_state(harness, host, checks, "after leaving two periods")
        checks.expect(harness.loop.false_2t == 0, "false_2t still set at one period")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Reference lost during the band search
@cocotb.test()
async def ref_lost_in_search(dut):
    checks = Checks("ref_lost_in_search")
    p = params()
    f_ref = 100.0
    dut.rst_n.value = 0
    harness = LoopHarness(dut, p, f_ref)
    harness.start()
    host = Host(dut)
    try:
        await harness.reset(RESET_NS)
        searching = await harness.wait(lambda: harness.out("band") >= 2, LOCK_WAIT_NS)
        checks.expect(searching, "search never reached band 2")
        last_edge = await harness.gap(3000.0)
        returned = last_edge + 3000.0
        lost = await harness.rise("ref_lost", 2000.0)
        await harness.wait(lambda: harness.time_ns() > returned, 4000.0, poll_ns=100.0)
        flag_ns = flag_from_pin_ns(p, lost, last_edge)
        checks.expect(flag_ns is not None and flag_ns <= FLAG_LIMIT_NS,
                      "ref_lost late or missing")
        if flag_ns is not None:
            checks.figures["ref_loss_flag_us"] = round(flag_ns / 1000.0, 3)
        # the trace holds the inputs of each step, so arm is read one step after the flag
        cleared = (lost or returned) + harness.period_ps / 1000.0 + 0.5
        checks.expect(not harness.trace.ever("arm", 1, after=cleared, before=returned),
                      "armed during the gap")
        again = await relock(harness, returned, checks, "after the return")
        presets = [t for t, v in harness.trace.changes["preset"] if v == 1 and t > returned]
        checks.expect(bool(presets) and harness.trace.level("band", presets[0]) == 0,
                      "search did not restart from band 0")
        checks.expect(not harness.trace.ever("cal_fail", 1), "cal_fail set")
        if again is not None:
            await locked_state(harness, host, checks, "after the return")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Reference lost while locked
@cocotb.test()
async def ref_lost_locked(dut):
    checks = Checks("ref_lost_locked")
    p = params()
    harness, lock_us = await cold(dut, p, 200.0)
    host = Host(dut)
    try:
        checks.expect(lock_us is not None, "no first lock")
        await harness.delay(1000.0)
        last_edge = await harness.gap(2000.0)
        returned = last_edge + 2000.0
        lost = await harness.rise("ref_lost", 2000.0)
        await harness.wait(lambda: harness.time_ns() > returned, 3000.0, poll_ns=100.0)
        flag_ns = flag_from_pin_ns(p, lost, last_edge)
        checks.expect(flag_ns is not None and flag_ns <= FLAG_LIMIT_NS,
                      "ref_lost late or missing")
        if flag_ns is not None:
            checks.figures["ref_loss_flag_us"] = round(flag_ns / 1000.0, 3)
        checks.expect(harness.trace.level("locked", returned - 1.0) == 0, "lock held without a reference")
        checks.expect(harness.trace.level("on_fb", returned - 1.0) == 1, "not on fallback during the gap")
        again = await relock(harness, returned, checks, "after the return")
        checks.expect(harness.trace.ever("preset", 1, after=returned, before=again or float("inf")),
                      "relock without preset")
        if again is not None:
            await locked_state(harness, host, checks, "after the return")
        shortest = harness.shortest_on_line
        checks.figures["shortest_line_phase_ns"] = None if shortest is None else round(shortest, 3)
        checks.expect(shortest is not None and shortest >= SHORTEST_PHASE_NS,
                      "line phase under 0.55 ns on the output")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Slip while locked
@cocotb.test()
async def slip_locked(dut):
    checks = Checks("slip_locked")
    p = params()
    harness, lock_us = await cold(dut, p, 200.0)
    host = Host(dut)
    try:
        checks.expect(lock_us is not None, "no first lock")
        await write(host, checks, EVENTS, 0x0F)
        missing = await harness.follow([(2 * harness.period_ps, True)]) + harness.period_ps / 1000.0
        await harness.wait(lambda: harness.time_ns() > missing + 1000.0, 2000.0, poll_ns=100.0)
        checks.expect(harness.trace.ever("slip", 1, after=missing), "model slip not set")
        dropped = harness.trace.first("locked", 0, after=missing)
        checks.expect(dropped is not None and dropped - missing <= 1000.0, "lock not dropped")
        events = await read(host, checks, EVENTS)
        checks.figures["events"] = events
        checks.expect(events is not None and events & 0x09 == 0x09, "slip and lock lost events not set")
        again = await relock(harness, missing, checks, "after the slip")
        if again is not None:
            await locked_state(harness, host, checks, "after the slip")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Band accepted near the acceptance edge, then vctl drifts by 20 mV
@cocotb.test()
async def drift_near_edge(dut):
    checks = Checks("drift_near_edge")
    p = params()
    accept_edge = p.acc_lo - p.hysteresis
    v_lock = accept_edge + 0.010
    band = min(range(8), key=lambda b: abs(interpolate(p.vctl, p.delay_ns[b], v_lock) - 1000.0 / 150))
    f_ref = round(1000.0 / interpolate(p.vctl, p.delay_ns[band], v_lock), 2)
    checks.figures["f_ref_mhz"] = f_ref
    harness, lock_us = await cold(dut, p, f_ref)
    host = Host(dut)
    try:
        checks.expect(lock_us is not None, "no first lock")
        checks.expect(harness.trace.level("band_line", harness.time_ns()) == band,
                      f"accepted band {harness.trace.level('band_line', harness.time_ns())}, not {band}")
        locked_at = harness.time_ns()
        accepted_v = harness.loop.vctl
        checks.figures["vctl_at_lock"] = round(accepted_v, 4)
        checks.expect(abs(accepted_v - accept_edge) < 0.015, "lock not near the acceptance edge")

        ramp_cycles = 400

        def drift(h):
            h.loop.line_shift = min(h.loop.line_shift + DRIFT_V / ramp_cycles, DRIFT_V)

        harness.every_cycle = drift
        await harness.delay(4000.0)
        checks.figures["vctl_after_drift"] = round(harness.loop.vctl, 4)
        checks.expect(harness.loop.vctl < accepted_v - 0.015, "vctl did not drift")
        checks.expect(harness.driven["acc_lo"] == 1, "drift stayed inside the acceptance window")
        checks.expect(harness.driven["win_lo"] == 0, "drift left the window")
        checks.expect(not harness.trace.ever("locked", 0, after=locked_at), "lock dropped under drift")
        events = await read(host, checks, EVENTS)
        checks.expect(events is not None and not events & 0x01, "lock lost event set")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Reset and a band write while locked
@cocotb.test()
async def reset_and_band_write(dut):
    checks = Checks("reset_and_band_write")
    p = params()
    f_ref = 150.0
    period = 1000.0 / f_ref
    harness, lock_us = await cold(dut, p, f_ref)
    host = Host(dut)
    try:
        checks.expect(lock_us is not None, "no first lock")
        band = harness.trace.level("band_line", harness.time_ns())

        # reset while locked
        await harness.delay(1000.0)
        reset_at = harness.time_ns()
        await harness.reset(200.0)
        await relock(harness, reset_at, checks, "after reset")

        # band override written while locked, then a restart into it
        others = [b for b in (band + 1, band - 1) if 0 <= b <= 7]
        inside = [b for b in others
                  if p.win_lo + 0.05 < lock_vctl(p, b, period) < p.win_hi - 0.05]
        target = inside[0] if inside else others[0]
        checks.figures["override_band"] = target
        await harness.delay(1000.0)
        await write(host, checks, CTRL, ENABLE | BAND_OVERRIDE | target << 3)
        await harness.delay(1000.0)
        checks.expect(harness.out("locked") == 1, "band write alone dropped lock")
        restart_at = harness.time_ns()
        await write(host, checks, CTRL, ENABLE | BAND_OVERRIDE | target << 3 | RESTART)
        await relock(harness, restart_at, checks, "after the band write")
        checks.expect(harness.trace.level("band_line", harness.time_ns()) == target,
                      "line not in the written band")
        await locked_state(harness, host, checks, "after the band write")

        checks.figures["band_held_cycles"] = harness.band_held_cycles
        checks.expect(harness.band_moves_on_line == 0, "band reached the line on the line clock")
    finally:
        harness.stop()
    save(checks.name, checks.result())


async def duty_state(host, checks):
    """The duty events in EVENTS and the DUTY register, read in that order."""
    events = await read(host, checks, EVENTS)
    duty = await read(host, checks, DUTY)
    return None if events is None else events & (EV_DUTY_LO | EV_DUTY_HI), duty


# Duty flags: no event before the filter settles on the line clock, none from a flag as
# short as a reference pause raises, then sticky events, the flags and their validity in DUTY,
# and lock held throughout
@cocotb.test()
async def duty_flags(dut):
    checks = Checks("duty_flags")
    p = params()
    dut.rst_n.value = 0
    harness = LoopHarness(dut, p, 200.0)
    harness.start()
    dut.duty_lo.value = 1
    host = Host(dut)
    try:
        await harness.reset(RESET_NS)
        await harness.wait(lambda: harness.out("locked") or harness.out("cal_fail"), LOCK_WAIT_NS)
        checks.expect(harness.out("locked") == 1, "no lock with duty_lo high")
        early = await read(host, checks, EVENTS)
        checks.figures["events_at_lock"] = early
        checks.expect(early is not None and early & EV_DUTY_LO == 0,
                      "duty event before the filter settled")
        await harness.delay(2000.0)
        events, duty = await duty_state(host, checks)
        checks.figures.update(events_low=events, duty_low=duty)
        checks.expect(events == EV_DUTY_LO, "duty-low event not set alone")
        checks.expect(duty == DUTY_VALID | 0x01, "DUTY does not read duty_lo and valid")
        dut.duty_lo.value = 0
        await harness.delay(500.0)
        await write(host, checks, EVENTS, EV_DUTY_LO)
        dut.duty_hi.value = 1
        await harness.delay(DUTY_PAUSE_NS)
        dut.duty_hi.value = 0
        await harness.delay(500.0)
        events = await read(host, checks, EVENTS)
        checks.figures["events_pulse"] = events
        checks.expect(events is not None and events & (EV_DUTY_LO | EV_DUTY_HI) == 0,
                      "duty event from a flag as short as a reference pause")
        dut.duty_hi.value = 1
        await harness.delay(1500.0)
        events, duty = await duty_state(host, checks)
        checks.figures.update(events_high=events, duty_high=duty)
        checks.expect(events == EV_DUTY_HI, "duty-low event not cleared or duty-high event not set")
        checks.expect(duty == DUTY_VALID | 0x02, "DUTY does not read duty_hi and valid")
        checks.expect(harness.trace.first("locked", 0, after=harness.trace.first("locked", 1)) is None,
                      "lock dropped on a duty flag")
    finally:
        harness.stop()
    save(checks.name, checks.result())


# Cold start for the model bench
@cocotb.test()
async def cold_start(dut):
    checks = Checks("cold_start")
    p = params()
    f_ref = float(job()["f_ref_mhz"])
    harness, lock_us = await cold(dut, p, f_ref)
    try:
        flag_us, model_flag_us, band = None, None, None
        if lock_us is not None:
            band = harness.trace.level("band", harness.trace.first("locked", 1))
            await harness.delay(1000.0)
            last_edge = await harness.halt()
            lost = await harness.rise("ref_lost", 5000.0)
            if lost is not None:
                model_flag_us = round((lost - last_edge) / 1000.0, 3)
                flag_us = round(flag_from_pin_ns(p, lost, last_edge) / 1000.0, 3)
        checks.figures.update(lock_time_us=lock_us, ref_loss_flag_us=flag_us,
                              ref_loss_flag_model_us=model_flag_us,
                              locked=int(lock_us is not None), band=band)
    finally:
        harness.stop()
    save(checks.name, checks.result())
