"""Test vectors of the calibration arithmetic for the logic bench, from model.calibration.

  python3 model/cal_vectors.py OUT          writes OUT (make logic_tb: build/logic_tb/cal_vectors.txt)

Each vector is (N, D_c, hb_c, D1, D, hb, TRIM16) with the model's C16 = correction16(D_c, hb_c,
D1, N), D_corr16 = dcorr16(D, hb, C16, N) and CODE = code(D, hb, C16, TRIM16, N): hb_c is the
calibration run's bs_N+1, hb the conversion's own. The logic bench (rtl/tb_letherm_ctrl.sv)
drives letherm_cal with (D_c, hb_c, D1) and letherm_code with (D, hb, C16, TRIM16) and compares
C16, D_corr16 and CODE bit for bit.

Seeded (SEED), so every build writes the same file:
  random  RANDOM_AT[N] vectors at each N (10,800 in all): D_c half near N/2 (within N/16, where a
          calibration lands) and half anywhere in 0..N (far from N/2); hb_c, D1, D and hb
          anywhere; TRIM16 half within +-1024 (64 codes: CODE inside its range) and half anywhere
          in -32768..32767;
  sweep   at each N, every D_c in 0..N with both hb_c, so every k = K / 2^(L+1) that D_c can give
          (|k| up to 1 + 1/(2N)), each with D1 = N and with a random D1; D, hb and a small TRIM16
          at random (4 (N + 1) a N, 8,212 in all);
  edges   at each N, every combination of D_c in {0, 1, N/2 - 1, N/2, N/2 + 1, N - 1, N},
          hb_c in {0, 1}, D1 in {0, N/2, N}, D in {0, N}, hb in {0, 1}, TRIM16 in {-32768, 0,
          32767}; and, for EDGE_SAT draws at each N, the trims at both ends of the sixteen that
          put the rounded sum at -1, 0, 1, 1022, 1023 and 1024, around each end of the saturation
          (where such a trim is inside -32768..32767).

File format (plain text, for $fscanf): a first line "vectors R S E" (R random, S sweep, E edge
vectors), then one vector a line: "N D_c hb_c D1 D hb TRIM16 C16 DCORR16 CODE", decimal, TRIM16,
C16 and DCORR16 signed.
"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration as cal  # noqa: E402

SEED = 20240611
# N = 1024 is the product's, 64 the benches' (architecture B4); the others reach every shift 3L - 1.
RANDOM_AT = {4: 400, 8: 400, 16: 400, 32: 400, 64: 4000, 128: 400, 256: 400, 512: 400, 1024: 4000}
EDGE_SAT = 20
SMALL_TRIM = 1024  # sixteenths: 64 codes


def vector(n, d_c, hb_c, d1, d, hb, trim16):
    c16 = cal.correction16(d_c, hb_c, d1, n)
    return (n, d_c, hb_c, d1, d, hb, trim16, c16, cal.dcorr16(d, hb, c16, n), cal.code(d, hb, c16, trim16, n))


def random_vectors(rng):
    out = []
    for n, count in RANDOM_AT.items():
        for k in range(count):
            if k % 2:
                d_c = rng.randint(max(0, n // 2 - n // 16), min(n, n // 2 + n // 16))
            else:
                d_c = rng.randint(0, n)
            if k % 4 < 2:
                trim16 = rng.randint(-SMALL_TRIM, SMALL_TRIM)
            else:
                trim16 = rng.randint(cal.TRIM16_MIN, cal.TRIM16_MAX)
            out.append(vector(n, d_c, rng.randint(0, 1), rng.randint(0, n), rng.randint(0, n), rng.randint(0, 1),
                              trim16))
    return out


def sweep_vectors(rng):
    out = []
    for n in RANDOM_AT:
        for d_c in range(n + 1):
            for hb_c in (0, 1):
                for d1 in (n, rng.randint(0, n)):
                    out.append(vector(n, d_c, hb_c, d1, rng.randint(0, n), rng.randint(0, 1),
                                      rng.randint(-SMALL_TRIM, SMALL_TRIM)))
    return out


def edge_vectors(rng):
    out = []
    for n in RANDOM_AT:
        for d_c in sorted({0, 1, n // 2 - 1, n // 2, n // 2 + 1, n - 1, n}):
            for hb_c in (0, 1):
                for d1 in (0, n // 2, n):
                    for d in (0, n):
                        for hb in (0, 1):
                            for trim16 in (cal.TRIM16_MIN, 0, cal.TRIM16_MAX):
                                out.append(vector(n, d_c, hb_c, d1, d, hb, trim16))
        for _ in range(EDGE_SAT):
            d_c, hb_c, d1, d, hb = (rng.randint(0, n), rng.randint(0, 1), rng.randint(0, n), rng.randint(0, n),
                                    rng.randint(0, 1))
            corr = cal.dcorr16(d, hb, cal.correction16(d_c, hb_c, d1, n), n)
            for wide in (-1, 0, 1, cal.CODE_MAX - 1, cal.CODE_MAX, cal.CODE_MAX + 1):
                # floor((16 N + TRIM16 - D_corr16 + 8) / 16) = wide for these sixteen trims
                low = 16 * wide - 16 * n + corr - 8
                for trim16 in (low, low + 15):
                    if cal.TRIM16_MIN <= trim16 <= cal.TRIM16_MAX:
                        out.append(vector(n, d_c, hb_c, d1, d, hb, trim16))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/cal_vectors.py OUT")
    rng = random.Random(SEED)
    rand = random_vectors(rng)
    sweep = sweep_vectors(rng)
    edges = edge_vectors(rng)
    lines = ([f"vectors {len(rand)} {len(sweep)} {len(edges)}"]
             + [" ".join(str(x) for x in v) for v in rand + sweep + edges])
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"cal_vectors: {len(rand)} random, {len(sweep)} sweep and {len(edges)} edge vectors in {out}")


if __name__ == "__main__":
    main()
