# ======================================================================
# loop.py  Linear phase-domain model of the charge-pump loop
# ======================================================================
"""Continuous-time approximation of the WHIRL loop.

The pump and filter give a transimpedance Z(s) from pump current to vtune,

    Z(s) = 1 / (s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3))

where R3 and C3 are the oscillator's load on vtune. Without it (C3 = 0)

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)),   Cs = C1 C2 / (C1 + C2)

The oscillator follows the voltage on C3, the varactors' gate-to-channel
voltage, so the open-loop gain from reference phase to divided phase is

    G(s) = Icp / (2 pi) * Z(s) * H(s) * 2 pi Kvco / (s N) = Icp Kvco Z(s) H(s) / (s N)

with H(s) = 1 / (1 + s R3 C3) and Kvco in Hz/V.  The closed-loop transfer
to the output is N G / (1 + G).
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    icp: float = 200e-6      # A
    r1: float = 19e3         # ohm
    c1: float = 40e-12       # F
    c2: float = 1.33e-12     # F
    kvco: float = 70e6       # Hz/V
    n: int = 24
    fref: float = 100e6      # Hz
    r3: float = 0.0          # ohm
    c3: float = 0.0          # F
    gear_icp: float = 4.0    # pump current in gear over the normal current
    gear_r1: float = 0.5     # R1 in gear over the normal R1

    def impedance(self, s):
        admittance = (s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1)
                      + s * self.c3 / (1 + s * self.r3 * self.c3))
        return 1 / admittance

    def control(self, s):
        """Transfer from vtune to the varactors' control voltage."""
        return 1 / (1 + s * self.r3 * self.c3)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(s) * self.control(s) / (s * self.n)

    def closed_loop(self, f):
        g = self.open_loop(f)
        return g / (1 + g)

    def crossover_hz(self):
        f = np.logspace(4, 9, 20001)
        mag = np.abs(self.open_loop(f))
        index = np.nonzero(mag < 1)[0][0]
        return float(f[index])

    def phase_margin_deg(self):
        g = self.open_loop(self.crossover_hz())
        return float(180 + np.degrees(np.angle(g)))

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency of the phase transfer."""
        f = np.logspace(4, 9, 20001)
        mag = np.abs(self.closed_loop(f))
        index = np.nonzero(mag < 1 / np.sqrt(2))[0][0]
        return float(f[index])

    def peaking_db(self):
        f = np.logspace(4, 9, 20001)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(f)))))

    def zero_hz(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)

    def pole_hz(self):
        """C2 pole, with the load's C3 taken beside C2."""
        shunt = self.c2 + self.c3
        series = self.c1 * shunt / (self.c1 + shunt)
        return 1 / (2 * np.pi * self.r1 * series)

    def geared(self):
        """The loop in gear: pump current times gear_icp, R1 times gear_r1."""
        return Loop(self.icp * self.gear_icp, self.r1 * self.gear_r1, self.c1, self.c2,
                    self.kvco, self.n, self.fref, self.r3, self.c3, self.gear_icp, self.gear_r1)


def phase_step(loop, step, duration, dt=50e-12):
    """Divided-edge offset after a reference phase step, pump averaged.

    The offset is the divided edge minus the reference edge (positive when
    the divided edge lags).  A reference delayed by step starts it at -step.
    Returns (times, offsets)."""
    count = int(round(duration / dt))
    times = np.arange(count + 1) * dt
    offsets = np.empty(count + 1)
    vtune = vzero = vload = 0.0
    offset = -step
    for index in range(count + 1):
        offsets[index] = offset
        current = loop.icp * loop.fref * offset
        through = (vtune - vzero) / loop.r1
        loaded = (vtune - vload) / loop.r3 if loop.c3 else 0.0
        vtune += dt * (current - through - loaded) / loop.c2
        vzero += dt * through / loop.c1
        vload += dt * loaded / loop.c3 if loop.c3 else 0.0
        control = vload if loop.c3 else vtune
        offset -= dt * loop.kvco * control / (loop.n * loop.fref)
    return times, offsets


def gear_response(loop, offset, vtune_error, gear_cycles, duration, dt=50e-12):
    """Offset from a start offset and a held vtune error, geared for a count.

    vtune_error is the preset level minus the lock point, held on both
    capacitors at the start. Gear runs for gear_cycles reference cycles,
    then the nominal loop takes over with its state unchanged.
    Returns (times, offsets)."""
    geared = loop.geared()
    gear_end = gear_cycles / loop.fref
    count = int(round(duration / dt))
    times = np.arange(count + 1) * dt
    offsets = np.empty(count + 1)
    vtune = vzero = vload = vtune_error
    for index in range(count + 1):
        offsets[index] = offset
        active = geared if times[index] < gear_end else loop
        current = active.icp * active.fref * offset
        through = (vtune - vzero) / active.r1
        loaded = (vtune - vload) / active.r3 if active.c3 else 0.0
        vtune += dt * (current - through - loaded) / active.c2
        vzero += dt * through / active.c1
        vload += dt * loaded / active.c3 if active.c3 else 0.0
        control = vload if active.c3 else vtune
        offset -= dt * active.kvco * control / (active.n * active.fref)
    return times, offsets


def gear_departure(loop, offset, vtune_error, gear_cycles, tail=1e-6):
    """Largest offset left once gear has dropped."""
    gear_end = gear_cycles / loop.fref
    times, offsets = gear_response(loop, offset, vtune_error, gear_cycles, gear_end + tail)
    return float(np.max(np.abs(offsets[times >= gear_end])))


def gear_cycles(loops, starts, tolerance, step=10, limit=1000):
    """Smallest count, in steps of step cycles, that leaves every start within tolerance.

    starts holds (offset, vtune_error) pairs, tried on every loop."""
    for cycles in range(step, limit + 1, step):
        if all(gear_departure(loop, offset, error, cycles) <= tolerance
               for loop in loops for offset, error in starts):
            return cycles
    raise ValueError(f"no gear count up to {limit} cycles settles within {tolerance:g} s")


def summary(loop):
    return {
        "crossover_mhz": loop.crossover_hz() / 1e6,
        "phase_margin_deg": loop.phase_margin_deg(),
        "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
        "peaking_db": loop.peaking_db(),
        "zero_khz": loop.zero_hz() / 1e3,
        "pole_mhz": loop.pole_hz() / 1e6,
    }


if __name__ == "__main__":
    for name, loop in (("nominal", Loop()), ("gear", Loop().geared())):
        print(name, ", ".join(f"{key} = {value:.3g}" for key, value in summary(loop).items()))
