# ======================================================================
# plant.py  Loop plant of the logic bench and its band tables
# ======================================================================
import dataclasses

import numpy as np

from whirl.cosim import close_loop  # noqa: F401
from whirl import model
from whirl.model import Params, preset_ohm_for  # noqa: F401

TARGET_HZ = 2.4e9
CENTRE_V = 0.85


class Pll(model.Pll):
    """The model with a pump that the bench can hold off whatever cp_en says,
    so that a loop can be made to acquire without end."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.pump_blocked = False

    def _pump_current(self):
        return 0.0 if self.pump_blocked else super()._pump_current()


def detune(params, shift_hz, code=None, share=None, step_hz=None, vtune=None):
    """A copy of params with its band table moved.

    shift_hz moves every band. With code, the bands get even steps of
    step_hz (by default the table's mean step) and keep their own tuning
    curves, and band code sits share of a step below the target at 0.85 V,
    or reaches the target at vtune."""
    vtunes = np.asarray(params.band_vtunes_v, dtype=float)
    table = np.asarray(params.band_hz, dtype=float) + shift_hz
    if code is not None:
        centres = np.array([np.interp(CENTRE_V, vtunes, row) for row in table])
        shapes = table - centres[:, None]
        if step_hz is None:
            step_hz = (centres[0] - centres[-1]) / (len(centres) - 1)
        if vtune is not None:
            centre = TARGET_HZ - np.interp(vtune, vtunes, shapes[code])
        else:
            centre = TARGET_HZ - (share or 0.0) * step_hz
        bands = np.arange(len(centres))
        table = (centre - (bands - code) * step_hz)[:, None] + shapes
    rows = tuple(tuple(float(value) for value in row) for row in table)
    return dataclasses.replace(params, band_hz=rows)
