"""kaomul_logic closed around the loop model in cocotb, and a host on its register port."""

import sys
from pathlib import Path

import cocotb
from cocotb.result import SimTimeoutError
from cocotb.triggers import FallingEdge, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.kaomul_model import Controls, Loop

INPUTS = ("win_hi", "win_lo", "acc_hi", "acc_lo", "slip", "false_2t", "on_fb")
TRACED = ("locked", "cal_fail", "ref_lost", "sel_fb", "band", "preset", "arm",
          "on_fb", "band_line", "slip", "false_2t", "acc_lo", "win_lo")

# Output phases of the line shorter than this reach the serializer as runt pulses
SHORTEST_PHASE_NS = 0.55


class Trace:
    """Value changes of the logic's outputs and the loop's state, in ns from the case start."""

    def __init__(self):
        self.changes = {name: [] for name in TRACED}
        self.now = {}

    def record(self, t, values):
        for name, value in values.items():
            if self.now.get(name) != value:
                self.now[name] = value
                self.changes[name].append((t, value))

    def first(self, name, value, after=0.0):
        """Time of the first change to the value at or after a time, or None."""
        for t, seen in self.changes[name]:
            if t >= after and seen == value:
                return t
        return None

    def level(self, name, t):
        value = None
        for when, seen in self.changes[name]:
            if when > t:
                break
            value = seen
        return value

    def ever(self, name, value, after=0.0, before=float("inf")):
        if self.level(name, after) == value:
            return True
        return any(after <= t < before and seen == value for t, seen in self.changes[name])


class LoopHarness:
    """Drives ref_clk, clk_ring and presc_clk, and the analog inputs once a reference cycle,
    from a Loop stepped with the logic's outputs."""

    def __init__(self, dut, params, f_ref_mhz, first_edge_ns=10.0):
        self.dut = dut
        self.period_ps = round(1e6 / f_ref_mhz)
        self.ring_half_ps = round(5e5 / params.f_ring_mhz)
        self.origin_ps = get_sim_time("ps")
        self.loop = Loop(params, f_ref_mhz, ring_half_ns=self.ring_half_ps / 1000.0,
                         first_edge_ns=first_edge_ns)
        self.first_edge_ns = first_edge_ns
        self.now_ps = round(first_edge_ns * 1000)
        self.plan_start = None
        self.halted = False
        self.trace = Trace()
        self.plan = []
        self.every_cycle = None
        self.driven = {}
        self.shortest_on_line = None
        self.last_line_edge = None
        self.band_moves_on_line = 0
        self.band_held_cycles = 0
        self.tasks = []

    # Time
    def time_ns(self):
        return (get_sim_time("ps") - self.origin_ps) / 1000.0

    async def until_ps(self, t_ps):
        wait = self.origin_ps + t_ps - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, units="ps")

    # Inputs
    def initial_inputs(self):
        dut = self.dut
        for name in ("ref_clk", "presc_clk", "reg_req", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.clk_ring.value = 0
        # duty-cycle monitor, clear unless a case drives it
        dut.duty_lo.value = 0
        dut.duty_hi.value = 0
        loop = self.loop
        self.drive(loop.levels | {"slip": loop.slip, "false_2t": loop.false_2t,
                                  "on_fb": loop.switch.fb_en})

    def drive(self, values):
        for name in INPUTS:
            value = values[name]
            if self.driven.get(name) != value:
                getattr(self.dut, name).value = value
                self.driven[name] = value

    def controls(self):
        dut = self.dut
        return Controls(
            band=int(dut.band.value), preset=int(dut.preset.value), arm=int(dut.arm.value),
            slip_clr=int(dut.slip_clr.value), false_clr=int(dut.false_clr.value),
            sel_fb=int(dut.sel_fb.value), ref_lost=int(dut.ref_lost.value),
            rst_n=int(dut.rst_n.value))

    # Clocks
    async def ring(self):
        half = self.ring_half_ps
        k = 0
        while True:
            k += 1
            await self.until_ps(k * half)
            self.dut.clk_ring.value = k % 2

    async def reference(self):
        """One model step a reference interval. The plan holds (interval_ps, edge) pairs that
        override the steady reference, one a step."""
        dut = self.dut
        await self.until_ps(self.now_ps)
        while True:
            start = self.now_ps
            if self.plan:
                interval, edge = self.plan.pop(0)
                if self.plan_start is None:
                    self.plan_start = start / 1000.0
            elif self.halted:
                interval, edge = self.period_ps, False
            else:
                interval, edge = self.period_ps, True
            if self.every_cycle:
                self.every_cycle(self)
            rising = self.loop.edge_now
            controls = self.controls()
            cycle = self.loop.step(interval / 1000.0, controls, edge)
            self.watch(start / 1000.0, controls, cycle)

            if rising:
                dut.ref_clk.value = 1
            edges = [(round(t * 1000), level) for t, level in cycle.presc_edges]
            if rising:
                edges.append((start + min(interval, self.period_ps) // 2, None))
            for t_ps, level in sorted(edges, key=lambda e: e[0]):
                await self.until_ps(t_ps)
                if level is None:
                    dut.ref_clk.value = 0
                else:
                    dut.presc_clk.value = level
            self.now_ps = start + interval
            await self.until_ps(self.now_ps)
            self.drive(cycle.__dict__)

    def watch(self, t, controls, cycle):
        dut = self.dut
        on_fb = self.driven.get("on_fb", 1)
        self.trace.record(t, {
            "locked": int(dut.locked.value), "cal_fail": int(dut.cal_fail.value),
            "ref_lost": controls.ref_lost, "sel_fb": controls.sel_fb, "band": controls.band,
            "preset": controls.preset, "arm": controls.arm, "on_fb": on_fb,
            "band_line": cycle.band, "slip": cycle.slip, "false_2t": cycle.false_2t,
            "acc_lo": cycle.acc_lo, "win_lo": cycle.win_lo})
        if not on_fb and not cycle.on_fb:
            if controls.band != cycle.band:
                self.band_held_cycles += 1
        if self.trace.changes["band_line"] and self.trace.changes["band_line"][-1][0] == t:
            if not on_fb and len(self.trace.changes["band_line"]) > 1:
                self.band_moves_on_line += 1
        for when, level in cycle.line_edges:
            if self.last_line_edge is not None and not on_fb and not cycle.on_fb:
                phase = when - self.last_line_edge
                if self.shortest_on_line is None or phase < self.shortest_on_line:
                    self.shortest_on_line = phase
            self.last_line_edge = when

    # Case control
    def start(self):
        self.initial_inputs()
        self.tasks = [cocotb.start_soon(self.ring()), cocotb.start_soon(self.reference())]

    def stop(self):
        for task in self.tasks:
            task.kill()
        self.tasks = []

    async def reset(self, low_ns):
        self.dut.rst_n.value = 0
        await Timer(round(low_ns * 1000), units="ps")
        self.dut.rst_n.value = 1

    async def wait(self, condition, limit_ns, poll_ns=20.0):
        """Poll until the condition holds or the time limit passes, in simulated time."""
        end = self.time_ns() + limit_ns
        while self.time_ns() < end and not condition():
            await Timer(round(poll_ns * 1000), units="ps")
        # the trace takes the outputs at each step's start, so let it catch up
        await Timer(self.period_ps + 1, units="ps")
        return bool(condition())

    async def follow(self, plan):
        """Runs (interval_ps, edge) steps from the next rising edge; returns that edge's time."""
        self.plan_start = None
        self.plan += plan
        while self.plan_start is None:
            await Timer(self.period_ps, units="ps")
        return self.plan_start

    async def gap(self, length_ns):
        """The reference misses its edges for length_ns from its next rising edge; returns the
        time of that last edge."""
        length = round(length_ns * 1000)
        chunks = max(1, length // self.period_ps)
        plan = [(self.period_ps, False)] * (chunks - 1)
        plan.append((length - (chunks - 1) * self.period_ps, True))
        return await self.follow(plan)

    async def halt(self):
        """Stops the reference low after its next rising edge; returns that edge's time."""
        self.halted = True
        return await self.follow([(self.period_ps, False)])

    async def rise(self, name, limit_ns):
        """Time of the output's next rise within limit_ns, or None."""
        signal = getattr(self.dut, name)
        if int(signal.value):
            return self.time_ns()
        try:
            await with_timeout(RisingEdge(signal), round(limit_ns * 1000), "ps")
        except SimTimeoutError:
            return None
        return self.time_ns()

    async def delay(self, length_ns):
        await Timer(round(length_ns * 1000), units="ps")

    def out(self, name):
        return int(getattr(self.dut, name).value)


class HostTimeout(Exception):
    """The logic did not complete a handshake."""


class Host:
    """Four-phase host on the register port, on its own 12.5 ns steps."""

    STEP_PS = 12500
    LIMIT_NS = 2000

    def __init__(self, dut):
        self.dut = dut

    async def access(self, we, address, data=0):
        dut = self.dut
        dut.reg_we.value = we
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await Timer(self.STEP_PS, units="ps")
        dut.reg_req.value = 1
        try:
            if not int(dut.reg_ack.value):
                await with_timeout(RisingEdge(dut.reg_ack), self.LIMIT_NS, "ns")
            await Timer(self.STEP_PS, units="ps")
            value = int(dut.reg_rdata.value)
            dut.reg_req.value = 0
            if int(dut.reg_ack.value):
                await with_timeout(FallingEdge(dut.reg_ack), self.LIMIT_NS, "ns")
        except SimTimeoutError:
            dut.reg_req.value = 0
            raise HostTimeout(f"no acknowledge at address {address}")
        dut.reg_we.value = 0
        return value

    async def read(self, address):
        return await self.access(0, address)

    async def write(self, address, data):
        await self.access(1, address, data)
