"""Parameters of the loop model, fitted afresh at each corner."""

import json
from dataclasses import asdict, dataclass, fields

# limits of the fields of design review LR8 to LR10
PRESET_CEILING = 1.01       # share of vdd
TIMEOUT_MAX_NS = 2.0
RX_STOP_MAX_NS = 1000.0


@dataclass
class Params:
    corner: str
    vdd: float

    # tables on one vctl grid, ascending, in volts
    vctl: list
    delay_ns: list          # line delay tap0 to tap8, [band][vctl]
    up_v_per_ns: list       # vctl rise per ns of UP pulse, [band][vctl]
    dn_v_per_ns: list       # vctl fall per ns of DN pulse, [band][vctl]
    offset_ps: list         # detector error at which the pump's net charge is zero, [band]

    # window comparators, trip points with vctl rising, and their hysteresis
    win_hi: float
    win_lo: float
    acc_hi: float
    acc_lo: float
    hysteresis: float

    bias_tau_ns: float      # vctl to the line's starving bias
    f_ring_mhz: float       # fallback and logic clock

    # design review, LR8 to LR10
    preset_v: float         # vctl with preset held
    timeout_up_ns: float    # an UP pulse without its partner lasts D/8 plus this
    timeout_dn_ns: float    # the same for DN
    rx_stop_delay_ns: float  # pin's last rise to the receiver's last rise after a stop
    # pd_fb after tap8 less pd_ref after tap0, so the detector sees the taps' error plus this
    detector_skew_ps: float = 0.0
    source: str = ""        # the runs that made the fit

    def check(self):
        bands = len(self.delay_ns)
        if bands != 8:
            raise ValueError(f"{bands} bands in the delay table, not 8")
        points = len(self.vctl)
        if points < 2 or any(b <= a for a, b in zip(self.vctl, self.vctl[1:])):
            raise ValueError("the vctl grid is not ascending")
        for name in ("delay_ns", "up_v_per_ns", "dn_v_per_ns"):
            table = getattr(self, name)
            if len(table) != bands or any(len(row) != points for row in table):
                raise ValueError(f"{name} is not {bands} by {points}")
            if any(not value > 0 for row in table for value in row):
                raise ValueError(f"{name} has a value that is not positive")
        if len(self.offset_ps) != bands:
            raise ValueError("offset_ps needs one value a band")
        if not 0 < self.win_lo < self.acc_lo < self.acc_hi < self.win_hi < self.vdd:
            raise ValueError("window thresholds out of order")
        if not self.f_ring_mhz > 0 or not self.bias_tau_ns >= 0 or not self.hysteresis >= 0:
            raise ValueError("ring frequency, bias pole or hysteresis out of range")
        if not self.win_hi < self.preset_v <= PRESET_CEILING * self.vdd:
            raise ValueError(f"preset level {self.preset_v} V is not between win_hi and vdd")
        for name in ("timeout_up_ns", "timeout_dn_ns"):
            if not 0 <= getattr(self, name) <= TIMEOUT_MAX_NS:
                raise ValueError(f"{name} is not 0 to {TIMEOUT_MAX_NS} ns")
        if not 0 <= self.rx_stop_delay_ns <= RX_STOP_MAX_NS:
            raise ValueError(f"rx_stop_delay_ns is not 0 to {RX_STOP_MAX_NS} ns")
        return self

    def save(self, path):
        with open(path, "w") as out:
            json.dump(asdict(self), out, indent=1)
            out.write("\n")

    @classmethod
    def load(cls, path):
        with open(path) as source:
            data = json.load(source)
        names = {field.name for field in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError("unknown model parameters: " + " ".join(sorted(unknown)))
        return cls(**older(data)).check()


# A set written before design review LR8 to LR10 holds none of their fields. It loads with
# the model as it was then: preset at vdd, time-out at D/8, no receiver delay.
ADDED = ("preset_v", "timeout_up_ns", "timeout_dn_ns", "rx_stop_delay_ns")


def older(data):
    """data with the fields of design review LR8 to LR10 filled in if it holds none of them."""
    present = [name for name in ADDED if name in data]
    if present:
        return data
    if "vdd" not in data:
        return data
    note = "older set, preset at vdd, time-out at D/8, no receiver delay"
    return {**data, "preset_v": data["vdd"], "timeout_up_ns": 0.0, "timeout_dn_ns": 0.0,
            "rx_stop_delay_ns": 0.0,
            "source": f"{data.get('source', '')} ({note})".strip()}
