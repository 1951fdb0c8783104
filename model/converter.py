"""Letherm's behavioural model: the incremental converter run cycle by cycle over many parts
at once (one lane each), with the integrator's non-idealities, then the calibration, the trim
and CODE through the logic's own arithmetic (model.calibration).

It follows the SC integrator of "Precision behavioural modelling of circuit components for
data converters", section 2 (the op amp with finite dc gain A0, gain-bandwidth GBW, input
offset and slew rate; charge conservation at the virtual ground in each phase; exponential
settling that turns into slewing while the slope would exceed SR), one function an equation:

  transfer_target   charge conservation across phi2 (model.charge_balance: finite gain,
                    the OTA's offset, vcm_s's error, the top plates' net injection Q_inj)
  settle            the phase's settling toward that target: slewing at SR while the step
                    asks for more than SR, then exponential with tau = 1 / (2 pi beta GBW),
                    over the phase's real duration
  ktc_sigma         kT/C noise of the sampling capacitors, added to each transfer (seeded)
  decide            the comparator: bs = 1 when vint < vcm_s + its offset

Voltages in volts, capacitances in unit capacitors (Cu, whose value in farads the part
carries for kT/C). x = vint - vcm, as in model.charge_balance.
"""

from dataclasses import dataclass
import math

import numpy as np

from model import calibration as cal
from model.charge_balance import CALIBRATION, CONVERSION, _check, conserve

K_BOLTZMANN = 1.380649e-23
T_PHASE = 486e-9  # phi2 as the top plates see it: t2 closed from 509 to 995 ns of a 1 us cycle


@dataclass
class Part:
    """One part at one temperature and supply: every parameter the model takes. Arrays of equal
    length run one lane each (model.converter works on all lanes at once); scalars are shared."""

    vbe: object  # V, v(vbe1)
    dvbe: object  # V, v(vbe2) - v(vbe1)
    v_os: object  # V, the OTA's offset (vg - vcm with C_I under reset)
    vcms: object  # V, vcm_s - vcm
    cmp_os: object  # V, the comparator's offset (inn - inp at which its bit flips)
    a0: object  # V/V, the OTA's dc gain
    gbw: object  # Hz, the OTA's unity-gain frequency
    sr: object  # V/s, the OTA's slew rate (the slower direction)
    q_inj: object  # Cu V, the top plates' net injection into vg per transfer
    c_v: float = 2.0  # Cu
    c_a: float = 22.0
    c_i: float = 16.0
    c_p: float = 0.0  # Cu, wiring on vg and top outside the three capacitors
    cu: float = 50e-15  # F, the unit capacitor (for kT/C)
    temp_c: object = 25.0  # C, for kT/C

    def __post_init__(self):
        where = "Part"
        for name in ("vbe", "dvbe", "v_os", "vcms", "cmp_os", "a0", "gbw", "sr", "q_inj", "temp_c"):
            value = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{where}: {name} holds a value that is not a finite number")
            setattr(self, name, value)
        checks = {"vbe": (0.2, 1.2), "dvbe": (-0.2, 0.2), "v_os": (-0.1, 0.1), "vcms": (-0.1, 0.1),
                  "cmp_os": (-0.1, 0.1), "a0": (10.0, 1e9), "gbw": (1e5, 1e10), "sr": (1e5, 1e10),
                  "q_inj": (-1.0, 1.0), "temp_c": (-60.0, 150.0)}
        for name, (low, high) in checks.items():
            value = getattr(self, name)
            if np.any(value < low) or np.any(value > high):
                raise ValueError(f"{where}: {name} = {value} is out of range [{low}, {high}]")
        for name in ("c_v", "c_a", "c_i"):
            _check(name, getattr(self, name), 0.1, 1000.0, where)
        _check("c_p", self.c_p, 0.0, 1000.0, where)
        _check("cu", self.cu, 1e-16, 1e-12, where)

    @property
    def alpha(self):
        return self.c_a / self.c_v

    @property
    def vref(self):
        return self.vbe + self.alpha * self.dvbe

    @property
    def beta(self):
        """The feedback factor in phi2: C_I against everything on vg."""
        return self.c_i / (self.c_i + self.c_v + self.c_a + self.c_p)

    @property
    def tau(self):
        return 1.0 / (2 * math.pi * self.beta * self.gbw)

    @property
    def lanes(self):
        """The lanes' shape: one lane a temperature (or supply) where the parameters are arrays."""
        return np.broadcast(self.vbe, self.dvbe, self.v_os, self.vcms, self.cmp_os, self.a0, self.gbw, self.sr,
                            self.q_inj, self.temp_c).shape or (1,)

    def ideal_count(self, n):
        """N VBE / VREF: the count of an offset-free converter with this part's VBE, dVBE and alpha."""
        return n * self.vbe / self.vref


def transfer_target(part, x, bs, mode):
    """Where phi2 takes x once settled: charge conservation on vg (model.charge_balance.conserve,
    which Integrator.transfer takes too), for every lane at once."""
    if mode == CONVERSION:  # bs = 1: C_V vbe1 -> ground; bs = 0: C_A vbe1 -> vbe2
        bottom = np.where(bs, -part.c_v * part.vbe, part.c_a * part.dvbe)
    elif mode == CALIBRATION:  # bs = 1: C_V vbe1 -> ground; bs = 0: C_V ground -> vbe1
        bottom = np.where(bs, -part.c_v * part.vbe, part.c_v * part.vbe)
    else:
        raise ValueError(f"transfer_target: mode {mode!r} is neither {CONVERSION!r} nor {CALIBRATION!r}")
    return conserve(x, bottom, part.c_v, part.c_a, part.c_i, part.c_p, part.a0, part.vcms, part.v_os, part.q_inj)


def settle(x, target, tau, sr, t=T_PHASE):
    """The output after a phase of length t from x toward target: linear settling with time
    constant tau, which slews at sr while |target - x| / tau > sr (the paper's current limit),
    then settles exponentially from the point where the slope falls to sr."""
    step = target - x
    size = np.abs(step)
    t_slew = np.maximum(size / sr - tau, 0.0)  # the time spent slewing
    linear = step * np.exp(-t / tau)
    slewing = np.sign(step) * np.where(t_slew >= t, size - sr * t, sr * tau * np.exp(-(t - t_slew) / tau))
    left = np.where(t_slew > 0.0, slewing, linear)
    return target - left


def ktc_sigma(part):
    """The rms of x added by one transfer: kT/C of the sampled top plates, C_V + C_A, once as
    phi1 samples them and once as phi2 transfers them, referred to C_I: sqrt(2 k T C_s) / C_I."""
    c_s = (part.c_v + part.c_a) * part.cu
    return np.sqrt(2 * K_BOLTZMANN * (part.temp_c + 273.15) * c_s) / (part.c_i * part.cu)


def decide(part, x):
    """The comparator: bs = 1 when vint < vcm_s + offset, i.e. x < vcms + cmp_os."""
    return (x < part.vcms + part.cmp_os).astype(np.int64)


@dataclass
class RunResult:
    """Per lane: the count of bs = 0, the residue V_res = x_0 - x_N, and bs_N+1; with trace, x
    after the reset and after each transfer (shape (n + 1,) + lanes)."""

    d: np.ndarray
    v_res: np.ndarray
    next_bit: np.ndarray
    x_end: np.ndarray
    x: np.ndarray = None


def run(part, n, mode, first_bit, rng, noise=True, lanes=None, trace=False):
    """One incremental run of n cycles on every lane: C_I reset in cycle 1's phi1, after the
    decision that is bit 1 (design review L1). Under reset rs joins vint to vg, so x starts at
    the OTA's offset as extracted (vg - vcm in that state, its finite gain included). With noise
    off, rng is not used (None will do)."""
    _check("n", n, 1, 1 << 20, "run")
    if int(n) != n:
        raise ValueError(f"run: n = {n!r} is not a whole number of cycles")
    lanes = lanes if lanes is not None else part.lanes
    x0 = np.broadcast_to(part.v_os, lanes).astype(float)
    x = x0.copy()
    bs = np.broadcast_to(np.asarray(first_bit, dtype=np.int64), lanes).copy()
    if np.any((bs != 0) & (bs != 1)):
        raise ValueError(f"run: first_bit = {first_bit!r} is not 0 or 1")
    d = np.zeros(lanes, dtype=np.int64)
    sigma = ktc_sigma(part) if noise else 0.0
    tau = part.tau
    path = [x0.copy()] if trace else None
    for k in range(int(n)):
        if k:
            bs = decide(part, x)
        d += 1 - bs
        x = settle(x, transfer_target(part, x, bs, mode), tau, part.sr)
        if noise:
            x = x + rng.normal(0.0, 1.0, lanes) * sigma
        if trace:
            path.append(x.copy())
    return RunResult(d=d, v_res=x0 - x, next_bit=decide(part, x), x_end=x,
                     x=np.array(path) if trace else None)


def fine_count(part, result, n):
    """The count refined by the residue: D - (C_I/C_V) V_res / VREF (architecture, "Principle and
    signs"), the count of a converter with no quantisation."""
    return result.d - (part.c_i / part.c_v) * result.v_res / part.vref


@dataclass
class Calibration:
    """What a power-up calibration leaves in the logic, per lane: D_c, hb, D1 and C16."""

    d_c: np.ndarray
    hb: np.ndarray
    d1: np.ndarray
    c16: np.ndarray
    first: RunResult  # the first conversion (D1), whose CODE the logic publishes


def calibrate(part, n, rng, first_bit=None, noise=True):
    """The logic's power-up sequence: the calibration run (its bit 1 is the comparator's decision
    on C_I's reset level), the half step bs_N+1, the first conversion D1 (its bit 1 is bs_N+1),
    and the correction C16 of model.calibration (three passes), lane by lane. D1's own half-step
    bit, which its CODE takes, is first.next_bit."""
    shape = part.lanes
    if first_bit is None:
        x0 = np.broadcast_to(part.v_os, shape)
        first_bit = decide(part, x0)
    c = run(part, n, CALIBRATION, first_bit, rng, noise, shape)
    first = run(part, n, CONVERSION, c.next_bit, rng, noise, shape)
    c16 = np.array([cal.correction16(int(a), int(b), int(e), n) for a, b, e in zip(c.d, c.next_bit, first.d)])
    return Calibration(d_c=c.d, hb=c.next_bit, d1=first.d, c16=c16, first=first)


def codes(d, hb, c16, trim16, n):
    """CODE lane by lane, by the logic's arithmetic (model.calibration.code): d the counts, hb
    each conversion's own bs_N+1 (RunResult.next_bit), c16 the calibration's correction, trim16
    the trim in sixteenths of a code; hb, c16 and trim16 broadcast against d."""
    d = np.atleast_1d(d)
    return np.array([cal.code(int(a), int(h), int(c), int(t), n) for a, h, c, t in
                     zip(d, np.broadcast_to(hb, d.shape), np.broadcast_to(c16, d.shape),
                         np.broadcast_to(trim16, d.shape))])
