"""model_temp: the temperature error of the trimmed sensor, -40 to 85 C, on the model.

One extraction (benches/model_extract.py: one ngspice session, this corner and mismatch draw)
gives VBE and dVBE from -40 to 85 C by 5 C at 1.62, 1.80 and 1.98 V, and the integrator's and
comparator's parameters; the model (model/converter.py) runs the full 1024-cycle runs through
the logic's arithmetic (model/calibration.py) and the datasheet's transfer (model/transfer.py):

  trim    a power-up calibration at 25 C and 1.80 V, then its first CODE (TRIM = 0); the
          tester writes TRIM = code_at(25 C) - CODE (second review, case 1: the trim holds
          this power-up's calibration residue);
  read    at every 5 C from -40 to 85 C and at 1.62, 1.80 and 1.98 V (case 2): a new,
          independent power-up calibration, then the first CODE with TRIM;
  err_c   the worst |temperature(CODE) - T| over every reading.
Every extracted parameter is printed first, then the trim and the worst error at each supply;
each reading goes to readings.csv in the run's folder (docs/model_plots.py draws them).
"""

import os
import sys

import numpy as np

import lt_bench as lb
import model_extract as mx

sys.path.insert(0, str(lb.ROOT))
from model import calibration as cal  # noqa: E402
from model import converter as mc  # noqa: E402
from model import transfer  # noqa: E402

N = 1024
TRIM_TEMP = 25.0
TRIM_SUPPLY = 1.80


def trim(params, rng):
    """The tester's one-point trim: one power-up and one CODE at 25 C and 1.80 V."""
    part = mx.part_at(params, TRIM_SUPPLY, [TRIM_TEMP])
    c = mc.calibrate(part, N, rng)
    raw = int(mc.codes(c.d1, c.c16, 0, N)[0])
    value = transfer.code_at(TRIM_TEMP) - raw
    if not cal.TRIM_MIN <= value <= cal.TRIM_MAX:
        raise lb.BenchError(f"the trim {value} (code {raw} at 25 C against {transfer.code_at(TRIM_TEMP)}) overflows the 12-bit TRIM")
    return value, raw


def readings(params, value, rng, table=None):
    """Every reading's error (C), by supply: each lane one power-up and its first CODE. table:
    a file to which each reading is written (supply, temperature, CODE, reading, error)."""
    temps = np.array(mx.TEMPS, dtype=float)
    errors, rows = {}, []
    for supply in mx.SUPPLIES:
        part = mx.part_at(params, supply, temps)
        c = mc.calibrate(part, N, rng)
        code = mc.codes(c.d1, c.c16, value, N)
        errors[supply] = transfer.temperature(code) - temps
        rows += [f"{supply:.2f},{t:g},{k},{transfer.temperature(k):.4f},{e:.4f}" for t, k, e in zip(temps, code, errors[supply])]
    if table is not None:
        table.write_text("supply_v,temp_c,code,reading_c,error_c\n" + "\n".join(rows) + "\n")
    return errors


def main():
    try:
        env = lb.settings()
        params = mx.extract(env, env["DIR"], mx.SUPPLIES)
        mx.print_parameters(params, TRIM_SUPPLY)
        rng = np.random.default_rng([int(os.environ.get("SIGNOFF_SEED", "0") or 0), 2])
        value, raw = trim(params, rng)
        errors = readings(params, value, rng, env["DIR"] / "readings.csv")
    except (lb.BenchError, ValueError) as error:
        lb.fail("model_temp", str(error))
    lb.figure("trim_codes", value)
    lb.figure("code_25c_untrimmed", raw)
    for supply, err in errors.items():
        lb.figure(f"err_{supply * 100:.0f}cv_c", mx.worst(err))
    lb.figure("err_mean_c", float(np.mean(np.concatenate(list(errors.values())))))
    lb.figure("err_c", mx.worst(*errors.values()))


if __name__ == "__main__":
    main()
