"""Letherm first-cut model: the charge-balance equations of the incremental
switched-capacitor converter, one cycle at a time.

It follows the architecture's "Principle and signs" and the SC integrator of
"Precision behavioural modelling of circuit components for data converters",
section 2 (charge conservation at each phase, finite gain). Voltages in volts,
capacitances in any one unit (unit capacitors by default).

Integrator state: x = vint - vcm. Each cycle k:
  phi1 (sample): the top plates of C_V and C_A sit on vcm_s, their bottom
      plates on Vb1; the OTA holds x with C_I alone.
  phi2 (transfer): the top plates join vg, the bottom plates go to Vb2.
Charge on the isolated vg node (C_I's plate, the top plates, C_p) is conserved
across phi2; with vg = vcm + V_os - x/A:

  x' (C_I (1 + 1/A) + (C_s + C_p)/A) = x (C_I (1 + 1/A) + C_p/A)
        - sum_j C_j (Vb2_j - Vb1_j) - C_s (vcm_s - vcm - V_os) - Q_inj

where C_s = C_V + C_A is every top plate (all of them switch every cycle, in
both modes), C_j the capacitors whose bottom plate moves. With A -> infinity:
bs = 1 (conversion): x' = x + (C_V/C_I) VBE           ("-VBE")
bs = 0 (conversion): x' = x - (C_A/C_I) dVBE          ("+alpha dVBE")
bs = 1 (calibration): x' = x + (C_V/C_I) VBE
bs = 0 (calibration): x' = x - (C_V/C_I) VBE
The comparator (inp = vcm, inn = vint) gives bs = 1 when x < V_cmp.

Over N cycles, D the count of bs = 0 and V_res = x_0 - x_N:
  (C_I/C_V) V_res = D VREF - N VBE,   VREF = VBE + alpha dVBE,  alpha = C_A/C_V
  input estimate  VBE_hat = (D VREF - (C_I/C_V) V_res) / N
"""

from dataclasses import dataclass, field
import math

import numpy as np

CONVERSION = "conversion"
CALIBRATION = "calibration"


def _check(name, value, low, high, where):
    """Refuse a parameter outside its range, saying what and where."""
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) and value != math.inf:
        raise ValueError(f"{where}: {name} = {value!r} is not a number")
    if not low <= value <= high:
        raise ValueError(f"{where}: {name} = {value!r} is out of range [{low}, {high}]")


@dataclass
class Integrator:
    """The integrator's element values (capacitances in unit capacitors by default)."""

    c_v: float = 2.0  # C_V = 2 Cu
    c_a: float = 22.0  # C_A = 22 Cu, alpha = C_A/C_V = 11
    c_i: float = 16.0  # C_I = 16 Cu
    c_p: float = 0.0  # parasitic capacitance on vg, same unit
    a0: float = math.inf  # OTA dc gain (V/V); inf is the ideal integrator
    v_os: float = 0.0  # OTA input offset (V), vg = vcm + v_os at x = 0
    q_inj: float = 0.0  # charge injected into vg each transfer, in (unit of c) * V
    vcm_s_err: float = 0.0  # vcm_s - vcm (V) at the end of phi1
    v_cmp: float = 0.0  # comparator threshold on x (its offset, V)

    def __post_init__(self):
        where = "Integrator"
        for name in ("c_v", "c_a", "c_i"):
            _check(name, getattr(self, name), 1e-18, 1e6, where)
        _check("c_p", self.c_p, 0.0, 1e6, where)
        _check("a0", self.a0, 1.0, math.inf, where)
        for name in ("v_os", "vcm_s_err", "v_cmp"):
            _check(name, getattr(self, name), -0.5, 0.5, where)
        _check("q_inj", self.q_inj, -1e6, 1e6, where)

    @property
    def alpha(self):
        return self.c_a / self.c_v

    def injection(self, x, x_next):
        """Q_inj from one transfer in which no bottom plate moves: the charge that takes x to
        x_next, by the transfer equation solved for Q_inj (the offsets and A are this
        integrator's). Used on short extraction runs with every bottom plate held at one level."""
        g = 1.0 / self.a0
        c_s = self.c_v + self.c_a
        kept = self.c_i * (1.0 + g) + self.c_p * g
        return x * kept - c_s * (self.vcm_s_err - self.v_os) - x_next * (kept + c_s * g)

    def transfer(self, x, moved):
        """x after one phi2. moved: list of (C_j, Vb1_j, Vb2_j) for the bottom plates that the cycle uses."""
        bottom = sum(c * (vb2 - vb1) for c, vb1, vb2 in moved)
        return conserve(x, bottom, self.c_v, self.c_a, self.c_i, self.c_p, self.a0, self.vcm_s_err, self.v_os, self.q_inj)


def conserve(x, bottom, c_v, c_a, c_i, c_p, a0, vcm_s_err, v_os, q_inj):
    """x after one phi2 by charge conservation on vg (the module's transfer equation), given the
    bottom plates' step bottom = sum_j C_j (Vb2_j - Vb1_j). Works on numbers and on numpy arrays
    alike: Integrator.transfer and model.converter (every lane at once) both take it."""
    g = 1.0 / a0
    c_s = c_v + c_a
    kept = c_i * (1.0 + g) + c_p * g
    top = c_s * (vcm_s_err - v_os)
    return (x * kept - bottom - top - q_inj) / (kept + c_s * g)


def bottom_plates(mode, bs, vbe, dvbe, integ):
    """The (C, Vb1, Vb2) of each bottom plate in one cycle (architecture's truth table)."""
    vbe2 = vbe + dvbe
    if mode == CONVERSION:
        if bs:  # C_V: vbe1 -> ground; C_A stays on vbe1
            return [(integ.c_v, vbe, 0.0), (integ.c_a, vbe, vbe)]
        return [(integ.c_v, 0.0, 0.0), (integ.c_a, vbe, vbe2)]  # C_A: vbe1 -> vbe2
    if mode == CALIBRATION:  # C_A's bottom rests on vbe2 (lt_phases), C_V follows the bit
        if bs:
            return [(integ.c_v, vbe, 0.0), (integ.c_a, vbe2, vbe2)]
        return [(integ.c_v, 0.0, vbe), (integ.c_a, vbe2, vbe2)]
    raise ValueError(f"bottom_plates: mode {mode!r} is neither {CONVERSION!r} nor {CALIBRATION!r}")


@dataclass
class Run:
    """One incremental run: the bits, the state after each transfer, the count and the residue."""

    mode: str
    bits: list = field(default_factory=list)  # bs of cycles 1..N
    x: list = field(default_factory=list)  # x_0 (after reset) .. x_N
    next_bit: int = 0  # bs_N+1, the comparator's decision on x_N

    @property
    def n(self):
        return len(self.bits)

    @property
    def d(self):
        """D: the count of bs = 0 cycles."""
        return self.bits.count(0)

    @property
    def v_res(self):
        """V_res = vint(after reset) - vint(after the N-th phi2)."""
        return self.x[0] - self.x[-1]


def run(n, vbe, dvbe, integ=None, mode=CONVERSION, x0=0.0, first_bit=None):
    """Run n cycles from x0. first_bit forces bit 1 (the transistor run's own,
    decided before its reset); later bits come from the model's comparator."""
    integ = integ or Integrator()
    where = f"run({mode})"
    _check("n", n, 1, 1 << 20, where)
    if int(n) != n:
        raise ValueError(f"{where}: n = {n!r} is not a whole number of cycles")
    _check("vbe", vbe, 0.2, 1.2, where)
    _check("dvbe", dvbe, 0.0, 0.2, where)
    _check("x0", x0, -1.0, 1.0, where)
    if first_bit not in (None, 0, 1):
        raise ValueError(f"{where}: first_bit = {first_bit!r} is not 0, 1 or None")
    out = Run(mode, [], [x0])
    x = x0
    for k in range(int(n)):
        bs = int(x < integ.v_cmp) if k > 0 or first_bit is None else first_bit
        x = integ.transfer(x, bottom_plates(mode, bs, vbe, dvbe, integ))
        out.bits.append(bs)
        out.x.append(x)
    out.next_bit = int(x < integ.v_cmp)
    return out


def vref(vbe, dvbe, alpha):
    """VREF = VBE + alpha dVBE."""
    return vbe + alpha * dvbe


def estimate(d, n, v_res, vbe, dvbe, c_v, c_a, c_i):
    """The input estimate from count and residue: (D VREF - (C_I/C_V) V_res) / N."""
    return (d * vref(vbe, dvbe, c_a / c_v) - (c_i / c_v) * v_res) / n


def code(d, n):
    """First-cut code, before calibration and trim: N - D (rises with temperature)."""
    return n - d


def offset_from_calibration(d_c, n, v_res, vbe, c_v, c_i):
    """The offset, referred to C_V, that a calibration run shows by its count and residue.

    Each cycle adds delta to x; D_c = N/2 - N V_os / (2 VBE) with V_os = -(C_I/C_V) delta, so
    an OTA offset v_os gives V_os = -(C_V + C_A)/C_V v_os = -12 v_os, and an injected charge
    Q_inj gives +Q_inj/C_V (the architecture's V_os ~ 12 V_os,OTA + Q_inj/C_V, in magnitude).
      V_os = ((C_I/C_V) V_res + VBE (N - 2 D_c)) / N
    """
    return ((c_i / c_v) * v_res + vbe * (n - 2 * d_c)) / n
