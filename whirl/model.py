# ======================================================================
# model.py  Edge-by-edge model of the WHIRL loop
# ======================================================================
import bisect
import math
from dataclasses import dataclass, fields

import numpy as np

from whirl.loop import Loop

BANDS = 16
TAPS = 64
HISTORY = 200000
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(6)


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass
class Params:
    # reference and dividers
    fref_hz:              float = 100e6
    n:                    int   = 24
    vdd:                  float = 1.80
    realign_low_s:        float = -212e-12
    realign_high_s:       float = 170e-12
    timeout_restart_s:    float = 37.1e-9
    sync_setup_s:         float = 0.5e-9

    # oscillator
    band_vtunes_v:        tuple = ()
    band_hz:              tuple = ()
    table_temp_c:         float = 25.0
    drift_ppm_per_c:      float = -128.8   # model bench at tt, vtune held at 0.85 V
    vco_start_s:          float = 7.2e-9

    # PFD and pump
    pfd_on_s:             float = 290e-12
    wide_threshold_s:     float = 1.2e-9
    wide_window_s:        float = 2.3e-9
    icp_up_a:             float = 799.4e-6
    icp_dn_a:             float = 801.4e-6
    icp_scale:            tuple = (1.0, 0.8125, 1.250, 1.0625)
    gear_ratio:           float = 3.0
    static_charge_c:      float = -1.91e-15   # net charge a comparison at zero error
    step_static_charge_c: float = -1.91e-15   # the same at the pump step's raised code
    gear_static_charge_c: float = -4.91e-15   # the same in gear

    # filter
    r1_ohm:               float = 4750.0
    r1_gear_ratio:        float = 0.348
    c1_f:                 float = 200.2e-12
    c2_f:                 float = 3.36e-12

    # whirl_varactor's load on vtune, a series R and C
    vtune_load_ohm:       float = 1017.0
    vtune_load_f:         float = 4.91e-12

    # vtune monitor
    vt_lo_v:              float = 0.599
    vt_lo_hyst_v:         float = 0.022
    vt_hi_v:              float = 1.102
    vt_hi_hyst_v:         float = 0.022

    # tune-voltage hold; preset_ohm reproduces the hold bench's preset of tap 32
    tap_base_v:           float = 0.40
    tap_step_v:           float = 14.3e-3
    hold_offset_v:        float = 0.0
    hold_offset_sigma_v:  float = 2.3e-3   # comparator offset from mismatch, one sigma
    hold_hyst_v:          float = 4e-3
    preset_ohm:           float = 28.7

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ModelError on a missing, garbled or unphysical parameter."""
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise ModelError(f"parameter {item.name} is missing")
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                if not math.isfinite(value):
                    raise ModelError(f"parameter {item.name} is not finite ({value})")
        positive = ("fref_hz", "n", "vdd", "pfd_on_s", "wide_threshold_s", "wide_window_s",
                    "icp_up_a", "icp_dn_a", "gear_ratio", "r1_ohm", "r1_gear_ratio",
                    "c1_f", "c2_f", "vtune_load_ohm", "vtune_load_f", "vt_lo_v", "vt_hi_v", "tap_base_v", "tap_step_v",
                    "preset_ohm", "timeout_restart_s", "vco_start_s", "sync_setup_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)}")
        sigma = self.hold_offset_sigma_v
        if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or sigma < 0:
            raise ModelError(f"comparator offset spread must be a number of 0 or more, got {sigma!r}")
        if int(self.n) != self.n or self.n < 2:
            raise ModelError(f"division ratio {self.n} is not an integer of 2 or more")
        if self.realign_low_s > self.realign_high_s:
            raise ModelError("realignment residual range is reversed")
        if self.vt_lo_v >= self.vt_hi_v:
            raise ModelError("vt_lo trip is not below vt_hi trip")
        if self.wide_threshold_s >= self.wide_window_s:
            raise ModelError("wide threshold does not fit in its window")
        for name in ("static_charge_c", "step_static_charge_c", "gear_static_charge_c"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {name} is not a number ({value!r})")
        scale = np.asarray(self.icp_scale, dtype=float)
        if scale.shape != (4,) or not np.all(np.isfinite(scale)) or np.any(scale <= 0):
            raise ModelError(f"icp_scale needs four positive factors, got {self.icp_scale}")
        self._check_table()

    def _check_table(self):
        try:
            vtunes = np.asarray(self.band_vtunes_v, dtype=float)
            table = np.asarray(self.band_hz, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"band table is garbled ({exc})") from exc
        if vtunes.ndim != 1 or vtunes.size < 2:
            raise ModelError("band table needs at least two vtune points")
        if np.any(np.diff(vtunes) <= 0):
            raise ModelError("band table vtune points are not increasing")
        if table.shape != (BANDS, vtunes.size):
            raise ModelError(f"band table has shape {table.shape}, "
                             f"expected ({BANDS}, {vtunes.size})")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError("band table holds a frequency that is not a positive number")

    # ---- Derived figures ---------------------------------------------

    def frequency(self, band, vtune, temperature_c=None):
        """VCO frequency (Hz), interpolated in vtune and held past the table's ends."""
        if not 0 <= band < BANDS:
            raise ModelError(f"band code {band} is outside 0 to {BANDS - 1}")
        vtunes = self.band_vtunes_v
        row = self.band_hz[band]
        vtune = min(max(vtune, vtunes[0]), vtunes[-1])
        index = min(max(bisect.bisect_right(vtunes, vtune) - 1, 0), len(vtunes) - 2)
        slope = (row[index + 1] - row[index]) / (vtunes[index + 1] - vtunes[index])
        f = row[index] + slope * (vtune - vtunes[index])
        if temperature_c is not None:
            f *= 1 + self.drift_ppm_per_c * 1e-6 * (temperature_c - self.table_temp_c)
        return f

    def kvco(self, band, vtune, step=0.025):
        """Oscillator gain (Hz/V) by a central difference."""
        return (self.frequency(band, vtune + step) - self.frequency(band, vtune - step)) / (2 * step)

    def lock_point(self, target_hz=None):
        """Band whose mid-table frequency is nearest the target, and its vtune there."""
        target = target_hz or self.n * self.fref_hz
        middle = 0.5 * (self.band_vtunes_v[0] + self.band_vtunes_v[-1])
        band = min(range(BANDS), key=lambda code: abs(self.frequency(code, middle) - target))
        low, high = self.band_vtunes_v[0], self.band_vtunes_v[-1]
        if (self.frequency(band, low) - target) * (self.frequency(band, high) - target) > 0:
            raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz in its table")
        for _ in range(60):
            mid = 0.5 * (low + high)
            if (self.frequency(band, low) - target) * (self.frequency(band, mid) - target) <= 0:
                high = mid
            else:
                low = mid
        return band, 0.5 * (low + high)

    def pump_currents(self, icp_code, gear):
        scale = self.icp_scale[icp_code] * (self.gear_ratio if gear else 1.0)
        return self.icp_up_a * scale, self.icp_dn_a * scale

    def static_charge(self, gear, icp_code=1):
        """Net charge of a comparison at zero error. Gear runs only at code 01,
        and the step's raised code carries its own charge."""
        if gear:
            return self.gear_static_charge_c
        return self.step_static_charge_c if icp_code == raised_icp(1) else self.static_charge_c

    def r1(self, gear):
        return self.r1_ohm * (self.r1_gear_ratio if gear else 1.0)

    def tap_v(self, code):
        if not 0 <= code < TAPS:
            raise ModelError(f"vt_code {code} is outside 0 to {TAPS - 1}")
        return (self.tap_base_v + code * self.tap_step_v) * self.vdd / 1.80

    def static_offset_s(self, icp_code=1, gear=False):
        """Divided-edge lag at which the charge per cycle is zero.

        A lag e gives up (on + e) - down on + Q, a lead gives
        up on - down (on - e) + Q, with Q the static charge."""
        up, down = self.pump_currents(icp_code, gear)
        excess = self.pfd_on_s * (down - up) - self.static_charge(gear, icp_code)
        return excess / (up if excess >= 0 else down)

    def loop(self, band, vtune, icp_code=1, gear=False):
        """The linear loop (whirl.loop) at one operating point."""
        up, down = self.pump_currents(icp_code, gear)
        return Loop(icp=0.5 * (up + down), r1=self.r1(gear), c1=self.c1_f, c2=self.c2_f,
                    kvco=self.kvco(band, vtune), n=self.n, fref=self.fref_hz,
                    r3=self.vtune_load_ohm, c3=self.vtune_load_f)

    @classmethod
    def nominal(cls):
        """Typed-in figures of the block benches at tt (schematic): the band table
        of the vco bench, the rest from the model bench's fit of the four-times
        pump (/work/runs/preset/model_tt), preset_ohm from the low-Vt preset
        switch (/work/runs/switch/model_tt), and the drift at a held vtune from
        /work/runs/ctrl/model_tt. The step code's static charge is code 01's,
        since code 00 was not run on the schematic."""
        return cls(band_vtunes_v=NOMINAL_VTUNES, band_hz=NOMINAL_BANDS)


# Band table of benches/vco.py at tt, schematic, whirl_bias (Hz)
NOMINAL_VTUNES = (0.40, 0.85, 1.30)
NOMINAL_BANDS = (
    (2.5973e9, 2.6478e9, 2.6855e9),
    (2.5606e9, 2.6096e9, 2.6460e9),
    (2.5241e9, 2.5717e9, 2.6069e9),
    (2.4904e9, 2.5366e9, 2.5706e9),
    (2.4558e9, 2.5009e9, 2.5338e9),
    (2.4248e9, 2.4687e9, 2.5004e9),
    (2.3939e9, 2.4367e9, 2.4674e9),
    (2.3651e9, 2.4069e9, 2.4365e9),
    (2.3343e9, 2.3753e9, 2.4038e9),
    (2.3075e9, 2.3475e9, 2.3749e9),
    (2.2805e9, 2.3197e9, 2.3460e9),
    (2.2551e9, 2.2936e9, 2.3188e9),
    (2.2286e9, 2.2662e9, 2.2902e9),
    (2.2044e9, 2.2413e9, 2.2641e9),
    (2.1797e9, 2.2158e9, 2.2373e9),
    (2.1565e9, 2.1916e9, 2.2119e9),
)


# ----------------------------------------------------------------------
# Pump current step
# ----------------------------------------------------------------------
# whirl_ctrl's ICP_STEP_UP and ICP_STEP_DOWN, checked against the RTL by
# tests/test_icp_step.py. In whirl_cp's 50 uA units code 01 carries 13,
# code 00 16, code 11 17 and code 10 20, and the pump step raises code 01
# to 00, holding code 10. The edges of the step's hysteresis reach
# OFFSET_SIGMAS standard deviations of the comparator's offset.

ICP_STEP_UP   = 36
ICP_STEP_DOWN = 32
OFFSET_SIGMAS = 3


def raised_icp(code):
    """icp code one unit above code (01 to 00, 00 and 11 to 10, 10 kept)."""
    if not 0 <= code < 4:
        raise ModelError(f"icp code {code} is outside 0 to 3")
    return code & 2 if code & 1 else 2


def step_icp(stepped, tap):
    """Step state after the controller has seen the committed tap."""
    if not 0 <= tap < TAPS:
        raise ModelError(f"tap {tap} is outside 0 to {TAPS - 1}")
    if tap >= ICP_STEP_UP:
        return True
    if tap <= ICP_STEP_DOWN:
        return False
    return stepped


def committed_tap(params, vtune):
    """Lower tap of the pair that brackets vtune, as the tracking commits it."""
    scale = params.vdd / 1.80
    code = math.floor(((vtune - params.hold_offset_v) / scale - params.tap_base_v)
                      / params.tap_step_v)
    return min(max(code, 0), TAPS - 1)


def window_points(params, icp_code):
    """(name, vtune, icp code) where the loop can run inside the vtune window.

    Both ends of the window, with every code that the step can hold there,
    and the two edges of the hysteresis, each with the code that runs up
    to it. A committed tap one short of a threshold holds vtune up to the
    comparator's trip there, which lies a worst-case offset and half the
    hysteresis beyond the tap. With PUMP.step off the base code runs
    everywhere, so the top of the window is taken with it too."""
    low, high = params.vt_lo_v, params.vt_hi_v
    raised = raised_icp(icp_code)
    points = []
    for name, vtune in (("low", low), ("high", high)):
        tap = committed_tap(params, vtune)
        states = {step_icp(False, tap), step_icp(True, tap)}
        for stepped in sorted(states):
            suffix = "_raised" if stepped and len(states) == 2 else ""
            points.append((name + suffix, vtune, raised if stepped else icp_code))
        if states == {True}:
            points.append((name + "_unstepped", vtune, icp_code))
    reach = OFFSET_SIGMAS * params.hold_offset_sigma_v + 0.5 * params.hold_hyst_v
    edges = (("step_up", params.tap_v(ICP_STEP_UP) + params.hold_offset_v + reach, icp_code),
             ("step_down", params.tap_v(ICP_STEP_DOWN + 1) + params.hold_offset_v - reach, raised))
    points += [(name, vtune, code) for name, vtune, code in edges if low < vtune < high]
    return points


def window_taps(params, icp_code):
    """(name, vtune, icp code) at every tap inside the window, with the base
    code everywhere and the raised code wherever the step can hold it, so
    that the lock band's gain is read between the named points too."""
    low, high = params.vt_lo_v, params.vt_hi_v
    raised = raised_icp(icp_code)
    points = []
    for tap in range(TAPS):
        vtune = params.tap_v(tap) + params.hold_offset_v
        if not low < vtune < high:
            continue
        points.append((f"tap{tap:02d}", vtune, icp_code))
        if step_icp(True, tap):
            points.append((f"tap{tap:02d}_raised", vtune, raised))
    return points


# ----------------------------------------------------------------------
# Temperature held after a calibration
# ----------------------------------------------------------------------
# The search picks the band nearest the target with vtune on the middle
# tap, and the vtune check steps it toward the centre at most twice. The
# lock vtune then moves with temperature through the drift at a held vtune,
# and the span held runs from the calibration to where it leaves the window.

WINDOW_V      = (0.6, 1.1)
RANGE_C       = (-40.0, 125.0)
CHECK_STEPS   = 2


def lock_vtune(params, band, temperature_c):
    """vtune at which band reaches the target at temperature_c, or -inf / +inf
    when the target lies below or above the band's tuning range."""
    target = params.n * params.fref_hz
    low, high = params.band_vtunes_v[0], params.band_vtunes_v[-1]
    if params.frequency(band, low, temperature_c) > target:
        return -math.inf
    if params.frequency(band, high, temperature_c) < target:
        return math.inf
    for _ in range(60):
        middle = 0.5 * (low + high)
        if params.frequency(band, middle, temperature_c) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def calibrated_band(params, temperature_c):
    """Band that the search and the vtune check settle on at temperature_c."""
    target = params.n * params.fref_hz
    preset = params.tap_v(PRESET_CODE)
    band = min(range(BANDS),
               key=lambda code: abs(params.frequency(code, preset, temperature_c) - target))
    for _ in range(CHECK_STEPS):
        vtune = lock_vtune(params, band, temperature_c)
        if vtune > WINDOW_V[1] and band > 0:
            band -= 1
        elif vtune < WINDOW_V[0] and band < BANDS - 1:
            band += 1
        else:
            break
    return band


def held_span_c(params, calibration_c, toward_c):
    """Kelvin held from a calibration at calibration_c toward toward_c, with
    vtune inside the window: 0 if the calibration leaves it outside."""
    if not params.drift_ppm_per_c:
        raise ModelError("the drift at a held vtune is zero, so the span is unbounded")
    band = calibrated_band(params, calibration_c)
    if not WINDOW_V[0] <= lock_vtune(params, band, calibration_c) <= WINDOW_V[1]:
        return 0.0
    target = params.n * params.fref_hz
    drift = params.drift_ppm_per_c * 1e-6
    edges = [params.table_temp_c + (target / params.frequency(band, vtune) - 1) / drift
             for vtune in WINDOW_V]
    direction = 1.0 if toward_c > calibration_c else -1.0
    ahead = [edge for edge in edges if (edge - calibration_c) * direction >= 0]
    reach = min([abs(edge - calibration_c) for edge in ahead], default=math.inf)
    return min(reach, abs(toward_c - calibration_c))


def held_spans(params):
    """Span held after a calibration at the cold end and at the hot end."""
    cold, hot = RANGE_C
    return {"held_span_cold_cal_c": held_span_c(params, cold, hot),
            "held_span_hot_cal_c": held_span_c(params, hot, cold)}


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------
# State (v1, v2, v3): v1 on C1 behind R1, v2 = vtune on C2, and v3 on the
# varactor's C3 behind its R3. The oscillator follows v3, the varactors'
# gate-to-channel voltage, which lags vtune by the branch's own pole, while
# the vtune monitor and the hold comparator read v2. Between events the
# pump current I and the preset drive are constant, so every segment is
#
#     x(t) = base + ramp t + sum_k mode_k exp(rate_k t)
#
# Without the preset and without C3 the difference d = v2 - v1 relaxes with
# tau = R1 Cs toward I R1 C1 / (C1 + C2), and the total charge grows as I t.
# Otherwise C dx/dt = -G x + b is solved by the eigenvalues of -C^-1 G. With
# no preset G is singular, the nodes ramp together at I / (C1 + C2 + C3)
# and its zero-rate mode holds the offset that the base leaves.

class Segment:
    def __init__(self, v1, v2, current, r1, c1, c2, hold_v=None, preset_ohm=None,
                 v3=None, r3=0.0, c3=0.0):
        if hold_v is None and c3 == 0:
            total = c1 + c2
            tau = r1 * c1 * c2 / total
            charge = c1 * v1 + c2 * v2
            d_end = current * r1 * c1 / total
            self.base = np.array([(charge - c2 * d_end) / total, (charge + c1 * d_end) / total])
            self.ramp = np.array([current / total, current / total])
            self.modes = [(-1.0 / tau, (v2 - v1 - d_end) * np.array([-c2 / total, c1 / total]))]
            return

        g1 = 1.0 / r1
        gp = 0.0 if hold_v is None else 1.0 / preset_ohm
        drive = current + gp * (0.0 if hold_v is None else hold_v)
        if c3 > 0:
            g3 = 1.0 / r3
            caps = np.array([c1, c2, c3])
            g = np.array([[g1, -g1, 0.0],
                          [-g1, g1 + g3 + gp, -g3],
                          [0.0, -g3, g3]])
            b = np.array([0.0, drive, 0.0])
            start = np.array([v1, v2, v2 if v3 is None else v3])
        else:
            caps = np.array([c1, c2])
            g = np.array([[g1, -g1],
                          [-g1, g1 + gp]])
            b = np.array([0.0, drive])
            start = np.array([v1, v2])
        a = -g / caps[:, None]

        self.ramp = np.zeros(len(caps)) if gp else np.full(len(caps), current / caps.sum())
        self.base = np.linalg.lstsq(g, b - caps * self.ramp, rcond=None)[0]
        rates, vectors = np.linalg.eig(a)
        weights = np.linalg.solve(vectors, start - self.base)
        self.modes = [(float(np.real(rates[k])), np.real(vectors[:, k] * weights[k]))
                      for k in range(len(caps))]

    def state(self, t):
        x = self.base + self.ramp * t
        for rate, mode in self.modes:
            x = x + mode * math.exp(rate * t)
        return x

    def vtune(self, t):
        return self._node(1, t)

    def control(self, t):
        """Voltage that tunes the oscillator, v3 where the varactor branch is carried."""
        return self._node(len(self.base) - 1, t)

    def _node(self, index, t):
        v = self.base[index] + self.ramp[index] * t
        for rate, mode in self.modes:
            v += mode[index] * math.exp(rate * t)
        return v


def filter_update(v1, v2, current, dt, r1, c1, c2):
    """Exact (v1, v2) after dt of constant current into R1-C1 || C2."""
    x = Segment(v1, v2, current, r1, c1, c2).state(dt)
    return float(x[0]), float(x[1])


# ----------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------
# The hold bench's preset deck has whirl_cp, whirl_lpf and whirl_vtmon on
# vtune but not the varactors, so the preset is judged on R1, C1 and C2
# alone. The varactor branch only slows the model's own preset.

PRESET_BAND_V = 5e-3
PRESET_CODE = 32


def preset_settle_s(params, preset_ohm=None, code=PRESET_CODE, start_v=0.0, band=PRESET_BAND_V):
    """Time after the preset closes from which vtune stays within band of the tap,
    with vtune and C1 starting at start_v."""
    ohm = params.preset_ohm if preset_ohm is None else preset_ohm
    if not ohm > 0 or not band > 0:
        raise ModelError(f"preset resistance {ohm} and band {band} must be positive")
    tap = params.tap_v(code)
    segment = Segment(start_v, start_v, 0.0, params.r1_ohm, params.c1_f, params.c2_f,
                      hold_v=tap, preset_ohm=ohm)
    slowest = -1.0 / max(rate for rate, _ in segment.modes)
    times = np.linspace(0.0, 40 * slowest, 4001)
    gaps = np.array([abs(segment.vtune(t) - tap) for t in times])
    outside = np.flatnonzero(gaps > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        raise ModelError("vtune does not settle within 40 time constants")
    low, high = times[outside[-1]], times[outside[-1] + 1]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if abs(segment.vtune(middle) - tap) > band:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def preset_ohm_for(params, settle_s, code=PRESET_CODE, band=PRESET_BAND_V):
    """Preset resistance that gives the model a preset from 0 V of settle_s."""
    if not settle_s > 0:
        raise ModelError(f"preset time {settle_s} must be positive")
    low, high = math.log(1.0), math.log(1e6)
    if not (preset_settle_s(params, math.exp(low), code, band=band) < settle_s
            < preset_settle_s(params, math.exp(high), code, band=band)):
        raise ModelError(f"no preset resistance from 1 ohm to 1 Mohm gives {settle_s:g} s")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if preset_settle_s(params, math.exp(middle), code, band=band) < settle_s:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------

INPUTS = ("band", "itail", "icp", "vt_code", "gear", "cp_en", "preset", "vco_en",
          "div_sync", "gate_en")


@dataclass
class Comparator:
    trip: float
    hysteresis: float
    rising: bool
    state: bool = False

    def update(self, v):
        """Asserted above trip (rising) or below it, with half the hysteresis each way."""
        half = 0.5 * self.hysteresis
        if self.rising:
            self.state = v > self.trip - half if self.state else v > self.trip + half
        else:
            self.state = v < self.trip + half if self.state else v < self.trip - half
        return self.state


@dataclass
class Pfd:
    up: bool = False
    down: bool = False
    reset_at: float = math.inf
    lead_at: float = math.nan
    ref_at: float = math.nan
    div_at: float = math.nan


class Pll:
    def __init__(self, params, seed=1, start_v=None):
        params.check()
        self.params = params
        self.random = np.random.default_rng(seed)

        # controller outputs at reset
        self.band = 8
        self.itail = 1
        self.icp = 1
        self.vt_code = 32
        self.gear = False
        self.cp_en = False
        self.preset = True
        self.vco_en = True
        self.div_sync = False
        self.gate_en = False

        # test hooks
        self.reference_on = True
        self.ref_phase_s = 0.0
        self.temperature_c = params.table_temp_c
        self.realign_residual_s = None

        # outputs
        self.wide = False
        self.vt_lo = False
        self.vt_hi = False
        self.vt_above = False
        self.phase_error_s = math.nan
        self.errors = []

        # state
        self.time = 0.0
        # vtune, C1 and the varactors start at the preset tap, or at start_v
        # (0 V for a cold start)
        self.v1 = self.v2 = self.v3 = params.tap_v(self.vt_code) if start_v is None else start_v
        self.cycles = 0.0
        self.pfd = Pfd()
        self.wide_at = math.inf
        self.vco_on_at = 0.0
        self.last_ref = -math.inf
        self.release_at = -math.inf
        self.realign_div_at = math.inf
        self.last_reset_at = -math.inf
        self.held = False
        self.applied = {name: getattr(self, name) for name in INPUTS}
        self.monitor_lo = Comparator(params.vt_lo_v, params.vt_lo_hyst_v, rising=False)
        self.monitor_hi = Comparator(params.vt_hi_v, params.vt_hi_hyst_v, rising=True)
        self.above = Comparator(0.0, params.hold_hyst_v, rising=True)
        self._update_flags()

    # ---- Inputs --------------------------------------------------------

    def _apply_inputs(self):
        """Latch the controls; they act from the last edge on."""
        previous = self.applied
        self.applied = {name: int(getattr(self, name)) for name in INPUTS}
        self.params.tap_v(self.applied["vt_code"])
        self.params.frequency(self.applied["band"], 0.0)
        if not 0 <= self.applied["icp"] < 4:
            raise ModelError(f"icp code {self.applied['icp']} is outside 0 to 3")
        if self.applied["vco_en"] and not previous["vco_en"]:
            self.vco_on_at = self.time + self.params.vco_start_s
        if self.applied["div_sync"] and not previous["div_sync"]:
            self._start_realignment()

    def _start_realignment(self):
        self.held = True
        residual = self.realign_residual_s
        if residual is None:
            residual = self.random.uniform(self.params.realign_low_s, self.params.realign_high_s)
        period = 1.0 / self.params.fref_hz
        release = self._next_ref_after(self.time + self.params.sync_setup_s)
        restart = self.time + self.params.timeout_restart_s
        self.realign_div_at = min(release + period + residual, restart)

        # rst2 holds the PFD cleared until the dividers are released, so the
        # releasing edge is ignored and the first divided edge pairs with the
        # next reference edge. A time-out releases a period before its restart.
        self.release_at = min(release, restart - period)
        self._pfd_clear()

    # ---- Reference -----------------------------------------------------

    def _next_ref_after(self, t):
        """First reference edge after t, and at least half a period after the last one."""
        if not self.reference_on:
            return math.inf
        period = 1.0 / self.params.fref_hz
        earliest = max(t, self.last_ref + 0.5 * period)
        k = math.floor((earliest - self.ref_phase_s) / period) + 1
        return k * period + self.ref_phase_s

    # ---- Oscillator ----------------------------------------------------

    def _vco_hz(self, control, t):
        if not self.applied["vco_en"] or t < self.vco_on_at:
            return 0.0
        control = min(max(control, 0.0), self.params.vdd)
        return self.params.frequency(self.applied["band"], control, self.temperature_c)

    def _cycles_over(self, segment, start, t):
        """VCO cycles from start to start + t, by Gauss-Legendre over the segment."""
        if t <= 0:
            return 0.0
        on = max(self.vco_on_at - start, 0.0)
        if not self.applied["vco_en"] or on >= t:
            return 0.0
        half, middle = 0.5 * (t - on), 0.5 * (t + on)
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            s = middle + half * node
            total += weight * self._vco_hz(segment.control(s), start + s)
        return total * half

    def _div_edge_in(self, segment, start, stop):
        """Time of the divided edge due before stop, or None."""
        if self.held or not self.applied["vco_en"]:
            return None
        needed = self.params.n - self.cycles
        if self._cycles_over(segment, start, stop - start) < needed:
            return None
        low, high = 0.0, stop - start
        t = high * needed / max(self._cycles_over(segment, start, high), 1e-30)
        for _ in range(60):
            t = min(max(t, low), high)
            gap = self._cycles_over(segment, start, t) - needed
            if gap < 0:
                low = t
            else:
                high = t
            rate = self._vco_hz(segment.control(t), start + t)
            if abs(gap) < 1e-9 or high - low < 1e-16:
                break
            t = t - gap / rate if rate > 0 else 0.5 * (low + high)
        return start + t

    # ---- Pump and filter -----------------------------------------------

    def _pump_current(self):
        if not self.applied["cp_en"]:
            return 0.0
        gear = self.applied["gear"]
        up, down = self.params.pump_currents(self.applied["icp"], gear)
        current = up * self.pfd.up - down * self.pfd.down

        # The static charge of a comparison flows while both outputs are on
        if self.pfd.up and self.pfd.down:
            current += self.params.static_charge(gear, self.applied["icp"]) / self.params.pfd_on_s
        return current

    def _segment(self):
        p = self.params
        r1 = p.r1(self.applied["gear"])
        load = {"v3": self.v3, "r3": p.vtune_load_ohm, "c3": p.vtune_load_f}
        if self.applied["preset"]:
            return Segment(self.v1, self.v2, self._pump_current(), r1, p.c1_f, p.c2_f,
                           p.tap_v(self.applied["vt_code"]), p.preset_ohm, **load)
        return Segment(self.v1, self.v2, self._pump_current(), r1, p.c1_f, p.c2_f, **load)

    def _advance(self, segment, t):
        dt = t - self.time
        self.cycles += self._cycles_over(segment, self.time, dt)
        self.v1, self.v2, self.v3 = (float(value) for value in segment.state(dt))

        # the pump leaves its compliance at the rails
        self.v1 = min(max(self.v1, 0.0), self.params.vdd)
        self.v2 = min(max(self.v2, 0.0), self.params.vdd)
        self.v3 = min(max(self.v3, 0.0), self.params.vdd)
        self.time = t

    # ---- PFD -----------------------------------------------------------

    def _pfd_edge(self, name, t):
        pfd = self.pfd
        if pfd.reset_at < math.inf:
            return

        # leading edge opens the wide window
        if not (pfd.up or pfd.down):
            pfd.lead_at = t
            self.wide_at = t + self.params.wide_window_s
        if name == "ref":
            pfd.up, pfd.ref_at = True, t
        else:
            pfd.down, pfd.div_at = True, t
        if pfd.up and pfd.down:
            pfd.reset_at = t + self.params.pfd_on_s
            self._record_error(pfd.div_at - pfd.ref_at, t)

    def _pfd_reset(self):
        self.last_reset_at = self.pfd.reset_at
        self.pfd = Pfd(lead_at=self.pfd.lead_at)

    def _pfd_clear(self):
        if self.pfd.up or self.pfd.down:
            self.pfd.reset_at = self.time
            self._pfd_reset()

    def _wide_close(self):
        """Register wide: an output has been on longer than the threshold."""
        pfd = self.pfd
        end = self.time if (pfd.up or pfd.down) else self.last_reset_at
        self.wide = (end - pfd.lead_at) > self.params.wide_threshold_s
        self.wide_at = math.inf

    def _record_error(self, error, t):
        self.phase_error_s = error
        self.errors.append((t, error))
        if len(self.errors) > HISTORY:
            del self.errors[:len(self.errors) - HISTORY]

    # ---- Monitors --------------------------------------------------------

    def _update_flags(self):
        self.vt_lo = self.monitor_lo.update(self.v2)
        self.vt_hi = self.monitor_hi.update(self.v2)
        self.above.trip = self.params.tap_v(self.applied["vt_code"]) + self.params.hold_offset_v
        self.vt_above = self.above.update(self.v2)

    # ---- Edges -----------------------------------------------------------

    def next_edge(self):
        """Advance to the next rising edge of the reference or of clk_div."""
        self._apply_inputs()
        while True:
            segment = self._segment()
            events = {
                "ref": self._next_ref_after(self.time),
                "reset": self.pfd.reset_at,
                "window": self.wide_at,
                "vco": self.vco_on_at if self.vco_on_at > self.time else math.inf,
                "realign": self.realign_div_at,
            }
            name = min(events, key=events.get)
            t = events[name]
            if not math.isfinite(t):
                t = self.time + 1.0 / self.params.fref_hz
                name = "idle"
            found = self._div_edge_in(segment, self.time, t)
            if found is not None and found < t:
                name, t = "div", found
            self._advance(segment, t)

            if name == "ref":
                self.last_ref = t
                if t > self.release_at:
                    self._pfd_edge("ref", t)
                self._update_flags()
                return t, "ref"
            if name == "realign":
                self.held = False
                self.realign_div_at = math.inf
                self.cycles = 0.0
                if self._vco_hz(self.v3, t) == 0:
                    continue
            if name in ("div", "realign"):
                self.cycles = 0.0
                self._pfd_edge("div", t)
                self._update_flags()
                return t, "div"
            if name == "reset":
                self._pfd_reset()
            elif name == "window":
                self._wide_close()

    # ---- Checks ------------------------------------------------------------

    @property
    def vtune(self):
        return self.v2

    @property
    def frequency_hz(self):
        return self._vco_hz(self.v3, self.time)

    def static_offset_s(self):
        return self.params.static_offset_s(self.applied["icp"], self.applied["gear"])

    def locked_within(self, ps, cycles=16):
        """The last cycles' phase errors all lie within ps of the static offset."""
        if len(self.errors) < cycles:
            return False
        period = 1.0 / self.params.fref_hz
        recent = self.errors[-cycles:]
        times = [t for t, _ in recent]
        if self.time - times[-1] > 1.5 * period or max(np.diff(times)) > 1.5 * period:
            return False
        offset = self.static_offset_s()
        return all(abs(error - offset) <= ps * 1e-12 for _, error in recent)


# ----------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------

def bandwidth_margin(value, low, high):
    """Distance inside the nearer limit, negative once outside."""
    return min(value - low, high - value)


def worst_bandwidth(values, low=1.5e6, high=4.0e6):
    """(name, value) nearest to a limit, or furthest beyond one."""
    figures = checked(values)
    name = min(figures, key=lambda key: bandwidth_margin(figures[key], low, high))
    return name, figures[name]


def worst_peaking(values):
    figures = checked(values)
    name = max(figures, key=figures.get)
    return name, figures[name]


def checked(values):
    if not values:
        raise ModelError("no figures to choose from")
    figures = {}
    for name, value in values.items():
        try:
            value = float(value)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"figure {name} is not a number ({value!r})") from exc
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        figures[name] = value
    return figures
