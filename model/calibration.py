"""Letherm's calibration arithmetic and CODE, bit for bit as letherm_ctrl computes them.

Architecture, "Calibration" and "Principle and signs"; design review O1, O2 and O4. All
integers are exact (Python ints), so this is the reference that the logic bench checks
the RTL against, and the model's conversions go through the same functions.

For a run length N = 2^L (64 in the benches, 1024 in the product):
  half step (O2)      D_c' = D_c + 1/4 - hb/2          in quarters: Q = 4 D_c + 1 - 2 hb
  scale               k = (2 D_c' - N) / N = K / 2^(L+1),  K = Q - 2N
  correction (O1, O4) C = k D1 (1 - k), in two serial shift-add passes:
                        pass 1  P1 = K D1
                        pass 2  P2 = P1 (2^(L+1) - K)      C = P2 / 2^(2L+2)
                      kept with four fraction bits (arithmetic shift, so rounded toward -inf):
                        C16 = floor(P2 / 2^(2L-2))
  corrected count     D_corr = D - C,  D_corr16 = 16 D - C16
  CODE                N - D_corr + TRIM, D_corr rounded once (half up) to a whole code,
                      in a wide signed adder, saturated to 0 ... 1023
                        CODE = clamp(N + TRIM - floor((D_corr16 + 8) / 16), 0, 1023)
TRIM is a 12-bit two's complement value (-2048 ... 2047) that the tester writes.

The exact correction is k D1 / (1 + k) (offset V_os: D = D_0 (1 + k), k = -V_os / VBE);
C = k D1 (1 - k) differs from it by about k^3 D1, under 0.1 code for |k| up to 0.045.
"""

CODE_MAX = 1023  # CODE is 10 bits
TRIM_MIN, TRIM_MAX = -2048, 2047  # TRIM is 12-bit two's complement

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


def _count(name, value, n):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= n:
        raise ValueError(f"calibration: {name} = {value!r} is not a count from 0 to N = {n}")


def _bit(name, value):
    if isinstance(value, bool) or value not in (0, 1):
        raise ValueError(f"calibration: {name} = {value!r} is not a bit (0 or 1)")


def half_step_quarters(d_c, hb, n):
    """Q = 4 D_c' = 4 D_c + 1 - 2 hb (O2: hb = 1 is a positive residue, so D_c is high)."""
    _count("D_c", d_c, n)
    _bit("hb", hb)
    return 4 * d_c + 1 - 2 * int(hb)


def scale(d_c, hb, n):
    """K, with k = K / 2^(L+1) = (2 D_c' - N) / N."""
    return half_step_quarters(d_c, hb, n) - 2 * n


def correction16(d_c, hb, d1, n):
    """C16: the correction C = k D1 (1 - k) in sixteenths of a code, by the two passes."""
    bits = log2_n(n)
    _count("D1", d1, n)
    k = scale(d_c, hb, n)
    p1 = k * d1  # pass 1
    p2 = p1 * ((1 << (bits + 1)) - k)  # pass 2
    return p2 >> (2 * bits - 2)  # four fraction bits; Python's >> floors like an arithmetic shift


def code(d, c16, trim, n):
    """CODE = N - D_corr + TRIM, D_corr = D - C rounded once, saturated to 0 ... 1023."""
    log2_n(n)
    _count("D", d, n)
    if not isinstance(trim, int) or isinstance(trim, bool) or not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"calibration: TRIM = {trim!r} is outside the 12-bit range {TRIM_MIN} ... {TRIM_MAX}")
    if not isinstance(c16, int) or isinstance(c16, bool):
        raise ValueError(f"calibration: C16 = {c16!r} is not a whole number of sixteenths")
    d_corr16 = 16 * d - c16
    wide = n + trim - ((d_corr16 + 8) >> 4)
    return min(max(wide, 0), CODE_MAX)


def exact_correction(d_c, hb, d1, n):
    """k D1 / (1 + k): the correction that the two passes approximate (for tests and budgets)."""
    k = scale(d_c, hb, n) / (2.0 * n)
    return k * d1 / (1.0 + k)


def recalibrate(code_now, code_ref, conversions, delta=RECAL_DELTA, most=RECAL_MAX):
    """The logic's rule, decided as a conversion ends: True when the next run is a calibration.
    code_ref is the CODE of the first conversion after the last calibration; conversions counts
    the conversions since that calibration, this one included. A conversion that starts a
    calibration is not published: VALID drops until the first conversion after it."""
    return abs(code_now - code_ref) >= delta or conversions >= most
