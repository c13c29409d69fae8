"""Writes params_tt.json, a hand-set typical parameter set for the loop model.

The line delays at vdd/3 and 2 vdd/3 are typical schematic figures of the line bench. Between
and beyond them each band follows a + k / (vctl - 0.3 V), since the stage delay goes roughly as
the inverse of the starving current. The pump gain follows the line current, scaled so that
alpha is 0.30 at the bottom of the acceptance window and 0.17 at its top in every band. The
short tests use it where a fitted set would tie them to one revision of the netlists.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.params import Params

VDD = 1.8
V_KNEE = 0.3
DELAY_THIRD = [6.2, 8.2, 10.2, 12.1, 13.2, 15.4, 17.7, 19.6]
DELAY_TWO_THIRDS = [3.2, 3.9, 4.6, 5.2, 5.4, 6.2, 7.2, 7.9]
GRID = [round(0.35 + 0.05 * i, 2) for i in range(30)]
ALPHA_AT_ACC_LO = 0.30
ACC_LO = 0.72
DN_OVER_UP = 1.05
OFFSET_PS = 10.0
PRESET_V = 1.8              # model bench fit at tt, preset held
TIMEOUT_UP_NS = 0.40        # and its time-out delays, extracted kit cells
TIMEOUT_DN_NS = 0.37
RX_STOP_DELAY_NS = 1.25     # and the receiver's last rise after a stop


def build():
    low, high = VDD / 3, 2 * VDD / 3
    delay, up, dn = [], [], []
    for slow, fast in zip(DELAY_THIRD, DELAY_TWO_THIRDS):
        k = (slow - fast) / (1 / (low - V_KNEE) - 1 / (high - V_KNEE))
        a = slow - k / (low - V_KNEE)
        delay.append([round(a + k / (v - V_KNEE), 4) for v in GRID])

        # alpha = k / (v - knee)^2 * gain, with gain = c (v - knee)
        c = ALPHA_AT_ACC_LO * (ACC_LO - V_KNEE) / k
        up.append([round(c * (v - V_KNEE), 5) for v in GRID])
        dn.append([round(DN_OVER_UP * c * (v - V_KNEE), 5) for v in GRID])

    return Params(
        corner="tt", vdd=VDD, vctl=GRID, delay_ns=delay, up_v_per_ns=up, dn_v_per_ns=dn,
        offset_ps=[OFFSET_PS] * 8, win_hi=1.2, win_lo=0.6, acc_hi=1.04, acc_lo=0.72,
        hysteresis=0.02, bias_tau_ns=1.5, f_ring_mhz=25.0, preset_v=PRESET_V,
        timeout_up_ns=TIMEOUT_UP_NS, timeout_dn_ns=TIMEOUT_DN_NS,
        rx_stop_delay_ns=RX_STOP_DELAY_NS,
        source="hand set from typical schematic figures (tests/cases/params_tt.py), not fitted",
    ).check()


if __name__ == "__main__":
    build().save(Path(__file__).with_suffix(".json"))
