"""The model (model.converter.run with noise off, on model.charge_balance's transfer equation)
against hand-worked cases of the architecture's equations."""

import numpy as np
import pytest

from model import charge_balance as cb
from model import converter as mc


def part(**changes):
    """An ideal part: no offsets, a gain and a bandwidth so large that each transfer settles
    to its charge-balance target exactly, the drawn ratios 2:22:16."""
    values = dict(vbe=0.6, dvbe=0.05, v_os=0.0, vcms=0.0, cmp_os=0.0, a0=1e9, gbw=1e10, sr=1e10, q_inj=0.0,
                  c_v=2.0, c_a=22.0, c_i=16.0, c_p=0.0, cu=50e-15, temp_c=25.0)
    values.update(changes)
    return mc.Part(**values)


def run(p, n, mode=mc.CONVERSION, first_bit=0):
    return mc.run(p, n, mode, first_bit, None, noise=False, trace=True)


def test_eight_cycles_by_hand():
    # VBE = 0.6 V, dVBE = 50 mV, C_V:C_A:C_I = 2:22:16, x0 = 0, comparator bs = 1 when x < 0.
    # Steps: -VBE raises x by 0.6*2/16 = 75 mV; +alpha dVBE lowers it by 0.05*22/16 = 68.75 mV.
    # Worked by hand: x = 0 -> bs 0 -> -68.75 -> bs 1 -> 6.25 -> bs 0 -> -62.5 -> bs 1 -> 12.5
    #                 -> bs 0 -> -56.25 -> bs 1 -> 18.75 -> bs 0 -> -50 -> bs 1 -> 25 (mV)
    r = run(part(), 8)
    assert r.d[0] == 4
    assert r.x[:, 0] == pytest.approx([0, -0.06875, 0.00625, -0.0625, 0.0125, -0.05625, 0.01875, -0.05, 0.025], abs=1e-7)
    assert r.v_res[0] == pytest.approx(-0.025, abs=1e-7)
    assert r.next_bit[0] == 0
    # (C_I/C_V) V_res = D VREF - N VBE: 8 * -0.025 = 4 * 1.15 - 8 * 0.6 = -0.2
    assert 8 * r.v_res[0] == pytest.approx(r.d[0] * cb.vref(0.6, 0.05, 11) - 8 * 0.6, abs=1e-6)
    assert cb.estimate(r.d[0], 8, r.v_res[0], 0.6, 0.05, 2, 22, 16) == pytest.approx(0.6, abs=1e-7)


def test_forced_first_bit():
    # bit 1 forced to 1 (x rises by 75 mV from 0), then 75 and 6.25 mV lie above 0: bits 1, 0, 0
    r = run(part(), 3, first_bit=1)
    assert r.d[0] == 2 and r.x[1, 0] == pytest.approx(0.075, abs=1e-7)
    assert run(part(), 3, first_bit=0).d[0] == 2  # bits 0, 1, 0


def test_calibration_is_mid_scale_without_offset():
    r = run(part(vbe=0.65, dvbe=0.054), 64, mc.CALIBRATION)
    assert r.d[0] == 32
    assert cb.offset_from_calibration(r.d[0], 64, r.v_res[0], 0.65, 2, 16) == pytest.approx(0.0, abs=1e-6)


def test_calibration_recovers_an_offset():
    # vg 1 mV above vcm: each transfer takes (C_V + C_A) * 1 mV from C_I, as a "-VBE" of 12 mV would,
    # so V_os on C_V is -12 mV and D_c = N/2 - N V_os / (2 VBE) lies above mid-scale. The run starts at
    # x0 = v_os; the residue is taken from there.
    r = run(part(vbe=0.65, dvbe=0.054, v_os=1e-3), 64, mc.CALIBRATION)
    assert cb.offset_from_calibration(r.d[0], 64, r.v_res[0], 0.65, 2, 16) == pytest.approx(-12e-3, rel=1e-5)
    assert r.d[0] > 32
    # Charge injected into vg acts the other way: V_os = +Q_inj / C_V.
    r = run(part(vbe=0.65, dvbe=0.054, q_inj=2 * 5e-3), 64, mc.CALIBRATION)
    assert cb.offset_from_calibration(r.d[0], 64, r.v_res[0], 0.65, 2, 16) == pytest.approx(5e-3, rel=1e-5)


def test_estimate_holds_for_any_length_and_any_comparator_offset():
    # The comparator's offset moves where the residue lies, not the estimate from count and residue.
    for n in (16, 64, 1024):
        for cmp_os in (0.0, 0.03, -0.02):
            r = run(part(vbe=0.65, dvbe=0.054, cmp_os=cmp_os), n)
            assert cb.estimate(r.d[0], n, r.v_res[0], 0.65, 0.054, 2, 22, 16) == pytest.approx(0.65, abs=1e-7)
            assert 0 < r.d[0] < n


def test_the_transfer_equation_with_every_term():
    # conserve against the equation in model.charge_balance's header, worked out by hand:
    # A = 1000, C_p = 3, x = 20 mV, bottom = -1.3 (C_V VBE), vcm_s - vcm = -0.1 mV, V_os = 0.4 mV,
    # Q = -7.5e-4: x' = (x (16.016 + 0.003) + 1.3 - 24 (-0.5e-3) + 7.5e-4) / (16.019 + 0.024).
    got = cb.conserve(0.02, -1.3, 2.0, 22.0, 16.0, 3.0, 1000.0, -0.1e-3, 0.4e-3, -7.5e-4)
    want = (0.02 * 16.019 + 1.3 + 24 * 0.5e-3 + 7.5e-4) / 16.043
    assert got == pytest.approx(want, rel=1e-12)


def test_finite_gain_leaks():
    # Finite gain shrinks each transfer by about (C_V + C_A + C_I)/(A C_I): the estimate moves a little.
    ideal = run(part(vbe=0.65, dvbe=0.054), 64)
    leaky = run(part(vbe=0.65, dvbe=0.054, a0=10 ** (60 / 20)), 64)
    assert leaky.x[-1, 0] != ideal.x[-1, 0]
    assert abs(leaky.x[1, 0] - ideal.x[1, 0]) < 2.5e-3 * abs(ideal.x[1, 0])
    assert abs(leaky.x[1, 0] - ideal.x[1, 0]) > 0.5e-3 * abs(ideal.x[1, 0])


@pytest.mark.parametrize("kwargs, says", [
    ({"a0": 0.5}, "a0"), ({"c_v": -1}, "c_v"), ({"v_os": 2.0}, "v_os"), ({"c_a": float("nan")}, "c_a"),
    ({"q_inj": np.array([0.0, 3.0])}, "q_inj"), ({"sr": np.array([1e7, float("nan")])}, "sr"),
    ({"cmp_os": 0.5}, "cmp_os"),
])
def test_bad_parameters_are_refused(kwargs, says):
    with pytest.raises(ValueError, match=says):
        part(**kwargs)


def test_bad_run_inputs_are_refused():
    with pytest.raises(ValueError, match="whole number"):
        mc.run(part(), 8.5, mc.CONVERSION, 0, None, noise=False)
    with pytest.raises(ValueError, match="mode"):
        mc.run(part(), 8, "nokit", 0, None, noise=False)
    with pytest.raises(ValueError, match="first_bit"):
        mc.run(part(), 8, mc.CONVERSION, 2, None, noise=False)


def test_terms_as_arrays_run_one_lane_each():
    # Q_inj, the comparator's offset and the slew rate per lane, as part_at gives them over temperature.
    p = part(vbe=0.65, dvbe=0.054, q_inj=np.array([0.0, 2 * 5e-3]), cmp_os=np.array([0.0, 0.01]),
             sr=np.array([5e9, 9e9]))
    assert p.lanes == (2,)
    r = run(p, 64, mc.CALIBRATION)
    assert cb.offset_from_calibration(r.d[1], 64, r.v_res[1], 0.65, 2, 16) == pytest.approx(5e-3, rel=1e-5)
    assert cb.offset_from_calibration(r.d[0], 64, r.v_res[0], 0.65, 2, 16) == pytest.approx(0.0, abs=1e-6)


def test_two_passes_stay_within_the_documented_bound_of_the_exact_correction():
    # model.calibration: C = k D1 (1 - k) differs from the exact k D1 / (1 + k) by about k^3 D1,
    # under 0.1 code for |k| up to 0.045; C16 adds at most 1/16 of truncation. Both signs of k,
    # both half-step bits and a D1 near full scale.
    from model import calibration as cal
    n = 1024
    for d_c in (490, 500, 512, 524, 534):  # k from -0.043 to +0.043
        for hb in (0, 1):
            k = cal.scale(d_c, hb, n) / (2.0 * n)
            assert abs(k) <= 0.045
            for d1 in (300, 600, 1000):
                err = cal.correction16(d_c, hb, d1, n) / 16.0 - cal.exact_correction(d_c, hb, d1, n)
                assert abs(err) <= 0.1 + 1 / 16
    # outside the bound, k = -0.09 (D_c = 466), the third-order term passes 0.1 code
    assert abs(cal.correction16(466, 0, 1000, n) / 16.0 - cal.exact_correction(466, 0, 1000, n)) > 0.1
