"""Test vectors of the calibration arithmetic for the logic bench, from model.calibration.

  python3 model/cal_vectors.py OUT          writes OUT (make logic_tb: build/logic_tb/cal_vectors.txt)

Each vector is (N, D_c, hb, D1, D, TRIM) with the model's C16 = correction16(D_c, hb, D1, N) and
CODE = code(D, C16, TRIM, N). The logic bench (rtl/tb_letherm_ctrl.sv) drives letherm_cal with
(D_c, hb, D1) and letherm_code with (D, C16, TRIM) and compares C16 and CODE bit for bit.

Seeded (SEED), so every build writes the same file:
  random  RANDOM_AT[N] vectors at each N (10,800 in all): D_c half near N/2 (within N/16, where a
          calibration lands) and half anywhere in 0..N (far from N/2); hb, D1 and D anywhere; TRIM
          half within +-64 (CODE inside its range) and half anywhere in -2048..2047;
  edges   at each N, every combination of D_c in {0, 1, N/2 - 1, N/2, N/2 + 1, N - 1, N},
          hb in {0, 1}, D1 in {0, N/2, N}, D in {0, N}, TRIM in {-2048, 0, 2047}; and, for
          EDGE_SAT draws at each N, the trims that put the wide sum at -1, 0, 1, 1022, 1023 and
          1024, around each end of the saturation (where such a trim is inside -2048..2047).

File format (plain text, for $fscanf): a first line "vectors R E" (R random, E edge vectors),
then one vector a line: "N D_c hb D1 D TRIM C16 CODE", decimal, C16 and TRIM signed.
"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration as cal  # noqa: E402

SEED = 20240611
# N = 1024 is the product's, 64 the benches' (architecture B4); the others reach every shift 2L - 2.
RANDOM_AT = {4: 400, 8: 400, 16: 400, 32: 400, 64: 4000, 128: 400, 256: 400, 512: 400, 1024: 4000}
EDGE_SAT = 20


def vector(n, d_c, hb, d1, d, trim):
    c16 = cal.correction16(d_c, hb, d1, n)
    return (n, d_c, hb, d1, d, trim, c16, cal.code(d, c16, trim, n))


def random_vectors(rng):
    out = []
    for n, count in RANDOM_AT.items():
        for k in range(count):
            if k % 2:
                d_c = rng.randint(max(0, n // 2 - n // 16), min(n, n // 2 + n // 16))
            else:
                d_c = rng.randint(0, n)
            trim = rng.randint(-64, 64) if k % 4 < 2 else rng.randint(cal.TRIM_MIN, cal.TRIM_MAX)
            out.append(vector(n, d_c, rng.randint(0, 1), rng.randint(0, n), rng.randint(0, n), trim))
    return out


def edge_vectors(rng):
    out = []
    for n in RANDOM_AT:
        for d_c in sorted({0, 1, n // 2 - 1, n // 2, n // 2 + 1, n - 1, n}):
            for hb in (0, 1):
                for d1 in (0, n // 2, n):
                    for d in (0, n):
                        for trim in (cal.TRIM_MIN, 0, cal.TRIM_MAX):
                            out.append(vector(n, d_c, hb, d1, d, trim))
        for _ in range(EDGE_SAT):
            d_c, hb, d1, d = rng.randint(0, n), rng.randint(0, 1), rng.randint(0, n), rng.randint(0, n)
            c16 = cal.correction16(d_c, hb, d1, n)
            base = n - ((16 * d - c16 + 8) >> 4)  # the wide sum at TRIM = 0
            for wide in (-1, 0, 1, cal.CODE_MAX - 1, cal.CODE_MAX, cal.CODE_MAX + 1):
                trim = wide - base
                if cal.TRIM_MIN <= trim <= cal.TRIM_MAX:
                    out.append(vector(n, d_c, hb, d1, d, trim))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/cal_vectors.py OUT")
    rng = random.Random(SEED)
    rand = random_vectors(rng)
    edges = edge_vectors(rng)
    lines = [f"vectors {len(rand)} {len(edges)}"] + [" ".join(str(x) for x in v) for v in rand + edges]
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"cal_vectors: {len(rand)} random and {len(edges)} edge vectors in {out}")


if __name__ == "__main__":
    main()
