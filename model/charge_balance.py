"""Letherm's transfer equation: charge conservation on the summing node of the incremental
switched-capacitor converter across one transfer, and the readings that follow from the
count and the residue. model.converter runs the converter cycle by cycle with it (the one
model: the temperature rows and the 64-cycle transistor runs both judge model.converter.run).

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
The comparator (inp = vcm_s, inn = vint) gives bs = 1 when x is below its threshold.

Over N cycles, D the count of bs = 0 and V_res = x_0 - x_N:
  (C_I/C_V) V_res = D VREF - N VBE,   VREF = VBE + alpha dVBE,  alpha = C_A/C_V
  input estimate  VBE_hat = (D VREF - (C_I/C_V) V_res) / N
"""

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


def conserve(x, bottom, c_v, c_a, c_i, c_p, a0, vcm_s_err, v_os, q_inj):
    """x after one phi2 by charge conservation on vg (the module's transfer equation), given the
    bottom plates' step bottom = sum_j C_j (Vb2_j - Vb1_j). Works on numbers and on numpy arrays
    alike: model.converter (every lane at once) and the benches' injection solve (benches/afe_terms.py)
    both take it."""
    g = 1.0 / a0
    c_s = c_v + c_a
    kept = c_i * (1.0 + g) + c_p * g
    top = c_s * (vcm_s_err - v_os)
    return (x * kept - bottom - top - q_inj) / (kept + c_s * g)


def vref(vbe, dvbe, alpha):
    """VREF = VBE + alpha dVBE."""
    return vbe + alpha * dvbe


def estimate(d, n, v_res, vbe, dvbe, c_v, c_a, c_i):
    """The input estimate from count and residue: (D VREF - (C_I/C_V) V_res) / N."""
    return (d * vref(vbe, dvbe, c_a / c_v) - (c_i / c_v) * v_res) / n


def offset_from_calibration(d_c, n, v_res, vbe, c_v, c_i):
    """The offset, referred to C_V, that a calibration run shows by its count and residue.

    Each cycle adds delta to x; D_c = N/2 - N V_os / (2 VBE) with V_os = -(C_I/C_V) delta, so
    an OTA offset v_os gives V_os = -(C_V + C_A)/C_V v_os = -12 v_os, and an injected charge
    Q_inj gives +Q_inj/C_V (the architecture's V_os ~ 12 V_os,OTA + Q_inj/C_V, in magnitude).
      V_os = ((C_I/C_V) V_res + VBE (N - 2 D_c)) / N
    """
    return ((c_i / c_v) * v_res + vbe * (n - 2 * d_c)) / n
