"""The model (model.converter.run with noise off, on model.charge_balance's transfer equation)
against hand-worked cases of the architecture's equations, and model.calibration's arithmetic."""

import math
import re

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
