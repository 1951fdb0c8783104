"""The first-cut model against hand-worked cases of the architecture's equations."""

import math

import pytest

from model import charge_balance as cb


def test_eight_cycles_by_hand():
    # VBE = 0.6 V, dVBE = 50 mV, C_V:C_A:C_I = 2:22:16, x0 = 0, comparator bs = 1 when x < 0.
    # Steps: -VBE raises x by 0.6*2/16 = 75 mV; +alpha dVBE lowers it by 0.05*22/16 = 68.75 mV.
    # Worked by hand: x = 0 -> bs 0 -> -68.75 -> bs 1 -> 6.25 -> bs 0 -> -62.5 -> bs 1 -> 12.5
    #                 -> bs 0 -> -56.25 -> bs 1 -> 18.75 -> bs 0 -> -50 -> bs 1 -> 25 (mV)
    r = cb.run(8, 0.6, 0.05)
    assert r.bits == [0, 1, 0, 1, 0, 1, 0, 1]
    assert r.d == 4
    assert r.x[-1] == pytest.approx(0.025)
    assert r.v_res == pytest.approx(-0.025)
    assert r.next_bit == 0
    # (C_I/C_V) V_res = D VREF - N VBE: 8 * -0.025 = 4 * 1.15 - 8 * 0.6 = -0.2
    assert 8 * r.v_res == pytest.approx(r.d * cb.vref(0.6, 0.05, 11) - 8 * 0.6)
    assert cb.estimate(r.d, 8, r.v_res, 0.6, 0.05, 2, 22, 16) == pytest.approx(0.6)


def test_forced_first_bit():
    r = cb.run(3, 0.6, 0.05, first_bit=1)
    assert r.bits[0] == 1 and r.x[1] == pytest.approx(0.075)


def test_calibration_is_mid_scale_without_offset():
    r = cb.run(64, 0.65, 0.054, mode=cb.CALIBRATION)
    assert r.d == 32
    assert cb.offset_from_calibration(r.d, 64, r.v_res, 0.65, 2, 16) == pytest.approx(0.0, abs=1e-12)


def test_calibration_recovers_an_offset():
    # vg 1 mV above vcm: each transfer takes (C_V + C_A) * 1 mV from C_I, as a "-VBE" of 12 mV would,
    # so V_os on C_V is -12 mV and D_c = N/2 - N V_os / (2 VBE) lies above mid-scale.
    integ = cb.Integrator(v_os=1e-3)
    r = cb.run(64, 0.65, 0.054, integ, mode=cb.CALIBRATION)
    assert cb.offset_from_calibration(r.d, 64, r.v_res, 0.65, 2, 16) == pytest.approx(-12e-3, rel=1e-9)
    assert r.d > 32
    # Charge injected into vg acts the other way: V_os = +Q_inj / C_V.
    r = cb.run(64, 0.65, 0.054, cb.Integrator(q_inj=2 * 5e-3), mode=cb.CALIBRATION)
    assert cb.offset_from_calibration(r.d, 64, r.v_res, 0.65, 2, 16) == pytest.approx(5e-3, rel=1e-9)


def test_estimate_holds_for_any_length():
    for n in (16, 64, 1024):
        r = cb.run(n, 0.65, 0.054, x0=0.01)
        assert cb.estimate(r.d, n, r.v_res, 0.65, 0.054, 2, 22, 16) == pytest.approx(0.65, abs=1e-12)
        assert 0 < r.d < n


def test_injection_inverts_the_transfer():
    # A transfer with no bottom plate moving, run forward with a known Q_inj, gives that Q_inj back,
    # with the offsets and the finite gain in place; a sign error would give -Q_inj.
    integ = cb.Integrator(a0=10 ** (70 / 20), v_os=0.4e-3, vcm_s_err=-0.1e-3, q_inj=-7.5e-4)
    x0 = 0.02
    x1 = integ.transfer(x0, [(integ.c_v, 0.0, 0.0), (integ.c_a, 0.0, 0.0)])
    assert integ.injection(x0, x1) == pytest.approx(-7.5e-4, rel=1e-9)
    assert cb.Integrator(a0=integ.a0, v_os=integ.v_os, vcm_s_err=integ.vcm_s_err).injection(x0, x1) == pytest.approx(-7.5e-4, rel=1e-9)


def test_finite_gain_leaks():
    # Finite gain shrinks each transfer by about (C_V + C_A + C_I)/(A C_I): the estimate moves a little.
    ideal = cb.run(64, 0.65, 0.054)
    leaky = cb.run(64, 0.65, 0.054, cb.Integrator(a0=10 ** (60 / 20)))
    assert leaky.x[-1] != ideal.x[-1]
    assert abs(leaky.x[1] - ideal.x[1]) < 2.5e-3 * abs(ideal.x[1])


@pytest.mark.parametrize("kwargs, says", [
    ({"a0": 0.5}, "a0"), ({"c_v": -1}, "c_v"), ({"v_os": 2.0}, "v_os"), ({"c_a": float("nan")}, "c_a"),
])
def test_bad_parameters_are_refused(kwargs, says):
    with pytest.raises(ValueError, match=says):
        cb.Integrator(**kwargs)


def test_bad_run_inputs_are_refused():
    with pytest.raises(ValueError, match="vbe"):
        cb.run(8, 3.0, 0.05)
    with pytest.raises(ValueError, match="whole number"):
        cb.run(8.5, 0.6, 0.05)
    with pytest.raises(ValueError, match="mode"):
        cb.run(8, 0.6, 0.05, mode="nokit")
    with pytest.raises(ValueError, match="first_bit"):
        cb.run(8, 0.6, 0.05, first_bit=2)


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
