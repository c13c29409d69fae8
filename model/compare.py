"""The model against the transistor loop on a reference phase step."""

from model.kaomul_model import Controls, Loop, interpolate

# the line locked on the line clock, as the logic holds it during the loop bench's step
LOCKED = Controls(band=0, preset=0, arm=1, slip_clr=0, false_clr=0, sel_fb=0, ref_lost=0, rst_n=1)


def vctl_for_error(params, band, period_ns, error_ns):
    """Control voltage at which the band's line delay is the period plus the error."""
    grid, delays = params.vctl, params.delay_ns[band]
    target = period_ns + error_ns
    if not min(delays) <= target <= max(delays):
        raise ValueError(f"band {band} does not reach {target:.3f} ns")
    low, high = grid[0], grid[-1]
    # delay falls as vctl rises
    for _ in range(60):
        middle = (low + high) / 2
        if interpolate(grid, delays, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_response(params, f_mhz, band, error_before_ps, step_ps, cycles):
    """Per-cycle errors in ps of the model from the step on.

    The model starts where the transistors were on the cycle before the step, with the same
    error, and the reference edge that closes the first cycle comes step_ps late.
    """
    if cycles < 1:
        raise ValueError("at least one cycle after the step")
    period = 1000.0 / f_mhz
    vctl = vctl_for_error(params, band, period, error_before_ps / 1000.0)
    loop = Loop(params, f_mhz, vctl=vctl, band=band)
    loop.settle(vctl, band)
    controls = Controls(**{**LOCKED.__dict__, "band": band})
    errors = []
    for index in range(cycles):
        interval = period + (step_ps / 1000.0 if index == 0 else 0.0)
        cycle = loop.step(interval, controls)
        if len(cycle.errors_ns) != 1:
            raise ValueError(f"cycle {index} closed {len(cycle.errors_ns)} comparisons")
        errors.append(cycle.errors_ns[0] * 1000.0)
    return errors


def step_error_pct(model_ps, transistor_ps, step_ps):
    """Largest difference of the per-cycle errors after the step, in percent of the step."""
    if len(model_ps) != len(transistor_ps) or not model_ps:
        raise ValueError("the two responses differ in length or are empty")
    if step_ps == 0:
        raise ValueError("no step")
    worst = max(abs(m - t) for m, t in zip(model_ps, transistor_ps))
    return 100.0 * worst / abs(step_ps)
