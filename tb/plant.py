# ======================================================================
# plant.py  Loop plant of the logic bench and its band tables
# ======================================================================
import dataclasses

from standin import Params, Pll, close_loop  # noqa: F401

TARGET_HZ = 2.4e9


def detune(params, shift_hz, code=None, share=None, step_hz=None, vtune=None):
    """A copy of params with the band table moved.

    shift_hz moves every band. With code, the band table gets uniform steps
    of step_hz and code sits share of a step below the target at 0.85 V,
    or has its lock point at vtune."""
    params = dataclasses.replace(params)
    params.f_band0_hz += shift_hz
    if code is None:
        return params
    if step_hz is not None:
        params.steps_hz = [step_hz] * 16
    step = params.step_hz(code)
    if vtune is not None:
        at_code = TARGET_HZ - params.kvco_hz_per_v * (vtune - 0.85)
    else:
        at_code = TARGET_HZ - (share or 0.0) * step
    params.f_band0_hz = at_code + sum(params.step_hz(k) for k in range(code))
    return params
