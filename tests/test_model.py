"""The first-cut model against hand-worked cases of the architecture's equations."""

import math
import re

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


def test_three_passes_stay_within_the_documented_bound_of_the_exact_correction():
    # model.calibration (BR1): C = k D1 (1 - k + k^2) differs from the exact k D1 / (1 + k) by
    # k^4 D1 / (1 + k), and C16's rounding toward -inf takes off less than 1/16 more. Every D_c
    # whose |k| is at most 0.12 at N = 1024, both half-step bits, D1 over its range.
    from model import calibration as cal
    n = 1024
    checked = 0
    for d_c in range(0, n + 1):
        for hb in (0, 1):
            k = cal.scale(d_c, hb, n) / (2.0 * n)
            if abs(k) > 0.12:
                continue
            for d1 in (0, 1, 380, 470, 560, 777, 1023, 1024):
                err = cal.correction16(d_c, hb, d1, n) / 16.0 - cal.exact_correction(d_c, hb, d1, n)
                bound = k ** 4 * d1 / (1.0 + k)
                assert bound - 1 / 16 - 1e-9 < err <= bound + 1e-9, (d_c, hb, d1, err, bound)
                checked += 1
    assert checked > 1900  # 123 D_c values a bit, eight D1
    # The review's figures (BR1): at |k| = 0.12, D1 = 560, under 0.15 code now.
    for d_c, hb in ((451, 1), (573, 0)):  # K = -245 and +245: k = -0.1196 and +0.1196
        assert abs(cal.scale(d_c, hb, n) / (2.0 * n)) == pytest.approx(0.12, abs=0.001)
        assert abs(cal.correction16(d_c, hb, 560, n) / 16.0 - cal.exact_correction(d_c, hb, 560, n)) < 0.15


def test_three_passes_are_the_stated_formula_at_every_n():
    # C16 = floor(K D1 (2^(2L+2) - 2^(L+1) K + K^2) / 2^(3L-1)), computed here in exact fractions.
    from fractions import Fraction
    import math
    from model import calibration as cal
    for n in (4, 8, 16, 64, 1024):
        big = n.bit_length() - 1
        for d_c in sorted({0, 1, n // 2 - 1, n // 2, n // 2 + 1, n - 1, n}):
            for hb in (0, 1):
                for d1 in (0, 1, n // 3, n):
                    k = 4 * d_c + 1 - 2 * hb - 2 * n
                    value = Fraction(k * d1 * (2 ** (2 * big + 2) - 2 ** (big + 1) * k + k * k), 2 ** (3 * big - 1))
                    assert cal.correction16(d_c, hb, d1, n) == math.floor(value)
                    assert abs(cal.correction16(d_c, hb, d1, n)) < 2 ** (big + 6)  # L + 7 bits signed


def test_half_step_of_the_reading_and_one_rounding():
    from model import calibration as cal
    n = 1024
    # D_corr16 = 16 D + 4 - 8 hb - C16
    assert cal.dcorr16(600, 0, 0, n) == 9604
    assert cal.dcorr16(600, 1, 0, n) == 9596
    assert cal.dcorr16(600, 1, -37, n) == 9633
    # CODE = floor((16 N + TRIM16 - D_corr16 + 8) / 16), one rounding half up
    assert cal.code(600, 0, 0, 0, n) == 424  # 1024 - 600.25 = 423.75
    assert cal.code(600, 1, 0, 0, n) == 424  # 1024 - 599.75 = 424.25
    assert cal.code(600, 1, 0, -12, n) == 424  # 424.25 - 12/16 = 423.5 rounds half up
    assert cal.code(600, 1, 0, -13, n) == 423  # 423.4375
    # saturation at both ends of the 16-bit trim
    assert cal.code(0, 0, 0, cal.TRIM16_MAX, n) == 1023
    assert cal.code(n, 1, 0, cal.TRIM16_MIN, n) == 0
    assert cal.code(n, 1, 0, cal.TRIM16_MAX, n) == 1023  # 2047.9 codes of trim
    assert cal.code(0, 0, 0, cal.TRIM16_MIN, n) == 0


def test_trim_from_a_reading_gives_the_target_back():
    import random
    from model import calibration as cal
    rng = random.Random(7)
    for n in (64, 1024):
        for _ in range(2000):
            d_c, hb_c, d1 = rng.randint(n // 2 - n // 8, n // 2 + n // 8), rng.randint(0, 1), rng.randint(0, n)
            c16 = cal.correction16(d_c, hb_c, d1, n)
            d, hb = rng.randint(0, n), rng.randint(0, 1)
            target = rng.uniform(0.0, 1023.0)
            corr = cal.dcorr16(d, hb, c16, n)
            trim16 = cal.trim16_for(target, corr, n)
            # the trim's own reading gives the target back, rounded to a sixteenth and then once
            # to a whole code (within half a code and half a sixteenth of it)
            got = cal.code(d, hb, c16, trim16, n)
            assert got == (math.floor(16 * target + 0.5) + 8) >> 4
            assert abs(got - target) <= 0.5 + 1 / 32
            # and the fractional target to a sixteenth: N - D_corr + TRIM = round(16 target) / 16
            assert (16 * n - corr + trim16) == math.floor(16 * target + 0.5)


def test_calibration_inputs_and_overflows_are_refused():
    from model import calibration as cal
    n = 1024
    with pytest.raises(ValueError, match="N = 1000"):
        cal.correction16(512, 0, 500, 1000)
    with pytest.raises(ValueError, match="D_c = 1025"):
        cal.correction16(1025, 0, 500, n)
    with pytest.raises(ValueError, match="hb = 2"):
        cal.dcorr16(500, 2, 0, n)
    with pytest.raises(ValueError, match="D = -1"):
        cal.code(-1, 0, 0, 0, n)
    with pytest.raises(ValueError, match="C16 = 65536 is outside its 17-bit range"):
        cal.dcorr16(500, 0, 65536, n)
    with pytest.raises(ValueError, match="C16 = 1.5 is not a whole number"):
        cal.dcorr16(500, 0, 1.5, n)
    with pytest.raises(ValueError, match="TRIM16 = 32768 is outside its 16-bit range"):
        cal.code(500, 0, 0, 32768, n)
    with pytest.raises(ValueError, match="TRIM16 = -32769 is outside"):
        cal.code(500, 0, 0, -32769, n)
    # a trim that the 16 bits cannot hold: a target code far from the reading
    with pytest.raises(ValueError, match=r"TRIM16 = 32768 \(target CODE 2048.0"):
        cal.trim16_for(2048.0, 16 * n, n)
    with pytest.raises(ValueError, match=r"TRIM16 = -32769 \(target CODE -2048.0625"):
        cal.trim16_for(-2048.0625, 16 * n, n)
    assert cal.trim16_for(2047.9375, 16 * n, n) == 32767
    assert cal.trim16_for(-2048.0, 16 * n, n) == -32768
    with pytest.raises(ValueError, match="target CODE = nan"):
        cal.trim16_for(float("nan"), 0, n)
    with pytest.raises(ValueError, match="D_corr16 = 262144 is outside its 18-bit range"):
        cal.trim16_for(500.0, 1 << 18, n)


ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
LOGIC_FAULTS = ("one_pass_dropped", "half_step_sign", "uncounted_reset_cycle", "third_pass_dropped")


def _patched_copy(tmp_path, name):
    """A copy of the files that a planted fault touches, with its patch applied (git apply)."""
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch}: its first line must say it is a deliberate test bug"
    for rel in sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M))):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    run = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, f"{patch} does not apply to a copy: {run.stderr}"
    return tmp_path


@pytest.mark.parametrize("name", LOGIC_FAULTS)
def test_logic_fault_patches_apply_to_a_copy(tmp_path, name):
    _patched_copy(tmp_path, name)


def test_third_pass_dropped_misses_by_more_than_half_a_code(tmp_path):
    # The planted fault (BR1): with the third pass dropped in a copy, correction16 at |k| = 0.12,
    # D1 = 560, N = 1024 misses k D1 / (1 + k) by more than 0.5 code; the three passes by 0.1.
    import importlib.util
    from model import calibration as cal
    copy = _patched_copy(tmp_path, "third_pass_dropped")
    spec = importlib.util.spec_from_file_location("calibration_fault", copy / "model" / "calibration.py")
    bad = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bad)
    n, d1 = 1024, 560
    for d_c, hb in ((451, 1), (573, 0)):  # k = -0.1196, +0.1196
        exact = cal.exact_correction(d_c, hb, d1, n)
        assert abs(bad.correction16(d_c, hb, d1, n) / 16.0 - exact) > 0.5
        assert abs(cal.correction16(d_c, hb, d1, n) / 16.0 - exact) < 0.15
