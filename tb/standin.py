# ======================================================================
# standin.py  Small loop plant for the logic bench
# ======================================================================
"""A plant with the interface of whirl.model and whirl.cosim.

The VCO, pump, filter, PFD, vtune monitor, tap comparator, preset and
realignment are stepped in 0.25 ns slices, which is coarse but enough for
the controller's sequences.
"""
import math
from dataclasses import dataclass, field

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

STEP_S = 0.25e-9
CONTROLS = ("band", "itail", "icp", "vt_code", "gear", "cp_en", "preset",
            "vco_en", "div_sync", "gate_en")


@dataclass
class Params:
    f_ref_hz: float = 100e6
    n: int = 24
    f_band0_hz: float = 2.64e9       # band 0 at vtune 0.85 V
    step_top_hz: float = 40e6        # step below band 0
    step_bottom_hz: float = 22e6     # step above band 15
    kvco_hz_per_v: float = 100e6
    drift_hz_per_k: float = -150e3
    icp_a: float = 200e-6
    icp_trim: tuple = (1.0, 0.75, 1.125, 1.25)
    r1_ohm: float = 19e3
    c1_f: float = 40e-12
    c2_f: float = 1.33e-12
    preset_ohm: float = 3e3
    vdd_v: float = 1.8
    vt_low_v: float = 0.6
    vt_high_v: float = 1.1
    hysteresis_v: float = 0.01
    above_offset_v: float = 0.002
    wide_s: float = 1e-9
    residual_s: float = 0.0
    timeout_s: float = 30e-9
    steps_hz: list = field(default=None)

    @classmethod
    def nominal(cls):
        return cls()

    def step_hz(self, code):
        if self.steps_hz is not None:
            return self.steps_hz[code]
        share = code / 14
        return self.step_top_hz + share * (self.step_bottom_hz - self.step_top_hz)


class Pll:
    def __init__(self, params, seed=1):
        self.params = params
        self.seed = seed
        self.band = 8
        self.itail = 1
        self.icp = 1
        self.vt_code = 32
        self.gear = 0
        self.cp_en = 0
        self.preset = 1
        self.vco_en = 1
        self.div_sync = 0
        self.gate_en = 0
        self.reference_on = True
        self.ref_phase_s = 0.0
        self.temperature_c = 25.0

        self.time_s = 0.0
        self.vtune = self.vhold()
        self.vc1 = self.vtune
        self.vco_cycles = 0.0
        self.next_ref_index = 1
        self.up = False
        self.dn = False
        self.pulse_start = 0.0
        self.widest = 0.0
        self.held = False
        self.hold_start = 0.0
        self.sync_last = 0
        self.last_ref_s = 0.0
        self.errors = []
        self.wide = 0
        self.vt_lo = 0
        self.vt_hi = 0
        self.vt_above = 0
        self.update_monitors()

    # ---- Plant ---------------------------------------------------------

    def vhold(self):
        return (0.4 + 0.0143 * self.vt_code) * self.params.vdd_v / 1.8

    def band_hz(self, code):
        p = self.params
        f = p.f_band0_hz - sum(p.step_hz(k) for k in range(code))
        return f + p.drift_hz_per_k * (self.temperature_c - 25.0)

    @property
    def frequency_hz(self):
        if not self.vco_en:
            return 0.0
        f = self.band_hz(self.band) + self.params.kvco_hz_per_v * (self.vtune - 0.85)
        return max(f, 1e9)

    @property
    def phase_error_s(self):
        return self.errors[-1] if self.errors else float("nan")

    def locked_within(self, ps):
        recent = self.errors[-8:]
        return len(recent) == 8 and all(abs(e) < ps * 1e-12 for e in recent)

    def pump_current(self):
        p = self.params
        if not self.cp_en or self.up == self.dn:
            return 0.0
        current = p.icp_a * p.icp_trim[self.icp] * (4 if self.gear else 1)
        if self.up and self.vtune < p.vdd_v - 0.3:
            return current
        if self.dn and self.vtune > 0.3:
            return -current
        return 0.0

    def integrate(self, dt):
        p = self.params
        r1 = p.r1_ohm / (2 if self.gear else 1)
        current = self.pump_current()
        if self.preset:
            current += (self.vhold() - self.vtune) / p.preset_ohm
        into_c1 = (self.vtune - self.vc1) / r1
        self.vtune += (current - into_c1) * dt / p.c2_f
        self.vc1 += into_c1 * dt / p.c1_f
        if not self.held:
            self.vco_cycles += self.frequency_hz * dt
        self.time_s += dt

    def update_monitors(self):
        p = self.params
        if self.vtune < p.vt_low_v - p.hysteresis_v / 2:
            self.vt_lo = 1
        elif self.vtune > p.vt_low_v + p.hysteresis_v / 2:
            self.vt_lo = 0
        if self.vtune > p.vt_high_v + p.hysteresis_v / 2:
            self.vt_hi = 1
        elif self.vtune < p.vt_high_v - p.hysteresis_v / 2:
            self.vt_hi = 0
        self.vt_above = int(self.vtune > self.vhold() + p.above_offset_v)

    # ---- Edges ---------------------------------------------------------

    def ref_time(self, index):
        return index / self.params.f_ref_hz + self.ref_phase_s

    def release_time(self):
        if not self.held:
            return math.inf
        return self.hold_start + self.params.timeout_s

    def next_edge(self, limit=math.inf):
        """Advance to the next rising edge, or to limit if none comes first."""
        p = self.params
        if self.div_sync and not self.sync_last and self.vco_en:
            self.held = True
            self.hold_start = self.time_s
        self.sync_last = self.div_sync

        while self.ref_time(self.next_ref_index) < self.time_s:
            self.next_ref_index += 1

        while True:
            ref_at = self.ref_time(self.next_ref_index) if self.reference_on else math.inf
            timeout_at = self.release_time()
            frequency = self.frequency_hz
            if self.held or frequency == 0.0:
                div_at = math.inf
            else:
                div_at = self.time_s + max(p.n - self.vco_cycles, 0.0) / frequency
            event = min(ref_at, div_at, timeout_at, limit)
            dt = event - self.time_s
            if dt > STEP_S:
                self.integrate(STEP_S)
                continue
            self.integrate(max(dt, 0.0))
            self.update_monitors()
            if event == timeout_at:
                self.release(self.time_s)
                continue
            if event == ref_at:
                self.next_ref_index += 1
                self.last_ref_s = self.time_s
                if self.held:
                    self.release(self.time_s)
                    continue
                self.ref_edge()
                return self.time_s, "ref"
            if event == limit:
                return None
            self.vco_cycles -= p.n
            self.div_edge()
            return self.time_s, "div"

    def release(self, now):
        # The first divided edge comes one reference period after release
        self.held = False
        self.vco_cycles = self.params.residual_s * self.frequency_hz
        self.up = self.dn = False

    def ref_edge(self):
        now = self.time_s
        ongoing = now - self.pulse_start if (self.up or self.dn) else 0.0
        self.wide = int(max(self.widest, ongoing) > self.params.wide_s)
        self.widest = 0.0
        if self.dn:
            self.widest = max(self.widest, now - self.pulse_start)
            self.dn = False
        else:
            self.up = True
            self.pulse_start = now

    def div_edge(self):
        now = self.time_s
        self.errors.append(now - self.last_ref_s if now - self.last_ref_s < 5e-9
                           else now - self.last_ref_s - 1 / self.params.f_ref_hz)
        del self.errors[:-64]
        if self.up:
            self.widest = max(self.widest, now - self.pulse_start)
            self.up = False
        else:
            self.dn = True
            self.pulse_start = now


# ---- Closure -----------------------------------------------------------

_state = {}


def _copy_controls(dut, pll):
    for name in CONTROLS:
        value = getattr(dut, name).value
        setattr(pll, name, int(value))


def _feed(dut, pll):
    dut.wide.value = pll.wide
    dut.vt_lo.value = pll.vt_lo
    dut.vt_hi.value = pll.vt_hi
    dut.vt_above.value = pll.vt_above


async def close_loop(dut, pll, duration_s):
    """Drive ref and clk_div from pll for duration_s of simulated time."""
    state = _state.setdefault(id(pll), {"offset_ps": None, "falls": {}})
    now_ps = get_sim_time("ps")
    if state["offset_ps"] is None:
        state["offset_ps"] = now_ps - round(pll.time_s * 1e12)
    offset = state["offset_ps"]
    end_ps = now_ps + round(duration_s * 1e12)
    falls = state["falls"]
    period = {"ref": 1 / pll.params.f_ref_hz, "div": pll.params.n / 2.4e9}
    signal = {"ref": getattr(dut, "ref"), "div": dut.clk_div}
    _copy_controls(dut, pll)
    _feed(dut, pll)

    while True:
        now_ps = get_sim_time("ps")
        limit_s = (min(list(falls.values()) + [end_ps, now_ps + 5000]) - offset) * 1e-12
        edge = pll.next_edge(limit_s)
        if edge is None:
            target = round(pll.time_s * 1e12) + offset
        else:
            target = round(edge[0] * 1e12) + offset
        target = max(target, now_ps + 1)
        if target > end_ps:
            if end_ps > now_ps:
                await Timer(end_ps - now_ps, "ps")
            return
        await Timer(target - now_ps, "ps")
        for name, when in list(falls.items()):
            if when <= target:
                signal[name].value = 0
                del falls[name]
        if edge is not None:
            name = edge[1]
            signal[name].value = 1
            falls[name] = target + max(round(period[name] * 0.5e12), 2)
            await Timer(1, "ps")
            if name == "div":
                period["div"] = pll.params.n / max(pll.frequency_hz, 1e9)
        _copy_controls(dut, pll)
        _feed(dut, pll)
