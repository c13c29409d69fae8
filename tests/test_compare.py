import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.compare import step_error_pct, step_response, vctl_for_error  # noqa: E402
from model.kaomul_model import interpolate  # noqa: E402
from model.params import Params  # noqa: E402

PARAMS = Params.load(ROOT / "tests" / "cases" / "params_tt.json")


def alpha_at(params, band, vctl, table):
    slope = -(interpolate(params.vctl, params.delay_ns[band], vctl + 1e-3)
              - interpolate(params.vctl, params.delay_ns[band], vctl - 1e-3)) / 2e-3
    return slope * interpolate(params.vctl, getattr(params, table)[band], vctl)


def test_vctl_for_error_known_delay():
    vctl = vctl_for_error(PARAMS, 1, 5.0, 0.02)
    assert interpolate(PARAMS.vctl, PARAMS.delay_ns[1], vctl) == pytest.approx(5.02, abs=1e-6)
    with pytest.raises(ValueError):
        vctl_for_error(PARAMS, 1, 60.0, 0.0)


def test_step_first_cycle_and_decay():
    params = replace(PARAMS, bias_tau_ns=0.0, offset_ps=[0.0] * 8)
    errors = step_response(params, 200, 1, 10.0, 120.0, 12)
    assert errors[0] == pytest.approx(10.0 - 120.0, abs=0.5)
    vctl = vctl_for_error(params, 1, 5.0, -0.110)
    alpha = alpha_at(params, 1, vctl, "dn_v_per_ns")
    # the DN pulse of the stepped cycle lengthens the line by alpha times the error
    assert errors[1] - 10.0 == pytest.approx(alpha * 120.0, rel=0.15)
    # then UP pulses take it back, one (1 - alpha) a cycle
    assert 0 < errors[5] - 10.0 < errors[2] - 10.0 < errors[1] - 10.0


def test_step_sign_follows_step():
    early = step_response(PARAMS, 200, 1, 0.0, -120.0, 4)
    late = step_response(PARAMS, 200, 1, 0.0, 120.0, 4)
    assert early[0] > 100 and late[0] < -100
    assert early[1] < 0 < late[1]


def test_step_needs_cycles():
    with pytest.raises(ValueError):
        step_response(PARAMS, 200, 1, 0.0, 120.0, 0)


def test_step_error_pct_known_and_both_orders():
    assert step_error_pct([1.0, 30.0, 20.0], [1.0, 6.0, 20.0], 120.0) == pytest.approx(20.0)
    assert step_error_pct([1.0, 6.0, 20.0], [1.0, 30.0, 20.0], -120.0) == pytest.approx(20.0)
    assert step_error_pct([0.0, 0.0], [12.0, -24.0], 120.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor, step", [([], [], 120.0), ([1.0], [1.0, 2.0], 120.0),
                                                     ([1.0], [1.0], 0.0)])
def test_step_error_pct_garbled(model, transistor, step):
    with pytest.raises(ValueError):
        step_error_pct(model, transistor, step)
