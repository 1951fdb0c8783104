"""Letherm's calibration arithmetic and CODE, bit for bit as letherm_ctrl computes them.

Architecture, "Calibration" and "Principle and signs"; design review O1, O2, O4 and, of the
built sensor, BR1 and BR5. All integers are exact (Python ints), so this is the reference that
the logic bench checks the RTL against, and the model's conversions go through the same functions.

For a run length N = 2^L (64 in the benches, 1024 in the product):
  half step (O2)      D_c' = D_c + 1/4 - hb_c/2         in quarters: Q = 4 D_c + 1 - 2 hb_c
                      (hb_c = bs_N+1 of the calibration run: 1 is a positive residue, D_c high)
  scale               k = (2 D_c' - N) / N = K / 2^(L+1),  K = Q - 2N
  correction (O1, O4, BR1)
                      C = k D1 (1 - k + k^2), in three serial shift-add passes:
                        pass 1  P1 = K D1
                        pass 2  P2 = P1 (2^(L+1) - K)
                        pass 3  P3 = P2 K
                      K D1 (2^(2L+2) - 2^(L+1) K + K^2) = P1 2^(2L+2) - P3 = C 2^(3L+3),
                      kept with four fraction bits, rounded toward -inf once:
                        C16 = floor((P1 2^(2L+2) - P3) / 2^(3L-1))
  half step of the reading (BR5)
                      D' = D + 1/4 - hb/2, hb = bs_N+1 of the conversion itself
  corrected count     D_corr16 = 16 D + 4 - 8 hb - C16   (sixteenths of a count, L+8 bits signed)
  CODE                N - D_corr + TRIM, rounded once (half up) to a whole code, in a wide
                      signed adder, saturated to 0 ... 1023:
                        CODE = clamp(floor((16 N + TRIM16 - D_corr16 + 8) / 16), 0, 1023)
TRIM16 is a 16-bit two's complement trim in sixteenths of a code (-32768 ... 32767, that is
-2048 ... +2047.9375 codes), which the tester writes from one reading of D_corr16 at 25 C
(trim16_for).

The exact correction is k D1 / (1 + k) (offset V_os: D = D_0 (1 + k), k = -V_os / VBE). Since
(1 - k + k^2)(1 + k) = 1 + k^3, the three passes leave exactly k^4 D1 / (1 + k) before C16's
rounding toward -inf, which takes off less than 1/16 more:
    k^4 D1 / (1 + k) - 1/16  <  C16/16 - k D1/(1 + k)  <=  k^4 D1 / (1 + k)
At N = D1 = 1024 that is under 0.03 code for |k| <= 0.07 and under 0.25 code for |k| <= 0.12,
where the two passes before left k^3 D1 / (1 + k), up to 2.0 codes.
"""

import math

CODE_MAX = 1023  # CODE is 10 bits
TRIM16_MIN, TRIM16_MAX = -32768, 32767  # TRIM16 is 16-bit two's complement, sixteenths of a code

# Recalibration (architecture, "Calibration"; second review, case 3): letherm_ctrl's parameters.
# The offsets that count 12 times drift up to 1.5 codes over the 125 C range, about 0.012 code a
# degree; 16 codes are some 10 C, so a drift of 0.15 code at most between two calibrations. The
# bound of 256 conversions (about 0.5 s at 1 MHz, with the calibration's own run) catches any
# slower drift that CODE does not show.
RECAL_DELTA = 16  # |CODE - CODE at the last calibration| that starts a new calibration
RECAL_MAX = 256  # conversions after a calibration that start a new one in any case


def log2_n(n):
    """L for N = 2^L; N must be a power of two from 4 to 1024 (the shifts are by L)."""
    if not isinstance(n, int) or isinstance(n, bool) or n < 4 or n > 1024 or n & (n - 1):
        raise ValueError(f"calibration: N = {n!r} is not a power of two from 4 to 1024")
    return n.bit_length() - 1


def _int(name, value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"calibration: {name} = {value!r} is not a whole number")


def _count(name, value, n):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= n:
        raise ValueError(f"calibration: {name} = {value!r} is not a count from 0 to N = {n}")


def _bit(name, value):
    if isinstance(value, bool) or value not in (0, 1):
        raise ValueError(f"calibration: {name} = {value!r} is not a bit (0 or 1)")


def _signed(name, value, bits):
    """value must fit `bits` bits two's complement (the logic's register for it)."""
    _int(name, value)
    low, high = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    if not low <= value <= high:
        raise ValueError(f"calibration: {name} = {value} is outside its {bits}-bit range {low} ... {high}")


def half_step_quarters(d_c, hb, n):
    """Q = 4 D_c' = 4 D_c + 1 - 2 hb (O2: hb = 1 is a positive residue, so D_c is high)."""
    _count("D_c", d_c, n)
    _bit("hb", hb)
    return 4 * d_c + 1 - 2 * int(hb)


def scale(d_c, hb, n):
    """K, with k = K / 2^(L+1) = (2 D_c' - N) / N."""
    return half_step_quarters(d_c, hb, n) - 2 * n


def correction16(d_c, hb, d1, n):
    """C16: the correction C = k D1 (1 - k + k^2) in sixteenths of a code, by the three passes,
    rounded toward -inf once. hb is the calibration run's bs_N+1."""
    bits = log2_n(n)
    _count("D1", d1, n)
    k = scale(d_c, hb, n)
    p1 = k * d1  # pass 1
    p2 = p1 * ((1 << (bits + 1)) - k)  # pass 2
    p3 = p2 * k  # pass 3
    return ((p1 << (2 * bits + 2)) - p3) >> (3 * bits - 1)  # Python's >> floors like an arithmetic shift


def dcorr16(d, hb, c16, n):
    """D_corr16 = 16 D + 4 - 8 hb - C16: the corrected count with its half step, in sixteenths
    (the logic's read-out dcorr). hb is this conversion's own bs_N+1."""
    bits = log2_n(n)
    _count("D", d, n)
    _bit("hb", hb)
    _signed("C16", c16, bits + 7)
    return 16 * d + 4 - 8 * int(hb) - c16


def code(d, hb, c16, trim16, n):
    """CODE = clamp(floor((16 N + TRIM16 - D_corr16 + 8) / 16), 0, 1023): one rounding, half up."""
    corr = dcorr16(d, hb, c16, n)
    _signed("TRIM16", trim16, 16)
    wide = (16 * n + trim16 - corr + 8) >> 4
    return min(max(wide, 0), CODE_MAX)


def trim16_for(target_code, dcorr16_at_trim, n):
    """The tester's trim from one reading: TRIM16 = round(16 target) - (16 N - D_corr16), rounded
    half up, so that code() of that reading gives round(target) back. target_code is the
    fractional CODE of the trim's temperature (25 C); dcorr16_at_trim the logic's read-out dcorr
    of the same conversion. A TRIM16 outside the 16-bit range is an error, never a wrap."""
    bits = log2_n(n)
    _signed("D_corr16", dcorr16_at_trim, bits + 8)
    if isinstance(target_code, bool) or not isinstance(target_code, (int, float)) or not math.isfinite(target_code):
        raise ValueError(f"calibration: target CODE = {target_code!r} is not a finite number")
    trim16 = math.floor(16.0 * target_code + 0.5) - (16 * n - dcorr16_at_trim)
    if not TRIM16_MIN <= trim16 <= TRIM16_MAX:
        raise ValueError(f"calibration: TRIM16 = {trim16} (target CODE {target_code!r}, D_corr16 {dcorr16_at_trim}) "
                         f"is outside the 16-bit range {TRIM16_MIN} ... {TRIM16_MAX}")
    return trim16


def exact_correction(d_c, hb, d1, n):
    """k D1 / (1 + k): the correction that the three passes approximate (for tests and budgets)."""
    k = scale(d_c, hb, n) / (2.0 * n)
    return k * d1 / (1.0 + k)


def recalibrate(code_now, code_ref, conversions, delta=RECAL_DELTA, most=RECAL_MAX):
    """The logic's rule, decided as a conversion ends: True when the next run is a calibration.

    The decision falls at the conversion's last fall, where the next run's routing is set, one
    fall before the conversion's own bs_N+1 is known. So code_now is the CODE of the count with
    hb taken as 0: code(d, 0, c16, trim16, n), the CODE that is then published or one code
    below it. code_ref is D1's published CODE (with D1's own hb), D1 being the first conversion
    after the last calibration; conversions counts the conversions since that calibration, this
    one included. A conversion that starts a calibration is not published: VALID drops until
    D1 of the new calibration."""
    return abs(code_now - code_ref) >= delta or conversions >= most
